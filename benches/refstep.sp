GWALT refstep: references after a 20 mV supply step
* ============================================================================
* refstep.sp   damping of each reference's loop
* ============================================================================
.include benches/gwalt_harness.spice
.include circuits/gwalt_top.spice
.include benches/gwalt_ctrl_op.spice
.include circuits/gwalt_summer.spice
.include circuits/gwalt_core.spice
.include benches/nodeset.inc

* supply step ahead of the bond wire, 1 ns edge, after the started state
vsupply  supply  0 pwl(0 {vdd} 2u {vdd} 2.001u {vdd+0.02})
vdsupply dsupply 0 {dvdd}
xh supply dsupply avdd anode out ref mon_refn mon_refp mon_rail mon_avdd gwalt_harness

* same results as the default solver, in three quarters of the time
.option klu

.control
set num_threads=1
save v(xh.xtop.vrefn) v(xh.xtop.vrefp) v(avdd) v(xh.xtop.vrail)
tran 5n 24u

let vrefn = v(xh.xtop.vrefn)
let vsgp  = v(avdd) - v(xh.xtop.vrefp)
let last  = length(time) - 1
let check_vrefn = vrefn[0]
let check_vsgp  = vsgp[0]
let check_vrail = v(xh.xtop.vrail)[0]
echo "check_vrefn = $&check_vrefn"
echo "check_vsgp = $&check_vsgp"
echo "check_vrail = $&check_vrail"
wrdata refstep_vrefn.txt vrefn
wrdata refstep_vsgp.txt vsgp
.endc
.end
