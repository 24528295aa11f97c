# Two-tone readings on coarse steps and short windows

## Symptom

While the linearity decks were shortened to tones at 1.50 and 1.55 GHz, BP's IIP3 at -12 dBm a tone read 20.99 or 20.87 dBm on 5 ps steps, depending on where its 20 ns window started. With the tones long settled and the tester's clock stopped after the write, the pattern repeated every 10 ns. HG's products, about 19 dB larger against the tones, read within 0.01 dB of 2 ps on 4 and 6 ps steps. Once that was fixed, LG's IIP3 from a single window 20 ns after a level change still varied by up to 0.05 dB with the window's start, and BP's by up to 0.16 dB when a window held an edge of the tester's clock.

## Cause

The reading resampled the record by straight lines onto a grid of its own, 8004 points over a window of 4001 samples, and took a DFT there. That grid drifts against the simulator's steps and comes back into line twice a window, so the resampling error of each tone (about 3e-4 of it at 5 ps) is modulated at 100 MHz. The upper tone's lower sideband then lands on 2 f1 - f2, and the lower tone's upper sideband on 2 f2 - f1. On a made-up record with products 66 dB under the tones on 5 ps steps, it read the products up to 3% off.

After a level change each tone drifts as the slow nodes settle. In a window of one spacing period, that drift leaks into the third-order bin beside the tone with a phase that turns once a spacing period, so it adds to the product or takes from it as the window moves.

The supplies are ideal, so nothing carries a clock edge into the amplifier. The disturbance is numerical, from the short steps that ngspice takes around each edge, and only the smallest products notice it.

## Fix

- `two_tone` in `listen_pair/measure.py` integrates the straight lines between samples exactly, with no grid of its own. It reads the made-up products within 0.02%, and the HG IIP3 of the plain two-tone deck agrees within 0.004 dB on 2, 4, 6, 8 and 10 ps steps.
- Each level is read over two windows of one spacing period, half a period apart, and the readings are averaged (`mean_two_tone`), so the leaked drift enters them with opposite signs. In LG that reads within 0.02 dB of the settled value from 10 ns after the change.
- The read windows of `bench/linearity.inc` lie between the clock's edges, 10 ns or more from each.
