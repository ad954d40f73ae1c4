# ============================================================================
# gwalt_core.tcl   common-centroid layout of TIA and dark replica
# ============================================================================
# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/gwalt_core.tcl

# ----------------------------------------------------------------------------
# Device sizes, as in circuits/gwalt_tia.spice and gwalt_core.spice
# ----------------------------------------------------------------------------
# w is the total width as in the schematic. A device with an even finger
# count is drawn as two halves for the centroid, one with an odd count whole.

array set size {
    xn1   {nfet  20     0.15  4}
    xp1   {pfet  10     0.35  2}
    xpl1  {pfet  48     0.35  4}
    xn2   {nfet  12     0.45  2}
    xp2   {pfet  46     0.5   8}
    xnl2  {nfet  6.6    0.45  2}
    xn3   {nfet  40     0.15  4}
    xp3   {pfet  120    0.35  8}
    xrz   {res   6      0.52}
    xrf   {res   1      2.005}
    xcm   {mim   25     24}
    xrref {res   1      30.5}
    xcref {mim   22     22}
    xcdark {mim  9.8    9.8}
}

# gate and drain of each transistor, supply from its type
array set joins {
    xn1   {in n1}
    xp1   {in n1}
    xpl1  {n1 n1}
    xn2   {n1 n2}
    xp2   {n1 n2}
    xnl2  {n2 n2}
    xn3   {n2 out}
    xp3   {n2 out}
}

# rows from the bottom, first stage lowest
set rows {
    {xn1}
    {xp1 xpl1}
    {xn2 xnl2}
    {xp2}
    {xn3}
    {xp3}
}

source layout/draw.tcl
load core_draft

# ----------------------------------------------------------------------------
# Pieces of each row
# ----------------------------------------------------------------------------
# ABBA for split devices, AB then BA for whole ones, and a one-finger dummy
# at each end tied to the row's supply.

# The generator puts the ring's outer edge 0.655 um past the outer strip's
# centre, whatever the device.
set ringgap   0.655
set rowgap    0.8
set trackgap  0.3
set rowtop    0.0
set rowinfo   {}

foreach row $rows {
    set type [lindex $size([lindex $row 0]) 0]
    set margin [expr {$type eq "nfet" ? 0.125 : 0.18}]
    set supply [expr {$type eq "nfet" ? "avss" : "vrail"}]
    set order {}
    set whole 0
    foreach device $row {
        lassign $size($device) kind width length fingers
        if {$fingers % 2 == 0} {
            set half [expr {$fingers / 2}]
            foreach copy {a b b a} { lappend order [list $device $copy $half] }
        } else {
            set copies [expr {$whole % 2 == 0 ? {a b} : {b a}}]
            foreach copy $copies { lappend order [list $device $copy $fingers] }
            incr whole
        }
    }
    set first [lindex $order 0 0]
    set last  [lindex $order end 0]
    set order [concat [list [list $first dummy 1]] $order [list [list $last dummy 1]]]

    # generate at the origin, then set out side by side with shared rings
    set row_pieces {}
    set count 0
    set lowest 1e9
    foreach item $order {
        lassign $item device copy fingers
        lassign $size($device) kind width length total
        set finger [expr {$width / double($total)}]
        set name "[string range $device 1 end]_${copy}[incr count]_[llength $rowinfo]"
        generate $name ${type}_01v8_lvt w $finger l $length nf $fingers guard 1
        set pitch [expr {$length + ($fingers > 1 && $length < 0.26 ? 0.33 : 0.29)}]
        set ring [expr {$fingers * $pitch / 2.0 + $ringgap}]
        lappend row_pieces [list $name $device $copy $fingers $finger $length $ring $pitch]
        if {$finger < $lowest && $copy ne "dummy"} { set lowest $finger }
    }

    # common diffusion bottom, rings overlapped by their width
    set ringbelow [expr {$type eq "nfet" ? 0.87 : 0.915}]
    set base [expr {$rowtop + $margin + $ringbelow}]
    set width 0.17
    foreach piece $row_pieces {
        set width [expr {$width + 2.0 * [lindex $piece 6] - 0.17}]
    }
    set x [expr {-$width / 2.0}]
    set placed {}
    set top $rowtop
    foreach piece $row_pieces {
        lassign $piece name device copy fingers finger length ring pitch
        set cx [expr {$x + $ring}]
        set cy [expr {$base + $finger / 2.0}]
        place $name $cx $cy
        lappend placed [list $name $device $copy $fingers $finger $length $cx $cy $pitch $ring]
        set x [expr {$cx + $ring - 0.17}]
        set top [expr {max($top, $cy + $finger / 2.0 + $ringbelow + $margin)}]
    }
    lappend rowinfo [list $type $supply $base $lowest $width $placed $row]
    set rowtop [expr {$top + $rowgap}]
}

# ----------------------------------------------------------------------------
# Tracks and spines
# ----------------------------------------------------------------------------
# Horizontal metal2 tracks cross each row, metal1 spines run up each side:
# copy a on the left, copy b on the right.

set halfwidth 0.0
foreach info $rowinfo { set halfwidth [expr {max($halfwidth, [lindex $info 4] / 2.0)}] }

set spine_names {avss vrail out n2 n1 in}
set spine_width {1.0  1.0   0.5 0.5 0.5 0.5}
array set spine {}
set x [expr {$halfwidth + 0.8}]
foreach net $spine_names wide $spine_width {
    set spine(a,$net) [list [expr {-$x - $wide}] [expr {-$x}]]
    set spine(b,$net) [list $x [expr {$x + $wide}]]
    set x [expr {$x + $wide + 0.5}]
}
set spine_out [expr {$x - 0.5}]
array set reach {}

proc via_on_spine {side net y1 y2} {
    global spine
    lassign $spine($side,$net) x1 x2
    rect via1 [expr {$x1 + 0.05}] $y1 [expr {$x2 - 0.05}] $y2
    touch $side,$net $y1
    touch $side,$net $y2
}

# a metal2 stub from a resistor head at x to a spine, across the spine
proc link {side net x y} {
    global spine
    lassign $spine($side,$net) x1 x2
    rect metal2 [expr {min($x, $x1) - 0.3}] [expr {$y - 0.25}] [expr {max($x, $x2) + 0.3}] [expr {$y + 0.25}]
    rect via1 [expr {$x - 0.15}] [expr {$y - 0.2}] [expr {$x + 0.15}] [expr {$y + 0.2}]
    via_on_spine $side $net [expr {$y - 0.2}] [expr {$y + 0.2}]
}

foreach info $rowinfo {
    lassign $info type supply base lowest width placed row
    set gated [lindex $row 0]
    set gate_height [lindex $size($gated) 1]
    set gate_height [expr {$gate_height / double([lindex $size($gated) 3])}]
    lassign $joins($gated) gate_net drain_net

    # track heights inside the lowest diffusion
    set trackwidth [expr {min(2.0, ($lowest - 0.5 - 2 * $trackgap) / 3.0)}]
    set level [expr {$base + 0.25}]
    foreach key {supply a b} {
        set track($key) [list $level [expr {$level + $trackwidth}]]
        set level [expr {$level + $trackwidth + $trackgap}]
    }
    set track(gate_a) [list [expr {$base + $gate_height + 0.16}] [expr {$base + $gate_height + 0.44}]]
    set track(gate_b) [list [expr {$base - 0.44}] [expr {$base - 0.16}]]

    # reach of each track along the row
    set left_a 1e9; set right_a -1e9; set left_b 1e9; set right_b -1e9
    foreach piece $placed {
        lassign $piece name device copy fingers finger length cx cy pitch ring
        if {$copy eq "a"} {
            set right_a [expr {max($right_a, $cx + $ring)}]
        } elseif {$copy eq "b"} {
            set left_b [expr {min($left_b, $cx - $ring)}]
        }
    }
    lassign $spine(a,$supply) leftmost
    lassign $spine(b,$supply) dummy rightmost
    lassign $track(supply) y1 y2
    rect metal2 $leftmost $y1 $rightmost $y2

    foreach copy {a b} {
        foreach key [list $copy gate_$copy] net [list $drain_net $gate_net] {
            lassign $track($key) y1 y2
            lassign $spine($copy,$net) s1 s2
            if {$copy eq "a"} {
                rect metal2 $s1 $y1 $right_a $y2
            } else {
                rect metal2 $left_b $y1 $s2 $y2
            }
            via_on_spine $copy $net $y1 $y2
        }
    }
    lassign $track(supply) y1 y2
    via_on_spine a $supply $y1 $y2
    via_on_spine b $supply $y1 $y2

    # each piece: gate bars, strap, strips to their tracks
    set index 0
    foreach piece $placed {
        lassign $piece name device copy fingers finger length cx cy pitch ring
        lassign $joins($device) own_gate own_drain
        set bottom [expr {$cy - $finger / 2.0}]
        set top [expr {$cy + $finger / 2.0}]
        set x0 [expr {$cx - $fingers * $pitch / 2.0}]
        set xn [expr {$cx + $fingers * $pitch / 2.0}]
        set strap_right [expr {$copy eq "dummy" && $index > 0}]
        if {$strap_right} {
            set s1 [expr {$xn + 0.30}]; set s2 [expr {$xn + 0.53}]
            set b1 [expr {$x0 + $pitch / 2.0 - 0.16}]; set b2 $s2
        } else {
            set s1 [expr {$x0 - 0.53}]; set s2 [expr {$x0 - 0.30}]
            set b1 $s1; set b2 [expr {$xn - $pitch / 2.0 + 0.16}]
        }
        if {$own_gate eq $own_drain} { set b2 [expr {max($b2, $xn + 0.115)}] }
        rect metal1 $b1 [expr {$top + 0.16}] $b2 [expr {$top + 0.44}]
        rect metal1 $b1 [expr {$bottom - 0.44}] $b2 [expr {$bottom - 0.16}]
        rect metal1 $s1 [expr {$bottom - 0.44}] $s2 [expr {$top + 0.44}]

        for {set strip 0} {$strip <= $fingers} {incr strip} {
            set sx [expr {$x0 + $strip * $pitch}]
            if {$copy eq "dummy" || $strip % 2 == 0} {
                lassign $track(supply) y1 y2
            } else {
                lassign $track($copy) y1 y2
                if {$own_gate eq $own_drain} {
                    rect metal1 [expr {$sx - 0.115}] [expr {$top - 0.05}] \
                        [expr {$sx + 0.115}] [expr {$top + 0.3}]
                }
            }
            rect metal1 [expr {$sx - 0.13}] [expr {$y1 - 0.06}] [expr {$sx + 0.13}] [expr {$y2 + 0.06}]
            rect via1 [expr {$sx - 0.13}] $y1 [expr {$sx + 0.13}] $y2
        }

        if {$copy ne "dummy" && $own_gate ne $own_drain} {
            set gx [expr {$cx - 0.13}]
            lassign $track(gate_$copy) y1 y2
            rect metal1 [expr {$gx - 0.06}] $y1 [expr {$gx + 0.32}] $y2
            rect via1 $gx $y1 [expr {$gx + 0.26}] $y2
        }

        # row ends: ring to metal1, and the ring carries the dummy's gate
        if {$copy eq "dummy"} {
            if {$strap_right} {
                set r1 [expr {$cx + $ring - 0.17}]; set r2 [expr {$cx + $ring}]
            } else {
                set r1 [expr {$cx - $ring}]; set r2 [expr {$r1 + 0.17}]
            }
            set ringtop [expr {$top + ($type eq "nfet" ? 0.70 : 0.745)}]
            set ringbottom [expr {$bottom - ($type eq "nfet" ? 0.70 : 0.745)}]
            rect metal1 [expr {$r1 - 0.03}] [expr {$ringbottom - 0.06}] \
                [expr {$r2 + 0.03}] [expr {$ringtop + 0.06}]
            rect viali $r1 $ringbottom $r2 $ringtop
            lassign $track(supply) y1 y2
            set rx [expr {($r1 + $r2) / 2.0}]
            rect metal1 [expr {$rx - 0.13}] [expr {$y1 - 0.06}] [expr {$rx + 0.13}] [expr {$y2 + 0.06}]
            rect via1 [expr {$rx - 0.13}] $y1 [expr {$rx + 0.13}] $y2
        }
        incr index
    }
}

set array_bottom -0.2
set array_top [expr {$rowtop - $rowgap}]

# ----------------------------------------------------------------------------
# Feedback and zero resistors, Miller capacitors
# ----------------------------------------------------------------------------
# Rf below the rows, Rz above, both outside the spines. The Miller pair of
# each copy is stacked on its own side of the centre line, on met3 over
# the rows. Their bottom plates carry nz and their top plates out, because a
# met3 plate at out over the metal2 tracks of n1 fed out back to n1 in phase
# and raised the peaking.

lassign $size(xrf) kind rf_width rf_length
lassign $size(xrz) kind rz_width rz_length
lassign $size(xcm) kind cm_width cm_length
set rf_head [expr {$rf_length / 2.0 + 1.0}]
set rz_head [expr {$rz_length / 2.0 + 1.0}]
set rf_y [expr {$array_bottom - 4.0 - $rf_head}]
set rz_y [expr {$array_top + 1.5 + $rz_head}]
set mim_gap 1.5
set mim_halfx [expr {$cm_width / 2.0 + 0.93}]
set mim_halfy [expr {$cm_length / 2.0 + 0.2}]
set mim_middle [expr {($array_top + $array_bottom) / 2.0}]

foreach copy {a b} sign {-1 1} {
    set edge [expr {$sign * ($spine_out + 2.0 + $rf_width / 2.0)}]
    generate rf_$copy res_high_po_0p69 w $rf_width l $rf_length wmax 10 guard 0
    place rf_$copy $edge $rf_y
    set out_y [expr {$rf_y + $rf_head}]
    set in_y  [expr {$rf_y - $rf_head}]
    link $copy out $edge $out_y
    link $copy in $edge $in_y

    # Rz above the rows, clear of every spine but n2
    lassign $spine($copy,n2) s1 s2
    set rz_x [expr {$sign < 0 ? $s2 + 1.0 + $rz_width / 2.0 : $s1 - 1.0 - $rz_width / 2.0}]
    generate rz_$copy res_high_po_5p73 w $rz_width l $rz_length wmax 10 lmin 0.3 guard 0
    place rz_$copy $rz_x $rz_y
    link $copy n2 $rz_x [expr {$rz_y - $rz_head}]
    set nz_x [expr {$rz_x - 0.35}]
    set nz_y [expr {$rz_y + $rz_head}]
    stack $nz_x $nz_y 1 3

    # Miller pair, bottom plate to Rz
    set cm_x [expr {$sign * ($mim_halfx + $mim_gap / 2.0)}]
    set upper [expr {$mim_middle + $mim_halfy + $mim_gap / 2.0}]
    set lower [expr {$mim_middle - $mim_halfy - $mim_gap / 2.0}]
    foreach name [list cm1_$copy cm2_$copy] y [list $upper $lower] {
        generate $name cap_mim_m3_1 w $cm_width l $cm_length
        place $name $cm_x $y
    }
    set plate_x [expr {$cm_x - 0.465}]
    rect metal3 [expr {$cm_x - $mim_halfx}] [expr {$lower + $mim_halfy - 0.1}] \
        [expr {$cm_x + $mim_halfx}] [expr {$upper - $mim_halfy + 0.1}]
    rect metal4 [expr {$plate_x - 3.0}] [expr {$lower + $mim_halfy - 1.0}] \
        [expr {$plate_x + 3.0}] [expr {$upper - $mim_halfy + 1.0}]
    set m3x [expr {$nz_x + 1.4}]
    rect metal3 [expr {$m3x - 0.6}] [expr {$upper + $mim_halfy - 0.1}] \
        [expr {$m3x + 0.6}] [expr {$nz_y + 0.25}]

    # out reaches the top plates on metal4
    lassign $spine($copy,out) s1 s2
    set ox [expr {($s1 + $s2) / 2.0}]
    set tab_y [expr {$array_bottom - 1.5}]
    rect metal4 [expr {$ox + 0.95}] [expr {$tab_y - 0.3}] [expr {$ox + 2.55}] [expr {$lower - $mim_halfy + 1.0}]
    stack $ox $tab_y 1 4
    touch $copy,out $tab_y
}

# ----------------------------------------------------------------------------
# Replica input, REF filter
# ----------------------------------------------------------------------------

lassign $size(xrref) kind rref_width rref_length
lassign $size(xcref) kind cref_width cref_length
lassign $size(xcdark) kind dark_width dark_length
set rref_head [expr {$rref_length / 2.0 + 1.0}]
set far [expr {$mim_gap / 2.0 + 2.0 * $mim_halfx + 2.5}]
set far [expr {max($far, $spine_out + 5.0)}]
set rref_y [expr {$array_bottom - 3.0 + $rref_head}]
generate rref res_high_po_0p69 w $rref_width l $rref_length wmax 10 guard 0
place rref $far $rref_y

# out_b to the bottom head
link b out $far [expr {$rref_y - $rref_head}]

# REF capacitor, its top plate to the top head
set cref_halfx [expr {$cref_width / 2.0 + 0.93}]
set cref_halfy [expr {$cref_length / 2.0 + 0.2}]
set cref_x [expr {$far + 3.5 + $cref_halfx}]
set cref_y [expr {$rref_y + $rref_head - $cref_halfy + 2.0}]
generate cref cap_mim_m3_1 w $cref_width l $cref_length
place cref $cref_x $cref_y
set ref_y [expr {$rref_y + $rref_head}]
stack [expr {$far - 0.15}] $ref_y 1 4
rect metal4 [expr {$far + 0.7}] [expr {$ref_y - 0.5}] [expr {$cref_x - 3.0}] [expr {$ref_y + 0.5}]

# dark input capacitor below it, fed from the in_b spine
set dark_halfx [expr {$dark_width / 2.0 + 0.93}]
set dark_halfy [expr {$dark_length / 2.0 + 0.2}]
set dark_x [expr {$far + 3.5 + $dark_halfx}]
set dark_y [expr {$cref_y - $cref_halfy - 2.0 - $dark_halfy}]
generate cdark cap_mim_m3_1 w $dark_width l $dark_length
place cdark $dark_x $dark_y
lassign $spine(b,in) s1 s2
set dark_feed [expr {$rf_y - $rf_head - 2.0}]
stack [expr {$s1 + 0.25}] $dark_feed 1 4
touch b,in $dark_feed
rect metal4 [expr {$s1 + 1.0}] [expr {$dark_feed - 0.5}] [expr {$dark_x - 1.0}] [expr {$dark_feed + 0.5}]
rect metal4 [expr {$dark_x - 2.0}] [expr {$dark_feed - 0.5}] [expr {$dark_x}] $dark_y

# ----------------------------------------------------------------------------
# Spines
# ----------------------------------------------------------------------------

draw_spines

# ----------------------------------------------------------------------------
# Guard ring
# ----------------------------------------------------------------------------
# A substrate ring round the whole core, tied to avss by both avss spines
# and by the bottom plates of the replica's capacitors.

lassign [guard_ring 1.5] gx1 gy1 gx2 gy2
tie_to_ring a,avss $gy1
tie_to_ring b,avss $gy1
foreach name {cref cdark} x [list $cref_x $dark_x] y [list $cref_y $dark_y] half [list $cref_halfy $dark_halfy] {
    rect metal3 [expr {$x - 1.0}] $gy1 [expr {$x + 1.0}] [expr {$y - $half + 0.1}]
    stack [expr {$x - 0.5}] $gy1 1 3
}

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

lassign $spine(a,vrail) x1 x2
lassign $reach(a,vrail) low high
label_port vrail metal1 $x1 $low $x2 [expr {$low + 1.0}] 1
label_port avss metal1 [expr {$gx1 - 0.2}] [expr {$gy1 - 0.2}] [expr {$gx1 + 0.2}] [expr {$gy1 + 1.0}] 2
lassign $spine(a,in) x1 x2
lassign $reach(a,in) low high
label_port in metal1 $x1 $low $x2 [expr {$low + 0.5}] 3
lassign $spine(a,out) x1 x2
lassign $reach(a,out) low high
label_port out metal1 $x1 $low $x2 [expr {$low + 0.5}] 4
label_port ref metal1 [expr {$far - 0.4}] [expr {$ref_y - 0.6}] [expr {$far + 0.4}] [expr {$ref_y + 0.6}] 5

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

finish gwalt_core
quit -noprompt
