* ============================================================================
* gwalt_sumbias.spice   bias mirror for the summer's amplifiers
* ============================================================================

.subckt gwalt_sumbias avdd avss ibias_sum sink0 sink1 sink2 sink3

* ----------------------------------------------------------------------------
* input diode
* ----------------------------------------------------------------------------
* 1 uA pulled from ibias_sum by the nMOS reference
xmpd  ibias_sum ibias_sum avdd avdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
*   long L for mirror accuracy at 1 uA
xmpm  nbias     ibias_sum avdd avdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
*   1:1 copy into the nMOS diode
xmnd  nbias     nbias     avss avss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
*   long L, matched to the sinks

* ----------------------------------------------------------------------------
* sinks, 1 uA to each amplifier
* ----------------------------------------------------------------------------
xms0  sink0 nbias avss avss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
*   1:1 with xmnd
xms1  sink1 nbias avss avss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xms2  sink2 nbias avss avss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xms3  sink3 nbias avss avss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends gwalt_sumbias
