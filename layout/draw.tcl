# ============================================================================
# draw.tcl   drawing procedures shared by the cell scripts
# ============================================================================
# Sourced by each layout/<cell>.tcl, which Magic runs from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/CELL.tcl

# ----------------------------------------------------------------------------
# Shapes
# ----------------------------------------------------------------------------

proc grid {value} { return [expr {round($value * 200.0) / 200.0}] }

proc rect {layer x1 y1 x2 y2} {
    box values [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    paint $layer
}

proc label_port {name layer x1 y1 x2 y2 index} {
    box values [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    label $name c $layer
    port make $index
}

# One via per level, stepped in x so that no cut sits on another.
proc stack {x y from to} {
    set vias {via1 via2 via3}
    set metals {metal1 metal2 metal3 metal4}
    for {set level $from} {$level < $to} {incr level} {
        set step [expr {$x + 0.7 * ($level - $from)}]
        rect [lindex $metals $level] [expr {$step - 0.3}] [expr {$y - 0.3}] \
            [expr {$step + 1.0}] [expr {$y + 0.3}]
        rect [lindex $vias [expr {$level - 1}]] [expr {$step - 0.2}] [expr {$y - 0.2}] \
            [expr {$step + 0.2}] [expr {$y + 0.2}]
    }
}

# ----------------------------------------------------------------------------
# Kit devices
# ----------------------------------------------------------------------------
# gencell leaves the box centred on the new instance, so the box is kept
# and moved with it. Each cell is made at its own spot far off, because
# Magic refuses a copy placed exactly on another.

array set boxes {}

proc generate {name device args} {
    global boxes
    set parking [expr {[array size boxes] * 100 + 1000}]
    box values ${parking}um 0 ${parking}um 0
    eval magic::gencell sky130::sky130_fd_pr__$device $name $args
    set boxes($name) [box values]
}

proc place {name x y} {
    global boxes
    lassign $boxes($name) x1 y1 x2 y2
    box values $x1 $y1 $x2 $y2
    select cell $name
    move to [grid [expr {$x - ($x2 - $x1) / 400.0}]]um [grid [expr {$y - ($y2 - $y1) / 400.0}]]um
    select clear
}

# ----------------------------------------------------------------------------
# Spines
# ----------------------------------------------------------------------------
# A script keeps each vertical metal1 spine's x extent in spine(KEY) and the
# span of y that its taps reach in reach(KEY), and draws the spines last.

array set spine {}
array set reach {}

proc touch {key y {spans reach}} {
    upvar #0 $spans reach
    if {![info exists reach($key)]} {
        set reach($key) [list $y $y]
    } else {
        lassign $reach($key) low high
        set reach($key) [list [expr {min($low, $y)}] [expr {max($high, $y)}]]
    }
}

proc draw_spines {} {
    global spine reach
    foreach key [array names reach] {
        lassign $reach($key) low high
        lassign $spine($key) x1 x2
        rect metal1 $x1 [expr {$low - 0.3}] $x2 [expr {$high + 0.3}]
    }
}

# A spine run down to the guard ring's bottom edge at ring_y
proc tie_to_ring {key ring_y} {
    global spine reach
    lassign $spine($key) x1 x2
    lassign $reach($key) low high
    rect metal1 $x1 $ring_y $x2 $low
}

# ----------------------------------------------------------------------------
# Guard ring and output
# ----------------------------------------------------------------------------

# A substrate ring `gap` um outside everything drawn so far; returns its
# centre line as {x1 y1 x2 y2}.
proc guard_ring {gap} {
    select top cell
    lassign [box values] bx1 by1 bx2 by2
    select clear
    set gx1 [expr {$bx1 / 200.0 - $gap}]
    set gy1 [expr {$by1 / 200.0 - $gap}]
    set gx2 [expr {$bx2 / 200.0 + $gap}]
    set gy2 [expr {$by2 / 200.0 + $gap}]
    foreach {layer grow} {psubdiff 0.25 psc 0.085 locali 0.17 viali 0.085 metal1 0.2} {
        rect $layer [expr {$gx1 - $grow}] [expr {$gy1 - $grow}] [expr {$gx2 + $grow}] [expr {$gy1 + $grow}]
        rect $layer [expr {$gx1 - $grow}] [expr {$gy2 - $grow}] [expr {$gx2 + $grow}] [expr {$gy2 + $grow}]
        rect $layer [expr {$gx1 - $grow}] [expr {$gy1 - $grow}] [expr {$gx1 + $grow}] [expr {$gy2 + $grow}]
        rect $layer [expr {$gx2 - $grow}] [expr {$gy1 - $grow}] [expr {$gx2 + $grow}] [expr {$gy2 + $grow}]
    }
    return [list $gx1 $gy1 $gx2 $gy2]
}

# The draft cell is flattened into the named cell, so that shared rings of
# neighbouring pieces merge instead of overlapping as cells, and written to
# build/gds/<cell>.gds.
proc finish {cell} {
    flatten $cell
    load $cell
    select top cell
    file mkdir build/gds
    gds write build/gds/$cell.gds
    drc check
    drc catchup
    puts "magic drc: [drc list count total]"
}

# ----------------------------------------------------------------------------
# Rows of generated pieces
# ----------------------------------------------------------------------------
# A script sets kinds(KIND) to {device finger_width length} and draws rows
# of pieces {kind fingers strips gate gap ?body?}: the nets of the diffusion
# strips from the left ("-" leaves a strip open inside a series string), the
# gate net or "dummy", 0 to share the ring of the piece before or the gap to
# it in um, and the ring's net when it is not the device's supply. Each row
# gets a channel of metal2 tracks below it, one track a net, and a gate
# channel above it. Gates are contacted on top only, so that the strips run
# down on metal1. Every row is centred on x = 0, and the rows of one call
# share their channels' nets and so keep one pitch. Tracks are collected in
# piece_tracks as {net y1 y2 right}.

array set kinds {}
set piece_next_y   0.0
set piece_leftmost 0.0
set piece_tracks   {}
set piece_serial   0
array set piece_tags {}

proc alternating {first second fingers} {
    set strips {}
    for {set strip 0} {$strip <= $fingers} {incr strip} {
        lappend strips [expr {$strip % 2 ? $second : $first}]
    }
    return $strips
}

proc piece_supply {kind} {
    return [expr {[string match nfet* [lindex $::kinds($kind) 0]] ? "avss" : "avdd"}]
}

proc piece_body {piece} {
    set body [lindex $piece 5]
    return [expr {$body eq "" ? [piece_supply [lindex $piece 0]] : $body}]
}

proc piece_half_width {kind fingers} {
    return [expr {$fingers * ([lindex $::kinds($kind) 2] + 0.29) / 2.0 + 0.655}]
}

# Pieces of one geometry share one generated cell. Distinct geometries get
# tags of their own, because Magic's short parameter hash can name two of
# them alike.
proc piece_tag {kind fingers} {
    global piece_tags
    set key $kind,$fingers
    if {![info exists piece_tags($key)]} { set piece_tags($key) [array size piece_tags] }
    return $piece_tags($key)
}

proc piece_drop {x y1 y2 top} {
    rect metal1 [expr {$x - 0.13}] [expr {$y1 - 0.06}] [expr {$x + 0.13}] $top
    rect via1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
}

proc draw_piece_rows {rows} {
    global piece_next_y piece_leftmost piece_tracks piece_serial
    set pitch_y 0.6
    set track   0.3

    set below {}
    set over {}
    foreach row $rows {
        foreach piece $row {
            lassign $piece kind fingers strips gate
            foreach net [concat $strips [piece_body $piece]] {
                if {$net ne "-" && $net ni $below} { lappend below $net }
            }
            if {$gate ne "dummy" && $gate ni $over} { lappend over $gate }
        }
    }

    foreach row $rows {
        # channel, ring and gate channel heights
        array unset level
        array unset reach
        set y $piece_next_y
        foreach net $below {
            set level(below,$net) [list $y [expr {$y + $track}]]
            set y [expr {$y + $pitch_y}]
        }
        set base [expr {$y + 0.86}]
        set ringtop $base
        foreach piece $row {
            set kind [lindex $piece 0]
            set above [expr {[piece_supply $kind] eq "avss" ? 0.87 : 0.92}]
            set ringtop [expr {max($ringtop, $base + [lindex $::kinds($kind) 1] + $above)}]
        }
        set y [expr {$ringtop + 0.4}]
        foreach net $over {
            set level(over,$net) [list $y [expr {$y + $track}]]
            set y [expr {$y + $pitch_y}]
        }
        set piece_next_y [expr {$y + 0.2}]

        # row width
        set width 0.0
        foreach piece $row {
            lassign $piece kind fingers strips gate gap
            set size [expr {2.0 * [piece_half_width $kind $fingers]}]
            if {$width == 0.0} {
                set width $size
            } elseif {$gap == 0} {
                set width [expr {$width + $size - 0.17}]
            } else {
                set width [expr {$width + $size + $gap}]
            }
        }
        set x [expr {-$width / 2.0}]
        set piece_leftmost [expr {min($piece_leftmost, $x)}]

        set index 0
        foreach piece $row {
            lassign $piece kind fingers strips gate gap
            lassign $::kinds($kind) device finger length
            set body [piece_body $piece]
            set pitch [expr {$length + 0.29}]
            set side [piece_half_width $kind $fingers]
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

            set above [expr {[piece_supply $kind] eq "avss" ? 0.87 : 0.92}]
            set bottom [expr {$base - 0.56}]
            set top [expr {$base + $finger + $above}]
            set name "piece[incr piece_serial]"
            generate $name $device w $finger l $length nf $fingers topc 1 botc 0 guard 1 \
                tag [piece_tag $kind $fingers]
            place $name $cx [expr {($bottom + $top) / 2.0}]
            set diffusion_top [expr {$base + $finger}]

            # strips down to their tracks
            set x0 [expr {$cx - $fingers * $pitch / 2.0}]
            for {set strip 0} {$strip <= $fingers} {incr strip} {
                set net [lindex $strips $strip]
                if {$net eq "-"} continue
                set sx [expr {$x0 + $strip * $pitch}]
                lassign $level(below,$net) y1 y2
                piece_drop $sx $y1 $y2 $diffusion_top
                set end [expr {$sx + 0.5}]
                if {![info exists reach(below,$net)] || $reach(below,$net) < $end} { set reach(below,$net) $end }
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
                lassign $level(below,$body) y1 y2
                piece_drop $rx $y1 $y2 $bottom
                set end [expr {$rx + 0.5}]
                if {![info exists reach(below,$body)] || $reach(below,$body) < $end} { set reach(below,$body) $end }
            }

            if {$gate eq "dummy"} {
                rect metal1 $bar_left $g1 $bar_right $g2
            } else {
                rect metal1 [expr {$cx - $bar}] $g1 [expr {$cx + $bar}] $g2
                lassign $level(over,$gate) y1 y2
                rect metal1 [expr {$cx - 0.13}] $g1 [expr {$cx + 0.13}] [expr {$y2 + 0.06}]
                rect via1 [expr {$cx - 0.13}] $y1 [expr {$cx + 0.13}] $y2
                set end [expr {$cx + 0.5}]
                if {![info exists reach(over,$gate)] || $reach(over,$gate) < $end} { set reach(over,$gate) $end }
            }
        }

        foreach key [array names reach] {
            set net [lindex [split $key ,] 1]
            lassign $level($key) y1 y2
            lappend piece_tracks [list $net $y1 $y2 $reach($key)]
        }
    }
}

# One metal1 spine a net left of the rows, which every track of the net
# reaches; fills spine() and reach() for draw_spines and tie_to_ring.
proc spine_tracks {first} {
    global piece_tracks piece_leftmost spine reach
    set nets $first
    foreach track $piece_tracks {
        set net [lindex $track 0]
        if {$net ni $nets} { lappend nets $net }
    }

    set x [expr {$piece_leftmost - 1.0}]
    foreach net $nets {
        set wide [expr {$net eq "avss" || $net eq "avdd" ? 1.0 : 0.5}]
        set spine($net) [list [expr {$x - $wide}] $x]
        set x [expr {$x - $wide - 0.5}]
    }

    foreach track $piece_tracks {
        lassign $track net y1 y2 right
        lassign $spine($net) x1 x2
        rect metal2 $x1 $y1 $right $y2
        rect via1 [expr {$x1 + 0.05}] $y1 [expr {$x2 - 0.05}] $y2
        touch $net $y1
        touch $net $y2
    }
    draw_spines
}
