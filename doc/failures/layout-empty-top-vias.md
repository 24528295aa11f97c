# Layout script: TopVia boxes too small to hold a cut

## Symptom

The first drawing of the output pins on the top edge failed LVS with outp and outn open between their TopMetal2 pins and the amplifiers. While looking for the cause we found that the loads' vdd stacks, drawn 1.35 um tall, had no TopVia2 either. LVS had passed there because the loads also reach vdd through the n-well tap rail.

## Cause

Magic cuts TopVia2 squares of 0.9 um with a 0.5 um border inside a via6 box (`squares-grid 500 900 1060` in the kit's CIF output), and TopVia1 squares of 0.42 um with a 0.1 um border. A box under 1.9 um or 0.62 um is written with no cut and no warning.

## Fix

The script's `via` refuses a box too small for a cut. The loads' stacks, Rbc's stack and the output risers' TopVia2 boxes are 1.9 um across.
