Crossings of the ranges
=======================

The four locked corners pair process, supply, temperature and the passives in the combinations that bound the design: least gain and most noise (ss_hot), least headroom (ss_cold) and most gain and current (ff_cold). The ranges allow other combinations that no locked corner holds. We call them crossings, and before the corners are closed every block's short benches run once at each of them.

``bench/crossings.toml`` includes ``signoff/listen_pair.toml`` and adds one corner per crossing. It lies outside ``signoff/``, so CI never runs it. ``make crossings`` is the one command that runs everything and prints one table (``build/crossings/summary.txt``, written by ``bench/crossings_table.py``):

- the trim (high gain, low gain at every code, bypass), stability (high and low gain), start-up and tone benches of the whole amplifier, through ``signoff sim bench/crossings.toml``, four runs at a time,
- the op bench for M1's current and the supply power in each mode,
- the block benches of ``lna_bias`` (``bench/bias_op.sp``) and ``lna_dac`` (``bench/dac_sweep.sp``), each fed the header that signoff wrote for the same crossing.

The first run's figures, in the sections after the next one, come from ``make crossings`` at commit 18b5247 (its circuit and layout those of d6ae6f9), with ``lna_core`` (its modes included) extracted from its drawn layout in the same run, ``lna_bias`` and ``lna_dac`` on the schematic with the estimated wire loads of ``lna``, the 18 nH choke, no mismatch sample and seed 1. ``make crossings`` builds the layout first.

With the pad in place
---------------------

``make crossings`` at commit b4ba435 ran every bench of the crossings with the input as the chip sees it: the 1 nH bond wire, the 40 fF pad and the kit's ESD pair in front of rfin, LG at its own code (the picked code plus 5), and all three blocks extracted from their drawn layouts, with the wiring between them set from the drawn macro. Return loss and NF are at the package pin. Every row of the specification and every row of the project's own holds at the crossings that were run. The LG step from HG (lg_step_min) and the bypass noise figure (bp_nf) fail their rows at ss, 1.08 V, 105 C with res and cap at bcs (ss_hot with cap at bcs), a crossing that ``bench/crossings.toml`` does not hold; the case is listed in ``signoff/pending``. Both rows follow the MIM corner: the 0.88 pF output shunts set LG's step, and Cbp sets the bypass loss at 0.7 GHz. Only the stretch NF at typical, which binds at tt alone, reads over 3.5 dB at the two hot fast crossings (3.66 dB at xff_hot_low, 3.51 dB at xff_hot). The table is ``build/crossings/summary.txt`` from that run, as ``bench/crossings_table.py`` prints it (the LG heading as the script now prints it):

.. code-block:: text

   AMPLIFIER (gain, NF and return loss are the band's worst at the picked code; mu over codes 0 to 15 and en low)
   crossing       code best  gain dB @ GHz  NF dB @ GHz    RL dB @ GHz    penalty  mu @ GHz, case        startup ns       tone  M1 mA, error    power
   xss_cold_rbcs     6   15   21.36 @ 2.50    2.40 @ 0.70   11.62 @ 2.50    0.040  1.260 @ 10.00 en low      569 outp    24.42   1.898  -9.6%   17.06
   xff_hot_low       8   15   19.98 @ 2.50    3.66 @ 0.70   12.37 @ 2.50    0.047  1.223 @ 10.00 en low      570 outp    22.96   1.874  -1.3%   16.78
   xff_hot           8   15   21.38 @ 2.50    3.51 @ 0.70   12.08 @ 2.50    0.042  1.224 @ 10.00 en low      578 outp    24.40   2.115 +11.3%   23.10
   xff_cold_rbcs     8   15   23.38 @ 2.50    2.35 @ 0.70   10.76 @ 2.50    0.016  1.279 @ 10.00 en low      483 outp    26.01   2.285  +8.8%   25.15
   xtt_rbcs_cbcs     8   15   21.15 @ 2.50    3.08 @ 0.70   12.11 @ 2.50    0.044  1.276 @ 10.00 en low      459 outp    23.76   2.037  +1.8%   20.38
   xtt_rwcs_cwcs     7   15   21.91 @ 2.50    2.77 @ 0.70   11.48 @ 2.50    0.034  1.213 @ 10.00 en low      717 outp    25.22   1.983  -0.9%   19.64
   xtt_rbcs_cwcs     7   15   21.04 @ 2.50    2.98 @ 0.70   11.80 @ 2.50    0.045  1.260 @ 10.00 en low      549 outp    23.92   2.037  +1.8%   20.38
   xtt_rwcs_cbcs     8   15   22.05 @ 2.50    2.88 @ 0.70   11.78 @ 2.50    0.034  1.226 @ 10.00 en low      598 outp    25.09   1.983  -0.9%   19.64

   MODES (LG at its own code: step from HG at the picked code and NF over the band, trim penalty, least mu over the codes; power at code 15)
   crossing         step     to   LG NF   LG RL  penalty   LG mu  BP gain   BP NF   BP RL   LG mW   BP mW
   xss_cold_rbcs    8.60  10.58    4.79   12.45    0.061   1.490   -2.85    7.21   11.03   18.68   0.057
   xff_hot_low      9.15  10.78    7.04   12.38    0.031   1.417   -2.79    9.04    9.42   19.31   0.055
   xff_hot          9.89  11.55    6.97   12.36    0.035   1.413   -2.43    8.44    9.77   26.43   0.068
   xff_cold_rbcs    9.67  11.58    5.10   11.72    0.027   1.502   -2.37    6.77   11.72   27.89   0.069
   xtt_rbcs_cbcs    8.82  10.78    6.11   12.33    0.037   1.499   -2.70    8.16   11.29   22.62   0.060
   xtt_rwcs_cwcs    9.77  11.53    5.59   12.46    0.045   1.412   -2.24    7.08    9.99   22.28   0.060
   xtt_rbcs_cwcs    9.38  11.44    6.02   12.38    0.058   1.496   -2.59    7.75   11.37   22.62   0.060
   xtt_rwcs_cbcs    9.14  10.84    5.68   12.40    0.028   1.415   -2.34    7.42    9.89   22.28   0.060

   BLOCKS (replicas and saturation margins at the crossing's supply; DAC figures are gm4 against code 8)
   crossing       replica uA M1 M2 M3      margin mV cg cs a1 mirror    cg 1.08 V   settle  ratio 0, 15    step % max, min  src margin    switch
   xss_cold_rbcs     99.9   400.2   100.1     191    203    203    169        191     45.3   0.746  1.167     4.93    1.87         147      54.7
   xff_hot_low       95.4   381.8    95.4     308    322    322    184        308     54.8   0.761  1.154     4.49    1.68         268      50.7
   xff_hot           98.8   395.4    98.9     542    557    557    421        308     54.5   0.766  1.158     4.32    1.78         500      64.5
   xff_cold_rbcs    109.7   439.1   109.8     521    534    534    507        288     45.4   0.747  1.171     4.84    1.94         483      63.1
   xtt_rbcs_cbcs    100.3   401.6   100.4     361    374    374    291        245     46.9   0.747  1.172     4.81    1.93         317      60.4
   xtt_rwcs_cwcs    100.3   401.6   100.4     359    374    374    291        243     52.0   0.751  1.165     4.74    1.83         317      60.4
   xtt_rbcs_cwcs    100.3   401.6   100.4     361    374    374    291        245     46.9   0.747  1.172     4.81    1.93         317      60.4
   xtt_rwcs_cbcs    100.3   401.6   100.4     359    374    374    291        243     52.0   0.751  1.165     4.74    1.83         317      60.4

The crossings come closest to the limits here:

- HG return loss 10.76 dB at xff_cold_rbcs (rows return_loss at 8 dB and hg_return_loss_floor at 10 dB), and HG gain 19.98 dB at xff_hot_low (hg_gain_floor at 18 dB).
- HG NF 3.66 dB at xff_hot_low, LG NF 7.04 dB and bypass NF 9.04 dB there (rows at 5, 8 and 10 dB).
- LG step 8.60 dB at xss_cold_rbcs (8 dB), and LG trim penalty 0.061 dB there (0.3 dB).
- Start-up 717 ns at xtt_rwcs_cwcs (1000 ns), and mu 1.213 there.
- M1's current 11.3% over 40 times iref at xff_hot, the aim of R7 that stays on the pending list.

The sections below keep the first run of the crossings, at commit 18b5247, with rfin fed straight from the 50 ohm port.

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
     - 21.36 (2.5)
     - 2.33 (0.7)
     - 9.99 (2.5)
     - 0.040
     - 1.260 (10, en low)
     - 567 (outp)
     - 24.41
     - 1.898 (-9.6%)
   * - xff_hot_low
     - 8 (15)
     - 19.97 (2.5)
     - 3.56 (0.7)
     - 9.88 (2.5)
     - 0.048
     - 1.223 (10, en low)
     - 568 (outp)
     - 22.95
     - 1.875 (-1.3%)
   * - xff_hot
     - 8 (15)
     - 21.37 (2.5)
     - 3.40 (0.7)
     - 9.92 (2.5)
     - 0.043
     - 1.224 (10, en low)
     - 576 (outp)
     - 24.39
     - 2.115 (+11.3%)
   * - xff_cold_rbcs
     - 8 (15)
     - 23.37 (2.5)
     - 2.27 (0.7)
     - 9.51 (2.5)
     - 0.016
     - 1.279 (10, en low)
     - 481 (outp)
     - 26.00
     - 2.285 (+8.8%)
   * - xtt_rbcs_cbcs
     - 8 (15)
     - 21.14 (2.5)
     - 2.99 (0.7)
     - 10.14 (2.5)
     - 0.045
     - 1.276 (10, en low)
     - 457 (outp)
     - 23.75
     - 2.037 (+1.8%)
   * - xtt_rwcs_cwcs
     - 7 (15)
     - 21.90 (2.5)
     - 2.68 (0.7)
     - 9.74 (2.5)
     - 0.034
     - 1.212 (10, en low)
     - 714 (outp)
     - 25.21
     - 1.983 (-0.8%)
   * - xtt_rbcs_cwcs
     - 7 (15)
     - 21.04 (2.5)
     - 2.89 (0.7)
     - 10.03 (2.5)
     - 0.045
     - 1.260 (10, en low)
     - 547 (outp)
     - 23.92
     - 2.037 (+1.8%)
   * - xtt_rwcs_cbcs
     - 8 (15)
     - 22.04 (2.5)
     - 2.78 (0.7)
     - 9.85 (2.5)
     - 0.034
     - 1.225 (10, en low)
     - 596 (outp)
     - 25.08
     - 1.983 (-0.8%)

Every row of the specification holds at every crossing of this run. The start-up bench now finishes at xtt_rbcs_cbcs and xtt_rbcs_cwcs (457 and 547 ns), since every node behind an off switch has a DC path (``doc/failures/output-shunt-floating-node.md``). The crossings come closest to the limits with these figures:

- gain 19.97 dB and NF 3.56 dB at xff_hot_low, the gain at 2.5 GHz and the NF at 0.7 GHz,
- return loss 9.51 dB at xff_cold_rbcs (2.5 GHz),
- mu 1.212 at xtt_rwcs_cwcs (10 GHz, en low),
- penalty 0.048 dB at xff_hot_low,
- start-up 714 ns at xtt_rwcs_cwcs (outp).

The gain at xff_hot_low is 1.73 dB over that of ss_hot on the same extracted core (18.24 dB in ``signoff sim signoff/listen_pair.toml trim`` at the four corners at d6ae6f9), and the project's row hg_gain_floor (18 dB) holds at every crossing. Every other figure stays inside the worst of the locked corners (NF 3.86 dB at ss_hot, return loss 9.26 dB at ff_cold, penalty 0.105 dB at ss_hot, start-up 743 ns at ss_cold), and mu stays at or above their least (1.213 at ss_cold). The tt-only stretch row nf_typical, which ``signoff sim`` also prints at each crossing, reads 3.56 dB at xff_hot_low, and it binds at tt alone.

The trim picks codes 6 to 8, inside the aim of 1 to 14. At every crossing code 15 gives the least NF, and the picked code costs at most 0.048 dB against it.

M1's current ranges from -9.6% (xss_cold_rbcs) to +11.3% (xff_hot) of 40 times iref, so xff_hot misses the 10% aim on the high side, as ss_cold (-11.5% in ``make branches``) misses it on the low side. Both come from the drain voltage of M1 against that of its replica, as given under R7 in ``doc/design_review.rst``.

The supply power at code 15 ranges from 16.78 mW (xff_hot_low) to 25.15 mW (xff_cold_rbcs), and from 19.64 to 20.38 mW at the typical crossings. The power row binds at tt alone, so the figure over 24 mW at xff_cold_rbcs only informs.

Modes
-----

The same runs give the low-gain and bypass figures, since the trim bench measures LG at every code and BP once, and the stability bench covers LG at every code. LG is held at the code picked in high gain. Power is at code 15, from the op bench, in each mode.

.. list-table::
   :header-rows: 1

   * - Crossing
     - LG step, least and most (dB)
     - LG NF (dB)
     - LG return loss (dB)
     - LG trim penalty (dB)
     - LG mu
     - BP gain (dB)
     - BP NF (dB)
     - BP return loss (dB)
     - Power HG, LG, BP (mW)
   * - Limit
     - 8 to 14
     - at most 8
     - at least 8
     - at most 0.3
     - above 1
     - at least -6
     - at most 10
     - at least 8
     - HG and LG at most 24, BP at most 0.2 (tt)
   * - xss_cold_rbcs
     - 9.05, 11.09
     - 4.91
     - 12.26
     - 0.258
     - 1.490
     - -2.85
     - 7.15
     - 9.37
     - 17.06, 18.68, 0.057
   * - xff_hot_low
     - 9.45, 11.17
     - 7.16
     - 12.82
     - 0.217
     - 1.417
     - -2.79
     - 8.96
     - 8.38
     - 16.78, 19.31, 0.055
   * - xff_hot
     - 10.22, 11.96
     - 7.04
     - 12.98
     - 0.202
     - 1.413
     - -2.43
     - 8.36
     - 8.31
     - 23.10, 26.43, 0.068
   * - xff_cold_rbcs
     - 10.05, 12.05
     - 5.11
     - 12.05
     - 0.122
     - 1.502
     - -2.37
     - 6.71
     - 9.27
     - 25.15, 27.89, 0.069
   * - xtt_rbcs_cbcs
     - 9.21, 11.25
     - 6.14
     - 12.83
     - 0.163
     - 1.499
     - -2.70
     - 8.09
     - 9.40
     - 20.38, 22.62, 0.060
   * - xtt_rwcs_cwcs
     - 10.17, 11.99
     - 5.72
     - 12.40
     - 0.235
     - 1.412
     - -2.24
     - 7.01
     - 8.24
     - 19.64, 22.28, 0.060
   * - xtt_rbcs_cwcs
     - 9.81, 11.95
     - 6.18
     - 12.64
     - 0.270
     - 1.496
     - -2.59
     - 7.68
     - 9.27
     - 20.38, 22.62, 0.060
   * - xtt_rwcs_cbcs
     - 9.48, 11.27
     - 5.68
     - 12.58
     - 0.130
     - 1.415
     - -2.34
     - 7.36
     - 8.34
     - 19.64, 22.28, 0.060

Every mode row holds at every crossing of this run, the LG trim penalty too (0.270 dB at most, xtt_rbcs_cwcs), though it misses at ss_hot and over the mismatch samples (``doc/failures/low-gain-trim-penalty.md``). The step stays between 9.05 dB (xss_cold_rbcs) and 12.05 dB (xff_cold_rbcs), and LG's NF reaches 7.16 dB at xff_hot_low. The bypass noise figure reaches 8.96 dB at xff_hot_low, and the bypass return loss comes closest at xtt_rwcs_cwcs (8.24 dB). LG power reaches 27.89 mW at xff_cold_rbcs, which, like HG's 25.15 mW there, only informs.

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

The block benches hold neither the core nor the choke, and their figures are the same as in the first run of ``make crossings`` on the schematic. The replicas carry their share of iref to within -4.9% (xss_cold_rbcs, 99.9 uA against 105 uA) and +4.5% (xff_cold_rbcs, 109.7 uA against 105 uA). The least saturation margins are 147 mV for a DAC unit source and 169 mV for the NMOS mirror, both at xss_cold_rbcs. The bias settles within 55 ns. The DAC spans 0.746 to 0.766 of code 8's gm4 at code 0 and 1.154 to 1.172 at code 15, with steps from 1.68% to 4.93%, so the trim range and its resolution hold at every crossing.
