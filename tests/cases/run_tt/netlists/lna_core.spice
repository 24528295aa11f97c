* lna_core, extracted by Magic
.subckt lna_core rfin outp outn vbcg vbcs vba1 vba2 lg_n bp_n bp vdd vss
