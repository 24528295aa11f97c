Design review
=============

The plan was reviewed before any design work, by reviewers who saw only the requirements and the plan, and its layout, model and logic sections were reviewed again once the whole amplifier met its rows on the schematic. Each finding below is a failing case worked through by hand, with the fix taken into the plan and the test or run that now covers it. R1 to R7 come from the first review, R8 to R12 and the cases C1 and C2 from the second, and R13 to R16 from the review of the low-gain and bypass modes. The state column says what the design shows today. Unless a line names another run, every figure in it comes from ``signoff run signoff/listen_pair.toml`` at commit 7f5ef9a (for R1 to R3, R5 and R13 to R16; the other rows keep the run of their own review) with ``lna_core`` extracted from its drawn layout in the same run, ``lna_bias`` and ``lna_dac`` on the schematic, the 18 nH choke, all four corners and ten mismatch samples at tt.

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
     - Met on the extracted core: worst NF 4.03 dB at ss_hot (2.5 GHz). Before the mode switches it was 3.84 dB there, at 0.7 GHz, and extraction had moved it by 0.02 dB or less at every corner (see below).
   * - R2
     - Substrate and cold corners pulled Rin to 20 to 24 ohm at ff_cold, with about 1 pF at the input: 7.5 dB return loss.
     - high
     - M1 sized on gm1 + gmb1, Zin,cs raised (Rf now 3 kohm), the input capacitance resonated by the choke.
     - return_loss row at every corner, reading both band edges; the crossing ff, 1.32 V, -40 C with res bcs.
     - Met on the extracted core: least 9.56 dB at ff_cold (2.5 GHz). The crossings are in ``doc/crossings.rst`` (``make crossings``).
   * - R3
     - At ss_hot each gm R stage lost 2.5 to 3.3 dB and the d1 pole 2.2 dB at 2.5 GHz, leaving 12.5 to 15 dB against 14 dB.
     - high
     - Gain referred to v(rfin), 26 dB at tt mid-band, allowances of 6.5 dB over corners, 2.5 dB at the band edges and 1 dB from extraction.
     - gain row at every corner (both band edges printed); function row at every corner.
     - Met on the extracted core: least gain 16.18 dB at ss_hot (2.5 GHz); tone gain 20.16 to 26.12 dB. On the core before its modes extraction took 1.12 to 1.32 dB, over its 1 dB allowance (see below), and the mode switches now take another 4.1 to 4.6 dB at 2.5 GHz (R14).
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
     - A PMOS twin of the outp switch, on bp_n, closes outn in bypass. We close it straight onto vdd rather than onto a capacitor to vss: on the schematic at ss_hot, with 200 um switches, the twin onto 8 pF read 11.04 dB and the twin onto vdd 10.99 dB, and the direct one needs no capacitor. Both twins are 320 um.
     - bp_nf row at every corner.
     - Missed at ss_hot: 10.82 dB against 10 dB, met at the other corners (6.17 to 8.25 dB). The path is passive and its termination, which holds the return loss, takes most of the power, so the noise figure and the return loss trade against each other; five sizings are in ``doc/failures/bypass-noise-against-match.md``. On the pending list as ``listen_pair:spec:bp_nf``.
   * - R14
     - A bypass branch on rfin (a switch, its inner node and the holding resistor) would add 150 to 250 fF at the input and take the return loss at ff_cold under its 9.0 dB aim or its 8 dB row.
     - high
     - One NMOS (XMBN, 56 um) is the only bypass device on rfin. The termination (65 ohm) sits behind it on bpb, then Cbp (8 pF), bpc held at vdd by 10 kohm, and the PMOS onto outp, so Cbp never loads outp in HG and LG.
     - return_loss row at every corner; the input capacitance printed by the trim bench, in the table below.
     - HG return loss met and over the aim: least 9.56 dB at ff_cold. rfin's input capacitance grew by 61 to 74 fF at 0.7 GHz and fell by 13 to 43 fF at 2.5 GHz, where the HG gain and with it the Miller part of the input fell. The capacitance added at 0.7 GHz is over the 40 fF aim, and the switches take 4.1 to 4.6 dB of HG gain at 2.5 GHz and 0.19 dB of NF at ss_hot, against 0.5 and 0.1 dB (``doc/failures/mode-switches-cost-high-gain.md``). On the pending list as the aims ``r14_hg_cost`` and ``r14_input_capacitance``.
   * - R15
     - Shunts that halve each load give about 10 dB of step and unbalance the paths, since d1 and d2 differ in node impedance. A 0 dBm LG IIP3 needed 7.3 dB off the first stage, which took the LG noise figure to about 7.8 dB at ss_hot.
     - medium
     - Shunts chosen by node impedance: the d2 shunt is the d1 shunt scaled five times in switch width and four in resistor width, trimmed so that the HG code still balances LG. Most of the step is on the first stage, and the output shunts reach outn and outp through 0.88 pF, so the step stays flat across the band. Rows of 8 to 14 dB for the step, -2 dBm for IIP3, -14 dBm for compression and 8 dB for NF.
     - The LG rows at every corner, the step and trim rows over the mismatch samples, the linearity bench at tt.
     - Step 9.21 to 10.63 dB at the corners and 9.30 to 10.73 dB over the samples; NF at most 7.79 dB (ss_hot); return loss at least 11.68 dB; IIP3 and compression in the table of the datasheet. The trim row misses: LG's noise figure falls by about 0.047 dB a code at every corner, so the HG picks (5 to 8 at the corners, 3 to 11 over the samples) lie 0.06 to 0.40 dB over LG's best code, 15 (``doc/failures/low-gain-trim-penalty.md``). On the pending list as ``listen_pair:spec:lg_trim_penalty`` and ``listen_pair:spec:lg_trim_mismatch``.
   * - R16
     - In bypass M1 to M4 and the bias are off, so both ports see a passive, lossy network whose mu exceeds 1 by construction. A mu row there cannot fail.
     - medium
     - No mu row in bypass. LG keeps its own row at all 16 codes.
     - lg_mu row at every corner.
     - Met: mu in LG at least 1.402 (ss_cold). In HG it reads 1.164 or more (ss_cold), down from 1.268 before the switches.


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

Each corner before and after extraction, at the code that the trim picks. Before is ``signoff sim signoff/listen_pair.toml trim --schematic`` on the core's schematic as it stood before the layout, with its single large capacitors and its wire-load and bottom-plate estimates, and the 18 nH choke. After is the sign-off run above. Gain and return loss are the least and NF the most from 0.7 to 2.5 GHz, and every one of them lies at a band edge (gain and return loss at 2.5 GHz, NF at 0.7 GHz). The input capacitance is net of the choke, at 0.7 and 2.5 GHz.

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

Cost of the mode switches to high gain (R14)
--------------------------------------------

Each corner before and after the LG and BP devices were drawn into the core, at the code that the trim picks. Before is ``signoff sim signoff/listen_pair.toml trim`` at the four corners at commit 4757f1a, the core without its modes, extracted. After is ``signoff run signoff/listen_pair.toml`` at commit 7f5ef9a, the core with its modes, also extracted. Gain and return loss are the least and NF the most from 0.7 to 2.5 GHz. Every gain lies at 2.5 GHz, and so does every return loss; the NF lies at 0.7 GHz except at ss_hot after, where it lies at 2.5 GHz. The input capacitance is net of the choke, at 0.7 and 2.5 GHz.

.. list-table::
   :header-rows: 1

   * - Corner
     - Gain (dB)
     - NF (dB)
     - Return loss (dB)
     - Input capacitance (pF)
   * - Aim
     - 0.5 dB lost
     - 0.1 dB added
     - at least 9.0
     - 40 fF added
   * - tt
     - 23.63 to 19.51 (-4.12)
     - 2.81 to 2.83
     - 9.99 to 10.25
     - 1.413, 1.117 to 1.486, 1.088
   * - ss_hot
     - 20.30 to 16.18 (-4.12)
     - 3.84 to 4.03
     - 10.57 to 10.81
     - 1.213, 1.013 to 1.287, 1.000
   * - ss_cold
     - 24.50 to 19.93 (-4.57)
     - 2.14 to 2.16
     - 9.75 to 10.05
     - 1.518, 1.151 to 1.579, 1.114
   * - ff_cold
     - 26.38 to 22.20 (-4.18)
     - 2.10 to 2.12
     - 9.28 to 9.56
     - 1.630, 1.216 to 1.697, 1.173

The return loss improves, because the lower gain at 2.5 GHz lowers M2's Miller capacitance. The gain aim is missed by a wide margin. The two bypass PMOS of 320 um load outp and outn in HG with their junctions and with about 105 fF each of interdigitated finger metal, and the drawn core adds about 137 fF on each output against the core without modes (``signoff extract``). Those widths are set by the bypass noise figure, which still misses, so we left them. The gain row keeps 2.18 dB at ss_hot and the tone gain at 1.5 GHz is 20.16 dB there. The NF aim is missed at ss_hot alone, where the lower gain at 2.5 GHz moves the worst NF from 0.7 to 2.5 GHz.
