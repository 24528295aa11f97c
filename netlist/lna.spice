.subckt lna rfin outp outn ibias en code0 code1 code2 code3 lg_n lg bp vdd vss
XBIAS ibias en vbcg vbcs vba1 vbdac vdd vss lna_bias
XDAC code0 code1 code2 code3 en vbdac vba2 vdd vss lna_dac
XCORE rfin outp outn vbcg vbcs vba1 vba2 lg_n lg bp vdd vss lna_core

* WIRE LOADS BETWEEN BLOCKS
* Estimates for the leaf-level runs, each the drawn wire's capacitance in the macro (make wiring)
XCWVBCG vbcg vss cparasitic c=7.3f
XCWVBCS vbcs vss cparasitic c=8.7f
XCWVBA1 vba1 vss cparasitic c=14.3f
XCWVBA2 vba2 vss cparasitic c=7.6f
XCWVBDAC vbdac vss cparasitic c=1.0f
XCWEN en vss cparasitic c=8.9f
.ends lna
