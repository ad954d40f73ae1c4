* ============================================================================
* gwalt_top.spice   GWALT channel, references to TIA core
* ============================================================================

.subckt gwalt_top avdd avss dvdd dvss vbg in out ref clk rst_n trim_load
+ trim4 trim3 trim2 trim1 trim0 mon_refn mon_refp mon_rail mon_avdd

* threshold references
xrefn avdd avss vrefn ibias_sum ibias_ldo gwalt_refn
xrefp avdd avss vrefp gwalt_refp

* trim register and ladder drivers
xctrl dvdd dvss clk rst_n trim_load trim4 trim3 trim2 trim1 trim0 q4 q3 q2 q1 q0 gwalt_ctrl
xtrim4 dvdd dvss q4 code4 gwalt_trimbuf
xtrim3 dvdd dvss q3 code3 gwalt_trimbuf
xtrim2 dvdd dvss q2 code2 gwalt_trimbuf
xtrim1 dvdd dvss q1 code1 gwalt_trimbuf
xtrim0 dvdd dvss q0 code0 gwalt_trimbuf

* summing amplifier and regulator
xsum avdd avss vbg vrefn vrefp code4 code3 code2 code1 code0 vset mon_refn mon_refp ibias_sum
+ gwalt_summer
xldo avdd avss vset vrail vrail mon_rail ibias_ldo gwalt_ldo

* TIA and dark replica
xcore vrail avss in out ref gwalt_core

* supply monitor
* The tap sits at the pMOS reference's supply so that the trim reads the
* macro's own AVDD, after the drop in the bond wire and grid.
xmonavdd avdd mon_avdd avss sky130_fd_pr__res_high_po w=0.35 l=52   $ 50 kohm, isolates the tester line

* wire loads
cw_vrefn     vrefn     avss 30f
cw_vrefp     vrefp     avss 30f
cw_vset      vset      avss 40f
cw_vrail     vrail     avss 100f
cw_ibias_sum ibias_sum avss 30f
cw_ibias_ldo ibias_ldo avss 30f

.ends gwalt_top
