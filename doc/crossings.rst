Crossings of the ranges
=======================

The four locked corners pair process, supply, temperature and the passives in the combinations that bound the design: least gain and most noise (ss_hot), least headroom (ss_cold) and most gain and current (ff_cold). The ranges allow other combinations that no locked corner holds. We call them crossings, and before the corners are closed every block's short benches run once at each of them.

``bench/crossings.toml`` includes ``signoff/listen_pair.toml`` and adds one corner per crossing. It lies outside ``signoff/``, so CI never runs it. ``make crossings`` is the one command that runs everything and prints one table (``build/crossings/summary.txt``):

- the trim, stability, start-up and tone benches of the whole amplifier, through ``signoff sim bench/crossings.toml``, four runs at a time,
- the op bench for M1's current and the supply power,
- the block benches of ``lna_bias`` (``bench/bias_op.sp``) and ``lna_dac`` (``bench/dac_sweep.sp``), each fed the header that signoff wrote for the same crossing.

Every figure below comes from ``make crossings`` on the schematic, with the estimated wire loads of ``lna_core`` and ``lna``, no mismatch sample and seed 1. The core's layout is being drawn. Once the core is extracted, ``make crossings`` is run again and this note takes its figures from that run.

Crossings
---------

Each crossing keeps the passives and the hbt setting of the locked corner it starts from, except what its name changes. iref is that of the nearest locked corner: 47.5 uA at 105 C as at ss_hot, 52.5 uA at -40 C as at ss_cold and ff_cold, and 50 uA at 27 C as at tt.

.. list-table::
   :header-rows: 1

   * - Crossing
     - MOS
     - vdd (V)
     - temp (C)
     - res
     - cap
     - iref (uA)
     - Starts from
   * - xss_cold_rbcs
     - ss
     - 1.08
     - -40
     - bcs
     - wcs
     - 52.5
     - ss_cold
   * - xff_hot_low
     - ff
     - 1.08
     - 105
     - wcs
     - bcs
     - 47.5
     - ff_cold
   * - xff_hot
     - ff
     - 1.32
     - 105
     - wcs
     - bcs
     - 47.5
     - ff_cold
   * - xff_cold_rbcs
     - ff
     - 1.32
     - -40
     - bcs
     - bcs
     - 52.5
     - ff_cold
   * - xtt_rbcs_cbcs
     - tt
     - 1.2
     - 27
     - bcs
     - bcs
     - 50
     - tt
   * - xtt_rwcs_cwcs
     - tt
     - 1.2
     - 27
     - wcs
     - wcs
     - 50
     - tt
   * - xtt_rbcs_cwcs
     - tt
     - 1.2
     - 27
     - bcs
     - wcs
     - 50
     - tt
   * - xtt_rwcs_cbcs
     - tt
     - 1.2
     - 27
     - wcs
     - bcs
     - 50
     - tt

Whole amplifier
---------------

As in every trim run, the code is picked at the tester's condition and held at the crossing. Gain, NF and return loss are the worst from 0.7 to 2.5 GHz at the picked code, and the penalty is taken against the best of the 16 codes. mu is the least from 0.1 to 10 GHz over codes 0 to 15 and en low. Start-up is to 1% after en rises, and the tone is -40 dBm at 1.5 GHz at code 8. M1's current comes from the op bench at code 15 and is compared with 40 times iref. The first line gives each limit, or the design aim where the column has no row.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Code (best)
     - Gain, dB (GHz)
     - NF, dB (GHz)
     - Return loss, dB (GHz)
     - Penalty, dB
     - mu (GHz, case)
     - Start-up, ns (node)
     - Tone gain, dB
     - M1, mA (against 40 iref)
   * - Limit or aim
     - 1 to 14 (aim)
     - at least 14
     - at most 5.0
     - at least 8
     - at most 0.3
     - above 1
     - at most 1000
     - at least 14
     - within 10% (aim)
   * - xss_cold_rbcs
     - 6 (15)
     - 24.34 (2.5)
     - 2.21 (0.7)
     - 10.59 (2.5)
     - 0.041
     - 1.343 (10, en low)
     - 571 (outp)
     - 26.16
     - 1.865 (-11.2%)
   * - xff_hot_low
     - 9 (15)
     - 23.36 (2.5)
     - 3.36 (0.7)
     - 10.32 (2.5)
     - 0.042
     - 1.286 (10, en low)
     - 570 (outp)
     - 24.93
     - 1.849 (-2.7%)
   * - xff_hot
     - 9 (15)
     - 24.83 (2.5)
     - 3.21 (0.7)
     - 10.42 (2.5)
     - 0.038
     - 1.287 (10, en low)
     - 579 (outp)
     - 26.44
     - 2.083 (+9.6%)
   * - xff_cold_rbcs
     - 8 (15)
     - 26.29 (2.5)
     - 2.13 (0.7)
     - 10.03 (2.5)
     - 0.019
     - 1.362 (10, en low)
     - 484 (outp)
     - 27.73
     - 2.241 (+6.7%)
   * - xtt_rbcs_cbcs
     - 8 (15)
     - 24.13 (2.5)
     - 2.83 (0.7)
     - 10.85 (2.5)
     - 0.046
     - 1.359 (10, en low)
     - 458 (outp)
     - 25.50
     - 2.002 (+0.1%)
   * - xtt_rwcs_cwcs
     - 7 (15)
     - 25.23 (2.5)
     - 2.54 (0.7)
     - 10.18 (2.5)
     - 0.039
     - 1.277 (10, en low)
     - 720 (outp)
     - 27.23
     - 1.952 (-2.4%)
   * - xtt_rbcs_cwcs
     - 7 (15)
     - 23.97 (2.5)
     - 2.75 (0.7)
     - 10.67 (2.5)
     - 0.047
     - 1.342 (10, en low)
     - 551 (outp)
     - 25.63
     - 2.002 (+0.1%)
   * - xtt_rwcs_cbcs
     - 9 (15)
     - 25.50 (2.5)
     - 2.61 (0.7)
     - 10.34 (2.5)
     - 0.031
     - 1.290 (10, en low)
     - 598 (outp)
     - 27.13
     - 1.952 (-2.4%)

Every row of the specification holds at every crossing. The crossings come closest to the limits with these figures:

- gain 23.36 dB and NF 3.36 dB at xff_hot_low, at 2.5 and 0.7 GHz,
- return loss 10.03 dB at xff_cold_rbcs (2.5 GHz),
- mu 1.277 at xtt_rwcs_cwcs (10 GHz, en low),
- penalty 0.047 dB at xtt_rbcs_cwcs,
- start-up 720 ns at xtt_rwcs_cwcs (outp).

None of these is worse than the locked corners' worst in the README's table (gain 21.3 dB, NF 3.68 dB, return loss 9.61 dB, penalty 0.10 dB, start-up 749 ns), and mu equals their least (1.28 at ss_cold) to two places. The crossing with the least Rin, xff_cold_rbcs, keeps 10.03 dB of return loss, so ff_cold with res wcs stays the corner that bounds that row.

The trim picks codes 6 to 9, inside the aim of 1 to 14. At every crossing code 15 gives the least NF, and the picked code costs at most 0.047 dB against it.

M1's current misses the 10% aim at xss_cold_rbcs (-11.2%), as at ss_cold (-13%), for the reasons given under R7 in ``doc/design_review.rst``. At the other end xff_hot reads +9.6%, so the crossings widen M1's spread over the corners to -13% and +9.6%.

The supply power at code 15 ranges from 16.75 mW (xff_hot_low) to 25.09 mW (xff_cold_rbcs), and from 19.61 to 20.34 mW at the typical crossings. The power row binds at tt alone, so the figure over 24 mW at xff_cold_rbcs only informs.

Bias and DAC
------------

``bench/bias_op.sp`` reads the replica currents and the saturation margins (Vds less Vdsat) of the PMOS legs and the NMOS reference mirror at the crossing's supply, and the start-up of the bias nodes to 1%. ``bench/dac_sweep.sp`` steps the code with the A2 stage as load and gives gm4 at codes 0 and 15 against code 8, the largest and least step between neighbouring codes, the least margin of a unit source and the largest drop across a unit switch. Its bias diode is fed iref.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Replicas M1, M2, M3 (uA)
     - Margin CG, CS, A1 legs (mV)
     - Margin mirror (mV)
     - Settle (ns)
     - gm4 ratio, codes 0 and 15
     - Step, largest and least (%)
     - DAC source margin (mV)
     - DAC switch drop (mV)
   * - Nominal
     - 2, 8, 2 times iref
     -
     -
     -
     -
     -
     -
     -
   * - xss_cold_rbcs
     - 99.9, 400.2, 100.1
     - 191, 203, 203
     - 169
     - 45.3
     - 0.746, 1.167
     - 4.93, 1.87
     - 147
     - 54.7
   * - xff_hot_low
     - 95.4, 381.8, 95.4
     - 308, 322, 322
     - 184
     - 54.8
     - 0.761, 1.154
     - 4.49, 1.68
     - 268
     - 50.7
   * - xff_hot
     - 98.8, 395.4, 98.9
     - 542, 557, 557
     - 421
     - 54.5
     - 0.766, 1.158
     - 4.32, 1.78
     - 500
     - 64.5
   * - xff_cold_rbcs
     - 109.7, 439.1, 109.8
     - 521, 534, 534
     - 507
     - 45.4
     - 0.747, 1.171
     - 4.84, 1.94
     - 483
     - 63.1
   * - xtt_rbcs_cbcs
     - 100.3, 401.6, 100.4
     - 361, 374, 374
     - 291
     - 46.9
     - 0.747, 1.172
     - 4.81, 1.93
     - 317
     - 60.4
   * - xtt_rwcs_cwcs
     - 100.3, 401.6, 100.4
     - 359, 374, 374
     - 291
     - 52.0
     - 0.751, 1.165
     - 4.74, 1.83
     - 317
     - 60.4
   * - xtt_rbcs_cwcs
     - 100.3, 401.6, 100.4
     - 361, 374, 374
     - 291
     - 46.9
     - 0.747, 1.172
     - 4.81, 1.93
     - 317
     - 60.4
   * - xtt_rwcs_cbcs
     - 100.3, 401.6, 100.4
     - 359, 374, 374
     - 291
     - 52.0
     - 0.751, 1.165
     - 4.74, 1.83
     - 317
     - 60.4

The replicas carry their share of iref to within -4.9% (xss_cold_rbcs, 99.9 uA against 105 uA) and +4.5% (xff_cold_rbcs, 109.7 uA against 105 uA). The least saturation margins are 147 mV for a DAC unit source and 169 mV for the NMOS mirror, both at xss_cold_rbcs. The bias settles within 55 ns. The DAC spans 0.746 to 0.766 of code 8's gm4 at code 0 and 1.154 to 1.172 at code 15, with steps from 1.68% to 4.93%, so the trim range and its resolution hold at every crossing.
