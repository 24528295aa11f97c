* listen-pair linearity in high gain: IIP3 from two tones, input 1 dB compression from a level sweep
.param mode=0
.param tone_lower_dbm=-30 tone_upper_dbm=-25
.param sweep_reference_dbm=-30 sweep_first_dbm=-19 sweep_step_db=1 sweep_levels=7
.include linearity.inc
.end
