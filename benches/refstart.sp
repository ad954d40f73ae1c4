GWALT refstart: both references from a 10 us supply ramp, loaded as in the channel
* ============================================================================
* refstart.sp   reference start-up under mismatch
* ============================================================================
.include circuits/gwalt_summer.spice

* ----------------------------------------------------------------------------
* supplies, bandgap and trim code 16 as the harness gives them
* ----------------------------------------------------------------------------
* A 20 mV step with a 1 ns edge at 100 us, once both have started, shows how
* well each reference's loop is damped in this sample.
vsupply  supply  0 pwl(0 0 10u {vdd} 100u {vdd} 100.001u {vdd+0.02})
vdsupply dsupply 0 pwl(0 0 10u {dvdd})
rsupply  supply  avdd 2
rdsupply dsupply dvdd 2

vbandgap bandgap 0 1.2
rbandgap bandgap vbg 1k

vtrim4 drive4 0 {dvdd}
vtrim3 drive3 0 0
vtrim2 drive2 0 0
vtrim1 drive1 0 0
vtrim0 drive0 0 0
rtrim4 drive4 trim4 1k
rtrim3 drive3 trim3 1k
rtrim2 drive2 trim2 1k
rtrim1 drive1 trim1 1k
rtrim0 drive0 trim0 1k

xtrim4 dvdd 0 trim4 code4 gwalt_trimbuf
xtrim3 dvdd 0 trim3 code3 gwalt_trimbuf
xtrim2 dvdd 0 trim2 code2 gwalt_trimbuf
xtrim1 dvdd 0 trim1 code1 gwalt_trimbuf
xtrim0 dvdd 0 trim0 code0 gwalt_trimbuf

* ----------------------------------------------------------------------------
* references and the blocks that gwalt_top hangs on them
* ----------------------------------------------------------------------------
xrefn avdd 0 vrefn ibias_sum ibias_ldo gwalt_refn
xrefp avdd 0 vrefp gwalt_refp
xsum  avdd 0 vbg vrefn vrefp code4 code3 code2 code1 code0 vset mon_refn mon_refp ibias_sum
+ gwalt_summer
xldo  avdd 0 vset vrail vrail mon_rail ibias_ldo gwalt_ldo

* tester lines on the monitor pins
cmon_refn mon_refn 0 22p
cmon_refp mon_refp 0 22p
cmon_rail mon_rail 0 22p

* gwalt_top wire loads
cw_vrefn     vrefn     0 30f
cw_vrefp     vrefp     0 30f
cw_vset      vset      0 40f
cw_vrail     vrail     0 100f
cw_ibias_sum ibias_sum 0 30f
cw_ibias_ldo ibias_ldo 0 30f

.control
set num_threads=1
tran 20n 120u 0 50n uic

* readings just before the supply step
let vrefn = v(vrefn)
let vsgp  = v(avdd) - v(vrefp)
meas tran vrefn_end find vrefn at=99.9u
meas tran vsgp_end find vsgp at=99.9u
echo "vrefn = $&vrefn_end"
echo "vsgp = $&vsgp_end"

* last exit from a 1 mV band about that value, counted from t = 0
let ramp = time lt 100u
let outside_n = (abs(vrefn - vrefn_end) gt 1m) * ramp
let outside_p = (abs(vsgp - vsgp_end) gt 1m) * ramp
let settle_n = vecmax(outside_n * time) * 1e6
let settle_p = vecmax(outside_p * time) * 1e6

* A reading that ends outside 0.6 to 1.4 V never started, so it is given the
* whole run instead of the short time in which a dead node settles.
let dead_n = (vrefn_end lt 0.6) + (vrefn_end gt 1.4)
let dead_p = (vsgp_end lt 0.6) + (vsgp_end gt 1.4)
let settle_n = settle_n * (1 - dead_n) + 100 * dead_n
let settle_p = settle_p * (1 - dead_p) + 100 * dead_p
let settle = settle_n + (settle_p - settle_n) * (settle_p gt settle_n)
echo "settle_n_us = $&settle_n"
echo "settle_p_us = $&settle_p"
echo "settle_us = $&settle"

* records for the damping after the supply step
wrdata refstart_vrefn.txt vrefn
wrdata refstart_vsgp.txt vsgp
.endc
.end
