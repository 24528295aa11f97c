# Model: unit fingers drew their own mismatch in a mismatch sample

## Symptom

Run over mismatch samples at tt, the model bench read 0.17 to 0.25 dB of error across the band, against 0.12 dB at the nominal tt. In three samples it put the least noise at 1.5 GHz at codes 8, 5 and 12, where the transistors put it at 13, 15 and 15. The error also moved from code to code by up to 0.26 dB at one frequency within one sample, where at a corner it moves by 0.01 dB or less.

## Cause

The bench runs every deck through the sample's header, so the unit fingers of M1 to M4 and the lone parts loaded the kit's mismatch sections. Each finger is a device of its own, so it drew its own random offset, which has nothing to do with the offsets of the amplifier's 20 to 80 fingers. A single 4 um finger has the spread of one finger, several times that of the whole device, so its gm and drain noise at the amplifier's node voltages were off by far more than the amplifier's own mismatch moves them. The error was different for each device and each code, which is what moved the model's least-noise code.

## Fix

- The model bench writes a copy of the header with the `_mismatch` suffix dropped from its `.lib` sections, and runs the unit fingers and the lone parts through it. The amplifier run keeps the sample's header.
- Each unit finger is set to its device's current in the amplifier over the finger count. The current is the drop over the device's load (R1 from vdd to d1, R2 to d2, R3 to outn, R4 to outp), read through a lone rppd copy of the load held at the same drop. An op with a servo on each finger's gate finds the gate voltage, with drain and source held at the amplifier's node voltages, and the noise deck then runs at those gate voltages. The servo's swing is bounded to 0.25 V, because without a bound the op settles with the gate some 20 V under the source, where the gate's tunnel current makes up the drain current.
- The same method runs at the corners. There the servo moves no gate by more than 0.01 mV, so the corner figures are unchanged.
- The fault that slips M1's finger count to ten (`tests/faults/cg_finger_count.patch`) now gives each of the model's twenty fingers half the real finger current. It read 0.13 to 0.31 dB at 1.5 GHz over the four corners, inside model_nf, and 0.27 to 0.46 dB across the band, so its entry now names model_nf_band, which it misses at tt, ss_hot and ss_cold.

Two own rows hold the result over the ten samples of the trim rows: model_band_mismatch (model.nf_band_error_db, at most 0.25 dB) and model_pick_mismatch (model.pick_penalty_db, the transistors' NF at 1.5 GHz at the model's least-noise code less their least NF over the 16 codes, at most 0.1 dB).

## Figures

`signoff sim signoff/listen_pair.toml model --corner tt --samples 10 -j 2`, on the extracted blocks, with the model that sees the source through the pad network. Before is the bench with the samples' own header in every deck and the fingers at the amplifier's gate voltages.

| Run | Band error before (dB) | Band error after (dB) | Model's code before | Model's code after | Transistors' code | Pick penalty after (dB) |
|---|---|---|---|---|---|---|
| tt | 0.118 | 0.118 | 15 | 15 | 15 | 0 |
| sample 1 | 0.172 | 0.119 | 8 | 13 | 13 | 0 |
| sample 2 | 0.221 | 0.116 | 5 | 15 | 15 | 0 |
| sample 3 | 0.248 | 0.113 | 12 | 15 | 15 | 0 |
| samples 1 to 10 | | 0.113 to 0.119 | | | | 0 |

The pick penalty before was 0.004, 0.025 and 0.001 dB in samples 1 to 3, because the transistors' curve is flat near its least. With the nominal header alone and the fingers left at the amplifier's gate voltages, samples 1 to 3 read 0.119, 0.119 and 0.132 dB, and sample 1 picked code 12 against 13. The servo moves the gates by up to 3.5 mV at code 8 in the ten samples.

## What is left

In every sample the model reads high by 0.06 to 0.12 dB, evenly over the codes, as it does at the nominal tt. That offset is the one noted in `model-gate-impedance.md`, with the pad's share now in the source's path.
