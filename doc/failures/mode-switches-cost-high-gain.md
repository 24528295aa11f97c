# Mode switches take high gain's gain at 2.5 GHz

## Symptom

The aim for the switches was at most 0.5 dB of HG gain. On the extracted core the least HG gain, at 2.5 GHz, fell from 23.63 to 19.5 dB at tt and from 20.30 to 16.2 dB at ss_hot (`signoff sim signoff/listen_pair.toml trim` at the four corners, before at commit 4757f1a and after on the core with its modes). The gain at 0.7 GHz moved by under 1 dB, and the gain row (14 dB) still holds.

## Cause

The off switches load the outputs, where R3, R4 and the mixer set a pole near the top of the band. On the schematic at tt, scratch decks of the trim bench's circuit with one group of switches left out at a time put the cost at 2.5 GHz at 1.3 dB for the two bypass PMOS of 320 um on outp and outn, 0.5 dB for the d1 and d2 switches and 0.4 dB for the output shunts, 2.2 dB in all. The drawn core adds about 137 fF on each output (`signoff extract`), mostly the bypass PMOS's interdigitated finger metal, 103 fF from outp to bpc and 108 fF from outn to vdd.

## Fix

None taken. The bypass PMOS are as wide as they are for the bypass noise figure, which still misses (`bypass-noise-against-match.md`), so narrowing them trades one miss for another. The cost stays on the pending list as the aim `r14_hg_cost`, and the gain row's margin (2.2 dB at ss_hot) is watched at the crossings.
