GWALT sumloop: loop gain and phase margin of the summer's four amplifiers
* ============================================================================
* sumloop.sp   summer loops broken one at a time
* ============================================================================
.include circuits/gwalt_core.spice

* supplies and bandgap
vsupply supply 0 {vdd}
rsupply supply avdd 2
vbandgap bandgap 0 1.2
rbandgap bandgap vbg 1k

* references and regulator, the summer's sources and load
xrefn avdd 0 vrefn ibias_sum ibias_ldo gwalt_refn
xrefp avdd 0 vrefp gwalt_refp
xldo  avdd 0 vset vrail vrail mon_rail ibias_ldo gwalt_ldo
xcore vrail 0 in out ref gwalt_core
cphoto avdd anode 200f
rphoto anode in 50
xlaout out 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xlaref ref 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* summer, wired as in gwalt_summer, code 16
* Each break sits at an amplifier's output pin, ahead of every path that
* leaves it. A buffer's output feeds its own inverting input and the
* network, and through the network, vset, the rail, the TIA's current and
* the 2 ohm supply it also reaches vrefp, so a break on the feedback wire
* alone would leave that second loop closed.
xbias avdd 0 ibias_sum ib_refn ib_refp ib_vbg ib_sum gwalt_sumbias
xbufn avdd 0 vrefn out1 pin1 ib_refn gwalt_opamp
xbufp avdd 0 vrefp out2 pin2 ib_refp gwalt_opamp
xbufg avdd 0 vbg   out3 pin3 ib_vbg  gwalt_opamp
xamp  avdd 0 sum_inp sum_inn pin4 ib_sum gwalt_opamp
xnet  avdd 0 out1 out2 out3 sum_inp sum_inn out4 avdd 0 0 0 0 vset mon_refn mon_refp
+ gwalt_sumnet

* tester lines
cmon_refn mon_refn 0 22p
cmon_refp mon_refp 0 22p
cmon_rail mon_rail 0 22p
xmonavdd avdd mon_avdd 0 sky130_fd_pr__res_high_po w=0.35 l=52
cmon_avdd mon_avdd 0 22p

* injections: driver side pinK, load side outK
vinj1 out1 pin1 dc 0 ac 0
vinj2 out2 pin2 dc 0 ac 0
vinj3 out3 pin3 dc 0 ac 0
vinj4 out4 pin4 dc 0 ac 0
iinj1 0 pin1 dc 0 ac 0
iinj2 0 pin2 dc 0 ac 0
iinj3 0 pin3 dc 0 ac 0
iinj4 0 pin4 dc 0 ac 0

.nodeset v(xrefn.pg)=1.18 v(xrefn.ng)=0.48 v(vrefn)=0.89
.nodeset v(xrefp.pg)={vdd-0.37} v(xrefp.ng)=0.46 v(xrefp.nc)=0.55 v(xrefp.pc)={vdd-1.12}
.nodeset v(xrefp.na)={vdd-0.33} v(xrefp.nb1)={vdd-0.53} v(xrefp.nb2)={vdd-0.71} v(xrefp.nb3)={vdd-0.88}
.nodeset v(xrefp.nx)=0.01 v(xrefp.ny)={vdd-0.02} v(vrefp)={vdd-1.04}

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

* buffers on vrefn, vrefp and VBG, then the summing amplifier
foreach k 1 2 3 4
  alter vinj$k acmag = 1
  ac dec 20 100 2g
  let tv = -v(pin$k) / v(out$k)
  set vplot = "$curplot"
  alter vinj$k acmag = 0
  alter iinj$k acmag = 1
  ac dec 20 100 2g
  alter iinj$k acmag = 0
  let ib = -i(vinj$k)
  let ti = -(ib - 1) / ib
  let tvk = {$vplot}.tv
  let loop = (tvk * ti - 1) / (tvk + ti + 2)
  let loopdb = db(loop)
  let loopphase = 180 / pi * cph(loop)
  meas ac gain_low find loopdb at=1k
  meas ac ugf when loopdb=0 fall=1
  meas ac phase_ugf find loopphase at=$&ugf
  let pm = 180 + phase_ugf
  echo "gate_loop_gain_db_loop$k = $&gain_low"
  echo "gate_pm_deg_loop$k = $&pm"
end
.endc
.end
