GWALT sumnet: slopes, constant and LSB of the drawn summing network
* ============================================================================
* sumnet.sp   law realised by the network, read at the amplifier's inputs
* ============================================================================
* No amplifier closes the loop. The deck reads the amplifier's inputs as the
* network presents them at code 16, with each source raised by 0.1 V in turn,
* and at codes 0 and 31, and writes the pins at each point to
* sumnet_points.txt. benches/cells/sumnet_post.py solves for the inputs'
* difference as a sum over the pins, takes the rail as twice the sum_out
* that nulls it, and prints each figure against gwalt/law.json.
.include circuits/gwalt_sumnet.spice
.option reltol=1e-7 vntol=1e-10

* ----------------------------------------------------------------------------
* supply, buffers and tester
* ----------------------------------------------------------------------------
vsupply supply 0 {vdd}
rsupply supply avdd 2

* buffered references and the summing amplifier's output at their levels,
* each through about 1.3 kohm of kit poly for the amplifier's output
vrefn_level refn_level 0 0.8775
vrefp_level refp_level 0 {vdd-0.972}
vvbg_level  vbg_level  0 1.2
vsum_level  sum_level  0 0.675
xrrefn refn_level refn_buf 0 sky130_fd_pr__res_high_po w=1 l=3
xrrefp refp_level refp_buf 0 sky130_fd_pr__res_high_po w=1 l=3
xrvbg  vbg_level  vbg_buf  0 sky130_fd_pr__res_high_po w=1 l=3
xrsum  sum_level  sum_out  0 sky130_fd_pr__res_high_po w=1 l=3

* code 16 from the trim buffers
vcode4 drive4 0 {vdd}
vcode3 drive3 0 0
vcode2 drive2 0 0
vcode1 drive1 0 0
vcode0 drive0 0 0
rcode4 drive4 code4 1k
rcode3 drive3 code3 1k
rcode2 drive2 code2 1k
rcode1 drive1 code1 1k
rcode0 drive0 code0 1k

* The amplifier's inputs and the regulator's vset input are gates, and the
* MON pins carry the tester's 22 pF, so no load draws current at DC.
xnet avdd 0 refn_buf refp_buf vbg_buf sum_inp sum_inn sum_out
+ code4 code3 code2 code1 code0 vset mon_refn mon_refp gwalt_sumnet
cmonn mon_refn 0 22p
cmonp mon_refp 0 22p

.control
set num_threads=1
set appendwrite
set wr_singlescale
save supply refp_level avdd refn_buf refp_buf vbg_buf sum_out sum_inp sum_inn

* points: base, refn, refp, vbg, sum_out, supply, code 0, code 31
op
set supply_base = "$&supply"
set refp_base = "$&refp_level"
wrdata sumnet_points.txt refn_buf refp_buf vbg_buf sum_out avdd sum_inp sum_inn

alter vrefn_level dc = 0.9775
op
wrdata sumnet_points.txt refn_buf refp_buf vbg_buf sum_out avdd sum_inp sum_inn
alter vrefn_level dc = 0.8775

let level = refp_level + 0.1
alter vrefp_level dc = $&level
op
wrdata sumnet_points.txt refn_buf refp_buf vbg_buf sum_out avdd sum_inp sum_inn
alter vrefp_level dc = $refp_base

alter vvbg_level dc = 1.3
op
wrdata sumnet_points.txt refn_buf refp_buf vbg_buf sum_out avdd sum_inp sum_inn
alter vvbg_level dc = 1.2

alter vsum_level dc = 0.775
op
wrdata sumnet_points.txt refn_buf refp_buf vbg_buf sum_out avdd sum_inp sum_inn
alter vsum_level dc = 0.675

let level = supply + 0.1
alter vsupply dc = $&level
op
wrdata sumnet_points.txt refn_buf refp_buf vbg_buf sum_out avdd sum_inp sum_inn
alter vsupply dc = $supply_base

alter vcode4 dc = 0
op
wrdata sumnet_points.txt refn_buf refp_buf vbg_buf sum_out avdd sum_inp sum_inn

foreach bit 4 3 2 1 0
  alter vcode$bit dc = $supply_base
end
op
wrdata sumnet_points.txt refn_buf refp_buf vbg_buf sum_out avdd sum_inp sum_inn
.endc
.end
