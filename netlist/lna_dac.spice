* UNIT CELL
.subckt lna_dac_cell vbdac on_b out vdd
XMsrc mid vbdac vdd vdd sg13_lv_pmos w=2u l=1u ng=1   ; bias block unit, mirrors 5 uA
XMsw out on_b mid vdd sg13_lv_pmos w=2u l=0.13u ng=1  ; gate drive is only about vba2, so wide to keep the drop under 50 mV
.ends lna_dac_cell

.subckt lna_dac code0 code1 code2 code3 en vbdac vba2 vdd vss

* ENABLE
XMenp en_b en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1    ; static gate load only
XMenn en_b en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1  ; half the pmos width for a mid-rail trip

* LEG SELECT
* Each select is a nand of its code bit and en, so a disabled block turns every switch off
* whatever vbdac does.
XMn0p sel0_b code0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1  ; static gate load only
XMn0q sel0_b en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMn0a sel0_b code0 s0 vss sg13_lv_nmos w=1u l=0.13u ng=1   ; doubled for the series stack
XMn0b s0 en vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMn1p sel1_b code1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMn1q sel1_b en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMn1a sel1_b code1 s1 vss sg13_lv_nmos w=1u l=0.13u ng=1
XMn1b s1 en vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMn2p sel2_b code2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMn2q sel2_b en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMn2a sel2_b code2 s2 vss sg13_lv_nmos w=1u l=0.13u ng=1
XMn2b s2 en vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMn3p sel3_b code3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMn3q sel3_b en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMn3a sel3_b code3 s3 vss sg13_lv_nmos w=1u l=0.13u ng=1
XMn3b s3 en vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* FIXED LEG
* Eleven units put code 8 at 19 units (95 uA). See doc/failures/dac-linear-range.md.
XF1 vbdac en_b vba2 vdd lna_dac_cell
XF2 vbdac en_b vba2 vdd lna_dac_cell
XF3 vbdac en_b vba2 vdd lna_dac_cell
XF4 vbdac en_b vba2 vdd lna_dac_cell
XF5 vbdac en_b vba2 vdd lna_dac_cell
XF6 vbdac en_b vba2 vdd lna_dac_cell
XF7 vbdac en_b vba2 vdd lna_dac_cell
XF8 vbdac en_b vba2 vdd lna_dac_cell
XF9 vbdac en_b vba2 vdd lna_dac_cell
XF10 vbdac en_b vba2 vdd lna_dac_cell
XF11 vbdac en_b vba2 vdd lna_dac_cell

* BINARY LEGS
XB0 vbdac sel0_b vba2 vdd lna_dac_cell
XB1a vbdac sel1_b vba2 vdd lna_dac_cell
XB1b vbdac sel1_b vba2 vdd lna_dac_cell
XB2a vbdac sel2_b vba2 vdd lna_dac_cell
XB2b vbdac sel2_b vba2 vdd lna_dac_cell
XB2c vbdac sel2_b vba2 vdd lna_dac_cell
XB2d vbdac sel2_b vba2 vdd lna_dac_cell
XB3a vbdac sel3_b vba2 vdd lna_dac_cell
XB3b vbdac sel3_b vba2 vdd lna_dac_cell
XB3c vbdac sel3_b vba2 vdd lna_dac_cell
XB3d vbdac sel3_b vba2 vdd lna_dac_cell
XB3e vbdac sel3_b vba2 vdd lna_dac_cell
XB3f vbdac sel3_b vba2 vdd lna_dac_cell
XB3g vbdac sel3_b vba2 vdd lna_dac_cell
XB3h vbdac sel3_b vba2 vdd lna_dac_cell

* M4 REPLICA
XMrep vba2 vba2 vss vss sg13_lv_nmos w=4u l=0.13u ng=1   ; one finger of M4, sets the 1:28 mirror
XMoff vba2 en_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1   ; discharge only, off leakage is pA against 55 uA
XCdec vba2 vss cap_cmim w=26u l=26u                      ; 1 pF on the replica's 1.2 kohm, pole near 130 MHz

.ends lna_dac
