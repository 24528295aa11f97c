# Linearity bench: two tones read too soon after they start

## Symptom

The first linearity deck read LG's IIP3 at -2.04 dBm at tt, against -1.66 dBm for the same circuit in a plain two-tone deck whose tones ran from time zero with a 100 ns window.

## Cause

The deck started the tones at 1450 ns and read the lower level over 1470 to 1520 ns, and the upper level 20 ns after its step. A step in tone level moves the slow nodes behind the coupling capacitors (Rbg with Cdc, Rb1 and Rb2 with Cc1 and Cc2, 30 to 36 ns) a little, and the drift leaks from the fundamentals into the third-order bins of a 50 ns window.

## Fix

Each level now runs 100 ns and is read over its last 50 ns (`bench/linearity.inc`). With that the deck reads the same IIP3 as the plain deck to 0.1 dB in HG, and both read at an IM3 slope of 2.95 to 3.0.

The shortened decks read each level over two windows of one spacing period from 10 ns after the change, and take their mean (`two-tone-coarse-steps.md`).
