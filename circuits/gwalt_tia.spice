* ============================================================================
* gwalt_tia.spice   three-stage inverter TIA
* ============================================================================

.subckt gwalt_tia vrail avss in out

* Every device with an even finger count is drawn as two halves set ABBA
* with the replica's, and its junctions are those of the two halves.

* ----------------------------------------------------------------------------
* input stage
* ----------------------------------------------------------------------------
* 3 um2 per device for the OUT-REF offset, pMOS diode takes the nMOS surplus
xn1  n1   in   avss  avss  sky130_fd_pr__nfet_01v8_lvt w=20  l=0.15 nf=4 ad=3.3   as=6.2   pd=21.32 ps=42.48
xp1  n1   in   vrail vrail sky130_fd_pr__pfet_01v8_lvt w=10  l=0.35 nf=2 ad=2.9   as=2.9   pd=21.16 ps=21.16
* load, gain about 2.5 and n1 near 0.74 V
xpl1 n1   n1   vrail vrail sky130_fd_pr__pfet_01v8_lvt w=48  l=0.35 nf=4 ad=6.96  as=13.92 pd=49.16 ps=98.32

* ----------------------------------------------------------------------------
* second stage
* ----------------------------------------------------------------------------
* pMOS-heavy with an nMOS diode load, so that its gain skew cancels the first
* stage's and A/(1+A) holds at sf and fs
* The loop's gain-bandwidth follows this stage's current, so its devices are
* sized for mismatch: 5.4, 23 and 3 um2, threshold sigmas of 2.4, 1.6 and 3.2 mV.
xn2  n2   n1   avss  avss  sky130_fd_pr__nfet_01v8_lvt w=12  l=0.45 nf=2 ad=3.48  as=3.48  pd=25.16 ps=25.16
xp2  n2   n1   vrail vrail sky130_fd_pr__pfet_01v8_lvt w=46  l=0.5  nf=8 ad=6.67  as=10.005 pd=48.32 ps=72.48
* same L as xn2, W/L near the first 2.2/0.15
xnl2 n2   n2   avss  avss  sky130_fd_pr__nfet_01v8_lvt w=6.6 l=0.45 nf=2 ad=1.914 as=1.914 pd=14.36 ps=14.36

* ----------------------------------------------------------------------------
* output stage
* ----------------------------------------------------------------------------
* unloaded, gain set by gds, 1/gm about 60 ohm into Rf and the limiter input
xn3  out  n2   avss  avss  sky130_fd_pr__nfet_01v8_lvt w=40  l=0.15 nf=4 ad=6.6   as=12.4  pd=41.32 ps=82.48
xp3  out  n2   vrail vrail sky130_fd_pr__pfet_01v8_lvt w=120 l=0.35 nf=8 ad=17.4  as=26.1  pd=122.3 ps=183.5

* ----------------------------------------------------------------------------
* Miller compensation
* ----------------------------------------------------------------------------
* 2.4 pF sets the loop's gain-bandwidth, peaking 0.25 dB at tt extracted
* Rz of about 97 ohm, above 1/gm of the output stage, puts the Miller zero in
* the left half-plane against the output pole that the drawn wiring lowers
xrz  n2   nz   avss  sky130_fd_pr__res_high_po w=6 l=0.52
xcm1 out  nz   sky130_fd_pr__cap_mim_m3_1 w=25 l=24
xcm2 out  nz   sky130_fd_pr__cap_mim_m3_1 w=25 l=24

* ----------------------------------------------------------------------------
* feedback resistor
* ----------------------------------------------------------------------------
* 1.03 kohm for Zt of 60.08 dBohm with A/(1+A) at -0.11 dB, single 1 um wide segment
xrf  out  in   avss  sky130_fd_pr__res_high_po w=1 l=2.005

.ends gwalt_tia
