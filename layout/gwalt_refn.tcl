# ============================================================================
# gwalt_refn.tcl   nMOS threshold reference, matched unit arrays
# ============================================================================
# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/gwalt_refn.tcl

# ----------------------------------------------------------------------------
# Device kinds, as in circuits/gwalt_refn.spice
# ----------------------------------------------------------------------------
# device, finger width and length of each kind

array set kinds {
    sense   {nfet_01v8_lvt  2     0.15}
    mirror  {nfet_01v8_lvt  1     3}
    wide    {nfet_01v8_lvt  8     1.2}
    res     {nfet_01v8_lvt  0.42  9.5}
    leg     {pfet_01v8_lvt  1     12}
    shunt   {pfet_01v8_lvt  0.42  8}
    pullup  {pfet_01v8      0.42  15}
}

# nMOS units of 1/3, drain and source of each group
array set mirror_nets {
    n1 {ng        avss}
    n2 {pg        nr}
    t1 {ns1       avss}
    t2 {ns2       avss}
    s1 {ibias_sum avss}
    s2 {ibias_ldo avss}
    u3 {nx        avss}
}

# pMOS units of 1/12, drain and source of each group
array set leg_nets {
    p1  {ng    avdd}
    p2  {pg    avdd}
    p4  {na    avdd}
    p6  {nb    avdd}
    p7  {vrefn avdd}
    q1a {d1    q1a1}
    q1b {q1a1  avdd}
    q2a {d2    q2a1}
    q2b {q2a1  avdd}
}

# Both arrays are point-symmetric about their centre. The odd tails xmt1_7
# and xmt2_7 share the middle of the nMOS array, and the dummy beside xmp2
# stands in for the mirror image of xmp1.
set mirror_map {
    {t1 n2 s1 t2 n2 s2 t1 n2 n2 t2 s2 n2 s1 t1 t2 u3}
    {u3 n2 s2 n2 s1 n2 t1 n1 n1 t2 n2 s1 n2 s2 n2 u3}
    {u3 t2 t1 s1 n2 s2 t2 n2 n2 t1 s2 n2 t2 s1 n2 t1}
}
set leg_map {
    {p4 p4 p4 q1a p4 q2a   p4 p4 p4}
    {p4 p7 p6 p1  p2 dummy p6 p7 p4}
    {p4 p4 p4 q2b p4 q1b   p4 p4 p4}
}

source layout/draw.tcl
load refn_draft

# ----------------------------------------------------------------------------
# Rows
# ----------------------------------------------------------------------------
# A piece is {kind fingers strips gate gap}: the nets of its diffusion strips
# from the left ("-" is left open), its gate net or "dummy", and 0 to share
# the ring of the piece before or the gap to it in um.

proc alternate {source drain fingers} {
    set strips {}
    for {set strip 0} {$strip <= $fingers} {incr strip} {
        lappend strips [expr {$strip % 2 ? $drain : $source}]
    }
    return $strips
}

# sensing devices and the resistor
set sense_row [list {sense 1 {avss avss} dummy 0}]
foreach copy {1 2 3 4} { lappend sense_row {sense 1 {na avss} na 0} }
lappend sense_row {sense 1 {avss avss} dummy 0} {res 1 {nr avss} vrefn 2.0}

# nMOS units
set mirror_rows {}
foreach line $mirror_map {
    set row [list {mirror 1 {avss avss} dummy 0}]
    foreach group $line {
        lappend row [list mirror 1 $mirror_nets($group) ng 0]
    }
    lappend row {mirror 1 {avss avss} dummy 0}
    lappend mirror_rows $row
}

# pairs, wide halves ABBA round the diode copies ABBA
set half1 [list wide 28 [alternate ns1 d1 28] na 0]
set half2 [list wide 28 [alternate ns2 d2 28] nb 0]
set diode1 {wide 1 {nb ns1} nb 0}
set diode2 {wide 1 {vrefn ns2} vrefn 0}
set pair_row [list {wide 1 {avss avss} dummy 0} $half1 $half2 $diode1 $diode2 \
    $diode2 $diode1 $half2 $half1 {wide 1 {avss avss} dummy 0}]

# pMOS units
set leg_rows {}
foreach line $leg_map {
    set row [list {leg 1 {avdd avdd} dummy 0}]
    foreach group $line {
        if {$group eq "dummy"} {
            lappend row {leg 1 {avdd avdd} dummy 0}
        } else {
            lappend row [list leg 1 $leg_nets($group) pg 0]
        }
    }
    lappend row {leg 1 {avdd avdd} dummy 0}
    lappend leg_rows $row
}

# shunts and start-up pull-ups
set top_row {{shunt 1 {ns1 avdd} d1 0} {shunt 1 {ns2 avdd} d2 0} {pullup 2 {avdd - nx} avss 3.0}}

# ----------------------------------------------------------------------------
# Start-up kick
# ----------------------------------------------------------------------------
# xmu4 is a piece of its own at the end of the top row.

set kinds(kick) {nfet_01v8 0.42 1}
lappend top_row {kick 1 {pg ng} nx 3.0}

# ----------------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------------
# Each row has a channel of metal2 tracks below it, one track a net, and a
# channel above it for the gates. Gates are contacted on top only, so that
# the strips can run down on metal1 to their tracks. Rows of one array share
# their channels' nets and so keep one pitch.

set track_pitch 0.6
set track_width 0.3
set next_y      0.0
set leftmost    0.0
set tracks      {}
set serial      0

proc supply {kind} {
    return [expr {[string match nfet* [lindex $::kinds($kind) 0]] ? "avss" : "avdd"}]
}

proc ring_above {kind} {
    return [expr {[supply $kind] eq "avss" ? 0.87 : 0.92}]
}

proc half_width {kind fingers} {
    return [expr {$fingers * ([lindex $::kinds($kind) 2] + 0.29) / 2.0 + 0.655}]
}

# a metal1 drop from a strip to its track
proc drop {x y1 y2 top} {
    rect metal1 [expr {$x - 0.13}] [expr {$y1 - 0.06}] [expr {$x + 0.13}] $top
    rect via1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
}

# the right end of a track, past its last via
proc extend {key x} {
    upvar reach reach
    set x [expr {$x + 0.5}]
    if {![info exists reach($key)] || $reach($key) < $x} { set reach($key) $x }
}

proc draw_rows {rows} {
    global track_pitch track_width next_y leftmost tracks serial

    set below {}
    set over {}
    foreach row $rows {
        foreach piece $row {
            lassign $piece kind fingers strips gate gap
            foreach net [concat $strips [supply $kind]] {
                if {$net ne "-" && $net ni $below} { lappend below $net }
            }
            if {$gate ne "dummy" && $gate ni $over} { lappend over $gate }
        }
    }

    foreach row $rows {
        # channel, ring and gate channel heights
        array unset level
        array unset reach
        set y $next_y
        foreach net $below {
            set level(below,$net) [list $y [expr {$y + $track_width}]]
            set y [expr {$y + $track_pitch}]
        }
        set base [expr {$y + 0.3 + 0.56}]
        set ringtop $base
        foreach piece $row {
            lassign $piece kind
            set finger [lindex $::kinds($kind) 1]
            set ringtop [expr {max($ringtop, $base + $finger + [ring_above $kind])}]
        }
        set y [expr {$ringtop + 0.4}]
        foreach net $over {
            set level(over,$net) [list $y [expr {$y + $track_width}]]
            set y [expr {$y + $track_pitch}]
        }
        set next_y [expr {$y + 0.2}]

        # row width, centred on x = 0
        set width 0.0
        foreach piece $row {
            lassign $piece kind fingers strips gate gap
            set size [expr {2.0 * [half_width $kind $fingers]}]
            if {$width == 0.0} {
                set width $size
            } elseif {$gap == 0} {
                set width [expr {$width + $size - 0.17}]
            } else {
                set width [expr {$width + $size + $gap}]
            }
        }
        set x [expr {-$width / 2.0}]
        set leftmost [expr {min($leftmost, $x)}]

        set index 0
        foreach piece $row {
            lassign $piece kind fingers strips gate gap
            lassign $::kinds($kind) device finger length
            set pitch [expr {$length + 0.29}]
            set side [half_width $kind $fingers]
            set start [expr {$index == 0 || $gap > 0}]
            if {$index == 0} {
                set cx [expr {$x + $side}]
            } elseif {$gap == 0} {
                set cx [expr {$x - 0.17 + $side}]
            } else {
                set cx [expr {$x + $gap + $side}]
            }
            set x [expr {$cx + $side}]
            incr index

            set bottom [expr {$base - 0.56}]
            set top [expr {$base + $finger + [ring_above $kind]}]
            set name "u[incr serial]"
            generate $name $device w $finger l $length nf $fingers topc 1 botc 0 guard 1
            place $name $cx [expr {($bottom + $top) / 2.0}]
            set diffusion_top [expr {$base + $finger}]

            # strips down to their tracks
            set x0 [expr {$cx - $fingers * $pitch / 2.0}]
            for {set strip 0} {$strip <= $fingers} {incr strip} {
                set net [lindex $strips $strip]
                if {$net eq "-"} continue
                set sx [expr {$x0 + $strip * $pitch}]
                lassign $level(below,$net) y1 y2
                drop $sx $y1 $y2 $diffusion_top
                extend below,$net $sx
            }

            # gate bar across the fingers
            set bar [expr {max($fingers * $pitch / 2.0 - 0.165, 0.145)}]
            set g1 [expr {$diffusion_top + 0.16}]
            set g2 [expr {$diffusion_top + 0.44}]

            # ring tie, which also takes a dummy's gate
            set tie ""
            if {$gate eq "dummy"} {
                set tie [expr {$start ? "left" : "right"}]
            } elseif {$start} {
                set tie left
            }
            if {$tie ne ""} {
                if {$tie eq "left"} {
                    set r1 [expr {$cx - $side}]
                    set bar_left [expr {$r1 - 0.03}]
                    set bar_right [expr {$cx + $bar}]
                } else {
                    set r1 [expr {$cx + $side - 0.17}]
                    set bar_left [expr {$cx - $bar}]
                    set bar_right [expr {$r1 + 0.2}]
                }
                set r2 [expr {$r1 + 0.17}]
                rect metal1 [expr {$r1 - 0.03}] [expr {$bottom - 0.06}] [expr {$r2 + 0.03}] [expr {$top + 0.06}]
                rect viali $r1 $bottom $r2 $top
                set rx [expr {($r1 + $r2) / 2.0}]
                set net [supply $kind]
                lassign $level(below,$net) y1 y2
                drop $rx $y1 $y2 $bottom
                extend below,$net $rx
            }

            if {$gate eq "dummy"} {
                rect metal1 $bar_left $g1 $bar_right $g2
            } else {
                rect metal1 [expr {$cx - $bar}] $g1 [expr {$cx + $bar}] $g2
                lassign $level(over,$gate) y1 y2
                rect metal1 [expr {$cx - 0.13}] $g1 [expr {$cx + 0.13}] [expr {$y2 + 0.06}]
                rect via1 [expr {$cx - 0.13}] $y1 [expr {$cx + 0.13}] $y2
                extend over,$gate $cx
            }
        }

        foreach key [array names reach] {
            set net [lindex [split $key ,] 1]
            lassign $level($key) y1 y2
            lappend tracks [list $net $y1 $y2 $reach($key)]
        }
    }
}

draw_rows [list $sense_row]
draw_rows $mirror_rows
draw_rows [list $pair_row]
draw_rows $leg_rows
draw_rows [list $top_row]

# ----------------------------------------------------------------------------
# Spines
# ----------------------------------------------------------------------------
# One metal1 spine a net at the left, which every track of that net reaches.

set nets {avss avdd}
foreach track $tracks {
    set net [lindex $track 0]
    if {$net ni $nets} { lappend nets $net }
}

array set spine {}
array set reach {}
set x [expr {$leftmost - 1.0}]
foreach net $nets {
    set wide [expr {$net eq "avss" || $net eq "avdd" ? 1.0 : 0.5}]
    set spine($net) [list [expr {$x - $wide}] $x]
    set x [expr {$x - $wide - 0.5}]
}

foreach track $tracks {
    lassign $track net y1 y2 right
    lassign $spine($net) x1 x2
    rect metal2 $x1 $y1 $right $y2
    rect via1 [expr {$x1 + 0.05}] $y1 [expr {$x2 - 0.05}] $y2
    if {![info exists reach($net)]} {
        set reach($net) [list $y1 $y2]
    } else {
        lassign $reach($net) low high
        set reach($net) [list [expr {min($low, $y1)}] [expr {max($high, $y2)}]]
    }
}

draw_spines

# ----------------------------------------------------------------------------
# Guard ring
# ----------------------------------------------------------------------------

lassign [guard_ring 1.5] gx1 gy1 gx2 gy2
tie_to_ring avss $gy1

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

set index 0
foreach net {avdd avss vrefn ibias_sum ibias_ldo} {
    lassign $spine($net) x1 x2
    lassign $reach($net) low high
    label_port $net metal1 $x1 $low $x2 [expr {$low + 0.5}] [incr index]
}

# inner nodes for the benches' nodesets
foreach net {pg ng} {
    lassign $spine($net) x1 x2
    lassign $reach($net) low high
    box values [grid $x1]um [grid $low]um [grid $x2]um [grid [expr {$low + 0.5}]]um
    label $net c metal1
}

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

finish gwalt_refn
quit -noprompt
