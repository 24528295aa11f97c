Design review
=============

The plan was reviewed before any design work, by reviewers who saw only the requirements and the plan, and its layout, model and logic sections were reviewed again once the whole amplifier met its rows on the schematic. Each finding below is a failing case worked through by hand, with the fix taken into the plan and the test or run that now covers it. R1 to R7 come from the first review, R8 to R12 and the cases C1 and C2 from the second, R13 to R16 from the review of the low-gain and bypass modes, R17 to R21 from the review of the whole macro drawn, R22 to R24 from the review of the switches' move off the high-gain outputs, and R25, R28 and the note on the model from the review of the input as the chip sees it. The state column says what the design shows today. Unless a line names another run, every figure in R1 to R3, R5, R13 to R16 and R22 to R24 comes from ``signoff sim signoff/listen_pair.toml`` at commit d6ae6f9 (the trim, stability, op, tone, startup, model, settle and lgstep benches at the four corners, no mismatch sample), and the other rows keep the run of their own review. Each of those runs has ``lna_core`` extracted from its drawn layout, ``lna_bias`` and ``lna_dac`` on the schematic and the 18 nH choke. The rows of R17 to R21 and the section on the drawn bias block and DAC name their own runs, with all three blocks extracted. R1 to R24 keep the figures of their runs, with rfin fed straight from the 50 ohm port. From R25 on every bench feeds rfin through the bond wire, the pad and the ESD pair, and the sections on R25 and R28 give the figures before and after.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 22 20 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - State
   * - R1
     - Rin near 31 ohm put v(X) at 0.38 v(s), so every term after X grew 1.7 times. F - 1 came to 1.0 to 1.2 at tt and 5.3 to 5.8 dB after extraction at ss_hot.
     - high
     - A1 and A2 with larger loads, M2 at 8 mA, Rin near 40 ohm, the budget referred through v(X)/v(s) and taken at 378 K.
     - nf row at every corner; the noise contributors below (``make noise``).
     - Met on the extracted core: worst NF 3.86 dB at ss_hot (2.5 GHz). Before the mode switches it was 3.84 dB there, at 0.7 GHz, and extraction had moved it by 0.02 dB or less at every corner (see below).
   * - R2
     - Substrate and cold corners pulled Rin to 20 to 24 ohm at ff_cold, with about 1 pF at the input: 7.5 dB return loss.
     - high
     - M1 sized on gm1 + gmb1, Zin,cs raised (Rf now 3 kohm), the input capacitance resonated by the choke.
     - return_loss row at every corner, reading both band edges; the crossing ff, 1.32 V, -40 C with res bcs.
     - Met on the extracted core: least 9.26 dB at ff_cold (2.5 GHz). The crossings are in ``doc/crossings.rst`` (``make crossings``).
   * - R3
     - At ss_hot each gm R stage lost 2.5 to 3.3 dB and the d1 pole 2.2 dB at 2.5 GHz, leaving 12.5 to 15 dB against 14 dB.
     - high
     - Gain referred to v(rfin), 26 dB at tt mid-band, allowances of 6.5 dB over corners, 2.5 dB at the band edges and 1 dB from extraction.
     - gain row at every corner (both band edges printed); function row at every corner.
     - Met on the extracted core: least gain 18.24 dB at ss_hot (2.5 GHz); tone gain 21.26 to 27.27 dB. On the core before its modes extraction took 1.12 to 1.32 dB, over its 1 dB allowance (see below), and the mode switches now take another 2.1 to 2.3 dB at 2.5 GHz (R22).
   * - R4
     - Equal binary steps could not span the trim range, and a self-biased M2 pinned the trim at code 15 at ss_cold.
     - medium
     - M2 biased from its replica at M1's current density (one 4 um finger, 1 : 4); a fixed leg of 11 units plus 1-2-4-8.
     - The trim bench prints the picked code at every corner and sample; trim_penalty and trim_mismatch rows.
     - Met: picks 5 to 8 at the corners, 6 to 8 at the crossings and 3 to 11 over the samples, never 0 or 15; penalty at most 0.161 dB (ss_hot). Before the mode switches the picks were 7 to 10 at the corners and 4 to 13 over the samples. The DAC's own range is in ``doc/failures/dac-linear-range.md``.
   * - R5
     - The recombination equations lost their signs, so a model written to them predicts almost no gain.
     - medium
     - Signed equations: v(outp) - v(outn) = (A2 Acs - A1 Acg) v(X).
     - A model test where the gain equals the sum of the path magnitudes; the model_nf row.
     - Met: ``tests/test_model.py`` gives 17.1 for the failing case's gains, where the unsigned sum gives -0.9, and the model refuses node voltages whose two paths subtract at the output. model_nf holds at every corner, 0.044 to 0.082 dB, and model_nf_band, over 0.7, 1.5 and 2.5 GHz, 0.052 to 0.082 dB.
   * - R6
     - The benches drove en and the code from sources, so a reversed bus or a write that cleared en passed every bench.
     - medium
     - ``lna_top`` with ``lna_ctrl`` in Icarus; every write carries en and code; the trim refuses an amplifier that is off.
     - ``tests/test_trim.py`` (sweep_off must fail); the logic bench; whole-circuit runs through lna_top.
     - Met: the tone and op benches run through ``lna_top``, with ``lna_ctrl`` in Icarus through d_cosim and the kit's buffers in transistor form on en and the code. They reset it and write en and the code once, so the function, function_tt and power rows see it act at every corner. In scratch runs of the tone bench at tt a write of code 1 in place of 8 read 24.95 dB against 25.71 dB, and reset with no write left the amplifier off at -50 dB. The register's bench writes and reads back all 128 values of the seven-bit register, and the linearity and mode-change benches write the mode through it too.
   * - R7
     - A fixed 3.7 kohm across the coil gave Q = 21 at 0.7 GHz and 6 at 2.5 GHz. The coil's DC drop shifts M1's current.
     - medium
     - Series r and parallel Rp for Q = 10 at both edges; M1's replica carries 20 times the coil's DC resistance in its source.
     - ``make choke`` prints Q; the op bench prints each branch current (``make branches`` at every corner).
     - Q is 10.0, 12.0 and 10.0 at 0.7, 1.5 and 2.5 GHz with the 18 nH choke (``make choke``). M1's current misses the 10% aim at ss_cold and at the crossing xff_hot, see below.
   * - R8
     - At ff_cold the schematic read 9.61 dB of return loss. Wiring on rfin, 20% more gate capacitance in the drawn devices and g2-to-d2 coupling seen through the Miller effect would take it to 7.9 to 8.3 dB. The benches used a 22 nH choke while the Q deck and M1's replica assumed 18 nH.
     - high
     - Input capacitance printed by the trim bench at both band edges, with a budget of 1.0 pF after extraction; the choke re-centred on the extracted capacitance; one choke value everywhere; gate buses on the other side of the row from the drain buses; ff_cold's return loss run on the first extracted core.
     - return_loss row at every corner on the extracted core; ``rin_*`` and ``cin_*`` printed by the trim bench; ``make choke`` at the benches' value.
     - Return loss met: least 9.28 dB at ff_cold. The first extracted core read 9.04 dB there with the 22 nH choke (``signoff sim signoff/listen_pair.toml trim --corner ff_cold``), before the choke was chosen. One choke value, 18 nH, in ``bench/lna_choke.spice``, read by every bench and the Q deck, and M1's replica resistor is 20 times its 6.17 ohm. The capacitance misses its budget: 1.21 to 1.63 pF at 0.7 GHz and 1.01 to 1.22 pF at 2.5 GHz, already 1.05 to 1.45 pF at 0.7 GHz on the schematic, so it stays on the pending list (``r8_input_capacitance``). Re-centring at 1.32 GHz would take 12 nH and cost 0.6 dB of NF at ss_hot, so we kept 18 nH (``doc/failures/choke-recentring.md``).
   * - R9
     - A two-finger dummy with gate and sources on vss leaves its shared drain floating, so LVS of a clean layout shows two extra devices and a planted layout fault proves nothing.
     - medium
     - Every terminal of a dummy on vss; no dummies in the schematic.
     - LVS match in ``signoff/lna_core.toml``; the layout fault ``tests/faults/core_drain_on_d1.patch`` fails it.
     - Met: both dummies extract with every terminal on vss and LVS drops them. The fault (one M2 unit's drain on d1) fails LVS in the faults check.
   * - R10
     - Magic's generator draws no cap_cmim over 30 um, and an array's merged perimeter differs from one large square by 42 to 123%, which LVS refuses.
     - medium
     - Every large capacitor written in the netlist as repeated units of 30 um or less, exactly as the layout script draws them, from one list.
     - LVS match; the extracted runs at every corner.
     - Met: Cdc, CG, CS, CC1 and CC2 are units of 25.6 um and Cf two units of 22.1 um in ``netlist/lna_core.spice``, and ``layout/lna_core.tcl`` reads its sizes from that file. LVS matches.
   * - R11
     - A slip in M1 or its replica moves node voltages and path gains, which the model reads from the same amplifier, so model_nf cannot fail. A replica at 1/10 fails no row.
     - medium
     - Plant a slip in a number the model takes from the design as fixed (M1's finger count, in the schematic and the layout), or one gross enough to fail a row; one run confirms the row.
     - The common-gate fault's entry in CI, naming the row it fails.
     - Met: ``tests/faults/cg_finger_count.patch`` writes M1 with ten fingers, which the layout script also draws, while the model keeps the design's twenty. It fails model_nf in the faults check, 0.64 dB at ss_hot and 0.21 to 0.64 dB over the corners. A scratch trim run of the same slip pinned the code at 0 with penalties of 0.34 dB at tt and 0.51 dB at ss_hot, so trim_penalty fails too.
   * - R12
     - Rf carries no DC current and cannot be probed by name after extraction, and its value spans 2.74 to 3.26 kohm over the corners. Rbg, Rb1, Rb2 and the noise of M3 and M4 at each code have the same gap.
     - medium
     - The model bench runs lone rppd resistors of each geometry, and unit fingers of M3 and M4 at each code's bias, at the corner.
     - A model test on a lone resistor's figures; the model_nf row.
     - Met: the model bench runs a lone rppd of each resistor's geometry, read from ``netlist/lna_core.spice``, the cap_cmim units of Cdc, Cf, Cc1 and Cc2, and unit fingers of M1 to M4 at each code's node voltages, all at the corner. ``tests/test_model.py`` reads lone parts of known value with their signs. The op bench reads branch currents from lone copies of R2, R3 and R4 whose sizes are typed into ``bench/op.sp``.
   * - C1
     - The trim bench picked a fresh code at each corner's temperature and supply, which a production part never does.
     - medium
     - Pick the code at the tester's condition (27 C, 1.2 V, 50 uA) with the corner's process, passives and mismatch sample, hold it, and measure every trim row at the corner's own condition.
     - ``bench/trim.py``, every trim row; the bench refuses a header whose temperature, supply or bias line it cannot set.
     - Met: fixed in ``bench/trim.py`` before the extracted runs.
   * - C2
     - Nothing put the extracted core into the benches that judge the specification.
     - medium
     - Once the core is drawn, every analog bench of ``listen_pair.toml`` includes the core extracted in the same run and fails without it, and the core's estimates go only then.
     - The layout key of ``lna_core`` in ``signoff/listen_pair.toml``.
     - Met: every bench there simulates ``lna_core`` as Magic extracts it from ``build/layout/lna_core.gds`` in the same run, and a missing layout voids every row. The core's wire-load and bottom-plate estimates went in the same commit.
   * - R13
     - In bypass outn sat at about 152 ohm through R3 and the mixer's n side, with no signal against its noise, so the bypass noise figure could not come under 11 dB.
     - high
     - outn's twin XMBG (NMOS 64 um, gate bp) closes outn to vss through its own Cbn of 6 pF, so outn sits at a few tens of ohms in bypass and carries the same off capacitance as outp in high and low gain.
     - bp_nf row at every corner.
     - Met: 6.03 to 9.64 dB (ss_hot). With the PMOS twins of the first drawing it missed at ss_hot (10.82 dB); the attempts are in ``doc/failures/bypass-noise-against-match.md``.
   * - R14
     - A bypass branch on rfin (a switch, its inner node and the holding resistor) would add 150 to 250 fF at the input and take the return loss at ff_cold under its 9.0 dB aim or its 8 dB row.
     - high
     - One NMOS (XMBN, 56 um) is the only bypass device on rfin. The termination (108 ohm) sits behind it on bpb, then XMBS and Cbp, so Cbp never loads outp in HG and LG (R22).
     - return_loss row at every corner; the input capacitance printed by the trim bench, in the table below.
     - HG return loss met and over the aim: least 9.26 dB at ff_cold. XMBN and its drawn metal add 55 fF at rfin (scratch AC runs with it left out of the extracted netlist at tt and ss_hot), and the switches add 67 to 73 fF at 0.7 GHz in all, over the 40 fF aim, which stays on the pending list as ``r14_input_capacitance``. The switches' cost to HG gain is under R22.
   * - R15
     - Shunts that halve each load give about 10 dB of step and unbalance the paths, since d1 and d2 differ in node impedance. A 0 dBm LG IIP3 needed 7.3 dB off the first stage, which took the LG noise figure to about 7.8 dB at ss_hot.
     - medium
     - Shunts chosen by node impedance: the d2 shunt is the d1 shunt scaled five times in switch width and four in resistor width, each switch about half of its shunt, so that the HG code still balances LG. Most of the step is on the first stage, and the output shunts reach outn and outp through 0.88 pF, so the step stays flat across the band. Rows of 8 to 14 dB for the step, -2 dBm for IIP3, -14 dBm for compression and 8 dB for NF.
     - The LG rows at every corner, the step and trim rows over the mismatch samples, the lgstep bench at code 8, the linearity bench at tt.
     - Step 8.87 to 11.98 dB at the corners (8.86 to 11.98 dB at code 8 in the lgstep bench); NF at most 7.48 dB (ss_hot); return loss at least 11.85 dB; IIP3 and compression in the datasheet. The trim row misses: LG's noise figure falls by about 0.047 dB a code at every corner, so the HG picks (6 to 8 at the corners) lie 0.09 to 0.36 dB over LG's best code, 15 (``doc/failures/low-gain-trim-penalty.md``). On the pending list as ``listen_pair:spec:lg_trim_penalty`` and ``listen_pair:spec:lg_trim_mismatch``.
   * - R16
     - In bypass M1 to M4 and the bias are off, so both ports see a passive, lossy network whose mu exceeds 1 by construction. A mu row there cannot fail.
     - medium
     - No mu row in bypass. LG keeps its own row at all 16 codes.
     - lg_mu row at every corner.
     - Met: mu in LG at least 1.407 (ss_cold). In HG it reads 1.213 or more (ss_cold), against 1.268 before the switches.
   * - R17
     - The macro's LVS could not run against ``lna.spice``, which holds only ``.subckt lna`` and ideal wire-load estimates, and function_macro needs that schematic to extract the macro.
     - high
     - ``make layout`` writes ``build/layout/lna.spice``, the four netlists in one file with the estimates left out, and ``signoff/lna.toml`` takes it as lna's schematic. ``lna.spice`` keeps its estimates for the leaf-level runs of ``listen_pair.toml``.
     - LVS and function_macro in ``signoff/lna.toml``.
     - Met: LVS matches the whole macro, and function_macro reads 21.27 dB or more (ss_hot) with the macro extracted as one (table below).
   * - R18
     - The bias fault changes only the bias netlist, so once the block is drawn and extracted the benches would simulate the unchanged GDS and the fault would pass.
     - high
     - The bias and DAC scripts read every size from their netlists, and the bias fault carries ``build = "make layout"``.
     - The faults step of ``listen_pair.toml``.
     - Met: the bias fault is drawn by ``make layout`` and fails power (25.70 mW against 24 mW in the clean-clone run at 41ff36a).
   * - R19
     - A bias row on M1's current against 40 times iref could not fail with ideal sources holding the core side, and the block would be loaded by sources in place of its next stage.
     - medium
     - The bias block's row is its start-up, each output loaded by a copy of its core device with that device's rppd load and the core's series resistors and decaps. M1's current stays in the op bench under ``r7_m1_current``.
     - bias_startup in ``signoff/lna_bias.toml`` at every corner.
     - Met: 117.0 to 139.0 ns against 1000 ns, vba1 the slowest. The row has a wide margin, so a slip in the drawing that only adds capacitance would not fail it; the block's LVS and its planted layout fault guard the drawing.
   * - R20
     - The DAC's largest step, gm4 from code to code against its lower code, is 5.02% at tt against a 5% bound.
     - medium
     - Every step taken against code 8's gm4, at most 5%.
     - dac_step and dac_code0_ratio in ``signoff/lna_dac.toml`` at every corner.
     - Met: 3.54 to 3.65% on the extracted DAC. A unit doubled in a binary leg or missing from the 1-, 2- or 4-unit leg fails it (5.13 to 7.12% on the schematic); a unit missing from the 8-unit leg or a fixed leg of 10 or 12 units does not (3.31 to 3.94%). Those move code 0's gm4 against code 8's by 2 to 3%, so the second row dac_code0_ratio (0.74 to 0.76, 0.749 to 0.752 at the corners) catches them.
   * - R21
     - With the core's bias pins spread over three edges, any bias block placement put vbcs or vbcg 177 to 191 um away, or ran the bias nets beside the outputs or across the RF plates.
     - medium
     - Every bias and control pin of the core on its left edge, facing the bias and DAC blocks; each estimate in ``lna.spice`` set from the drawn wiring.
     - The macro's extraction against the estimates (``make wiring``) and the table below.
     - Met: every net between blocks is under 130 um and crosses no RF net; the drawn wiring adds 1.0 to 14.3 fF, now the estimates.
   * - R22
     - With the bypass NMOS behind Cbp, outp still sees bpc's own capacitance through Cbp, and drawn without care bpc carries about 150 fF (Cbp's bottom plates, the switch's junction and finger metal, the hold): 1.5 dB of HG gain at 2.5 GHz, 2 to 2.5 dB with the LG switches, against the 0.5 dB aim.
     - high
     - bpc budgeted from the drawn cell: Cbp at 6 pF, the least that keeps BP's noise figure at ss_hot under 10 dB (on the schematic at tt with a 65 ohm termination, 4 pF read 9.40 dB against 7.51 dB with 8 pF); bpc on XMBS's inner shared drains; bpb's wiring up the left edge and above the capacitor blocks, away from bpc; XMBS and its twin at 64 um and the termination at 108 ohm, set on the extracted core for BP's noise figure at ss_hot and return loss at ff_cold. The d1 and d2 shunt switches halved and the output shunts made NMOS of 24 um on the lg line.
     - The HG cost table below; the project's row hg_gain_floor (18 dB) at every corner; bp_nf and bp_return_loss at every corner.
     - Met where it binds: least HG gain 18.24 dB (ss_hot), up from 16.18 dB; bp_nf 9.64 dB and bp_return_loss 8.24 dB at their worst. Drawn, bpc carries 66 fF to AC ground in HG (42 fF to vss, 22 fF to bpb), and the bypass group costs 0.86 to 0.94 dB of HG gain at 2.5 GHz. The 0.5 dB aim is missed, 2.1 to 2.3 dB for every switch, and stays on the pending list as ``r14_hg_cost`` (``doc/failures/mode-switches-cost-high-gain.md``, ``doc/failures/bypass-nmos-first-draw.md``).
   * - R23
     - A pull-up on bpc sits across the output through Cbp in HG, so it must be weak, yet leaving BP it must move Cbp's voltage by 1.7 V within 1 us, and a PMOS alone spreads 2 : 1 over the corners.
     - medium
     - A 15 kohm rppd in series with a 4 um PMOS on bp, on bpc and on bpcn, open in BP. With 6 pF of Cbp, 4.9 R Cbp is 0.44 us.
     - The settle rows after BP to HG at every corner, with bpc and bpcn among the nodes; the HG cost table.
     - Met: after BP to HG every node settles within 644 to 835 ns (ss_cold), bpc the slowest. The holds cost 0.04 to 0.05 dB of HG gain at 2.5 GHz.
   * - R24
     - A node behind a series MIM follows the output, so a hold at vdd behind an off PMOS output shunt lets it conduct on every positive peak of 0.3 V or more, and lg3 and lg4 had no DC path at all.
     - medium
     - The output shunts are NMOS to vss on an active-high lg line, lg3 and lg4 are held at vdd by 15 kohm, and every node behind an off switch has a DC path on the rail that keeps its switch off.
     - HG's compression at tt (hg_p1db, printed), the start-up at xtt_rbcs_cbcs and xtt_rbcs_cwcs, the settle rows after LG to HG.
     - Met: the start-up finishes at both crossings (457 and 547 ns, ``make crossings``), and after LG to HG every node settles within 409 to 577 ns. HG's compression point is in the datasheet.
   * - R25
     - About 95 fF more on rfin from the pad and the ESD pair take bypass return loss at ff_cold from 8.24 to about 7.6 dB, and a choke re-centred on it (about 12.7 nH) raises bypass NF at ss_hot to about 10.1 dB.
     - high
     - The choke stays at 18 nH. A bond wire of 1 nH with 0.3 ohm of loss, in ``bench/lna_pad.spice`` with the 40 fF pad and the kit's diodevdd_2kv and diodevss_2kv, takes back the susceptance at 2.5 GHz. Its value is set from the trim bench at 0.5, 1 and 1.5 nH at every corner.
     - return_loss, hg_return_loss_floor, bp_nf and bp_return_loss at every corner, with ``lna_pad`` in every bench that feeds rfin; ``make package``; the datasheet's package line.
     - Met: see the tables below. HG's least return loss at the package pin is 10.52 dB (ff_cold), so the aim of 10 dB is now the project's row hg_return_loss_floor. Bypass return loss is 9.74 dB at its least (ss_cold) and bypass NF 9.72 dB at its most (ss_hot).
   * - R28
     - LG mapped to code 15 outright takes the LG step at ss_hot from 8.87 dB to about 7.9 dB, and leaves lg_trim_penalty nothing to fail on.
     - medium
     - In LG the register drives the DAC with the written code plus ``LG_OFFSET``, held at 15. The offset is one constant in ``rtl/lna_ctrl.sv``, read by the trim bench and, through ``make cosim``, by the lgstep deck. It is set at 5 from the table below.
     - lg_step_min, lg_step_max, lg_step_code8_min, lg_step_code8_max, lg_trim_penalty and lg_trim_mismatch at every corner and sample; the register's bench checks the map at every code.
     - Met: least LG step 8.42 dB (ss_hot), LG trim penalty at most 0.096 dB at the corners and 0.117 dB over the samples. Both trim rows have left the pending list.
   * - Model note
     - Over three mismatch samples at tt the model erred 0.12 to 0.25 dB across the band and put the least-noise code at 5 to 12, where the transistors put it at 13 to 15. Its unit-finger runs drew mismatch of their own, never the amplifier's.
     - noted
     - The model bench runs the unit fingers and the lone parts with mismatch off, each finger set by a servo on its gate to its device's current in the amplifier (from its load's drop) over the finger count. gm, Rf and the path gains still come from the sample's own amplifier run.
     - model_band_mismatch and model_pick_mismatch over the ten samples; model_nf and model_nf_band at every corner.
     - Met: across the band 0.113 to 0.119 dB over the samples, and the model's least-noise code equals the transistors' in every sample (``signoff sim signoff/listen_pair.toml model --corner tt --samples 10`` at 3a396fe, ``doc/failures/model-mismatch-samples.md``).

M1's current over the corners (R7)
----------------------------------

From ``make branches`` (op bench, code 15, extracted core). The extracted core has no device names, so the op bench takes M1's current from rfin's two DC paths, the choke and the port, and the target scales with iref at 40 times the bench current.

.. list-table::
   :header-rows: 1

   * - Corner
     - iref (uA)
     - M1 (mA)
     - Target (mA)
     - Error
   * - tt
     - 50
     - 2.01
     - 2.00
     - +0.5%
   * - ss_hot
     - 47.5
     - 1.80
     - 1.90
     - -5.1%
   * - ss_cold
     - 52.5
     - 1.86
     - 2.10
     - -11.5%
   * - ff_cold
     - 52.5
     - 2.23
     - 2.10
     - +6.3%

The crossings widen the spread to +11.3% at xff_hot (``make crossings``). The choke's DC drop is taken up by the replica's source resistor, and what remains has two parts, read at the operating point of each branch. At ss_cold the PMOS leg of the CG replica delivers 4.9% less than twice iref, because it sits at Vsd = 0.38 V against the diode's 0.64 V. M1 then carries 8.5% less than 20 replicas, because its Vds is 0.47 V against the replica's 0.69 V. At xff_hot the same two effects add +4.0% and +5.4%.

We keep the circuit and list the aim as missed (``r7_m1_current``):

- A resistor in the replica's drain cannot serve both ends. The replica's Vgs less M1's Vds runs from +0.22 V at ss_cold to -0.10 V at xff_hot, while a resistor at a nearly fixed current drops a fixed voltage. A scratch sweep gave -10.4% at ss_cold and +13.9% at xff_hot with 1 kohm, and -7.6% and +18.8% with 2 kohm.
- A replica whose drain is held at M1's own Vds would meet the aim. A scratch run with ideal sources put M1 within -6.7% and +4.8% at all twelve corners and crossings, and every row held. At 1.08 V that needs an error amplifier around a copy of M1's branch, with its own bias, compensation against the 2 pF on vbcg, start-up and noise, and M2's replica needs the same for gm1/gm2 to keep tracking.
- Every row holds with margin at ss_cold and xff_hot, so the aim does not justify a servo loop in the bias.

Noise contributors against the budget (R1)
------------------------------------------

F - 1 of each group at code 8, from ``make noise`` (noise bench, 18 nH choke), run as ``signoff sim signoff/listen_pair.toml noise --corner tt,ss_hot --schematic``. The bench groups sources by device name, which the extracted core does not keep, so it runs on the schematic, now without the core's wire-load estimates. Each share is the group's output noise referred through the source's own gain, so the shares add to the total.

.. list-table::
   :header-rows: 1

   * - Source
     - Budget, tt 1.5 GHz
     - tt 0.7 GHz
     - tt 1.5 GHz
     - tt 2.5 GHz
     - ss_hot 0.7 GHz
     - ss_hot 1.5 GHz
     - ss_hot 2.5 GHz
   * - M2
     - 0.30
     - 0.227
     - 0.210
     - 0.222
     - 0.322
     - 0.290
     - 0.299
   * - M1, after cancellation
     - 0.03
     - 0.094
     - 0.020
     - 0.009
     - 0.144
     - 0.041
     - 0.029
   * - R1
     - 0.12
     - 0.243
     - 0.218
     - 0.207
     - 0.375
     - 0.336
     - 0.324
   * - Rf, R2, Rbg
     - 0.12
     - 0.084
     - 0.079
     - 0.082
     - 0.133
     - 0.125
     - 0.128
   * - A1, A2, R3, R4
     - 0.20
     - 0.123
     - 0.125
     - 0.158
     - 0.269
     - 0.262
     - 0.318
   * - mixer load
     - 0.05
     - 0.002
     - 0.002
     - 0.003
     - 0.005
     - 0.005
     - 0.006
   * - choke
     - 0.03
     - 0.065
     - 0.025
     - 0.018
     - 0.082
     - 0.032
     - 0.023
   * - bias, DAC, Rb1, Rb2
     - 0.05
     - 0.064
     - 0.012
     - 0.008
     - 0.064
     - 0.016
     - 0.013
   * - of which vbcg's feed (CG leg, replica, its resistor)
     -
     - 0.054
     - 0.004
     - 0.001
     - 0.049
     - 0.004
     - 0.001
   * - other
     -
     - 0.000
     - 0.000
     - 0.000
     - 0.000
     - 0.000
     - 0.000
   * - total
     - 0.90 (2.8 dB)
     - 0.902 (2.79 dB)
     - 0.690 (2.28 dB)
     - 0.707 (2.32 dB)
     - 1.394 (3.79 dB)
     - 1.107 (3.24 dB)
     - 1.141 (3.31 dB)

At 1.5 and 2.5 GHz, R1 is the one group over its budget (0.22 against 0.12 at tt). M2, the stages after the paths and the mixer load come in under theirs, so the total stays below the budget. We have not yet broken R1's excess down.

The worst noise figure of every trim run lies at 0.7 GHz, and there the total at tt comes to the whole budget of 0.90. Three groups grow at the low edge. At tt M1's share is 4.7 times its share at 1.5 GHz, the choke's loss shunts more of the source, and vbcg's feed adds 0.054. The feed's noise current develops a voltage across the 2 pF decap on M1's gate (about 114 ohm at 0.7 GHz), and M1 turns it into drain current. The model had taken this gate as AC ground, as ``doc/failures/model-gate-impedance.md`` records.

Extraction against its budget (R3, R8)
--------------------------------------

Each corner before and after extraction, at the code that the trim picks. Before is ``signoff sim signoff/listen_pair.toml trim --schematic`` on the core's schematic as it stood before the layout, with its single large capacitors and its wire-load and bottom-plate estimates, and the 18 nH choke. After is the same bench at the four corners at commit 4757f1a, on the first extracted core, before its modes. Gain and return loss are the least and NF the most from 0.7 to 2.5 GHz, and every one of them lies at a band edge (gain and return loss at 2.5 GHz, NF at 0.7 GHz). The input capacitance is net of the choke, at 0.7 and 2.5 GHz.

.. list-table::
   :header-rows: 1

   * - Corner
     - Gain (dB)
     - NF (dB)
     - Return loss (dB)
     - Input capacitance (pF)
   * - Budget
     - 1 dB lost
     - 0.4 dB added at ss_hot
     - at least 8
     - at most 1.0
   * - tt
     - 24.86 to 23.63 (-1.23)
     - 2.82 to 2.81
     - 10.86 to 9.99
     - 1.24, 1.02 to 1.41, 1.12
   * - ss_hot
     - 21.42 to 20.30 (-1.12)
     - 3.84 to 3.84
     - 11.71 to 10.57
     - 1.05, 0.90 to 1.21, 1.01
   * - ss_cold
     - 25.75 to 24.50 (-1.25)
     - 2.16 to 2.14
     - 10.47 to 9.75
     - 1.35, 1.06 to 1.52, 1.15
   * - ff_cold
     - 27.70 to 26.38 (-1.32)
     - 2.12 to 2.10
     - 9.87 to 9.28
     - 1.45, 1.13 to 1.63, 1.22

Noise figure and return loss stay inside their budgets. The gain loses 0.12 to 0.32 dB more than its 1 dB allowance, and the gain row still holds with 6.3 dB to spare at ss_hot. The extracted netlist puts 120 fF from d2 to vss, 19 fF from d1 to vss and 12 fF between d1 and d2, which load the two path outputs at 2.5 GHz. We have not yet broken these down by layer. The input capacitance was over its budget before the layout, as ``doc/failures/core-input-capacitance.md`` explains. Both misses stay on the pending list as aims of this review (``r8_extraction_gain``, ``r8_input_capacitance``).

Cost of the mode switches to high gain (R14, R22)
-------------------------------------------------

Each corner at the code that the trim picks, on the extracted core: without modes (``signoff sim signoff/listen_pair.toml trim`` at the four corners at commit 4757f1a), with the first modes' PMOS bypass on outp and outn (the same at commit a3d6884), and with the bypass behind Cbp (the same at commit d6ae6f9). Gain and return loss are the least and NF the most from 0.7 to 2.5 GHz. Every least gain and every least return loss lies at 2.5 GHz, and every worst NF at 0.7 GHz but at ss_hot with the modes, where it lies at 2.5 GHz. The input capacitance is net of the choke, at 0.7 and 2.5 GHz. The aims are for the switches against the core without modes.

.. list-table::
   :header-rows: 1

   * - Corner
     - Least gain (dB): none, a3d6884, d6ae6f9
     - Gain at 0.7 GHz (dB): a3d6884, d6ae6f9
     - Worst NF (dB): none, a3d6884, d6ae6f9
     - Least return loss (dB): none, a3d6884, d6ae6f9
     - Input C at 0.7 and 2.5 GHz (pF): none, a3d6884, d6ae6f9
   * - Aim
     - 0.5 dB lost; 18 dB or more (hg_gain_floor)
     -
     - 0.1 dB added
     - at least 9.0
     - 40 fF added
   * - tt
     - 23.63, 19.51, 21.55
     - 26.25, 26.54
     - 2.81, 2.83, 2.82
     - 9.99, 10.25, 9.92
     - 1.413 and 1.117, 1.486 and 1.088, 1.486 and 1.128
   * - ss_hot
     - 20.30, 16.18, 18.24
     - 22.69, 22.95
     - 3.84, 4.03, 3.86
     - 10.57, 10.81, 10.44
     - 1.213 and 1.013, 1.287 and 1.000, 1.285 and 1.034
   * - ss_cold
     - 24.50, 19.93, 22.24
     - 27.52, 27.99
     - 2.14, 2.16, 2.15
     - 9.75, 10.05, 9.71
     - 1.518 and 1.151, 1.579 and 1.114, 1.585 and 1.157
   * - ff_cold
     - 26.38, 22.20, 24.23
     - 29.17, 29.49
     - 2.10, 2.12, 2.11
     - 9.28, 9.56, 9.26
     - 1.630 and 1.216, 1.696 and 1.173, 1.702 and 1.218

With the bypass behind Cbp the switches cost 2.06 to 2.26 dB of HG gain at 2.5 GHz, against 4.12 to 4.57 dB with the PMOS bypass, and at most 0.02 dB of NF. The gain aim of 0.5 dB is missed by a wide margin, the NF and return-loss aims are met, and the input capacitance grows by 67 to 73 fF at 0.7 GHz, 55 fF of it XMBN's, against 40 fF. The least gain now holds the project's row hg_gain_floor with 0.24 dB to spare at ss_hot.

The cost of each group of switches, from scratch AC runs at code 8 on the extracted core of d6ae6f9 with the group's devices and the wiring on its own nets left out of the extracted netlist (for the holds, each hold replaced by 1.5 Mohm), at 2.5 GHz:

.. list-table::
   :header-rows: 1

   * - Corner
     - Every switch
     - Bypass path (XMBN, XRBT, XMBS, XMBG, Cbp, Cbn, holds)
     - d1 and d2 shunts
     - Output shunts
     - Holds of bpc and bpcn alone
   * - Aim
     - 0.5 dB
     -
     -
     -
     -
   * - tt
     - 1.72 dB
     - 0.87 dB
     - 0.46 dB
     - 0.38 dB
     - 0.04 dB
   * - ss_hot
     - 1.70 dB
     - 0.86 dB
     - 0.46 dB
     - 0.38 dB
     - 0.05 dB
   * - ss_cold
     - 1.86 dB
     - 0.94 dB
     - 0.50 dB
     - 0.41 dB
     - 0.04 dB
   * - ff_cold
     - 1.74 dB
     - 0.89 dB
     - 0.46 dB
     - 0.39 dB
     - 0.05 dB

The groups add up to what every switch costs together at code 8. Against the core without modes at the picked code the cost is 0.3 to 0.4 dB more; we have not broken that remainder down, and the riser's length over the capacitor blocks is not it (under 1 fF on outp in a scratch extraction with the riser cut short). Every drawn switch carries about 0.3 fF of source-to-drain finger metal per um of width, and Cbp's six bottom plates put about 45 fF on bpc, so narrower switches or a smaller Cbp would trade HG gain against the bypass noise figure and the LG step's spread, both of which now hold with about 0.3 dB to spare (``doc/failures/bypass-nmos-first-draw.md``).

The bias block and the DAC drawn (R17 to R21)
---------------------------------------------

Each corner at the code that the trim picks, with ``lna_core`` extracted in both runs. Before is the clean-clone CI run at commit 09f86aa, with ``lna_bias`` and ``lna_dac`` on the schematic and 5 fF estimates between the blocks. After is ``.ci/run`` on a clean clone at commit 41ff36a, with both blocks extracted from their drawn layouts and the estimates set from the macro's drawn wiring. Gain and return loss are the least and NF the most from 0.7 to 2.5 GHz; the start-up is the amplifier's, from the supply ramp and en through the register.

.. list-table::
   :header-rows: 1

   * - Corner
     - Least gain (dB)
     - Worst NF (dB)
     - Least return loss (dB)
     - Pick
     - Start-up (ns)
   * - tt
     - 21.55, 21.56
     - 2.82, 2.81
     - 9.92, 9.92
     - 7, 7
     - 577, 579
   * - ss_hot
     - 18.24, 18.25
     - 3.86, 3.86
     - 10.44, 10.45
     - 6, 6
     - 522, 525
   * - ss_cold
     - 22.24, 22.25
     - 2.15, 2.14
     - 9.71, 9.72
     - 6, 6
     - 743, 745
   * - ff_cold
     - 24.23, 24.24
     - 2.11, 2.10
     - 9.26, 9.26
     - 8, 8
     - 633, 634

Drawing the blocks moves no figure by more than 0.02 dB and the start-up by 3 ns or less (that run also reads it on steps of up to 5 ns), and every pick stays where it was. The bias nets are held by the core's decaps and the DAC's 1 pF, so their own wiring, 1 to 14 fF (the README's wiring table, from ``make wiring``), does not reach the signal path. The mismatch samples now draw the bias and DAC devices as drawn, so their figures moved: the LG trim penalty over the samples reads 0.19 to 0.38 dB, over 0.3 dB in four samples, where it read 0.08 to 0.44 dB in three.

The nets between the blocks, from ``make wiring`` at commit 41ff36a: each net's capacitance in the macro extracted as one, less what the two blocks it joins hold on it when extracted alone. The estimates were 5 fF a net before the macro was drawn, and en had none. Each is now the drawn figure.

.. list-table::
   :header-rows: 1

   * - Net
     - Blocks
     - Macro (fF)
     - In the blocks (fF)
     - Wiring, now the estimate (fF)
     - Estimate before (fF)
   * - vbcg
     - core, bias
     - 138.3
     - 131.1
     - 7.3
     - 5
   * - vbcs
     - core, bias
     - 137.3
     - 128.7
     - 8.7
     - 5
   * - vba1
     - core, bias
     - 120.5
     - 106.3
     - 14.3
     - 5
   * - vba2
     - core, DAC
     - 85.2
     - 77.6
     - 7.6
     - 5
   * - vbdac
     - bias, DAC
     - 240.2
     - 239.1
     - 1.0
     - 5
   * - en
     - bias, DAC
     - 23.1
     - 14.2
     - 8.9
     - none

With the macro extracted as one, the tone gain (function_macro in ``signoff/lna.toml``) reads 24.58, 21.27, 25.73 and 27.28 dB at tt, ss_hot, ss_cold and ff_cold, against 24.58, 21.26, 25.72 and 27.27 dB with the blocks extracted apart in ``listen_pair.toml`` at 09f86aa.

The input as the chip sees it (R25)
-----------------------------------

Each corner at the code that the trim picks, with all three blocks extracted. Before is ``signoff sim signoff/listen_pair.toml trim`` at the four corners at commit a85d444, rfin fed straight from the 50 ohm port and LG held at the HG code. After is the same bench at commit 29f7d31 (run as the ``trim`` bench of ``bench/package.toml``), with the 1 nH bond wire, the pad and the ESD pair in front of rfin and LG at its own code. Gain is from v(rfin) and least from 0.7 to 2.5 GHz; return loss (RL) is least and NF most, both at the 50 ohm port.

=======  ======  ============  ==========  ==========  ==========  ==========  ==========  ==========
Corner   Run     HG gain (dB)  HG RL (dB)  HG NF (dB)  LG RL (dB)  LG NF (dB)  BP RL (dB)  BP NF (dB)
=======  ======  ============  ==========  ==========  ==========  ==========  ==========  ==========
tt       before  21.56         9.92        2.81        12.60       5.93        8.78        7.49
tt       after   21.56         11.76       2.91        12.40       5.84        10.59       7.55
ss_hot   before  18.25         10.45       3.86        12.68       7.48        9.42        9.64
ss_hot   after   18.25         12.98       3.96        12.30       7.18        10.51       9.72
ss_cold  before  22.25         9.72        2.14        12.00       4.54        8.33        6.50
ss_cold  after   22.25         11.33       2.23        12.54       4.45        9.74        6.57
ff_cold  before  24.24         9.26        2.10        11.83       4.68        8.24        6.03
ff_cold  after   24.24         10.52       2.19        11.79       4.70        10.22       6.08
=======  ======  ============  ==========  ==========  ==========  ==========  ==========  ==========

The pad costs HG 0.08 to 0.10 dB of NF, as the bond wire's loss and the diodes' junctions add to the source, and the gain from v(rfin) does not move. With the bond wire, the pad's capacitance turns into a gain of return loss in HG and bypass at every corner. LG's return loss moves by -0.38 to +0.54 dB and stays at 11.79 dB or more, and LG's NF falls, since LG now also runs at its own code (R28). The picks are the same as before at every corner (7, 6, 6 and 8).

The bond wire's value comes from the same bench with the wire at 0.5 and 1.5 nH (``bench/package.toml``, ``make package``) at commit 29f7d31. The HG columns are at the picked code, and "any code" is the least over all 16 codes:

=========  =======  ===========  =====================  ===========  =====================  ===========  ===========
Wire       Corner   HG RL (dB)   HG RL, any code (dB)   HG NF (dB)   LG RL, any code (dB)   BP RL (dB)   BP NF (dB)
=========  =======  ===========  =====================  ===========  =====================  ===========  ===========
0.5 nH     tt       10.74        10.66                  2.87         13.10                  9.76         7.52
0.5 nH     ss_hot   11.42        11.37                  3.91         13.07                  10.42        9.68
0.5 nH     ss_cold  10.46        10.38                  2.19         12.98                  9.24         6.54
0.5 nH     ff_cold  9.94         9.84                   2.15         12.33                  9.21         6.06
1 nH       tt       11.76        11.66                  2.91         12.40                  10.59        7.55
1 nH       ss_hot   12.98        12.97                  3.96         12.30                  10.51        9.72
1 nH       ss_cold  11.33        11.24                  2.23         12.54                  9.74         6.57
1 nH       ff_cold  10.52        10.41                  2.19         11.79                  10.22        6.08
1.5 nH     tt       11.75        11.66                  2.96         11.73                  10.10        7.58
1.5 nH     ss_hot   12.23        12.23                  4.01         11.59                  10.01        9.76
1.5 nH     ss_cold  11.22        11.13                  2.27         11.87                  9.31         6.60
1.5 nH     ff_cold  10.23        10.14                  2.24         11.24                  9.76         6.11
=========  =======  ===========  =====================  ===========  =====================  ===========  ===========

1 nH gives the most return loss at the least corner in HG and in bypass, and every row holds over the whole range of 0.5 to 1.5 nH. Only the project's HG aim of 10 dB misses at 0.5 nH (9.94 dB at ff_cold), so the datasheet states the package as 1 nH. The bypass's linearity is read with the diodes in place: at tt its input compression point is 5.21 dBm against 5.24 dBm without the pad, and its IIP3 18.70 dBm against 18.80 dBm (``signoff sim signoff/listen_pair.toml linearity_bp`` at a85d444 and at 55ba7ca), so the diodes, which would conduct near 0.6 V past either rail, stay off at the bypass's compression level.

LG at its own code (R28)
------------------------

The trim bench holds HG's pick and prints, for each offset from 0 to 7, the least LG step and the LG trim penalty that LG would give at the pick plus that offset, held at 15. The four corners are from the run above at commit 29f7d31 and the ten mismatch samples at tt from ``signoff sim signoff/listen_pair.toml trim --corner tt --samples 10`` at commit 55ba7ca, both with the pad in place. LG's least-noise code is 15 at every corner and in every sample. The worst over all fourteen runs:

======  ==========================  ===========================
Offset  Least LG step (dB)          Largest LG trim penalty (dB)
======  ==========================  ===========================
0       8.87, ss_hot                0.309, ss_hot
1       8.77, ss_hot                0.258, ss_hot
2       8.67, ss_hot                0.211, ss_hot
3       8.58, ss_hot                0.174, sample 6
4       8.50, ss_hot                0.145, sample 6
5       8.42, ss_hot                0.117, sample 6
6       8.35, ss_hot                0.093, sample 6
7       8.28, ss_hot                0.070, sample 6
======  ==========================  ===========================

Each code of offset costs about 0.08 dB of step and saves about 0.03 dB of penalty. We keep 5, which leaves 0.42 dB on the step row and 0.18 dB on the penalty row. Sample 6, with the HG pick at 4, and ss_hot, where the step is least, bind. The short lgstep bench, HG at code 8 against LG at the written code 8 (DAC code 13), reads 9.32 dB at tt and 8.46 dB at ss_hot (``signoff sim signoff/listen_pair.toml lgstep --corner tt,ss_hot`` at e0ffdd5), and the LG shunt fault takes it to 5.90 and 5.24 dB.

