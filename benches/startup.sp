GWALT startup: references and rail from a 10 us supply ramp
* ============================================================================
* startup.sp   power-up of the whole channel
* ============================================================================
.include benches/gwalt_harness.spice
.include circuits/gwalt_top.spice
.include benches/gwalt_ctrl_op.spice
.include circuits/gwalt_summer.spice
.include circuits/gwalt_core.spice

vsupply  supply  0 pwl(0 0 10u {vdd})
vdsupply dsupply 0 pwl(0 0 10u {dvdd})
xh supply dsupply avdd anode out ref mon_refn mon_refp mon_rail mon_avdd gwalt_harness

* same results as the default solver, in three quarters of the time
.option klu

.control
set num_threads=1
tran 20n 80u 0 50n uic

* started values, at the end of the run
let vrefn = v(xh.xtop.vrefn)
let vsgp  = v(avdd) - v(xh.xtop.vrefp)
let last  = length(time) - 1
let check_vrefn = vrefn[last]
let check_vsgp  = vsgp[last]
let check_vrail = v(xh.xtop.vrail)[last]
echo "check_vrefn = $&check_vrefn"
echo "check_vsgp = $&check_vsgp"
echo "check_vrail = $&check_vrail"

* last exit from the 1% band, counted from t = 0
let outside_n = abs(vrefn - check_vrefn) gt 0.01 * check_vrefn
let outside_p = abs(vsgp - check_vsgp) gt 0.01 * check_vsgp
let settle_n = vecmax(outside_n * time) * 1e6
let settle_p = vecmax(outside_p * time) * 1e6
echo "gate_settle_n_us = $&settle_n"
echo "gate_settle_p_us = $&settle_p"

* dark supply current and output ripple over the last 5 us
let current = -(i(vsupply) + i(vdsupply))
let outdiff = v(out) - v(ref)
meas tran iavg avg current from=75u to=80u
meas tran outpp pp outdiff from=75u to=80u
let isupply = iavg * 1000
let ripple = outpp * 1000
echo "gate_isupply_ma = $&isupply"
echo "gate_out_ripple_mv = $&ripple"
wrdata startup.txt vrefn vsgp v(xh.xtop.vrail)
.endc
.end
