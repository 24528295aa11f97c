# listen-pair datasheet

listen-pair is a wideband noise-cancelling low-noise amplifier for 0.7 to 2.5 GHz on IHP SG13G2, for a receiver that takes the sub-GHz and 2.4 GHz bands from one 50 ohm input. A common-gate stage (M1) and a resistive-feedback common-source stage (M2) share the input. Each drives an amplitude-adjusting amplifier (A1, A2), and the two paths recombine differentially on outp and outn. When the two path gains balance, the channel noise of M1 cancels at the output and that of M2 partly cancels. A 4-bit current DAC sets A2's gain, and a production trim at 1 GHz picks the code that balances the outputs. The register `lna_ctrl` holds the code, the enable and the mode.

The core (`lna_core`: both input stages, Rf, A1 and A2) is a hard macro of 240 um by 156 um drawn in Magic. The bias block `lna_bias` and the DAC `lna_dac` are on the schematic, and the choke and the mixer load are on the bench side.

## Design

| Device | Size | Current at tt, code 15 | Role |
|---|---|---|---|
| M1 | 20 fingers of 4 um by 0.13 um | 2.0 mA | common-gate input, gm1 + gmb1 near 22 mS |
| M2 | 80 fingers, interdigitated with M1 | 8.1 mA | common-source input, feedback through Cf 1.5 pF and Rf 3 kohm |
| R1, R2 | rppd, 300 and 70 ohm | | loads of M1 and M2 |
| M3 (A1) | 20 fingers, load R3 170 ohm | 2.2 mA | CG path's amplifier |
| M4 (A2) | 28 fingers, load R4 170 ohm | 3.5 mA at code 15 | CS path's amplifier, gain set by the DAC |
| Cdc, Cc1, Cc2 | cap_cmim units, 6 pF, 3 pF, 3 pF | | coupling |

Every current is mirrored from the 50 uA reference at ibias. M1 and M2 share one finger and run at one current density from gate-voltage replicas, so their gains track over process, supply and temperature, and the trim only takes up what is left. With en low every branch is off.

## Ports

The amplifier with its register (`lna_top`):

| Port | Dir | Meaning |
|---|---|---|
| rfin | in | RF input, 50 ohm; the choke to ground sits outside the macro |
| outp, outn | out | differential output to the mixer |
| ibias | in | reference current, 50 uA into the pin |
| clk | in | register clock, 10 MHz on the tester |
| rst_n | in | asynchronous reset, active low |
| we | in | write enable, sampled on clk's rising edge |
| wdata[4:0] | in | {en, code[3:0]} |
| vdd, vss | supply | 1.2 V |

The mode and trim register (`lna_ctrl`), with its ports in the order that ngspice's d_cosim connects them (inputs, then outputs, each bus most significant bit first):

| Port | Dir | Meaning |
|---|---|---|
| clk | in | register clock, 10 MHz on the tester |
| rst_n | in | asynchronous reset, active low |
| we | in | write enable, sampled on clk's rising edge |
| wdata[6:0] | in | {mode[1:0], en, code[3:0]} |
| amp_en | out | bias and DAC enable |
| lg_n | out | low-gain shunts on, active low |
| bp_n | out | complement of bp |
| bp | out | bypass switches on |
| code[3:0] | out | A2's DAC code |
| rdata[6:0] | out | the register, read back |

| Bits | Field | Reset | Meaning |
|---|---|---|---|
| 6:5 | mode | 00 | 00 high gain, 01 low gain, 10 and 11 bypass |
| 4 | en | 0 | amplifier on |
| 3:0 | code | 1000 (8) | A2's DAC code |

A write loads all seven bits together, so every write must carry the mode, en and the code, and rdata[6:0] reads them back. The control lines are decoded from the stored bits:

| en | mode | Mode | amp_en | lg_n | bp_n | bp |
|---|---|---|---|---|---|---|
| 1 | 00 | high gain | 1 | 1 | 1 | 0 |
| 1 | 01 | low gain | 1 | 0 | 1 | 0 |
| 1 | 10 or 11 | bypass | 0 | 1 | 0 | 1 |
| 0 | any | off | 0 | 1 | 1 | 0 |

The hard macro `lna_core` has the pins rfin, outp, outn, vbcg, vbcs, vba1, vba2, vdd and vss, labelled on metal in its top cell.

## Operating conditions

| Condition | Least | Typical | Most |
|---|---|---|---|
| Supply vdd | 1.08 V | 1.2 V | 1.32 V |
| Temperature | -40 C | 27 C | 105 C |
| Reference current | 47.5 uA | 50 uA | 52.5 uA |
| Source | | 50 ohm | |
| Input choke (outside the macro) | | 18 nH, Q 10 at 0.7 and 2.5 GHz | |
| Mixer load, each side | | 2 pF in series, then 2 kohm in parallel with 200 fF | |

## Results at each corner

From `signoff run signoff/listen_pair.toml` run by `.ci/run` on a clean clone at commit 2de778e, with `lna_core` extracted from its drawn layout in the same run, `lna_bias` and `lna_dac` on the schematic. The code is picked at the tester's condition (27 C, 1.2 V, 50 uA) with the corner's process and passives, then held while every figure is taken at the corner's own condition. Gain, NF and return loss are the worst from 0.7 to 2.5 GHz.

| Figure | Limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| Corner (process, vdd, temp) | | tt, 1.2 V, 27 C | ss, 1.08 V, 105 C | ss, 1.08 V, -40 C | ff, 1.32 V, -40 C |
| Picked code | | 8 | 7 | 7 | 10 |
| Differential gain | at least 14 dB | 23.63 dB | 20.30 dB | 24.50 dB | 26.38 dB |
| Noise figure | at most 5.0 dB | 2.81 dB | 3.84 dB | 2.14 dB | 2.10 dB |
| Input return loss | at least 8 dB | 9.99 dB | 10.57 dB | 9.75 dB | 9.28 dB |
| Trim penalty against the best code | at most 0.3 dB | 0.041 dB | 0.090 dB | 0.029 dB | 0.011 dB |
| Stability factor mu, 0.1 to 10 GHz | above 1 | 1.302 | 1.325 | 1.268 | 1.282 |
| Tone gain, -40 dBm at 1.5 GHz, written through the register | at least 14 dB | 25.71 dB | 22.35 dB | 27.00 dB | 28.45 dB |
| Start-up after en, to 1% | at most 1000 ns | 573 ns | 519 ns | 739 ns | 630 ns |
| Model against transistors, NF at 1.5 GHz | within 0.5 dB | 0.087 dB | 0.070 dB | 0.060 dB | 0.083 dB |
| Input R and C at 0.7 GHz, net of the choke | | 56.4 ohm, 1.41 pF | 63.0 ohm, 1.21 pF | 55.3 ohm, 1.52 pF | 51.7 ohm, 1.63 pF |

The worst gain, NF and return loss lie at the band edges: gain and return loss at 2.5 GHz, NF at 0.7 GHz. At typical only, from the same run:

| Figure | Limit | Value |
|---|---|---|
| Supply power at code 15, written through the register | at most 24 mW | 20.01 mW |
| Branch currents at code 15 (M1, M2, M3, M4) | | 2.01, 8.07, 2.21, 3.55 mA |
| Noise figure (stretch) | at most 3.5 dB | 2.81 dB |
| IIP3, two tones at 1.50 and 1.52 GHz (stretch) | at least -8 dBm | -5.96 dBm |

Over ten mismatch samples at tt the trim picked codes 4 to 13, the worst NF was 2.88 dB, the worst penalty 0.086 dB and the least gain 22.73 dB.

The IIP3 is taken at -30 and at -25 dBm a tone. The third-order product rises 3.00 dB for each dB of input between the two levels and the fundamental 0.97 dB, so both levels lie in the 3 : 1 region. The intercept reads -5.86 dBm from the lower level and -5.96 dBm from the upper, which is the figure given. The same bench with the core on its schematic (`signoff sim` with `--schematic`, at tt) read -7.06 dBm, with an IM3 slope of 3.05.

![NF, gain and return loss against frequency](curves.png)

## Trim procedure

The part is trimmed once, on the tester, at 27 C and 1.2 V with 50 uA into ibias.

1. Apply a 1 GHz tone to rfin through 50 ohm.
2. For each code from 0 to 15, write {mode = 00, en = 1, code} to the register and read the amplitudes of outp and outn. Every write must carry high gain and en = 1, since a write with en low turns the amplifier off and another mode changes its gain.
3. Write the 16 readings one line a code (`code a_outp a_outn`) and run `python3 -m listen_pair.trim SWEEP --tone VOLTS --expected-gain-db DB`. It prints the code with the least imbalance between the two amplitudes.
4. Write {mode = 00, en = 1, picked code} and keep it.

The procedure refuses a sweep that is short, garbled, or whose amplitudes lie more than 20 dB under the expected gain, as an amplifier left off would give.

## Model against the transistors

`listen_pair/model.py` predicts the noise figure against trim code and gain imbalance from the nodal noise equations of the two input stages (Deng et al., "A 22.9-38.2-GHz Dual-Path Noise-Canceling LNA With 2.65-4.62-dB NF in 28-nm CMOS", Section II.A, equations (1) to (16), with resistive loads in place of that paper's inductive ones). Zs is the choke in parallel with the source, and Zf is Rf with its parasitic capacitance, in series with Cf. Where the paper holds M1's gate at AC ground, here it is the node vbcg, held by its 2 pF decap and the bias block's feed. The model refers to the output, through the signed path gains, the channel noise of M1 and M2, the noise current of vbcg's feed, the thermal noise of R1, R2, Rf and Rbg, the noise of A1 and A2 with their loads and the mixer load, the bias feeds Rb1 and Rb2, and the choke.

Its parameters come from block simulations run by the `model` bench at the same corner: the extracted amplifier's node voltages (vbcg's among them) and path gains at each code, one unit finger of M1 to M4 at those node voltages (gm, gmb, gds, Cgd and drain noise), lone rppd resistors of each resistor's geometry, the cap_cmim units of each capacitor and of the vbcg decap, and the amplifier's netlist without its core, for the admittance and noise current of vbcg's feed. The finger counts are the design's. The model is never fitted to the amplifier's `.noise`. The same bench runs `.noise` on the transistors at 0.7, 1.5 and 2.5 GHz at all 16 codes. The largest difference at 1.5 GHz is the model_nf figure in the table above, and the largest of the three is the project's own row model_nf_band (at most 0.3 dB). The table and the plot below come from the sign-off run, made before the model had vbcg as a node (`doc/failures/model-gate-impedance.md`).

![NF at 1.5 GHz against code, model and transistors](model_nf.png)

In `signoff sim signoff/listen_pair.toml model --corner tt --samples 0` with the present model, at code 8 and 1.5 GHz, the model splits F - 1 of 0.75 into R1 0.21, M2 0.20, A1 0.10, A2 0.11, R2 0.04, Rf 0.03, the choke 0.03, M1 0.016, Rbg 0.01, Rb1 and Rb2 0.01, and vbcg's feed 0.004. The transistors read 2.36 dB against the model's 2.44 dB. Above the balanced code the noise figure at 1.5 GHz still falls slowly, by 0.02 dB from code 8 to code 15. The model shows why. A larger A2 gives the CS path more weight, so from code 8 to code 15 the share of R1 falls from 0.21 to 0.19 and that of A1 and A2 from 0.21 to 0.19, while that of M2, which the CS path carries, rises from 0.20 to 0.23. M1's share also keeps falling past the balance, from 0.038 at code 0 and 0.016 at code 8 to 0.013 at code 15, since vbcg swings with rfin and d1 and moves the code at which M1's noise cancels. At 0.7 GHz M1 and vbcg's feed take 0.16 of F - 1 at code 8. Over the codes and the four corners the model reads 0.05 to 0.16 dB above the transistors, most at 2.5 GHz. `make model` prints the table of codes at tt and the three frequencies.

## Mode and trim register and its flow

`rtl/lna_ctrl.sv` is checked by a self-checking testbench and by an Icarus reset test. The testbench writes all 128 values and reads each back, checking the code and the four control lines against the decode table after every write, so every mode is seen with en high and with en low. It also takes every change from one mode to another with en high, resets in the middle of a write sequence, and holds with we low while wdata moves. The reset test samples every output after each clock and reset edge, and every 10 ns once reset is asserted, and fails on any unknown bit.

The stock OpenROAD flow takes the register to a routed block of 141 um by 147 um with a 10 MHz clock, timed at the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) corners with a 5% derate. The deck's density rules are not run on this block, because its density is set by the fill of the chip that places it.

We ran both benches with `signoff sim signoff/listen_pair.toml ctrl flow --corner tt --samples 0` at commit 3d2e761. The figures below come from that run.

| Figure | Value |
|---|---|
| Testbench checks, failures | 293, 0 |
| Reset test samples, unknown outputs | 190, 0 |
| Cells from synthesis | 25 (579 um2, 7 of them flip-flops) |
| Cells after the flow, fill excluded | 55 (842 um2, of which 31 are timing repair buffers) |
| Setup slack, slow and fast corners | 78.64 ns, 79.32 ns |
| Hold slack, slow and fast corners | 0.85 ns, 0.24 ns |
| Routing DRC, antenna and electrical violations | 0, 0, 0 |
| Errors from the kit's KLayout DRC | 0 |

In `lna_top` the register runs in Icarus through ngspice's d_cosim. Its outputs reach en and the code pins through the kit's sg13g2_buf_1 in transistor form, and its inputs come in the same way from the tester's sources through 50 ohm. The tone and op benches reset the register and write en and the code once before they measure.

## Layout

![lna_core layout](lna_core_layout.png)

M1 and M2 form one row of 52 two-finger units, ten of M1 and forty of M2 interleaved symmetrically about the centre, with a dummy unit at each end. A1 and A2 with their loads are mirrored about the centre line. The caps are cap_cmim units of 25.6 um (Cf two of 22.1 um), every resistor is a straight rppd, and vdd and vss run on TopMetal2. In that run the core passed DRC and LVS, and the tone gain with the core extracted was 22.35 dB or more at every corner (`signoff run signoff/lna_core.toml`).

## Open items

The aims of the design review that are not met, with their reasons, stand in `signoff/pending`. Every row of the specification is met.

| Aim | Figure |
|---|---|
| M1's current within 10% of 40 times iref | 11.5% low at ss_cold, 11.3% high at the crossing xff_hot (ff, 1.32 V, 105 C) |
| Input capacitance at most 1.0 pF after extraction | 1.21 to 1.63 pF at 0.7 GHz, 1.01 to 1.22 pF at 2.5 GHz |
| Extraction costs at most 1 dB of gain | 1.12 to 1.32 dB at 2.5 GHz |
