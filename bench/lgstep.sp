* listen-pair lgstep: HG gain at code 8 less LG gain at the written code 8, from v(rfin), 0.7 to 2.5 GHz
.include lna_parts.spice
.param vdd=1.2 iref=50u
.param low=0

* LG OFFSET OF THE REGISTER
* make cosim writes lg_offset from rtl/lna_ctrl.sv. LG drives the DAC with the written code
* plus that offset, held at 15, so the LG run sets the code lines as the register would.
.include ../build/cosim/lg_offset.spice
.param written=8
.param code_lg={min(written + lg_offset, 15)}
.param code={low ? code_lg : written}

* SUPPLY, BIAS AND CONTROL LINES
VDD vdd 0 {vdd}
IREF vdd ibias {iref}
VEN en 0 {vdd}
VC0 code0 0 {lna_bit(code, 0) * vdd}
VC1 code1 0 {lna_bit(code, 1) * vdd}
VC2 code2 0 {lna_bit(code, 2) * vdd}
VC3 code3 0 {lna_bit(code, 3) * vdd}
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
let hg_dac_code = (@vc0[dc] gt 0) + 2 * (@vc1[dc] gt 0) + 4 * (@vc2[dc] gt 0) + 8 * (@vc3[dc] gt 0)
print hg_dac_code
alterparam low=1
reset
ac lin 19 0.7g 2.5g
let lg_dac_code = (@vc0[dc] gt 0) + 2 * (@vc1[dc] gt 0) + 4 * (@vc2[dc] gt 0) + 8 * (@vc3[dc] gt 0)
let step = ac1.gain_hg - db((v(outp) - v(outn)) / v(rfin))
let lg_step_code8_min_db = vecmin(step)
let lg_step_code8_max_db = vecmax(step)
print lg_dac_code
print lg_step_code8_min_db lg_step_code8_max_db
.endc
.end
