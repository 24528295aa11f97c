* listen-pair startup: supply and reference ramp, then en rises at 2 us
.include lna_parts.spice
.param vdd=1.2 iref=50u

* SUPPLY AND REFERENCE RAMP IN 1 US, CODE 8
VDD vdd 0 pwl(0 0 1u {vdd})
IREF vdd ibias pwl(0 0 1u {iref})
VEN en 0 pwl(0 0 2u 0 2.0001u {vdd})
VC0 code0 0 0
VC1 code1 0 0
VC2 code2 0 0
VC3 code3 0 pwl(0 0 1u {vdd})
VLG lg_n 0 pwl(0 0 1u {vdd})
VBP bp 0 0
VLGH lg 0 0

VS src 0 0
RS src ext 50
XPAD ext rfin vdd 0 lna_pad
XCHOKE rfin 0 lna_choke
XDUT rfin outp outn ibias en code0 code1 code2 code3 lg_n lg bp vdd 0 lna
XMIX outp outn 0 mixer_load

* Steps of up to 5 ns: against 1 ns steps the start-up at ss_cold moves by 0.5 ns, in a fifth of
* the time.
.control
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(xdut.vbcg) v(xdut.vbcs) v(xdut.vba1) v(xdut.vba2) v(xdut.xcore.g2) v(xdut.xcore.g3) v(xdut.xcore.g4)
tran 1n 6u 0 5n
wrdata startup.txt v(outp) v(outn) v(xdut.vbcg) v(xdut.vbcs) v(xdut.vba1) v(xdut.vba2) v(xdut.xcore.g2) v(xdut.xcore.g3) v(xdut.xcore.g4)
.endc
.end
