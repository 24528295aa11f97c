# NMOS bypass: the first drawing missed HG's 18 dB and BP's return loss

## Symptom

The core with its bypass behind Cbp read 21.00 dB of HG gain at 2.5 GHz at ss_hot on the schematic, code 8, but only 17.88 dB once drawn and extracted, against the step's target of 18 dB. In bypass its return loss fell from 9.18 dB on the schematic to 7.87 dB at ss_cold and 7.77 dB at ff_cold, under the row's 8 dB. Both figures are scratch AC and noise runs at code 8, on the trim bench's circuit, with the core's schematic and its first extraction.

## Cause

Extraction took 3.1 dB of HG gain at ss_hot, where the core before its modes lost 1.1 dB. Left out of the extracted netlist one group at a time, the wiring on d1 and d2 cost 0.66 dB, on outp and outn 0.58 dB, on bpc and bpcn 0.52 dB, on lg2 0.24 dB, on lg1 0.20 dB and on lg3 and lg4 0.21 dB. Magic puts about 0.32 fF of source-to-drain finger metal per um of width on every drawn device: 127 fF from lg2 to vdd for the 400 um d2 shunt switch, 22 fF from bpb to bpc for the 64 um XMBS. In bypass the termination of 121 ohm, chosen on the schematic for the noise figure, left too little conductance at the input for the drawn capacitance of rfin and bpb.

## Fix

The d1 and d2 shunt switches were halved (40 and 200 um), each now about half of its shunt with its resistor shortened to match (57 and 16 ohm), the output shunt NMOS went from 32 to 24 um, and bpc moved onto XMBS's inner shared drains. The termination went to 108 ohm (`bypass-noise-against-match.md`). At the picked codes the trim bench then read 18.24 dB of HG gain at ss_hot and 8.24 dB of bypass return loss at ff_cold (`signoff sim signoff/listen_pair.toml trim` at the four corners at d6ae6f9). With the halved switches the LG step spreads more over the corners, from 8.87 dB at ss_hot to 11.98 dB at ff_cold against 9.21 to 10.63 dB before, inside the 8 to 14 dB rows.
