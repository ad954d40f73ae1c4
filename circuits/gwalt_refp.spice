* ============================================================================
* gwalt_refp.spice   pMOS threshold reference, Vthp0
* ============================================================================

.subckt gwalt_refp avdd avss vrefp

* ----------------------------------------------------------------------------
* current cell
* ----------------------------------------------------------------------------
xmn1c    pg nc cg avss        sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58                      $ cascode, holds the mirror ratio over avdd
xmn1_1   cg ng mn1a1 avss     sky130_fd_pr__nfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58                      $ K1 feed, 6 strings of 6 units, one unit's current
xmn1_2   mn1a1 ng mn1a2 avss  sky130_fd_pr__nfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn1_3   mn1a2 ng mn1a3 avss  sky130_fd_pr__nfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn1_4   mn1a3 ng mn1a4 avss  sky130_fd_pr__nfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn1_5   mn1a4 ng mn1a5 avss  sky130_fd_pr__nfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn1_6   mn1a5 ng avss avss   sky130_fd_pr__nfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn1_7   cg ng mn1b1 avss     sky130_fd_pr__nfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn1_8   mn1b1 ng mn1b2 avss  sky130_fd_pr__nfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn1_9   mn1b2 ng mn1b3 avss  sky130_fd_pr__nfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn1_10  mn1b3 ng mn1b4 avss  sky130_fd_pr__nfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn1_11  mn1b4 ng mn1b5 avss  sky130_fd_pr__nfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn1_12  mn1b5 ng avss avss   sky130_fd_pr__nfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn1_13  cg ng mn1c1 avss     sky130_fd_pr__nfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn1_14  mn1c1 ng mn1c2 avss  sky130_fd_pr__nfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn1_15  mn1c2 ng mn1c3 avss  sky130_fd_pr__nfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn1_16  mn1c3 ng mn1c4 avss  sky130_fd_pr__nfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn1_17  mn1c4 ng mn1c5 avss  sky130_fd_pr__nfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn1_18  mn1c5 ng avss avss   sky130_fd_pr__nfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn1_19  cg ng mn1d1 avss     sky130_fd_pr__nfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn1_20  mn1d1 ng mn1d2 avss  sky130_fd_pr__nfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn1_21  mn1d2 ng mn1d3 avss  sky130_fd_pr__nfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn1_22  mn1d3 ng mn1d4 avss  sky130_fd_pr__nfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn1_23  mn1d4 ng mn1d5 avss  sky130_fd_pr__nfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn1_24  mn1d5 ng avss avss   sky130_fd_pr__nfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn1_25  cg ng mn1e1 avss     sky130_fd_pr__nfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn1_26  mn1e1 ng mn1e2 avss  sky130_fd_pr__nfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn1_27  mn1e2 ng mn1e3 avss  sky130_fd_pr__nfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn1_28  mn1e3 ng mn1e4 avss  sky130_fd_pr__nfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn1_29  mn1e4 ng mn1e5 avss  sky130_fd_pr__nfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn1_30  mn1e5 ng avss avss   sky130_fd_pr__nfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn1_31  cg ng mn1f1 avss     sky130_fd_pr__nfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn1_32  mn1f1 ng mn1f2 avss  sky130_fd_pr__nfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn1_33  mn1f2 ng mn1f3 avss  sky130_fd_pr__nfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn1_34  mn1f3 ng mn1f4 avss  sky130_fd_pr__nfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn1_35  mn1f4 ng mn1f5 avss  sky130_fd_pr__nfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn1_36  mn1f5 ng avss avss   sky130_fd_pr__nfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn2_1   ng ng mn2a1 avss     sky130_fd_pr__nfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58                      $ diode, as xmn1, its area sets every sink's ratio to Ip
xmn2_2   mn2a1 ng mn2a2 avss  sky130_fd_pr__nfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn2_3   mn2a2 ng mn2a3 avss  sky130_fd_pr__nfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn2_4   mn2a3 ng mn2a4 avss  sky130_fd_pr__nfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn2_5   mn2a4 ng mn2a5 avss  sky130_fd_pr__nfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn2_6   mn2a5 ng avss avss   sky130_fd_pr__nfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn2_7   ng ng mn2b1 avss     sky130_fd_pr__nfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn2_8   mn2b1 ng mn2b2 avss  sky130_fd_pr__nfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn2_9   mn2b2 ng mn2b3 avss  sky130_fd_pr__nfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn2_10  mn2b3 ng mn2b4 avss  sky130_fd_pr__nfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn2_11  mn2b4 ng mn2b5 avss  sky130_fd_pr__nfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn2_12  mn2b5 ng avss avss   sky130_fd_pr__nfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn2_13  ng ng mn2c1 avss     sky130_fd_pr__nfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn2_14  mn2c1 ng mn2c2 avss  sky130_fd_pr__nfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn2_15  mn2c2 ng mn2c3 avss  sky130_fd_pr__nfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn2_16  mn2c3 ng mn2c4 avss  sky130_fd_pr__nfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn2_17  mn2c4 ng mn2c5 avss  sky130_fd_pr__nfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn2_18  mn2c5 ng avss avss   sky130_fd_pr__nfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn2_19  ng ng mn2d1 avss     sky130_fd_pr__nfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn2_20  mn2d1 ng mn2d2 avss  sky130_fd_pr__nfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn2_21  mn2d2 ng mn2d3 avss  sky130_fd_pr__nfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn2_22  mn2d3 ng mn2d4 avss  sky130_fd_pr__nfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn2_23  mn2d4 ng mn2d5 avss  sky130_fd_pr__nfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn2_24  mn2d5 ng avss avss   sky130_fd_pr__nfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn2_25  ng ng mn2e1 avss     sky130_fd_pr__nfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn2_26  mn2e1 ng mn2e2 avss  sky130_fd_pr__nfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn2_27  mn2e2 ng mn2e3 avss  sky130_fd_pr__nfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn2_28  mn2e3 ng mn2e4 avss  sky130_fd_pr__nfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn2_29  mn2e4 ng mn2e5 avss  sky130_fd_pr__nfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn2_30  mn2e5 ng avss avss   sky130_fd_pr__nfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn2_31  ng ng mn2f1 avss     sky130_fd_pr__nfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn2_32  mn2f1 ng mn2f2 avss  sky130_fd_pr__nfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn2_33  mn2f2 ng mn2f3 avss  sky130_fd_pr__nfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn2_34  mn2f3 ng mn2f4 avss  sky130_fd_pr__nfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn2_35  mn2f4 ng mn2f5 avss  sky130_fd_pr__nfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn2_36  mn2f5 ng avss avss   sky130_fd_pr__nfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp1_1   pg pg avdd avdd      sky130_fd_pr__pfet_01v8_lvt w=6 l=2.5 ad=1.74 as=1.74 pd=12.58 ps=12.58                  $ K1, subthreshold at Ip, more units than this slow the start at ss
xmp1_2   pg pg avdd avdd      sky130_fd_pr__pfet_01v8_lvt w=6 l=2.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmp1_3   pg pg avdd avdd      sky130_fd_pr__pfet_01v8_lvt w=6 l=2.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmp1_4   pg pg avdd avdd      sky130_fd_pr__pfet_01v8_lvt w=6 l=2.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmp2c    ng pc cp avdd        sky130_fd_pr__pfet_01v8_lvt w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58                    $ cascode, keeps K2's drain off the supply
xmp2_1   cp pg pr pr          sky130_fd_pr__pfet_01v8_lvt w=6 l=2.5 ad=1.74 as=1.74 pd=12.58 ps=12.58                  $ K2, sets the ln(K2/K1) across mr1
xmp2_2   cp pg pr pr          sky130_fd_pr__pfet_01v8_lvt w=6 l=2.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmp2_3   cp pg pr pr          sky130_fd_pr__pfet_01v8_lvt w=6 l=2.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmp2_4   cp pg pr pr          sky130_fd_pr__pfet_01v8_lvt w=6 l=2.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmp2_5   cp pg pr pr          sky130_fd_pr__pfet_01v8_lvt w=6 l=2.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmp2_6   cp pg pr pr          sky130_fd_pr__pfet_01v8_lvt w=6 l=2.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmp2_7   cp pg pr pr          sky130_fd_pr__pfet_01v8_lvt w=6 l=2.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmp2_8   cp pg pr pr          sky130_fd_pr__pfet_01v8_lvt w=6 l=2.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmp2_9   cp pg pr pr          sky130_fd_pr__pfet_01v8_lvt w=6 l=2.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmp2_10  cp pg pr pr          sky130_fd_pr__pfet_01v8_lvt w=6 l=2.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmp2_11  cp pg pr pr          sky130_fd_pr__pfet_01v8_lvt w=6 l=2.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmp2_12  cp pg pr pr          sky130_fd_pr__pfet_01v8_lvt w=6 l=2.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmp2_13  cp pg pr pr          sky130_fd_pr__pfet_01v8_lvt w=6 l=2.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmp2_14  cp pg pr pr          sky130_fd_pr__pfet_01v8_lvt w=6 l=2.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmp2_15  cp pg pr pr          sky130_fd_pr__pfet_01v8_lvt w=6 l=2.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmp2_16  cp pg pr pr          sky130_fd_pr__pfet_01v8_lvt w=6 l=2.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmp2_17  cp pg pr pr          sky130_fd_pr__pfet_01v8_lvt w=6 l=2.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmp2_18  cp pg pr pr          sky130_fd_pr__pfet_01v8_lvt w=6 l=2.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmp2_19  cp pg pr pr          sky130_fd_pr__pfet_01v8_lvt w=6 l=2.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmp2_20  cp pg pr pr          sky130_fd_pr__pfet_01v8_lvt w=6 l=2.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmp2_21  cp pg pr pr          sky130_fd_pr__pfet_01v8_lvt w=6 l=2.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmp2_22  cp pg pr pr          sky130_fd_pr__pfet_01v8_lvt w=6 l=2.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmp2_23  cp pg pr pr          sky130_fd_pr__pfet_01v8_lvt w=6 l=2.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmp2_24  cp pg pr pr          sky130_fd_pr__pfet_01v8_lvt w=6 l=2.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmp2_25  cp pg pr pr          sky130_fd_pr__pfet_01v8_lvt w=6 l=2.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmp2_26  cp pg pr pr          sky130_fd_pr__pfet_01v8_lvt w=6 l=2.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmp2_27  cp pg pr pr          sky130_fd_pr__pfet_01v8_lvt w=6 l=2.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmp2_28  cp pg pr pr          sky130_fd_pr__pfet_01v8_lvt w=6 l=2.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmp2_29  cp pg pr pr          sky130_fd_pr__pfet_01v8_lvt w=6 l=2.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmp2_30  cp pg pr pr          sky130_fd_pr__pfet_01v8_lvt w=6 l=2.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmp2_31  cp pg pr pr          sky130_fd_pr__pfet_01v8_lvt w=6 l=2.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmp2_32  cp pg pr pr          sky130_fd_pr__pfet_01v8_lvt w=6 l=2.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmr1     pr vrefp avdd avdd   sky130_fd_pr__pfet_01v8_lvt w=0.42 l=14 ad=0.1218 as=0.1218 pd=1.42 ps=1.42              $ linear-region resistor gated by the output, sets Ip

* ----------------------------------------------------------------------------
* cascode bias
* ----------------------------------------------------------------------------
xmbn     nc nc avss avss      sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42                  $ regular Vt and long L, nc near 0.63 V for the wide sinks' cascodes
xmbt     nc pg avdd avdd      sky130_fd_pr__pfet_01v8_lvt w=6 l=2.5 ad=1.74 as=1.74 pd=12.58 ps=12.58                  $ bias current
xmbp     pc pc avdd avdd      sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42                   $ regular Vt and long L, sets pc about 1.1 V below avdd
xmbs     pc ng avss avss      sky130_fd_pr__nfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58                      $ bias current

* ----------------------------------------------------------------------------
* sensing devices
* ----------------------------------------------------------------------------
xmp4_1   na na avdd avdd      sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58                   $ the TIA's W and L, 24 copies for matching
xmp4_2   na na avdd avdd      sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp4_3   na na avdd avdd      sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp4_4   na na avdd avdd      sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp4_5   na na avdd avdd      sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp4_6   na na avdd avdd      sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp4_7   na na avdd avdd      sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp4_8   na na avdd avdd      sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp4_9   na na avdd avdd      sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp4_10  na na avdd avdd      sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp4_11  na na avdd avdd      sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp4_12  na na avdd avdd      sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp4_13  na na avdd avdd      sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp4_14  na na avdd avdd      sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp4_15  na na avdd avdd      sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp4_16  na na avdd avdd      sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp4_17  na na avdd avdd      sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp4_18  na na avdd avdd      sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp4_19  na na avdd avdd      sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp4_20  na na avdd avdd      sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp4_21  na na avdd avdd      sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp4_22  na na avdd avdd      sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp4_23  na na avdd avdd      sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp4_24  na na avdd avdd      sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn4c    na nc cna avss       sky130_fd_pr__nfet_01v8_lvt w=144 l=0.5 ad=41.76 as=41.76 pd=288.6 ps=288.6              $ cascode, keeps the sink off the supply
xmn4_1   cna ng avss avss     sky130_fd_pr__nfet_01v8_lvt w=6.5 l=1.5 ad=1.885 as=1.885 pd=13.58 ps=13.58              $ 12 Ip for each sensing device
xmn4_2   cna ng avss avss     sky130_fd_pr__nfet_01v8_lvt w=6.5 l=1.5 ad=1.885 as=1.885 pd=13.58 ps=13.58
xmn4_3   cna ng avss avss     sky130_fd_pr__nfet_01v8_lvt w=6.5 l=1.5 ad=1.885 as=1.885 pd=13.58 ps=13.58
xmn4_4   cna ng avss avss     sky130_fd_pr__nfet_01v8_lvt w=6.5 l=1.5 ad=1.885 as=1.885 pd=13.58 ps=13.58
xmn4_5   cna ng avss avss     sky130_fd_pr__nfet_01v8_lvt w=6.5 l=1.5 ad=1.885 as=1.885 pd=13.58 ps=13.58
xmn4_6   cna ng avss avss     sky130_fd_pr__nfet_01v8_lvt w=6.5 l=1.5 ad=1.885 as=1.885 pd=13.58 ps=13.58
xmn4_7   cna ng avss avss     sky130_fd_pr__nfet_01v8_lvt w=6.5 l=1.5 ad=1.885 as=1.885 pd=13.58 ps=13.58
xmn4_8   cna ng avss avss     sky130_fd_pr__nfet_01v8_lvt w=6.5 l=1.5 ad=1.885 as=1.885 pd=13.58 ps=13.58
xmn4_9   cna ng avss avss     sky130_fd_pr__nfet_01v8_lvt w=6.5 l=1.5 ad=1.885 as=1.885 pd=13.58 ps=13.58
xmn4_10  cna ng avss avss     sky130_fd_pr__nfet_01v8_lvt w=6.5 l=1.5 ad=1.885 as=1.885 pd=13.58 ps=13.58
xmn4_11  cna ng avss avss     sky130_fd_pr__nfet_01v8_lvt w=6.5 l=1.5 ad=1.885 as=1.885 pd=13.58 ps=13.58
xmn4_12  cna ng avss avss     sky130_fd_pr__nfet_01v8_lvt w=6.5 l=1.5 ad=1.885 as=1.885 pd=13.58 ps=13.58
xmn4_13  cna ng avss avss     sky130_fd_pr__nfet_01v8_lvt w=6.5 l=1.5 ad=1.885 as=1.885 pd=13.58 ps=13.58
xmn4_14  cna ng avss avss     sky130_fd_pr__nfet_01v8_lvt w=6.5 l=1.5 ad=1.885 as=1.885 pd=13.58 ps=13.58
xmn4_15  cna ng avss avss     sky130_fd_pr__nfet_01v8_lvt w=6.5 l=1.5 ad=1.885 as=1.885 pd=13.58 ps=13.58
xmn4_16  cna ng avss avss     sky130_fd_pr__nfet_01v8_lvt w=6.5 l=1.5 ad=1.885 as=1.885 pd=13.58 ps=13.58
xmn4_17  cna ng avss avss     sky130_fd_pr__nfet_01v8_lvt w=6.5 l=1.5 ad=1.885 as=1.885 pd=13.58 ps=13.58
xmn4_18  cna ng avss avss     sky130_fd_pr__nfet_01v8_lvt w=6.5 l=1.5 ad=1.885 as=1.885 pd=13.58 ps=13.58
xmn4_19  cna ng avss avss     sky130_fd_pr__nfet_01v8_lvt w=6.5 l=1.5 ad=1.885 as=1.885 pd=13.58 ps=13.58
xmn4_20  cna ng avss avss     sky130_fd_pr__nfet_01v8_lvt w=6.5 l=1.5 ad=1.885 as=1.885 pd=13.58 ps=13.58
xmn4_21  cna ng avss avss     sky130_fd_pr__nfet_01v8_lvt w=6.5 l=1.5 ad=1.885 as=1.885 pd=13.58 ps=13.58
xmn4_22  cna ng avss avss     sky130_fd_pr__nfet_01v8_lvt w=6.5 l=1.5 ad=1.885 as=1.885 pd=13.58 ps=13.58
xmn4_23  cna ng avss avss     sky130_fd_pr__nfet_01v8_lvt w=6.5 l=1.5 ad=1.885 as=1.885 pd=13.58 ps=13.58
xmn4_24  cna ng avss avss     sky130_fd_pr__nfet_01v8_lvt w=6.5 l=1.5 ad=1.885 as=1.885 pd=13.58 ps=13.58

* ----------------------------------------------------------------------------
* pairs
* ----------------------------------------------------------------------------
* Each side of a pair has its own sink, and the shunt feeds ns with what both
* draw, so no pair current is the difference of two mirrors and a mirror
* error reaches vrefp only once.
* pair 1
xma1     da1 na ns1 avdd      sky130_fd_pr__pfet_01v8_lvt w=480 l=0.7 nf=20 ad=69.6 as=76.56 pd=245.8 ps=318.38        $ wide side, 50x below the diode side's current density
xmb1_1   nb1 nb1 ns1 avdd     sky130_fd_pr__pfet_01v8_lvt w=24 l=0.7 ad=6.96 as=6.96 pd=48.58 ps=48.58                 $ diode side, 8 copies at 2 Ip, L trims the drift
xmb1_2   nb1 nb1 ns1 avdd     sky130_fd_pr__pfet_01v8_lvt w=24 l=0.7 ad=6.96 as=6.96 pd=48.58 ps=48.58
xmb1_3   nb1 nb1 ns1 avdd     sky130_fd_pr__pfet_01v8_lvt w=24 l=0.7 ad=6.96 as=6.96 pd=48.58 ps=48.58
xmb1_4   nb1 nb1 ns1 avdd     sky130_fd_pr__pfet_01v8_lvt w=24 l=0.7 ad=6.96 as=6.96 pd=48.58 ps=48.58
xmb1_5   nb1 nb1 ns1 avdd     sky130_fd_pr__pfet_01v8_lvt w=24 l=0.7 ad=6.96 as=6.96 pd=48.58 ps=48.58
xmb1_6   nb1 nb1 ns1 avdd     sky130_fd_pr__pfet_01v8_lvt w=24 l=0.7 ad=6.96 as=6.96 pd=48.58 ps=48.58
xmb1_7   nb1 nb1 ns1 avdd     sky130_fd_pr__pfet_01v8_lvt w=24 l=0.7 ad=6.96 as=6.96 pd=48.58 ps=48.58
xmb1_8   nb1 nb1 ns1 avdd     sky130_fd_pr__pfet_01v8_lvt w=24 l=0.7 ad=6.96 as=6.96 pd=48.58 ps=48.58
xmh1     ns1 da1 avdd avdd    sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42                   $ shunt feeds ns, regular Vt holds the wide side's drain 1.1 V below avdd
xmj1_1   da1 ng mj1a1 avss    sky130_fd_pr__nfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58                      $ wide side's own leg, 3 strings of 4 units
xmj1_2   mj1a1 ng mj1a2 avss  sky130_fd_pr__nfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmj1_3   mj1a2 ng mj1a3 avss  sky130_fd_pr__nfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmj1_4   mj1a3 ng avss avss   sky130_fd_pr__nfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmj1_5   da1 ng mj1b1 avss    sky130_fd_pr__nfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmj1_6   mj1b1 ng mj1b2 avss  sky130_fd_pr__nfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmj1_7   mj1b2 ng mj1b3 avss  sky130_fd_pr__nfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmj1_8   mj1b3 ng avss avss   sky130_fd_pr__nfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmj1_9   da1 ng mj1c1 avss    sky130_fd_pr__nfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmj1_10  mj1c1 ng mj1c2 avss  sky130_fd_pr__nfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmj1_11  mj1c2 ng mj1c3 avss  sky130_fd_pr__nfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmj1_12  mj1c3 ng avss avss   sky130_fd_pr__nfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmi1c    nb1 nc cb1 avss      sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58                   $ cascode, keeps the sink off the supply
xmi1_1   cb1 ng avss avss     sky130_fd_pr__nfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58                      $ diode side's own leg, 16 Ip
xmi1_2   cb1 ng avss avss     sky130_fd_pr__nfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmi1_3   cb1 ng avss avss     sky130_fd_pr__nfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmi1_4   cb1 ng avss avss     sky130_fd_pr__nfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmi1_5   cb1 ng avss avss     sky130_fd_pr__nfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmi1_6   cb1 ng avss avss     sky130_fd_pr__nfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmi1_7   cb1 ng avss avss     sky130_fd_pr__nfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmi1_8   cb1 ng avss avss     sky130_fd_pr__nfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmi1_9   cb1 ng avss avss     sky130_fd_pr__nfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmi1_10  cb1 ng avss avss     sky130_fd_pr__nfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmi1_11  cb1 ng avss avss     sky130_fd_pr__nfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmi1_12  cb1 ng avss avss     sky130_fd_pr__nfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmi1_13  cb1 ng avss avss     sky130_fd_pr__nfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmi1_14  cb1 ng avss avss     sky130_fd_pr__nfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmi1_15  cb1 ng avss avss     sky130_fd_pr__nfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmi1_16  cb1 ng avss avss     sky130_fd_pr__nfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58

* pair 2
xma2     da2 nb1 ns2 avdd     sky130_fd_pr__pfet_01v8_lvt w=480 l=0.7 nf=20 ad=69.6 as=76.56 pd=245.8 ps=318.38
xmb2_1   nb2 nb2 ns2 avdd     sky130_fd_pr__pfet_01v8_lvt w=24 l=0.7 ad=6.96 as=6.96 pd=48.58 ps=48.58
xmb2_2   nb2 nb2 ns2 avdd     sky130_fd_pr__pfet_01v8_lvt w=24 l=0.7 ad=6.96 as=6.96 pd=48.58 ps=48.58
xmb2_3   nb2 nb2 ns2 avdd     sky130_fd_pr__pfet_01v8_lvt w=24 l=0.7 ad=6.96 as=6.96 pd=48.58 ps=48.58
xmb2_4   nb2 nb2 ns2 avdd     sky130_fd_pr__pfet_01v8_lvt w=24 l=0.7 ad=6.96 as=6.96 pd=48.58 ps=48.58
xmb2_5   nb2 nb2 ns2 avdd     sky130_fd_pr__pfet_01v8_lvt w=24 l=0.7 ad=6.96 as=6.96 pd=48.58 ps=48.58
xmb2_6   nb2 nb2 ns2 avdd     sky130_fd_pr__pfet_01v8_lvt w=24 l=0.7 ad=6.96 as=6.96 pd=48.58 ps=48.58
xmb2_7   nb2 nb2 ns2 avdd     sky130_fd_pr__pfet_01v8_lvt w=24 l=0.7 ad=6.96 as=6.96 pd=48.58 ps=48.58
xmb2_8   nb2 nb2 ns2 avdd     sky130_fd_pr__pfet_01v8_lvt w=24 l=0.7 ad=6.96 as=6.96 pd=48.58 ps=48.58
xmh2     ns2 da2 avdd avdd    sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmj2_1   da2 ng mj2a1 avss    sky130_fd_pr__nfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmj2_2   mj2a1 ng mj2a2 avss  sky130_fd_pr__nfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmj2_3   mj2a2 ng mj2a3 avss  sky130_fd_pr__nfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmj2_4   mj2a3 ng avss avss   sky130_fd_pr__nfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmj2_5   da2 ng mj2b1 avss    sky130_fd_pr__nfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmj2_6   mj2b1 ng mj2b2 avss  sky130_fd_pr__nfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmj2_7   mj2b2 ng mj2b3 avss  sky130_fd_pr__nfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmj2_8   mj2b3 ng avss avss   sky130_fd_pr__nfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmj2_9   da2 ng mj2c1 avss    sky130_fd_pr__nfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmj2_10  mj2c1 ng mj2c2 avss  sky130_fd_pr__nfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmj2_11  mj2c2 ng mj2c3 avss  sky130_fd_pr__nfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmj2_12  mj2c3 ng avss avss   sky130_fd_pr__nfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmi2c    nb2 nc cb2 avss      sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmi2_1   cb2 ng avss avss     sky130_fd_pr__nfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmi2_2   cb2 ng avss avss     sky130_fd_pr__nfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmi2_3   cb2 ng avss avss     sky130_fd_pr__nfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmi2_4   cb2 ng avss avss     sky130_fd_pr__nfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmi2_5   cb2 ng avss avss     sky130_fd_pr__nfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmi2_6   cb2 ng avss avss     sky130_fd_pr__nfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmi2_7   cb2 ng avss avss     sky130_fd_pr__nfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmi2_8   cb2 ng avss avss     sky130_fd_pr__nfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmi2_9   cb2 ng avss avss     sky130_fd_pr__nfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmi2_10  cb2 ng avss avss     sky130_fd_pr__nfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmi2_11  cb2 ng avss avss     sky130_fd_pr__nfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmi2_12  cb2 ng avss avss     sky130_fd_pr__nfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmi2_13  cb2 ng avss avss     sky130_fd_pr__nfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmi2_14  cb2 ng avss avss     sky130_fd_pr__nfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmi2_15  cb2 ng avss avss     sky130_fd_pr__nfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmi2_16  cb2 ng avss avss     sky130_fd_pr__nfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58

* pair 3
xma3     da3 nb2 ns3 avdd     sky130_fd_pr__pfet_01v8_lvt w=480 l=0.7 nf=20 ad=69.6 as=76.56 pd=245.8 ps=318.38
xmb3_1   nb3 nb3 ns3 avdd     sky130_fd_pr__pfet_01v8_lvt w=24 l=0.7 ad=6.96 as=6.96 pd=48.58 ps=48.58
xmb3_2   nb3 nb3 ns3 avdd     sky130_fd_pr__pfet_01v8_lvt w=24 l=0.7 ad=6.96 as=6.96 pd=48.58 ps=48.58
xmb3_3   nb3 nb3 ns3 avdd     sky130_fd_pr__pfet_01v8_lvt w=24 l=0.7 ad=6.96 as=6.96 pd=48.58 ps=48.58
xmb3_4   nb3 nb3 ns3 avdd     sky130_fd_pr__pfet_01v8_lvt w=24 l=0.7 ad=6.96 as=6.96 pd=48.58 ps=48.58
xmb3_5   nb3 nb3 ns3 avdd     sky130_fd_pr__pfet_01v8_lvt w=24 l=0.7 ad=6.96 as=6.96 pd=48.58 ps=48.58
xmb3_6   nb3 nb3 ns3 avdd     sky130_fd_pr__pfet_01v8_lvt w=24 l=0.7 ad=6.96 as=6.96 pd=48.58 ps=48.58
xmb3_7   nb3 nb3 ns3 avdd     sky130_fd_pr__pfet_01v8_lvt w=24 l=0.7 ad=6.96 as=6.96 pd=48.58 ps=48.58
xmb3_8   nb3 nb3 ns3 avdd     sky130_fd_pr__pfet_01v8_lvt w=24 l=0.7 ad=6.96 as=6.96 pd=48.58 ps=48.58
xmh3     ns3 da3 avdd avdd    sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmj3_1   da3 ng mj3a1 avss    sky130_fd_pr__nfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmj3_2   mj3a1 ng mj3a2 avss  sky130_fd_pr__nfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmj3_3   mj3a2 ng mj3a3 avss  sky130_fd_pr__nfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmj3_4   mj3a3 ng avss avss   sky130_fd_pr__nfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmj3_5   da3 ng mj3b1 avss    sky130_fd_pr__nfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmj3_6   mj3b1 ng mj3b2 avss  sky130_fd_pr__nfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmj3_7   mj3b2 ng mj3b3 avss  sky130_fd_pr__nfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmj3_8   mj3b3 ng avss avss   sky130_fd_pr__nfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmj3_9   da3 ng mj3c1 avss    sky130_fd_pr__nfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmj3_10  mj3c1 ng mj3c2 avss  sky130_fd_pr__nfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmj3_11  mj3c2 ng mj3c3 avss  sky130_fd_pr__nfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmj3_12  mj3c3 ng avss avss   sky130_fd_pr__nfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmi3c    nb3 nc cb3 avss      sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmi3_1   cb3 ng avss avss     sky130_fd_pr__nfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmi3_2   cb3 ng avss avss     sky130_fd_pr__nfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmi3_3   cb3 ng avss avss     sky130_fd_pr__nfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmi3_4   cb3 ng avss avss     sky130_fd_pr__nfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmi3_5   cb3 ng avss avss     sky130_fd_pr__nfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmi3_6   cb3 ng avss avss     sky130_fd_pr__nfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmi3_7   cb3 ng avss avss     sky130_fd_pr__nfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmi3_8   cb3 ng avss avss     sky130_fd_pr__nfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmi3_9   cb3 ng avss avss     sky130_fd_pr__nfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmi3_10  cb3 ng avss avss     sky130_fd_pr__nfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmi3_11  cb3 ng avss avss     sky130_fd_pr__nfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmi3_12  cb3 ng avss avss     sky130_fd_pr__nfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmi3_13  cb3 ng avss avss     sky130_fd_pr__nfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmi3_14  cb3 ng avss avss     sky130_fd_pr__nfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmi3_15  cb3 ng avss avss     sky130_fd_pr__nfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmi3_16  cb3 ng avss avss     sky130_fd_pr__nfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58

* pair 4
xma4     da4 nb3 ns4 avdd     sky130_fd_pr__pfet_01v8_lvt w=480 l=0.7 nf=20 ad=69.6 as=76.56 pd=245.8 ps=318.38
xmb4_1   vrefp vrefp ns4 avdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.7 ad=6.96 as=6.96 pd=48.58 ps=48.58
xmb4_2   vrefp vrefp ns4 avdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.7 ad=6.96 as=6.96 pd=48.58 ps=48.58
xmb4_3   vrefp vrefp ns4 avdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.7 ad=6.96 as=6.96 pd=48.58 ps=48.58
xmb4_4   vrefp vrefp ns4 avdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.7 ad=6.96 as=6.96 pd=48.58 ps=48.58
xmb4_5   vrefp vrefp ns4 avdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.7 ad=6.96 as=6.96 pd=48.58 ps=48.58
xmb4_6   vrefp vrefp ns4 avdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.7 ad=6.96 as=6.96 pd=48.58 ps=48.58
xmb4_7   vrefp vrefp ns4 avdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.7 ad=6.96 as=6.96 pd=48.58 ps=48.58
xmb4_8   vrefp vrefp ns4 avdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.7 ad=6.96 as=6.96 pd=48.58 ps=48.58
xmh4     ns4 da4 avdd avdd    sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmj4_1   da4 ng mj4a1 avss    sky130_fd_pr__nfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmj4_2   mj4a1 ng mj4a2 avss  sky130_fd_pr__nfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmj4_3   mj4a2 ng mj4a3 avss  sky130_fd_pr__nfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmj4_4   mj4a3 ng avss avss   sky130_fd_pr__nfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmj4_5   da4 ng mj4b1 avss    sky130_fd_pr__nfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmj4_6   mj4b1 ng mj4b2 avss  sky130_fd_pr__nfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmj4_7   mj4b2 ng mj4b3 avss  sky130_fd_pr__nfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmj4_8   mj4b3 ng avss avss   sky130_fd_pr__nfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmj4_9   da4 ng mj4c1 avss    sky130_fd_pr__nfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmj4_10  mj4c1 ng mj4c2 avss  sky130_fd_pr__nfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmj4_11  mj4c2 ng mj4c3 avss  sky130_fd_pr__nfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmj4_12  mj4c3 ng avss avss   sky130_fd_pr__nfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmi4c    vrefp nc cb4 avss    sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmi4_1   cb4 ng avss avss     sky130_fd_pr__nfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmi4_2   cb4 ng avss avss     sky130_fd_pr__nfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmi4_3   cb4 ng avss avss     sky130_fd_pr__nfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmi4_4   cb4 ng avss avss     sky130_fd_pr__nfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmi4_5   cb4 ng avss avss     sky130_fd_pr__nfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmi4_6   cb4 ng avss avss     sky130_fd_pr__nfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmi4_7   cb4 ng avss avss     sky130_fd_pr__nfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmi4_8   cb4 ng avss avss     sky130_fd_pr__nfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmi4_9   cb4 ng avss avss     sky130_fd_pr__nfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmi4_10  cb4 ng avss avss     sky130_fd_pr__nfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmi4_11  cb4 ng avss avss     sky130_fd_pr__nfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmi4_12  cb4 ng avss avss     sky130_fd_pr__nfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmi4_13  cb4 ng avss avss     sky130_fd_pr__nfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmi4_14  cb4 ng avss avss     sky130_fd_pr__nfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmi4_15  cb4 ng avss avss     sky130_fd_pr__nfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmi4_16  cb4 ng avss avss     sky130_fd_pr__nfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ----------------------------------------------------------------------------
* start-up
* ----------------------------------------------------------------------------
* The kick pulls pg into ng while ng is low or avdd - vrefp is small. The
* second test is needed because a high vrefp turns mr1 off and starves the cell.
* The kick also lifts nc, because a low nc shuts the cascode xmn1c and holds
* the cell in a second state that the pg kick alone leaves only slowly.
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
xmkc nc nx avdd avss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42         $ kick, lifts the cascode bias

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
cw_da1 da1 avss 5f
cw_da2 da2 avss 5f
cw_da3 da3 avss 5f
cw_da4 da4 avss 5f
cw_cna cna avss 5f
.ends
