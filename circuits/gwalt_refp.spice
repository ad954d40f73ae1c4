* ============================================================================
* gwalt_refp.spice   pMOS threshold reference, Vthp0
* ============================================================================

.subckt gwalt_refp avdd avss vrefp

* ----------------------------------------------------------------------------
* current cell
* ----------------------------------------------------------------------------
xmn1c pg nc cg avss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58              $ cascode, holds the mirror ratio over avdd
xmn1 cg ng avss avss sky130_fd_pr__nfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58             $ mirror unit, long L for output resistance
xmn2 ng ng avss avss sky130_fd_pr__nfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58             $ mirror unit, diode
xmp1_1 pg pg avdd avdd sky130_fd_pr__pfet_01v8_lvt w=6 l=2.5 ad=1.74 as=1.74 pd=12.58 ps=12.58       $ K1, subthreshold at Ip
xmp1_2 pg pg avdd avdd sky130_fd_pr__pfet_01v8_lvt w=6 l=2.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmp2c ng pc cp avdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58            $ cascode, keeps K2's drain off the supply
xmp2_1 cp pg pr pr sky130_fd_pr__pfet_01v8_lvt w=6 l=2.5 ad=1.74 as=1.74 pd=12.58 ps=12.58           $ K2, sets the ln(K2/K1) across mr1
xmp2_2 cp pg pr pr sky130_fd_pr__pfet_01v8_lvt w=6 l=2.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmp2_3 cp pg pr pr sky130_fd_pr__pfet_01v8_lvt w=6 l=2.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmp2_4 cp pg pr pr sky130_fd_pr__pfet_01v8_lvt w=6 l=2.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmp2_5 cp pg pr pr sky130_fd_pr__pfet_01v8_lvt w=6 l=2.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmp2_6 cp pg pr pr sky130_fd_pr__pfet_01v8_lvt w=6 l=2.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmp2_7 cp pg pr pr sky130_fd_pr__pfet_01v8_lvt w=6 l=2.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmp2_8 cp pg pr pr sky130_fd_pr__pfet_01v8_lvt w=6 l=2.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmp2_9 cp pg pr pr sky130_fd_pr__pfet_01v8_lvt w=6 l=2.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmp2_10 cp pg pr pr sky130_fd_pr__pfet_01v8_lvt w=6 l=2.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmp2_11 cp pg pr pr sky130_fd_pr__pfet_01v8_lvt w=6 l=2.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmp2_12 cp pg pr pr sky130_fd_pr__pfet_01v8_lvt w=6 l=2.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmp2_13 cp pg pr pr sky130_fd_pr__pfet_01v8_lvt w=6 l=2.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmp2_14 cp pg pr pr sky130_fd_pr__pfet_01v8_lvt w=6 l=2.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmp2_15 cp pg pr pr sky130_fd_pr__pfet_01v8_lvt w=6 l=2.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmp2_16 cp pg pr pr sky130_fd_pr__pfet_01v8_lvt w=6 l=2.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmr1 pr vrefp avdd avdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=14 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ linear-region resistor gated by the output, sets Ip

* ----------------------------------------------------------------------------
* cascode bias
* ----------------------------------------------------------------------------
xmbn nc nc avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42          $ regular Vt, lifts nc about 0.1 V above ng
xmbt nc pg avdd avdd sky130_fd_pr__pfet_01v8_lvt w=6 l=2.5 ad=1.74 as=1.74 pd=12.58 ps=12.58         $ bias current
xmbp pc pc avdd avdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42          $ regular Vt and long L, sets pc about 1.1 V below avdd
xmbs pc ng avss avss sky130_fd_pr__nfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58             $ bias current

* ----------------------------------------------------------------------------
* diode and pairs
* ----------------------------------------------------------------------------
xmn4c na nc cna avss sky130_fd_pr__nfet_01v8_lvt w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58          $ cascode, keeps the sink off the supply
xmn4_1 cna ng avss avss sky130_fd_pr__nfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58          $ I4 sink, 12 units near the threshold-test current
xmn4_2 cna ng avss avss sky130_fd_pr__nfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn4_3 cna ng avss avss sky130_fd_pr__nfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn4_4 cna ng avss avss sky130_fd_pr__nfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn4_5 cna ng avss avss sky130_fd_pr__nfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn4_6 cna ng avss avss sky130_fd_pr__nfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn4_7 cna ng avss avss sky130_fd_pr__nfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn4_8 cna ng avss avss sky130_fd_pr__nfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn4_9 cna ng avss avss sky130_fd_pr__nfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn4_10 cna ng avss avss sky130_fd_pr__nfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn4_11 cna ng avss avss sky130_fd_pr__nfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn4_12 cna ng avss avss sky130_fd_pr__nfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp4 na na avdd avdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58          $ sensing device, same W/L as the threshold test
xma1 da1 na ns1 avdd sky130_fd_pr__pfet_01v8_lvt w=480 l=0.7 nf=20 ad=69.6 as=76.56 pd=245.8 ps=318.38 $ pair 1, wide side, 20x at 0.5 Ip
xmc1 avss pc da1 da1 sky130_fd_pr__pfet_01v8_lvt w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58        $ cascode, body to source, holds the wide side's Vsd
xmb1 nb1 nb1 ns1 avdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.7 ad=6.96 as=6.96 pd=48.58 ps=48.58       $ pair 1, diode side at 2 Ip, L trims the drift
xmi1c nb1 nc cb1 avss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58            $ cascode, keeps the sink off the supply
xmi1_1 cb1 ng avss avss sky130_fd_pr__nfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58          $ pair 1 diode current, 2 Ip
xmi1_2 cb1 ng avss avss sky130_fd_pr__nfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmt1_1 ns1 pg avdd avdd sky130_fd_pr__pfet_01v8_lvt w=6 l=2.5 ad=1.74 as=1.74 pd=12.58 ps=12.58      $ pair 1 tail, 2.5 Ip
xmt1_2 ns1 pg avdd avdd sky130_fd_pr__pfet_01v8_lvt w=6 l=2.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmt1_3 ns1 pg avdd avdd sky130_fd_pr__pfet_01v8_lvt w=6 l=2.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmt1_4 ns1 pg avdd avdd sky130_fd_pr__pfet_01v8_lvt w=6 l=2.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmt1_5 ns1 pg avdd avdd sky130_fd_pr__pfet_01v8_lvt w=6 l=2.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xma2 da2 nb1 ns2 avdd sky130_fd_pr__pfet_01v8_lvt w=480 l=0.7 nf=20 ad=69.6 as=76.56 pd=245.8 ps=318.38 $ pair 2, wide side, 20x at 0.5 Ip
xmc2 avss pc da2 da2 sky130_fd_pr__pfet_01v8_lvt w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58        $ cascode, body to source, holds the wide side's Vsd
xmb2 nb2 nb2 ns2 avdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.7 ad=6.96 as=6.96 pd=48.58 ps=48.58       $ pair 2, diode side at 2 Ip
xmi2c nb2 nc cb2 avss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58            $ cascode, keeps the sink off the supply
xmi2_1 cb2 ng avss avss sky130_fd_pr__nfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58          $ pair 2 diode current, 2 Ip
xmi2_2 cb2 ng avss avss sky130_fd_pr__nfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmt2_1 ns2 pg avdd avdd sky130_fd_pr__pfet_01v8_lvt w=6 l=2.5 ad=1.74 as=1.74 pd=12.58 ps=12.58      $ pair 2 tail, 2.5 Ip
xmt2_2 ns2 pg avdd avdd sky130_fd_pr__pfet_01v8_lvt w=6 l=2.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmt2_3 ns2 pg avdd avdd sky130_fd_pr__pfet_01v8_lvt w=6 l=2.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmt2_4 ns2 pg avdd avdd sky130_fd_pr__pfet_01v8_lvt w=6 l=2.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmt2_5 ns2 pg avdd avdd sky130_fd_pr__pfet_01v8_lvt w=6 l=2.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xma3 da3 nb2 ns3 avdd sky130_fd_pr__pfet_01v8_lvt w=480 l=0.7 nf=20 ad=69.6 as=76.56 pd=245.8 ps=318.38 $ pair 3, wide side, 20x at 0.5 Ip
xmc3 avss pc da3 da3 sky130_fd_pr__pfet_01v8_lvt w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58        $ cascode, body to source, holds the wide side's Vsd
xmb3 nb3 nb3 ns3 avdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.7 ad=6.96 as=6.96 pd=48.58 ps=48.58       $ pair 3, diode side at 2 Ip
xmi3c nb3 nc cb3 avss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58            $ cascode, keeps the sink off the supply
xmi3_1 cb3 ng avss avss sky130_fd_pr__nfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58          $ pair 3 diode current, 2 Ip
xmi3_2 cb3 ng avss avss sky130_fd_pr__nfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmt3_1 ns3 pg avdd avdd sky130_fd_pr__pfet_01v8_lvt w=6 l=2.5 ad=1.74 as=1.74 pd=12.58 ps=12.58      $ pair 3 tail, 2.5 Ip
xmt3_2 ns3 pg avdd avdd sky130_fd_pr__pfet_01v8_lvt w=6 l=2.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmt3_3 ns3 pg avdd avdd sky130_fd_pr__pfet_01v8_lvt w=6 l=2.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmt3_4 ns3 pg avdd avdd sky130_fd_pr__pfet_01v8_lvt w=6 l=2.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmt3_5 ns3 pg avdd avdd sky130_fd_pr__pfet_01v8_lvt w=6 l=2.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xma4 da4 nb3 ns4 avdd sky130_fd_pr__pfet_01v8_lvt w=480 l=0.7 nf=20 ad=69.6 as=76.56 pd=245.8 ps=318.38 $ pair 4, wide side, 20x at 0.5 Ip
xmc4 avss pc da4 da4 sky130_fd_pr__pfet_01v8_lvt w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58        $ cascode, body to source, holds the wide side's Vsd
xmb4 vrefp vrefp ns4 avdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.7 ad=6.96 as=6.96 pd=48.58 ps=48.58   $ pair 4, diode side at 2 Ip
xmi4c vrefp nc cref avss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58         $ cascode, keeps the sink off the supply
xmi4_1 cref ng avss avss sky130_fd_pr__nfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58         $ pair 4 diode current, 2 Ip
xmi4_2 cref ng avss avss sky130_fd_pr__nfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmt4_1 ns4 pg avdd avdd sky130_fd_pr__pfet_01v8_lvt w=6 l=2.5 ad=1.74 as=1.74 pd=12.58 ps=12.58      $ pair 4 tail, 2.5 Ip
xmt4_2 ns4 pg avdd avdd sky130_fd_pr__pfet_01v8_lvt w=6 l=2.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmt4_3 ns4 pg avdd avdd sky130_fd_pr__pfet_01v8_lvt w=6 l=2.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmt4_4 ns4 pg avdd avdd sky130_fd_pr__pfet_01v8_lvt w=6 l=2.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmt4_5 ns4 pg avdd avdd sky130_fd_pr__pfet_01v8_lvt w=6 l=2.5 ad=1.74 as=1.74 pd=12.58 ps=12.58

* ----------------------------------------------------------------------------
* start-up
* ----------------------------------------------------------------------------
* The kick pulls pg into ng while ng is low or avdd - vrefp is small. The
* second test is needed because a high vrefp turns mr1 off and starves the cell.
xmu1 nu1 avss avdd avdd sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42      $ weak pull-up
xmu2 nu2 avss nu1 avdd sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42       $ weak pull-up, stacked
xmu3 nu3 avss nu2 avdd sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42       $ weak pull-up, stacked
xmu4 nx avss nu3 avdd sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42        $ weak pull-up, stacked
xms_1 nx ng nm avss sky130_fd_pr__nfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58              $ sense, outweighs the pull-up once Ip flows
xms_2 nx ng nm avss sky130_fd_pr__nfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms_3 nx ng nm avss sky130_fd_pr__nfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms_4 nx ng nm avss sky130_fd_pr__nfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms_5 nx ng nm avss sky130_fd_pr__nfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms_6 nx ng nm avss sky130_fd_pr__nfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms_7 nx ng nm avss sky130_fd_pr__nfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms_8 nx ng nm avss sky130_fd_pr__nfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmv nm ny avss avss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58              $ in series, so the kick holds while vrefp sits high
xmw ny vrefp avdd avdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ detector, long L keeps its trip point high
xmd1 ny vrefp nd1 avss sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42       $ weak pull-down, inverter with mw
xmd2 nd1 vrefp nd2 avss sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42      $ weak pull-down, stacked
xmd3 nd2 vrefp nd3 avss sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42      $ weak pull-down, stacked
xmd4 nd3 vrefp avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42     $ weak pull-down, stacked
xmk pg nx ng avss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42         $ kick, current limited by its length

* ----------------------------------------------------------------------------
* wire loads
* ----------------------------------------------------------------------------
cw_pg pg avdd 10f
cw_ng ng avss 10f
cw_na na avdd 5f
cw_ns1 ns1 avdd 5f
cw_ns2 ns2 avdd 5f
cw_ns3 ns3 avdd 5f
cw_ns4 ns4 avdd 5f
cw_nb1 nb1 avdd 5f
cw_nb2 nb2 avdd 5f
cw_nb3 nb3 avdd 5f
cw_nx nx avss 5f
cw_vrefp vrefp avdd 20f
cw_nc nc avss 5f
cw_pc pc avdd 5f
cw_ny ny avss 5f
.ends
