# ============================================================================
# gwalt_ldo.tcl   rail regulator with its pass device and decap
# ============================================================================
# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/gwalt_ldo.tcl

# ----------------------------------------------------------------------------
# Device sizes, as in circuits/gwalt_ldo.spice
# ----------------------------------------------------------------------------
# Transistors: total width, length, fingers. Resistors and MIMs: width, length.

array set size {
    xpb    {4    2     1}
    xptail {16   2     4}
    xpn    {8    2     2}
    xpnc   {4    2     1}
    xnb    {4    2     1}
    xnpc   {2    2     1}
    xnrep  {4    0.5   1}
    xprep  {8    0.5   2}
    xm1    {40   2     8}
    xm2    {40   2     8}
    xn3    {16   4     4}
    xn4    {16   4     4}
    xn5    {8    0.5   2}
    xn6    {8    0.5   2}
    xp3    {32   4     8}
    xp4    {32   4     8}
    xp5    {16   0.5   2}
    xp6    {16   0.5   2}
    xpass  {280  0.15  40}
    xrn    {0.35 190}
    xrp    {0.35 190}
    xrd    {1    115}
    xrz    {2    1}
    xrmon  {0.35 52}
    xcc    {27   27}
    xcd    {30   30}
}

# gate, drain and source of each transistor
array set joins {
    xpb    {ibias_ldo ibias_ldo avdd}
    xptail {ibias_ldo tail      avdd}
    xpn    {ibias_ldo nbias     avdd}
    xpnc   {ibias_ldo ncasc     avdd}
    xnb    {nbias     nbias     avss}
    xnpc   {nbias     pcasc     avss}
    xnrep  {nrep      nrep      avss}
    xprep  {prep      prep      avdd}
    xm1    {tap       foldl     tail}
    xm2    {vset      foldr     tail}
    xn3    {nbias     foldl     avss}
    xn4    {nbias     foldr     avss}
    xn5    {ncasc     mirror    foldl}
    xn6    {ncasc     gate      foldr}
    xp3    {mirror    topl      avdd}
    xp4    {mirror    topr      avdd}
    xp5    {pcasc     mirror    topl}
    xp6    {pcasc     gate      topr}
}

# Rows from the bottom: device, supply, gate nets on the lower and upper gate
# tracks, source and drain tracks from the bottom, then the groups. A group
# is either a matched pair set out ABBA in halves or devices in a line, and
# has a dummy at each end.
set rows {
    {pfet_01v8     avdd ibias_ldo {}     {avdd ibias_ldo tail nbias ncasc}
        {line xpb xptail xpn xpnc}}
    {nfet_01v8     avss nbias     {}     {avss pcasc nbias nrep}
        {line xnb xnpc} {line xnrep}}
    {pfet_01v8     avdd pcasc     mirror {avdd topl topr mirror gate prep}
        {abba xp3 xp4} {abba xp5 xp6} {line xprep}}
    {nfet_01v8     avss nbias     ncasc  {avss foldl foldr mirror gate}
        {abba xn3 xn4} {abba xn5 xn6}}
    {pfet_01v8_lvt tail tap       vset   {tail foldl foldr}
        {abba xm1 xm2}}
}

source layout/draw.tcl
load ldo_draft

# Magic names a generated cell by a short hash of its parameters, and two
# sizes here hashed alike, so the second redrew the first. Each cell gets
# a tag of its own to keep the names apart.
set tags 0
proc make {name device args} {
    global tags
    generate $name $device {*}$args tag [incr tags]
}

# ----------------------------------------------------------------------------
# Spines and floorplan
# ----------------------------------------------------------------------------
# Metal1 spines run up the left of the rows and the resistors. The MIMs sit
# in a grid of five columns and three rows: eleven decaps over the error
# amplifier in the first four, the Miller pair in the fifth above the pass
# device, which keeps that corner free for its metal3 straps.

set spine_names {avss avdd tail ibias_ldo vset tap foldl foldr mirror nbias ncasc nrep prep pcasc}
array set spine {}
set x -0.8
foreach net $spine_names {
    set wide [expr {$net in {avss avdd} ? 1.0 : 0.5}]
    set spine($net) [list [expr {$x - $wide}] $x]
    set x [expr {$x - $wide - 0.5}]
}
set spine_out [expr {$x + 0.5}]

set mim_pitch_x 32.0
set mim_pitch_y 31.0
set decap_plate_x 31.86
set decap_plate_y 30.4
set miller_plate_x 28.86
set miller_plate_y 27.4

array set reach {}

proc via_on_spine {net y1 y2} {
    global spine
    lassign $spine($net) x1 x2
    rect via1 [expr {$x1 + 0.05}] $y1 [expr {$x2 - 0.05}] $y2
    touch $net $y1
    touch $net $y2
}

# ----------------------------------------------------------------------------
# Rows
# ----------------------------------------------------------------------------

set ringgap    0.655
set rowgap     0.8
set trackwidth 0.4
set trackgap   0.2
set rowtop     0.0
set rowinfo    {}
set rowsright  0.0

foreach row $rows {
    lassign $row flavour supply lower upper tracks
    set type [string range $flavour 0 3]
    set margin [expr {$type eq "nfet" ? 0.125 : 0.18}]
    set ringbelow [expr {$type eq "nfet" ? 0.87 : 0.915}]

    set order {}
    foreach group [lrange $row 5 end] {
        set devices [lrange $group 1 end]
        set pieces [list [list [lindex $devices 0] 1 dummy]]
        if {[lindex $group 0] eq "abba"} {
            lassign $devices a b
            set half [expr {[lindex $size($a) 2] / 2}]
            foreach device [list $a $b $b $a] { lappend pieces [list $device $half real] }
        } else {
            foreach device $devices { lappend pieces [list $device [lindex $size($device) 2] real] }
        }
        lappend pieces [list [lindex $devices end] 1 dummy]
        set order [concat $order $pieces]
    }

    # generate, then set out from x = 0 with shared rings
    set base [expr {$rowtop + $margin + $ringbelow}]
    set x 0.0
    set top $rowtop
    set placed {}
    foreach item $order {
        lassign $item device fingers role
        lassign $size($device) width length total
        set finger [expr {$width / double($total)}]
        set name "[string range $device 1 end]_[llength $placed]_[llength $rowinfo]"
        make $name $flavour w $finger l $length nf $fingers guard 1
        set pitch [expr {$length + ($fingers > 1 && $length < 0.26 ? 0.33 : 0.29)}]
        set ring [expr {$fingers * $pitch / 2.0 + $ringgap}]
        set cx [expr {$x + $ring}]
        set cy [expr {$base + $finger / 2.0}]
        place $name $cx $cy
        lappend placed [list $device $role $fingers $finger $pitch $cx $ring]
        set x [expr {$cx + $ring - 0.17}]
        set top [expr {max($top, $cy + $finger / 2.0 + $ringbelow + $margin)}]
    }
    set rowsright [expr {max($rowsright, $x + 0.17)}]
    lappend rowinfo [list $flavour $supply $lower $upper $tracks $base $placed]
    set rowtop [expr {$top + $rowgap}]
}
set rows_top [expr {$rowtop - $rowgap}]

# ----------------------------------------------------------------------------
# Resistors
# ----------------------------------------------------------------------------
# Set out on their side above the rows, heads at the left towards the
# spines. The bias resistors are snakes of two fingers. Magic extracts a
# snake 3.77 um short of its two fingers, so each finger is drawn long by
# half of that and the snake extracts at its schematic length.

proc turn {name} {
    global boxes
    box values {*}$boxes($name)
    select cell $name
    clockwise 90
    set boxes($name) [box values]
    select clear
}

proc extent {name} {
    global boxes
    lassign $boxes($name) x1 y1 x2 y2
    return [list [expr {($x2 - $x1) / 200.0}] [expr {($y2 - $y1) / 200.0}]]
}

# metal1 over a resistor head, with its contacts
proc head {x1 y1 x2 y2} {
    rect metal1 $x1 $y1 $x2 $y2
    if {$x2 - $x1 > $y2 - $y1} {
        set middle [expr {($y1 + $y2) / 2.0}]
        rect viali [expr {$x1 + 0.15}] [expr {$middle - 0.085}] [expr {$x2 - 0.15}] [expr {$middle + 0.085}]
    } else {
        set middle [expr {($x1 + $x2) / 2.0}]
        rect viali [expr {$middle - 0.085}] [expr {$y1 + 0.15}] [expr {$middle + 0.085}] [expr {$y2 - 0.15}]
    }
}

# a metal2 stub from a head at x to a spine
proc link {net x y} {
    global spine
    lassign $spine($net) x1 x2
    rect metal2 [expr {$x1 - 0.1}] [expr {$y - 0.25}] [expr {$x + 0.3}] [expr {$y + 0.25}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    via_on_spine $net [expr {$y - 0.2}] [expr {$y + 0.2}]
}

set band_gap 1.2
set y [expr {$rows_top + 2.0}]
array set heads {}
foreach name {xrn xrp} nets {{ncasc nrep} {pcasc prep}} {
    lassign $size($name) width length
    set finger_length [expr {($length + 3.77) / 2.0}]
    make $name res_high_po_0p35 w $width l $finger_length snake 1 nx 2 guard 0
    turn $name
    lassign [extent $name] long tall
    place $name [expr {$long / 2.0}] [expr {$y + $tall / 2.0}]
    foreach net $nets y1 [list $y [expr {$y + $tall - $width}]] {
        head 0.0 $y1 2.1 [expr {$y1 + $width}]
        link $net 1.05 [expr {$y1 + $width / 2.0}]
    }
    set y [expr {$y + $tall + $band_gap}]
}

# divider: four units side by side with a dummy at each end
lassign $size(xrd) width length
set units {dummy xrd4 xrd3 xrd2 xrd1 dummy}
set count 0
foreach unit $units {
    set name rd[incr count]
    make $name res_high_po_0p69 w $width l $length wmax 10 guard 0
    turn $name
    lassign [extent $name] long tall
    set middle [expr {$y + $tall / 2.0}]
    place $name [expr {$long / 2.0}] $middle
    head 0.05 [expr {$y + 0.05}] 2.1 [expr {$y + $tall - 0.05}]
    head [expr {$long - 2.1}] [expr {$y + 0.05}] [expr {$long - 0.05}] [expr {$y + $tall - 0.05}]
    set heads($count) $middle
    if {$unit eq "dummy"} {
        rect metal2 0.8 [expr {$middle - 0.25}] [expr {$long - 0.8}] [expr {$middle + 0.25}]
        foreach hx [list 1.05 [expr {$long - 1.05}]] {
            rect via1 [expr {$hx - 0.13}] [expr {$middle - 0.13}] [expr {$hx + 0.13}] [expr {$middle + 0.13}]
        }
    }
    set y [expr {$y + $tall + $band_gap}]
}
set band_top [expr {$y - $band_gap}]

# joints: fb3 and fb1 on the right, tap on the left
foreach {first second x1} [list 2 3 [expr {$long - 2.0}] 4 5 [expr {$long - 2.0}] 3 4 0.2] {
    rect metal1 $x1 $heads($first) [expr {$x1 + 0.5}] $heads($second)
}
link avss 1.05 $heads(1)
link avss 1.05 $heads(2)
link tap  1.05 $heads(3)
link avss 1.05 $heads(6)
set vfb_y $heads(5)

# ----------------------------------------------------------------------------
# MIM grid
# ----------------------------------------------------------------------------

set column5 [expr {max($spine_out - 1.0 + 4 * $mim_pitch_x, $rowsright + 1.5)}]
set grid_x [expr {$column5 - 4 * $mim_pitch_x}]
set grid_height [expr {2 * $mim_pitch_y + $decap_plate_y}]
set grid_y [expr {$band_top / 2.0 - $grid_height / 2.0}]

# right spines in the fifth column, beside the pass device
set spine(avdd_right) [list [expr {$column5 + 0.5}] [expr {$column5 + 1.5}]]
set spine(vrail)      [list [expr {$column5 + 2.0}] [expr {$column5 + 2.5}]]
set spine(gate)       [list [expr {$column5 + 3.0}] [expr {$column5 + 3.5}]]

# ----------------------------------------------------------------------------
# Tracks, strips and gates of the rows
# ----------------------------------------------------------------------------
# Source and drain tracks run on metal2 inside the diffusion of each row,
# gate tracks over the gate bars above and below it.

foreach info $rowinfo {
    lassign $info flavour supply lower upper tracks base placed
    set type [string range $flavour 0 3]
    array unset track
    array unset span
    set level [expr {$base + 0.25}]
    foreach net $tracks {
        set track($net) [list $level [expr {$level + $trackwidth}]]
        set level [expr {$level + $trackwidth + $trackgap}]
    }

    set index 0
    set last [expr {[llength $placed] - 1}]
    foreach piece $placed {
        lassign $piece device role fingers finger pitch cx ring
        lassign $joins($device) gate drain source
        if {$role eq "dummy"} { set gate $supply; set drain $supply; set source $supply }
        set bottom $base
        set top [expr {$base + $finger}]
        set x0 [expr {$cx - $fingers * $pitch / 2.0}]
        set xn [expr {$cx + $fingers * $pitch / 2.0}]

        # gate bars joined by a strap, on the right for the last piece
        if {$index == $last} {
            set s1 [expr {$xn + 0.30}]; set s2 [expr {$xn + 0.53}]
            set b1 [expr {$x0 + $pitch / 2.0 - 0.16}]; set b2 $s2
            set tied $xn
        } else {
            set s1 [expr {$x0 - 0.53}]; set s2 [expr {$x0 - 0.30}]
            set b1 $s1; set b2 [expr {$xn - $pitch / 2.0 + 0.16}]
            set tied $x0
        }
        if {$gate eq $drain && $gate ni [list $lower $upper]} {
            set b2 [expr {max($b2, $xn + 0.115)}]
        }
        rect metal1 $b1 [expr {$top + 0.16}] $b2 [expr {$top + 0.44}]
        rect metal1 $b1 [expr {$bottom - 0.44}] $b2 [expr {$bottom - 0.16}]
        rect metal1 $s1 [expr {$bottom - 0.44}] $s2 [expr {$top + 0.44}]

        # strips to their tracks
        for {set strip 0} {$strip <= $fingers} {incr strip} {
            set sx [expr {$x0 + $strip * $pitch}]
            set net [expr {$strip % 2 == 0 ? $source : $drain}]
            lassign $track($net) y1 y2
            rect metal1 [expr {$sx - 0.13}] [expr {$y1 - 0.06}] [expr {$sx + 0.13}] [expr {$y2 + 0.06}]
            rect via1 [expr {$sx - 0.13}] $y1 [expr {$sx + 0.13}] $y2
            lappend span($net) $sx
        }

        # gate: dummies to a supply strip, diodes to their drains, others to a gate track
        if {$role eq "dummy"} {
            rect metal1 [expr {$tied - 0.115}] [expr {$bottom - 0.3}] [expr {$tied + 0.115}] [expr {$bottom + 0.05}]
        } elseif {$gate eq $lower || $gate eq $upper} {
            set key [expr {$gate eq $lower ? "lower" : "upper"}]
            set gy [expr {$key eq "lower" ? $bottom - 0.44 : $top + 0.16}]
            set gx [expr {$cx - 0.13}]
            rect metal1 [expr {$gx - 0.06}] $gy [expr {$gx + 0.32}] [expr {$gy + 0.28}]
            rect via1 $gx $gy [expr {$gx + 0.26}] [expr {$gy + 0.28}]
            lappend span($key) $cx
            set gate_y($key) $gy
        } else {
            for {set strip 1} {$strip <= $fingers} {incr strip 2} {
                set sx [expr {$x0 + $strip * $pitch}]
                rect metal1 [expr {$sx - 0.115}] [expr {$top - 0.05}] [expr {$sx + 0.115}] [expr {$top + 0.3}]
            }
        }

        # row ends: ring to metal1 and to the supply track
        if {$index == 0 || $index == $last} {
            if {$index == 0} {
                set r1 [expr {$cx - $ring}]; set r2 [expr {$r1 + 0.17}]
            } else {
                set r2 [expr {$cx + $ring}]; set r1 [expr {$r2 - 0.17}]
            }
            set ringtop [expr {$top + ($type eq "nfet" ? 0.70 : 0.745)}]
            set ringbottom [expr {$bottom - ($type eq "nfet" ? 0.70 : 0.745)}]
            rect metal1 [expr {$r1 - 0.03}] [expr {$ringbottom - 0.06}] [expr {$r2 + 0.03}] [expr {$ringtop + 0.06}]
            rect viali $r1 $ringbottom $r2 $ringtop
            set rx [expr {($r1 + $r2) / 2.0}]
            lassign $track($supply) y1 y2
            rect metal1 [expr {$rx - 0.13}] [expr {$y1 - 0.06}] [expr {$rx + 0.13}] [expr {$y2 + 0.06}]
            rect via1 [expr {$rx - 0.13}] $y1 [expr {$rx + 0.13}] $y2
            lappend span($supply) $rx
        }
        incr index
    }

    # tracks from their spines to the last strip or gate that they serve
    foreach key [concat $tracks lower upper] {
        if {![info exists span($key)]} continue
        if {$key eq "lower" || $key eq "upper"} {
            set net [set $key]
            set y1 $gate_y($key)
            set y2 [expr {$y1 + 0.28}]
        } else {
            set net $key
            lassign $track($net) y1 y2
        }
        set left [expr {[tcl::mathfunc::min {*}$span($key)] - 0.2}]
        set right [expr {[tcl::mathfunc::max {*}$span($key)] + 0.2}]
        foreach side [list $net ${net}_right] {
            if {[info exists spine($side)]} {
                lassign $spine($side) s1 s2
                set left [expr {min($left, $s1)}]
                set right [expr {max($right, $s2)}]
                via_on_spine $side $y1 $y2
            }
        }
        rect metal2 $left $y1 $right $y2
    }
}

# ----------------------------------------------------------------------------
# Pass device
# ----------------------------------------------------------------------------
# One block of 40 fingers in the bottom corner of the fifth column. The
# lower metal2 track takes the drains (vrail), the upper one the sources
# (avdd). Each is covered by a metal3 strap through a via2 array, vrail
# down to the decap bus and out at the right edge, avdd up over the gate
# bars and out at the same edge.

lassign $size(xpass) width length fingers
set finger [expr {$width / double($fingers)}]
set pitch 0.48
set ring [expr {$fingers * $pitch / 2.0 + $ringgap}]
set cell_right [expr {$column5 + $mim_pitch_x}]
set bus_low  [expr {$grid_y - 3.5}]
set bus_high [expr {$grid_y - 0.5}]
set pass_x [expr {$cell_right - 1.0 - $ring}]
set pass_base [expr {$grid_y + 1.5}]
make pass pfet_01v8 w $finger l $length nf $fingers guard 1
place pass $pass_x [expr {$pass_base + $finger / 2.0}]

set x0 [expr {$pass_x - $fingers * $pitch / 2.0}]
set xn [expr {$pass_x + $fingers * $pitch / 2.0}]
set pass_top [expr {$pass_base + $finger}]
set rail_track [list [expr {$pass_base + 0.3}] [expr {$pass_base + 3.3}]]
set avdd_track [list [expr {$pass_base + 3.7}] [expr {$pass_base + 6.7}]]

rect metal1 [expr {$x0 - 0.53}] [expr {$pass_top + 0.16}] [expr {$xn - $pitch / 2.0 + 0.16}] [expr {$pass_top + 0.44}]
rect metal1 [expr {$x0 - 0.53}] [expr {$pass_base - 0.44}] [expr {$xn - $pitch / 2.0 + 0.16}] [expr {$pass_base - 0.16}]
rect metal1 [expr {$x0 - 0.53}] [expr {$pass_base - 0.44}] [expr {$x0 - 0.30}] [expr {$pass_top + 0.44}]
for {set strip 0} {$strip <= $fingers} {incr strip} {
    set sx [expr {$x0 + $strip * $pitch}]
    lassign [expr {$strip % 2 == 0 ? $avdd_track : $rail_track}] y1 y2
    rect metal1 [expr {$sx - 0.13}] [expr {$y1 - 0.06}] [expr {$sx + 0.13}] [expr {$y2 + 0.06}]
    rect via1 [expr {$sx - 0.13}] $y1 [expr {$sx + 0.13}] $y2
}

# nwell ring to avdd at the right end
set r2 [expr {$pass_x + $ring}]
set r1 [expr {$r2 - 0.17}]
rect metal1 [expr {$r1 - 0.03}] [expr {$pass_base - 0.805}] [expr {$r2 + 0.03}] [expr {$pass_top + 0.805}]
rect viali $r1 [expr {$pass_base - 0.745}] $r2 [expr {$pass_top + 0.745}]
lassign $avdd_track y1 y2
rect metal1 [expr {$r1 - 0.2}] [expr {$y1 - 0.06}] [expr {$r2 + 0.03}] [expr {$y2 + 0.06}]
rect via1 [expr {$r1 - 0.2}] $y1 [expr {$r2}] $y2

# tracks, left to the right spines
lassign $spine(avdd_right) s1 s2
lassign $avdd_track y1 y2
rect metal2 $s1 $y1 [expr {$r2 + 0.03}] $y2
via_on_spine avdd_right $y1 $y2
lassign $spine(vrail) s1 s2
lassign $rail_track y1 y2
rect metal2 $s1 $y1 [expr {$xn + 0.2}] $y2
via_on_spine vrail $y1 $y2

# gate bar out to the gate spine
lassign $spine(gate) s1 s2
rect metal1 $s1 [expr {$pass_base - 0.44}] $x0 [expr {$pass_base - 0.16}]
touch gate [expr {$pass_base - 0.14}]

# straps
set strap_left [expr {$x0 - 0.2}]
lassign $rail_track y1 y2
rect via2 [expr {$x0 - 0.1}] [expr {$y1 + 0.1}] [expr {$xn + 0.1}] [expr {$y2 - 0.1}]
rect metal3 $strap_left $bus_low $cell_right $y2
lassign $avdd_track y1 y2
rect via2 [expr {$x0 - 0.1}] [expr {$y1 + 0.1}] [expr {$xn + 0.1}] [expr {$y2 - 0.1}]
set avdd_top [expr {$pass_top + 2.0}]
rect metal3 $strap_left $y1 $cell_right $avdd_top

# vrail also on metal4, joined to the decap bus
lassign $rail_track y1 y2
rect metal4 $strap_left $bus_low $cell_right $y2
rect via3 [expr {$strap_left + 0.3}] [expr {$bus_low + 0.3}] [expr {$cell_right - 0.3}] [expr {$y2 - 0.3}]
rect metal4 $grid_x $bus_low $strap_left $bus_high

# ----------------------------------------------------------------------------
# Compensation and monitor resistors
# ----------------------------------------------------------------------------
# Rz and the MON resistor stand upright above the pass device, vrail heads
# at the bottom on metal2 to the vrail spine.

lassign $size(xrz) width length
make rz res_high_po_0p69 w $width l $length wmax 10 guard 0
set rz_tall [lindex [extent rz] 1]
set rz_x [expr {$column5 + 7.0}]
set rz_y [expr {$avdd_top + 1.5 + $rz_tall / 2.0}]
place rz $rz_x $rz_y
set rz_low [expr {$rz_y - $rz_tall / 2.0}]
set rz_high [expr {$rz_y + $rz_tall / 2.0}]
head [expr {$rz_x - $width / 2.0}] [expr {$rz_low + 0.05}] [expr {$rz_x + $width / 2.0}] [expr {$rz_low + 2.1}]
head [expr {$rz_x - $width / 2.0}] [expr {$rz_high - 2.1}] [expr {$rz_x + $width / 2.0}] [expr {$rz_high - 0.05}]
link vrail $rz_x [expr {$rz_low + 1.0}]
set zero_y [expr {$rz_high - 1.0}]
stack [expr {$rz_x - 0.35}] $zero_y 1 3

lassign $size(xrmon) width length
make rmon res_high_po_0p35 w $width l $length guard 0
set mon_tall [lindex [extent rmon] 1]
set mon_x [expr {$cell_right - 3.0}]
set mon_y [expr {$rz_high + 1.5 + $mon_tall / 2.0}]
place rmon $mon_x $mon_y
set mon_low [expr {$mon_y - $mon_tall / 2.0}]
set mon_high [expr {$mon_y + $mon_tall / 2.0}]
head [expr {$mon_x - 0.175}] [expr {$mon_low + 0.05}] [expr {$mon_x + 0.175}] [expr {$mon_low + 2.1}]
head [expr {$mon_x - 0.175}] [expr {$mon_high - 2.1}] [expr {$mon_x + 0.175}] [expr {$mon_high - 0.05}]
link vrail $mon_x [expr {$mon_low + 1.0}]

# ----------------------------------------------------------------------------
# MIMs
# ----------------------------------------------------------------------------
# Decap bottom plates share one metal3 sheet on avss, top plates join down
# each column on metal4 to the vrail bus below the grid. The Miller pair
# takes the two upper slots of the fifth column, top plates on gate.

set count 0
foreach column {0 1 2 3} {
    set cx [expr {$grid_x + $column * $mim_pitch_x}]
    foreach level {0 1 2} {
        if {$count == 11} break
        set cy [expr {$grid_y + $level * $mim_pitch_y}]
        set name cd[incr count]
        make $name cap_mim_m3_1 w [lindex $size(xcd) 0] l [lindex $size(xcd) 1]
        place $name [expr {$cx + $decap_plate_x / 2.0}] [expr {$cy + $decap_plate_y / 2.0}]
        set column_top [expr {$cy + $decap_plate_y - 1.0}]
    }
    rect metal4 [expr {$cx + 10.0}] $bus_low [expr {$cx + 20.0}] $column_top
}
set sheet_right [expr {$grid_x + 3 * $mim_pitch_x + $decap_plate_x}]
rect metal3 $grid_x $grid_y $sheet_right [expr {$grid_y + $mim_pitch_y + $decap_plate_y}]
rect metal3 $grid_x $grid_y [expr {$sheet_right - $mim_pitch_x}] [expr {$grid_y + $grid_height}]

set miller_x [expr {$column5 + 1.0}]
foreach level {1 2} {
    set name cc$level
    set cy [expr {$grid_y + $level * $mim_pitch_y}]
    make $name cap_mim_m3_1 w [lindex $size(xcc) 0] l [lindex $size(xcc) 1]
    place $name [expr {$miller_x + $miller_plate_x / 2.0}] [expr {$cy + $miller_plate_y / 2.0}]
}
set miller_low [expr {$grid_y + $mim_pitch_y}]
set miller_high [expr {$grid_y + 2 * $mim_pitch_y + $miller_plate_y}]
rect metal3 $miller_x $miller_low [expr {$miller_x + $miller_plate_x}] $miller_high
rect metal4 [expr {$miller_x + 2.0}] [expr {$miller_low - 12.0}] [expr {$miller_x + 8.0}] [expr {$miller_high - 1.0}]

# gate up to the Miller top plates, zero up to their bottom plates
lassign $spine(gate) s1 s2
set gate_stack_x [expr {($s1 + $s2) / 2.0}]
set gate_stack_y [expr {$miller_low - 10.0}]
stack $gate_stack_x $gate_stack_y 1 4
touch gate $gate_stack_y
rect metal4 [expr {$gate_stack_x + 1.1}] [expr {$gate_stack_y - 0.3}] [expr {$miller_x + 8.0}] [expr {$gate_stack_y + 0.6}]
set zero_x [expr {$rz_x - 0.35 + 1.4}]
rect metal3 [expr {$zero_x - 0.3}] [expr {$zero_y - 0.3}] [expr {$zero_x + 1.0}] [expr {$miller_low + 1.0}]

# ----------------------------------------------------------------------------
# Spines
# ----------------------------------------------------------------------------

draw_spines

# ----------------------------------------------------------------------------
# Guard ring
# ----------------------------------------------------------------------------
# A substrate ring round the cell, tied to the avss spine and to the decap
# sheet along the top and left edges.

lassign [guard_ring 1.5] gx1 gy1 gx2 gy2
tie_to_ring avss $gy1
set sheet_top [expr {$grid_y + $grid_height}]
foreach column {0 1 2} {
    set x [expr {$grid_x + $column * $mim_pitch_x + 14.0}]
    rect metal3 [expr {$x + 1.1}] [expr {$sheet_top - 1.0}] [expr {$x + 2.4}] $gy2
    stack $x $gy2 1 3
}
foreach level {0 1 2} {
    set y [expr {$grid_y + $level * $mim_pitch_y + 15.0}]
    rect metal3 $gx1 [expr {$y - 0.3}] [expr {$grid_x + 1.0}] [expr {$y + 0.3}]
    stack $gx1 $y 1 3
}

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

lassign $avdd_track y1 y2
label_port avdd metal3 [expr {$cell_right - 2.0}] $y1 $cell_right $avdd_top 1
label_port avss metal1 [expr {$gx1 - 0.2}] [expr {$gy1 - 0.2}] [expr {$gx1 + 0.2}] [expr {$gy1 + 1.0}] 2
lassign $spine(vset) x1 x2
lassign $reach(vset) low high
label_port vset metal1 $x1 $low $x2 [expr {$low + 0.5}] 3
lassign $rail_track y1 y2
label_port vrail metal3 [expr {$cell_right - 2.0}] $bus_low $cell_right $y2 4
label_port vfb metal1 0.05 [expr {$vfb_y - 0.45}] 2.1 [expr {$vfb_y + 0.45}] 5
label_port mon_rail metal1 [expr {$mon_x - 0.175}] [expr {$mon_high - 2.1}] [expr {$mon_x + 0.175}] [expr {$mon_high - 0.05}] 6
lassign $spine(ibias_ldo) x1 x2
lassign $reach(ibias_ldo) low high
label_port ibias_ldo metal1 $x1 $low $x2 [expr {$low + 0.5}] 7

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

finish gwalt_ldo
quit -noprompt
