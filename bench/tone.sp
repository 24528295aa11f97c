* listen-pair tone: -40 dBm at 1.5 GHz through 50 ohm, code 8
.include lna_parts.spice
.param vdd=1.2 iref=50u

* SUPPLY, BIAS, CODE 8
VDD vdd 0 {vdd}
IREF vdd ibias {iref}
VEN en 0 {vdd}
VC0 code0 0 0
VC1 code1 0 0
VC2 code2 0 0
VC3 code3 0 {vdd}

* PORT, -40 DBM AVAILABLE (6.325 MV PEAK OPEN CIRCUIT)
VS src 0 dc 0 sin(0 6.325m 1.5g)
RS src rfin 50
XCHOKE rfin 0 lna_choke
XDUT rfin outp outn ibias en code0 code1 code2 code3 vdd 0 lna
XMIX outp outn 0 mixer_load

.tran 2p 14n
.meas tran vin_pp pp v(rfin) from=8n to=14n
.meas tran vout_pp pp par('v(outp)-v(outn)') from=8n to=14n
.meas tran gain_db param='20*log10(vout_pp/vin_pp)'
.end
