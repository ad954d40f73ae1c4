* ============================================================================
* gwalt_refn.spice   nMOS threshold reference, Vthn0
* ============================================================================

.subckt gwalt_refn avdd avss vrefn ibias_sum ibias_ldo

* ----------------------------------------------------------------------------
* current cell
* ----------------------------------------------------------------------------
xmp1     ng pg avdd avdd     sky130_fd_pr__pfet_01v8_lvt w=1 l=12 ad=0.29 as=0.29 pd=2.58 ps=2.58                $ mirror unit, long L puts it in strong inversion
xmp2     pg pg avdd avdd     sky130_fd_pr__pfet_01v8_lvt w=1 l=12 ad=0.29 as=0.29 pd=2.58 ps=2.58                $ mirror unit, diode
xmn1_1   ng ng avss avss     sky130_fd_pr__nfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58                 $ K1, subthreshold
xmn1_2   ng ng avss avss     sky130_fd_pr__nfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn2_1   pg ng nr avss       sky130_fd_pr__nfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58                 $ K2, subthreshold
xmn2_2   pg ng nr avss       sky130_fd_pr__nfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn2_3   pg ng nr avss       sky130_fd_pr__nfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn2_4   pg ng nr avss       sky130_fd_pr__nfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn2_5   pg ng nr avss       sky130_fd_pr__nfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn2_6   pg ng nr avss       sky130_fd_pr__nfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn2_7   pg ng nr avss       sky130_fd_pr__nfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn2_8   pg ng nr avss       sky130_fd_pr__nfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn2_9   pg ng nr avss       sky130_fd_pr__nfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn2_10  pg ng nr avss       sky130_fd_pr__nfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn2_11  pg ng nr avss       sky130_fd_pr__nfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn2_12  pg ng nr avss       sky130_fd_pr__nfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn2_13  pg ng nr avss       sky130_fd_pr__nfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn2_14  pg ng nr avss       sky130_fd_pr__nfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn2_15  pg ng nr avss       sky130_fd_pr__nfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn2_16  pg ng nr avss       sky130_fd_pr__nfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmr1     nr vrefn avss avss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=9.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42        $ linear-region resistor, sets Ip

* ----------------------------------------------------------------------------
* sensing devices
* ----------------------------------------------------------------------------
xmn4_1   na na avss avss     sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58              $ the threshold test's W and L, 4 copies for matching
xmn4_2   na na avss avss     sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn4_3   na na avss avss     sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn4_4   na na avss avss     sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp4_1   na pg avdd avdd     sky130_fd_pr__pfet_01v8_lvt w=1 l=12 ad=0.29 as=0.29 pd=2.58 ps=2.58                $ 4 Ip for each sensing device
xmp4_2   na pg avdd avdd     sky130_fd_pr__pfet_01v8_lvt w=1 l=12 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp4_3   na pg avdd avdd     sky130_fd_pr__pfet_01v8_lvt w=1 l=12 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp4_4   na pg avdd avdd     sky130_fd_pr__pfet_01v8_lvt w=1 l=12 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp4_5   na pg avdd avdd     sky130_fd_pr__pfet_01v8_lvt w=1 l=12 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp4_6   na pg avdd avdd     sky130_fd_pr__pfet_01v8_lvt w=1 l=12 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp4_7   na pg avdd avdd     sky130_fd_pr__pfet_01v8_lvt w=1 l=12 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp4_8   na pg avdd avdd     sky130_fd_pr__pfet_01v8_lvt w=1 l=12 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp4_9   na pg avdd avdd     sky130_fd_pr__pfet_01v8_lvt w=1 l=12 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp4_10  na pg avdd avdd     sky130_fd_pr__pfet_01v8_lvt w=1 l=12 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp4_11  na pg avdd avdd     sky130_fd_pr__pfet_01v8_lvt w=1 l=12 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp4_12  na pg avdd avdd     sky130_fd_pr__pfet_01v8_lvt w=1 l=12 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp4_13  na pg avdd avdd     sky130_fd_pr__pfet_01v8_lvt w=1 l=12 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp4_14  na pg avdd avdd     sky130_fd_pr__pfet_01v8_lvt w=1 l=12 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp4_15  na pg avdd avdd     sky130_fd_pr__pfet_01v8_lvt w=1 l=12 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp4_16  na pg avdd avdd     sky130_fd_pr__pfet_01v8_lvt w=1 l=12 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ----------------------------------------------------------------------------
* pairs
* ----------------------------------------------------------------------------
* Each side of a pair has its own mirror leg, and the shunt at ns passes what
* the tail takes beyond both, so no pair current is the difference of two
* mirrors and a mirror error reaches vrefn only once.
* pair 1
xmn3     d1 na ns1 avss      sky130_fd_pr__nfet_01v8_lvt w=448 l=1.2 nf=56 ad=64.96 as=67.28 pd=240.24 ps=264.82 $ wide side, 112x below the diode side's current density
xmn6_1   nb nb ns1 avss      sky130_fd_pr__nfet_01v8_lvt w=8 l=1.2 ad=2.32 as=2.32 pd=16.58 ps=16.58             $ diode side, 2 copies at Ip
xmn6_2   nb nb ns1 avss      sky130_fd_pr__nfet_01v8_lvt w=8 l=1.2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmp6_1   nb pg avdd avdd     sky130_fd_pr__pfet_01v8_lvt w=1 l=12 ad=0.29 as=0.29 pd=2.58 ps=2.58                $ diode side's own leg, 2 Ip
xmp6_2   nb pg avdd avdd     sky130_fd_pr__pfet_01v8_lvt w=1 l=12 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmq1_1   d1 pg q1a1 avdd     sky130_fd_pr__pfet_01v8_lvt w=1 l=12 ad=0.29 as=0.29 pd=2.58 ps=2.58                $ wide side's own leg, 0.5 Ip from 2 units in series
xmq1_2   q1a1 pg avdd avdd   sky130_fd_pr__pfet_01v8_lvt w=1 l=12 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmh1     ns1 d1 avdd avdd    sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42          $ shunt, takes what the tail draws beyond both legs
xmt1_1   ns1 ng avss avss    sky130_fd_pr__nfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58                 $ tail, 3.5 Ip, above the two legs
xmt1_2   ns1 ng avss avss    sky130_fd_pr__nfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmt1_3   ns1 ng avss avss    sky130_fd_pr__nfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmt1_4   ns1 ng avss avss    sky130_fd_pr__nfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmt1_5   ns1 ng avss avss    sky130_fd_pr__nfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmt1_6   ns1 ng avss avss    sky130_fd_pr__nfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmt1_7   ns1 ng avss avss    sky130_fd_pr__nfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58

* pair 2
xmn5     d2 nb ns2 avss      sky130_fd_pr__nfet_01v8_lvt w=448 l=1.2 nf=56 ad=64.96 as=67.28 pd=240.24 ps=264.82
xmn7_1   vrefn vrefn ns2 avss sky130_fd_pr__nfet_01v8_lvt w=8 l=1.2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmn7_2   vrefn vrefn ns2 avss sky130_fd_pr__nfet_01v8_lvt w=8 l=1.2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmp7_1   vrefn pg avdd avdd  sky130_fd_pr__pfet_01v8_lvt w=1 l=12 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp7_2   vrefn pg avdd avdd  sky130_fd_pr__pfet_01v8_lvt w=1 l=12 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmq2_1   d2 pg q2a1 avdd     sky130_fd_pr__pfet_01v8_lvt w=1 l=12 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmq2_2   q2a1 pg avdd avdd   sky130_fd_pr__pfet_01v8_lvt w=1 l=12 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmh2     ns2 d2 avdd avdd    sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmt2_1   ns2 ng avss avss    sky130_fd_pr__nfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmt2_2   ns2 ng avss avss    sky130_fd_pr__nfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmt2_3   ns2 ng avss avss    sky130_fd_pr__nfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmt2_4   ns2 ng avss avss    sky130_fd_pr__nfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmt2_5   ns2 ng avss avss    sky130_fd_pr__nfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmt2_6   ns2 ng avss avss    sky130_fd_pr__nfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmt2_7   ns2 ng avss avss    sky130_fd_pr__nfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ----------------------------------------------------------------------------
* bias sinks
* ----------------------------------------------------------------------------
xms1_1 ibias_sum ng avss avss sky130_fd_pr__nfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 uA
xms1_2 ibias_sum ng avss avss sky130_fd_pr__nfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms1_3 ibias_sum ng avss avss sky130_fd_pr__nfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms1_4 ibias_sum ng avss avss sky130_fd_pr__nfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms1_5 ibias_sum ng avss avss sky130_fd_pr__nfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms1_6 ibias_sum ng avss avss sky130_fd_pr__nfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms2_1 ibias_ldo ng avss avss sky130_fd_pr__nfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 uA
xms2_2 ibias_ldo ng avss avss sky130_fd_pr__nfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms2_3 ibias_ldo ng avss avss sky130_fd_pr__nfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms2_4 ibias_ldo ng avss avss sky130_fd_pr__nfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms2_5 ibias_ldo ng avss avss sky130_fd_pr__nfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms2_6 ibias_ldo ng avss avss sky130_fd_pr__nfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ----------------------------------------------------------------------------
* start-up
* ----------------------------------------------------------------------------
xmu1 nu avss avdd avdd sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-up
xmu2 nx avss nu avdd sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-up
xmu3_1 nx ng avss avss sky130_fd_pr__nfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ sense, 2 Ip against the pull-up
xmu3_2 nx ng avss avss sky130_fd_pr__nfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmu3_3 nx ng avss avss sky130_fd_pr__nfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmu3_4 nx ng avss avss sky130_fd_pr__nfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmu4 pg nx ng avss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    $ kick, off once ng rises

.ends
