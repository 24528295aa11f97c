# Model: M1's gate taken as AC ground missed the noise figure at 0.7 GHz

## Symptom

The model bench was moved to 0.7 and 2.5 GHz beside its 1.5 GHz point, with the model of commit 4757f1a unchanged. On the extracted core the model read low at 0.7 GHz at every corner, by up to 0.36 dB at ff_cold, and at ff_cold it put the least noise at code 3 where the transistors put it at code 15. At 2.5 GHz it held within 0.10 dB. Every corner's worst noise figure lies at 0.7 GHz, so the model must hold there.

## Cause

M1's gate sits on vbcg, which is held by 2 pF of decap (about 114 ohm at 0.7 GHz) and fed by the bias block's CG leg and replica. The model took vbcg as AC ground, as the paper's equations do. That left out two terms:

- The noise current of the bias feed (the PMOS leg, the replica and its source resistor) develops a voltage across the decap, and M1 turns it into a drain current. At tt its share of F - 1 is 0.054 at 0.7 GHz and 0.004 at 1.5 GHz.
- vbcg follows rfin and d1 through Cgs and Cgd, about a tenth of v(rfin). The model inferred d1's load from Acg with a still gate, so it put R1's noise about 8% too low in voltage at every frequency, and M1's own noise, whose cancellation depends on the gate swing, too low at 0.7 GHz.

`make noise` at 0.7 GHz showed both. At tt, code 8 on the schematic, the contributors and the model read as follows (F - 1). The model runs are `signoff sim signoff/listen_pair.toml model --corner tt --schematic --samples 0` with each model.

| Source | `make noise` | Model before | Model after |
|---|---|---|---|
| M1 | 0.094 | 0.073 | 0.090 |
| vbcg's feed | 0.054 | none | 0.053 |
| R1 | 0.243 | 0.207 | 0.240 |
| NF error over the codes at 0.7 GHz | | 0.34 dB | 0.02 dB |

## Fix

The model now has the gate node. `listen_pair/model.py` solves X, Y and vbcg together by KCL around M1's channel (`cg_node_voltages`), with the decap and the bias feed from vbcg to ground and Cgd from the unit finger. Cgs is what KCL at vbcg leaves once the decap, the feed and Cgd are known, from vbcg's own node voltage in the amplifier, so the extracted wiring on vbcg is counted without being named. The feed's noise is injected at vbcg. With the gate impedance at zero the model gives back its earlier figures (2.3175 dB at tt, code 8, 1.5 GHz).

The model bench feeds the new terms from block simulations at the corner. It reads v(xdut.vbcg) with the other node voltages, runs the lone cap_cmim units on vbcg, and runs the amplifier's own netlist without its core (bias block, DAC, wire loads) with vbcg brought out through an AC short, for the feed's admittance and short-circuit noise current. It now prints the error at 0.7, 1.5 and 2.5 GHz from one ngspice process per deck, and the project's own row model_nf_band holds the largest of the three to 0.3 dB.

## Figures

Largest difference over the 16 codes on the extracted core, in dB (`signoff sim signoff/listen_pair.toml model --corner CORNER --samples 0`). Before is this bench with the model of commit 4757f1a, and after is the model of this change.

| Corner | 0.7 GHz before | 0.7 GHz after | 1.5 GHz before | 1.5 GHz after | 2.5 GHz before | 2.5 GHz after |
|---|---|---|---|---|---|---|
| tt | 0.308 (low) | 0.060 (high) | 0.087 (low) | 0.077 (high) | 0.087 (high) | 0.133 (high) |
| ss_hot | 0.241 (low) | 0.067 (high) | 0.070 (low) | 0.094 (high) | 0.095 (high) | 0.156 (high) |
| ss_cold | 0.249 (low) | 0.049 (high) | 0.060 (low) | 0.062 (high) | 0.074 (high) | 0.104 (high) |
| ff_cold | 0.359 (low) | 0.056 (high) | 0.083 (low) | 0.063 (high) | 0.086 (high) | 0.114 (high) |

Before, the error changed by up to 0.12 dB from code to code. After, it changes by 0.005 dB or less, so the model's least-noise code at 0.7 GHz is code 15 at every corner, as the transistors'. At 1.5 GHz at ff_cold the transistors' curve is flat to 0.001 dB from code 11 to code 15, and the model picks code 14 against their 12.

## What is left

The model now reads high by a nearly even offset that grows with frequency, 0.05 to 0.16 dB. On the schematic at tt it is 0.02, 0.03 and 0.07 dB at 0.7, 1.5 and 2.5 GHz. Set beside `make noise` at 2.5 GHz, A1 and A2 read about 0.07 high in F - 1 and M2 about 0.04 low. Two terms we left out explain them. Cgd of M3 and M4 feeds each output back to its gate, which lowers the impedance that their drain noise sees. The unit fingers also run with the kit's schematic defaults (computed junction areas, pre-layout overlap), which gives them a quarter to a third more gate capacitance to source and drain than the extracted fingers, and M2's Cgd sits in the feedback admittance. In a scratch run on the schematic at tt the first term alone left the model 0.08 to 0.20 dB low, so the two must be taken together.
