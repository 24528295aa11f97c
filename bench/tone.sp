* listen-pair tone: -40 dBm at 1.5 GHz through 50 ohm, code 8 written through lna_top's register
.include lna_parts.spice
.param vdd=1.2 iref=50u

* SUPPLY AND BIAS
VDD vdd 0 {vdd}
IREF vdd ibias {iref}

* REGISTER: RESET, THEN ONE WRITE OF HIGH GAIN, EN = 1, CODE 8 AT 130 NS
XTESTER clk rst_n we wdata0 wdata1 wdata2 wdata3 wdata4 wdata5 wdata6 0 lna_tester vlogic={vdd} word1={lna_word(0, 1, 8)}

* PORT, -40 DBM AVAILABLE (6.325 MV PEAK OPEN CIRCUIT) FROM 1450 NS
* At ss_cold the amplifier is within 1% of its final state about 750 ns after en rises, and every branch
* current within 0.1% after 1.3 us, so the tone starts 1.32 us after the write.
VS src 0 dc 0 sin(0 6.325m 1.5g 1450n)
RS src ext 50
XPAD ext rfin vdd 0 lna_pad
XCHOKE rfin 0 lna_choke
XDUT rfin outp outn ibias vdd 0 clk rst_n we wdata0 wdata1 wdata2 wdata3 wdata4 wdata5 wdata6 lna_top vlogic={vdd}
XMIX outp outn 0 mixer_load

* Start-up runs on coarse steps and the tone on 2 ps steps. nostepsizelimit sets the largest step to
* (tstop - tstart) / 50, about 1.3 ns, until the stop short of the tone. Unset, it holds the step to
* tstep from there, since resume computes the limit again.
.control
set nostepsizelimit
stop when time > 1448n
tran 2p 1464n 1400n
unset nostepsizelimit
delete all
resume
meas tran vin_pp pp v(rfin) from=1458n to=1464n
let vout = v(outp) - v(outn)
meas tran vout_pp pp vout from=1458n to=1464n
let gain_db = 20 * log10(vout_pp / vin_pp)
print gain_db
.endc
.end
