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

proc touch {key y} {
    global reach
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
