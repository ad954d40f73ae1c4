GWALT regloop: regulator loop gain and phase margin
* ============================================================================
* regloop.sp   regulator loop broken between vrail and vfb
* ============================================================================
.include circuits/gwalt_summer.spice
.include circuits/gwalt_core.spice
.nodeset v(xrefn.pg)=1.18 v(xrefn.ng)=0.48 v(vrefn)=0.89
.nodeset v(xrefp.pg)={vdd-0.37} v(xrefp.ng)=0.46 v(xrefp.nc)=0.55 v(xrefp.pc)={vdd-1.12}
.nodeset v(xrefp.na)={vdd-0.33} v(xrefp.nb1)={vdd-0.53} v(xrefp.nb2)={vdd-0.71} v(xrefp.nb3)={vdd-0.88}
.nodeset v(xrefp.nx)=0.01 v(xrefp.ny)={vdd-0.02} v(vrefp)={vdd-1.04}

* supplies and bandgap
vsupply supply 0 {vdd}
rsupply supply avdd 2
vbandgap bandgap 0 1.2
rbandgap bandgap vbg 1k

* channel blocks, wired as in gwalt_top but for the loop break, code 16
xrefn avdd 0 vrefn ibias_sum ibias_ldo gwalt_refn
xrefp avdd 0 vrefp gwalt_refp
xsum  avdd 0 vbg vrefn vrefp avdd 0 0 0 0 vset mon_refn mon_refp ibias_sum gwalt_summer
xldo  avdd 0 vset vrail vfb mon_rail ibias_ldo gwalt_ldo
xcore vrail 0 in out ref gwalt_core

* photodiode, limiting amplifier inputs, tester lines
cphoto avdd anode 200f
rphoto anode in 50
xlaout out 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xlaref ref 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
cmon_refn mon_refn 0 22p
cmon_refp mon_refp 0 22p
cmon_rail mon_rail 0 22p
xmonavdd avdd mon_avdd 0 sky130_fd_pr__res_high_po w=0.35 l=52
cmon_avdd mon_avdd 0 22p

* injection: driver side vrail, divider side vfb
vinj vfb vrail dc 0 ac 1
iinj 0 vrail dc 0 ac 0

* same results as the default solver, in three quarters of the time
.option klu

.control
set num_threads=1
op
let check_vrefn = v(vrefn)
let check_vsgp  = v(avdd) - v(vrefp)
let check_vrail = v(vrail)
echo "check_vrefn = $&check_vrefn"
echo "check_vsgp = $&check_vsgp"
echo "check_vrail = $&check_vrail"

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
meas ac gain_low find loopdb at=1k
meas ac ugf when loopdb=0 fall=1
meas ac phase_ugf find loopphase at=$&ugf
let pm = 180 + phase_ugf
let ugf_mhz = ugf / 1e6
echo "gate_loop_gain_db_reg = $&gain_low"
echo "gate_ugf_mhz_reg = $&ugf_mhz"
echo "gate_pm_deg_reg = $&pm"
.endc
.end
