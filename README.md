# listen-pair

listen-pair is a wideband noise-cancelling low-noise amplifier for 0.7 to 2.5 GHz on IHP SG13G2, built from sg13_lv MOS at 1.2 V, rppd resistors and cap_cmim. A common-gate stage and a resistive-feedback common-source stage share the 50 ohm input, each drives an amplitude-adjusting amplifier, and the two paths recombine differentially. When the path gains balance, the channel noise of the common-gate device cancels. A 4-bit current DAC sets the gain of the common-source path's amplifier, and a production trim picks the code that balances the outputs at 1 GHz. For strong blockers it has a low-gain mode, about 10 dB under high gain, and a bypass mode, a passive path from the input to the output with the amplifier off, both written through the same register. The core, the bias block and the DAC are drawn in Magic from the kit's device generators and assembled into one hard macro, delivered with that trim and its procedure. Every figure is taken with the input as the chip sees it: the 50 ohm port is the package pin, and a 1 nH bond wire, the RF pad and the kit's ESD pair lie between it and rfin.

```
 50 ohm port at the package pin --1 nH bond wire-- pad (40 fF, diodevdd_2kv, diodevss_2kv)   (bench side)

                  vdd             vdd                         vdd
                   |               |                           |
                  R1 300          R3 170                      R4 170
 from     rfin     |---d1--Cc1----| M3 (A1, 20 fingers) --- outn ---+
 pad ---+--X-------M1 (CG, 20 fingers)  gate: Rb1 from vba1          |   mixer load
        |  |        gate: vbcg, 2 pF decap                           |   (bench)
  choke |  |                   R2 70                                 |
 (bench)   +--Cdc 6 pF--g2--M2 (CS, 80 fingers)--d2--Cc2--| M4 (A2, 28 fingers) --- outp
        |               |  gate: Rbg 6k from vbcs |          gate: Rb2 from vba2
        |               +----Cf 1.5 pF--Rf 3k-----+
        |
        +--XMBN (bp)--bpb--XMBS (bp)--bpc--Cbp 6 pF-- outp      bypass
           XRBT 108 to vss                                       outn--Cbn 6 pF--bpcn--XMBG (bp)--vss
                      bpc and bpcn held at vdd in HG and LG by 15k and a PMOS on bp
 low gain: lg_n switches a shunt to vdd onto each of d1 and d2, and lg closes outn and outp
           to vss through 0.88 pF and an NMOS

 ibias (50 uA) --> lna_bias --> vbcg vbcs vba1 (replicas of M1, M2, M3), vbdac
 code0..3, en  --> lna_dac  --> vba2 (replica of M4, fed by 11 + 1-2-4-8 units of 5 uA)
 clk rst_n we wdata[6:0] --> lna_ctrl (mode and trim register)
                         --> amp_en, lg_n, lg, bp, code0..3 (lna_top, through buffers;
                             in LG the code is the written one plus 5, held at 15)
```

Every amplifying RF device is built from one 4 um by 0.13 um finger, and the mode switches from 8 um fingers (4 um for XMBN on rfin and the two hold PMOS). M1 and M2 run at one current density, set by replicas in `lna_bias`, so their gains track over process, supply and temperature and the trim only takes up what is left.

## Results

From `.ci/run` on a clean clone at commit 01363ae, which runs `signoff run` on every configuration. In `listen_pair.toml` the core, the bias block and the DAC are each extracted from their drawn layouts in the same run, with the wiring between them as estimates set from the drawn macro. Every bench feeds rfin through the 1 nH bond wire, the 40 fF pad and the kit's ESD pair, with the 18 nH choke on rfin. The run covers the corners tt, ss_hot, ss_cold and ff_cold and ten mismatch samples at tt. The code is picked at the tester's condition (27 C, 1.2 V, 50 uA) in high gain and held at each corner, and low gain runs at that code plus 5. Gain is from v(rfin), the macro's pin, and return loss and NF are at the package pin. Every row of the specification and every row of the project's own is met, and all five configurations (`listen_pair.toml`, `lna.toml` for the whole macro, `lna_core.toml`, `lna_bias.toml` and `lna_dac.toml`) ended SIGNOFF PASS. The faults step of `listen_pair.toml` caught all five of its faults, and each drawn block's configuration caught its layout fault. The datasheet, `doc/datasheet.md`, gives every figure at each corner, the curves, the trim procedure, the modes and the model.

| Figure | Limit | Worst (blocks extracted) | Where |
|---|---|---|---|
| Differential gain, 0.7 to 2.5 GHz | at least 14 dB | 18.25 dB | ss_hot, 2.5 GHz |
| Noise figure after trim, 0.7 to 2.5 GHz | at most 5.0 dB | 3.96 dB | ss_hot, 0.7 GHz |
| Input return loss, 0.7 to 2.5 GHz | at least 8 dB | 10.52 dB | ff_cold, 2.5 GHz |
| Stability factor mu, 0.1 to 10 GHz, all codes and en low | above 1 | 1.213 | ss_cold |
| Trim penalty against the best code | at most 0.3 dB | 0.104 dB | ss_hot |
| Model against transistors, NF at 1.5 GHz (model beside extracted core) | within 0.5 dB | 0.106 dB | ss_hot |
| Supply power at code 15, written through the register | at most 24 mW | 20.01 mW | tt |
| Tone gain, -40 dBm at 1.5 GHz, code 8 written through the register | at least 14 dB | 21.27 dB (24.58 dB at tt) | ss_hot |
| Tone gain with the whole macro extracted as one (function_macro) | at least 14 dB | 21.27 dB (24.58 dB at tt) | ss_hot |
| Start-up after en, to 1% | at most 1000 ns | 745 ns | ss_cold |
| Noise figure, mismatch | at most 5.0 dB | 2.97 dB | tt, sample 10 |
| Trim penalty, mismatch | at most 0.3 dB | 0.075 dB | tt, sample 6 |
| Gain, mismatch | at least 14 dB | 21.03 dB | tt, sample 6 |
| Register bench failures and unknown outputs in the reset test | none | none (325 checks, 190 samples) | Icarus |
| Register slack at slow and fast corners, 5% derate | at least 0 ns | 0.25 ns (hold) | stock flow, fast corner |
| Routing and design rule violations of the register | none | none | stock flow |
| Noise figure at typical (stretch) | at most 3.5 dB | 2.91 dB | tt |
| IIP3, two tones at 1.50 and 1.52 GHz (stretch) | at least -8 dBm | -5.42 dBm | tt |

The project's own rows, of the model, of high gain with the mode switches and the pad, and of the two modes:

| Figure | Limit | Worst (blocks extracted) | Where |
|---|---|---|---|
| Model against transistors, NF at 0.7, 1.5 and 2.5 GHz | within 0.3 dB | 0.139 dB | ss_hot |
| The same over the mismatch samples (model_band_mismatch) | within 0.25 dB | 0.119 dB | tt, sample 1 |
| Transistors' NF at the model's least-noise code against their least (model_pick_mismatch) | at most 0.1 dB | 0 dB in every sample | tt |
| HG gain with the mode switches (hg_gain_floor) | at least 18 dB | 18.25 dB | ss_hot, 2.5 GHz |
| HG return loss at the package pin (hg_return_loss_floor) | at least 10 dB | 10.52 dB | ff_cold, 2.5 GHz |
| LG step from HG, least and most, 0.7 to 2.5 GHz | 8 to 14 dB | 8.42 dB, 11.55 dB | ss_hot, ff_cold |
| LG step at the written code 8 (lgstep bench), least and most | 8 to 14 dB | 8.46 dB, 11.55 dB | ss_hot, ff_cold |
| LG noise figure | at most 8 dB | 7.18 dB | ss_hot |
| LG return loss | at least 8 dB | 11.79 dB | ff_cold |
| LG noise figure at its own code less LG's best | at most 0.3 dB | 0.096 dB | ss_hot |
| LG step over the mismatch samples | 8 to 14 dB | 9.15 dB, 11.24 dB | tt |
| LG trim penalty over the mismatch samples | at most 0.3 dB | 0.117 dB | tt, sample 6 |
| LG mu, all 16 codes | above 1 | 1.407 | ss_cold |
| LG IIP3, LG input 1 dB compression | at least -2, -14 dBm | -0.99, -8.89 dBm | tt |
| LG supply power at code 15 | at most 24 mW | 22.45 mW | tt |
| BP gain from v(rfin) | at least -6 dB | -3.34 dB | ss_hot |
| BP noise figure | at most 10 dB | 9.72 dB | ss_hot |
| BP return loss | at least 8 dB | 9.74 dB | ss_cold |
| BP IIP3, BP input 1 dB compression, with the ESD pair in place | at least 10, -3 dBm | 18.70, 5.21 dBm | tt |
| BP supply power, the 50 uA reference included | at most 0.2 mW | 0.060 mW | tt |
| Settling of every node after a mode change, to 1% (HG to LG, LG to HG, HG to BP, BP to HG) | at most 1000 ns | 517, 566, 280 and 838 ns, slowest BP to HG | ss_cold, the slowest corner for every change |
| Bias block start-up alone, loaded by copies of the core devices (bias_startup) | at most 1000 ns | 139 ns | ss_hot |
| DAC's largest step against code 8, and code 0 against code 8 (dac_step, dac_code0_ratio) | at most 5%, 0.74 to 0.76 | 3.65%, 0.749 to 0.752 | ss_cold |

The trim picked codes 6 to 8 at the four corners and 4 to 8 over the mismatch samples, and LG ran at 9 to 13. The pad and its ESD pair cost HG 0.08 to 0.10 dB of NF, and the bond wire raised every corner's least HG return loss, by 1.26 dB at ff_cold. The mode switches still take 2.1 to 2.3 dB of HG gain at 2.5 GHz against the core without them, an aim of the design review that is missed (`doc/design_review.rst`, R22), and the least HG gain is held at 18 dB by its own row. The crossings of the ranges, rerun with the pad in place, are in `doc/crossings.rst`, where every row holds at the crossings that were run. The LG step from HG (lg_step_min) and the bypass noise figure (bp_nf) fail their rows at ss, 1.08 V, 105 C with res and cap at bcs, a crossing that `make crossings` does not run (listed in `signoff/pending`). The figures before and after the pad, the bond wire at 0.5 and 1.5 nH, LG's offset, extraction and the switches are in `doc/design_review.rst`. Aims that are not met are listed, with their reasons, in `signoff/pending`, which `make test` prints.

`.ci/run` on a clean clone of 01363ae, with an empty HOME, took 12 min 14 s of wall time on the 8 cores. `make signoff` runs `listen_pair.toml` on 8 processes and, beside it, the other four configurations one after another on 4. In that run `listen_pair.toml` passed its 46 spec items in 615 s and its faults step caught all five faults in 104 s. A second clean-clone run, at 0e3960c (docs, plots and two rows' printed bounds changed since), took 11 min 46 s, ended with the same five SIGNOFF PASS verdicts and printed the same figure for every row at every corner and sample. A third, at e8fd78a (one helper in the trim bench in place of two, a comment), took 12 min 15 s with the same verdicts and figures. A fourth, at cc2f4a1 (documents and `signoff/pending` only), took 14 min 57 s and ended with the same five SIGNOFF PASS verdicts (46 of 46 spec items, 5 of 5 faults caught); its figures were not compared with the earlier runs'.

## Layout

![lna layout](doc/lna_layout.png)

The macro `lna` is 376 um by 224.25 um (84,318 um2). `layout/lna.tcl` places the three drawn blocks and wires the nets between them. The core keeps the right-hand 240 um. The bias block stands left of it with its vbcs pin level with the core's, the DAC 6 um above the bias block, and both are right-aligned on a 26 um channel along the core's left edge. In the channel, next to the blocks, run a vss and a vdd column on TopMetal1. The blocks' Metal5 supply straps end on them, and the core's vss and vdd straps reach them on TopMetal2. Nearer the core, each net gets its own Metal4 track. A net leaves its block on Metal5, runs along its track and enters the core on the core pin's own layer, so no wire crosses rfin, d1, d2 or the outputs. vbdac crosses the gap between the blocks on Metal4, and en joins both blocks on a Metal4 line left of them.

| Net | Between | Drawn length (lna.tcl's coordinates) | Wiring (make wiring at 41ff36a) |
|---|---|---|---|
| vbcg | bias, core | about 40 um | 7.3 fF |
| vbcs | bias, core | about 26 um | 8.7 fF |
| vba1 | bias, core | about 128 um | 14.3 fF |
| vba2 | DAC, core | about 66 um | 7.6 fF |
| vbdac | bias, DAC | about 7 um | 1.0 fF |
| en | bias, DAC | about 116 um | 8.9 fF |

Each of these is the estimate that `netlist/lna.spice` puts on the net for the runs of `listen_pair.toml`, where the three blocks are extracted apart. The macro's pins are in um from its lower left corner:

| Pin | Edge | Layer | Position |
|---|---|---|---|
| ibias | left | Metal3 | y 56.445 to 56.945 |
| en | left | Metal3 | y 51.045 to 51.645 |
| code0 | left | Metal3 | y 126.395 to 126.695 |
| code1 | left | Metal3 | y 127.095 to 127.395 |
| code2 | left | Metal3 | y 127.795 to 128.095 |
| code3 | left | Metal3 | y 128.495 to 128.795 |
| lg | top | Metal4 | x 121.5 to 122.5 |
| lg_n | top | Metal4 | x 123.5 to 124.5 |
| bp | bottom | Metal4 | x 129.5 to 130.5 |
| outn | top | TopMetal2 | x 217.7 to 219.7 |
| outp | top | TopMetal2 | x 292.3 to 294.3 |
| rfin | inside | TopMetal1 | x 253 to 259, y 66 to 68 |
| vss | strap | TopMetal2 | x 136 to 376, y 0 to 4.8 |
| vdd | strap | TopMetal2 | x 136 to 215.7, y 146.95 to 151.75 |

The macro is delivered as these views, each built from the sources here by `make layout` (nothing under `build/` is committed):

| View | File | Written by |
|---|---|---|
| Layout | `build/layout/lna.gds` | `layout/lna.tcl` in Magic, from the blocks' GDS |
| LEF abstract | `build/layout/lna.lef` | `layout/lna.tcl` in Magic (`lef write -hide`) |
| Schematic for LVS | `build/layout/lna.spice` | `make layout`, the four netlists in one file without the estimates |
| Netlists | `netlist/lna.spice` and the blocks' | by hand |
| Register | `rtl/lna_ctrl.sv` | by hand |

The LEF is a CLASS BLOCK of 376 by 224.25 um. The control inputs are on Metal3 and Metal4 at the left, top and bottom edges, outp and outn on TopMetal2 at the top edge, vdd and vss on their TopMetal2 straps (USE POWER and GROUND), and rfin is a TopMetal1 pin inside the core. Everything else lies under one obstruction a layer, rfin's surroundings included, so the line from the RF pad to rfin is drawn by hand on TopMetal1 from the bottom edge over Cdc's plates, as an RF input is, and not routed. `signoff run signoff/lna.toml` checks the LEF against the GDS (its size, each pin on its own net's metal, every piece of metal under a PIN or an obstruction). `make picture` redraws the pictures here from the GDS with `layout/picture.py`.

### Core

![lna_core layout](doc/lna_core_layout.png)

`layout/lna_core.tcl` places the kit's generators and wires them, taking every size from `netlist/lna_core.spice`. The core is 240 um by 224.25 um (53,820 um2). M1 and M2 form one row of 52 two-finger units at a 1.6 um pitch, ten of M1 and forty of M2 interleaved symmetrically about the centre, with a dummy unit at each end whose every terminal is on vss, all inside a substrate ring. The bypass NMOS XMBN closes the row on the left in a ring of its own, so rfin's source strap runs straight on into its drains and it is the only device on rfin. The gate buses run under the row and the drain buses above it. Cdc sits below the row with CS to its left and CG to its right, and the coupling capacitors are above it. A1 and A2, with their loads, bias feeds and output shunt capacitors, are mirrored about the centre line, and the shunt resistors of d1 and d2 stand beside R1 and R2.

Under the vdd strap runs the switch row. Its two n-well pieces hold XMLG1 and XMLG2 over their shunt resistors and the hold PMOS XMHN and XMHP at the ends. Between the pieces the NMOS output shunts XMLG3 and XMLG4 stand as a mirrored pair in tap rings, their sources on a Metal4 column down to the high vss strap, and their 15 kohm holds lie across the row outwards from them. Over the row, Cbn and Cbp form two mirrored blocks of three by two units, and the output risers drop onto their middle columns. XMBG and XMBS stand outside the blocks as a mirrored pair, their inner shared drains on a Metal5 strap to the blocks' bottom plates (bpcn, bpc), with each hold resistor further out over its PMOS. bpb climbs the left edge from XMBN and runs across the top, above the blocks, to XMBS, so it crosses no bottom plate. Every large capacitor is a set of cap_cmim units written the same way in the netlist, and every resistor is a straight rppd.

Every bias and control pin is on the left edge, which faces the bias and DAC blocks, so each is reached by a short wire that crosses no signal net. bp's pin is on the row's line to XMBN, and a Metal2 line climbs the left edge from it to bp's bus over the switch row. outp and outn rise on TopMetal2 through gaps in the vdd strap to pins on the top edge. rfin keeps its pin inside the core on TopMetal1, and it can be reached from the bottom edge on that layer over its own Cdc plates. vdd and vss run on TopMetal2 straps, and two Metal4 columns at the edges carry vss up to the bypass switches. Positions are in um from the core's lower left corner.

| Pin | Edge | Layer | Position |
|---|---|---|---|
| vbcs | left | TopMetal1 | y 57.54 to 62.26 |
| vbcg | left | Metal3 | y 71.4 to 73.4 |
| bp | left | Metal2 | y 76.1 to 76.6 |
| lg_n | left | Metal3 | y 158.85 to 159.35 |
| lg | left | Metal3 | y 159.85 to 160.35 |
| vba1 | left | Metal3 | y 161.85 to 162.35 |
| vba2 | left | Metal3 | y 162.85 to 163.35 |
| outn | top | TopMetal2 | x 81.7 to 83.7 |
| outp | top | TopMetal2 | x 156.3 to 158.3 |
| rfin | inside | TopMetal1 | x 117 to 123, y 66 to 68 |
| vss | strap across | TopMetal2 | y 0 to 4.8 |
| vdd | strap across | TopMetal2 | y 146.95 to 151.75 |



### Bias

`layout/lna_bias.tcl` draws `lna_bias`, 73.96 um by 54.2 um. The reference pair XMref and XMmir is a row of 4 um by 4 um units in the order D A B B A D, with dummies on vss. The PMOS diode and the three legs are cut from one 2 um by 1 um unit and stand in one array of five rows of thirteen two-finger units, with a dummy at each end on vdd. The units are dealt over pairs of places mirrored through the array's centre, and the diode's odd unit takes the centre, so every leg's centroid lies on the centre. The replicas of M1, M2 and M3 use the 4 um by 0.13 um finger upright, as in the core, each with its disable switch beside it, and XRrepcg is a straight rppd. The enable inverter's PMOS and the vbdac pull-up sit in an n-well island of their own. Its outputs vbcg, vbcs and vba1 are on the right edge, ibias and en on the left and vbdac on the top edge under the vdd strap.

### DAC

`layout/lna_dac.tcl` draws `lna_dac`, 102 um by 36 um. The 26 unit cells, each a 2 um by 1 um PMOS source over its 2 um by 0.13 um switch, stand in two rows of 13 columns at a 2.4 um pitch in one n-well. Row B is the image of row A turned half a circle about the array's centre, and a dummy column with every terminal on vdd closes each end. Each binary leg takes pairs of units that are images of each other through the centre, from the centre outwards: the 8-unit leg in columns 5, 6, 8 and 9, the 4-unit leg in columns 4 and 10 and the 2-unit leg in columns 3 and 11. The 1-unit leg and one fixed unit share the centre column, and the fixed leg fills the rest. The script counts each leg's units from the netlist's instances, so a unit written twice or left out is drawn that way. The select gates and the enable inverter sit on the left, XMoff and the replica XMrep (one upright 4 um finger) share a substrate ring right of the array, and the 1 pF decap fills the right end. vba2 is on the right edge, en and the code lines on the left and vbdac at the bottom, in a gap of the vss strap.

Each block is signed off alone as well, by `signoff/lna_bias.toml` and `signoff/lna_dac.toml`: DRC, LVS, its own row on its extracted layout and a planted layout fault that LVS must catch.

## Use

| Command | What it does |
|---|---|
| `make run` | The amplifier at tt with the core extracted: trim, op, tone and model benches, then a short table of the picked code, gain, NF, return loss, power, tone gain and model error in high gain, and the step, NF, return loss, trim penalty and power of low gain and the gain, NF, return loss and power of bypass |
| `make test` | What CI runs: the Python tests, the choke's Q deck, the layout, and `signoff run` on every configuration in `signoff/` |
| `make layout` | The GDS of the core, the bias block, the DAC and the macro from their Magic scripts, and the macro's LVS schematic, under `build/layout/` |
| `make wiring` | The macro's wiring between blocks against the estimates in `netlist/lna.spice`, from the extractions of the macro and of each block |
| `make cosim` | The register compiled for ngspice's d_cosim, the include of the kit's standard cells that `lna_top` needs, and the op bench's lone copies of the core's loads |
| `make model` | The model's NF against code at 0.7, 1.5 and 2.5 GHz and its imbalance at tt, beside the transistors' `.noise` |
| `make logic` | The register's Icarus benches and the stock OpenROAD flow |
| `make noise` | Noise contributors at code 8 at 0.7, 1.5 and 2.5 GHz, at tt and ss_hot, on the schematic |
| `make branches` | Power and RF branch currents at every corner |
| `make modes` | The tone decks through the mode changes at the four corners, outside CI (most of an hour a corner), from `bench/modes.toml` |
| `make package` | The trim bench with the bond wire at 0.5, 1 and 1.5 nH at the four corners, outside CI, and the table of return loss and NF in each mode |
| `make compression` | Input 1 dB compression and IIP3 in each mode at every corner, with the core extracted, over a wider level sweep than CI's, outside CI, with the figures gathered in `build/compression/figures.txt` |
| `make crossings` | The short benches of the amplifier (its modes included) and of its blocks at the crossings of the ranges, outside CI, with the table from `bench/crossings_table.py` |
| `make plots` | The datasheet's curves and model plot from the last `signoff run` (needs matplotlib, which CI does not install) |

`.ci/run` installs what the project needs (make, pytest, numpy, klayout) and runs `make test`. The project also needs ngspice 45 with d_cosim, Icarus Verilog 13, Magic, KLayout, OpenROAD-flow-scripts under `FLOW_HOME`, the IHP SG13G2 kit under `PDK_ROOT` and the machine's `signoff` command. `signoff` is the project's sign-off: only a last line of SIGNOFF PASS is signed off, and a row on the pending list leaves it at SIGNOFF OPEN. The clean clone's verdicts above are from that run's log.

## Layout of the repository

| Folder | Contents |
|---|---|
| `netlist/` | `lna_core`, `lna_bias`, `lna_dac`, the top `lna`, and `lna_top` with the register in d_cosim, hand-written SPICE |
| `rtl/`, `tb/` | the mode and trim register `lna_ctrl` in SystemVerilog, its self-checking testbench and reset test |
| `flow/` | the stock OpenROAD flow on `lna_ctrl`, with its constraints and the STA script |
| `layout/` | the Magic scripts of the core, the bias block, the DAC and the macro, their shared drawing procedures, the EXTBlock step for the rppd resistors, the wiring table and the picture script |
| `bench/` | ngspice decks and command benches, the bench-side pad with its bond wire and ESD pair, choke and mixer load |
| `listen_pair/` | the trim procedure (`python3 -m listen_pair.trim`), the noise model, the measurements the benches use and the `make run` table |
| `signoff/` | the configurations (the amplifier's rows, the macro, and each drawn block alone), the locked corners and limits, the pending list |
| `tests/` | Python tests, their input cases and the planted faults |
| `doc/` | the datasheet, the design review table, the crossings, notes on design failures, the plots and their scripts |

## Trim procedure

The tester applies a 1 GHz tone at 27 C and 1.2 V with 50 uA into ibias. For each of the 16 codes it writes {mode = 00, en = 1, code} to the register, reads the amplitudes of outp and outn, and writes one line per code (`code a_outp a_outn`). Then

    python3 -m listen_pair.trim SWEEP --tone VOLTS --expected-gain-db DB

prints the code with the least imbalance, which the tester writes with mode = 00 and en = 1 and keeps. Low gain and bypass are written later with the same code, and in low gain the register runs the DAC five codes above it, held at 15. It refuses a sweep that is short, garbled, or whose amplitudes lie more than 20 dB under the expected gain, as an amplifier that is off would give.
