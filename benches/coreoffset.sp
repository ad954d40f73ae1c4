GWALT coreoffset: dark OUT - REF of the core alone
* ============================================================================
* coreoffset.sp   dark output offset of the drawn core
* ============================================================================
.include circuits/gwalt_tia.spice
.include circuits/gwalt_core.spice

* regulator output, about 2 ohm from its loop and the 20 pF decap
vregulator regulated 0 {vrail}
rregulator regulated vrail 2
rdecap     vrail     decap 1
cdecap     decap     0     20p

* photodiode, dark, 200 fF with its cathode on the rail, through 50 ohm
cphoto vrail anode 200f
rphoto anode in 50

* limiting amplifier inputs
xlaout out 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xlaref ref 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5

xcore vrail 0 in out ref gwalt_core

.control
set num_threads=1
op
let rail = v(vrail)
echo "check_rail = $&rail"
let offset = (v(out) - v(ref)) * 1000
echo "offset_mv = $&offset"
.endc
.end
