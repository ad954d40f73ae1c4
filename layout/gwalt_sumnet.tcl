# ============================================================================
# gwalt_sumnet.tcl   summing network, trim ladder and tap selector
# ============================================================================
# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/gwalt_sumnet.tcl

# ----------------------------------------------------------------------------
# Pitches and the branch table
# ----------------------------------------------------------------------------
# Units of the network at the generator's own pitch, tree columns at the
# pMOS ring pitch, the filter MIM as four plates of 31 um

set unit_pitch     0.83
set column_pitch   1.78
set inverter_pitch 1.58
set track_pitch    0.8
set track_height   0.5
set spine_pitch    1.4
set spine_width    0.8
set mim_side       31

# the summing network's branches, as python3 -m gwalt.sumnet wrote them
set branches {}
set handle [open circuits/gwalt_sumnet.branches]
foreach line [split [read $handle] "\n"] {
    if {[string trim $line] eq "" || [string index $line 0] eq "#"} continue
    lappend branches $line
}
close $handle

# units outside the network, right of its end dummy: name, bottom net, top net
set extras {
    {xrv2  vset     vfilt}
    {xrv1  sum_out  vfilt}
    {xrmp2 refp_buf mon_refp}
    {xrmp1 refp_buf mon_refp}
    {xrmn2 refn_buf mon_refn}
    {xrmn1 refn_buf mon_refn}
}

# left spines from the network outwards, then the code spines on the right
set left_spines {avss sum_inn sum_inp sum_out refn_buf refp_buf vbg_buf tap avdd vset mon_refn mon_refp}
set code_nets {code0 code0_b code1 code1_b code2 code2_b code3 code3_b code4 code4_b}
set ports {avdd avss refn_buf refp_buf vbg_buf sum_inp sum_inn sum_out
           code4 code3 code2 code1 code0 vset mon_refn mon_refp}

source layout/draw.tcl
load sumnet_draft

# ----------------------------------------------------------------------------
# Tracks and spines
# ----------------------------------------------------------------------------
# A channel is a stack of metal2 tracks. Each net's run is put on the first
# track that is free over its span, and metal1 stubs reach it from below or
# above. Metal3 spines join the channels of a net and carry the ports.

array set spine3 {}
array set reach3 {}

proc packed {runs} {
    set ends {}
    set placed {}
    foreach run [lsort -real -index 1 $runs] {
        lassign $run net x1 x2
        set track 0
        while {$track < [llength $ends] && [lindex $ends $track] + 0.7 > $x1} { incr track }
        if {$track == [llength $ends]} { lappend ends $x2 } else { lset ends $track $x2 }
        lappend placed [list $net $x1 $x2 $track]
    }
    return [list [llength $ends] $placed]
}

# a metal2 run from x1 to x2 on the track whose bottom is y, joined to the
# net's spine when it has one and reaches it
proc run {net x1 x2 y} {
    global spine3 track_height
    set y2 [expr {$y + $track_height}]
    if {[info exists spine3($net)]} {
        lassign $spine3($net) s1 s2
        if {$s2 < $x1} { set x1 $s1 }
        if {$s1 > $x2} { set x2 $s2 }
        if {$s1 >= $x1 && $s2 <= $x2} {
            rect via2 [expr {$s1 + 0.2}] [expr {$y + 0.05}] [expr {$s2 - 0.2}] [expr {$y2 - 0.05}]
            touch $net $y reach3
            touch $net $y2 reach3
        }
    }
    rect metal2 [expr {$x1 - 0.2}] $y [expr {$x2 + 0.2}] $y2
}

# a metal1 stub at x from y_from to the track at y, with its via
proc stub {x from y {half 0.13}} {
    global track_height
    set y2 [expr {$y + $track_height}]
    rect metal1 [expr {$x - $half}] [expr {min($from, $y - 0.06)}] [expr {$x + $half}] [expr {max($from, $y2 + 0.06)}]
    rect via1 [expr {$x - 0.13}] $y [expr {$x + 0.13}] $y2
}

# ----------------------------------------------------------------------------
# Network slots
# ----------------------------------------------------------------------------
# Every group of identical pieces (the whole units, the pair, the quad) of a
# branch is centred on the array's middle: even groups take mirrored slots,
# one odd group takes the middle, and the other odd groups take mirrored
# triples a, a+1, -(2a+1). A dummy fills the middle when no odd group can.

set groups {}
set units 0
foreach row $branches {
    lassign $row letter start end whole pair quad
    lappend groups [list $letter single $whole]
    if {$pair} { lappend groups [list $letter pair 2] }
    if {$quad} { lappend groups [list $letter quad 4] }
    incr units [expr {$whole + 2 * $pair + 4 * $quad}]
}
set middle_dummy [expr {$units % 2 == 0}]
set half [expr {($units + $middle_dummy - 1) / 2}]
array set taken {}
array set slots {}

set odd {}
foreach group $groups {
    lassign $group letter kind count
    set slots($letter,$kind) {}
    if {$count % 2} { lappend odd "$letter,$kind" }
}
if {$middle_dummy} {
    set taken(0) dummy
} else {
    set key [lindex $odd 0]
    set odd [lrange $odd 1 end]
    set taken(0) $key
    lappend slots($key) 0
}
set a 1
foreach {first second} $odd {
    while {[info exists taken($a)] || [info exists taken([expr {$a + 1}])]
           || [info exists taken([expr {2 * $a + 1}])]} { incr a }
    foreach key [list $first $second] sign {1 -1} {
        foreach position [list $a [expr {$a + 1}] [expr {-(2 * $a + 1)}]] {
            set position [expr {$sign * $position}]
            set taken($position) $key
            lappend slots($key) $position
        }
    }
}

# mirrored pairs dealt round the groups, middle outwards
set wanted {}
foreach group $groups {
    lassign $group letter kind count
    set key "$letter,$kind"
    lappend wanted $key [expr {($count - [llength $slots($key)]) / 2}]
}
set position 1
set dealt 1
while {$dealt} {
    set dealt 0
    foreach key [dict keys $wanted] {
        if {[dict get $wanted $key] == 0} continue
        while {[info exists taken($position)]} { incr position }
        foreach mirrored [list $position [expr {-$position}]] {
            set taken($mirrored) $key
            lappend slots($key) $mirrored
        }
        dict set wanted $key [expr {[dict get $wanted $key] - 1}]
        set dealt 1
    }
}

# ----------------------------------------------------------------------------
# Network heads
# ----------------------------------------------------------------------------
# Slot 0 is the left dummy, then the network, the right dummy and the extra
# units. Each piece's inner side alternates, so whole units chain left to
# right as a serpentine and the pair and quad follow in the schematic's order.

proc slot_x {position} {
    global half unit_pitch
    return [expr {($position + $half + 1) * $unit_pitch}]
}

array set head {}
set slot_count [expr {2 * $half + 3 + [llength $extras]}]
foreach slot [list 0 [expr {2 * $half + 2}]] {
    set head([expr {$slot * $unit_pitch}],top) avss
    set head([expr {$slot * $unit_pitch}],bottom) avss
}
if {$middle_dummy} {
    set head([slot_x 0],top) avss
    set head([slot_x 0],bottom) avss
}
foreach row $branches {
    lassign $row letter start end whole pair quad
    set pieces {}
    foreach position [lsort -integer $slots($letter,single)] { lappend pieces [list $position] }
    if {$pair} { lappend pieces $slots($letter,pair) }
    if {$quad} { lappend pieces $slots($letter,quad) }
    set inner bottom
    set net $start
    set index 0
    foreach piece $pieces {
        incr index
        set outer [expr {$inner eq "bottom" ? "top" : "bottom"}]
        set next [expr {$index == [llength $pieces] ? $end : "$letter$index"}]
        foreach position $piece {
            set head([slot_x $position],$inner) $net
            set head([slot_x $position],$outer) $next
        }
        set inner $outer
        set net $next
    }
}
set slot [expr {2 * $half + 3}]
foreach extra $extras {
    lassign $extra name bottom top
    set x [expr {$slot * $unit_pitch}]
    set head($x,bottom) $bottom
    set head($x,top) $top
    incr slot
}

# ----------------------------------------------------------------------------
# Network array
# ----------------------------------------------------------------------------

generate network res_high_po_0p35 w 0.35 l 100 guard 0 nx $slot_count
set array_right [expr {($slot_count - 1) * $unit_pitch}]
place network [expr {$array_right / 2.0}] 0
set head_top 52.05

set index 0
foreach name $left_spines {
    set x2 [expr {-3.0 - $index * $spine_pitch}]
    set spine3($name) [list [expr {$x2 - $spine_width}] $x2]
    incr index
}

foreach side {top bottom} sign {1 -1} {
    array unset span
    foreach key [array names head *,$side] {
        set x [lindex [split $key ,] 0]
        lappend span($head($key)) $x
    }
    set runs {}
    foreach net [array names span] {
        set x1 [tcl::mathfunc::min {*}$span($net)]
        if {[info exists spine3($net)]} { set x1 [lindex $spine3($net) 0] }
        lappend runs [list $net $x1 [tcl::mathfunc::max {*}$span($net)]]
    }
    lassign [packed $runs] tracks placed
    foreach item $placed {
        lassign $item net x1 x2 track
        set y [expr {$sign > 0 ? $head_top + 0.8 + $track * $track_pitch
                                : -$head_top - 0.8 - $track * $track_pitch - $track_height}]
        run $net $x1 $x2 $y
        foreach x $span($net) { stub $x [expr {$sign * 51.0}] $y }
    }
    set channel($side) [expr {$head_top + 0.8 + $tracks * $track_pitch}]
}

# ----------------------------------------------------------------------------
# Filter MIMs
# ----------------------------------------------------------------------------
# Four plates in a square over the network. Bottom plates share a metal3
# sheet that reaches the avss spine, top plates join on metal4 above the
# square and run to the vset spine. The generator stops at 30 um unless its
# limits are raised, and the 31 um plates pass both DRC decks.

set mim_pitch 36.0
set mim_x [expr {$array_right / 2.0 - $mim_pitch / 2.0}]
set mim_y [expr {-$mim_pitch / 2.0}]
set count 0
foreach column {0 1} {
    foreach level {0 1} {
        set name cv[incr count]
        generate $name cap_mim_m3_1 w $mim_side l $mim_side wmax $mim_side lmax $mim_side
        place $name [expr {$mim_x + $column * $mim_pitch}] [expr {$mim_y + $level * $mim_pitch}]
    }
    set x [expr {$mim_x + $column * $mim_pitch - 1.0}]
    rect metal4 [expr {$x - 2.0}] [expr {$mim_y - 10.0}] [expr {$x + 2.0}] [expr {$mim_y + $mim_pitch + 19.5}]
}
set sheet_bottom [expr {$mim_y - 17.0}]
set sheet_top [expr {$mim_y + $mim_pitch + 17.0}]
lassign $spine3(avss) s1 s2
rect metal3 $s1 $sheet_bottom [expr {$mim_x + $mim_pitch + 17.5}] $sheet_top
touch avss $sheet_bottom reach3
set strap_y [expr {$mim_y + $mim_pitch + 17.5}]
lassign $spine3(vset) s1 s2
rect metal4 [expr {$s1 - 0.2}] $strap_y [expr {$mim_x + $mim_pitch + 1.0}] [expr {$strap_y + 2.0}]
rect via3 [expr {$s1 + 0.2}] [expr {$strap_y + 0.3}] [expr {$s2 - 0.2}] [expr {$strap_y + 0.7}]
touch vset [expr {$strap_y + 1.0}] reach3

# ----------------------------------------------------------------------------
# Tap tree columns
# ----------------------------------------------------------------------------
# One column a transmission gate, nMOS below and pMOS above, in the order of
# the ladder's taps for the first level and then level by level. Column c of
# the first level takes tap c, so the ladder stands under it at the same
# pitch. The left line of a column is its input, the right line its output.
# A column: input, output, nMOS gate, pMOS gate.

set columns {}
for {set level 0} {$level < 5} {incr level} {
    set gates [expr {32 >> $level}]
    for {set index 0} {$index < $gates} {incr index} {
        set parent [expr {$index / 2}]
        set output [expr {$level == 4 ? "tap" : "sel${level}_$parent"}]
        if {$level == 0} {
            set input [expr {$index == 0 ? "avss" : "lad$index"}]
        } else {
            set input "sel[expr {$level - 1}]_$index"
        }
        if {$index % 2 == 0} {
            lappend columns [list $input $output code${level}_b code$level]
        } else {
            lappend columns [list $input $output code$level code${level}_b]
        }
    }
}
set inverter_x0 [expr {([llength $columns] - 1) * $column_pitch + 3.85}]

proc column_x {index} {
    global column_pitch
    return [expr {$index * $column_pitch}]
}
proc inverter_x {bit} {
    global inverter_x0 inverter_pitch
    return [expr {$inverter_x0 + (4 - $bit) * $inverter_pitch}]
}

# runs of the source and drain channel, left and right lines at 0.27 um
set runs {}
array unset span
set index 0
foreach column $columns {
    lassign $column input output
    set x [column_x $index]
    if {![string match lad* $input]} { lappend span($input) [expr {$x - 0.27}] }
    lappend span($output) [expr {$x + 0.27}]
    incr index
}
foreach bit {4 3 2 1 0} { lappend span(code${bit}_b) [expr {[inverter_x $bit] + 0.22}] }
set right_spines_x [expr {[inverter_x 0] + 3.0}]
foreach net [array names span] {
    if {$net in {avss avdd}} continue
    set x1 [tcl::mathfunc::min {*}$span($net)]
    set x2 [tcl::mathfunc::max {*}$span($net)]
    if {[string match code* $net]} { set x2 [expr {$right_spines_x + 14.0}] }
    if {$net eq "tap"} { set x1 [lindex $spine3(tap) 0] }
    lappend runs [list $net $x1 $x2]
}
lassign [packed $runs] channel_tracks channel_runs

set index 0
foreach name $code_nets {
    set x1 [expr {$right_spines_x + $index * $spine_pitch}]
    set spine3($name) [list $x1 [expr {$x1 + $spine_width}]]
    incr index
}

# heights, from the upper gate channel down to the ladder's straps
set tree_top [expr {-$channel(bottom) - 3.0}]
set upper_gates [expr {$tree_top - 9 * $track_pitch - $track_height}]
set p_top [expr {$upper_gates - 1.0}]
set avdd_track [expr {$p_top - 2.0 - $track_height}]
set first_track [expr {$avdd_track - $track_pitch}]
set avss_track [expr {$first_track - $channel_tracks * $track_pitch}]
set entry [expr {$avss_track - 1.45}]
set n_bottom [expr {$entry - 1.3}]
set strip_y [expr {$n_bottom - 1.6}]
set lower_gates [expr {$strip_y - 0.6 - $track_height}]
set ladder_top [expr {$lower_gates - 10 * $track_pitch - 1.5}]
set ladder_y [expr {$ladder_top - 6.08}]
set avss_strap [expr {$ladder_y - 6.08 - 1.0 - $track_height}]
set vbg_strap [expr {$avss_strap - $track_pitch}]

# ----------------------------------------------------------------------------
# Tap tree devices
# ----------------------------------------------------------------------------
# pMOS in shared rings; nMOS without rings over a substrate strip, so that
# both rows keep the pMOS pitch. Inverters sit right of the tree.

set index 0
foreach column $columns {
    set x [column_x $index]
    generate tn$index nfet_01v8_lvt w 1 l 0.15 nf 1 guard 0 topc 0 botc 1
    place tn$index $x [expr {$n_bottom + 0.345}]
    generate tp$index pfet_01v8_lvt w 1 l 0.35 nf 1 guard 1 topc 1 botc 0
    place tp$index $x [expr {$p_top - 0.32}]
    incr index
}
foreach bit {4 3 2 1 0} {
    set x [inverter_x $bit]
    generate in$bit nfet_01v8 w 0.42 l 0.15 nf 1 guard 0 topc 0 botc 1
    place in$bit $x [expr {$n_bottom + 0.055}]
    generate ip$bit pfet_01v8 w 0.84 l 0.15 nf 1 guard 1 topc 1 botc 0
    place ip$bit $x [expr {$p_top - 0.24}]
}
set last_x [column_x [expr {[llength $columns] - 1}]]

# substrate strip under the nMOS, tied at its left end
set strip_left -1.6
set strip_right [expr {[inverter_x 0] + 1.0}]
foreach {layer grow} {psubdiff 0.25 psc 0.085 locali 0.17} {
    rect $layer $strip_left [expr {$strip_y - $grow}] $strip_right [expr {$strip_y + $grow}]
}
rect viali [expr {$strip_left + 0.1}] [expr {$strip_y - 0.085}] [expr {$strip_left + 0.6}] [expr {$strip_y + 0.085}]
rect metal1 [expr {$strip_left + 0.05}] [expr {$strip_y - 0.2}] [expr {$strip_left + 0.65}] [expr {$strip_y + 0.2}]

# ring ties to avdd at the ends of both pMOS groups
foreach {x1 x2 centre inner} [list \
        [expr {-0.975}] [expr {-0.805}] [expr {$p_top - 0.32}] 1.07 \
        [expr {$last_x + 0.805}] [expr {$last_x + 0.975}] [expr {$p_top - 0.32}] 1.07 \
        [expr {[inverter_x 4] - 0.875}] [expr {[inverter_x 4] - 0.705}] [expr {$p_top - 0.24}] 0.99 \
        [expr {[inverter_x 0] + 0.705}] [expr {[inverter_x 0] + 0.875}] [expr {$p_top - 0.24}] 0.99] {
    rect viali $x1 [expr {$centre - $inner}] $x2 [expr {$centre + $inner}]
    rect metal1 [expr {$x1 - 0.03}] [expr {$centre - $inner - 0.06}] [expr {$x2 + 0.03}] [expr {$centre + $inner + 0.06}]
    stub [expr {($x1 + $x2) / 2.0}] [expr {$centre - $inner}] $avdd_track
}
run avdd [lindex $spine3(avdd) 0] [expr {[inverter_x 0] + 0.8}] $avdd_track

# ----------------------------------------------------------------------------
# Source and drain channel
# ----------------------------------------------------------------------------

foreach item $channel_runs {
    lassign $item net x1 x2 track
    set track_y($net) [expr {$first_track - $track * $track_pitch}]
    run $net $x1 $x2 $track_y($net)
}
set track_y(avss) $avss_track
run avss [lindex $spine3(avss) 0] [expr {[inverter_x 0] + 0.5}] $avss_track

set index 0
foreach column $columns {
    lassign $column input output
    set x [column_x $index]
    rect metal1 [expr {$x - 0.435}] [expr {$n_bottom + 0.1}] [expr {$x - 0.105}] [expr {$p_top - 0.2}]
    rect metal1 [expr {$x + 0.105}] [expr {$n_bottom + 0.1}] [expr {$x + 0.435}] [expr {$p_top - 0.2}]
    stub [expr {$x + 0.27}] $track_y($output) $track_y($output)
    if {[string match lad* $input]} {
        # tap from the ladder on metal3, down to the line at the entry
        rect metal2 [expr {$x - 0.52}] [expr {$entry - 0.25}] [expr {$x - 0.02}] [expr {$entry + 0.85}]
        rect via2 [expr {$x - 0.47}] [expr {$entry - 0.2}] [expr {$x - 0.07}] [expr {$entry + 0.2}]
        rect via1 [expr {$x - 0.4}] [expr {$entry + 0.47}] [expr {$x - 0.14}] [expr {$entry + 0.73}]
    } else {
        stub [expr {$x - 0.27}] $track_y($input) $track_y($input)
    }
    incr index
}

foreach bit {4 3 2 1 0} {
    set x [inverter_x $bit]
    stub [expr {$x - 0.22}] [expr {$n_bottom + 0.1}] $avss_track 0.115
    stub [expr {$x - 0.22}] [expr {$p_top - 0.3}] $avdd_track 0.115
    rect metal1 [expr {$x + 0.105}] [expr {$n_bottom + 0.1}] [expr {$x + 0.335}] [expr {$p_top - 0.3}]
    stub [expr {$x + 0.22}] $track_y(code${bit}_b) $track_y(code${bit}_b) 0.115
}

# ----------------------------------------------------------------------------
# Gate channels
# ----------------------------------------------------------------------------
# code nets in the same order above the pMOS and below the nMOS, the strip's
# avss tie on the last track below

set channel_right [expr {$right_spines_x + 14.0}]
set index 0
foreach net $code_nets {
    set upper_y($net) [expr {$tree_top - $index * $track_pitch - $track_height}]
    set lower_y($net) [expr {$lower_gates - $index * $track_pitch}]
    run $net -0.5 $channel_right $upper_y($net)
    run $net -0.5 $channel_right $lower_y($net)
    incr index
}
set tie_y [expr {$lower_gates - 10 * $track_pitch}]
run avss [lindex $spine3(avss) 0] [expr {$strip_left + 0.35}] $tie_y
stub [expr {$strip_left + 0.35}] $strip_y $tie_y

set index 0
foreach column $columns {
    lassign $column input output n_gate p_gate
    set x [column_x $index]
    stub $x [expr {$n_bottom - 0.2}] $lower_y($n_gate)
    stub $x [expr {$p_top + 0.25}] $upper_y($p_gate)
    incr index
}
foreach bit {4 3 2 1 0} {
    set x [inverter_x $bit]
    stub $x [expr {$n_bottom - 0.2}] $lower_y(code$bit)
    stub $x [expr {$p_top + 0.25}] $upper_y(code$bit)
}

# ----------------------------------------------------------------------------
# Trim ladder
# ----------------------------------------------------------------------------
# Segment s stands between the columns of taps s-1 and s; its neighbours'
# heads join alternately at the top (odd taps) and the bottom (even taps).
# Each tap rises on metal3 from its joint. The dummies are shorted over
# their bodies and tied to avss with the first segment's foot.

set ladder_units 34
for {set slot 0} {$slot < $ladder_units} {incr slot} {
    set x [expr {($slot - 1.5) * $column_pitch + $column_pitch}]
    generate lad$slot res_high_po_0p69 w 1 l 8 wmax 10 guard 0
    place lad$slot $x $ladder_y
    set segment_x($slot) $x
}
set head_low [expr {$ladder_y - 6.05}]
set head_high [expr {$ladder_y + 6.05}]
for {set tap 1} {$tap < 32} {incr tap} {
    set x [column_x $tap]
    set y [expr {$tap % 2 ? $head_high - 1.05 : $head_low + 1.05}]
    rect metal1 [expr {$x - 1.34}] [expr {$y - 0.9}] [expr {$x + 1.34}] [expr {$y + 0.9}]
    rect via1 [expr {$x - 0.4}] [expr {$y - 0.63}] [expr {$x - 0.14}] [expr {$y - 0.37}]
    rect metal2 [expr {$x - 0.52}] [expr {$y - 0.75}] [expr {$x - 0.02}] [expr {$y + 0.45}]
    rect via2 [expr {$x - 0.47}] [expr {$y - 0.2}] [expr {$x - 0.07}] [expr {$y + 0.2}]
    rect metal3 [expr {$x - 0.47}] [expr {$y - 0.2}] [expr {$x - 0.07}] [expr {$entry + 0.2}]
}
foreach slot [list 0 [expr {$ladder_units - 1}]] {
    set x $segment_x($slot)
    rect metal1 [expr {$x - 0.3}] [expr {$head_low + 0.1}] [expr {$x + 0.3}] [expr {$head_high - 0.1}]
    stub $x [expr {$head_low + 0.3}] $avss_strap
}
stub $segment_x(1) [expr {$head_low + 0.3}] $avss_strap
stub $segment_x(32) [expr {$head_low + 0.3}] $vbg_strap
run avss [lindex $spine3(avss) 0] $segment_x(33) $avss_strap
run vbg_buf [lindex $spine3(vbg_buf) 0] $segment_x(32) $vbg_strap

# ----------------------------------------------------------------------------
# Spines
# ----------------------------------------------------------------------------

foreach net [array names reach3] {
    lassign $spine3($net) x1 x2
    lassign $reach3($net) low high
    rect metal3 $x1 [expr {$low - 0.3}] $x2 [expr {$high + 0.3}]
}

# ----------------------------------------------------------------------------
# Guard ring
# ----------------------------------------------------------------------------
# tied to the avss spine at the bottom edge

lassign [guard_ring 1.5] gx1 gy1 gx2 gy2
lassign $spine3(avss) x1 x2
lassign $reach3(avss) low high
rect metal3 $x1 $gy1 $x2 $low
stack [expr {($x1 + $x2) / 2.0 - 1.05}] $gy1 1 3

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

set index 1
foreach net $ports {
    lassign $spine3($net) x1 x2
    lassign $reach3($net) low high
    label_port $net metal3 $x1 [expr {$high - 0.2}] $x2 [expr {$high + 0.3}] $index
    incr index
}

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

finish gwalt_sumnet
quit -noprompt
