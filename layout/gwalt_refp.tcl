# ============================================================================
# gwalt_refp.tcl   pMOS threshold reference, matched unit arrays
# ============================================================================
# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/gwalt_refp.tcl

source layout/draw.tcl
load refp_draft

# ----------------------------------------------------------------------------
# Device kinds, as in circuits/gwalt_refp.spice
# ----------------------------------------------------------------------------
# device, finger width and length of each kind

array set kinds {
    unit      {nfet_01v8_lvt  1     3}
    short     {nfet_01v8_lvt  1     1}
    kick      {nfet_01v8_lvt  0.42  2}
    follower  {nfet_01v8_lvt  5     0.5}
    level     {nfet_01v8_lvt  1.3   0.5}
    weak_n    {nfet_01v8      0.42  15}
    lift      {nfet_01v8      0.42  1}
    sink      {nfet_01v8_lvt  6.5   1.5}
    cascode   {nfet_01v8_lvt  6     0.5}
    leg_cas   {nfet_01v8_lvt  8     1}
    wide      {pfet_01v8_lvt  24    0.7}
    sense     {pfet_01v8_lvt  2     0.35}
    mirror    {pfet_01v8_lvt  6     2.5}
    feed_cas  {pfet_01v8_lvt  6     1}
    res       {pfet_01v8_lvt  0.42  14}
    detect    {pfet_01v8_lvt  0.42  10}
    weak_p    {pfet_01v8      0.42  15}
    bias_p    {pfet_01v8      0.42  8}
    shunt     {pfet_01v8      0.42  1}
}

# ----------------------------------------------------------------------------
# nMOS unit array
# ----------------------------------------------------------------------------
# Pieces of 1/3 units on ng: k and d are strings of nine (K1 feed xmn1 and
# diode xmn2, whose drains meet at nt), j1 to j4 strings of four (the wide
# sides' own legs xmj), i1 to i4 four parallel units (the diode sides' sinks
# xmi), x a dummy.

array set unit_pieces [list \
    k  [list unit 9 {cg - - - - - - - - avss} ng 0] \
    d  [list unit 9 {nt - - - - - - - - avss} ng 0] \
    x  [list unit 4 {avss avss avss avss avss} dummy 0]]
foreach pair {1 2 3 4} {
    set unit_pieces(j$pair) [list unit 4 [list da$pair - - - avss] ng 0]
    set unit_pieces(i$pair) [list unit 4 [alternating avss cb$pair 4] ng 0]
}

# Rows from the bottom. Each row is mirror-symmetric in its piece widths,
# and the pieces of every group average to the array's centre. xmn1, xmn2
# and each xmj have an odd number of strings, so one string of each sits in
# the middle column and two more are placed to balance it. The other pieces
# come in pairs about the centre.
set unit_map {
    {i4 i3 i4 k  d  d  i3 i2 i1}
    {i4 i3 i2 d  j4 k  j1 i1 i4}
    {i3 j3 i2 k  j2 k  j2 j3 i1}
    {i1 i2 k  d  x  d  k  i2 i1}
    {i1 j4 j1 k  j1 d  i2 j4 i3}
    {i4 i1 j2 d  j3 d  i2 i3 i4}
    {i1 i2 i3 d  k  k  i4 i3 i4}
}

set unit_rows {}
foreach line $unit_map {
    set row [list {unit 1 {avss avss} dummy 0}]
    foreach group $line { lappend row $unit_pieces($group) }
    lappend row {unit 1 {avss avss} dummy 0}
    lappend unit_rows $row
}

# ----------------------------------------------------------------------------
# Other rows
# ----------------------------------------------------------------------------

# start-up detector, kick, cascode bias and the ng follower, nMOS
set start_row {
    {weak_n   4 {ny - - - avss}                     vrefp 0}
    {unit     8 {nx nm nx nm nx nm nx nm nx}        ng    1.0}
    {short    1 {nm avss}                           ny    1.0}
    {kick     1 {pg ng}                             nx    1.0}
    {lift     1 {nc avdd}                           nx    1.0}
    {weak_n   1 {nc avss}                           nc    1.0}
    {unit     1 {pc avss}                           ng    1.0}
    {short    1 {pg cg}                             nc    1.0}
    {follower 8 {ng avdd ng avdd ng avdd ng avdd ng} nd    1.0}
    {level    1 {nt nd}                             nd    1.0}
    {sink     3 {avss ng avss ng}                   ng    1.0}
    {sink     4 {avss avss avss avss avss}          nd    1.0}
}

# sensing sinks round their cascode, the diode sides' cascodes at the ends
set sink_row [list \
    [list leg_cas 4 [alternating cb1 nb1 4] nc 0] \
    [list leg_cas 4 [alternating cb2 nb2 4] nc 1.0] \
    {sink 1 {avss avss} dummy 1.0} \
    [list sink 12 [alternating avss cna 12] ng 0] \
    [list cascode 24 [alternating cna na 24] nc 1.0] \
    [list sink 12 [alternating avss cna 12] ng 1.0] \
    {sink 1 {avss avss} dummy 0} \
    [list leg_cas 4 [alternating cb3 nb3 4] nc 1.0] \
    [list leg_cas 4 [alternating cb4 vrefp 4] nc 1.0]]

# pairs, each wide side in halves beside its own diode copies, mirrored
# about the row's centre
set gates  {na nb1 nb2 nb3}
set diodes {nb1 nb2 nb3 vrefp}
set left {}
set right {}
foreach pair {1 2 3 4} gate $gates diode $diodes {
    set half [list wide 10 [alternating ns$pair da$pair 10] $gate 0]
    set copies [list wide 8 [alternating ns$pair $diode 8] $diode 0]
    lappend left $half $copies
    set right [linsert $right 0 $copies $half]
}
set pair_row [concat [list {wide 1 {avdd avdd} dummy 0}] $left $right [list {wide 1 {avdd avdd} dummy 0}]]

# sensing devices, identical units
set sense_row [list {sense 1 {avdd avdd} dummy 0}]
for {set copy 0} {$copy < 24} {incr copy} { lappend sense_row {sense 1 {na avdd} na 0} }
lappend sense_row {sense 1 {avdd avdd} dummy 0}

# K2 in halves on its own well at pr, K1 and the cascode bias source
# between them on avdd
set k2 [list mirror 16 [alternating pr cp 16] pg]
set mirror_row [list \
    {mirror 1 {pr pr} dummy 0 pr} [concat $k2 0 pr] \
    {mirror 1 {avdd avdd} dummy 2.5} {mirror 2 {avdd pg avdd} pg 0} {mirror 1 {nc avdd} pg 0} \
    {mirror 2 {avdd pg avdd} pg 0} {mirror 1 {avdd avdd} dummy 0} \
    [concat $k2 2.5 pr] {mirror 1 {pr pr} dummy 0 pr}]

# start-up pull-ups, detector, bias, resistor, cascode and shunts, pMOS
set top_row {
    {weak_p   4 {avdd - - - nx} avss  0}
    {detect   1 {ny avdd}       vrefp 2.0}
    {bias_p   1 {pc avdd}       pc    2.0}
    {res      1 {pr avdd}       vrefp 2.0}
    {feed_cas 1 {nd cp}         pc    2.0}
    {shunt    2 {avdd ns1 avdd} da1   2.0}
    {shunt    2 {avdd ns2 avdd} da2   0}
    {shunt    2 {avdd ns3 avdd} da3   0}
    {shunt    2 {avdd ns4 avdd} da4   0}
}

# ----------------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------------

draw_piece_rows [list $start_row]
draw_piece_rows $unit_rows
draw_piece_rows [list $sink_row]
draw_piece_rows [list $pair_row]
draw_piece_rows [list $sense_row]
draw_piece_rows [list $mirror_row]
draw_piece_rows [list $top_row]

spine_tracks {avss avdd}

# ----------------------------------------------------------------------------
# Guard ring
# ----------------------------------------------------------------------------

lassign [guard_ring 1.5] gx1 gy1 gx2 gy2
tie_to_ring avss $gy1

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

set index 0
foreach net {avdd avss vrefp} {
    lassign $spine($net) x1 x2
    lassign $reach($net) low high
    label_port $net metal1 $x1 $low $x2 [expr {$low + 0.5}] [incr index]
}

# inner nodes for the benches' nodesets
foreach net {pg ng nd nc pc na nb1 nb2 nb3 nx ny} {
    lassign $spine($net) x1 x2
    lassign $reach($net) low high
    box values [grid $x1]um [grid $low]um [grid $x2]um [grid [expr {$low + 0.5}]]um
    label $net c metal1
}

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

finish gwalt_refp
quit -noprompt
