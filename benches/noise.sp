GWALT noise: input-referred noise to 500 MHz
* ============================================================================
* noise.sp   output noise referred by the midband transimpedance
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

.control
set num_threads=1
op
let check_vrefn = v(xh.xtop.vrefn)
let check_vsgp  = v(avdd) - v(xh.xtop.vrefp)
let check_vrail = v(xh.xtop.vrail)
echo "check_vrefn = $&check_vrefn"
echo "check_vsgp = $&check_vsgp"
echo "check_vrail = $&check_vrail"

ac lin 1 10meg 10meg
let zt = abs(v(out) - v(ref))
set ztmid = $&zt

* The integral starts at 1 MHz, below which the replica filter and the
* regulator shape the noise and the data carries little energy.
noise v(out,ref) iphoto dec 20 1meg 500meg
setplot noise2
let in_rms_ua = onoise_total / $ztmid * 1e6
echo "gate_in_rms_ua = $&in_rms_ua"
.endc
.end
