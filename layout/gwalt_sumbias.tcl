# ============================================================================
# gwalt_sumbias.tcl   summer bias mirror, a pMOS and an nMOS unit row
# ============================================================================
# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/gwalt_sumbias.tcl

# ----------------------------------------------------------------------------
# Device sizes, as in circuits/gwalt_sumbias.spice
# ----------------------------------------------------------------------------
# one unit size for every device

set width  2.0
set length 2.0

# gate and drain, sources to the ring
array set joins {
    xmpd {ibias_sum ibias_sum}
    xmpm {ibias_sum nbias}
    xmnd {nbias     nbias}
    xms0 {nbias     sink0}
    xms1 {nbias     sink1}
    xms2 {nbias     sink2}
    xms3 {nbias     sink3}
}

# rows from the bottom, sinks centred on their diode
set rows {
    {nfet_01v8 avss {dummy xms0 xms1 xmnd xms2 xms3 dummy}}
    {pfet_01v8 avdd {dummy xmpd xmpm dummy}}
}

source layout/draw.tcl
load sumbias_draft

# ----------------------------------------------------------------------------
# Rows
# ----------------------------------------------------------------------------
# Gates are contacted on top only, so that drains can leave downwards on
# metal1. The generator then puts the ring 0.56 um below the diffusion.

set pitch  [expr {$length + 0.29}]
set ring   [expr {$pitch / 2.0 + 0.655}]
set below  0.56
set rowgap 1.1
set base   0.0
set count  0
array set info {}

foreach row $rows {
    lassign $row kind supply pieces
    set above [expr {[string match n* $kind] ? 0.87 : 0.915}]
    set x [expr {-([llength $pieces] * (2.0 * $ring - 0.17) + 0.17) / 2.0}]
    set cy [expr {$base + ($width + $above - $below) / 2.0}]
    set placed {}
    foreach device $pieces {
        set name ${device}_[incr count]
        set cx [expr {$x + $ring}]
        generate $name $kind w $width l $length nf 1 guard 1 botc 0
        place $name $cx $cy
        lappend placed [list $device $cx]
        set x [expr {$cx + $ring - 0.17}]
    }
    set info($supply) [list $base $above $placed]
    set base [expr {$base + $width + $above + $rowgap + $below}]
}

# ----------------------------------------------------------------------------
# Gates, sources and dummies
# ----------------------------------------------------------------------------

foreach supply {avss avdd} {
    lassign $info($supply) base above placed
    set top [expr {$base + $width}]
    set first [lindex $placed 1 1]
    set last [lindex $placed end-1 1]

    # one gate bar over the units
    rect metal1 [expr {$first - $pitch / 2.0 - 0.115}] [expr {$top + 0.16}] \
        [expr {$last + $pitch / 2.0 + 0.115}] [expr {$top + 0.44}]

    foreach piece $placed {
        lassign $piece device cx
        set left [expr {$cx - $pitch / 2.0}]
        set right [expr {$cx + $pitch / 2.0}]
        set y1 [expr {$base + 0.6}]
        set y2 [expr {$base + 1.4}]
        rect locali [expr {$cx - $ring}] $y1 [expr {$left + 0.085}] $y2
        if {$device eq "dummy"} {
            rect locali [expr {$right - 0.085}] $y1 [expr {$cx + $ring}] $y2
            continue
        }
        lassign $joins($device) gate drain
        if {$gate eq $drain} {
            rect metal1 [expr {$right - 0.115}] [expr {$top - 0.05}] [expr {$right + 0.115}] [expr {$top + 0.3}]
        }
        set drain_x($device) $right
    }

    # ring ties at both ends, each carrying its dummy's gate
    set bottom [expr {$base - $below + 0.17}]
    set ringtop [expr {$top + $above - 0.17}]
    foreach r1 [list [expr {[lindex $placed 0 1] - $ring}] [expr {[lindex $placed end 1] + $ring - 0.17}]] \
            gate [list [lindex $placed 0 1] [lindex $placed end 1]] {
        set r2 [expr {$r1 + 0.17}]
        rect metal1 [expr {$r1 - 0.03}] [expr {$bottom - 0.06}] [expr {$r2 + 0.03}] [expr {$ringtop + 0.06}]
        rect viali $r1 $bottom $r2 $ringtop
        rect metal1 [expr {min($r1, $gate)}] [expr {$top + 0.16}] [expr {max($r2, $gate)}] [expr {$top + 0.44}]
    }
    set tie($supply) [list [expr {[lindex $placed 0 1] - $ring - 0.03}] $bottom]
}

# ----------------------------------------------------------------------------
# Drains
# ----------------------------------------------------------------------------
# sink stubs below the nMOS ring, xmpm down to the nMOS gate bar

lassign $info(avss) nbase
lassign $info(avdd) pbase
set stub_bottom [expr {$nbase - $below - 0.8}]
foreach device {xms0 xms1 xms2 xms3} {
    set x $drain_x($device)
    rect metal1 [expr {$x - 0.115}] $stub_bottom [expr {$x + 0.115}] [expr {$nbase + 0.2}]
}
set x $drain_x(xmpm)
rect metal1 [expr {$x - 0.115}] [expr {$nbase + $width + 0.16}] [expr {$x + 0.115}] [expr {$pbase + 0.2}]

# ----------------------------------------------------------------------------
# Guard ring
# ----------------------------------------------------------------------------
# tied to avss at the nMOS row's left end

lassign [guard_ring 1.5] gx1 gy1 gx2 gy2
lassign $tie(avss) x1 y1
rect metal1 $x1 $gy1 [expr {$x1 + 0.23}] $y1

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

lassign $tie(avdd) x1 y1
label_port avdd metal1 $x1 $y1 [expr {$x1 + 0.23}] [expr {$y1 + 0.5}] 1
lassign $tie(avss) x1 y1
label_port avss metal1 $x1 $y1 [expr {$x1 + 0.23}] [expr {$y1 + 0.5}] 2
set x [lindex $info(avdd) 2 1 1]
set y [expr {$pbase + $width + 0.16}]
label_port ibias_sum metal1 [expr {$x - 0.5}] $y [expr {$x + 0.5}] [expr {$y + 0.28}] 3
foreach k {0 1 2 3} {
    set x $drain_x(xms$k)
    label_port sink$k metal1 [expr {$x - 0.115}] $stub_bottom \
        [expr {$x + 0.115}] [expr {$stub_bottom + 0.5}] [expr {$k + 4}]
}

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

finish gwalt_sumbias
quit -noprompt
