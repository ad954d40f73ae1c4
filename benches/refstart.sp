GWALT refstart: both references from a 10 us supply ramp, with the stages that load them
* ============================================================================
* refstart.sp   reference start-up under mismatch
* ============================================================================
.include circuits/gwalt_opamp.spice
.include circuits/gwalt_sumbias.spice

* ----------------------------------------------------------------------------
* supplies and bandgap as the harness gives them
* ----------------------------------------------------------------------------
* A 20 mV step with a 1 ns edge at 100 us, once both have started, shows how
* well each reference's loop is damped in this sample.
vsupply  supply  0 pwl(0 0 10u {vdd} 100u {vdd} 100.001u {vdd+0.02})
rsupply  supply  avdd 2

vbandgap bandgap 0 1.2
rbandgap bandgap vbg 1k

* ----------------------------------------------------------------------------
* references and what gwalt_top hangs on their outputs
* ----------------------------------------------------------------------------
* Only the stages that load a reference node are here: the summer's bias
* mirror with the four amplifiers it biases, whose buffer inputs take vrefn
* and vrefp, and the pMOS gates that gwalt_ldo hangs on ibias_ldo. The
* summing network and the regulator's loop load neither reference, and
* leaving them out halves the run.
xrefn avdd 0 vrefn ibias_sum ibias_ldo gwalt_refn
xrefp avdd 0 vrefp gwalt_refp

xbias avdd 0 ibias_sum ib_refn ib_refp ib_vbg ib_sum gwalt_sumbias
xbufn avdd 0 vrefn refn_buf refn_buf ib_refn gwalt_opamp
xbufp avdd 0 vrefp refp_buf refp_buf ib_refp gwalt_opamp
xbufg avdd 0 vbg   vbg_buf  vbg_buf  ib_vbg  gwalt_opamp
xsumamp avdd 0 vbg_buf sum_out sum_out ib_sum gwalt_opamp

* gwalt_ldo's bias diode and the three mirrors on its gate
xpb    ibias_ldo ibias_ldo avdd avdd sky130_fd_pr__pfet_01v8 w=4  l=2      ad=1.16 as=1.16 pd=8.58  ps=8.58
xptail 0         ibias_ldo avdd avdd sky130_fd_pr__pfet_01v8 w=16 l=2 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xpn    0         ibias_ldo avdd avdd sky130_fd_pr__pfet_01v8 w=8  l=2 nf=2 ad=1.16 as=2.32 pd=8.58  ps=17.16
xpnc   0         ibias_ldo avdd avdd sky130_fd_pr__pfet_01v8 w=4  l=2      ad=1.16 as=1.16 pd=8.58  ps=8.58

* buffer outputs through the network's and the MON resistors to the tester
xmonn refn_buf mon_refn 0 sky130_fd_pr__res_high_po w=0.35 l=52
xmonp refp_buf mon_refp 0 sky130_fd_pr__res_high_po w=0.35 l=52
cmon_refn mon_refn 0 22p
cmon_refp mon_refp 0 22p

* gwalt_top wire loads
cw_vrefn     vrefn     0 30f
cw_vrefp     vrefp     0 30f
cw_ibias_sum ibias_sum 0 30f
cw_ibias_ldo ibias_ldo 0 30f

* KLU gives the same waveform as the default solver here in four fifths of
* the time.
.option klu

.control
set num_threads=1
* Steps of at most 100 ns: at tt without mismatch the later reference
* settles at 23.74, 23.23 and 23.77 us with steps of at most 25, 50 and
* 100 ns, in half the time of 50 ns (design notes 1.42).
tran 20n 120u 0 100n uic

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
