GWALT ldo: regulator loop gain and phase margin, cell alone
* ============================================================================
* ldo.sp   regulator phase margin on the drawn cell
* ============================================================================
.include circuits/gwalt_ldo.spice
.include circuits/gwalt_refn.spice
.include circuits/gwalt_core.spice
.include circuits/gwalt_tia.spice
.nodeset v(xrefn.pg)=1.18 v(xrefn.ng)=0.48 v(vrefn)=0.89

* ----------------------------------------------------------------------------
* supply, set point and bias
* ----------------------------------------------------------------------------
vsupply supply 0 {vdd}
rsupply supply avdd 2

* set point through the summer's output filter, 200 kohm and 8 pF
vsetpoint setpoint 0 {vrail/2}
xrv1 setpoint filter 0 sky130_fd_pr__res_high_po w=0.35 l=100
xrv2 filter   vset   0 sky130_fd_pr__res_high_po w=0.35 l=100
xcv  vset 0 sky130_fd_pr__cap_mim_m3_1 w=62 l=62

* The summer's own sink has no load here, so it returns to avdd.
xrefn avdd 0 vrefn avdd ibias_ldo gwalt_refn

* ----------------------------------------------------------------------------
* regulator and its load
* ----------------------------------------------------------------------------
xldo  avdd 0 vset vrail vfb mon_rail ibias_ldo gwalt_ldo
xcore vrail 0 in out ref gwalt_core

* photodiode, limiting amplifier inputs, tester line
cphoto avdd anode 200f
rphoto anode in 50
xlaout out 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xlaref ref 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
cmon_rail mon_rail 0 22p

* injection: driver side vrail, divider side vfb
vinj vfb vrail dc 0 ac 1
iinj 0 vrail dc 0 ac 0

.control
set num_threads=1
save vrail vset vfb vinj#branch
op
let check_vrail = v(vrail)
let check_vset  = v(vset)
echo "check_vrail = $&check_vrail"
echo "check_vset = $&check_vset"
let regulated = abs(check_vrail - 2 * check_vset) lt 0.08
set oplot = "$curplot"

* voltage injection, then current injection
ac dec 20 100 2g
let tv = -v(vrail) / v(vfb)
set vplot = "$curplot"
alter vinj acmag = 0
alter iinj acmag = 1
ac dec 20 100 2g
let ib = -i(vinj)
let ti = -(ib - 1) / ib
let tvk = {$vplot}.tv
let loop = (tvk * ti - 1) / (tvk + ti + 2)
let loopdb = db(loop)
let loopphase = 180 / pi * cph(loop)

* A failed measure keeps the value set here, so the margin stays unprinted.
let loop_gain_db = 0
let ugf = 0
meas ac loop_gain_db find loopdb at=1k
meas ac ugf when loopdb=0 fall=1
if ugf gt 0
  meas ac phase_ugf find loopphase at=$&ugf
  let pm = 180 + phase_ugf
  let ugf_mhz = ugf / 1e6
  echo "ugf_mhz = $&ugf_mhz"
  let regulated = {$oplot}.regulated
  if (loop_gain_db gt 30) and regulated
    echo "pm_deg = $&pm"
  end
end
.endc
.end
