GWALT ac: transimpedance, bandwidth and peaking of OUT - REF
* ============================================================================
* ac.sp   small-signal response of the whole channel
* ============================================================================
.include benches/gwalt_harness.spice
.include circuits/gwalt_top.spice
.include benches/gwalt_ctrl_op.spice
.include circuits/gwalt_summer.spice
.include circuits/gwalt_core.spice
.include benches/nodeset.inc

vsupply  supply  0 {vdd}
vdsupply dsupply 0 {dvdd}
iphoto   supply  anode dc 0 ac 1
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

ac dec 50 1meg 5g
let ztdb = db(v(out) - v(ref))
wrdata zt.txt ztdb
meas ac zmid find ztdb at=10meg
let target = zmid - 3
meas ac fbw when ztdb=$&target fall=last
let peaking = vecmax(ztdb) - zmid
let bw_mhz = fbw / 1e6
echo "gate_zt_dbohm = $&zmid"
echo "gate_bw_mhz = $&bw_mhz"
echo "gate_peaking_db = $&peaking"
.endc
.end
