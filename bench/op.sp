* listen-pair op: supply power at code 15 from a transient, and the current of each RF branch
.include lna_parts.spice
.param vdd=1.2 iref=50u

* SUPPLY, BIAS, CODE 15
VDD vdd 0 {vdd}
IREF vdd ibias {iref}
VEN en 0 {vdd}
VC0 code0 0 {vdd}
VC1 code1 0 {vdd}
VC2 code2 0 {vdd}
VC3 code3 0 {vdd}

* PORT, IDLE
VS src 0 0
RS src rfin 50
XCHOKE rfin 0 lna_choke
XDUT rfin outp outn ibias en code0 code1 code2 code3 vdd 0 lna
XMIX outp outn 0 mixer_load

.control
op
let i_m1_ma = @n.xdut.xcore.xm1.nsg13_lv_nmos[ids] * 1000
let i_m2_ma = @n.xdut.xcore.xm2.nsg13_lv_nmos[ids] * 1000
let i_m3_ma = @n.xdut.xcore.xm3.nsg13_lv_nmos[ids] * 1000
let i_m4_ma = @n.xdut.xcore.xm4.nsg13_lv_nmos[ids] * 1000
print i_m1_ma i_m2_ma i_m3_ma i_m4_ma
tran 0.1n 300n
meas tran idd avg i(VDD) from=200n to=300n
let power_mw = -idd * v(vdd)[0] * 1000
print power_mw
.endc
.end
