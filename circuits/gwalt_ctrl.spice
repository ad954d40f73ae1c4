* ============================================================================
* gwalt_ctrl.spice   trim register, RTL in co-simulation
* ============================================================================

* The register runs as its RTL in Icarus through d_cosim, built by
* `make rtl`. A d_cosim instance runs one analysis only, so decks that take
* an operating point and then an ac or noise run use the operating-point view
* in benches/gwalt_ctrl_op.spice instead.

.subckt gwalt_ctrl dvdd dvss clk rst_n trim_load trim4 trim3 trim2 trim1 trim0
+ code4 code3 code2 code1 code0

* input pins
aread [clk rst_n trim_load trim4 trim3 trim2 trim1 trim0]
+ [clk_d rst_n_d trim_load_d trim4_d trim3_d trim2_d trim1_d trim0_d] ctrl_in
.model ctrl_in adc_bridge in_low={0.45*dvdd} in_high={0.55*dvdd} rise_delay=50p fall_delay=50p

* register
aregister [clk_d rst_n_d trim_load_d trim4_d trim3_d trim2_d trim1_d trim0_d]
+ [code4_d code3_d code2_d code1_d code0_d] ctrl_rtl
.model ctrl_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/gwalt_ctrl_cosim.vvp"]
+ delay=0

* output drivers
* The bridge has no output resistance, so 2 kohm stands for the register's
* output stage (sky130_fd_sc_hd__dfrtp_1 drive) into the trim buffers.
adrive [code4_d code3_d code2_d code1_d code0_d] [drive4 drive3 drive2 drive1 drive0] ctrl_out
.model ctrl_out dac_bridge out_low=0 out_high={dvdd} t_rise=150p t_fall=150p
rout4 drive4 code4 2k
rout3 drive3 code3 2k
rout2 drive2 code2 2k
rout1 drive1 code1 2k
rout0 drive0 code0 2k

* pin and wire loads
cw_clk       clk       dvss 5f
cw_rst_n     rst_n     dvss 5f
cw_trim_load trim_load dvss 5f
cw_trim4     trim4     dvss 5f
cw_trim3     trim3     dvss 5f
cw_trim2     trim2     dvss 5f
cw_trim1     trim1     dvss 5f
cw_trim0     trim0     dvss 5f
cw_code4     code4     dvss 10f
cw_code3     code3     dvss 10f
cw_code2     code2     dvss 10f
cw_code1     code1     dvss 10f
cw_code0     code0     dvss 10f

.ends gwalt_ctrl
