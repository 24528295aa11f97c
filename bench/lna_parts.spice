* The amplifier's blocks and its bench-side parts, for the decks in this folder
.include ../netlist/lna.spice
.include ../netlist/lna_core.spice
.include ../netlist/lna_bias.spice
.include ../netlist/lna_dac.spice
.include ../netlist/lna_top.spice
.include lna_choke.spice
.include lna_pad.spice
.include mixer_load.spice

* TESTER SIDE OF LNA_TOP'S REGISTER
* A 10 MHz clock rises at 30 ns and every 100 ns after. Reset is held over the first rising edge,
* because Icarus sees no edge on an input that starts low. Up to five writes of {mode, en, code}
* follow, the first on the edge at 130 ns and the others a spacing apart (a whole number of clock
* periods), each with 30 ns of setup and hold. A word of -1 is no write. Every line comes through
* 50 ohm with 200 ps edges.
.func lna_bit(word, k) {word < 0 ? 0 : floor(word / pow(2, k)) - 2 * floor(word / pow(2, k + 1))}
.func lna_word(mode, en, code) {32 * mode + 16 * en + code}
.subckt lna_tester clk rst_n we wdata0 wdata1 wdata2 wdata3 wdata4 wdata5 wdata6 vss
+ params: vlogic=1.2 word1=-1 word2=-1 word3=-1 word4=-1 word5=-1 spacing=1.5u
.param t1=130n t2={130n+spacing} t3={130n+2*spacing} t4={130n+3*spacing} t5={130n+4*spacing}
VCLK clk_source vss pulse(0 {vlogic} 30n 200p 200p 49.8n 100n)
VRST rst_n_source vss pwl(0 0 60n 0 60.2n {vlogic})
VWE we_source vss pwl(0 0
+ {t1-30n} 0 {t1-29.8n} {(word1 < 0 ? 0 : vlogic)} {t1+30n} {(word1 < 0 ? 0 : vlogic)} {t1+30.2n} 0
+ {t2-30n} 0 {t2-29.8n} {(word2 < 0 ? 0 : vlogic)} {t2+30n} {(word2 < 0 ? 0 : vlogic)} {t2+30.2n} 0
+ {t3-30n} 0 {t3-29.8n} {(word3 < 0 ? 0 : vlogic)} {t3+30n} {(word3 < 0 ? 0 : vlogic)} {t3+30.2n} 0
+ {t4-30n} 0 {t4-29.8n} {(word4 < 0 ? 0 : vlogic)} {t4+30n} {(word4 < 0 ? 0 : vlogic)} {t4+30.2n} 0
+ {t5-30n} 0 {t5-29.8n} {(word5 < 0 ? 0 : vlogic)} {t5+30n} {(word5 < 0 ? 0 : vlogic)} {t5+30.2n} 0)
VW0 wdata0_source vss pwl(0 0
+ {t1-30n} 0 {t1-29.8n} {lna_bit(word1, 0)*vlogic} {t1+30n} {lna_bit(word1, 0)*vlogic} {t1+30.2n} 0
+ {t2-30n} 0 {t2-29.8n} {lna_bit(word2, 0)*vlogic} {t2+30n} {lna_bit(word2, 0)*vlogic} {t2+30.2n} 0
+ {t3-30n} 0 {t3-29.8n} {lna_bit(word3, 0)*vlogic} {t3+30n} {lna_bit(word3, 0)*vlogic} {t3+30.2n} 0
+ {t4-30n} 0 {t4-29.8n} {lna_bit(word4, 0)*vlogic} {t4+30n} {lna_bit(word4, 0)*vlogic} {t4+30.2n} 0
+ {t5-30n} 0 {t5-29.8n} {lna_bit(word5, 0)*vlogic} {t5+30n} {lna_bit(word5, 0)*vlogic} {t5+30.2n} 0)
VW1 wdata1_source vss pwl(0 0
+ {t1-30n} 0 {t1-29.8n} {lna_bit(word1, 1)*vlogic} {t1+30n} {lna_bit(word1, 1)*vlogic} {t1+30.2n} 0
+ {t2-30n} 0 {t2-29.8n} {lna_bit(word2, 1)*vlogic} {t2+30n} {lna_bit(word2, 1)*vlogic} {t2+30.2n} 0
+ {t3-30n} 0 {t3-29.8n} {lna_bit(word3, 1)*vlogic} {t3+30n} {lna_bit(word3, 1)*vlogic} {t3+30.2n} 0
+ {t4-30n} 0 {t4-29.8n} {lna_bit(word4, 1)*vlogic} {t4+30n} {lna_bit(word4, 1)*vlogic} {t4+30.2n} 0
+ {t5-30n} 0 {t5-29.8n} {lna_bit(word5, 1)*vlogic} {t5+30n} {lna_bit(word5, 1)*vlogic} {t5+30.2n} 0)
VW2 wdata2_source vss pwl(0 0
+ {t1-30n} 0 {t1-29.8n} {lna_bit(word1, 2)*vlogic} {t1+30n} {lna_bit(word1, 2)*vlogic} {t1+30.2n} 0
+ {t2-30n} 0 {t2-29.8n} {lna_bit(word2, 2)*vlogic} {t2+30n} {lna_bit(word2, 2)*vlogic} {t2+30.2n} 0
+ {t3-30n} 0 {t3-29.8n} {lna_bit(word3, 2)*vlogic} {t3+30n} {lna_bit(word3, 2)*vlogic} {t3+30.2n} 0
+ {t4-30n} 0 {t4-29.8n} {lna_bit(word4, 2)*vlogic} {t4+30n} {lna_bit(word4, 2)*vlogic} {t4+30.2n} 0
+ {t5-30n} 0 {t5-29.8n} {lna_bit(word5, 2)*vlogic} {t5+30n} {lna_bit(word5, 2)*vlogic} {t5+30.2n} 0)
VW3 wdata3_source vss pwl(0 0
+ {t1-30n} 0 {t1-29.8n} {lna_bit(word1, 3)*vlogic} {t1+30n} {lna_bit(word1, 3)*vlogic} {t1+30.2n} 0
+ {t2-30n} 0 {t2-29.8n} {lna_bit(word2, 3)*vlogic} {t2+30n} {lna_bit(word2, 3)*vlogic} {t2+30.2n} 0
+ {t3-30n} 0 {t3-29.8n} {lna_bit(word3, 3)*vlogic} {t3+30n} {lna_bit(word3, 3)*vlogic} {t3+30.2n} 0
+ {t4-30n} 0 {t4-29.8n} {lna_bit(word4, 3)*vlogic} {t4+30n} {lna_bit(word4, 3)*vlogic} {t4+30.2n} 0
+ {t5-30n} 0 {t5-29.8n} {lna_bit(word5, 3)*vlogic} {t5+30n} {lna_bit(word5, 3)*vlogic} {t5+30.2n} 0)
VW4 wdata4_source vss pwl(0 0
+ {t1-30n} 0 {t1-29.8n} {lna_bit(word1, 4)*vlogic} {t1+30n} {lna_bit(word1, 4)*vlogic} {t1+30.2n} 0
+ {t2-30n} 0 {t2-29.8n} {lna_bit(word2, 4)*vlogic} {t2+30n} {lna_bit(word2, 4)*vlogic} {t2+30.2n} 0
+ {t3-30n} 0 {t3-29.8n} {lna_bit(word3, 4)*vlogic} {t3+30n} {lna_bit(word3, 4)*vlogic} {t3+30.2n} 0
+ {t4-30n} 0 {t4-29.8n} {lna_bit(word4, 4)*vlogic} {t4+30n} {lna_bit(word4, 4)*vlogic} {t4+30.2n} 0
+ {t5-30n} 0 {t5-29.8n} {lna_bit(word5, 4)*vlogic} {t5+30n} {lna_bit(word5, 4)*vlogic} {t5+30.2n} 0)
VW5 wdata5_source vss pwl(0 0
+ {t1-30n} 0 {t1-29.8n} {lna_bit(word1, 5)*vlogic} {t1+30n} {lna_bit(word1, 5)*vlogic} {t1+30.2n} 0
+ {t2-30n} 0 {t2-29.8n} {lna_bit(word2, 5)*vlogic} {t2+30n} {lna_bit(word2, 5)*vlogic} {t2+30.2n} 0
+ {t3-30n} 0 {t3-29.8n} {lna_bit(word3, 5)*vlogic} {t3+30n} {lna_bit(word3, 5)*vlogic} {t3+30.2n} 0
+ {t4-30n} 0 {t4-29.8n} {lna_bit(word4, 5)*vlogic} {t4+30n} {lna_bit(word4, 5)*vlogic} {t4+30.2n} 0
+ {t5-30n} 0 {t5-29.8n} {lna_bit(word5, 5)*vlogic} {t5+30n} {lna_bit(word5, 5)*vlogic} {t5+30.2n} 0)
VW6 wdata6_source vss pwl(0 0
+ {t1-30n} 0 {t1-29.8n} {lna_bit(word1, 6)*vlogic} {t1+30n} {lna_bit(word1, 6)*vlogic} {t1+30.2n} 0
+ {t2-30n} 0 {t2-29.8n} {lna_bit(word2, 6)*vlogic} {t2+30n} {lna_bit(word2, 6)*vlogic} {t2+30.2n} 0
+ {t3-30n} 0 {t3-29.8n} {lna_bit(word3, 6)*vlogic} {t3+30n} {lna_bit(word3, 6)*vlogic} {t3+30.2n} 0
+ {t4-30n} 0 {t4-29.8n} {lna_bit(word4, 6)*vlogic} {t4+30n} {lna_bit(word4, 6)*vlogic} {t4+30.2n} 0
+ {t5-30n} 0 {t5-29.8n} {lna_bit(word5, 6)*vlogic} {t5+30n} {lna_bit(word5, 6)*vlogic} {t5+30.2n} 0)
RCLK clk_source clk 50
RRST rst_n_source rst_n 50
RWE we_source we 50
RW0 wdata0_source wdata0 50
RW1 wdata1_source wdata1 50
RW2 wdata2_source wdata2 50
RW3 wdata3_source wdata3 50
RW4 wdata4_source wdata4 50
RW5 wdata5_source wdata5 50
RW6 wdata6_source wdata6 50
.ends lna_tester
