.subckt lna rfin outp outn ibias en code0 code1 code2 code3 lg_n lg bp vdd vss
XBIAS ibias en vbcg vbcs vba1 vbdac vdd vss lna_bias
XDAC code0 code1 code2 code3 en vbdac vba2 vdd vss lna_dac
XCORE rfin outp outn vbcg vbcs vba1 vba2 lg_n lg bp vdd vss lna_core

* WIRE LOADS BETWEEN BLOCKS (ESTIMATES, FOLLOW THE CAP CORNER)
XCWVBCG vbcg vss cparasitic c=5f
XCWVBCS vbcs vss cparasitic c=5f
XCWVBA1 vba1 vss cparasitic c=5f
XCWVBA2 vba2 vss cparasitic c=5f
XCWVBDAC vbdac vss cparasitic c=5f
.ends lna
