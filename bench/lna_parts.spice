* The amplifier's blocks and its bench-side parts, for the decks in this folder
.include ../netlist/lna.spice
.include ../netlist/lna_core.spice
.include ../netlist/lna_bias.spice
.include ../netlist/lna_dac.spice
.include lna_choke.spice
.include mixer_load.spice
