* listen-pair op: supply power at code 15 in each mode from a transient, and the current of each RF branch
.include lna_parts.spice
.param vdd=1.2 iref=50u

* SUPPLY AND BIAS
VDD vdd 0 {vdd}
IREF vdd ibias {iref}

* REGISTER: RESET, THEN HIGH GAIN, LOW GAIN AND BYPASS AT CODE 15, 1.5 US APART FROM 130 NS
XTESTER clk rst_n we wdata0 wdata1 wdata2 wdata3 wdata4 wdata5 wdata6 0 lna_tester vlogic={vdd}
+ word1={lna_word(0, 1, 15)} word2={lna_word(1, 1, 15)} word3={lna_word(2, 1, 15)} spacing=1.5u

* PORT, IDLE
VS src 0 0
RS src ext 50
XPAD ext rfin vdd 0 lna_pad
VCHOKE rfin choke 0
XCHOKE choke 0 lna_choke
XDUT rfin outp outn ibias vdd 0 clk rst_n we wdata0 wdata1 wdata2 wdata3 wdata4 wdata5 wdata6 lna_top vlogic={vdd}
XMIX outp outn 0 mixer_load

* BRANCH CURRENTS
* The extracted core has no device names to probe. M1's current leaves rfin through the choke
* and, through the pad, the port. Each of the others is its load's drop over a lone copy of that
* load at 1 V.
* make cosim writes the copies from the core's netlist.
VR2COPY r2copy 0 1
VR3COPY r3copy 0 1
VR4COPY r4copy 0 1
.include ../build/cosim/load_copies.spice

* Every figure is an average over the last clock period before the next write. VDD also feeds
* lna_top's standard-cell buffers, whose leakage and clock edges add well under 1 uW, and in
* bypass the 50 uA reference, which the bypass row counts. Steps of up to 5 ns read the same powers
* as 1 ns steps, to 0.001 mW.
.control
tran 1n 4500n 0 5n
meas tran idd avg i(VDD) from=1400n to=1500n
meas tran i_choke avg i(vchoke) from=1400n to=1500n
meas tran v_ext avg v(ext) from=1400n to=1500n
meas tran v_d2 avg v(xdut.xlna.xcore.d2) from=1400n to=1500n
meas tran v_outn avg v(outn) from=1400n to=1500n
meas tran v_outp avg v(outp) from=1400n to=1500n
meas tran i_r2 avg i(vr2copy) from=1400n to=1500n
meas tran i_r3 avg i(vr3copy) from=1400n to=1500n
meas tran i_r4 avg i(vr4copy) from=1400n to=1500n
let supply = v(vdd)[0]
let i_m1_ma = (i_choke + v_ext / 50) * 1000
let i_m2_ma = (supply - v_d2) * abs(i_r2) * 1000
let i_m3_ma = (supply - v_outn) * abs(i_r3) * 1000
let i_m4_ma = (supply - v_outp) * abs(i_r4) * 1000
let power_mw = -idd * supply * 1000
meas tran idd_lg avg i(VDD) from=2900n to=3000n
meas tran idd_bp avg i(VDD) from=4400n to=4500n
let power_lg_mw = -idd_lg * supply * 1000
let power_bp_mw = -idd_bp * supply * 1000
print i_m1_ma i_m2_ma i_m3_ma i_m4_ma power_mw power_lg_mw power_bp_mw
.endc
.end
