# Output shunts: a floating node stalls the start-up bench at two crossings

## Symptom

In `make crossings` the start-up bench did not finish in 30 minutes at xtt_rbcs_cbcs and xtt_rbcs_cwcs (tt with res bcs). Run by hand to 3.42 us, the deck at xtt_rbcs_cbcs settled as usual after en rose at 2 us, and from 3.40 us ngspice held its step near 55 ps with every node still. The same bench finishes in about 3 minutes at the four locked corners and at the six other crossings.

## Cause

With its PMOS off, each output shunt leaves a node with no DC path: lg3 (and lg4) between the switch's drain, its 25 ohm resistor and the series MIM. Only the switch's off leakage and gmin hold it, and in that run it was still drifting by about 0.15 mV in 100 ns at 0.86 V. In silicon the drain junction in the vdd n-well holds it near vdd, and the LG switch recharges it in well under a nanosecond when it turns on, so the amplifier's figures do not depend on it.

## Fix

The output shunts became NMOS to vss on an active-high lg line, and each of lg3 and lg4 is held at vdd by a 15 kohm rppd, where its NMOS stays off at the output's full swing. The hold costs about 0.04 dB of HG gain at 0.7 GHz (scratch AC runs on the schematic at ss_hot with holds of 7.5, 15 and 30 kohm) and settles in well under the 1 us after a write that leaves LG. Every other node behind an off switch (bpc, bpcn, bpb and the nodes between each hold resistor and its PMOS) has a DC path too. The crossings' start-up results are in `doc/crossings.rst`.
