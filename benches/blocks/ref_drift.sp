* ============================================================================
* ref_drift.sp   threshold references over 0, 27 and 70 C
* ============================================================================
.include ../../build/header/tt.spice
.include ../../circuits/gwalt_refn.spice
.include ../../circuits/gwalt_refp.spice

.param supply=1.8

vddn avdd_n 0 {supply}
vddp avdd_p 0 {supply}
vsum ibias_sum 0 0.9
vldo ibias_ldo 0 0.9

xrefn avdd_n 0 vrefn ibias_sum ibias_ldo gwalt_refn
xrefp avdd_p 0 vrefp gwalt_refp
xloadn 0 vrefn 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xloadp avdd_p vrefp avdd_p avdd_p sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
cwn vrefn 0 50f
cwp vrefp 0 50f

.nodeset v(xrefn.pg)=0.95 v(xrefn.ng)=0.48 v(vrefn)=0.88
.nodeset v(xrefp.pg)=1.45 v(xrefp.ng)=0.46 v(xrefp.nc)=0.63 v(xrefp.pc)=0.68 v(xrefp.na)=1.47 v(xrefp.nb1)=1.27 v(xrefp.nb2)=1.09 v(xrefp.nb3)=0.92 v(xrefp.nx)=0.01 v(xrefp.ny)=1.78 v(vrefp)=0.76

.control
set num_threads=1

* one operating point a temperature
foreach t 0 27 70
  option temp=$t
  op
  let vp = v(avdd_p) - v(vrefp)
  let in = -i(vddn) - i(vsum) - i(vldo)
  let ip = -i(vddp)
  set n$t = "$&v(vrefn)"
  set p$t = "$&vp"
  echo "T $t C   vrefn $&v(vrefn)   avdd-vrefp $&vp   ng(refn) $&v(xrefn.ng)   ng(refp) $&v(xrefp.ng)   I(refn) $&in   I(refp) $&ip"
end

* drift, end to end and spread
let dn = ($n70 - $n0) * 1000
let dp = ($p70 - $p0) * 1000
let sn = (max(max($n0, $n27), $n70) - min(min($n0, $n27), $n70)) * 1000
let sp = (max(max($p0, $p27), $p70) - min(min($p0, $p27), $p70)) * 1000
echo "vrefn drift 0 to 70 C        $&dn mV  (spread $&sn mV)"
echo "avdd-vrefp drift 0 to 70 C   $&dp mV  (spread $&sp mV)"
.endc
.end
