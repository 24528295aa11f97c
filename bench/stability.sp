* listen-pair stability: mu from 0.1 to 10 GHz at each code in high and low gain, and with en low
.include lna_parts.spice
.param vdd=1.2 iref=50u
.param c0=0 c1=0 c2=0 c3=0 on=1 low=0 port1=1 port2=0

VDD vdd 0 {vdd}
IREF vdd ibias {iref}
VEN en 0 {on*vdd}
VC0 code0 0 {c0*vdd}
VC1 code1 0 {c1*vdd}
VC2 code2 0 {c2*vdd}
VC3 code3 0 {c3*vdd}
VLG lg_n 0 {(1-low)*vdd}
VBP bp 0 0
VLGH lg 0 {low*vdd}

* TWO PORTS, OPEN, DRIVEN BY UNIT AC CURRENTS
* Port 1 is the package pin ext, through the bond wire, pad and ESD pair to rfin and its choke.
* Port 2 is outp less outn with the mixer in place.
XPAD ext rfin vdd 0 lna_pad
XCHOKE rfin 0 lna_choke
XDUT rfin outp outn ibias en code0 code1 code2 code3 lg_n lg bp vdd 0 lna
XMIX outp outn 0 mixer_load
I1 0 ext dc 0 ac {port1}
I2 outn outp dc 0 ac {port2}

* Cases 0 to 15 are the codes in high gain, 16 is en low, 17 to 32 the codes in low gain.
* Bypass has no case: with the amplifier off its path is passive.
.control
set wr_singlescale
set wr_vecnames
let case = 0
while case < 33
  let code = case - 17*floor(case/17)
  let b0 = code - 2*floor(code/2)
  let b1 = floor(code/2) - 2*floor(code/4)
  let b2 = floor(code/4) - 2*floor(code/8)
  let b3 = floor(code/8) - 2*floor(code/16)
  let enable = 1 - floor(code/16)
  let lowgain = floor(case/17)
  alterparam c0 = $&b0
  alterparam c1 = $&b1
  alterparam c2 = $&b2
  alterparam c3 = $&b3
  alterparam on = $&enable
  alterparam low = $&lowgain
  set label = $&case

  alterparam port1 = 1
  alterparam port2 = 0
  reset
  ac dec 20 0.1g 10g
  let vd = v(outp) - v(outn)
  wrdata stab_{$label}_1.txt v(ext) vd v(outp) v(outn)

  alterparam port1 = 0
  alterparam port2 = 1
  reset
  ac dec 20 0.1g 10g
  let vd = v(outp) - v(outn)
  wrdata stab_{$label}_2.txt v(ext) vd
  let case = case + 1
end
.endc
.end
