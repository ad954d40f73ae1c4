* ============================================================================
* gwalt_ldo.spice   rail regulator, folded-cascode error amplifier
* ============================================================================

.subckt gwalt_ldo avdd avss vset vrail vfb mon_rail ibias_ldo

* ----------------------------------------------------------------------------
* bias
* ----------------------------------------------------------------------------
xpb    ibias_ldo ibias_ldo avdd avdd sky130_fd_pr__pfet_01v8 w=4  l=2      ad=1.16 as=1.16 pd=8.58  ps=8.58   $ 1 uA diode, long L for mirror accuracy
xptail tail      ibias_ldo avdd avdd sky130_fd_pr__pfet_01v8 w=16 l=2 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74  $ 4 uA tail, four units
xpn    nbias     ibias_ldo avdd avdd sky130_fd_pr__pfet_01v8 w=8  l=2 nf=2 ad=1.16 as=2.32 pd=8.58  ps=17.16  $ 2 uA into the nMOS diode
xpnc   ncasc     ibias_ldo avdd avdd sky130_fd_pr__pfet_01v8 w=4  l=2      ad=1.16 as=1.16 pd=8.58  ps=8.58   $ 1 uA into the nMOS cascode bias
xnb    nbias     nbias     avss avss sky130_fd_pr__nfet_01v8 w=4  l=2      ad=1.16 as=1.16 pd=8.58  ps=8.58   $ 2 uA diode, same L as the fold sinks
xnpc   pcasc     nbias     avss avss sky130_fd_pr__nfet_01v8 w=2  l=2      ad=0.58 as=0.58 pd=4.58  ps=4.58   $ 1 uA out of the pMOS cascode bias

* cascode gates
* Each gate is a replica diode plus I*R, so the fold nodes and the mirror
* drains sit about 0.19 V from the rails at every corner.
xrn    ncasc nrep  avss sky130_fd_pr__res_high_po w=0.35 l=190                                                 $ 190 kohm at 1 uA
xnrep  nrep  nrep  avss avss sky130_fd_pr__nfet_01v8 w=4  l=0.5      ad=1.16 as=1.16 pd=8.58  ps=8.58          $ half of xn5 at half its current
xprep  prep  prep  avdd avdd sky130_fd_pr__pfet_01v8 w=8  l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58  ps=17.16         $ half of xp5 at half its current
xrp    prep  pcasc avss sky130_fd_pr__res_high_po w=0.35 l=190                                                 $ 190 kohm at 1 uA

* ----------------------------------------------------------------------------
* error amplifier
* ----------------------------------------------------------------------------
* the divider tap goes to the non-inverting side, which raises the pass gate
xm1    foldl tap  tail tail sky130_fd_pr__pfet_01v8_lvt w=40 l=2 nf=8 ad=5.8  as=7.25 pd=42.32 ps=52.9     $ lvt for a 0.55 V input, 80 um2 for a 1.2 mV offset
xm2    foldr vset tail tail sky130_fd_pr__pfet_01v8_lvt w=40 l=2 nf=8 ad=5.8  as=7.25 pd=42.32 ps=52.9     $ matched to xm1

* fold sinks and cascodes
xn3    foldl  nbias avss  avss sky130_fd_pr__nfet_01v8 w=16 l=4   nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74   $ 4 uA, twice the diode, 64 um2 since its offset reaches the rail times 5
xn4    foldr  nbias avss  avss sky130_fd_pr__nfet_01v8 w=16 l=4   nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74   $ matched to xn3
xn5    mirror ncasc foldl avss sky130_fd_pr__nfet_01v8 w=8  l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58  ps=17.16   $ wide for a low saturation voltage at 2 uA
xn6    gate   ncasc foldr avss sky130_fd_pr__nfet_01v8 w=8  l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58  ps=17.16   $ lets the gate fall to 0.3 V at dropout

* cascode mirror load
xp3    topl   mirror avdd avdd sky130_fd_pr__pfet_01v8 w=32 l=4   nf=8 ad=4.64 as=5.8  pd=34.32 ps=42.9    $ 2 uA, 128 um2 for the rail offset
xp4    topr   mirror avdd avdd sky130_fd_pr__pfet_01v8 w=32 l=4   nf=8 ad=4.64 as=5.8  pd=34.32 ps=42.9    $ matched to xp3
xp5    mirror pcasc  topl avdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16   $ wide for headroom at light load
xp6    gate   pcasc  topr avdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16   $ matched to xp5

* ----------------------------------------------------------------------------
* pass device
* ----------------------------------------------------------------------------
xpass  vrail gate avdd avdd sky130_fd_pr__pfet_01v8 w=280 l=0.15 nf=40 ad=40.6 as=42.63 pd=291.6 ps=306.18    $ 6 mA at 0.14 V drop with the gate at 0.3 V, ss 0 C

* ----------------------------------------------------------------------------
* compensation
* ----------------------------------------------------------------------------
* Miller capacitor from the rail splits the gate pole from the output pole
xrz    vrail zero avss sky130_fd_pr__res_high_po w=2 l=1                                                      $ about 360 ohm, near 1/gm of the pass device
xcc1   gate  zero sky130_fd_pr__cap_mim_m3_1 w=27 l=27                                                        $ 1.5 pF, half of Cc
xcc2   gate  zero sky130_fd_pr__cap_mim_m3_1 w=27 l=27                                                        $ 1.5 pF, half of Cc

* ----------------------------------------------------------------------------
* feedback divider and monitor
* ----------------------------------------------------------------------------
xrd1   vfb  fb1  avss sky130_fd_pr__res_high_po w=1 l=115                                                     $ 37.7 kohm unit, 150 kohm string
xrd2   fb1  tap  avss sky130_fd_pr__res_high_po w=1 l=115                                                     $ same unit as xrd1
xrd3   tap  fb3  avss sky130_fd_pr__res_high_po w=1 l=115                                                     $ same unit as xrd1
xrd4   fb3  avss avss sky130_fd_pr__res_high_po w=1 l=115                                                     $ same unit as xrd1
xrmon  vrail mon_rail avss sky130_fd_pr__res_high_po w=0.35 l=52                                              $ 50 kohm, isolates the tester line

* ----------------------------------------------------------------------------
* decoupling
* ----------------------------------------------------------------------------
xcd1   vrail avss sky130_fd_pr__cap_mim_m3_1 w=30 l=30                                                        $ 1.83 pF, eleven for 20 pF
xcd2   vrail avss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcd3   vrail avss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcd4   vrail avss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcd5   vrail avss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcd6   vrail avss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcd7   vrail avss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcd8   vrail avss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcd9   vrail avss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcd10  vrail avss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcd11  vrail avss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

.ends gwalt_ldo
