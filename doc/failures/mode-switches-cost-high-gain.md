# Mode switches take high gain's gain at 2.5 GHz

## Symptom

The aim for the switches was at most 0.5 dB of HG gain. On the extracted core the least HG gain, at 2.5 GHz, fell from 23.63 to 19.5 dB at tt and from 20.30 to 16.2 dB at ss_hot (`signoff sim signoff/listen_pair.toml trim` at the four corners, before at commit 4757f1a and after on the core with its modes). The gain at 0.7 GHz moved by under 1 dB, and the gain row (14 dB) still holds.

## Cause

The off switches load the outputs, where R3, R4 and the mixer set a pole near the top of the band. On the schematic at tt, scratch decks of the trim bench's circuit with one group of switches left out at a time put the cost at 2.5 GHz at 1.3 dB for the two bypass PMOS of 320 um on outp and outn, 0.5 dB for the d1 and d2 switches and 0.4 dB for the output shunts, 2.2 dB in all. The drawn core adds about 137 fF on each output (`signoff extract`), mostly the bypass PMOS's interdigitated finger metal, 103 fF from outp to bpc and 108 fF from outn to vdd.

## Fix

In the step that first drew the modes we took no fix, because the bypass PMOS were as wide as the bypass noise figure needed. In the next step the bypass moved behind Cbp: rfin, an NMOS to bpb, a second NMOS to bpc, then Cbp with its top plates on outp, and outn's twin through its own Cbp and an NMOS to vss. Both switches then see their channels near 0 V in BP, so each has the full gate drive at about a third of a PMOS's width, and outp sees only bpc's own capacitance through 6 pF. bpc and bpcn are held at vdd by 15 kohm and a 4 um PMOS on bp. The output low-gain shunts became NMOS of 24 um on an active-high lg line, and the d1 and d2 shunt switches were halved, each now about half of its shunt's resistance.

On the extracted core the least HG gain rose from 16.18 to 18.24 dB at ss_hot, and by 2.0 to 2.3 dB at every corner (`signoff sim signoff/listen_pair.toml trim` at the four corners, at a3d6884 and at d6ae6f9). Against the core before its modes the switches still cost 2.1 to 2.3 dB at 2.5 GHz, so the 0.5 dB aim is missed. Left out of the extracted netlist one group at a time (scratch AC runs at code 8 on the extracted core of d6ae6f9), the groups cost at 2.5 GHz: the bypass path 0.86 to 0.94 dB, the d1 and d2 shunts 0.46 to 0.50 dB, the output shunts 0.38 to 0.41 dB and the holds of bpc and bpcn 0.04 to 0.05 dB. Every switch carries about 0.3 fF of source-to-drain finger metal per um of width in the extraction, and Cbp's six bottom plates put about 45 fF on bpc. The cost stays on the pending list as the aim `r14_hg_cost`, and the least gain is held by the project's row `hg_gain_floor` at 18 dB.
