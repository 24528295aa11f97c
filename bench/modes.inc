* Body of the mode-change decks. The deck sets other_mode and includes this file. The register
* is reset, then written HG, other_mode, HG at code 8, 1 us apart from 130 ns, under a tone.
.include lna_parts.spice
.param vdd=1.2 iref=50u

* SUPPLY AND BIAS
VDD vdd 0 {vdd}
IREF vdd ibias {iref}

* REGISTER
XTESTER clk rst_n we wdata0 wdata1 wdata2 wdata3 wdata4 wdata5 wdata6 0 lna_tester vlogic={vdd}
+ word1={lna_word(0, 1, 8)} word2={lna_word(other_mode, 1, 8)} word3={lna_word(0, 1, 8)} spacing=1u

* PORT, -40 DBM AT 0.7 GHZ THROUGHOUT
VS src 0 dc 0 sin(0 6.325m 0.7g)
RS src ext 50
XPAD ext rfin vdd 0 lna_pad
XCHOKE rfin 0 lna_choke
XDUT rfin outp outn ibias vdd 0 clk rst_n we wdata0 wdata1 wdata2 wdata3 wdata4 wdata5 wdata6 lna_top vlogic={vdd}
XMIX outp outn 0 mixer_load

* Steps of 71 ps, 20 a period of the tone at the band's low edge. Numerical error then biases
* the amplitude alike in every period, and the settling times are relative. A start-up on coarse
* steps, as in the tone deck, did not finish in 25 minutes here, so every step is fine.
.control
set wr_singlescale
set wr_vecnames
save v(outp) v(outn)
tran 71p 3130n 0 71p
let vd = v(outp) - v(outn)
wrdata modes.txt vd
.endc
