.subckt lna_core rfin outp outn vbcg vbcs vba1 vba2 vdd vss

* COMMON-GATE PATH
* M1 and M2 share one unit finger (4u x 0.13u) at 100 uA a finger, so gm1/gm2 tracks 1 : 4
XM1 d1 vbcg rfin vss sg13_lv_nmos w=80u l=0.13u ng=20  ; 2 mA, gm1 + gmb1 near 22 mS, gm1' |Z| near 1 at 1 GHz
XR1 vdd d1 vss rppd w=4u l=4.4u b=0                    ; about 300 ohm, d1 near 0.6 V
XCG vbcg vss cap_cmim w=36u l=36u                      ; 2 pF gate decap, holds M1's gate at RF

* COMMON-SOURCE PATH
XCDC rfin g2 cap_cmim w=63u l=63u                      ; 6 pF, corner near 55 MHz against Zin,cs, settles 1 us with Rbg
XM2 d2 g2 vss vss sg13_lv_nmos w=320u l=0.13u ng=80    ; 8 mA, gm2 near 78 mS
XR2 vdd d2 vss rppd w=12u l=3.1u b=0                   ; about 70 ohm at 8 mA, d2 near 0.64 V
XRBG vbcs g2 vss rppd w=0.5u l=11.5u b=0               ; 6 kohm, Rs/Rbg under 0.01 of F - 1, g2 settles in 1 us
XCS vbcs vss cap_cmim w=36u l=36u                      ; 2 pF decap on the replica's gate voltage
XCF d2 fb cap_cmim w=32u l=32u                         ; 1.5 pF, blocks DC so Rf sets only the AC feedback; small, its Miller step slows g2
XRF fb g2 vss rppd w=1u l=11.4u b=0                    ; 3 kohm, Zin,cs near 480 ohm, Rin near 42 ohm

* AMPLITUDE-ADJUSTING AMPLIFIERS
XCC1 d1 g3 cap_cmim w=45u l=45u                        ; 3 pF coupling, under 1 dB loss against M3's gate
XRB1 vba1 g3 vss rppd w=0.5u l=19u b=0                 ; 10 kohm bias feed
XM3 outn g3 vss vss sg13_lv_nmos w=80u l=0.13u ng=20   ; A1, 2 mA, 20 times a one-finger replica, balances A2 near code 8
XR3 vdd outn vss rppd w=6u l=3.8u b=0                  ; about 170 ohm, outn near 0.73 V
XCC2 d2 g4 cap_cmim w=45u l=45u                        ; 3 pF coupling
XRB2 vba2 g4 vss rppd w=0.5u l=19u b=0                 ; 10 kohm bias feed
XM4 outp g4 vss vss sg13_lv_nmos w=112u l=0.13u ng=28  ; A2, 28 times the DAC current, balances A1 at code 8
XR4 vdd outp vss rppd w=6u l=3.8u b=0                  ; about 170 ohm

* WIRE LOADS (ESTIMATES, FOLLOW THE CAP CORNER)
XCWRFIN rfin vss cparasitic c=20f
XCWD1 d1 vss cparasitic c=10f
XCWD2 d2 vss cparasitic c=10f
XCWG2 g2 vss cparasitic c=10f
XCWG3 g3 vss cparasitic c=10f
XCWG4 g4 vss cparasitic c=10f
XCWFB fb vss cparasitic c=10f
XCWOUTP outp vss cparasitic c=10f
XCWOUTN outn vss cparasitic c=10f

* CAP_CMIM BOTTOM PLATES (ESTIMATES)
XCBDC g2 vss cparasitic c=35f
XCBF fb vss cparasitic c=12f
XCBC1 g3 vss cparasitic c=20f
XCBC2 g4 vss cparasitic c=20f
.ends lna_core
