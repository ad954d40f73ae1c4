# ============================================================================
# gwalt_opamp.tcl   two-stage Miller amplifier, rows under its MIM
# ============================================================================
# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/gwalt_opamp.tcl

# ----------------------------------------------------------------------------
# Device sizes, as in circuits/gwalt_opamp.spice
# ----------------------------------------------------------------------------
# kit device, total w, l and fingers

array set size {
    xmn1 {nfet_01v8_lvt 16 2 4}
    xmn2 {nfet_01v8_lvt 16 2 4}
    xmp3 {pfet_01v8_lvt 8  4 2}
    xmp4 {pfet_01v8_lvt 8  4 2}
    xmnb {nfet_01v8     2  2 1}
    xmnt {nfet_01v8     2  2 1}
    xmn7 {nfet_01v8     12 2 6}
    xmpb {pfet_01v8     2  2 1}
    xmpm {pfet_01v8     2  2 1}
    xmp6 {pfet_01v8_lvt 24 1 6}
}
set rz_width    1
set rz_length   130
set rz_segments 5
set cc_side     32

# gate, drain and source
array set joins {
    xmn1 {inn    mirror tail}
    xmn2 {inp    first  tail}
    xmp3 {mirror mirror avdd}
    xmp4 {mirror first  avdd}
    xmnb {nbias  nbias  avss}
    xmnt {nbias  tail   avss}
    xmn7 {nbias  out    avss}
    xmpb {ibias  ibias  avdd}
    xmpm {ibias  nbias  avdd}
    xmp6 {first  out    avdd}
}

# rows from the bottom, each with its supply
set rows {
    {avss {xmn1 xmn2 xmn2 xmn1}}
    {avdd {xmp3 xmp4 xmp4 xmp3}}
    {avss {xmnb xmnt xmn7}}
    {avdd {xmpb xmpm xmp6}}
}

# spines from the rows outwards, with widths
set spines {
    left  {avss 1.0 inp 0.5 inn 0.5 mirror 0.5 ibias 0.5}
    right {avdd 1.0 tail 0.5 first 0.5 nbias 0.5 out 0.5}
}

source layout/draw.tcl
load opamp_draft

# ----------------------------------------------------------------------------
# Pieces of each row
# ----------------------------------------------------------------------------
# A device named twice in a row is drawn as two halves, and a one-finger
# dummy of its neighbour's size closes each end.

set rowgap 0.8
set rowtop 0.0
set rowinfo {}
set count 0

foreach row $rows {
    lassign $row supply devices
    set type [string range [lindex $size([lindex $devices 0]) 0] 0 3]
    set margin [expr {$type eq "nfet" ? 0.125 : 0.18}]
    set ringbelow [expr {$type eq "nfet" ? 0.87 : 0.915}]

    set order [list [list [lindex $devices 0] 1 1]]
    foreach device $devices {
        set copies [llength [lsearch -all $devices $device]]
        lappend order [list $device [expr {[lindex $size($device) 3] / $copies}] 0]
    }
    lappend order [list [lindex $devices end] 1 1]

    set pieces {}
    set width 0.17
    foreach item $order {
        lassign $item device fingers dummy
        lassign $size($device) kind total length nf
        set finger [expr {$total / double($nf)}]
        set pitch [expr {$length + 0.29}]
        set ring [expr {$fingers * $pitch / 2.0 + 0.655}]
        set name piece[incr count]
        generate $name $kind w $finger l $length nf $fingers guard 1
        lappend pieces [list $name $device $fingers $dummy $finger $pitch $ring]
        set width [expr {$width + 2.0 * $ring - 0.17}]
    }

    # common diffusion bottom, shared rings
    set base [expr {$rowtop + $margin + $ringbelow}]
    set x [expr {-$width / 2.0}]
    set placed {}
    set top $rowtop
    foreach piece $pieces {
        lassign $piece name device fingers dummy finger pitch ring
        set cx [expr {$x + $ring}]
        place $name $cx [expr {$base + $finger / 2.0}]
        lappend placed [list $device $fingers $dummy $finger $pitch $ring $cx]
        set x [expr {$cx + $ring - 0.17}]
        set top [expr {max($top, $base + $finger + $ringbelow + $margin)}]
    }
    lappend rowinfo [list $supply $type $base $width $placed]
    set rowtop [expr {$top + $rowgap}]
}
set array_top [expr {$rowtop - $rowgap}]

# ----------------------------------------------------------------------------
# Spines
# ----------------------------------------------------------------------------
# Metal1 spines run up both sides. Each row track is metal2 from its spine
# to the farthest strip that it serves.

set halfwidth 0.0
foreach info $rowinfo { set halfwidth [expr {max($halfwidth, [lindex $info 3] / 2.0)}] }

array set spine {}
foreach {side list} $spines {
    set x [expr {$halfwidth + 0.8}]
    foreach {net wide} $list {
        if {$side eq "left"} {
            set spine($net) [list [expr {-$x - $wide}] [expr {-$x}]]
        } else {
            set spine($net) [list $x [expr {$x + $wide}]]
        }
        set x [expr {$x + $wide + 0.5}]
    }
}
array set reach {}

proc run {net y1 y2 points} {
    global spine
    lassign $spine($net) s1 s2
    set low [expr {min($s1, [tcl::mathfunc::min {*}$points] - 0.3)}]
    set high [expr {max($s2, [tcl::mathfunc::max {*}$points] + 0.3)}]
    rect metal2 $low $y1 $high $y2
    rect via1 [expr {$s1 + 0.05}] $y1 [expr {$s2 - 0.05}] $y2
    touch $net $y1
    touch $net $y2
}

# ----------------------------------------------------------------------------
# Row wiring
# ----------------------------------------------------------------------------
# Strips meet metal2 tracks inside the diffusion, the supply lowest. The
# first gate net of a row takes the bars above the pieces, a second one
# the bars below. A diode's drain strips join its upper bar instead.

foreach info $rowinfo {
    lassign $info supply type base width placed
    set ringgap [expr {$type eq "nfet" ? 0.70 : 0.745}]

    set nets [list $supply]
    set gates {}
    set lowest 1e9
    foreach piece $placed {
        lassign $piece device fingers dummy finger
        set lowest [expr {min($lowest, $finger)}]
        if {$dummy} continue
        lassign $joins($device) gate drain source
        if {[lsearch $gates $gate] < 0} { lappend gates $gate }
        foreach net [list $source $drain] {
            if {$net ne $gate && [lsearch $nets $net] < 0} { lappend nets $net }
        }
    }
    array unset track
    array unset points
    set trackwidth [expr {min(0.8, ($lowest - 0.5 - ([llength $nets] - 1) * 0.3) / [llength $nets])}]
    set level [expr {$base + 0.25}]
    foreach net $nets {
        set track($net) [list $level [expr {$level + $trackwidth}]]
        set level [expr {$level + $trackwidth + 0.3}]
    }
    set upper_y [expr {$base + [lindex $placed 1 3] + 0.16}]
    set lower_y [expr {$base - 0.44}]

    foreach piece $placed {
        lassign $piece device fingers dummy finger pitch ring cx
        set top [expr {$base + $finger}]
        set x0 [expr {$cx - $fingers * $pitch / 2.0}]
        set xn [expr {$cx + $fingers * $pitch / 2.0}]
        if {$dummy} {
            lassign [list $supply $supply $supply] gate drain source
        } else {
            lassign $joins($device) gate drain source
        }
        foreach y [list [expr {$top + 0.16}] $lower_y] {
            rect metal1 [expr {$x0 - 0.115}] $y [expr {$xn + 0.115}] [expr {$y + 0.28}]
        }
        for {set strip 0} {$strip <= $fingers} {incr strip} {
            set sx [expr {$x0 + $strip * $pitch}]
            set net [expr {$strip % 2 ? $drain : $source}]
            if {$net eq $gate && !$dummy} {
                rect metal1 [expr {$sx - 0.115}] [expr {$top - 0.05}] [expr {$sx + 0.115}] [expr {$top + 0.3}]
                continue
            }
            lassign $track($net) y1 y2
            rect metal1 [expr {$sx - 0.13}] [expr {$y1 - 0.06}] [expr {$sx + 0.13}] [expr {$y2 + 0.06}]
            rect via1 [expr {$sx - 0.13}] $y1 [expr {$sx + 0.13}] $y2
            lappend points($net) $sx
        }
        if {!$dummy} {
            set side [expr {$gate eq [lindex $gates 0] ? "upper" : "lower"}]
            set y [set ${side}_y]
            rect via1 [expr {$cx - 0.13}] $y [expr {$cx + 0.13}] [expr {$y + 0.28}]
            lappend points($side) $cx
        }
    }

    # row ends: ring to the supply track, and the ring carries the dummy's gate
    foreach piece [list [lindex $placed 0] [lindex $placed end]] side {left right} {
        lassign $piece device fingers dummy finger pitch ring cx
        set top [expr {$base + $finger}]
        set r1 [expr {$side eq "left" ? $cx - $ring : $cx + $ring - 0.17}]
        set r2 [expr {$r1 + 0.17}]
        rect metal1 [expr {$r1 - 0.03}] [expr {$base - $ringgap - 0.06}] \
            [expr {$r2 + 0.03}] [expr {$top + $ringgap + 0.06}]
        rect viali $r1 [expr {$base - $ringgap}] $r2 [expr {$top + $ringgap}]
        set rx [expr {($r1 + $r2) / 2.0}]
        lassign $track($supply) y1 y2
        rect metal1 [expr {$rx - 0.13}] [expr {$y1 - 0.06}] [expr {$rx + 0.13}] [expr {$y2 + 0.06}]
        rect via1 [expr {$rx - 0.13}] $y1 [expr {$rx + 0.13}] $y2
        lappend points($supply) $rx
        foreach y [list [expr {$top + 0.16}] $lower_y] {
            rect metal1 [expr {min($r1 - 0.03, $cx)}] $y [expr {max($r2 + 0.03, $cx)}] [expr {$y + 0.28}]
        }
    }

    foreach net $nets {
        lassign $track($net) y1 y2
        run $net $y1 $y2 $points($net)
    }
    run [lindex $gates 0] $upper_y [expr {$upper_y + 0.28}] $points(upper)
    if {[llength $gates] > 1} {
        run [lindex $gates 1] $lower_y [expr {$lower_y + 0.28}] $points(lower)
    }
}

# ----------------------------------------------------------------------------
# Zero resistor
# ----------------------------------------------------------------------------
# The segments are turned across and lie in series under the rows. Net
# first leaves the lowest one on the right, zero the highest one on the left.

set segment [expr {double($rz_length) / $rz_segments}]
set rz_pitch 1.48
set rz_half [expr {$rz_segments * $rz_pitch / 2.0 + 0.3}]
set rz_y [expr {-0.8 - $rz_half}]
set head [expr {$segment / 2.0 + 1.0}]
generate rz res_high_po_0p69 w $rz_width l $segment wmax 10 guard 0 nx $rz_segments
select cell rz
rotate 90
set boxes(rz) [box values]
select clear
place rz 0 $rz_y

set lowest_y [expr {$rz_y - ($rz_segments - 1) * $rz_pitch / 2.0}]
for {set k 0} {$k < $rz_segments - 1} {incr k} {
    set x [expr {$k % 2 ? $head : -$head}]
    set y [expr {$lowest_y + $k * $rz_pitch}]
    rect metal1 [expr {$x - 0.5}] [expr {$y - 0.45}] [expr {$x + 0.5}] [expr {$y + $rz_pitch + 0.45}]
}
set highest_y [expr {$lowest_y + ($rz_segments - 1) * $rz_pitch}]

lassign $spine(first) s1 s2
rect metal2 [expr {$head - 0.3}] [expr {$lowest_y - 0.25}] [expr {$s2 + 0.3}] [expr {$lowest_y + 0.25}]
rect via1 [expr {$head - 0.15}] [expr {$lowest_y - 0.2}] [expr {$head + 0.15}] [expr {$lowest_y + 0.2}]
rect via1 [expr {$s1 + 0.05}] [expr {$lowest_y - 0.2}] [expr {$s2 - 0.05}] [expr {$lowest_y + 0.2}]
touch first [expr {$lowest_y - 0.2}]

# ----------------------------------------------------------------------------
# Compensation capacitor
# ----------------------------------------------------------------------------
# The MIM covers the rows and the resistor, its top plate on zero and its
# bottom plate on out. The generator stops at 30 um unless its limits are
# raised, and the 32 um plate passes both DRC decks.

set cc_y [expr {($rz_y - $rz_half + $array_top) / 2.0}]
generate cc cap_mim_m3_1 w $cc_side l $cc_side wmax $cc_side lmax $cc_side
place cc 0 $cc_y
set cc_half [expr {$cc_side / 2.0 + 0.93}]

# zero reaches the top plate on metal4. Its via stack keeps 1.4 um from the
# MIM, because capm.11 asks 1.34 um of any metal3 on another net.
set zero_x [expr {-$cc_half - 2.3}]
rect metal2 [expr {$zero_x - 0.3}] [expr {$highest_y - 0.3}] [expr {-$head + 0.3}] [expr {$highest_y + 0.3}]
rect via1 [expr {-$head - 0.15}] [expr {$highest_y - 0.2}] [expr {-$head + 0.15}] [expr {$highest_y + 0.2}]
stack $zero_x $highest_y 2 4
rect metal4 [expr {$zero_x + 0.4}] [expr {$highest_y - 0.5}] [expr {-$cc_half + 2.0}] [expr {$highest_y + 0.5}]

# out meets the bottom plate on metal3
lassign $spine(out) s1 s2
set out_x [expr {($s1 + $s2) / 2.0}]
stack $out_x $cc_y 1 3
touch out $cc_y
rect metal3 [expr {$cc_half - 1.0}] [expr {$cc_y - 0.3}] [expr {$out_x + 1.7}] [expr {$cc_y + 0.3}]

# ----------------------------------------------------------------------------
# Spine metal
# ----------------------------------------------------------------------------

draw_spines

# ----------------------------------------------------------------------------
# Guard ring
# ----------------------------------------------------------------------------

lassign [guard_ring 1.5] gx1 gy1 gx2 gy2
tie_to_ring avss $gy1

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

set index 1
foreach net {avdd avss inp inn out ibias} {
    lassign $spine($net) x1 x2
    lassign $reach($net) low high
    label_port $net metal1 $x1 $high $x2 [expr {$high + 0.3}] $index
    incr index
}

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

finish gwalt_opamp
quit -noprompt
