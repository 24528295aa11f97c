* lna_dac
.subckt lna_dac_cell vbdac on_b out vdd
