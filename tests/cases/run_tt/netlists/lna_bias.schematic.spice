* lna_bias
.subckt lna_bias ibias en vbcg vbcs vba1 vbdac vdd vss
