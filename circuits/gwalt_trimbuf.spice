* ============================================================================
* gwalt_trimbuf.spice   trim pin buffer, two inverters
* ============================================================================

.subckt gwalt_trimbuf dvdd dvss trim code

* input inverter
xn1 trimb trim dvss dvss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ minimum, static pin
xp1 trimb trim dvdd dvdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26   $ twice n for a centred threshold

* output inverter
xn2 code trimb dvss dvss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ drives five gate pairs of the tree
xp2 code trimb dvdd dvdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94  $ twice n

.ends gwalt_trimbuf
