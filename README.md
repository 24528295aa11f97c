# listen-pair

listen-pair is a wideband noise-cancelling low-noise amplifier for 0.7 to 2.5 GHz on IHP SG13G2, built from sg13_lv MOS at 1.2 V, rppd resistors and cap_cmim. A common-gate stage and a resistive-feedback common-source stage share the 50 ohm input, each drives an amplitude-adjusting amplifier, and the two paths recombine differentially. When the path gains balance, the channel noise of the common-gate device cancels. A 4-bit current DAC sets the gain of the common-source path's amplifier, and a production trim picks the code that balances the outputs at 1 GHz. The core is drawn in Magic from the kit's device generators and delivered as a hard macro with that trim and its procedure.

```
                  vdd             vdd                         vdd
                   |               |                           |
                  R1 300          R3 170                      R4 170
 50 ohm   rfin     |---d1--Cc1----| M3 (A1, 20 fingers) --- outn ---+
 port --+--X-------M1 (CG, 20 fingers)  gate: Rb1 from vba1          |   mixer load
        |  |        gate: vbcg, 2 pF decap                           |   (bench)
  choke |  |                   R2 70                                 |
 (bench)   +--Cdc 6 pF--g2--M2 (CS, 80 fingers)--d2--Cc2--| M4 (A2, 28 fingers) --- outp
                        |  gate: Rbg 6k from vbcs |          gate: Rb2 from vba2
                        +----Cf 1.5 pF--Rf 3k-----+

 ibias (50 uA) --> lna_bias --> vbcg vbcs vba1 (replicas of M1, M2, M3), vbdac
 code0..3, en  --> lna_dac  --> vba2 (replica of M4, fed by 11 + 1-2-4-8 units of 5 uA)
```

Every RF device is built from one 4 um by 0.13 um finger. M1 and M2 run at one current density, set by replicas in `lna_bias`, so their gains track over process, supply and temperature and the trim only takes up what is left.

## Results

From `signoff run signoff/listen_pair.toml`, with `lna_core` extracted from its drawn layout in the same run and `lna_bias` and `lna_dac` on the schematic with estimated wire loads between the blocks. The run covers the corners tt, ss_hot, ss_cold and ff_cold and ten mismatch samples at tt, with the 18 nH choke. The code is picked at the tester's condition (27 C, 1.2 V, 50 uA) and held at each corner.

| Figure | Limit | Worst (extracted core) | Where |
|---|---|---|---|
| Differential gain, 0.7 to 2.5 GHz | at least 14 dB | 20.31 dB | ss_hot, 2.5 GHz |
| Noise figure after trim, 0.7 to 2.5 GHz | at most 5.0 dB | 3.84 dB | ss_hot, 0.7 GHz |
| Input return loss, 0.7 to 2.5 GHz | at least 8 dB | 9.28 dB | ff_cold, 2.5 GHz |
| Stability factor mu, 0.1 to 10 GHz, all codes and en low | above 1 | 1.268 | ss_cold |
| Trim penalty against the best code | at most 0.3 dB | 0.090 dB | ss_hot |
| Supply power at code 15 | at most 24 mW | 20.01 mW | tt |
| Tone gain, -40 dBm at 1.5 GHz, code 8 | at least 14 dB | 22.36 dB (25.71 dB at tt) | ss_hot |
| Start-up after en, to 1% | at most 1000 ns | 739 ns | ss_cold |
| Noise figure, mismatch | at most 5.0 dB | 2.88 dB | tt, sample 5 |
| Trim penalty, mismatch | at most 0.3 dB | 0.086 dB | tt, sample 5 |
| Gain, mismatch | at least 14 dB | 22.73 dB | tt, sample 5 |
| Noise figure at typical (stretch) | at most 3.5 dB | 2.81 dB | tt |
| IIP3, two tones at 1.50 and 1.52 GHz (stretch) | at least -8 dBm | -5.96 dBm | tt |
| Model against transistors, NF at 1.5 GHz | within 0.5 dB | not built | |

The trim picked codes 7 to 10 at the four corners and 4 to 13 over the mismatch samples. On the core alone, `signoff run signoff/lna_core.toml` passes DRC, LVS and extraction, and the tone gain with the core extracted is 22.36 dB or more at every corner. The crossings of the ranges are in `doc/crossings.rst`, and the figures before and after extraction in `doc/design_review.rst`. What is not built or not met yet is listed, with its reason, in `signoff/pending`, which `make test` prints.

## Layout

![lna_core layout](doc/lna_core_layout.png)

`layout/lna_core.tcl` places the kit's generators and wires them, taking every size from `netlist/lna_core.spice`. The core is 240 um by 156 um. M1 and M2 form one row of 52 two-finger units at a 1.6 um pitch, ten of M1 and forty of M2 interleaved symmetrically about the centre, with a dummy unit at each end whose every terminal is on vss, all inside a substrate ring. The gate buses run under the row and the drain buses above it. Cdc, CG and CS sit below the row and the coupling capacitors above it, and A1 and A2 with their loads and bias feeds are mirrored about the centre line. Every large capacitor is a set of cap_cmim units of 25.6 um (Cf two of 22.1 um), written the same way in the netlist, and every resistor is a straight rppd. vdd and vss run on TopMetal2, and the ports are labelled on metal in the top cell. `make layout` writes `build/layout/lna_core.gds`, and `make picture` redraws the picture above from it with `layout/picture.py`.

## Use

| Command | What it does |
|---|---|
| `make run` | The amplifier at tt with the core extracted: trim bench (picked code, gain, NF, return loss, input R and C), op bench (power and branch currents) and tone bench |
| `make test` | What CI runs: the Python tests, the choke's Q deck, the layout, and `signoff run` on every configuration in `signoff/` |
| `make layout` | The core's GDS from `layout/lna_core.tcl`, under `build/layout/` |
| `make noise` | Noise contributors at code 8, at tt and ss_hot, on the schematic |
| `make branches` | Power and RF branch currents at every corner |
| `make crossings` | The short benches of the amplifier and its blocks at the crossings of the ranges, outside CI |

`.ci/run` installs what the project needs (make, pytest, numpy, klayout) and runs `make test`. The project also needs ngspice 45, Magic, the IHP SG13G2 kit under `PDK_ROOT` and the machine's `signoff` command. `signoff` is the project's sign-off: only a last line of SIGNOFF PASS is signed off. While rows stand on the pending list its verdict is SIGNOFF OPEN.

## Layout of the repository

| Folder | Contents |
|---|---|
| `netlist/` | `lna_core`, `lna_bias`, `lna_dac` and the top `lna`, hand-written SPICE |
| `layout/` | the core's Magic script, the EXTBlock step for its rppd resistors and the picture script |
| `bench/` | ngspice decks and command benches, the bench-side choke and mixer load |
| `listen_pair/` | the trim procedure (`python3 -m listen_pair.trim`) and the measurements the benches use |
| `signoff/` | the configuration, the locked corners and limits, the pending list |
| `tests/` | Python tests, their input cases and the planted faults |
| `doc/` | the design review table, the crossings, notes on design failures and the layout picture |

## Trim procedure

The tester applies a 1 GHz tone, reads the amplitude of outp and outn at each of the 16 codes, and writes one line per code (`code a_outp a_outn`). Then

    python3 -m listen_pair.trim SWEEP --tone VOLTS --expected-gain-db DB

prints the code with the least imbalance. It refuses a sweep that is short, garbled, or whose amplitudes lie more than 20 dB under the expected gain, as an amplifier that is off would give.
