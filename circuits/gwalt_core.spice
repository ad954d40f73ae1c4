* ============================================================================
* gwalt_core.spice   TIA and dark replica, differential output
* ============================================================================

.subckt gwalt_core vrail avss in out ref

* signal TIA
xtia    vrail avss in      out     gwalt_tia

* dark replica
xreplica vrail avss in_dark out_dark gwalt_tia
xcdark  in_dark avss sky130_fd_pr__cap_mim_m3_1 w=9.8 l=9.8   $ 200 fF, stands in for the photodiode

* replica filter
* 10 kohm and 1 pF put the corner near 16 MHz, so replica noise is cut
* above the data band while REF settles in about 50 ns.
xrref   out_dark ref avss sky130_fd_pr__res_high_po w=1 l=30.5   $ 10 kohm, 1 um wide like Rf
xcref   ref avss sky130_fd_pr__cap_mim_m3_1 w=22 l=22            $ 1 pF

.ends gwalt_core
