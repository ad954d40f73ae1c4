# ============================================================================
# gwalt_trimbuf.tcl   trim pin buffer, one row of four devices
# ============================================================================
# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/gwalt_trimbuf.tcl

# ----------------------------------------------------------------------------
# Device sizes, as in circuits/gwalt_trimbuf.spice
# ----------------------------------------------------------------------------
# kit device, w and l

array set size {
    xn1 {nfet_01v8 0.42 0.15}
    xn2 {nfet_01v8 0.84 0.15}
    xp2 {pfet_01v8 1.68 0.15}
    xp1 {pfet_01v8 0.84 0.15}
}

# gate and drain, sources to the ring
array set joins {
    xn1 {trim  trimb}
    xn2 {trimb code}
    xp2 {trimb code}
    xp1 {trim  trimb}
}

# nMOS ring on dvss, pMOS ring on dvdd
set groups {
    {dvss {xn1 xn2}}
    {dvdd {xp2 xp1}}
}

source layout/draw.tcl
load trimbuf_draft

# ----------------------------------------------------------------------------
# Row
# ----------------------------------------------------------------------------
# Gates are contacted on top only, so that every drain can leave downwards on
# metal1. The generator then puts the ring 0.56 um below the diffusion, and
# the diffusion bottoms sit at y = 0.

set pitch  0.44
set ring   [expr {$pitch / 2.0 + 0.655}]
set below  0.56
set x      0.0
set placed {}

foreach group $groups {
    lassign $group supply devices
    foreach device $devices {
        lassign $size($device) kind width length
        set above [expr {$supply eq "dvss" ? 0.87 : 0.915}]
        set cx [expr {$x + $ring}]
        generate $device $kind w $width l $length nf 1 guard 1 botc 0
        place $device $cx [expr {($width + $above - $below) / 2.0}]
        lappend placed [list $device $cx $width $above]
        set x [expr {$cx + $ring - 0.17}]
    }
    set edge($supply) [expr {$x + 0.17}]
    set x [expr {$x + 1.1}]
}
set gap_x [expr {$edge(dvss) + 0.465}]
set right_edge $edge(dvdd)

# ----------------------------------------------------------------------------
# Tracks
# ----------------------------------------------------------------------------
# Gates meet metal2 tracks above the rings and drains the tracks below.
# trimb has one of each, joined in the gap between the two rings.

set ring_top 0.0
foreach piece $placed {
    lassign $piece device cx width above
    set ring_top [expr {max($ring_top, $width + $above)}]
}
array set track [list \
    trim       [list [expr {$ring_top + 0.4}] [expr {$ring_top + 0.7}]] \
    trimb_gate [list [expr {$ring_top + 1.0}] [expr {$ring_top + 1.3}]] \
    code       [list [expr {-$below - 0.7}] [expr {-$below - 0.4}]] \
    trimb      [list [expr {-$below - 1.3}] [expr {-$below - 1.0}]] \
]

proc drop {x from net} {
    global track
    lassign $track($net) y1 y2
    rect metal1 [expr {$x - 0.13}] [expr {min($from, $y1 - 0.06)}] [expr {$x + 0.13}] [expr {max($from, $y2 + 0.06)}]
    rect via1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
}

foreach piece $placed {
    lassign $piece device cx width above
    lassign $joins($device) gate drain
    drop $cx [expr {$width + 0.3}] [expr {$gate eq "trimb" ? "trimb_gate" : $gate}]
    drop [expr {$cx + $pitch / 2.0}] 0.2 $drain

    # source strip to the ring on locali
    set sx [expr {$cx - $pitch / 2.0}]
    rect locali [expr {$cx - $ring}] 0.05 [expr {$sx + 0.085}] [expr {min($width - 0.05, 0.37)}]
}

foreach net {trim trimb_gate code trimb} {
    lassign $track($net) y1 y2
    rect metal2 0 $y1 $right_edge $y2
}

lassign $track(trimb) y1
lassign $track(trimb_gate) dummy y2
rect metal1 [expr {$gap_x - 0.13}] [expr {$y1 - 0.06}] [expr {$gap_x + 0.13}] [expr {$y2 + 0.06}]
rect via1 [expr {$gap_x - 0.13}] $y1 [expr {$gap_x + 0.13}] [expr {$y1 + 0.3}]
rect via1 [expr {$gap_x - 0.13}] [expr {$y2 - 0.3}] [expr {$gap_x + 0.13}] $y2

# ----------------------------------------------------------------------------
# Ring ties
# ----------------------------------------------------------------------------

foreach supply {dvss dvdd} piece [list [lindex $placed 0] [lindex $placed end]] {
    lassign $piece device cx width above
    set r1 [expr {$supply eq "dvss" ? $cx - $ring : $cx + $ring - 0.17}]
    set r2 [expr {$r1 + 0.17}]
    set bottom [expr {-$below + 0.17}]
    set top [expr {$width + $above - 0.17}]
    rect metal1 [expr {$r1 - 0.03}] [expr {$bottom - 0.06}] [expr {$r2 + 0.03}] [expr {$top + 0.06}]
    rect viali $r1 $bottom $r2 $top
    set tie($supply) [list [expr {$r1 - 0.03}] $bottom [expr {$r2 + 0.03}]]
}

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

set index 1
foreach supply {dvdd dvss} {
    lassign $tie($supply) x1 y1 x2
    label_port $supply metal1 $x1 $y1 $x2 [expr {$y1 + 0.5}] $index
    incr index
}
foreach net {trim code} {
    lassign $track($net) y1 y2
    label_port $net metal2 0 $y1 0.5 $y2 $index
    incr index
}

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

finish gwalt_trimbuf
quit -noprompt
