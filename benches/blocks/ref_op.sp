* ============================================================================
* ref_op.sp   threshold references, operating point and start-up
* ============================================================================
.include ../../build/header/tt.spice
.include ../../circuits/gwalt_refn.spice
.include ../../circuits/gwalt_refp.spice

.param supply=1.8
.temp 27

* ----------------------------------------------------------------------------
* supplies and sink pins
* ----------------------------------------------------------------------------
vddn avdd_n 0 {supply}
vddp avdd_p 0 {supply}
vsum ibias_sum 0 0.9
vldo ibias_ldo 0 0.9

* ----------------------------------------------------------------------------
* references with follower inputs and wiring
* ----------------------------------------------------------------------------
xrefn avdd_n 0 vrefn ibias_sum ibias_ldo gwalt_refn
xrefp avdd_p 0 vrefp gwalt_refp
xloadn 0 vrefn 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xloadp avdd_p vrefp avdd_p avdd_p sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
cwn vrefn 0 50f
cwp vrefp 0 50f

* ----------------------------------------------------------------------------
* second pair on a 10 us supply ramp, for start-up
* ----------------------------------------------------------------------------
vrampn avdd_rn 0 pwl(0 0 10u {supply})
vrampp avdd_rp 0 pwl(0 0 10u {supply})
vsumr ibias_sumr 0 0.9
vldor ibias_ldor 0 0.9
xrampn avdd_rn 0 vrefn_r ibias_sumr ibias_ldor gwalt_refn
xrampp avdd_rp 0 vrefp_r gwalt_refp
xloadnr 0 vrefn_r 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xloadpr avdd_rp vrefp_r avdd_rp avdd_rp sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
cwnr vrefn_r 0 50f
cwpr vrefp_r 0 50f

.nodeset v(xrefn.pg)=0.95 v(xrefn.ng)=0.48 v(vrefn)=0.88
.nodeset v(xrefp.pg)=1.45 v(xrefp.ng)=0.46 v(xrefp.nc)=0.63 v(xrefp.pc)=0.68 v(xrefp.na)=1.47 v(xrefp.nb1)=1.27 v(xrefp.nb2)=1.09 v(xrefp.nb3)=0.92 v(xrefp.nx)=0.01 v(xrefp.ny)=1.78 v(vrefp)=0.76

.control
set num_threads=1

* operating point
op
let vp = v(avdd_p) - v(vrefp)
let in = -i(vddn) - i(vsum) - i(vldo)
let ip = -i(vddp)
let isum = -i(vsum)
let ildo = -i(vldo)
echo "vrefn         $&v(vrefn) V"
echo "avdd-vrefp    $&vp V"
echo "refn current  $&in A (sinks $&isum $&ildo)"
echo "refp current  $&ip A"
set nop = "$&v(vrefn)"
set pop = "$&vp"
echo "started       ng(refn) $&v(xrefn.ng) ng(refp) $&v(xrefp.ng) nx(refn) $&v(xrefn.nx)"

* sink compliance
alter vsum dc=0.4
alter vldo dc=1.6
op
let isum = -i(vsum)
let ildo = -i(vldo)
echo "sinks at 0.4 V and avdd-0.2 V   $&isum $&ildo A"
alter vsum dc=0.9
alter vldo dc=0.9

* supply sensitivity
alter vddn dc=1.7
alter vddp dc=1.7
op
set n17 = "$&v(vrefn)"
let vp = v(avdd_p) - v(vrefp)
set p17 = "$&vp"
alter vddn dc=1.9
alter vddp dc=1.9
op
let dn = (v(vrefn) - $n17) / 0.2
let dp = (v(avdd_p) - v(vrefp) - $p17) / 0.2
echo "d(vrefn)/d(avdd)       $&dn"
echo "d(avdd-vrefp)/d(avdd)  $&dp"

* start-up from a 10 us ramp, band about the operating point, counted from t = 0
tran 20n 60u uic
let last = length(time) - 1
let en = abs(v(vrefn_r) - $nop) / $nop
let ep = abs(v(avdd_rp) - v(vrefp_r) - $pop) / $pop
let enend = en[last]
let epend = ep[last]
meas tran tsn when en=0.01 cross=last
meas tran tsp when ep=0.01 cross=last
echo "deviation at 60 us   refn $&enend  refp $&epend  (a start-up time counts only below 0.01)"
echo "start-up 1% refn $&tsn s refp $&tsp s"
.endc
.end
