* ============================================================================
* gwalt_opamp.spice   two-stage Miller amplifier
* ============================================================================

.subckt gwalt_opamp avdd avss inp inn out ibias

* ----------------------------------------------------------------------------
* bias
* ----------------------------------------------------------------------------
* 1 uA pulled from ibias by the outside sink
xmpb  ibias ibias avdd avdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
*   long L for mirror accuracy at 1 uA
xmpm  nbias ibias avdd avdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
*   1:1 copy into the nMOS diode
xmnb  nbias nbias avss avss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
*   wide enough to keep the tail out of strong inversion

* ----------------------------------------------------------------------------
* first stage
* ----------------------------------------------------------------------------
xmnt  tail  nbias avss avss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
*   1 uA tail, about 0.1 V of Vds needed
xmn1  mirror inn tail avss sky130_fd_pr__nfet_01v8_lvt w=16 l=2 nf=4 ad=2.32 as=3.48 pd=18.32 ps=27.48
*   lvt and weak inversion for a low input common mode, 32 um2 for the offset
xmn2  first  inp tail avss sky130_fd_pr__nfet_01v8_lvt w=16 l=2 nf=4 ad=2.32 as=3.48 pd=18.32 ps=27.48
*   matched to xmn1
xmp3  mirror mirror avdd avdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
*   0.25 uA a square like xmp6, so first sits at mirror and the systematic offset is 0.2 mV
xmp4  first  mirror avdd avdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
*   matched to xmp3

* ----------------------------------------------------------------------------
* second stage
* ----------------------------------------------------------------------------
xmp6  out first avdd avdd sky130_fd_pr__pfet_01v8_lvt w=24 l=1 nf=6 ad=3.48 as=4.64 pd=27.48 ps=32.64
*   wide for gm at 6 uA, the first stage's gain absorbs its Vsg step from the load
xmn7  out nbias avss avss sky130_fd_pr__nfet_01v8 w=12 l=2 nf=6 ad=1.74 as=2.32 pd=15.48 ps=18.64
*   6 uA sink, 6 times xmnb

* ----------------------------------------------------------------------------
* compensation
* ----------------------------------------------------------------------------
xrz   first zero avss sky130_fd_pr__res_high_po w=1 l=130
*   about 45 kohm, puts the zero in the left half plane
xcc   zero out sky130_fd_pr__cap_mim_m3_1 w=32 l=32
*   2 pF sets the unity-gain frequency near 1 MHz

.ends gwalt_opamp
