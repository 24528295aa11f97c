# Low gain: the step from high gain shrank at 2.5 GHz

## Symptom

With the first sizing, shunts straight onto all four loads, the gain step from HG to LG on the schematic ran from 7.95 dB (ss_cold, 2.5 GHz) to 13.19 dB (ff_cold, 0.7 GHz), a spread of 5.2 dB in a window of 8 to 14 dB. Once the switches were drawn, the extracted core read 7.52 dB at ss_cold, 2.5 GHz (`signoff sim signoff/listen_pair.toml trim` at the four corners, extracted).

## Cause

Two things spread the step. The HG gain falls by 3 to 4 dB across the band, and more once the off switches load the outputs, while the LG gain, whose nodes sit at lower impedance, stays nearly flat, so the step is always smallest at 2.5 GHz. Over the corners the PMOS switch resistance moves, and where it was a third of a shunt the step moved by 2.7 dB between ss_hot and ff_cold.

## Fix

- The d1 and d2 switches were widened to 80 and 400 um, so their resistance is about a fifth of each shunt. The corner spread at 0.7 GHz fell to 0.7 dB on the schematic.
- The output shunts reach outn and outp through a series MIM (XCLG3, XCLG4), so they shunt less at 0.7 GHz, where the HG gain is highest. Their resistor was cut to 25 ohm so that the MIM sets the shunt.
- On the extracted core the step now runs from 9.07 to 10.58 dB at the four corners (same bench, variant kept). Larger MIMs gave 9.53 to 11.68 dB but took LG's noise figure at ss_hot to 7.99 dB, against 8 dB.
