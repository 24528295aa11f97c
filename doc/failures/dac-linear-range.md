# lna_dac: linear steps cannot meet range and step together

## Symptom

With a fixed leg of 11 units (code 8 at 19 units, 95 uA) the code sweep at tt, 1.2 V and 27 C misses two limits by a small amount. The gain ratio at code 15 is 1.179 against the required 1.19, and the first step is 5.02 % against 5 %. Moving the fixed leg by one unit only trades one failure for another.

| Fixed leg (units) | Ratio at code 0 | Ratio at code 15 | Largest step | M4 at code 8 |
|---|---|---|---|---|
| 10 | 0.721 | 1.190 | 5.52 % | 2.56 mA |
| 11 | 0.738 | 1.179 | 5.02 % | 2.67 mA |
| 12 | 0.754 | 1.170 | 4.60 % | 2.79 mA |

## Cause

The DAC adds equal 5 uA steps, so the gain steps shrink as the code rises and the first step sets the smallest usable fixed leg. Near gm/Id = 8.5 the kit's M4 follows gm ~ I^0.56 at code 0 but only I^0.51 at code 15. Two further effects compress the top of the range. The drop across R4 lowers the drain voltage of M4 at high current, and the replica drain (which is vba2 itself) rises with the code. As a result the M4 to replica ratio falls from 31 at code 0 to 27 at code 15. With an ideal current source in place of the DAC we swept the fixed leg in quarter units and found no value that works. Code 15 needs a fixed leg of 10.1 units or less, and the first step needs 11.1 units or more. Lowering the unit current to 3.5 uA only brings the margin to zero.

## Fix

No change to the fixed leg alone meets all three figures, so we kept 11 units, which holds code 8 at 95 uA. Two further options were left aside: a drain resistor in the replica, so the steps grow with the code (it passes the ideal-source sweep by 0.4% with 13 units, but puts M4 near 3.5 mA at code 8), and judging each step against code 8 rather than the code below.

What the trim needs is a range that covers the spread of the balance, with steps fine enough for the trim_penalty row. In the whole amplifier (M4 at 28 fingers of 4 um over 170 ohm, A1 at 20 fingers) the 1 GHz imbalance runs from -1.8 dB at code 0 to +0.9 dB at code 15, with the balance near code 8 at tt. At the tester's condition the process and passive corners (ss with wcs, ff with bcs, and the crossed pairs) moved the balance by no more than 0.25 dB in a tone-only scratch run. In the first whole signoff run on the schematic the trim picked codes 6 to 9 at the four corners and 4 to 12 over the ten mismatch samples at tt, never 0 or 15, and the trim penalty stayed under 0.11 dB.
