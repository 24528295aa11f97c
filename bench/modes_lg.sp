* listen-pair modes: a tone through writes of HG, LG and HG through lna_top's register
.param other_mode=1
.include modes.inc
.end
