GWALT sumbias: sink currents of the summer's bias mirror against its input
* ============================================================================
* sumbias.sp   sink currents from gwalt_refn's 1 uA, buffers loaded
* ============================================================================
.include circuits/gwalt_sumbias.spice
.include circuits/gwalt_refn.spice
.include circuits/gwalt_opamp.spice
.nodeset v(xrefn.pg)=1.18 v(xrefn.ng)=0.48 v(vrefn)=0.89

* ----------------------------------------------------------------------------
* supply and reference
* ----------------------------------------------------------------------------
vsupply supply 0 {vdd}
rsupply supply avdd 2

xrefn avdd 0 vrefn ibias_ref ibias_ldo gwalt_refn

* regulator's bias diode, as xpb in gwalt_ldo
xpb ibias_ldo ibias_ldo avdd avdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ----------------------------------------------------------------------------
* mirror and its four amplifiers
* ----------------------------------------------------------------------------
* Zero-volt sources read the input and each sink. The amplifiers follow the
* levels that the summer gives them: vrefn, vrefp, VBG and the summing node.
vin ibias_sum ibias_ref 0
xbias avdd 0 ibias_sum sink0 sink1 sink2 sink3 gwalt_sumbias
vsink0 bias0 sink0 0
vsink1 bias1 sink1 0
vsink2 bias2 sink2 0
vsink3 bias3 sink3 0

vreadp   vrefp  0 {vdd-0.97}
vbandgap vbg    0 1.2
vsumming sum_in 0 0.7
xbufn avdd 0 vrefn  out0 out0 bias0 gwalt_opamp
xbufp avdd 0 vrefp  out1 out1 bias1 gwalt_opamp
xbufg avdd 0 vbg    out2 out2 bias2 gwalt_opamp
xamp  avdd 0 sum_in out3 out3 bias3 gwalt_opamp

.control
set num_threads=1
save vrefn vin#branch vsink0#branch vsink1#branch vsink2#branch vsink3#branch
op
let check_vrefn = v(vrefn)
let check_iin_ua = i(vin) * 1e6
echo "check_vrefn = $&check_vrefn"
echo "check_iin_ua = $&check_iin_ua"

let worst = 0
foreach k 0 1 2 3
  let error = abs(i(vsink$k) / i(vin) - 1)
  let worst = worst + (error - worst) * (error gt worst)
end
let sink_error_pct = 100 * worst

* A reference outside its window never started, so no figure is printed.
if (check_vrefn gt 0.6) and (check_vrefn lt 1.4) and (check_iin_ua gt 0.5)
  echo "sink_error_pct = $&sink_error_pct"
end
.endc
.end
