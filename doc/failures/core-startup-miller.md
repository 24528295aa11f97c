# lna_core: M2's gate settled in 2 us after en rose

## Symptom

The startup bench gave 1.5 to 2.3 us to 1% at the four corners, against 1 us. The slowest nodes were outp and M2's gate g2, with g4 close behind.

## Cause

We had budgeted g2 as Rbg (20 kohm) against Cdc (6 pF), 120 ns. While g2 rises, M2 turns on and d2 falls, so Cf (3 pF) is seen through the stage gain and g2 carries about 24 pF. With 20 kohm that is near 480 ns, and 1% takes about 2.2 us. g4 and outp follow d2's slow drift through Cc2.

## Fix

Rbg went to 6 kohm and Cf to 1.5 pF. Rbg's share of F - 1 is about Rs/Rbg, under 0.01. Cf at 1.5 pF is still 150 ohm at 0.7 GHz against Rf's 3 kohm. The startup bench then read 580 ns at tt and 749 ns at ss_cold, with outp the slowest node.
