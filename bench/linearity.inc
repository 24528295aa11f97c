* Body of the linearity decks. The deck sets mode, the two-tone levels (dBm per tone) and the
* first level and step of the single-tone sweep, and includes this file.
.include lna_parts.spice
.param vdd=1.2 iref=50u

* PEAKS, OPEN CIRCUIT, FROM AVAILABLE POWER
.param peak_lower={sqrt(0.4 * pow(10, tone_lower_dbm / 10))} peak_upper={sqrt(0.4 * pow(10, tone_upper_dbm / 10))}
.param level0={sqrt(0.4 * pow(10, (sweep_start_dbm + 0 * sweep_step_db) / 10))}
.param level1={sqrt(0.4 * pow(10, (sweep_start_dbm + 1 * sweep_step_db) / 10))}
.param level2={sqrt(0.4 * pow(10, (sweep_start_dbm + 2 * sweep_step_db) / 10))}
.param level3={sqrt(0.4 * pow(10, (sweep_start_dbm + 3 * sweep_step_db) / 10))}
.param level4={sqrt(0.4 * pow(10, (sweep_start_dbm + 4 * sweep_step_db) / 10))}
.param level5={sqrt(0.4 * pow(10, (sweep_start_dbm + 5 * sweep_step_db) / 10))}
.param level6={sqrt(0.4 * pow(10, (sweep_start_dbm + 6 * sweep_step_db) / 10))}
.param level7={sqrt(0.4 * pow(10, (sweep_start_dbm + 7 * sweep_step_db) / 10))}
.param level8={sqrt(0.4 * pow(10, (sweep_start_dbm + 8 * sweep_step_db) / 10))}
.param level9={sqrt(0.4 * pow(10, (sweep_start_dbm + 9 * sweep_step_db) / 10))}

* SUPPLY AND BIAS
VDD vdd 0 {vdd}
IREF vdd ibias {iref}

* REGISTER: RESET, THEN ONE WRITE OF THE MODE, EN = 1, CODE 8 AT 130 NS
XTESTER clk rst_n we wdata0 wdata1 wdata2 wdata3 wdata4 wdata5 wdata6 0 lna_tester vlogic={vdd} word1={lna_word(mode, 1, 8)}

* PORT
* Two tones at 1.50 and 1.52 GHz from 1450 ns at the lower level, then the upper from 1550 ns,
* each read over its last 50 ns, once the coupling capacitors have settled to the new level.
* From 1650 ns one tone at 1.5 GHz rises by sweep_step_db every 12 ns (18 whole periods), so
* each step falls on a zero crossing. bench/linearity_post.py reads these times.
VTWO two 0 pwl(0 0 1450n 0 1450.1n {peak_lower} 1550n {peak_lower} 1550.1n {peak_upper} 1650n {peak_upper} 1650.1n 0)
VONE one 0 pwl(0 0 1650n 0
+ 1650.1n {level0} 1662n {level0}
+ 1662.1n {level1} 1674n {level1}
+ 1674.1n {level2} 1686n {level2}
+ 1686.1n {level3} 1698n {level3}
+ 1698.1n {level4} 1710n {level4}
+ 1710.1n {level5} 1722n {level5}
+ 1722.1n {level6} 1734n {level6}
+ 1734.1n {level7} 1746n {level7}
+ 1746.1n {level8} 1758n {level8}
+ 1758.1n {level9} 1770n {level9})
BSRC src 0 V = v(two) * (sin(2 * pi * 1.50g * time) + sin(2 * pi * 1.52g * time)) + v(one) * sin(2 * pi * 1.5g * time)
RS src rfin 50
XCHOKE rfin 0 lna_choke
XDUT rfin outp outn ibias vdd 0 clk rst_n we wdata0 wdata1 wdata2 wdata3 wdata4 wdata5 wdata6 lna_top vlogic={vdd}
XMIX outp outn 0 mixer_load

* Start-up runs on coarse steps and the tones on 2 ps steps, as in the tone deck. Steps of 4 ps
* read the high-gain IIP3 0.4 dB high.
.control
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(src)
set nostepsizelimit
stop when time > 1448n
tran 2p 1770n 1440n
unset nostepsizelimit
delete all
resume
let vd = v(outp) - v(outn)
wrdata linearity.txt vd v(src)
.endc
