Design review
=============

The plan was reviewed once before any design work, by reviewers who saw only the requirements and the plan. Each finding below is a failing case they worked through by hand, with the fix taken into the plan and the test or run that now covers it. The state column says what the schematic shows today. Every figure in it comes from ``signoff run signoff/listen_pair.toml`` on the schematic (all four corners, ten mismatch samples at tt), unless the line names another run.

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
     - Met on the schematic: worst NF 3.68 dB at ss_hot (0.7 GHz). Extraction is not done yet.
   * - R2
     - Substrate and cold corners pulled Rin to 20 to 24 ohm at ff_cold, with about 1 pF at the input: 7.5 dB return loss.
     - high
     - M1 sized on gm1 + gmb1, Zin,cs raised (Rf now 3 kohm), the input capacitance resonated by the choke.
     - return_loss row at every corner, reading both band edges; the crossing ff, 1.32 V, -40 C with res bcs.
     - Met on the schematic: least 9.61 dB at ff_cold (2.5 GHz). The crossing is not run yet (pending).
   * - R3
     - At ss_hot each gm R stage lost 2.5 to 3.3 dB and the d1 pole 2.2 dB at 2.5 GHz, leaving 12.5 to 15 dB against 14 dB.
     - high
     - Gain referred to v(rfin), 26 dB at tt mid-band, allowances of 6.5 dB over corners, 2.5 dB at the band edges and 1 dB from extraction.
     - gain row at every corner (both band edges printed); function row at every corner.
     - Met on the schematic: least gain 21.3 dB at ss_hot (2.5 GHz); tone gain 23.0 to 29.3 dB.
   * - R4
     - Equal binary steps could not span the trim range, and a self-biased M2 pinned the trim at code 15 at ss_cold.
     - medium
     - M2 biased from its replica at M1's current density (one 4 um finger, 1 : 4); a fixed leg of 11 units plus 1-2-4-8.
     - The trim bench prints the picked code at every corner and sample; trim_penalty and trim_mismatch rows.
     - Met: picks 6 to 9 at the corners and 4 to 12 over the samples, never 0 or 15; penalty at most 0.10 dB. The DAC's own range is in ``doc/failures/dac-linear-range.md``.
   * - R5
     - The recombination equations lost their signs, so a model written to them predicts almost no gain.
     - medium
     - Signed equations: v(outp) - v(outn) = (A2 Acs - A1 Acg) v(X).
     - A model test where the gain equals the sum of the path magnitudes; the model_nf row.
     - Not built yet: the model is on the pending list.
   * - R6
     - The benches drove en and the code from sources, so a reversed bus or a write that cleared en passed every bench.
     - medium
     - ``lna_top`` with ``lna_ctrl`` in Icarus; every write carries en and code; the trim refuses an amplifier that is off.
     - ``tests/test_trim.py`` (sweep_off must fail); the logic bench; whole-circuit runs through lna_top.
     - Partly: the trim refuses an off amplifier (test passes). lna_ctrl and lna_top are not built yet (pending).
   * - R7
     - A fixed 3.7 kohm across the coil gave Q = 21 at 0.7 GHz and 6 at 2.5 GHz. The coil's DC drop shifts M1's current.
     - medium
     - Series r and parallel Rp for Q = 10 at both edges; M1's replica carries 20 times the coil's DC resistance in its source.
     - ``make choke`` prints Q; the op bench prints each branch current (``make branches`` at every corner).
     - Q is 10.0, 12.0 and 10.0 at 0.7, 1.5 and 2.5 GHz. M1's current is open, see below.

M1's current over the corners (R7)
----------------------------------

From ``make branches`` (op bench, code 15, schematic). The target scales with iref, at 40 times the bench current.

.. list-table::
   :header-rows: 1

   * - Corner
     - iref (uA)
     - M1 (mA)
     - Target (mA)
     - Error
   * - tt
     - 50
     - 1.98
     - 2.00
     - -1%
   * - ss_hot
     - 47.5
     - 1.78
     - 1.90
     - -6.5%
   * - ss_cold
     - 52.5
     - 1.83
     - 2.10
     - -13%
   * - ff_cold
     - 52.5
     - 2.19
     - 2.10
     - +4.4%

The choke's DC drop is taken up by the replica's source resistor. What remains at ss_cold is channel-length modulation of the 0.13 um finger. The replica sits at Vds = Vgs (0.74 V) while M1's drain falls to about 0.48 V at 1.08 V, and the finger loses about 4.6% per 100 mV. M2 reads 13% low at the same corner for the same reason. Every row still holds at ss_cold, but the 10% aim of R7 is missed there, and it stands on the pending list.

Noise contributors against the budget (R1)
------------------------------------------

F - 1 of each group at code 8, from ``make noise`` (noise bench, schematic). Each share is the group's output noise referred through the source's own gain, so the shares add to the total.

.. list-table::
   :header-rows: 1

   * - Source
     - Budget, tt 1.5 GHz
     - tt 1.5 GHz
     - tt 2.5 GHz
     - ss_hot 1.5 GHz
     - ss_hot 2.5 GHz
   * - M2
     - 0.30
     - 0.217
     - 0.238
     - 0.297
     - 0.320
   * - M1, after cancellation
     - 0.03
     - 0.017
     - 0.007
     - 0.036
     - 0.025
   * - R1
     - 0.12
     - 0.214
     - 0.202
     - 0.331
     - 0.316
   * - Rf, R2, Rbg
     - 0.12
     - 0.081
     - 0.086
     - 0.128
     - 0.135
   * - A1, A2, R3, R4
     - 0.20
     - 0.134
     - 0.181
     - 0.281
     - 0.365
   * - mixer load
     - 0.05
     - 0.002
     - 0.003
     - 0.005
     - 0.007
   * - choke
     - 0.03
     - 0.021
     - 0.015
     - 0.026
     - 0.019
   * - bias, DAC, Rb1, Rb2
     - 0.05
     - 0.011
     - 0.008
     - 0.016
     - 0.013
   * - other
     - 
     - 0.001
     - 0.001
     - 0.001
     - 0.001
   * - total
     - 0.90 (2.8 dB)
     - 0.698 (2.30 dB)
     - 0.740 (2.41 dB)
     - 1.122 (3.27 dB)
     - 1.200 (3.42 dB)

R1 is the one group over its budget (0.21 against 0.12 at tt). M2, the stages after the paths and the mixer load come in under theirs, so the total stays below the budget. We have not yet broken R1's excess down. In every trim run the worst noise figure over the band lies at 0.7 GHz, which this code-8 table at 1.5 and 2.5 GHz does not show.

Cases from the second review
----------------------------

1. The trim bench picked a fresh code at each corner's temperature and supply, which a production part never does. We now pick the code at the tester's condition (27 C, 1.2 V, 50 uA) with the corner's process, passives and mismatch sample, hold it, and measure every trim row at the corner's own condition (``bench/trim.py``). Fixed.
2. Nothing put the extracted core into the benches that judge the specification. The rule is recorded on the pending list: once the core is drawn, every analog bench of ``listen_pair.toml`` includes the core extracted in the same run and fails without it, and the core's wire-load estimates go only then. Not built yet.
