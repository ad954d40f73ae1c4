* ============================================================================
* gwalt_ctrl_op.spice   trim register after a load, operating-point view
* ============================================================================

* An operating point has no clock edge, so this view holds the state that
* one edge with TRIM_LOAD high leaves: code follows TRIM. Only the trim bench
* runs the register itself (circuits/gwalt_ctrl.spice).

.subckt gwalt_ctrl dvdd dvss clk rst_n trim_load trim4 trim3 trim2 trim1 trim0
+ code4 code3 code2 code1 code0

* loaded state
rstate4 trim4 code4 2k
rstate3 trim3 code3 2k
rstate2 trim2 code2 2k
rstate1 trim1 code1 2k
rstate0 trim0 code0 2k

* pin and wire loads
cw_clk       clk       dvss 5f
cw_rst_n     rst_n     dvss 5f
cw_trim_load trim_load dvss 5f
cw_code4     code4     dvss 10f
cw_code3     code3     dvss 10f
cw_code2     code2     dvss 10f
cw_code1     code1     dvss 10f
cw_code0     code0     dvss 10f

.ends gwalt_ctrl
