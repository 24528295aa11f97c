* listen-pair lgstep: HG gain less LG gain at code 8 from v(rfin), 0.7 to 2.5 GHz
.include lna_parts.spice
.param vdd=1.2 iref=50u
.param low=0

* SUPPLY, BIAS AND CONTROL LINES, CODE 8
VDD vdd 0 {vdd}
IREF vdd ibias {iref}
VEN en 0 {vdd}
VC0 code0 0 0
VC1 code1 0 0
VC2 code2 0 0
VC3 code3 0 {vdd}
VLG lg_n 0 {(1-low)*vdd}
VBP bp 0 0
VLGH lg 0 {low*vdd}

* PORT
VS src 0 dc 0 ac 1
RS src ext 50
XPAD ext rfin vdd 0 lna_pad
XCHOKE rfin 0 lna_choke
XDUT rfin outp outn ibias en code0 code1 code2 code3 lg_n lg bp vdd 0 lna
XMIX outp outn 0 mixer_load

* The 19 points of the trim bench's sweep
.control
ac lin 19 0.7g 2.5g
let gain_hg = db((v(outp) - v(outn)) / v(rfin))
alterparam low=1
reset
ac lin 19 0.7g 2.5g
let step = ac1.gain_hg - db((v(outp) - v(outn)) / v(rfin))
let lg_step_code8_min_db = vecmin(step)
let lg_step_code8_max_db = vecmax(step)
print lg_step_code8_min_db lg_step_code8_max_db
.endc
.end
