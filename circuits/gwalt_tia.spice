* ============================================================================
* gwalt_tia.spice   three-stage inverter TIA
* ============================================================================

.subckt gwalt_tia vrail avss in out

* ----------------------------------------------------------------------------
* input stage
* ----------------------------------------------------------------------------
* 3 um2 per device for the OUT-REF offset, pMOS diode takes the nMOS surplus
xn1  n1   in   avss  avss  sky130_fd_pr__nfet_01v8_lvt w=20  l=0.15 nf=4 ad=2.9   as=4.35  pd=21.16 ps=31.74
xp1  n1   in   vrail vrail sky130_fd_pr__pfet_01v8_lvt w=10  l=0.35 nf=2 ad=1.45  as=2.9   pd=10.58 ps=21.16
* load, gain about 2.5 and n1 near 0.74 V
xpl1 n1   n1   vrail vrail sky130_fd_pr__pfet_01v8_lvt w=48  l=0.35 nf=4 ad=6.96  as=10.44 pd=49.16 ps=73.74

* ----------------------------------------------------------------------------
* second stage
* ----------------------------------------------------------------------------
* pMOS-heavy with an nMOS diode load, so that its gain skew cancels the first
* stage's and A/(1+A) holds at sf and fs
xn2  n2   n1   avss  avss  sky130_fd_pr__nfet_01v8_lvt w=4   l=0.15      ad=1.16  as=1.16  pd=8.58  ps=8.58
xp2  n2   n1   vrail vrail sky130_fd_pr__pfet_01v8_lvt w=23  l=0.35 nf=4 ad=3.335 as=5.003 pd=24.16 ps=36.24
* narrower devices lose overdrive to the narrow-width threshold rise
xnl2 n2   n2   avss  avss  sky130_fd_pr__nfet_01v8_lvt w=2.2 l=0.15      ad=0.638 as=0.638 pd=4.98  ps=4.98

* ----------------------------------------------------------------------------
* output stage
* ----------------------------------------------------------------------------
* unloaded, gain set by gds, 1/gm about 60 ohm into Rf and the limiter input
xn3  out  n2   avss  avss  sky130_fd_pr__nfet_01v8_lvt w=40  l=0.15 nf=4 ad=5.8   as=8.7   pd=41.16 ps=61.74
xp3  out  n2   vrail vrail sky130_fd_pr__pfet_01v8_lvt w=120 l=0.35 nf=8 ad=17.4  as=21.75 pd=122.3 ps=152.9

* ----------------------------------------------------------------------------
* Miller compensation
* ----------------------------------------------------------------------------
* 2.35 pF sets the loop's gain-bandwidth near 265 MHz
* Rz near 1/gm of the output stage moves the right-half-plane zero of the
* Miller capacitor out of the band
xrz  n2   nz   avss  sky130_fd_pr__res_high_po w=8 l=0.3
xcm1 nz   out  sky130_fd_pr__cap_mim_m3_1 w=25 l=23.5
xcm2 nz   out  sky130_fd_pr__cap_mim_m3_1 w=25 l=23.5

* ----------------------------------------------------------------------------
* feedback resistor
* ----------------------------------------------------------------------------
* 1.03 kohm for Zt of 60.08 dBohm with A/(1+A) at -0.11 dB, single 1 um wide segment
xrf  out  in   avss  sky130_fd_pr__res_high_po w=1 l=2.005

* ----------------------------------------------------------------------------
* wire loads
* ----------------------------------------------------------------------------
cw_in  in   avss 5f
cw_n1  n1   avss 5f
cw_n2  n2   avss 5f
* MIM bottom plate to substrate and wire
cw_nz  nz   avss 30f
cw_out out  avss 10f

.ends gwalt_tia
