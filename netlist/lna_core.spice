.subckt lna_core rfin outp outn vbcg vbcs vba1 vba2 vdd vss

* COMMON-GATE PATH
* M1 and M2 share one unit finger (4u x 0.13u) at 100 uA a finger, so gm1/gm2 tracks 1 : 4
XM1 d1 vbcg rfin vss sg13_lv_nmos w=80u l=0.13u ng=20  ; 2 mA, gm1 + gmb1 near 22 mS, gm1' |Z| near 1 at 1 GHz
XR1 vdd d1 vss rppd w=4u l=4.4u b=0                    ; about 300 ohm, d1 near 0.6 V
XCG1 vbcg vss cap_cmim w=25.6u l=25.6u                 ; 2 pF gate decap in two units, holds M1's gate at RF
XCG2 vbcg vss cap_cmim w=25.6u l=25.6u

* COMMON-SOURCE PATH
XCDC1 rfin g2 cap_cmim w=25.6u l=25.6u                 ; 6 pF in six units, corner near 55 MHz against Zin,cs, settles 1 us with Rbg
XCDC2 rfin g2 cap_cmim w=25.6u l=25.6u
XCDC3 rfin g2 cap_cmim w=25.6u l=25.6u
XCDC4 rfin g2 cap_cmim w=25.6u l=25.6u
XCDC5 rfin g2 cap_cmim w=25.6u l=25.6u
XCDC6 rfin g2 cap_cmim w=25.6u l=25.6u
XM2 d2 g2 vss vss sg13_lv_nmos w=320u l=0.13u ng=80    ; 8 mA, gm2 near 78 mS
XR2 vdd d2 vss rppd w=12u l=3.1u b=0                   ; about 70 ohm at 8 mA, d2 near 0.64 V
XRBG vbcs g2 vss rppd w=0.5u l=11.5u b=0               ; 6 kohm, Rs/Rbg under 0.01 of F - 1, g2 settles in 1 us
XCS1 vbcs vss cap_cmim w=25.6u l=25.6u                 ; 2 pF decap on the replica's gate voltage
XCS2 vbcs vss cap_cmim w=25.6u l=25.6u
XCF1 d2 fb cap_cmim w=22.1u l=22.1u                    ; 1.5 pF in two units, blocks DC so Rf sets only the AC feedback; small, its Miller step slows g2
XCF2 d2 fb cap_cmim w=22.1u l=22.1u
XRF fb g2 vss rppd w=1u l=11.4u b=0                    ; 3 kohm, Zin,cs near 480 ohm, Rin near 42 ohm

* AMPLITUDE-ADJUSTING AMPLIFIERS
XCC1A d1 g3 cap_cmim w=25.6u l=25.6u                   ; 3 pF coupling in three units, under 1 dB loss against M3's gate
XCC1B d1 g3 cap_cmim w=25.6u l=25.6u
XCC1C d1 g3 cap_cmim w=25.6u l=25.6u
XRB1 vba1 g3 vss rppd w=0.5u l=19u b=0                 ; 10 kohm bias feed
XM3 outn g3 vss vss sg13_lv_nmos w=80u l=0.13u ng=20   ; A1, 2 mA, 20 times a one-finger replica, balances A2 near code 8
XR3 vdd outn vss rppd w=6u l=3.8u b=0                  ; about 170 ohm, outn near 0.73 V
XCC2A d2 g4 cap_cmim w=25.6u l=25.6u                   ; 3 pF coupling
XCC2B d2 g4 cap_cmim w=25.6u l=25.6u
XCC2C d2 g4 cap_cmim w=25.6u l=25.6u
XRB2 vba2 g4 vss rppd w=0.5u l=19u b=0                 ; 10 kohm bias feed
XM4 outp g4 vss vss sg13_lv_nmos w=112u l=0.13u ng=28  ; A2, 28 times the DAC current, balances A1 at code 8
XR4 vdd outp vss rppd w=6u l=3.8u b=0                  ; about 170 ohm

.ends lna_core
