* listen-pair settle: writes of HG, LG, HG, BP and HG at code 8 through lna_top's register, with no tone
.include lna_parts.spice
.param vdd=1.2 iref=50u

* SUPPLY AND BIAS
VDD vdd 0 {vdd}
IREF vdd ibias {iref}

* REGISTER: RESET, THEN FIVE WRITES 1.5 US APART FROM 130 NS
XTESTER clk rst_n we wdata0 wdata1 wdata2 wdata3 wdata4 wdata5 wdata6 0 lna_tester vlogic={vdd}
+ word1={lna_word(0, 1, 8)} word2={lna_word(1, 1, 8)} word3={lna_word(0, 1, 8)}
+ word4={lna_word(2, 1, 8)} word5={lna_word(0, 1, 8)} spacing=1.5u

* PORT, IDLE
VS src 0 0
RS src ext 50
XPAD ext rfin vdd 0 lna_pad
XCHOKE rfin 0 lna_choke
XDUT rfin outp outn ibias vdd 0 clk rst_n we wdata0 wdata1 wdata2 wdata3 wdata4 wdata5 wdata6 lna_top vlogic={vdd}
XMIX outp outn 0 mixer_load

* Steps of at most 1 ns, as in the start-up deck
* Steps of up to 5 ns: against 1 ns steps every settling time at ss_cold moves by under 0.3 ns, in
* well under half the time.
.control
set wr_singlescale
set wr_vecnames
save v(xdut.xlna.xcore.d1) v(xdut.xlna.xcore.d2) v(xdut.xlna.xcore.g2) v(xdut.xlna.xcore.g3) v(xdut.xlna.xcore.g4) v(outp) v(outn) v(xdut.xlna.xcore.bpc) v(xdut.xlna.xcore.bpcn) v(xdut.xlna.vbcg) v(xdut.xlna.vbcs) v(xdut.xlna.vba1) v(xdut.xlna.vba2)
tran 1n 7630n 0 5n
wrdata settle.txt v(xdut.xlna.xcore.d1) v(xdut.xlna.xcore.d2) v(xdut.xlna.xcore.g2) v(xdut.xlna.xcore.g3) v(xdut.xlna.xcore.g4) v(outp) v(outn) v(xdut.xlna.xcore.bpc) v(xdut.xlna.xcore.bpcn) v(xdut.xlna.vbcg) v(xdut.xlna.vbcs) v(xdut.xlna.vba1) v(xdut.xlna.vba2)
.endc
.end
