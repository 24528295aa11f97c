# lna_core: the trim balanced at code 15 at tt

## Symptom

The first trim run at tt on the whole amplifier picked code 15, with outp 0.88 dB under outn at code 8. A1 was then 25 fingers and A2 28 fingers, both over 170 ohm.

## Cause

A2's gain hardly grows with its width. Its load is R4 in parallel with M4's own output resistance, and a wider M4 at the same current density raises gds with gm. Going from 28 to 31 fingers bought only 0.43 dB in a tone-only scratch run, and the DAC's upper range (about +0.8 dB above code 8) shrinks for the same reason.

## Fix

We weakened A1 instead: M3 went to 20 fingers, at 2 mA from its one-finger replica. The balance then fell at code 8 at tt, and the process and passive corners moved it by 0.25 dB or less. The gain lost about 0.5 dB, which the gain row can spare.
