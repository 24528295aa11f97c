# Low gain: the HG code is not LG's quietest

## Symptom

The LG noise figure at the code picked in HG lies 0.37 to 0.43 dB above LG's best code at ss_hot, against 0.3 dB, in every variant of the low-gain shunts that we ran on the extracted core (`signoff sim signoff/listen_pair.toml trim` at the four corners):

| Variant | LG trim penalty at ss_hot | Picked code there |
|---|---|---|
| first sizing, output shunts of 85 ohm behind 1.25 pF | 0.39 dB | 6 |
| output shunts of 46 ohm behind 0.62 pF | 0.37 dB | 6 |
| the same with 25 ohm | 0.37 dB | 6 |
| output shunts of 25 ohm behind 1.25 pF | 0.43 dB | 6 |
| output shunts of 25 ohm behind 0.88 pF (kept) | 0.40 dB | 6 |
| the kept one with a lighter first stage, d1 and d2 shunt resistors of 132 and 33 ohm | 0.37 dB | 6 |
| the d1 and d2 shunt switches halved (40 and 200 um) with resistors of 57 and 16 ohm, output shunts NMOS of 24 um (kept, with the bypass behind Cbp, at d6ae6f9) | 0.36 dB | 6 |

## Cause

It is not the balance. In LG the noise figure falls steadily with the code at every corner, by about 0.047 dB a code at ss_hot, and its best code is always 15. A larger A2 gain raises the output signal faster than it raises A2's own noise, and in LG the stages after the shunts carry about half of F - 1. In HG the same slope is 0.028 dB a code. A d2 shunt weaker by a quarter lowered the LG noise figure at every code by 0.35 dB on the schematic at ss_hot and left the slope as it was. With the picks at 5 to 8 on the corners, the penalty is 0.047 dB times the codes between the pick and 15.

## Fix

No sizing of the shunts met the row, because it asked LG to run at HG's code. LG now runs at its own code: in LG the register drives the DAC with the written code plus `LG_OFFSET` (5), held at 15, so the driver still writes one trimmed code in every mode. The offset costs LG's step about 0.08 dB a code, so it is set against both rows. From `signoff sim bench/package.toml trim --corner tt,ss_hot,ss_cold,ff_cold` and `signoff sim signoff/listen_pair.toml trim --corner tt --samples 10` at commits 29f7d31 and 55ba7ca (pad and 1 nH bond wire in place, the trim bench printing the figures of each offset):

| Offset | Least LG step (limit 8 dB) | Largest LG trim penalty (limit 0.3 dB) |
|---|---|---|
| 0 | 8.87 dB, ss_hot | 0.309 dB, ss_hot |
| 3 | 8.58 dB, ss_hot | 0.174 dB, sample 6 |
| 4 | 8.50 dB, ss_hot | 0.145 dB, sample 6 |
| 5 (kept) | 8.42 dB, ss_hot | 0.117 dB, sample 6 |
| 6 | 8.35 dB, ss_hot | 0.093 dB, sample 6 |
| 7 | 8.28 dB, ss_hot | 0.070 dB, sample 6 |

Both rows now hold and have left the pending list. `doc/design_review.rst` (R28) has the whole table.
