* listen-pair modes: a tone through writes of HG, BP and HG through lna_top's register
.param other_mode=2
.include modes.inc
.end
