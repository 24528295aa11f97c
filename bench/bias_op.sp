lna_bias operating point, supply sweep, disable and start-up
* The run folder's corner.spice holds the models, .temp and the parameters vdd and iref.
.include corner.spice
.include ../netlist/lna_bias.spice
.options method=gear reltol=1e-4 noinit

* SUPPLY AND REFERENCE
Vdd vdd 0 {vdd}
Vblock vdd vdd_block 0
Iref vdd ibias {iref}
Ven en 0 dc {vdd} pulse(0 {vdd} 10n 100p 100p 10u 20u)

Xbias ibias en vbcg vbcs vba1 vbdac vdd_block 0 lna_bias

* CORE LOADS
* Each core device drain follows its replica, so its current shows the mirror ratio alone.
Cdecg vbcg 0 2p
Ed1 d1 0 vbcg 0 1
Vm1 d1 d1m 0
XM1 d1m vbcg s1 0 sg13_lv_nmos w=80u l=0.13u ng=20
Rchoke s1 0 6.17

Cdecs vbcs 0 2p
XRg2 vbcs g2 0 rppd w=1u l=77u b=0
Ed2 d2 0 vbcs 0 1
Vm2 d2 d2m 0
XM2 d2m g2 0 0 sg13_lv_nmos w=320u l=0.13u ng=80

XRg3 vba1 g3 0 rppd w=1u l=38.5u b=0
Ed3 d3 0 vba1 0 1
Vm3 d3 d3m 0
XM3 d3m g3 0 0 sg13_lv_nmos w=80u l=0.13u ng=20

.control
set num_threads=1

* OPERATING POINT
op
let i_m1rep = @n.xbias.xmrepcg.nsg13_lv_nmos[ids]*1e6
let i_m2rep = @n.xbias.xmrepcs.nsg13_lv_nmos[ids]*1e6
let i_m3rep = @n.xbias.xmrepa1.nsg13_lv_nmos[ids]*1e6
let vbcg_on = v(vbcg)
let vbcs_on = v(vbcs)
let vba1_on = v(vba1)
let vbdac_on = v(vbdac)
let v_ibias = v(ibias)
let i_bias = i(vblock)*1e6
let i_m1 = i(vm1)*1e3
let i_m2 = i(vm2)*1e3
let i_m3 = i(vm3)*1e3
let sat_cg = (@n.xbias.xmlegcg.nsg13_lv_pmos[vds]-@n.xbias.xmlegcg.nsg13_lv_pmos[vdss])*1e3
let sat_cs = (@n.xbias.xmlegcs.nsg13_lv_pmos[vds]-@n.xbias.xmlegcs.nsg13_lv_pmos[vdss])*1e3
let sat_a1 = (@n.xbias.xmlega1.nsg13_lv_pmos[vds]-@n.xbias.xmlega1.nsg13_lv_pmos[vdss])*1e3
let sat_mirror = (@n.xbias.xmmir.nsg13_lv_nmos[vds]-@n.xbias.xmmir.nsg13_lv_nmos[vdss])*1e3
echo "i_m1rep_ua = $&i_m1rep"
echo "i_m2rep_ua = $&i_m2rep"
echo "i_m3rep_ua = $&i_m3rep"
echo "vbcg = $&vbcg_on"
echo "vbcs = $&vbcs_on"
echo "vba1 = $&vba1_on"
echo "vbdac = $&vbdac_on"
echo "v_ibias = $&v_ibias"
echo "i_bias_ua = $&i_bias"
echo "i_m1_ma = $&i_m1"
echo "i_m2_ma = $&i_m2"
echo "i_m3_ma = $&i_m3"
echo "sat_cg_mv = $&sat_cg"
echo "sat_cs_mv = $&sat_cs"
echo "sat_a1_mv = $&sat_a1"
echo "sat_mirror_mv = $&sat_mirror"

* SUPPLY SWEEP
let supply_nominal = v(vdd)
set supply_nominal = "$&supply_nominal"

alter vdd dc=1.08
op
let i_m1rep = @n.xbias.xmrepcg.nsg13_lv_nmos[ids]*1e6
let i_m2rep = @n.xbias.xmrepcs.nsg13_lv_nmos[ids]*1e6
let i_m3rep = @n.xbias.xmrepa1.nsg13_lv_nmos[ids]*1e6
let sat_cg = (@n.xbias.xmlegcg.nsg13_lv_pmos[vds]-@n.xbias.xmlegcg.nsg13_lv_pmos[vdss])*1e3
echo "i_m1rep_ua_1v08 = $&i_m1rep"
echo "i_m2rep_ua_1v08 = $&i_m2rep"
echo "i_m3rep_ua_1v08 = $&i_m3rep"
echo "sat_cg_mv_1v08 = $&sat_cg"

alter vdd dc=1.32
op
let i_m1rep = @n.xbias.xmrepcg.nsg13_lv_nmos[ids]*1e6
let i_m2rep = @n.xbias.xmrepcs.nsg13_lv_nmos[ids]*1e6
let i_m3rep = @n.xbias.xmrepa1.nsg13_lv_nmos[ids]*1e6
let sat_cg = (@n.xbias.xmlegcg.nsg13_lv_pmos[vds]-@n.xbias.xmlegcg.nsg13_lv_pmos[vdss])*1e3
echo "i_m1rep_ua_1v32 = $&i_m1rep"
echo "i_m2rep_ua_1v32 = $&i_m2rep"
echo "i_m3rep_ua_1v32 = $&i_m3rep"
echo "sat_cg_mv_1v32 = $&sat_cg"
alter vdd dc=$supply_nominal

* DISABLED
alter ven dc=0
op
let i_bias_off = i(vblock)*1e6
echo "vbcg_off = $&v(vbcg)"
echo "vbcs_off = $&v(vbcs)"
echo "vba1_off = $&v(vba1)"
echo "vbdac_off = $&v(vbdac)"
echo "v_ibias_off = $&v(ibias)"
echo "i_bias_off_ua = $&i_bias_off"

* START-UP
* The pulse starts low, so the transient begins from the disabled state.
tran 50p 2u
let t_step = 10n
let settle_worst = 0
foreach node vbcg vbcs vba1 vbdac g2 g3
  let final = v($node)[length(time)-1]
  let outside = abs(v($node)-final) gt 0.01*abs(final)
  let settle = (vecmax(time*outside)-t_step)*1e9
  let settle_worst = max(settle_worst, settle)
  echo "settle_{$node}_ns = $&settle"
end
echo "settle_ns = $&settle_worst"
let final_error = (v(vbcg)[length(time)-1]/op1.vbcg_on-1)*100
echo "vbcg_final_error_pct = $&final_error"
.endc
.end
