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
VCHOKE rfin choke 0
XCHOKE choke 0 lna_choke
XDUT rfin outp outn ibias en code0 code1 code2 code3 vdd 0 lna
XMIX outp outn 0 mixer_load

* BRANCH CURRENTS
* The extracted core has no device names to probe. M1's current leaves rfin through the choke
* and the port, and each of the others is its load's drop over a lone copy of that load at 1 V.
VR2COPY r2copy 0 1
VR3COPY r3copy 0 1
VR4COPY r4copy 0 1
XR2COPY r2copy 0 0 rppd w=12u l=3.1u b=0
XR3COPY r3copy 0 0 rppd w=6u l=3.8u b=0
XR4COPY r4copy 0 0 rppd w=6u l=3.8u b=0

.control
op
let i_m1_ma = (i(vchoke) + v(rfin) / 50) * 1000
let i_m2_ma = (v(vdd) - v(xdut.xcore.d2)) * abs(i(vr2copy)) * 1000
let i_m3_ma = (v(vdd) - v(outn)) * abs(i(vr3copy)) * 1000
let i_m4_ma = (v(vdd) - v(outp)) * abs(i(vr4copy)) * 1000
print i_m1_ma i_m2_ma i_m3_ma i_m4_ma
tran 0.1n 300n
meas tran idd avg i(VDD) from=200n to=300n
let power_mw = -idd * v(vdd)[0] * 1000
print power_mw
.endc
.end
