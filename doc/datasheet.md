# listen-pair datasheet

listen-pair is a wideband noise-cancelling low-noise amplifier for 0.7 to 2.5 GHz on IHP SG13G2, for a receiver that takes the sub-GHz and 2.4 GHz bands from one 50 ohm input. A common-gate stage (M1) and a resistive-feedback common-source stage (M2) share the input. Each drives an amplitude-adjusting amplifier (A1, A2), and the two paths recombine differentially on outp and outn. When the two path gains balance, the channel noise of M1 cancels at the output and that of M2 partly cancels. A 4-bit current DAC sets A2's gain, and a production trim at 1 GHz picks the code that balances the outputs. For strong blockers the amplifier has two more modes, low gain (about 10 dB less gain) and bypass (a passive path from rfin to outp with the amplifier off). The register `lna_ctrl` holds the code, the enable and the mode.

The macro `lna`, 376 um by 224.25 um, is drawn in Magic from three blocks: the core (`lna_core`: both input stages, Rf, A1 and A2, and the switches of the two modes, 240 um by 224.25 um), the bias block `lna_bias` and the DAC `lna_dac`. The choke and the mixer load are on the bench side.

## Design

| Device | Size | Current at tt, code 15 | Role |
|---|---|---|---|
| M1 | 20 fingers of 4 um by 0.13 um | 2.0 mA | common-gate input, gm1 + gmb1 near 22 mS |
| M2 | 80 fingers, interdigitated with M1 | 8.1 mA | common-source input, feedback through Cf 1.5 pF and Rf 3 kohm |
| R1, R2 | rppd, 300 and 70 ohm | | loads of M1 and M2 |
| M3 (A1) | 20 fingers, load R3 170 ohm | 2.2 mA | CG path's amplifier |
| M4 (A2) | 28 fingers, load R4 170 ohm | 3.5 mA at code 15 | CS path's amplifier, gain set by the DAC |
| Cdc, Cc1, Cc2 | cap_cmim units, 6 pF, 3 pF, 3 pF | | coupling |
| XMLG1, XMLG2 with XRLG1, XRLG2 | PMOS 40 and 200 um, rppd 57 and 16 ohm | | LG shunts on d1 and d2 to vdd, on when lg_n is low |
| XMLG3, XMLG4 with XRLG3, XRLG4 | NMOS 24 um, rppd 25 ohm, behind 0.88 pF | | LG shunts on outn and outp to vss, on when lg is high |
| XRLH3, XRLH4 | rppd 15 kohm to vdd | | hold lg3 and lg4 at vdd while the shunts are off |
| XMBN | NMOS 56 um | | bypass switch on rfin, gate bp |
| XRBT | rppd 108 ohm to vss | | bypass termination on bpb |
| XMBS, Cbp | NMOS 64 um, 6 pF with its top plates on outp | | bypass switch from bpb to bpc, and the coupling onto outp |
| XMBG, Cbn | NMOS 64 um to vss, 6 pF with its top plates on outn | | outn's twin, an AC ground for outn in bypass |
| XRHP, XMHP and XRHN, XMHN | rppd 15 kohm and PMOS 4 um on bp, to vdd | | hold bpc and bpcn at vdd in high and low gain |

Every current is mirrored from the 50 uA reference at ibias. M1 and M2 share one finger and run at one current density from gate-voltage replicas, so their gains track over process, supply and temperature, and the trim only takes up what is left. With en low every branch is off, and in bypass the amplifier's bias is off too.

## Ports

The amplifier with its register (`lna_top`):

| Port | Dir | Meaning |
|---|---|---|
| rfin | in | RF input from the pad, matched to 50 ohm at the package pin through the bond wire; the choke to ground sits outside the macro |
| outp, outn | out | differential output to the mixer |
| ibias | in | reference current, 50 uA into the pin |
| clk | in | register clock, 10 MHz on the tester |
| rst_n | in | asynchronous reset, active low |
| we | in | write enable, sampled on clk's rising edge |
| wdata[6:0] | in | {mode[1:0], en, code[3:0]} |
| vdd, vss | supply | 1.2 V |

The mode and trim register (`lna_ctrl`), with its ports in the order that ngspice's d_cosim connects them (inputs, then outputs, each bus most significant bit first):

| Port | Dir | Meaning |
|---|---|---|
| clk | in | register clock, 10 MHz on the tester |
| rst_n | in | asynchronous reset, active low |
| we | in | write enable, sampled on clk's rising edge |
| wdata[6:0] | in | {mode[1:0], en, code[3:0]} |
| amp_en | out | bias and DAC enable |
| lg_n | out | d1 and d2 low-gain shunts on, active low |
| lg | out | output low-gain shunts on, active high |
| bp_n | out | complement of bp, not used by the core |
| bp | out | bypass switches on |
| code[3:0] | out | A2's DAC code |
| rdata[6:0] | out | the register, read back |

| Bits | Field | Reset | Meaning |
|---|---|---|---|
| 6:5 | mode | 00 | 00 high gain, 01 low gain, 10 and 11 bypass |
| 4 | en | 0 | amplifier on |
| 3:0 | code | 1000 (8) | the trimmed code; A2's DAC code in HG, and the DAC code less LG_OFFSET in LG |

A write loads all seven bits together, so every write must carry the mode, en and the code, and rdata[6:0] reads them back. The control lines are decoded from the stored bits:

| en | mode | Mode | amp_en | lg_n | lg | bp_n | bp |
|---|---|---|---|---|---|---|---|
| 1 | 00 | high gain | 1 | 1 | 0 | 1 | 0 |
| 1 | 01 | low gain | 1 | 0 | 1 | 1 | 0 |
| 1 | 10 or 11 | bypass | 0 | 1 | 0 | 0 | 1 |
| 0 | any | off | 0 | 1 | 0 | 1 | 0 |

In low gain the register drives the DAC with the written code plus `LG_OFFSET`, a constant of 5 in `rtl/lna_ctrl.sv`, held at 15. LG's noise figure falls with the code up to 15 at every corner, while HG's trim picks lie at 4 to 8, so LG runs above the trimmed code. The driver still writes the one trimmed code in every mode, and rdata reads it back unchanged.

| Written code | DAC code in LG | DAC code in HG, in bypass and with en low |
|---|---|---|
| 0 to 9 | written code + 5 (5 to 14) | written code |
| 10 to 15 | 15 | written code |

The hard macro `lna` has the pins rfin, outp, outn, ibias, en, code0 to code3, lg_n, lg, bp, vdd and vss, labelled on metal in its top cell and listed in its LEF abstract (Layout, below). In `lna_top` the register drives en, code0 to code3, lg_n, lg and bp. rfin is the macro's inner pin. The bond wire, the pad and its ESD pair sit outside the macro, as the choke does (Operating conditions).

## Operating conditions

| Condition | Least | Typical | Most |
|---|---|---|---|
| Supply vdd | 1.08 V | 1.2 V | 1.32 V |
| Temperature | -40 C | 27 C | 105 C |
| Reference current | 47.5 uA | 50 uA | 52.5 uA |
| Source | | 50 ohm | |
| Input choke (outside the macro) | | 18 nH, Q 10 at 0.7 and 2.5 GHz | |
| Mixer load, each side | | 2 pF in series, then 2 kohm in parallel with 200 fF | |
| Bond wire, package pin to pad (outside the macro) | 0.5 nH | 1 nH with 0.3 ohm | 1.5 nH |
| Pad capacitance at rfin (outside the macro) | | 40 fF | |

Every figure here is taken with the input as the chip sees it. The 50 ohm port is the package pin. A bond wire of 1 nH with 0.3 ohm of loss joins it to the RF pad, which carries the kit's ESD pair (`diodevdd_2kv` from rfin to vdd and `diodevss_2kv` from vss to rfin) and an estimated 40 fF of its own. The choke sits on rfin, on the chip's side of the pad. These parts are in `bench/lna_pad.spice` and outside the macro. The bond wire and the pad are estimates, and the kit's bondpad has no model. An ESD event's current reaches vdd or vss through the diodes, and the supply clamp of the IO ring, outside the macro, must carry it from there. Gain is referred to v(rfin), the macro's pin, and return loss and noise figure to the package pin, so they carry the pad's loss.

With the bond wire at either end of a real package's range, the least HG return loss at the picked code falls to 9.94 dB at 0.5 nH and 10.23 dB at 1.5 nH, both at ff_cold, against 10.52 dB at 1 nH (the trim bench of `bench/package.toml` at commit 29f7d31, which `make package` runs; `doc/design_review.rst`, R25, has every mode at every corner). Every row of the specification holds over that range.

Largest input: the modes' input 1 dB compression points (Modes for strong blockers) are not safe input levels. At fast process and 1.32 V, inputs below each mode's compression point already put more than the kit's 1.6 V rating across some devices, the rating that the sg13_lv models set on every pair of terminals (VGS_MAX, VGD_MAX, VGB_MAX, VDS_MAX, VDB_MAX and VSB_MAX). We give no largest input that keeps every device within its rating, since no bench of ours reads device voltages.

## Results at each corner

From `.ci/run` on a clean clone at commit 01363ae (`signoff run signoff/listen_pair.toml`), with `lna_core`, `lna_bias` and `lna_dac` each extracted from its drawn layout in the same run and the input fed through the bond wire, the pad and the ESD pair (Operating conditions). The code is picked at the tester's condition (27 C, 1.2 V, 50 uA) with the corner's process and passives, then held while every figure is taken at the corner's own condition. Gain is the least and NF the most from 0.7 to 2.5 GHz, and return loss the least. These are high gain's figures, and the modes follow below.

| Figure | Limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| Corner (process, vdd, temp) | | tt, 1.2 V, 27 C | ss, 1.08 V, 105 C | ss, 1.08 V, -40 C | ff, 1.32 V, -40 C |
| Picked code | | 7 | 6 | 6 | 8 |
| Differential gain, from v(rfin) | at least 14 dB | 21.56 dB | 18.25 dB | 22.25 dB | 24.24 dB |
| Gain at 0.7 GHz | | 26.55 dB | 22.96 dB | 28.00 dB | 29.50 dB |
| Noise figure, at the package pin | at most 5.0 dB | 2.91 dB | 3.96 dB | 2.23 dB | 2.19 dB |
| Input return loss, at the package pin | at least 8 dB | 11.76 dB | 12.98 dB | 11.33 dB | 10.52 dB |
| Trim penalty against the best code | at most 0.3 dB | 0.043 dB | 0.104 dB | 0.028 dB | 0.012 dB |
| Stability factor mu, 0.1 to 10 GHz, codes 0 to 15 and en low | above 1 | 1.241 | 1.256 | 1.213 | 1.228 |
| Reverse isolation, least of -20 log abs(S12) from 0.7 to 2.5 GHz, code 8 | | 51.5 dB | 52.1 dB | 51.5 dB | 51.1 dB |
| Output balance at code 8, 0.7 to 2.5 GHz: outp against outn in amplitude | | -0.18 to 1.53 dB | -0.07 to 1.44 dB | 0.02 to 1.82 dB | -0.30 to 1.60 dB |
| The same in phase, away from 180 degrees | | 11.5 to 12.8 deg | 9.8 to 11.3 deg | 11.9 to 12.9 deg | 13.2 to 14.3 deg |
| Tone gain, -40 dBm at 1.5 GHz, written through the register | at least 14 dB | 24.58 dB | 21.27 dB | 25.73 dB | 27.28 dB |
| Start-up after en, to 1% | at most 1000 ns | 579 ns | 525 ns | 745 ns | 634 ns |
| Model against transistors, NF at 1.5 GHz | within 0.5 dB | 0.090 dB | 0.106 dB | 0.070 dB | 0.075 dB |
| Model against transistors, NF at 0.7, 1.5 and 2.5 GHz | within 0.3 dB | 0.118 dB | 0.139 dB | 0.084 dB | 0.099 dB |
| Input R and C of the amplifier at 0.7 GHz, net of the choke and the pad | | 55.5 ohm, 1.49 pF | 62.2 ohm, 1.29 pF | 54.4 ohm, 1.59 pF | 50.7 ohm, 1.70 pF |

The worst gain lies at 2.5 GHz and the worst NF at 0.7 GHz at every corner. The least return loss lies at 2.5 GHz but at ss_hot, where it lies at 0.7 GHz. The mode switches cost high gain 2.1 to 2.3 dB at 2.5 GHz and under 0.6 dB at 0.7 GHz (`doc/design_review.rst`, R22), and the project's row hg_gain_floor holds the least gain at 18 dB. The pad and its ESD pair cost 0.08 to 0.10 dB of NF against rfin fed straight from the port (R25), and hg_return_loss_floor holds HG's least return loss at 10 dB.

The reverse isolation and the output balance come from the stability bench's two-port at code 8, port 1 at the package pin and port 2 across outp and outn with the mixer load in place, each on 50 ohm. The least isolation lies at 2.24 GHz at every corner. The trim balances the two outputs' amplitudes at 1 GHz. Across the band the two paths roll off differently, so the amplitude of outp against outn moves by up to 1.8 dB and their phase by up to 14 degrees from opposition, which leaves a common-mode part at the mixer's input for it to reject.

At typical only, from the same run:

| Figure | Limit | Value |
|---|---|---|
| Supply power at code 15, written through the register | at most 24 mW | 20.01 mW |
| Branch currents at code 15 (M1, M2, M3, M4) | | 2.01, 8.07, 2.21, 3.55 mA |
| Noise figure (stretch) | at most 3.5 dB | 2.91 dB |
| IIP3, two tones at 1.50 and 1.52 GHz (stretch) | at least -8 dBm | -5.42 dBm |

Over ten mismatch samples at tt the trim picked codes 4 to 8, the worst NF was 2.97 dB, the worst penalty 0.075 dB and the least gain 21.03 dB. The model's least-noise code at 1.5 GHz was the transistors' own in every sample, and the model erred 0.113 to 0.119 dB across the band.

The IIP3 is taken at -30 and at -25 dBm a tone, in one transient on 10 ps steps, each level read over two windows of one spacing period. The third-order product rises 2.97 dB for each dB of input between the two levels and the fundamental 0.97 dB, so both levels lie in the 3 : 1 region. The intercept reads -5.42 dBm from either level, and the figure given is the upper level's. At the upper level the product below the tones gives -5.42 dBm and the one above them -5.28 dBm.

![NF, gain and return loss against frequency](curves.png)

## Modes for strong blockers

The mode is written with the code and en, in bits 6:5 of the register (table under Ports). Low gain (01) switches a shunt to vdd onto d1 and onto d2, and closes outn and outp to vss through 0.88 pF and an NMOS each. The d1 and d2 shunts take most of the step, so A1 and A2 see a smaller swing and IIP3 rises. Their node impedances fall by one ratio, so the code picked in high gain would still balance the paths, but LG runs above it because its noise figure keeps falling with the code. The output shunts reach outn and outp through their series capacitors, which keeps the step flat across the band. Bypass (10 or 11) turns the amplifier's bias off and closes a passive path: rfin, an NMOS switch to bpb, a 108 ohm termination to vss, a second NMOS to bpc and 6 pF onto outp, while outn's twin closes outn to vss through its own 6 pF and an NMOS. Both bypass switches carry their channels near 0 V, so each has the full gate drive. In high and low gain, bpc and bpcn follow the outputs through their capacitors, so each is held at vdd, where its off NMOS stays off at the full swing, by 15 kohm and a PMOS that bypass opens. Low gain runs at its own code, the written code plus 5, held at 15 (the register's map under Ports). Bypass does not use the code.

From the same run as above, worst from 0.7 to 2.5 GHz:

| Low gain | Limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| LG's code (the picked code plus 5) | | 12 | 11 | 11 | 13 |
| Step from HG at the picked code, least | at least 8 dB | 9.30 dB | 8.42 dB | 9.03 dB | 9.90 dB |
| Step from HG at the picked code, most | at most 14 dB | 11.18 dB | 10.36 dB | 10.70 dB | 11.55 dB |
| Gain | | 10.52 dB | 8.13 dB | 11.93 dB | 12.81 dB |
| Noise figure | at most 8 dB | 5.84 dB | 7.18 dB | 4.45 dB | 4.70 dB |
| Input return loss | at least 8 dB | 12.40 dB | 12.30 dB | 12.54 dB | 11.79 dB |
| NF at LG's code less LG's best code (15) | at most 0.3 dB | 0.051 dB | 0.096 dB | 0.046 dB | 0.019 dB |
| Stability factor mu, all 16 codes | above 1 | 1.451 | 1.487 | 1.407 | 1.418 |

Over the ten mismatch samples LG ran at codes 9 to 13, its least step was 9.15 dB and its most 11.24 dB, and its trim penalty was 0.036 to 0.117 dB (sample 6, picked code 4). LG's noise figure falls by about 0.047 dB a code up to code 15 at every corner, which is why LG runs five codes above the trimmed one. Each code of that offset costs LG's step about 0.08 dB, and `doc/design_review.rst` (R28) gives the step and the penalty for every offset from 0 to 7.

The `lgstep` bench takes the step at the written code 8 alone (HG at DAC code 8, LG at DAC code 13), on the trim bench's 19 points, with the control lines set from sources at lna's pins. It is the short bench that the LG shunt fault names, and its rows, lg_step_code8_min and lg_step_code8_max, hold it to 8 to 14 dB at every corner. From the same run:

| Step at the written code 8 | Limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| Least | at least 8 dB | 9.32 dB | 8.46 dB | 9.07 dB | 9.90 dB |
| Most | at most 14 dB | 11.20 dB | 10.39 dB | 10.73 dB | 11.55 dB |

| Bypass | Limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| Gain from v(rfin) | at least -6 dB | -2.45 dB | -3.34 dB | -2.49 dB | -2.05 dB |
| Noise figure | at most 10 dB | 7.55 dB | 9.72 dB | 6.57 dB | 6.08 dB |
| Input return loss | at least 8 dB | 10.59 dB | 10.51 dB | 9.74 dB | 10.22 dB |

Bypass has no stability row, since with the amplifier off both ports see a passive network. Its noise figure and its return loss trade against each other through the termination (`doc/failures/bypass-noise-against-match.md`).

At tt, through the register, from the linearity benches of the same run (the blocks extracted and the ESD pair in place; IIP3 from two tones at 1.50 and 1.55 GHz at two levels, each read over two windows of one spacing period; compression from a 1.5 GHz tone at a reference level at least 10 dB under the point, then stepped by 1 dB through the levels near it). Power is from the op bench at code 15 in the same run.

| Mode | IIP3 | Limit | IM3 slope | Input 1 dB compression | Limit | Tone levels | Supply power | Limit |
|---|---|---|---|---|---|---|---|---|
| High gain | -5.46 dBm | at least -8 dBm (stretch) | 2.96 | -14.73 dBm | printed | -30 and -25 dBm | 20.01 mW | at most 24 mW |
| Low gain | -0.99 dBm | at least -2 dBm | 2.97 | -8.89 dBm | at least -14 dBm | -27 and -22 dBm | 22.45 mW | at most 24 mW |
| Bypass | 18.70 dBm | at least 10 dBm | 3.57 | 5.21 dBm | at least -3 dBm | -12 and -7 dBm | 0.060 mW | at most 0.2 mW |

The locked IIP3 stretch row keeps its own deck, two tones at 1.50 and 1.52 GHz at -30 and -25 dBm: -5.42 dBm, with an IM3 slope of 2.97 and a fundamental slope of 0.97 in the same run. The bypass's figures are read with the ESD pair on rfin, and against rfin fed straight from the port they moved by -0.10 dB in IIP3 and -0.03 dB in compression (R25), so the diodes stay off at the bypass's compression level. Bypass's IM3 slope lies over 3 because its products at -12 dBm are small against the simulator's floor. The compression steps dwell 6 ns a level, and in LG the gain still recovers for about 100 ns after each step, so this sweep reads LG's compression about 2.7 dB lower than a level held for 100 ns would (about 0.3 dB lower in HG, in scratch runs on the schematic). The figures are conservative for that reason.

`make compression` runs a wider sweep (12 levels of 1 dB) in each mode at every corner, outside CI. At commit 5b43651 (the circuit and benches of 01363ae), with the blocks extracted and the pad in place, it took 8 min 18 s on 6 processes and gave:

| Mode | Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| High gain | IIP3 | -5.46 dBm | -4.61 dBm | -7.37 dBm | -6.35 dBm |
| High gain | Input 1 dB compression | -14.75 dBm | -13.48 dBm | -16.86 dBm | -15.93 dBm |
| Low gain | IIP3 | -0.99 dBm | -0.96 dBm | -2.78 dBm | -0.83 dBm |
| Low gain | Input 1 dB compression | -8.86 dBm | -8.72 dBm | -11.13 dBm | -8.96 dBm |
| Bypass | IIP3 | 18.70 dBm | 15.87 dBm | 15.37 dBm | 20.27 dBm |
| Bypass | Input 1 dB compression | 5.18 dBm | 4.22 dBm | 4.13 dBm | 5.45 dBm |

These compression points are not safe input levels. At fast process and 1.32 V, a tone below each mode's compression point already puts more than the kit's 1.6 V rating across some devices. In HG and LG these are the off NMOS on lg3, lg4, bpc and bpcn: those nodes are held at vdd and follow the outputs through their capacitors, so each switch sees vdd plus the output's swing. In bypass the most lies gate to drain on M3 and M4: M1, its gate at 0 V, conducts on rfin's negative peaks, pulls d1 down and through Cc1 pulls M3's gate below ground, while the outputs stay near vdd. We give no largest input that keeps every device within its rating (Operating conditions).

The linearity rows bind at tt alone. At ss_cold LG's IIP3 reads -2.78 dBm, under the -2 dBm that the row sets at tt.

Low gain draws 2.4 mW more than high gain, because the shunts raise d1 and d2 and M2's output conductance then passes more current. The bypass power is the bench's 50 uA reference, which the bias block clamps to vss while it is off.

### Settling after a mode change

Every node of the signal path and the bias must settle within 1 us of a write that changes the mode. The nodes are d1, d2, g2, g3, g4, outp, outn, bpc, bpcn, vbcg, vbcs, vba1 and vba2, and each must lie within 1% of its final value, or within 12 mV where that final value lies within 12 mV of 0. The `settle` bench resets the register and writes HG at code 8, then LG, HG, BP and HG, 1.5 us apart, with no tone and steps of at most 1 ns. Each change is timed from its write's clock edge, against the last value before the next write. A node that never settles, or a record that cannot be read, fails the bench and so the row. From the same clean-clone run at commit 01363ae, with the blocks extracted and the pad in place:

| Write | Limit | tt | ss_hot | ss_cold | ff_cold | Slowest node |
|---|---|---|---|---|---|---|
| HG to LG | at most 1000 ns | 416 ns | 382 ns | 517 ns | 437 ns | bpc |
| LG to HG | at most 1000 ns | 446 ns | 390 ns | 566 ns | 492 ns | bpc |
| HG to BP | at most 1000 ns | 226 ns | 242 ns | 280 ns | 217 ns | g2 |
| BP to HG | at most 1000 ns | 669 ns | 646 ns | 838 ns | 691 ns | bpc |

ss_cold is the slowest corner after every write. The settling rows carry a maximum alone, so the sign-off table gives the slowest corner as the worst (a negative figure would still fail).

A write into LG pulls the outputs far below their DC levels. lg3 and lg4 fall from vdd as their NMOS close, and the step reaches outp and outn through the 0.88 pF shunt capacitors, so on the schematic at tt (commit 5f8722a) outp fell from 0.70 V to about 0.08 V within 2 ns and was back within 1% after 283 ns. bpc follows outp through Cbp and returns through its 15 kohm hold, so it is the slowest node after every write but the one into BP. In that run bpc reached 1.65 V after the write from LG to HG and -0.33 V after the write into BP. Into BP, g2 is the slowest node, since it follows vbcs to 0 through Rbg.

The same writes under a -40 dBm tone at 0.7 GHz, with the output amplitude taken over each period and settled to 1%, are run by `make modes` at the four corners (`bench/modes.toml`, decks `bench/modes_lg.sp` and `bench/modes_bp.sp`). They step at 71 ps, so CI does not run them. `make modes MODES_JOBS=8` at commit 38149aa (the circuit and benches of 01363ae, the blocks extracted, the pad in place and LG at its own code) took 18 min 37 s and gave:

| Write | Settling to 1% of | Limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|---|
| HG to LG | tone amplitude | at most 1000 ns | 231 ns | 214 ns | 302 ns | 252 ns |
| LG to HG | tone amplitude | at most 1000 ns | 300 ns | 261 ns | 363 ns | 328 ns |
| HG to BP | tone amplitude | at most 1000 ns | 74 ns | 73 ns | 73 ns | 77 ns |
| BP to HG | tone amplitude | at most 1000 ns | 488 ns | 457 ns | 596 ns | 503 ns |

The amplitude settles within 596 ns at the worst (BP to HG at ss_cold), ahead of the slowest node in the settle bench there (bpc, 838 ns in the clean-clone run above).

## Trim procedure

The part is trimmed once, on the tester, at 27 C and 1.2 V with 50 uA into ibias.

1. Apply a 1 GHz tone to rfin through 50 ohm.
2. For each code from 0 to 15, write {mode = 00, en = 1, code} to the register and read the amplitudes of outp and outn. Every write must carry high gain and en = 1, since a write with en low turns the amplifier off and another mode changes its gain.
3. Write the 16 readings one line a code (`code a_outp a_outn`) and run `python3 -m listen_pair.trim SWEEP --tone VOLTS --expected-gain-db DB`. It prints the code with the least imbalance between the two amplitudes.
4. Write {mode = 00, en = 1, picked code} and keep it. Later writes of low gain or bypass carry the same code, and in low gain the register runs the DAC five codes above it.

The procedure refuses a sweep that is short, garbled, or whose amplitudes lie more than 20 dB under the expected gain, as an amplifier left off would give.

## Model against the transistors

`listen_pair/model.py` predicts the noise figure against trim code and gain imbalance from the nodal noise equations of the two input stages (Deng et al., "A 22.9-38.2-GHz Dual-Path Noise-Canceling LNA With 2.65-4.62-dB NF in 28-nm CMOS", Section II.A, equations (1) to (16), with resistive loads in place of that paper's inductive ones). Zs is the 50 ohm port seen at rfin through the bond wire, the pad and the ESD pair, in parallel with the choke, and Zf is Rf with its parasitic capacitance, in series with Cf. Where the paper holds M1's gate at AC ground, here it is the node vbcg, held by its 2 pF decap and the bias block's feed. The model refers to the output, through the signed path gains, the channel noise of M1 and M2, the noise current of vbcg's feed, the thermal noise of R1, R2, Rf and Rbg, the noise of A1 and A2 with their loads and the mixer load, the bias feeds Rb1 and Rb2, the choke, and the pad network (the bond wire's loss and the ESD pair).

Its parameters come from block simulations run by the `model` bench at the same corner: the extracted amplifier's node voltages (vbcg's among them) and path gains at each code, one unit finger of M1 to M4 with its drain and source at those node voltages (gm, gmb, gds, Cgd and drain noise), lone rppd resistors of each resistor's geometry, the cap_cmim units of each capacitor and of the vbcg decap, the amplifier's netlist without its core, for the admittance and noise current of vbcg's feed, and the bench's pad network, for its admittance seen from rfin, the source's short-circuit current into rfin and the pad's noise current. Each unit finger's gate is set by an op with a servo so that the finger draws its device's current in the amplifier over the finger count. That current is the drop over the device's load (R1 to R4), read through a lone copy of the load held at the same drop. The fingers and lone parts run without mismatch, also in a mismatch sample, because they would otherwise draw a mismatch of their own rather than the amplifier's. The finger counts are the design's. The model is never fitted to the amplifier's `.noise`. The same bench runs `.noise` on the transistors at 0.7, 1.5 and 2.5 GHz at all 16 codes. The largest difference at 1.5 GHz is the model_nf figure in the table above, and the largest of the three is the project's own row model_nf_band (at most 0.3 dB). The table above and the plot below come from the clean-clone run at commit 01363ae. Before vbcg was a node of the model, it read up to 0.36 dB low at 0.7 GHz (`doc/failures/model-gate-impedance.md`).

The unit fingers and the lone parts run with mismatch off, and each finger is set by a servo on its gate to its device's current in the amplifier over its finger count, read from the drop over the device's load. A mismatch sample thus reaches the model through the amplifier's own node voltages, currents and path gains, and never through a draw of the unit finger's own. Over the ten samples at tt the model erred 0.113 to 0.119 dB across the band (own row model_band_mismatch, at most 0.25 dB), and its least-noise code at 1.5 GHz was the transistors' own in every sample (model_pick_mismatch, at most 0.1 dB of the transistors' NF). Before the change three samples read 0.17 to 0.25 dB and put the least-noise code at 5 to 12 (`doc/failures/model-mismatch-samples.md`).

![NF at 1.5 GHz against code, model and transistors](model_nf.png)

In `signoff sim signoff/listen_pair.toml model --corner tt --samples 0` with the present model, on the core before its modes (commit 4218931), at code 8 and 1.5 GHz, the model splits F - 1 of 0.75 into R1 0.21, M2 0.20, A1 0.10, A2 0.11, R2 0.04, Rf 0.03, the choke 0.03, M1 0.016, Rbg 0.01, Rb1 and Rb2 0.01, and vbcg's feed 0.004. The transistors read 2.36 dB against the model's 2.44 dB. Above the balanced code the noise figure at 1.5 GHz still falls slowly, by 0.02 dB from code 8 to code 15. The model shows why. A larger A2 gives the CS path more weight, so from code 8 to code 15 the share of R1 falls from 0.21 to 0.19 and that of A1 and A2 from 0.21 to 0.19, while that of M2, which the CS path carries, rises from 0.20 to 0.23. M1's share also keeps falling past the balance, from 0.038 at code 0 and 0.016 at code 8 to 0.013 at code 15, since vbcg swings with rfin and d1 and moves the code at which M1's noise cancels. At 0.7 GHz M1 and vbcg's feed take 0.16 of F - 1 at code 8. Over the codes and the four corners that core's model read 0.05 to 0.16 dB above the transistors, most at 2.5 GHz. On the present macro with the pad in place, in the clean-clone run at commit 01363ae, the largest difference over the codes and the three frequencies is 0.084 to 0.139 dB at the corners, the model reading high at every code. `make model` prints the table of codes at tt and the three frequencies.

## Mode and trim register and its flow

`rtl/lna_ctrl.sv` is checked by a self-checking testbench and by an Icarus reset test. The testbench writes all 128 values and reads each back, checking the code and the five control lines against the decode table after every write, so every mode is seen with en high and with en low. It also takes every change from one mode to another with en high, resets in the middle of a write sequence, and holds with we low while wdata moves. The reset test samples every output after each clock and reset edge, and every 10 ns once reset is asserted, and fails on any unknown bit.

The stock OpenROAD flow takes the register to a routed block of 141 um by 147 um with a 10 MHz clock, timed at the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) corners with a 5% derate. The deck's density rules are not run on this block, because its density is set by the fill of the chip that places it.

The testbench also checks the DAC code against LG's map after every write, and writes every code in LG and then in HG. The figures below come from the clean-clone run at commit 01363ae (the ctrl and flow benches of `signoff run signoff/listen_pair.toml`, the cell counts from its flow's logs).

| Figure | Value |
|---|---|
| Testbench checks, failures | 325, 0 |
| Reset test samples, unknown outputs | 190, 0 |
| Cells from synthesis | 43 (700 um2, 7 of them flip-flops) |
| Cells after the flow, fill excluded | 78 (1031 um2, of which 33 are timing repair buffers) |
| Setup slack, slow and fast corners | 77.84 ns, 78.98 ns |
| Hold slack, slow and fast corners | 0.87 ns, 0.25 ns |
| Routing DRC, antenna and electrical violations | 0, 0, 0 |
| Errors from the kit's KLayout DRC | 0 |

In `lna_top` the register runs in Icarus through ngspice's d_cosim. Its outputs reach lna's en pin (from amp_en), lg_n, lg, bp and the code pins through the kit's sg13g2_buf_1 in transistor form, and its inputs come in the same way from the tester's sources through 50 ohm. bp_n, which no switch of the core takes, ends on a digital node. The tone, op, linearity and settling benches reset the register and write the mode, en and the code before they measure.

## Layout

![lna layout](lna_layout.png)

The macro `lna` is 376 um by 224.25 um. The core takes the right-hand 240 um, and the bias block and the DAC stand left of it, the DAC above the bias block, across a 26 um channel that holds the supply columns and one Metal4 track for each net between the blocks. The core's bias and control pins lie on its left edge, so every net between blocks runs under 130 um and none crosses rfin, d1, d2 or the outputs. The control inputs ibias, en and code0..3 are on the macro's left edge, lg and lg_n on its top edge beside outn and outp, and bp on its bottom edge. `signoff run signoff/lna.toml` checks DRC and LVS of the whole macro against the four netlists, and the tone gain with the macro extracted as one (function_macro):

| Corner | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| Tone gain, macro extracted | 24.58 dB | 21.27 dB | 25.73 dB | 27.28 dB |

These figures are from `signoff run signoff/lna.toml` at commit 01363ae (the clean-clone CI run, the same figures as at 41ff36a). The README's Layout section gives the wiring between the blocks against the estimates. The macro's pins, in um from its lower left corner:

| Pin | Edge | Layer | Position |
|---|---|---|---|
| ibias, en | left | Metal3 | y 56.445 to 56.945, y 51.045 to 51.645 |
| code0 to code3 | left | Metal3 | y 126.395 to 128.795, 0.3 um wide at a 0.7 um pitch |
| lg, lg_n | top | Metal4 | x 121.5 to 122.5, x 123.5 to 124.5 |
| bp | bottom | Metal4 | x 129.5 to 130.5 |
| outn, outp | top | TopMetal2 | x 217.7 to 219.7, x 292.3 to 294.3 |
| rfin | inside | TopMetal1 | x 253 to 259, y 66 to 68 |
| vss | strap | TopMetal2 | x 136 to 376, y 0 to 4.8 |
| vdd | strap | TopMetal2 | x 136 to 215.7, y 146.95 to 151.75 |

### Views

`make layout` builds the macro's views from the sources: its GDS (`build/layout/lna.gds`) and its LEF abstract (`build/layout/lna.lef`), both written by Magic from `layout/lna.tcl`, and its LVS schematic (`build/layout/lna.spice`), the four netlists in one file. The LEF is a CLASS BLOCK of 376 by 224.25 um with the pins above, each with its direction, vdd and vss as USE POWER and GROUND, and the rest of the macro under one obstruction a layer. rfin's pin lies inside that obstruction, so its line from the pad is drawn by hand on TopMetal1 from the bottom edge, over Cdc's plates, and not routed. `signoff run signoff/lna.toml` checks the LEF against the GDS.

### Core

![lna_core layout](lna_core_layout.png)

M1 and M2 form one row of 52 two-finger units, ten of M1 and forty of M2 interleaved symmetrically about the centre, with a dummy unit at each end. The bypass NMOS XMBN closes the row on the left, the one device on rfin. A1 and A2 with their loads and output shunt capacitors are mirrored about the centre line. The switch row under the vdd strap holds the d1 and d2 shunt PMOS and the hold PMOS in two n-well pieces, with the NMOS output shunts as a mirrored pair between them. Over it, Cbn and Cbp form mirrored blocks of three by two units under the output risers, with XMBG and XMBS outside them as a mirrored pair. The caps are cap_cmim units (25.6 um for Cdc, Cc1, Cc2, the decaps, Cbp and Cbn, 22.1 um for Cf, 24 um for the output shunts), every resistor is a straight rppd, and vdd and vss run on TopMetal2. The bias and control pins (vbcg, vbcs, vba1, vba2, lg_n, lg, bp) lie on the left edge, which faces the bias and DAC blocks, and outp and outn on the top edge. The README's Layout section gives every pin's place.

### Bias

The bias block is 73.96 um by 54.2 um and signed off alone by `signoff/lna_bias.toml`. The reference pair is a common-centroid row with dummies, and the PMOS diode and its three legs (10, 20, 80 and 20 units of 2 um by 1 um) share one array with every leg's centroid on its centre and a dummy at each end. The replicas of M1, M2 and M3 use the core's 4 um finger upright, and M1's replica keeps its source resistor as a straight rppd. Its row is the start-up, every output (vbcg, vbcs, vba1 and vbdac) within 1% of its final value after en rises, from `bench/bias_startup.sp`. Each output there is loaded as in the core: vbcg by M1 with R1, the choke's DC resistance and the CG decaps, vbcs through Rbg by M2 with R2 and the CS decaps, vba1 through Rb1 by M3 with R3, and vbdac by the 19 DAC sources that code 8 turns on, into the M4 replica and its decap.

| Corner | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| Start-up to 1% (at most 1000 ns) | 127.0 ns | 139.0 ns | 137.3 ns | 117.0 ns |

vba1 is the last to settle at every corner. These figures are from `signoff run signoff/lna_bias.toml` at commit 01363ae (the clean-clone CI run, the same figures as at 41ff36a), with the block extracted.

### DAC

The DAC is drawn as a block of its own, 102 um by 36 um, and signed off alone by `signoff/lna_dac.toml`. Its 26 unit cells stand in two rows, one the other's image turned about the array's centre, and each binary leg takes pairs of units placed symmetrically through the centre, the 8-unit leg innermost. The 1-unit leg and one fixed unit share the centre column. The select gates sit on the left, XMoff and the replica finger XMrep in one substrate ring right of the array, and the 1 pF decap on the right. Its row takes A2's transconductance at all 16 codes from `bench/dac_step.sp`. M4, Rb2 and R4 are copied from the core, M4's gate is driven behind Rb2 and its drain current is read through a source, with the drain held still at 1 MHz. vbdac comes from a lone copy of the bias block's PMOS diode and NMOS mirror fed with the corner's iref. Every step is taken against code 8's transconductance, and the largest must stay at or under 5%. From `signoff run signoff/lna_dac.toml` at commit 01363ae (the clean-clone CI run, the same figures as at 41ff36a), with the DAC extracted:

| Corner | Largest step | Least step | Code 0 against code 8 | Code 15 against code 8 | gm4 at code 8 | DAC current at code 8 |
|---|---|---|---|---|---|---|
| tt | 3.58% | 2.16% | 0.749 | 1.168 | 27.15 mS | 95.2 uA |
| ss_hot | 3.54% | 2.12% | 0.752 | 1.166 | 22.97 mS | 87.0 uA |
| ss_cold | 3.65% | 2.03% | 0.749 | 1.161 | 27.53 mS | 94.6 uA |
| ff_cold | 3.57% | 2.07% | 0.752 | 1.163 | 31.11 mS | 104.1 uA |

We tried unit counts written wrong in the netlist on the schematic at the four corners. A unit doubled in a binary leg, or missing from the 1-, 2- or 4-unit leg, leaves a step of two units and fails the row (5.13% to 7.12%). A unit missing from the 8-unit leg only flattens the step from code 7 to code 8, and a fixed leg of 10 or 12 units keeps every step at one unit, so the row holds at 3.31% to 3.94% in those cases. They move code 0's gain against code 8's by 2 to 3%, where the corners move it by 0.4%. A second row, dac_code0_ratio, holds code 0's transconductance against code 8's within 0.74 to 0.76, and catches them. With XB3h left out of the netlist it read 0.770 at tt and 0.773 at ss_hot (`signoff sim signoff/lna_dac.toml dac_step --schematic`).

## Open items

Every row of the specification and every row of the project's own is met at the four corners and over the ten mismatch samples, and at the crossings of `make crossings` (`doc/crossings.rst`). Two rows of the project's own fail at a crossing that `make crossings` does not run: the LG step from HG (lg_step_min, at least 8 dB) and the bypass noise figure (bp_nf, at most 10 dB), at ss, 1.08 V, 105 C with res and cap at bcs. That case and the aims of the design review that are not met stand in `signoff/pending`, with their reasons, and `make test` prints it.

| Aim | Figure |
|---|---|
| The switches cost HG at most 0.5 dB of gain | 2.1 to 2.3 dB of gain at 2.5 GHz (NF within 0.02 dB, met) |
| The switches add at most 40 fF at rfin | 67 to 73 fF at 0.7 GHz |
| M1's current within 10% of 40 times iref | 11.5% low at ss_cold, 11.3% high at the crossing xff_hot (ff, 1.32 V, 105 C) |
| Input capacitance at most 1.0 pF after extraction | 1.29 to 1.70 pF at 0.7 GHz, 1.03 to 1.22 pF at 2.5 GHz |
| Extraction costs at most 1 dB of gain (core before its modes) | 1.12 to 1.32 dB at 2.5 GHz |
