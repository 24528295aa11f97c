* listen-pair iip3: two tones at 1.50 and 1.52 GHz, -30 and -25 dBm each, code 8
.include lna_parts.spice
.param vdd=1.2 iref=50u
.param peak_lower={sqrt(0.4 * pow(10, -30 / 10))} peak_upper={sqrt(0.4 * pow(10, -25 / 10))}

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

* TWO TONES, PEAK OPEN CIRCUIT EACH
* The lower level runs from time zero, the upper from 100 ns, where both tones cross zero. The
* post script reads each level over two windows of one spacing period (50 ns), 25 ns apart,
* from 25 ns after the level starts, and takes their mean, as in bench/linearity.inc.
VENV env 0 pwl(0 {peak_lower} 100n {peak_lower} 100.1n {peak_upper})
BSRC src 0 V = v(env) * (sin(2 * pi * 1.50g * time) + sin(2 * pi * 1.52g * time))
RS src ext 50
XPAD ext rfin vdd 0 lna_pad
XCHOKE rfin 0 lna_choke
XDUT rfin outp outn ibias en code0 code1 code2 code3 lg_n lg bp vdd 0 lna
XMIX outp outn 0 mixer_load

* Steps of 10 ps, 67 a period of the tones, read IIP3 within 0.005 dB of 2 ps
.control
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(src)
tran 10p 200n 0 10p
let vd = v(outp) - v(outn)
wrdata iip3.txt vd v(src)
.endc
.end
