GWALT refp: avdd - vrefp of the reference alone, loaded by its buffer
* ============================================================================
* refp.sp   avdd - vrefp of the drawn pMOS reference
* ============================================================================
.include circuits/gwalt_refp.spice
.include circuits/gwalt_refn.spice
.include circuits/gwalt_sumbias.spice
.include circuits/gwalt_opamp.spice
.nodeset v(xrefp.pg)={vdd-0.37} v(xrefp.ng)=0.46 v(xrefp.nc)=0.55 v(xrefp.pc)={vdd-1.12}
.nodeset v(xrefp.na)={vdd-0.33} v(xrefp.nb1)={vdd-0.53} v(xrefp.nb2)={vdd-0.71}
.nodeset v(xrefp.nb3)={vdd-0.88} v(xrefp.nx)=0.01 v(xrefp.ny)={vdd-0.02} v(vrefp)={vdd-0.98}
.nodeset v(xrefn.pg)=1.18 v(xrefn.ng)=0.48 v(vrefn)=0.89

* ----------------------------------------------------------------------------
* supply and reference
* ----------------------------------------------------------------------------
vsupply supply 0 {vdd}
rsupply supply avdd 2

xrefp avdd 0 vrefp gwalt_refp

* ----------------------------------------------------------------------------
* buffer and its bias
* ----------------------------------------------------------------------------
* The summer's bias mirror takes its 1 uA from gwalt_refn's sink, and its
* second sink biases the vrefp buffer. The other three sinks feed amplifiers
* that are not in this deck, so their drains return to avdd.
xrefn avdd 0 vrefn ibias_sum ibias_ldo gwalt_refn
xpb ibias_ldo ibias_ldo avdd avdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
cw_vrefn vrefn 0 30f
xbias avdd 0 ibias_sum avdd ib_refp avdd avdd gwalt_sumbias
xbufp avdd 0 vrefp buffered buffered ib_refp gwalt_opamp
cw_vrefp vrefp 0 30f

.control
set num_threads=1
save avdd vrefp
op
let check_vsgp = v(avdd) - v(vrefp)
echo "check_vsgp = $&check_vsgp"

* A reference outside its window never started, so no figure is printed.
let vsgp_mv = check_vsgp * 1000
if (check_vsgp gt 0.86) and (check_vsgp lt 1.09)
  echo "vsgp_mv = $&vsgp_mv"
end
.endc
.end
