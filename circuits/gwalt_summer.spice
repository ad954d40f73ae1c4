* ============================================================================
* gwalt_summer.spice   set-point summing amplifier with trim
* ============================================================================

.subckt gwalt_summer avdd avss vbg vrefn vrefp code4 code3 code2 code1 code0
+ vset mon_refn mon_refp ibias_sum

* ----------------------------------------------------------------------------
* bias
* ----------------------------------------------------------------------------
xbias avdd avss ibias_sum ib_refn ib_refp ib_vbg ib_sum gwalt_sumbias

* ----------------------------------------------------------------------------
* reference buffers
* ----------------------------------------------------------------------------
xbuf_refn avdd avss vrefn refn_buf refn_buf ib_refn gwalt_opamp
xbuf_refp avdd avss vrefp refp_buf refp_buf ib_refp gwalt_opamp
xbuf_vbg  avdd avss vbg   vbg_buf  vbg_buf  ib_vbg  gwalt_opamp

* ----------------------------------------------------------------------------
* summing amplifier and network
* ----------------------------------------------------------------------------
xsum avdd avss sum_inp sum_inn sum_out ib_sum gwalt_opamp
xnet avdd avss refn_buf refp_buf vbg_buf sum_inp sum_inn sum_out
+ code4 code3 code2 code1 code0 vset mon_refn mon_refp gwalt_sumnet

* ----------------------------------------------------------------------------
* wire loads
* ----------------------------------------------------------------------------
cw_ib_refn ib_refn avss 20f
cw_ib_refp ib_refp avss 20f
cw_ib_vbg  ib_vbg  avss 20f
cw_ib_sum  ib_sum  avss 20f

.ends gwalt_summer
