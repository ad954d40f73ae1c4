GWALT refn: vrefn of the reference alone, loaded by its next stages
* ============================================================================
* refn.sp   vrefn of the drawn nMOS reference
* ============================================================================
.include circuits/gwalt_refn.spice
.include circuits/gwalt_sumbias.spice
.include circuits/gwalt_opamp.spice
.nodeset v(xrefn.pg)=1.18 v(xrefn.ng)=0.48 v(vrefn)=0.89

* ----------------------------------------------------------------------------
* supply and reference
* ----------------------------------------------------------------------------
vsupply supply 0 {vdd}
rsupply supply avdd 2

xrefn avdd 0 vrefn ibias_sum ibias_ldo gwalt_refn

* ----------------------------------------------------------------------------
* loads
* ----------------------------------------------------------------------------
* The summer's bias mirror takes ibias_sum, and its first sink biases the
* vrefn buffer. Its other three sinks feed amplifiers that are not in this
* deck, so their drains return to avdd.
xbias avdd 0 ibias_sum ib_refn avdd avdd avdd gwalt_sumbias
xbufn avdd 0 vrefn buffered buffered ib_refn gwalt_opamp
cw_vrefn vrefn 0 30f

* regulator's bias diode, as xpb in gwalt_ldo
xpb ibias_ldo ibias_ldo avdd avdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

.control
set num_threads=1
save vrefn
op
let check_vrefn = v(vrefn)
echo "check_vrefn = $&check_vrefn"

* A reference outside its window never started, so no figure is printed.
let vrefn_mv = check_vrefn * 1000
if (check_vrefn gt 0.76) and (check_vrefn lt 0.99)
  echo "vrefn_mv = $&vrefn_mv"
end
.endc
.end
