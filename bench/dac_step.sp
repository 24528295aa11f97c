* lna_dac code steps: A2's transconductance at each of the 16 codes, fed by the drawn DAC

* SUPPLIES
* The DAC has a supply of its own so that its current reads from VDAC.
VDD vdd 0 {vdd}
VDAC vdd_dac 0 {vdd}
IREF vdd ibias {iref}
.csparam vsup={vdd}

* BIAS COPY
* A lone copy of lna_bias's reference mirror and PMOS diode (XMref, XMmir, XMdiode) sets vbdac.
XMREF ibias ibias 0 0 sg13_lv_nmos w=8u l=4u ng=2
XMMIR vbdac ibias 0 0 sg13_lv_nmos w=8u l=4u ng=2
XMDIODE vbdac vbdac vdd vdd sg13_lv_pmos w=20u l=1u ng=10

* CONTROLS
VEN en 0 {vdd}
VC0 code0 0 0
VC1 code1 0 0
VC2 code2 0 0
VC3 code3 0 0

XDUT code0 code1 code2 code3 en vbdac vba2 vdd_dac 0 lna_dac

* A2 AS IN LNA_CORE
* XRB2, XM4 and XR4 of the core. VG4 drives M4's gate behind Rb2 and VM4 reads its drain current.
* CD4 holds the drain still at 1 MHz without moving its operating point, so the gain through VM4
* is M4's transconductance.
XRB2 vba2 g4b 0 rppd w=0.5u l=19u b=0
VG4 g4b g4 dc 0 ac 1
XM4 d4 g4 0 0 sg13_lv_nmos w=112u l=0.13u ng=28
VM4 outp d4 0
XR4 vdd outp 0 rppd w=6u l=3.8u b=0
CD4 outp 0 1

.control
set num_threads=1

* CODE SWEEP
setplot const
let gm = vector(16)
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
  ac lin 1 1meg 1meg
  let gm_ms = mag(vm4#branch)*1e3
  set acname = $curplot
  setplot const
  let gm[code] = {$acname}.gm_ms
  destroy $acname
  let code = code + 1
end

* FIGURES
* Every step is taken against code 8's gain, in either direction.
let step = vector(15)
let k = 0
while k < 15
  let step[k] = 100*(gm[k+1] - gm[k])/gm[8]
  let k = k + 1
end
let step_pct = vecmax(abs(step))
let least_step_pct = vecmin(step)
let ratio_code0 = gm[0]/gm[8]
let ratio_code15 = gm[15]/gm[8]
let gm_code8_ms = gm[8]
echo step_pct = $&step_pct
echo least_step_pct = $&least_step_pct
echo ratio_code0 = $&ratio_code0
echo ratio_code15 = $&ratio_code15
echo gm_code8_ms = $&gm_code8_ms

* DAC CURRENT AT CODE 8
alter vc0 dc = 0
alter vc1 dc = 0
alter vc2 dc = 0
alter vc3 dc = $&vsup
op
let dac_code8_ua = -i(vdac)*1e6
echo dac_code8_ua = $&dac_code8_ua
.endc

.end
