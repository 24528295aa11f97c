* listen-pair compression in bypass over a wide level sweep, for every corner; IIP3 as in CI
.param mode=2
.param tone_lower_dbm=-12 tone_upper_dbm=-7
.param sweep_reference_dbm=-12 sweep_first_dbm=-1 sweep_step_db=1 sweep_levels=12
.include linearity.inc
.end
