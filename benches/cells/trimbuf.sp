GWALT trimbuf: output levels of the five trim buffers on the tap tree
* ============================================================================
* trimbuf.sp   trim buffer levels, summing network loaded
* ============================================================================
.include circuits/gwalt_trimbuf.spice
.include circuits/gwalt_sumnet.spice

* ----------------------------------------------------------------------------
* supplies and tester
* ----------------------------------------------------------------------------
vsupply  supply  0 {vdd}
vdsupply dsupply 0 {dvdd}
rsupply  supply  avdd 2
rdsupply dsupply dvdd 2

vtrim4 drive4 0 {dvdd}
vtrim3 drive3 0 {dvdd}
vtrim2 drive2 0 {dvdd}
vtrim1 drive1 0 {dvdd}
vtrim0 drive0 0 {dvdd}
rtrim4 drive4 trim4 1k
rtrim3 drive3 trim3 1k
rtrim2 drive2 trim2 1k
rtrim1 drive1 trim1 1k
rtrim0 drive0 trim0 1k

* ----------------------------------------------------------------------------
* buffers and the summing network's tap tree
* ----------------------------------------------------------------------------
xtrim4 dvdd 0 trim4 code4 gwalt_trimbuf
xtrim3 dvdd 0 trim3 code3 gwalt_trimbuf
xtrim2 dvdd 0 trim2 code2 gwalt_trimbuf
xtrim1 dvdd 0 trim1 code1 gwalt_trimbuf
xtrim0 dvdd 0 trim0 code0 gwalt_trimbuf

* buffered references and the summing amplifier's output at their levels,
* each through about 1.3 kohm of kit poly for the amplifier's output
vrefn_level refn_level 0 0.88
vrefp_level refp_level 0 {vdd-0.97}
vvbg_level  vbg_level  0 1.2
vsum_level  sum_level  0 0.7
xrrefn refn_level refn_buf 0 sky130_fd_pr__res_high_po w=1 l=3
xrrefp refp_level refp_buf 0 sky130_fd_pr__res_high_po w=1 l=3
xrvbg  vbg_level  vbg_buf  0 sky130_fd_pr__res_high_po w=1 l=3
xrsum  sum_level  sum_out  0 sky130_fd_pr__res_high_po w=1 l=3
xnet avdd 0 refn_buf refp_buf vbg_buf sum_inp sum_inn sum_out
+ code4 code3 code2 code1 code0 vset mon_refn mon_refp gwalt_sumnet

.control
set num_threads=1
save dvdd code4 code3 code2 code1 code0

* inputs high, then low
op
let high_error = 0
foreach k 4 3 2 1 0
  let error = v(dvdd) - v(code$k)
  let high_error = high_error + (error - high_error) * (error gt high_error)
end
set high = "$&high_error"

foreach k 4 3 2 1 0
  alter vtrim$k dc = 0
end
op
let low_error = 0
foreach k 4 3 2 1 0
  let error = v(code$k)
  let low_error = low_error + (error - low_error) * (error gt low_error)
end

let level_error_mv = 1000 * low_error
if $high gt low_error
  let level_error_mv = 1000 * $high
end
echo "level_error_mv = $&level_error_mv"
.endc
.end
