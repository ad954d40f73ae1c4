* ============================================================================
* gwalt_refp.spice   pMOS threshold reference, Vthp0
* ============================================================================

.subckt gwalt_refp avdd avss vrefp

* ----------------------------------------------------------------------------
* current cell
* ----------------------------------------------------------------------------
xmn1 pg ng avss avss sky130_fd_pr__nfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58     $ mirror unit
xmn2 ng ng avss avss sky130_fd_pr__nfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58     $ mirror unit, diode
xmp1_1 pg pg avdd avdd sky130_fd_pr__pfet_01v8_lvt w=6 l=2.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ K1, subthreshold
xmp1_2 pg pg avdd avdd sky130_fd_pr__pfet_01v8_lvt w=6 l=2.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmp2_1 ng pg pr pr sky130_fd_pr__pfet_01v8_lvt w=6 l=2.5 ad=1.74 as=1.74 pd=12.58 ps=12.58   $ K2, subthreshold
xmp2_2 ng pg pr pr sky130_fd_pr__pfet_01v8_lvt w=6 l=2.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmp2_3 ng pg pr pr sky130_fd_pr__pfet_01v8_lvt w=6 l=2.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmp2_4 ng pg pr pr sky130_fd_pr__pfet_01v8_lvt w=6 l=2.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmp2_5 ng pg pr pr sky130_fd_pr__pfet_01v8_lvt w=6 l=2.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmp2_6 ng pg pr pr sky130_fd_pr__pfet_01v8_lvt w=6 l=2.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmp2_7 ng pg pr pr sky130_fd_pr__pfet_01v8_lvt w=6 l=2.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmp2_8 ng pg pr pr sky130_fd_pr__pfet_01v8_lvt w=6 l=2.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmp2_9 ng pg pr pr sky130_fd_pr__pfet_01v8_lvt w=6 l=2.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmp2_10 ng pg pr pr sky130_fd_pr__pfet_01v8_lvt w=6 l=2.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmp2_11 ng pg pr pr sky130_fd_pr__pfet_01v8_lvt w=6 l=2.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmp2_12 ng pg pr pr sky130_fd_pr__pfet_01v8_lvt w=6 l=2.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmp2_13 ng pg pr pr sky130_fd_pr__pfet_01v8_lvt w=6 l=2.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmp2_14 ng pg pr pr sky130_fd_pr__pfet_01v8_lvt w=6 l=2.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmp2_15 ng pg pr pr sky130_fd_pr__pfet_01v8_lvt w=6 l=2.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmp2_16 ng pg pr pr sky130_fd_pr__pfet_01v8_lvt w=6 l=2.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmr1 pr vrefp avdd avdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ linear-region resistor, sets Ip

* ----------------------------------------------------------------------------
* diode and pairs
* ----------------------------------------------------------------------------
xmn4_1 na ng avss avss sky130_fd_pr__nfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ I4 sink
xmn4_2 na ng avss avss sky130_fd_pr__nfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn4_3 na ng avss avss sky130_fd_pr__nfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn4_4 na ng avss avss sky130_fd_pr__nfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn4_5 na ng avss avss sky130_fd_pr__nfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn4_6 na ng avss avss sky130_fd_pr__nfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn4_7 na ng avss avss sky130_fd_pr__nfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn4_8 na ng avss avss sky130_fd_pr__nfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn4_9 na ng avss avss sky130_fd_pr__nfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn4_10 na ng avss avss sky130_fd_pr__nfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn4_11 na ng avss avss sky130_fd_pr__nfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn4_12 na ng avss avss sky130_fd_pr__nfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp4 na na avdd avdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ sensing device, same W/L as the threshold test
xma1 avss na ns1 avdd sky130_fd_pr__pfet_01v8_lvt w=960 l=1.2 nf=40 ad=139.2 as=146.16 pd=491.6 ps=564.18 $ pair 1, wide side
xmb1 nb1 nb1 ns1 avdd sky130_fd_pr__pfet_01v8_lvt w=24 l=1.2 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ pair 1, diode side
xmi1 nb1 ng avss avss sky130_fd_pr__nfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ pair 1 diode current
xmt1_1 ns1 pg avdd avdd sky130_fd_pr__pfet_01v8_lvt w=6 l=2.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ pair 1 tail
xmt1_2 ns1 pg avdd avdd sky130_fd_pr__pfet_01v8_lvt w=6 l=2.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmt1_3 ns1 pg avdd avdd sky130_fd_pr__pfet_01v8_lvt w=6 l=2.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xma2 avss nb1 ns2 avdd sky130_fd_pr__pfet_01v8_lvt w=960 l=1.2 nf=40 ad=139.2 as=146.16 pd=491.6 ps=564.18 $ pair 2, wide side
xmb2 nb2 nb2 ns2 avdd sky130_fd_pr__pfet_01v8_lvt w=24 l=1.2 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ pair 2, diode side
xmi2 nb2 ng avss avss sky130_fd_pr__nfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ pair 2 diode current
xmt2_1 ns2 pg avdd avdd sky130_fd_pr__pfet_01v8_lvt w=6 l=2.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ pair 2 tail
xmt2_2 ns2 pg avdd avdd sky130_fd_pr__pfet_01v8_lvt w=6 l=2.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmt2_3 ns2 pg avdd avdd sky130_fd_pr__pfet_01v8_lvt w=6 l=2.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xma3 avss nb2 ns3 avdd sky130_fd_pr__pfet_01v8_lvt w=960 l=1.2 nf=40 ad=139.2 as=146.16 pd=491.6 ps=564.18 $ pair 3, wide side
xmb3 nb3 nb3 ns3 avdd sky130_fd_pr__pfet_01v8_lvt w=24 l=1.2 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ pair 3, diode side
xmi3 nb3 ng avss avss sky130_fd_pr__nfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ pair 3 diode current
xmt3_1 ns3 pg avdd avdd sky130_fd_pr__pfet_01v8_lvt w=6 l=2.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ pair 3 tail
xmt3_2 ns3 pg avdd avdd sky130_fd_pr__pfet_01v8_lvt w=6 l=2.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmt3_3 ns3 pg avdd avdd sky130_fd_pr__pfet_01v8_lvt w=6 l=2.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xma4 avss nb3 ns4 avdd sky130_fd_pr__pfet_01v8_lvt w=960 l=1.2 nf=40 ad=139.2 as=146.16 pd=491.6 ps=564.18 $ pair 4, wide side
xmb4 vrefp vrefp ns4 avdd sky130_fd_pr__pfet_01v8_lvt w=24 l=1.2 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ pair 4, diode side
xmi4 vrefp ng avss avss sky130_fd_pr__nfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ pair 4 diode current
xmt4_1 ns4 pg avdd avdd sky130_fd_pr__pfet_01v8_lvt w=6 l=2.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ pair 4 tail
xmt4_2 ns4 pg avdd avdd sky130_fd_pr__pfet_01v8_lvt w=6 l=2.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmt4_3 ns4 pg avdd avdd sky130_fd_pr__pfet_01v8_lvt w=6 l=2.5 ad=1.74 as=1.74 pd=12.58 ps=12.58

* ----------------------------------------------------------------------------
* start-up
* ----------------------------------------------------------------------------
xmu1 pg vrefp nu avss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ kick, on while vrefp sits high
xmu2 nu vrefp ng avss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ stacked to cut leakage once started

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
cw_vrefp vrefp avdd 20f
.ends
