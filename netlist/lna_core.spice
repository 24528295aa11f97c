.subckt lna_core rfin outp outn vbcg vbcs vba1 vba2 lg_n bp_n bp vdd vss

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

* LOW-GAIN SHUNTS
* Each load gets a shunt to vdd through a PMOS switch, on when lg_n is low. The first stage takes
* most of the step, since A1 and A2's gate swing sets IIP3 in HG. The d2 shunt is the d1 shunt
* scaled five times in switch width and four in resistor width, so the node impedances of
* d1 and d2 fall by one ratio and the code picked in HG still balances the paths.
XMLG1 lg1 lg_n vdd vdd sg13_lv_pmos w=80u l=0.13u ng=20    ; 25 ohm on, about a fifth of the shunt, so the step holds over corners
XRLG1 lg1 d1 vss rppd w=3.5u l=1u b=0                        ; 94 ohm, d1 node from about 260 to 95 ohm, enough off the first stage for IIP3
XMLG2 lg2 lg_n vdd vdd sg13_lv_pmos w=400u l=0.13u ng=100  ; five times XMLG1
XRLG2 lg2 d2 vss rppd w=14u l=1u b=0                       ; 24 ohm, trimmed for the HG code's balance in LG
* The output shunts reach outn and outp through a series MIM, so they shunt less at 0.7 GHz,
* where the HG gain is highest, and the step stays flat across the band. They carry no DC.
XMLG3 lg3 lg_n vdd vdd sg13_lv_pmos w=80u l=0.13u ng=20    ; matched pair with XMLG4
XRLG3 lg3 lg3c vss rppd w=8u l=0.5u b=0                    ; 25 ohm, the MIM sets the shunt: A1 and A2 lose 3 dB at 2.5 GHz
XCLG3 outn lg3c cap_cmim w=24u l=24u                       ; 0.88 pF, 260 ohm at 0.7 GHz and 72 ohm at 2.5 GHz; bottom plate away from outn
XMLG4 lg4 lg_n vdd vdd sg13_lv_pmos w=80u l=0.13u ng=20
XRLG4 lg4 lg4c vss rppd w=8u l=0.5u b=0
XCLG4 outp lg4c cap_cmim w=24u l=24u

* BYPASS
* rfin, NMOS, bpb, Cbp, bpc, PMOS, outp, with the amplifier off. The NMOS is the one device on
* rfin, and its gate has the full supply, since rfin sits at 0 V through the choke.
XMBN rfin bp bpb vss sg13_lv_nmos w=56u l=0.13u ng=14      ; 11 ohm on; off, about 35 fF on rfin
XRBT bpb vss vss rppd w=4u l=0.73u b=0                     ; 65 ohm termination: with the capacitive path onward, return loss holds 8 dB at ff_cold
XCBP1 bpc bpb cap_cmim w=25.6u l=25.6u                     ; 8 pF in eight units, 28 ohm at 0.7 GHz where the BP noise figure is worst
XCBP2 bpc bpb cap_cmim w=25.6u l=25.6u
XCBP3 bpc bpb cap_cmim w=25.6u l=25.6u
XCBP4 bpc bpb cap_cmim w=25.6u l=25.6u
XCBP5 bpc bpb cap_cmim w=25.6u l=25.6u
XCBP6 bpc bpb cap_cmim w=25.6u l=25.6u
XCBP7 bpc bpb cap_cmim w=25.6u l=25.6u
XCBP8 bpc bpb cap_cmim w=25.6u l=25.6u
XRBC bpc vdd vss rppd w=0.5u l=19u b=0                     ; 10 kohm holds bpc at vdd: full drive in BP, off in HG and LG
XMBP outp bp_n bpc vdd sg13_lv_pmos w=320u l=0.13u ng=80   ; 6 ohm on, its noise and XMBPN's set the BP noise figure at ss_hot
* outn's twin closes outn straight onto vdd, an AC ground through its on resistance alone, so R3
* and the mixer's n side put no noise on the output with no signal against it. A MIM in series,
* as on the outp side, would add its reactance to that impedance. Off, it loads outn as XMBP
* loads outp.
XMBPN outn bp_n vdd vdd sg13_lv_pmos w=320u l=0.13u ng=80

.ends lna_core
