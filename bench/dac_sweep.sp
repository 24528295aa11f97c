lna_dac code sweep with the A2 stage as load

* The run folder's corner.spice holds the models, .temp and the parameters vdd and iref.
.include corner.spice
.include ../netlist/lna_dac.spice
.csparam vsup={vdd}

* SUPPLIES
* The DAC has its own supply so that its current can be read from Vdac.
Vdd vdd 0 {vdd}
Vdac vdd_dac 0 {vdd}

* BIAS DIODE
XMbias vbdac vbdac vdd vdd sg13_lv_pmos w=2u l=1u ng=1 m=10
Ibias vbdac 0 {iref}

* CONTROLS
Ven en 0 {vdd}
Vc0 code0 0 0
Vc1 code1 0 0
Vc2 code2 0 0
Vc3 code3 0 0

XDAC code0 code1 code2 code3 en vbdac vba2 vdd_dac 0 lna_dac

* A2 STAGE
XRb2 vba2 g4 0 rppd w=0.5u l=19.3u b=0
XM4 d4 g4 0 0 sg13_lv_nmos w=112u l=0.13u ng=28
XR4 vdd d4m 0 rppd w=6u l=3.8u b=0
Vm4 d4m d4 0

.control
set num_threads=1

* CODE SWEEP
setplot const
let idac = vector(16)
let im4 = vector(16)
let gm4 = vector(16)
let vb = vector(16)
let src_margin = vector(16)
let sw_vds = vector(16)
let code = 0
while code < 16
  let bit0 = (code - 2*floor(code/2))*vsup
  let bit1 = (floor(code/2) - 2*floor(code/4))*vsup
  let bit2 = (floor(code/4) - 2*floor(code/8))*vsup
  let bit3 = floor(code/8)*vsup
  alter vc0 dc = $&bit0
  alter vc1 dc = $&bit1
  alter vc2 dc = $&bit2
  alter vc3 dc = $&bit3
  op
  let i_dac_ua = -i(vdac)*1e6
  let i_m4_ma = i(vm4)*1e3
  let gm4_ms = @n.xm4.nsg13_lv_nmos[gm]*1e3
  let v_vba2 = v(vba2)
  let margin = @n.xdac.xf1.xmsrc.nsg13_lv_pmos[vds] - @n.xdac.xf1.xmsrc.nsg13_lv_pmos[vdss]
  let vds_sw = @n.xdac.xf1.xmsw.nsg13_lv_pmos[vds]
  echo code = $&code i_dac_ua = $&i_dac_ua i_m4_ma = $&i_m4_ma gm4_ms = $&gm4_ms vba2 = $&v_vba2
  set opname = $curplot
  setplot const
  let idac[code] = {$opname}.i_dac_ua
  let im4[code] = {$opname}.i_m4_ma
  let gm4[code] = {$opname}.gm4_ms
  let vb[code] = {$opname}.v_vba2
  let src_margin[code] = {$opname}.margin
  let sw_vds[code] = {$opname}.vds_sw
  destroy $opname
  let code = code + 1
end

* FIGURES
* Each step is taken against the lower code of the pair.
let step = vector(15)
let k = 0
while k < 15
  let step[k] = 100*(gm4[k+1]/gm4[k] - 1)
  let k = k + 1
end
let gain_ratio_code0 = gm4[0]/gm4[8]
let gain_ratio_code15 = gm4[15]/gm4[8]
let max_step_pct = vecmax(step)
let min_step_pct = vecmin(step)
let i_m4_code8_ma = im4[8]
let i_dac_code0_ua = idac[0]
let i_dac_code8_ua = idac[8]
let i_dac_code15_ua = idac[15]
let v_vba2_code8 = vb[8]
let src_margin_min_mv = vecmin(src_margin)*1e3
let sw_vds_max_mv = vecmax(sw_vds)*1e3
echo gain_ratio_code0 = $&gain_ratio_code0
echo gain_ratio_code15 = $&gain_ratio_code15
echo max_step_pct = $&max_step_pct
echo min_step_pct = $&min_step_pct
echo i_m4_code8_ma = $&i_m4_code8_ma
echo i_dac_code0_ua = $&i_dac_code0_ua
echo i_dac_code8_ua = $&i_dac_code8_ua
echo i_dac_code15_ua = $&i_dac_code15_ua
echo v_vba2_code8 = $&v_vba2_code8
echo src_margin_min_mv = $&src_margin_min_mv
echo sw_vds_max_mv = $&sw_vds_max_mv

* DISABLED
alter ven dc = 0
alter ibias dc = 0
op
let i_dac_off_ua = -i(vdac)*1e6
let v_vba2_off_mv = v(vba2)*1e3
echo i_dac_off_ua = $&i_dac_off_ua
echo v_vba2_off_mv = $&v_vba2_off_mv
.endc

.end
