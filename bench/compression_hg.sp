* listen-pair compression in high gain over a wide level sweep, for every corner; IIP3 as in CI
.param mode=0
.param tone_lower_dbm=-30 tone_upper_dbm=-25
.param sweep_reference_dbm=-32 sweep_first_dbm=-21 sweep_step_db=1 sweep_levels=12
.include linearity.inc
.end
