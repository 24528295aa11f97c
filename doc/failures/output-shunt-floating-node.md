# Output shunts: a floating node stalls the start-up bench at two crossings

## Symptom

In `make crossings` the start-up bench did not finish in 30 minutes at xtt_rbcs_cbcs and xtt_rbcs_cwcs (tt with res bcs). Run by hand to 3.42 us, the deck at xtt_rbcs_cbcs settled as usual after en rose at 2 us, and from 3.40 us ngspice held its step near 55 ps with every node still. The same bench finishes in about 3 minutes at the four locked corners and at the six other crossings.

## Cause

With its PMOS off, each output shunt leaves a node with no DC path: lg3 (and lg4) between the switch's drain, its 25 ohm resistor and the series MIM. Only the switch's off leakage and gmin hold it, and in that run it was still drifting by about 0.15 mV in 100 ns at 0.86 V. In silicon the drain junction in the vdd n-well holds it near vdd, and the LG switch recharges it in well under a nanosecond when it turns on, so the amplifier's figures do not depend on it.

## Fix

Not made in this step. A bleeder from lg3 and lg4 to vdd (a 10 kohm rppd, as XRBC holds bpc) gives both nodes a DC path, at about 2% of R3's noise on the outputs, and needs room beside the switch row in the drawn core. Until then the two crossings stand unmeasured for start-up in `doc/crossings.rst` and on the pending list as `x_startup_rbcs`.
