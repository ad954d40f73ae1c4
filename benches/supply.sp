GWALT supply: AVDD to rail and to OUT - REF, 1 to 50 MHz
* ============================================================================
* supply.sp   supply transfer of the whole channel
* ============================================================================
.include benches/gwalt_harness.spice
.include circuits/gwalt_top.spice
.include benches/gwalt_ctrl_op.spice
.include circuits/gwalt_summer.spice
.include circuits/gwalt_core.spice
.include benches/nodeset.inc

* ripple ahead of the 2 ohm bond wire and grid, dark
vsupply  supply  0 {vdd} ac 1
vdsupply dsupply 0 {dvdd}
iphoto   supply  anode 0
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

* transfers referred to the macro's own AVDD pin, after the 2 ohm
ac dec 50 100k 100meg
let railgain = db(v(xh.xtop.vrail) / v(avdd))
let outgain  = db((v(out) - v(ref)) / v(avdd))
meas ac rail1  find railgain at=1meg
meas ac rail5  find railgain at=5meg
meas ac rail50 find railgain at=50meg
meas ac out1   find outgain  at=1meg
meas ac out5   find outgain  at=5meg
meas ac out50  find outgain  at=50meg
echo "gate_avdd_rail_1mhz_db = $&rail1"
echo "gate_avdd_rail_5mhz_db = $&rail5"
echo "gate_avdd_rail_50mhz_db = $&rail50"
echo "gate_avdd_outref_1mhz_db = $&out1"
echo "gate_avdd_outref_5mhz_db = $&out5"
echo "gate_avdd_outref_50mhz_db = $&out50"
.endc
.end
