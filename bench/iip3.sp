* listen-pair iip3: two tones at 1.50 and 1.52 GHz, -30 and -25 dBm each, code 8
.include lna_parts.spice
.param vdd=1.2 iref=50u
.param tone_peak=20m

* SUPPLY, BIAS, CODE 8
VDD vdd 0 {vdd}
IREF vdd ibias {iref}
VEN en 0 {vdd}
VC0 code0 0 0
VC1 code1 0 0
VC2 code2 0 0
VC3 code3 0 {vdd}
VLG lg_n 0 {vdd}
VBP bp 0 0
VLGH lg 0 0

* TWO TONES IN SERIES, PEAK OPEN CIRCUIT EACH
VS1 src1 0 dc 0 sin(0 {tone_peak} 1.50g)
VS2 src src1 dc 0 sin(0 {tone_peak} 1.52g)
RS src rfin 50
XCHOKE rfin 0 lna_choke
XDUT rfin outp outn ibias en code0 code1 code2 code3 lg_n lg bp vdd 0 lna
XMIX outp outn 0 mixer_load

* -30 DBM, THEN -25 DBM
* The post script takes each level from the source it finds in the file, so the levels are set here alone.
.control
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(src)
tran 2p 120n 20n 2p
let vd = v(outp) - v(outn)
wrdata iip3_lower.txt vd v(src)
alterparam tone_peak=35.56m
reset
tran 2p 120n 20n 2p
let vd = v(outp) - v(outn)
wrdata iip3_upper.txt vd v(src)
.endc
.end
