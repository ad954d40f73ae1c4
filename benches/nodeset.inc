* ============================================================================
* nodeset.inc   reference start values for harness decks
* ============================================================================
* A failed operating point falls back to a transient that can leave a
* beta-multiplier at zero current, so the references start from their tt state.
.nodeset v(xh.xtop.xrefn.pg)=1.18 v(xh.xtop.xrefn.ng)=0.48 v(xh.xtop.vrefn)=0.89
.nodeset v(xh.xtop.vrefp)={vdd-1.06}
