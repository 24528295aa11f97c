* listen-pair linearity in bypass: IIP3 from two tones, input 1 dB compression from a level sweep
.param mode=2
.param tone_lower_dbm=-12 tone_upper_dbm=-7
.param sweep_reference_dbm=-8 sweep_first_dbm=2 sweep_step_db=1 sweep_levels=7
.include linearity.inc
.end
