* listen-pair compression in low gain over a wide level sweep, for every corner; IIP3 as in CI
.param mode=1
.param tone_lower_dbm=-27 tone_upper_dbm=-22
.param sweep_reference_dbm=-26 sweep_first_dbm=-15 sweep_step_db=1 sweep_levels=12
.include linearity.inc
.end
