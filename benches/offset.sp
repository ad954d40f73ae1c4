GWALT offset: dark OUT - REF before trim
* ============================================================================
* offset.sp   dark output offset of the whole channel
* ============================================================================
.include benches/gwalt_harness.spice
.include circuits/gwalt_top.spice
.include benches/gwalt_ctrl_op.spice
.include circuits/gwalt_summer.spice
.include circuits/gwalt_core.spice
.include benches/nodeset.inc

vsupply  supply  0 {vdd}
vdsupply dsupply 0 {dvdd}
xh supply dsupply avdd anode out ref mon_refn mon_refp mon_rail mon_avdd gwalt_harness

* same results as the default solver, in three quarters of the time
.option klu

.control
set num_threads=1
op
let check_vrefn = v(xh.xtop.vrefn)
let check_vsgp  = v(avdd) - v(xh.xtop.vrefp)
let check_vrail = v(xh.xtop.vrail)
echo "check_vrefn = $&check_vrefn"
echo "check_vsgp = $&check_vsgp"
echo "check_vrail = $&check_vrail"
let offset = (v(out) - v(ref)) * 1000
echo "gate_offset_mv = $&offset"
.endc
.end
