* listen-pair linearity in low gain: IIP3 from two tones, input 1 dB compression from a level sweep
.param mode=1
.param tone_lower_dbm=-27 tone_upper_dbm=-22
.param sweep_reference_dbm=-22 sweep_first_dbm=-12 sweep_step_db=1 sweep_levels=7
.include linearity.inc
.end
