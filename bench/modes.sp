* listen-pair modes: a tone through writes of HG, LG, HG, BP and HG, 1.5 us apart, through lna_top's register
.include lna_parts.spice
.param vdd=1.2 iref=50u

* SUPPLY AND BIAS
VDD vdd 0 {vdd}
IREF vdd ibias {iref}

* REGISTER: RESET, THEN FIVE WRITES AT CODE 8 FROM 130 NS
XTESTER clk rst_n we wdata0 wdata1 wdata2 wdata3 wdata4 wdata5 wdata6 0 lna_tester vlogic={vdd}
+ word1={lna_word(0, 1, 8)} word2={lna_word(1, 1, 8)} word3={lna_word(0, 1, 8)} word4={lna_word(2, 1, 8)}
+ word5={lna_word(0, 1, 8)} spacing=1.5u

* PORT, -40 DBM AT 1 GHZ THROUGHOUT
VS src 0 dc 0 sin(0 6.325m 1g)
RS src rfin 50
XCHOKE rfin 0 lna_choke
XDUT rfin outp outn ibias vdd 0 clk rst_n we wdata0 wdata1 wdata2 wdata3 wdata4 wdata5 wdata6 lna_top vlogic={vdd}
XMIX outp outn 0 mixer_load

* Steps of 40 ps, 25 a period of the tone. Numerical error then biases the amplitude alike
* in every period, and the settling times are relative.
.control
set wr_singlescale
set wr_vecnames
save v(outp) v(outn)
tran 40p 7630n 0 40p
let vd = v(outp) - v(outn)
wrdata modes.txt vd
.endc
.end
