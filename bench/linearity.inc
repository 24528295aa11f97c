* Body of the linearity decks. The deck sets mode, the two-tone levels (dBm per tone), the
* reference level of the single-tone sweep, and the first level, step and count of the levels
* near compression (sweep_levels, 1 to 12), and includes this file.
.include lna_parts.spice
.param vdd=1.2 iref=50u

* PEAKS, OPEN CIRCUIT, FROM AVAILABLE POWER
.func peak(dbm) {sqrt(0.4 * pow(10, dbm / 10))}
.param peak_lower={peak(tone_lower_dbm)} peak_upper={peak(tone_upper_dbm)} reference={peak(sweep_reference_dbm)}
.param near1={peak(sweep_first_dbm + 0 * sweep_step_db) * (1 <= sweep_levels)}
.param near2={peak(sweep_first_dbm + 1 * sweep_step_db) * (2 <= sweep_levels)}
.param near3={peak(sweep_first_dbm + 2 * sweep_step_db) * (3 <= sweep_levels)}
.param near4={peak(sweep_first_dbm + 3 * sweep_step_db) * (4 <= sweep_levels)}
.param near5={peak(sweep_first_dbm + 4 * sweep_step_db) * (5 <= sweep_levels)}
.param near6={peak(sweep_first_dbm + 5 * sweep_step_db) * (6 <= sweep_levels)}
.param near7={peak(sweep_first_dbm + 6 * sweep_step_db) * (7 <= sweep_levels)}
.param near8={peak(sweep_first_dbm + 7 * sweep_step_db) * (8 <= sweep_levels)}
.param near9={peak(sweep_first_dbm + 8 * sweep_step_db) * (9 <= sweep_levels)}
.param near10={peak(sweep_first_dbm + 9 * sweep_step_db) * (10 <= sweep_levels)}
.param near11={peak(sweep_first_dbm + 10 * sweep_step_db) * (11 <= sweep_levels)}
.param near12={peak(sweep_first_dbm + 11 * sweep_step_db) * (12 <= sweep_levels)}
.param stop_time={1582n + 6n * sweep_levels}
.csparam stop_time={stop_time}

* SUPPLY AND BIAS
VDD vdd 0 {vdd}
IREF vdd ibias {iref}

* REGISTER: RESET, THEN ONE WRITE OF THE MODE, EN = 1, CODE 8 AT 130 NS
XTESTER clk rst_n we wdata0 wdata1 wdata2 wdata3 wdata4 wdata5 wdata6 0 lna_tester vlogic={vdd} word1={lna_word(mode, 1, 8)}

* PORT
* Two tones at 1.50 and 1.55 GHz from 1480 ns at the lower level, then the upper from 1530 ns.
* A level change leaves a decaying drift on the tones, which leaks into the third-order bins
* with a phase that turns once a spacing period (20 ns). Each level is therefore read over two
* windows of one spacing period, 10 ns apart, from 10 ns after the change, and the post script
* takes their mean: in LG that reads within 0.02 dB of the settled value, where one window
* 20 ns after the change was 0.05 dB off. The windows lie between edges of the tester's clock,
* since an edge inside one moved the small products of BP by up to 0.16 dB.
* From 1570 ns one tone at 1.5 GHz holds the reference level for 12 ns, then steps through the
* levels near compression every 6 ns (9 whole periods), each read over its last 4 ns. Every
* step falls on a zero crossing of the tones. bench/linearity_post.py reads these times.
* LG's gain recovers for about 100 ns after each step, as its bias moves under the tone, so
* this sweep reads LG's compression about 2.7 dB under one that dwells 100 ns a level, and
* HG's 0.3 dB under.
VTWO two 0 pwl(0 0 1480n 0 1480.1n {peak_lower} 1530n {peak_lower} 1530.1n {peak_upper} 1570n {peak_upper} 1570.1n 0)
VONE one 0 pwl(0 0 1570n 0
+ 1570.1n {reference} 1582n {reference}
+ 1582.1n {near1} 1588n {near1}
+ 1588.1n {near2} 1594n {near2}
+ 1594.1n {near3} 1600n {near3}
+ 1600.1n {near4} 1606n {near4}
+ 1606.1n {near5} 1612n {near5}
+ 1612.1n {near6} 1618n {near6}
+ 1618.1n {near7} 1624n {near7}
+ 1624.1n {near8} 1630n {near8}
+ 1630.1n {near9} 1636n {near9}
+ 1636.1n {near10} 1642n {near10}
+ 1642.1n {near11} 1648n {near11}
+ 1648.1n {near12} 1654n {near12})
BSRC src 0 V = v(two) * (sin(2 * pi * 1.50g * time) + sin(2 * pi * 1.55g * time)) + v(one) * sin(2 * pi * 1.5g * time)
RS src ext 50
XPAD ext rfin vdd 0 lna_pad
XCHOKE rfin 0 lna_choke
XDUT rfin outp outn ibias vdd 0 clk rst_n we wdata0 wdata1 wdata2 wdata3 wdata4 wdata5 wdata6 lna_top vlogic={vdd}
XMIX outp outn 0 mixer_load

* Start-up runs on coarse steps and the tones on 8 ps steps (83 a period at 1.5 GHz). With the
* record integrated exactly in the post script, 8 ps reads every IIP3 and compression within
* 0.02 dB of 2 ps in the HG, LG and BP decks.
.control
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(src)
set nostepsizelimit
stop when time > 1478n
tran 8p $&stop_time 1470n
unset nostepsizelimit
delete all
resume
let vd = v(outp) - v(outn)
wrdata linearity.txt vd v(src)
.endc
