# IIP3 deck: three times slower once the mode switches were drawn

## Symptom

In the clean-clone CI run at a3d6884 the iip3 deck took 20 minutes at tt, where the whole CI run at 4757f1a had finished it in under 7. The deck had not changed beyond its new mode pins: two transients of 120 ns, each on 2 ps steps from the operating point. The floating nodes lg3 and lg4 behind the off output shunts were the first suspect, since they had stalled the start-up bench at two crossings (`output-shunt-floating-node.md`).

## Cause

Every finger of the extracted core is its own PSP instance, and the device load takes about 91% of each step. The mode switches of a3d6884 added 334 fingers to the 152 of the RF devices and dummies (XMLG1 to XMLG4 180, XMBP and XMBPN 160, XMBN 14), so each step costs about three times as much. The floating nodes cost nothing here. The deck holds the step to 2 ps, so ngspice never lengthens it and never has to settle lg3 and lg4, and the held copy takes the same steps and iterations.

We ran a 10 ns slice of the deck (both tones at -30 dBm, 2 ps steps) on a3d6884's extracted core and on copies of its extracted netlist, two simulations at a time, and read ngspice's `rusage` totals. The bias block and the DAC are on the schematic in every row.

| Core | MOS instances in the core | Timepoints | Iterations | Analysis time | Load time |
|---|---|---|---|---|---|
| Extracted, as it is | 486 | 5008 | 14,819 | 81.5 s | 74.4 s |
| The same, lg3 and lg4 held by 10 kohm to vdd | 486 | 5008 | 14,820 | 82.1 s | 75.0 s |
| The same, each switch's fingers merged into one device | 159 | 5008 | 14,896 | 29.3 s | 26.8 s |
| The same, every device's fingers merged | 12 | 5008 | 14,958 | 12.3 s | 10.9 s |
| a3d6884 schematic | 11 | 5008 | 15,014 | 10.7 s | 9.8 s |

The merged copies keep every extracted capacitance and sum each finger's junction areas. With the switches merged the core has about the finger count of 4757f1a, and the slice runs 2.8 times faster, which is the ratio seen in CI. The cost is close to 29 us a finger and step.

## Fix

The core's side is in 81419a6: switches of 8 um fingers, about 250 fingers in all. On the bench's side the deck now runs one transient of 200 ns on 10 ps steps, 20,000 steps in place of 120,000. Both levels run in it, the lower from time zero and the upper from 100 ns, and each is read over two windows of one spacing period, 25 ns apart (`bench/iip3.sp`). Against the deck on 2 ps steps it reads the same IIP3 within 0.005 dB on the schematic, and it ran in 4.7 minutes on a3d6884's extracted core beside one other simulation. Coarse steps need the record integrated exactly (`two-tone-coarse-steps.md`).
