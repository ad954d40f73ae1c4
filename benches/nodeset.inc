* ============================================================================
* nodeset.inc   reference start values for harness decks
* ============================================================================
* A failed operating point falls back to a transient that can leave a
* beta-multiplier at zero current, so the references start from their tt state.
.nodeset v(xh.xtop.xrefn.pg)=1.18 v(xh.xtop.xrefn.ng)=0.48 v(xh.xtop.vrefn)=0.89
.nodeset v(xh.xtop.xrefp.pg)={vdd-0.37} v(xh.xtop.xrefp.ng)=0.46 v(xh.xtop.xrefp.nc)=0.55
.nodeset v(xh.xtop.xrefp.pc)={vdd-1.12} v(xh.xtop.xrefp.na)={vdd-0.33} v(xh.xtop.xrefp.nb1)={vdd-0.53}
.nodeset v(xh.xtop.xrefp.nb2)={vdd-0.71} v(xh.xtop.xrefp.nb3)={vdd-0.88} v(xh.xtop.xrefp.nx)=0.01
.nodeset v(xh.xtop.xrefp.ny)={vdd-0.02} v(xh.xtop.vrefp)={vdd-1.04}
