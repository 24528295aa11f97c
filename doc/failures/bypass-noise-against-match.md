# Bypass: noise figure and return loss cannot both be met

## Symptom

On the extracted core the bypass path met its 10 dB noise figure at ss_hot only with a termination that left its return loss at ff_cold under 8 dB, and met the return loss only with a termination that put the noise figure over 10 dB. Each line below is `signoff sim signoff/listen_pair.toml trim` at the four corners with `lna_core` extracted, on a variant of the netlist:

| Variant | XRBT | XMBN | BP NF at ss_hot | BP RL at ff_cold |
|---|---|---|---|---|
| first sizing | 95 ohm | 56 um | 9.89 dB | 7.04 dB |
| lower termination | 80 ohm | 56 um | 10.27 dB | 7.63 dB |
| lower still, wider NMOS | 70 ohm | 72 um | 10.31 dB | 7.70 dB |
| lowest | 60 ohm | 56 um | 11.09 dB | 8.66 dB |
| kept | 65 ohm | 56 um | 10.82 dB | 8.34 dB |

The output switches were 320 um each in every line. On the schematic at ss_hot, with 200 um switches, outn's twin closed onto a capacitor to vss as first planned read 11.04 dB and closed straight onto vdd 10.99 dB, so the twin's form matters little and its width a great deal.

## Cause

The path is passive, so its noise figure is its loss. The termination takes most of the power that reaches the input, because the path onward is loaded by R4 and the mixer (about 130 ohm at outp) and cannot take more. Every ohm of switch resistance adds to the loss, and outn's twin puts its own channel noise on the output with no signal against it. Wider switches lower both, but the on PMOS on outp brings its gate capacitance (about 0.4 pF for 320 um) and outp's load onto the input through a path of a few ohms. In bypass the input then reads about 1.3 pF at 2.5 GHz against 1.2 pF in high gain, and only a larger input conductance, a smaller termination, holds the return loss at 8 dB.

## Fix

None met both with the PMOS switches. We kept the return loss, which the receiver's filter needs, with a 65 ohm termination, and the output switches were not made wider, because their capacitance already cost high gain most of its gain at 2.5 GHz (`mode-switches-cost-high-gain.md`).

In the next step both bypass switches became NMOS behind Cbp, with their channels near 0 V in BP (XMBN 56 um on rfin, XMBS 64 um from bpb to bpc, 6 pF of Cbp, and outn's twin XMBG 64 um behind its own 6 pF). They have the full gate drive at a third of a PMOS's width, so the path loses less and loads the input less, and the termination could rise. On the extracted core as first drawn, in scratch AC and noise runs at code 8 with the termination's length changed in the extracted netlist:

| XRBT | BP NF at ss_hot | BP RL at ff_cold | BP RL at ss_cold |
|---|---|---|---|
| 83 ohm | 10.33 dB | 9.31 dB | 9.40 dB |
| 96 ohm | 9.94 dB | 8.69 dB | 8.78 dB |
| 108 ohm | 9.64 dB | 8.19 dB | 8.28 dB |
| 121 ohm, first drawn | 9.39 dB | 7.77 dB | 7.87 dB |

We kept 108 ohm. At the picked codes the trim bench reads 9.64 dB of NF at ss_hot and 8.24 dB of return loss at ff_cold (`signoff sim signoff/listen_pair.toml trim` at the four corners at d6ae6f9), so both rows are met, with about 0.3 dB to spare on each. The noise figure at 0.7 GHz is set by Cbp's reactance (38 ohm) and the termination's share of the power, and the return loss at 2.5 GHz by the capacitance of rfin, bpb and the on switches.
