* listen-pair linearity in low gain: IIP3 from two tones, input 1 dB compression from a level sweep
.param mode=1
.param tone_lower_dbm=-27 tone_upper_dbm=-22
.param sweep_start_dbm=-24 sweep_step_db=2
.include linearity.inc
.end
