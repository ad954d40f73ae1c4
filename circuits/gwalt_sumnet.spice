* ============================================================================
* gwalt_sumnet.spice   summing network, trim ladder and tap selector
* ============================================================================

* Branch counts in units of one res_high_po segment (w=0.35 l=100, 100 kohm).
* A parallel pair counts 1/2 and a parallel quad 1/4.
*
*   branch                      count
*   nf  sum_out  to sum_inn     4
*   np  refp_buf to sum_inn     8
*   nk  vbg_buf  to sum_inn     27.75
*   nx  sum_inn  to avss        39
*   nn  refn_buf to sum_inp     4
*   na  avdd     to sum_inp     4
*   nt  tap      to sum_inp     25
*   ng  sum_inp  to avss        3
*
* With NG = 1 + nf/np + nf/nk + nf/nx and S = 1/nn + 1/na + 1/nt + 1/ng,
* sum_out = (Ntau vrefn + Ptau (avdd - vrefp) - K vbg + (code - 16) 2 LSB) / 2:
*
*   Ntau          = 2 NG / (nn S)
*   Ptau          = 2 nf / np
*   K             = 2 nf / nk - NG / (nt S)
*   LSB at vset   = NG / (nt S) * vbg / 32
*   AVDD cancels when NG / (na S) = nf / np
*
* These counts give Ntau = Ptau = 1, K = 0.2083 and 3 mV per code. A change
* of nk moves NG, so nx must then be reset to keep NG / S = 2 nf / np.

.subckt gwalt_sumnet avdd avss refn_buf refp_buf vbg_buf sum_inp sum_inn sum_out
+ code4 code3 code2 code1 code0 vset mon_refn mon_refp

* ----------------------------------------------------------------------------
* inverting side
* ----------------------------------------------------------------------------
xrf1   sum_out    f_1        avss sky130_fd_pr__res_high_po w=0.35 l=100
*   feedback, sets the unit of every weight
xrf2   f_1        f_2        avss sky130_fd_pr__res_high_po w=0.35 l=100
xrf3   f_2        f_3        avss sky130_fd_pr__res_high_po w=0.35 l=100
xrf4   f_3        sum_inn    avss sky130_fd_pr__res_high_po w=0.35 l=100

xrp1   refp_buf   p_1        avss sky130_fd_pr__res_high_po w=0.35 l=100
*   Ptau = 2 nf/np
xrp2   p_1        p_2        avss sky130_fd_pr__res_high_po w=0.35 l=100
xrp3   p_2        p_3        avss sky130_fd_pr__res_high_po w=0.35 l=100
xrp4   p_3        p_4        avss sky130_fd_pr__res_high_po w=0.35 l=100
xrp5   p_4        p_5        avss sky130_fd_pr__res_high_po w=0.35 l=100
xrp6   p_5        p_6        avss sky130_fd_pr__res_high_po w=0.35 l=100
xrp7   p_6        p_7        avss sky130_fd_pr__res_high_po w=0.35 l=100
xrp8   p_7        sum_inn    avss sky130_fd_pr__res_high_po w=0.35 l=100

xrk1   vbg_buf    k_1        avss sky130_fd_pr__res_high_po w=0.35 l=100
*   27.75 units, the law's constant
xrk2   k_1        k_2        avss sky130_fd_pr__res_high_po w=0.35 l=100
xrk3   k_2        k_3        avss sky130_fd_pr__res_high_po w=0.35 l=100
xrk4   k_3        k_4        avss sky130_fd_pr__res_high_po w=0.35 l=100
xrk5   k_4        k_5        avss sky130_fd_pr__res_high_po w=0.35 l=100
xrk6   k_5        k_6        avss sky130_fd_pr__res_high_po w=0.35 l=100
xrk7   k_6        k_7        avss sky130_fd_pr__res_high_po w=0.35 l=100
xrk8   k_7        k_8        avss sky130_fd_pr__res_high_po w=0.35 l=100
xrk9   k_8        k_9        avss sky130_fd_pr__res_high_po w=0.35 l=100
xrk10  k_9        k_10       avss sky130_fd_pr__res_high_po w=0.35 l=100
xrk11  k_10       k_11       avss sky130_fd_pr__res_high_po w=0.35 l=100
xrk12  k_11       k_12       avss sky130_fd_pr__res_high_po w=0.35 l=100
xrk13  k_12       k_13       avss sky130_fd_pr__res_high_po w=0.35 l=100
xrk14  k_13       k_14       avss sky130_fd_pr__res_high_po w=0.35 l=100
xrk15  k_14       k_15       avss sky130_fd_pr__res_high_po w=0.35 l=100
xrk16  k_15       k_16       avss sky130_fd_pr__res_high_po w=0.35 l=100
xrk17  k_16       k_17       avss sky130_fd_pr__res_high_po w=0.35 l=100
xrk18  k_17       k_18       avss sky130_fd_pr__res_high_po w=0.35 l=100
xrk19  k_18       k_19       avss sky130_fd_pr__res_high_po w=0.35 l=100
xrk20  k_19       k_20       avss sky130_fd_pr__res_high_po w=0.35 l=100
xrk21  k_20       k_21       avss sky130_fd_pr__res_high_po w=0.35 l=100
xrk22  k_21       k_22       avss sky130_fd_pr__res_high_po w=0.35 l=100
xrk23  k_22       k_23       avss sky130_fd_pr__res_high_po w=0.35 l=100
xrk24  k_23       k_24       avss sky130_fd_pr__res_high_po w=0.35 l=100
xrk25  k_24       k_25       avss sky130_fd_pr__res_high_po w=0.35 l=100
xrk26  k_25       k_26       avss sky130_fd_pr__res_high_po w=0.35 l=100
xrk27  k_26       k_27       avss sky130_fd_pr__res_high_po w=0.35 l=100
xrkh1  k_27       k_28       avss sky130_fd_pr__res_high_po w=0.35 l=100
xrkh2  k_27       k_28       avss sky130_fd_pr__res_high_po w=0.35 l=100
xrkq1  k_28       sum_inn    avss sky130_fd_pr__res_high_po w=0.35 l=100
xrkq2  k_28       sum_inn    avss sky130_fd_pr__res_high_po w=0.35 l=100
xrkq3  k_28       sum_inn    avss sky130_fd_pr__res_high_po w=0.35 l=100
xrkq4  k_28       sum_inn    avss sky130_fd_pr__res_high_po w=0.35 l=100

xrx1   sum_inn    x_1        avss sky130_fd_pr__res_high_po w=0.35 l=100
*   holds NG at 1.7467 so that AVDD cancels
xrx2   x_1        x_2        avss sky130_fd_pr__res_high_po w=0.35 l=100
xrx3   x_2        x_3        avss sky130_fd_pr__res_high_po w=0.35 l=100
xrx4   x_3        x_4        avss sky130_fd_pr__res_high_po w=0.35 l=100
xrx5   x_4        x_5        avss sky130_fd_pr__res_high_po w=0.35 l=100
xrx6   x_5        x_6        avss sky130_fd_pr__res_high_po w=0.35 l=100
xrx7   x_6        x_7        avss sky130_fd_pr__res_high_po w=0.35 l=100
xrx8   x_7        x_8        avss sky130_fd_pr__res_high_po w=0.35 l=100
xrx9   x_8        x_9        avss sky130_fd_pr__res_high_po w=0.35 l=100
xrx10  x_9        x_10       avss sky130_fd_pr__res_high_po w=0.35 l=100
xrx11  x_10       x_11       avss sky130_fd_pr__res_high_po w=0.35 l=100
xrx12  x_11       x_12       avss sky130_fd_pr__res_high_po w=0.35 l=100
xrx13  x_12       x_13       avss sky130_fd_pr__res_high_po w=0.35 l=100
xrx14  x_13       x_14       avss sky130_fd_pr__res_high_po w=0.35 l=100
xrx15  x_14       x_15       avss sky130_fd_pr__res_high_po w=0.35 l=100
xrx16  x_15       x_16       avss sky130_fd_pr__res_high_po w=0.35 l=100
xrx17  x_16       x_17       avss sky130_fd_pr__res_high_po w=0.35 l=100
xrx18  x_17       x_18       avss sky130_fd_pr__res_high_po w=0.35 l=100
xrx19  x_18       x_19       avss sky130_fd_pr__res_high_po w=0.35 l=100
xrx20  x_19       x_20       avss sky130_fd_pr__res_high_po w=0.35 l=100
xrx21  x_20       x_21       avss sky130_fd_pr__res_high_po w=0.35 l=100
xrx22  x_21       x_22       avss sky130_fd_pr__res_high_po w=0.35 l=100
xrx23  x_22       x_23       avss sky130_fd_pr__res_high_po w=0.35 l=100
xrx24  x_23       x_24       avss sky130_fd_pr__res_high_po w=0.35 l=100
xrx25  x_24       x_25       avss sky130_fd_pr__res_high_po w=0.35 l=100
xrx26  x_25       x_26       avss sky130_fd_pr__res_high_po w=0.35 l=100
xrx27  x_26       x_27       avss sky130_fd_pr__res_high_po w=0.35 l=100
xrx28  x_27       x_28       avss sky130_fd_pr__res_high_po w=0.35 l=100
xrx29  x_28       x_29       avss sky130_fd_pr__res_high_po w=0.35 l=100
xrx30  x_29       x_30       avss sky130_fd_pr__res_high_po w=0.35 l=100
xrx31  x_30       x_31       avss sky130_fd_pr__res_high_po w=0.35 l=100
xrx32  x_31       x_32       avss sky130_fd_pr__res_high_po w=0.35 l=100
xrx33  x_32       x_33       avss sky130_fd_pr__res_high_po w=0.35 l=100
xrx34  x_33       x_34       avss sky130_fd_pr__res_high_po w=0.35 l=100
xrx35  x_34       x_35       avss sky130_fd_pr__res_high_po w=0.35 l=100
xrx36  x_35       x_36       avss sky130_fd_pr__res_high_po w=0.35 l=100
xrx37  x_36       x_37       avss sky130_fd_pr__res_high_po w=0.35 l=100
xrx38  x_37       x_38       avss sky130_fd_pr__res_high_po w=0.35 l=100
xrx39  x_38       avss       avss sky130_fd_pr__res_high_po w=0.35 l=100

* ----------------------------------------------------------------------------
* non-inverting side
* ----------------------------------------------------------------------------
xrn1   refn_buf   n_1        avss sky130_fd_pr__res_high_po w=0.35 l=100
*   Ntau = 2 NG/(nn S)
xrn2   n_1        n_2        avss sky130_fd_pr__res_high_po w=0.35 l=100
xrn3   n_2        n_3        avss sky130_fd_pr__res_high_po w=0.35 l=100
xrn4   n_3        sum_inp    avss sky130_fd_pr__res_high_po w=0.35 l=100

xra1   avdd       a_1        avss sky130_fd_pr__res_high_po w=0.35 l=100
*   equal to nn so that AVDD cancels against np
xra2   a_1        a_2        avss sky130_fd_pr__res_high_po w=0.35 l=100
xra3   a_2        a_3        avss sky130_fd_pr__res_high_po w=0.35 l=100
xra4   a_3        sum_inp    avss sky130_fd_pr__res_high_po w=0.35 l=100

xrt1   tap        t_1        avss sky130_fd_pr__res_high_po w=0.35 l=100
*   3 mV per code at vset
xrt2   t_1        t_2        avss sky130_fd_pr__res_high_po w=0.35 l=100
xrt3   t_2        t_3        avss sky130_fd_pr__res_high_po w=0.35 l=100
xrt4   t_3        t_4        avss sky130_fd_pr__res_high_po w=0.35 l=100
xrt5   t_4        t_5        avss sky130_fd_pr__res_high_po w=0.35 l=100
xrt6   t_5        t_6        avss sky130_fd_pr__res_high_po w=0.35 l=100
xrt7   t_6        t_7        avss sky130_fd_pr__res_high_po w=0.35 l=100
xrt8   t_7        t_8        avss sky130_fd_pr__res_high_po w=0.35 l=100
xrt9   t_8        t_9        avss sky130_fd_pr__res_high_po w=0.35 l=100
xrt10  t_9        t_10       avss sky130_fd_pr__res_high_po w=0.35 l=100
xrt11  t_10       t_11       avss sky130_fd_pr__res_high_po w=0.35 l=100
xrt12  t_11       t_12       avss sky130_fd_pr__res_high_po w=0.35 l=100
xrt13  t_12       t_13       avss sky130_fd_pr__res_high_po w=0.35 l=100
xrt14  t_13       t_14       avss sky130_fd_pr__res_high_po w=0.35 l=100
xrt15  t_14       t_15       avss sky130_fd_pr__res_high_po w=0.35 l=100
xrt16  t_15       t_16       avss sky130_fd_pr__res_high_po w=0.35 l=100
xrt17  t_16       t_17       avss sky130_fd_pr__res_high_po w=0.35 l=100
xrt18  t_17       t_18       avss sky130_fd_pr__res_high_po w=0.35 l=100
xrt19  t_18       t_19       avss sky130_fd_pr__res_high_po w=0.35 l=100
xrt20  t_19       t_20       avss sky130_fd_pr__res_high_po w=0.35 l=100
xrt21  t_20       t_21       avss sky130_fd_pr__res_high_po w=0.35 l=100
xrt22  t_21       t_22       avss sky130_fd_pr__res_high_po w=0.35 l=100
xrt23  t_22       t_23       avss sky130_fd_pr__res_high_po w=0.35 l=100
xrt24  t_23       t_24       avss sky130_fd_pr__res_high_po w=0.35 l=100
xrt25  t_24       sum_inp    avss sky130_fd_pr__res_high_po w=0.35 l=100

xrg1   sum_inp    g_1        avss sky130_fd_pr__res_high_po w=0.35 l=100
*   sets S
xrg2   g_1        g_2        avss sky130_fd_pr__res_high_po w=0.35 l=100
xrg3   g_2        avss       avss sky130_fd_pr__res_high_po w=0.35 l=100

* ----------------------------------------------------------------------------
* trim ladder
* ----------------------------------------------------------------------------
* 32 equal segments of about 3 kohm, 12.6 uA from the vbg buffer. The largest
* Thevenin resistance at a tap (24 kohm) is 1% of the tap branch.
xrl1   lad1     avss     avss sky130_fd_pr__res_high_po w=1 l=8
xrl2   lad2     lad1     avss sky130_fd_pr__res_high_po w=1 l=8
xrl3   lad3     lad2     avss sky130_fd_pr__res_high_po w=1 l=8
xrl4   lad4     lad3     avss sky130_fd_pr__res_high_po w=1 l=8
xrl5   lad5     lad4     avss sky130_fd_pr__res_high_po w=1 l=8
xrl6   lad6     lad5     avss sky130_fd_pr__res_high_po w=1 l=8
xrl7   lad7     lad6     avss sky130_fd_pr__res_high_po w=1 l=8
xrl8   lad8     lad7     avss sky130_fd_pr__res_high_po w=1 l=8
xrl9   lad9     lad8     avss sky130_fd_pr__res_high_po w=1 l=8
xrl10  lad10    lad9     avss sky130_fd_pr__res_high_po w=1 l=8
xrl11  lad11    lad10    avss sky130_fd_pr__res_high_po w=1 l=8
xrl12  lad12    lad11    avss sky130_fd_pr__res_high_po w=1 l=8
xrl13  lad13    lad12    avss sky130_fd_pr__res_high_po w=1 l=8
xrl14  lad14    lad13    avss sky130_fd_pr__res_high_po w=1 l=8
xrl15  lad15    lad14    avss sky130_fd_pr__res_high_po w=1 l=8
xrl16  lad16    lad15    avss sky130_fd_pr__res_high_po w=1 l=8
xrl17  lad17    lad16    avss sky130_fd_pr__res_high_po w=1 l=8
xrl18  lad18    lad17    avss sky130_fd_pr__res_high_po w=1 l=8
xrl19  lad19    lad18    avss sky130_fd_pr__res_high_po w=1 l=8
xrl20  lad20    lad19    avss sky130_fd_pr__res_high_po w=1 l=8
xrl21  lad21    lad20    avss sky130_fd_pr__res_high_po w=1 l=8
xrl22  lad22    lad21    avss sky130_fd_pr__res_high_po w=1 l=8
xrl23  lad23    lad22    avss sky130_fd_pr__res_high_po w=1 l=8
xrl24  lad24    lad23    avss sky130_fd_pr__res_high_po w=1 l=8
xrl25  lad25    lad24    avss sky130_fd_pr__res_high_po w=1 l=8
xrl26  lad26    lad25    avss sky130_fd_pr__res_high_po w=1 l=8
xrl27  lad27    lad26    avss sky130_fd_pr__res_high_po w=1 l=8
xrl28  lad28    lad27    avss sky130_fd_pr__res_high_po w=1 l=8
xrl29  lad29    lad28    avss sky130_fd_pr__res_high_po w=1 l=8
xrl30  lad30    lad29    avss sky130_fd_pr__res_high_po w=1 l=8
xrl31  lad31    lad30    avss sky130_fd_pr__res_high_po w=1 l=8
xrl32  vbg_buf  lad31    avss sky130_fd_pr__res_high_po w=1 l=8

* ----------------------------------------------------------------------------
* code complements
* ----------------------------------------------------------------------------
xmin4 code4_b code4 avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmip4 code4_b code4 avdd avdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmin3 code3_b code3 avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmip3 code3_b code3 avdd avdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmin2 code2_b code2 avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmip2 code2_b code2 avdd avdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmin1 code1_b code1 avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmip1 code1_b code1 avdd avdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmin0 code0_b code0 avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmip0 code0_b code0 avdd avdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
*   minimum logic inverters, static loads only

* ----------------------------------------------------------------------------
* tap selector
* ----------------------------------------------------------------------------
* Five levels of transmission gates, code0 nearest the ladder. lvt devices
* leave no dead band between the nMOS and pMOS at mid taps on a 1.7 V supply.
xn0_0l sel0_0   code0_b avss     avss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
*   small on resistance against the 2.5 Mohm tap branch
xp0_0l sel0_0   code0   avss     avdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
*   minimum L of the lvt pMOS
xn0_0h sel0_0   code0   lad1     avss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp0_0h sel0_0   code0_b lad1     avdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn0_1l sel0_1   code0_b lad2     avss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp0_1l sel0_1   code0   lad2     avdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn0_1h sel0_1   code0   lad3     avss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp0_1h sel0_1   code0_b lad3     avdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn0_2l sel0_2   code0_b lad4     avss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp0_2l sel0_2   code0   lad4     avdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn0_2h sel0_2   code0   lad5     avss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp0_2h sel0_2   code0_b lad5     avdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn0_3l sel0_3   code0_b lad6     avss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp0_3l sel0_3   code0   lad6     avdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn0_3h sel0_3   code0   lad7     avss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp0_3h sel0_3   code0_b lad7     avdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn0_4l sel0_4   code0_b lad8     avss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp0_4l sel0_4   code0   lad8     avdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn0_4h sel0_4   code0   lad9     avss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp0_4h sel0_4   code0_b lad9     avdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn0_5l sel0_5   code0_b lad10    avss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp0_5l sel0_5   code0   lad10    avdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn0_5h sel0_5   code0   lad11    avss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp0_5h sel0_5   code0_b lad11    avdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn0_6l sel0_6   code0_b lad12    avss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp0_6l sel0_6   code0   lad12    avdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn0_6h sel0_6   code0   lad13    avss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp0_6h sel0_6   code0_b lad13    avdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn0_7l sel0_7   code0_b lad14    avss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp0_7l sel0_7   code0   lad14    avdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn0_7h sel0_7   code0   lad15    avss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp0_7h sel0_7   code0_b lad15    avdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn0_8l sel0_8   code0_b lad16    avss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp0_8l sel0_8   code0   lad16    avdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn0_8h sel0_8   code0   lad17    avss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp0_8h sel0_8   code0_b lad17    avdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn0_9l sel0_9   code0_b lad18    avss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp0_9l sel0_9   code0   lad18    avdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn0_9h sel0_9   code0   lad19    avss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp0_9h sel0_9   code0_b lad19    avdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn0_10l sel0_10  code0_b lad20    avss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp0_10l sel0_10  code0   lad20    avdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn0_10h sel0_10  code0   lad21    avss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp0_10h sel0_10  code0_b lad21    avdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn0_11l sel0_11  code0_b lad22    avss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp0_11l sel0_11  code0   lad22    avdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn0_11h sel0_11  code0   lad23    avss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp0_11h sel0_11  code0_b lad23    avdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn0_12l sel0_12  code0_b lad24    avss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp0_12l sel0_12  code0   lad24    avdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn0_12h sel0_12  code0   lad25    avss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp0_12h sel0_12  code0_b lad25    avdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn0_13l sel0_13  code0_b lad26    avss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp0_13l sel0_13  code0   lad26    avdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn0_13h sel0_13  code0   lad27    avss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp0_13h sel0_13  code0_b lad27    avdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn0_14l sel0_14  code0_b lad28    avss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp0_14l sel0_14  code0   lad28    avdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn0_14h sel0_14  code0   lad29    avss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp0_14h sel0_14  code0_b lad29    avdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn0_15l sel0_15  code0_b lad30    avss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp0_15l sel0_15  code0   lad30    avdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn0_15h sel0_15  code0   lad31    avss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp0_15h sel0_15  code0_b lad31    avdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

xn1_0l sel1_0   code1_b sel0_0   avss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp1_0l sel1_0   code1   sel0_0   avdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn1_0h sel1_0   code1   sel0_1   avss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp1_0h sel1_0   code1_b sel0_1   avdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn1_1l sel1_1   code1_b sel0_2   avss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp1_1l sel1_1   code1   sel0_2   avdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn1_1h sel1_1   code1   sel0_3   avss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp1_1h sel1_1   code1_b sel0_3   avdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn1_2l sel1_2   code1_b sel0_4   avss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp1_2l sel1_2   code1   sel0_4   avdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn1_2h sel1_2   code1   sel0_5   avss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp1_2h sel1_2   code1_b sel0_5   avdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn1_3l sel1_3   code1_b sel0_6   avss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp1_3l sel1_3   code1   sel0_6   avdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn1_3h sel1_3   code1   sel0_7   avss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp1_3h sel1_3   code1_b sel0_7   avdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn1_4l sel1_4   code1_b sel0_8   avss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp1_4l sel1_4   code1   sel0_8   avdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn1_4h sel1_4   code1   sel0_9   avss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp1_4h sel1_4   code1_b sel0_9   avdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn1_5l sel1_5   code1_b sel0_10  avss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp1_5l sel1_5   code1   sel0_10  avdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn1_5h sel1_5   code1   sel0_11  avss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp1_5h sel1_5   code1_b sel0_11  avdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn1_6l sel1_6   code1_b sel0_12  avss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp1_6l sel1_6   code1   sel0_12  avdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn1_6h sel1_6   code1   sel0_13  avss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp1_6h sel1_6   code1_b sel0_13  avdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn1_7l sel1_7   code1_b sel0_14  avss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp1_7l sel1_7   code1   sel0_14  avdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn1_7h sel1_7   code1   sel0_15  avss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp1_7h sel1_7   code1_b sel0_15  avdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

xn2_0l sel2_0   code2_b sel1_0   avss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2_0l sel2_0   code2   sel1_0   avdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn2_0h sel2_0   code2   sel1_1   avss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2_0h sel2_0   code2_b sel1_1   avdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn2_1l sel2_1   code2_b sel1_2   avss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2_1l sel2_1   code2   sel1_2   avdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn2_1h sel2_1   code2   sel1_3   avss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2_1h sel2_1   code2_b sel1_3   avdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn2_2l sel2_2   code2_b sel1_4   avss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2_2l sel2_2   code2   sel1_4   avdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn2_2h sel2_2   code2   sel1_5   avss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2_2h sel2_2   code2_b sel1_5   avdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn2_3l sel2_3   code2_b sel1_6   avss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2_3l sel2_3   code2   sel1_6   avdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn2_3h sel2_3   code2   sel1_7   avss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2_3h sel2_3   code2_b sel1_7   avdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

xn3_0l sel3_0   code3_b sel2_0   avss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp3_0l sel3_0   code3   sel2_0   avdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn3_0h sel3_0   code3   sel2_1   avss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp3_0h sel3_0   code3_b sel2_1   avdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn3_1l sel3_1   code3_b sel2_2   avss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp3_1l sel3_1   code3   sel2_2   avdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn3_1h sel3_1   code3   sel2_3   avss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp3_1h sel3_1   code3_b sel2_3   avdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

xn4_0l tap      code4_b sel3_0   avss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp4_0l tap      code4   sel3_0   avdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn4_0h tap      code4   sel3_1   avss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp4_0h tap      code4_b sel3_1   avdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ----------------------------------------------------------------------------
* monitor outputs
* ----------------------------------------------------------------------------
xrmn1 refn_buf mon_refn avss sky130_fd_pr__res_high_po w=0.35 l=100
xrmn2 refn_buf mon_refn avss sky130_fd_pr__res_high_po w=0.35 l=100
*   two units in parallel, 50 kohm
xrmp1 refp_buf mon_refp avss sky130_fd_pr__res_high_po w=0.35 l=100
xrmp2 refp_buf mon_refp avss sky130_fd_pr__res_high_po w=0.35 l=100

* ----------------------------------------------------------------------------
* vset low-pass
* ----------------------------------------------------------------------------
xrv1 sum_out vfilt  avss sky130_fd_pr__res_high_po w=0.35 l=100
xrv2 vfilt   vset   avss sky130_fd_pr__res_high_po w=0.35 l=100
*   200 kohm, with 8 pF a 100 kHz corner
xcv  vset avss sky130_fd_pr__cap_mim_m3_1 w=62 l=62
*   8 pF at about 2 fF/um2

* ----------------------------------------------------------------------------
* wire loads
* ----------------------------------------------------------------------------
cw_sum_inp   sum_inp   avss 20f
cw_sum_inn   sum_inn   avss 20f
cw_sum_out   sum_out   avss 20f
cw_refn_buf  refn_buf  avss 30f
cw_refp_buf  refp_buf  avss 30f
cw_vbg_buf   vbg_buf   avss 40f
cw_tap       tap       avss 20f
cw_vset      vset      avss 20f
cw_mon_refn  mon_refn  avss 20f
cw_mon_refp  mon_refp  avss 20f

.ends gwalt_sumnet
