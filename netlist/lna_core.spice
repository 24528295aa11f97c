.subckt lna_core rfin outp outn vbcg vbcs vba1 vba2 lg_n lg bp vdd vss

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
* Each path load gets a shunt to vdd through a PMOS switch, on when lg_n is low. The first stage
* takes most of the step, since A1 and A2's gate swing sets IIP3 in HG. The d2 shunt is the d1
* shunt scaled five times in switch width and four in resistor width, so the node impedances of
* d1 and d2 fall by one ratio and the code picked in HG still balances the paths. The switches
* use 8 um fingers: they carry no RF gain, and half the fingers halve their cost in simulation.
* Each switch takes about half of its shunt: narrower, the step spreads over the corners with
* the PMOS's on resistance; wider, its junction and finger metal cost HG gain at 2.5 GHz.
XMLG1 lg1 lg_n vdd vdd sg13_lv_pmos w=40u l=0.13u ng=5     ; about 50 ohm on, half the shunt: its junction and finger metal load d1 in HG
XRLG1 lg1 d1 vss rppd w=3.5u l=0.5u b=0                     ; 57 ohm, with the switch d1's node falls from about 260 to 95 ohm, enough off the first stage for IIP3
XMLG2 lg2 lg_n vdd vdd sg13_lv_pmos w=200u l=0.13u ng=25   ; five times XMLG1
XRLG2 lg2 d2 vss rppd w=14u l=0.58u b=0                    ; 16 ohm, trimmed for the HG code's balance in LG
* The output shunts reach outn and outp through a series MIM, so they shunt less at 0.7 GHz,
* where the HG gain is highest, and the step stays flat across the band. They carry no DC, so
* each closes to vss through an NMOS on lg, at a third of a PMOS's width for the same resistance.
* Off, lg3 and lg4 follow the outputs through the MIM; each is held at vdd, where its NMOS stays
* off at the full swing.
XMLG3 lg3 lg vss vss sg13_lv_nmos w=24u l=0.13u ng=3       ; matched pair with XMLG4, about 30 ohm on
XRLG3 lg3 lg3c vss rppd w=8u l=0.5u b=0                    ; 25 ohm, the MIM sets the shunt: A1 and A2 lose 3 dB at 2.5 GHz
XCLG3 outn lg3c cap_cmim w=24u l=24u                       ; 0.88 pF, 260 ohm at 0.7 GHz and 72 ohm at 2.5 GHz; bottom plate away from outn
XRLH3 lg3 vdd vss rppd w=0.5u l=28.6u b=0                  ; 15 kohm hold, the geometry of XRHP: 0.04 dB of HG gain at 0.7 GHz, 60 ns to settle after LG
XMLG4 lg4 lg vss vss sg13_lv_nmos w=24u l=0.13u ng=3
XRLG4 lg4 lg4c vss rppd w=8u l=0.5u b=0
XCLG4 outp lg4c cap_cmim w=24u l=24u
XRLH4 lg4 vdd vss rppd w=0.5u l=28.6u b=0

* BYPASS
* rfin, NMOS, bpb, NMOS, bpc, Cbp, outp, with the amplifier off. Both switches are NMOS whose
* channels sit near 0 V in BP, so each has the full gate drive. XMBN is the one device on rfin.
XMBN rfin bp bpb vss sg13_lv_nmos w=56u l=0.13u ng=14      ; 11 ohm on; off, about 35 fF on rfin
XRBT bpb vss vss rppd w=4u l=1.4u b=0                      ; 108 ohm termination, between the BP noise figure at ss_hot and the return loss at ff_cold
XMBS bpb bp bpc vss sg13_lv_nmos w=64u l=0.13u ng=8        ; about 6 ohm on; bpc on the four inner shared drains, the least junction on outp's side
XCBP1 outp bpc cap_cmim w=25.6u l=25.6u                    ; 6 pF in six units, top plates on outp: 38 ohm at 0.7 GHz, where the BP noise figure is worst
XCBP2 outp bpc cap_cmim w=25.6u l=25.6u
XCBP3 outp bpc cap_cmim w=25.6u l=25.6u
XCBP4 outp bpc cap_cmim w=25.6u l=25.6u
XCBP5 outp bpc cap_cmim w=25.6u l=25.6u
XCBP6 outp bpc cap_cmim w=25.6u l=25.6u
* outn's twin closes outn to vss through its own Cbp, so in BP outn sits at a few tens of ohms
* and R3 and the mixer's n side put little noise on the output, and in HG and LG outn carries
* the same off capacitance as outp.
XMBG bpcn bp vss vss sg13_lv_nmos w=64u l=0.13u ng=8       ; twin of XMBS, bpcn on the inner drains
XCBN1 outn bpcn cap_cmim w=25.6u l=25.6u                   ; twin of Cbp
XCBN2 outn bpcn cap_cmim w=25.6u l=25.6u
XCBN3 outn bpcn cap_cmim w=25.6u l=25.6u
XCBN4 outn bpcn cap_cmim w=25.6u l=25.6u
XCBN5 outn bpcn cap_cmim w=25.6u l=25.6u
XCBN6 outn bpcn cap_cmim w=25.6u l=25.6u
* In HG and LG bpc and bpcn follow the outputs through Cbp, so each is held at vdd, where its off
* NMOS sits at Vgs = -1.2 V with room for the swing. The PMOS opens the hold in BP, which then draws
* no current. Through Cbp the hold sits across the output in HG, so it is weak, yet it moves Cbp's
* voltage by 1.7 V within the settling time after a write that leaves BP.
XRHP bpc hpc vss rppd w=0.5u l=28.6u b=0                   ; 15 kohm, sets the hold against the PMOS's spread: 0.44 us after BP, 0.09 dB of HG gain
XMHP hpc bp vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1         ; one 4 um finger, about 0.5 kohm on, small against the resistor at every corner
XRHN bpcn hpcn vss rppd w=0.5u l=28.6u b=0                 ; twin of XRHP
XMHN hpcn bp vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1

.ends lna_core
