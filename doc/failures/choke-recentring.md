# Input choke: re-centring at 1.32 GHz cost 0.6 dB of noise figure

## Symptom

The plan re-centres the choke to resonate the extracted input capacitance at 1.32 GHz, the geometric mean of the band edges. With the 1.1 to 1.4 pF that the extracted core shows at tt, that is 12 nH. Trim runs on the extracted core at ss_hot, ff_cold and tt gave these worst-case figures over the band (`signoff sim signoff/listen_pair.toml trim`, one run per choke value):

| Choke | NF ss_hot | NF tt | RL ff_cold | RL tt | RL ss_hot |
|---|---|---|---|---|---|
| 22 nH | 3.69 dB | 2.66 dB | 9.04 dB | 9.67 dB | 10.15 dB |
| 18 nH | 3.84 dB | 2.81 dB | 9.28 dB | 9.99 dB | 10.57 dB |
| 15 nH | 4.06 dB | 3.01 dB | 9.60 dB | 10.38 dB | 11.06 dB |
| 12 nH | 4.42 dB | 3.34 dB | 10.09 dB | 10.34 dB | 9.34 dB |

The 22 nH row was run with the 123 ohm replica resistor of an 18 nH choke, the others with the resistor scaled to their own choke.

## Cause

The worst noise figure lies at 0.7 GHz, where a smaller choke shunts more of the source. At Q = 10 its loss there falls from 970 ohm at 22 nH to 540 ohm at 12 nH, and its reactance also moves Z = Zs || Zin,cs, on which the cancellation of M1's noise depends. We have not separated the two. Each dB of return loss bought at ff_cold cost about 0.7 dB of noise figure at ss_hot.

## Fix

We use 18 nH for every bench, the Q deck and M1's replica resistor (123 ohm, 20 times the coil's 6.17 ohm). It leaves about equal margins on the two rows at their worst corners, 1.16 dB of noise figure at ss_hot and 1.28 dB of return loss at ff_cold, where 12 nH would leave only 0.58 dB of noise figure margin. The 12 nH run is kept above as the record of the re-centred choke.
