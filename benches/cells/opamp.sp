GWALT opamp: input offset of the drawn amplifier as the vrefn buffer
* ============================================================================
* opamp.sp   offset of one buffer, follower on vrefn
* ============================================================================
.include circuits/gwalt_opamp.spice
.include circuits/gwalt_sumbias.spice
.include circuits/gwalt_refn.spice
.nodeset v(xrefn.pg)=1.18 v(xrefn.ng)=0.48 v(vrefn)=0.89

* ----------------------------------------------------------------------------
* supply, reference and bias
* ----------------------------------------------------------------------------
vsupply supply 0 {vdd}
rsupply supply avdd 2

* vrefn through the reference's output impedance
vreference reference 0 0.88
xrsource reference inp 0 sky130_fd_pr__res_high_po w=1 l=30.5   $ 10 kohm

* The summer's bias mirror takes its 1 uA from gwalt_refn's sink. Its first
* sink biases the buffer, and the other three return to avdd because their
* amplifiers are not in this deck.
xrefn avdd 0 vrefn ibias_sum ibias_ldo gwalt_refn
xpb ibias_ldo ibias_ldo avdd avdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbias avdd 0 ibias_sum sink avdd avdd avdd gwalt_sumbias
vbias bias sink 0

* ----------------------------------------------------------------------------
* buffer and its loads
* ----------------------------------------------------------------------------
xbuf avdd 0 inp out out bias gwalt_opamp

* summing network input, 13.5 units to the summing node
xrn1  out  n1  0 sky130_fd_pr__res_high_po w=0.35 l=100
xrn2  n1   n2  0 sky130_fd_pr__res_high_po w=0.35 l=100
xrn3  n2   n3  0 sky130_fd_pr__res_high_po w=0.35 l=100
xrn4  n3   n4  0 sky130_fd_pr__res_high_po w=0.35 l=100
xrn5  n4   n5  0 sky130_fd_pr__res_high_po w=0.35 l=100
xrn6  n5   n6  0 sky130_fd_pr__res_high_po w=0.35 l=100
xrn7  n6   n7  0 sky130_fd_pr__res_high_po w=0.35 l=100
xrn8  n7   n8  0 sky130_fd_pr__res_high_po w=0.35 l=100
xrn9  n8   n9  0 sky130_fd_pr__res_high_po w=0.35 l=100
xrn10 n9   n10 0 sky130_fd_pr__res_high_po w=0.35 l=100
xrn11 n10  n11 0 sky130_fd_pr__res_high_po w=0.35 l=100
xrn12 n11  n12 0 sky130_fd_pr__res_high_po w=0.35 l=100
xrn13 n12  n13 0 sky130_fd_pr__res_high_po w=0.35 l=100
xrnh1 n13  sum 0 sky130_fd_pr__res_high_po w=0.35 l=100
xrnh2 n13  sum 0 sky130_fd_pr__res_high_po w=0.35 l=100
vsum  sum  0 0.7

* monitor pin and tester line
xrmon out mon 0 sky130_fd_pr__res_high_po w=0.35 l=52
cmon  mon 0 22p

.control
set num_threads=1
save inp out vbias#branch
op
let check_ibias_ua = i(vbias) * 1e6
echo "check_ibias_ua = $&check_ibias_ua"

* An amplifier without its bias gives no offset worth reading, so none is printed.
let offset_mv = (v(out) - v(inp)) * 1000
if (check_ibias_ua gt 0.5) and (check_ibias_ua lt 1.5)
  echo "offset_mv = $&offset_mv"
end
.endc
.end
