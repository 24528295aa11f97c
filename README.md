# listen-pair

listen-pair is a wideband noise-cancelling low-noise amplifier for 0.7 to 2.5 GHz on IHP SG13G2, built from sg13_lv MOS at 1.2 V, rppd resistors and cap_cmim. A common-gate stage and a resistive-feedback common-source stage share the 50 ohm input, each drives an amplitude-adjusting amplifier, and the two paths recombine differentially. When the path gains balance, the channel noise of the common-gate device cancels. A 4-bit current DAC sets the gain of the common-source path's amplifier, and a production trim picks the code that balances the outputs at 1 GHz. It will be delivered as a hard macro with that trim and its procedure.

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

Schematic with estimated wire loads, from `signoff run signoff/listen_pair.toml` (corners tt, ss_hot, ss_cold and ff_cold, ten mismatch samples at tt). The code is picked at the tester's condition (27 C, 1.2 V, 50 uA) and held at each corner. No layout exists yet, so nothing here is from an extracted netlist.

| Figure | Limit | Worst (schematic) | Where |
|---|---|---|---|
| Differential gain, 0.7 to 2.5 GHz | at least 14 dB | 21.3 dB | ss_hot, 2.5 GHz |
| Noise figure after trim, 0.7 to 2.5 GHz | at most 5.0 dB | 3.68 dB | ss_hot, 0.7 GHz |
| Input return loss, 0.7 to 2.5 GHz | at least 8 dB | 9.61 dB | ff_cold, 2.5 GHz |
| Stability factor mu, 0.1 to 10 GHz, all codes and en low | above 1 | 1.28 | ss_cold, 10 GHz, en low |
| Trim penalty against the best code | at most 0.3 dB | 0.10 dB | ss_hot |
| Supply power at code 15 | at most 24 mW | 19.97 mW | tt |
| Tone gain, -40 dBm at 1.5 GHz, code 8 | at least 14 dB | 23.0 dB (26.5 dB at tt) | ss_hot |
| Start-up after en, to 1% | at most 1000 ns | 749 ns | ss_cold, outp |
| Noise figure, mismatch | at most 5.0 dB | 2.71 dB | tt, sample 5 |
| Trim penalty, mismatch | at most 0.3 dB | 0.08 dB | tt, sample 5 |
| Gain, mismatch | at least 14 dB | 24.0 dB | tt, sample 5 |
| Noise figure at typical (stretch) | at most 3.5 dB | 2.66 dB | tt |
| IIP3, two tones at 1.50 and 1.52 GHz (stretch) | at least -8 dBm | -6.76 dBm | tt |
| Model against transistors, NF at 1.5 GHz | within 0.5 dB | not built | |

The trim picked codes 6 to 9 at the four corners and 4 to 12 over the mismatch samples. What is not built or not met yet is listed, with its reason, in `signoff/pending`, which `make test` prints.

## Use

| Command | What it does |
|---|---|
| `make run` | The amplifier at tt: trim bench (picked code, gain, NF, return loss, penalty), op bench (power and branch currents) and tone bench |
| `make test` | What CI runs: the Python tests, the choke's Q deck, and `signoff run` on every configuration in `signoff/` |
| `make noise` | Noise contributors at code 8, at tt and ss_hot |
| `make branches` | Power and RF branch currents at every corner |

`.ci/run` installs what the project needs (make, pytest, numpy) and runs `make test`. The project also needs ngspice 45, the IHP SG13G2 kit under `PDK_ROOT` and the machine's `signoff` command. `signoff` is the project's sign-off: only a last line of SIGNOFF PASS is signed off. While rows stand on the pending list its verdict is SIGNOFF OPEN.

## Layout of the repository

| Folder | Contents |
|---|---|
| `netlist/` | `lna_core`, `lna_bias`, `lna_dac` and the top `lna`, hand-written SPICE |
| `bench/` | ngspice decks and command benches, the bench-side choke and mixer load |
| `listen_pair/` | the trim procedure (`python3 -m listen_pair.trim`) and the measurements the benches use |
| `signoff/` | the configuration, the locked corners and limits, the pending list |
| `tests/` | Python tests, their input cases and the planted faults |
| `doc/` | the design review table and notes on design failures |

## Trim procedure

The tester applies a 1 GHz tone, reads the amplitude of outp and outn at each of the 16 codes, and writes one line per code (`code a_outp a_outn`). Then

    python3 -m listen_pair.trim SWEEP --tone VOLTS --expected-gain-db DB

prints the code with the least imbalance. It refuses a sweep that is short, garbled, or whose amplitudes lie more than 20 dB under the expected gain, as an amplifier that is off would give.
