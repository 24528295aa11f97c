# lna_bias: replica currents 7% high at typical

## Symptom

The first cut of `lna_bias` used `w=10u l=1u ng=2` for the NMOS reference pair (XMref, XMmir). At typical (1.2 V, 27 C) the bench printed 106.7, 427.4 and 106.9 uA for the three replicas, outside the 5% window around 100, 400 and 100 uA. Every PMOS leg was saturated with more than 300 mV to spare.

## Cause

The wide, short pair ran in weak inversion with Vgs = 0.40 V, while the mirror drain sits on vbdac (0.61 V). The 0.2 V drain mismatch, through DIBL and channel-length modulation of a 1 um device, made XMmir sink 7.5% more than the reference. The PMOS side was not at fault, because the leg Vsd (0.55 V) is close to the diode Vsg (0.59 V) at typical.

## Fix

We changed the pair to `w=8u l=4u ng=2`. Its Vgs at 50 uA is 0.59 V, so the mirror drain and gate sit within 30 mV of each other at typical, and the longer channel cuts the supply sensitivity of the ratio to about a third (3.4% instead of 9% from 1.08 to 1.32 V at slow, cold). The replicas now read 100.0, 400.6 and 100.1 uA at typical.

A self-cascoded NMOS pair was also tried to remove the supply sensitivity. It was rejected because its upper device leaves saturation at 1.08 V, which pulled the mirror ratio 10% low at slow, hot.
