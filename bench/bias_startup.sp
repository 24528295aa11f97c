* lna_bias start-up: supply and reference ramp, en rising at 2 us, every output loaded as in the core
.param vdd=1.2 iref=50u

* SUPPLY AND REFERENCE RAMP IN 1 US
VDD vdd 0 pwl(0 0 1u {vdd})
Vblock vdd vdd_block 0
IREF vdd ibias pwl(0 0 1u {iref})
VEN en 0 pwl(0 0 2u 0 2.001u {vdd})

XDUT ibias en vbcg vbcs vba1 vbdac vdd_block 0 lna_bias

* COMMON-GATE LOAD
* M1 with R1 from vdd, its source to ground through the choke's DC resistance (18 nH at 0.343 ohm/nH)
XCG1 vbcg 0 cap_cmim w=25.6u l=25.6u
XCG2 vbcg 0 cap_cmim w=25.6u l=25.6u
XR1 vdd r1 0 rppd w=4u l=4.4u b=0
Vm1 r1 d1 0
XM1 d1 vbcg rfin 0 sg13_lv_nmos w=80u l=0.13u ng=20
Rchoke rfin 0 6.17

* COMMON-SOURCE LOAD
* M2 behind Rbg with R2 from vdd, and g2's own capacitors: Cdc from rfin, Cf and Rf from d2
XCS1 vbcs 0 cap_cmim w=25.6u l=25.6u
XCS2 vbcs 0 cap_cmim w=25.6u l=25.6u
XRBG vbcs g2 0 rppd w=0.5u l=11.5u b=0
XCDC1 rfin g2 cap_cmim w=25.6u l=25.6u
XCDC2 rfin g2 cap_cmim w=25.6u l=25.6u
XCDC3 rfin g2 cap_cmim w=25.6u l=25.6u
XCDC4 rfin g2 cap_cmim w=25.6u l=25.6u
XCDC5 rfin g2 cap_cmim w=25.6u l=25.6u
XCDC6 rfin g2 cap_cmim w=25.6u l=25.6u
XR2 vdd r2 0 rppd w=12u l=3.1u b=0
Vm2 r2 d2 0
XM2 d2 g2 0 0 sg13_lv_nmos w=320u l=0.13u ng=80
XCF1 d2 fb cap_cmim w=22.1u l=22.1u
XCF2 d2 fb cap_cmim w=22.1u l=22.1u
XRF fb g2 0 rppd w=1u l=11.4u b=0

* A1 LOAD
* M3 behind Rb1 with R3 from vdd, its gate coupled from d1
XRB1 vba1 g3 0 rppd w=0.5u l=19u b=0
XCC1A d1 g3 cap_cmim w=25.6u l=25.6u
XCC1B d1 g3 cap_cmim w=25.6u l=25.6u
XCC1C d1 g3 cap_cmim w=25.6u l=25.6u
XR3 vdd r3 0 rppd w=6u l=3.8u b=0
Vm3 r3 outn 0
XM3 outn g3 0 0 sg13_lv_nmos w=80u l=0.13u ng=20

* DAC LOAD
* The 19 unit sources that code 8 turns on, into the DAC's M4 replica and its decap
XS1 sd vbdac vdd vdd sg13_lv_pmos w=2u l=1u ng=1
XS2 sd vbdac vdd vdd sg13_lv_pmos w=2u l=1u ng=1
XS3 sd vbdac vdd vdd sg13_lv_pmos w=2u l=1u ng=1
XS4 sd vbdac vdd vdd sg13_lv_pmos w=2u l=1u ng=1
XS5 sd vbdac vdd vdd sg13_lv_pmos w=2u l=1u ng=1
XS6 sd vbdac vdd vdd sg13_lv_pmos w=2u l=1u ng=1
XS7 sd vbdac vdd vdd sg13_lv_pmos w=2u l=1u ng=1
XS8 sd vbdac vdd vdd sg13_lv_pmos w=2u l=1u ng=1
XS9 sd vbdac vdd vdd sg13_lv_pmos w=2u l=1u ng=1
XS10 sd vbdac vdd vdd sg13_lv_pmos w=2u l=1u ng=1
XS11 sd vbdac vdd vdd sg13_lv_pmos w=2u l=1u ng=1
XS12 sd vbdac vdd vdd sg13_lv_pmos w=2u l=1u ng=1
XS13 sd vbdac vdd vdd sg13_lv_pmos w=2u l=1u ng=1
XS14 sd vbdac vdd vdd sg13_lv_pmos w=2u l=1u ng=1
XS15 sd vbdac vdd vdd sg13_lv_pmos w=2u l=1u ng=1
XS16 sd vbdac vdd vdd sg13_lv_pmos w=2u l=1u ng=1
XS17 sd vbdac vdd vdd sg13_lv_pmos w=2u l=1u ng=1
XS18 sd vbdac vdd vdd sg13_lv_pmos w=2u l=1u ng=1
XS19 sd vbdac vdd vdd sg13_lv_pmos w=2u l=1u ng=1
Vdac sd vba2 0
XMrep vba2 vba2 0 0 sg13_lv_nmos w=4u l=0.13u ng=1
XCdec vba2 0 cap_cmim w=26u l=26u

.control
save vbcg vbcs vba1 vbdac vblock#branch vm1#branch vm2#branch vm3#branch vdac#branch
tran 2n 5u

* SETTLING TO 1% AFTER EN RISES
let t_en = 2u
let settle_worst = 0
foreach node vbcg vbcs vba1 vbdac
  let final = v($node)[length(time)-1]
  let outside = abs(v($node)-final) gt 0.01*abs(final)
  let settle = (vecmax(time*outside)-t_en)*1e9
  let settle_worst = max(settle_worst, settle)
  echo "settle_{$node}_ns = $&settle"
  echo "{$node}_v = $&final"
end
echo "settle_ns = $&settle_worst"

* CURRENTS AT THE END
let last = length(time)-1
let i_m1 = i(vm1)[last]*1e3
let i_m2 = i(vm2)[last]*1e3
let i_m3 = i(vm3)[last]*1e3
let i_dac = i(vdac)[last]*1e6
let i_block = i(vblock)[last]*1e6
echo "i_m1_ma = $&i_m1"
echo "i_m2_ma = $&i_m2"
echo "i_m3_ma = $&i_m3"
echo "i_dac_ua = $&i_dac"
echo "i_block_ua = $&i_block"
.endc
.end
