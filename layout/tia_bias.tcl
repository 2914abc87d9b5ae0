# ============================================================================
# tia_bias.tcl  Bias reference, four sinks and power-down
# ============================================================================

source [file join [file dirname [info script]] common.tcl]
start tia_bias

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------
# The power-down inverter and the IBIAS and b columns stand on the left. The
# bottom devices form one row of equal pitch with a dummy at each end, and
# each cascode sits straight above the drain of its bottom device in a second
# row of the same pitch. The IT, IO and IA switches stand between the two
# rows, above the lower tie row. RB lies on its side above both rows. VSS runs
# along the bottom edge and every other port leaves at the top edge.

set pitch     18.0
set column_x  32.0
set bottom_y  2.4
set switch_y  7.0
set cascode_y 14.5
set drain_y   17.5
set tie_y     {0.0 5.2 21.5 37.0}
set unit_y    24.0
set unit_step 2.2
set unit_l    92.6
set res_left  22.0
set ibias_x   16.0
set b_x       18.5
set pd_x      1.25
set vdd_x     7.5
set right     150.0
set top       39.5

set bottom_row  {DB0 M2 M4 M6 M8 M14 DB1}
set cascode_row {DC0 M1 M3 M5 M7 M13 DC1}
set inner       {s0 st so sa sl}
set sinks       {M3 IT M5 IO M7 IA M13 IL}
set switches    {2 M11 3 M12 4 M15}

set pad_x     [expr {$unit_l / 2 + 0.28}]
set res_x     [expr {$res_left + $pad_x}]
set res_right [expr {$res_x + $pad_x}]

# ----------------------------------------------------------------------------
# No-fill shapes
# ----------------------------------------------------------------------------
# Metal fill is blocked by nofill. Active and poly fill are blocked by their
# own types, which the kit locks, and Magic then drops their paint without
# a word, so they are unlocked here. They are painted first, because a tie or
# wire painted later replaces them on its own plane, while an obs shape
# painted later would replace the tie.

set row_x1 [expr {$column_x - 9.0}]
set row_x2 [expr {$column_x + 6 * $pitch + 9.0}]
set no_fill [list \
    [list [expr {$row_x1 - 3.0}] 0.6 $row_x2 [expr {[lindex $tie_y 2] - 0.2}]] \
    [list [expr {$res_left - 1.0}] [expr {[lindex $tie_y 2] + 0.8}] \
        [expr {$res_right + 1.0}] [expr {[lindex $tie_y 3] - 0.2}]]]
foreach layer {obsactive obspoly} {
    tech unlock $layer
    foreach area $no_fill { rect $layer {*}$area }
}
nofill tia_bias $no_fill

# ----------------------------------------------------------------------------
# Bottom devices
# ----------------------------------------------------------------------------
# 2u/16u in strong inversion. The drain strip is on the left, the source on
# the right.

for {set i 0} {$i < 7} {incr i} {
    set name [lindex $bottom_row $i]
    set x [expr {$column_x + $i * $pitch}]
    mos $name sg13_lv_nmos $x $bottom_y 1 2 16
    set drain($i) [lindex [strips $name drains] 0]
}

foreach name {DB0 DB1} {
    drop $name all [expr {[lindex $tie_y 0] + 0.6}]
}
tie_gate DB0 left
tie_gate DB1 right
foreach name {M2 M4 M6 M8 M14} {
    drop $name sources [expr {[lindex $tie_y 0] + 0.6}]
}

# b on the joined gate bar, over to the b column
gates M2 M14
set b_gate_x [lindex $::shape(M2) 0]
set b_y1 [gate_via M2 $b_gate_x 3]
wire metal3 0.5 $b_x $b_y1 $b_gate_x $b_y1
vias 3 4 $b_x $b_y1

# ----------------------------------------------------------------------------
# Cascodes
# ----------------------------------------------------------------------------
# 2 x 10u/2u, the source strip over the bottom drain, which it reaches by a
# Metal2 link named after the node. The switched links are drawn with their
# switches.

for {set i 0} {$i < 7} {incr i} {
    mos [lindex $cascode_row $i] sg13_lv_nmos $drain($i) $cascode_y 2 10 2
}

foreach name {DC0 DC1} {
    drop $name all [expr {[lindex $tie_y 1] + 0.6}]
}
tie_gate DC0 left
tie_gate DC1 right

for {set i 1} {$i <= 5} {incr i} {
    set x $drain($i)
    if {![dict exists $switches $i]} {
        wire metal2 0.3 $x $bottom_y $x $cascode_y
    }
    box values [expr {$x - 0.15}]um [expr {$bottom_y + 2.0}]um [expr {$x + 0.15}]um [expr {$bottom_y + 2.3}]um
    label [lindex $inner [expr {$i - 1}]] c metal2
}

# IBIAS on the joined gate bar, over to the IBIAS column
gates M1 M13
set gate_y [gate_via M1 $drain(1) 3]
wire metal3 0.5 $ibias_x $gate_y $drain(1) $gate_y
wire metal3 0.6 $ibias_x $gate_y $ibias_x $top

# b from the reference cascode's drains to the b column
strap $drain_y M1 drains [expr {$b_x - 0.25}]
vias 3 4 $b_x $drain_y

# sinks to the top edge
foreach {name port} $sinks {
    strap $drain_y $name drains
    set x [lindex $::shape($name) 0]
    wire metal3 0.6 $x $drain_y $x $top
}

# ----------------------------------------------------------------------------
# RB on its side
# ----------------------------------------------------------------------------
# Four units in series with a dummy at each end. IBIAS enters at the left end
# of RB3 and b leaves at the left end of RB0. Each dummy is shorted by a
# Metal2 strip over its body and tied to the ring. A dummy left floating is
# kept by extraction as a net without a DC path, and the operating point
# then fails.

set units {RD0 RB3 RB2 RB1 RB0 RD1}
for {set k 0} {$k < 6} {incr k} {
    set unit($k) [expr {$unit_y + $k * $unit_step}]
    set cell [magic::gencell_makecell sg13g2::rppd w 1 l $unit_l bar 0 guard 0]
    box values 0 0 0 0
    getcell $cell 90 child 0 0 parent ${res_x}um $unit($k)um
    identify [lindex $units $k]
}

foreach {k ring} [list 0 [expr {[lindex $tie_y 2] + 0.3}] 5 [expr {[lindex $tie_y 3] + 0.3}]] {
    rect metal2 [expr {$res_left - 0.185}] [expr {$unit($k) - 0.43}] \
        [expr {$res_right + 0.185}] [expr {$unit($k) + 0.43}]
    wire metal1 0.4 $res_left $unit($k) $res_left $ring
}

foreach {k1 k2 x} [list 1 2 $res_right 2 3 $res_left 3 4 $res_right] {
    wire metal2 0.37 $x $unit($k1) $x $unit($k2)
}

# IBIAS at RB3 and b at RB0
vias 2 3 $res_left $unit(1)
wire metal3 0.5 $ibias_x $unit(1) $res_left $unit(1)
vias 2 3 $res_left $unit(4)
wire metal3 0.5 $b_x $unit(4) $res_left $unit(4)
vias 3 4 $b_x $unit(4)

wire metal4 0.6 $b_x $b_y1 $b_x $unit(4)
box values [expr {$b_x - 0.3}]um 10.0um [expr {$b_x + 0.3}]um 10.6um
label b c metal4

# ----------------------------------------------------------------------------
# Power-down
# ----------------------------------------------------------------------------
# M10 shares the bottom row's ties. M9 sits above it in its own n-well with a
# tie ring on VDD.

mos M10 sg13_lv_nmos 3.0 2.3 1 0.5 0.13
drop M10 sources [expr {[lindex $tie_y 0] + 0.6}]

# Metal2 pad on the narrow source strip for its minimum area (M2.d)
set x [lindex [strips M10 sources] 0]
rect metal2 [expr {$x - 0.15}] 2.0 [expr {$x + 0.15}] 2.6

# PD bar out to the PD column
lassign [bar M10] bar_y1 bar_y2
rect metal1 [expr {$pd_x - 0.25}] $bar_y1 [lindex [strips M10 all] end] $bar_y2
vias 1 2 $pd_x [expr {$bar_y2 + 0.15}]
set pd_y1 [expr {$bar_y2 - 0.1}]

# M9
set m9_x 6.0
set m9_y 11.0
mos M9 sg13_lv_pmos $m9_x $m9_y 1 1 0.13
set ring_x1 [expr {[edge M9 left] - 1.4}]
set ring_x2 [expr {[edge M9 right] + 1.4}]
set ring_y1 [expr {$m9_y - 0.5 - 1.4}]
set ring_y2 [expr {$m9_y + 0.5 + 1.9}]
well $ring_x1 $ring_y1 $ring_x2 $ring_y2

# source to the ring, drain to the PDB column over M10's drain
set x [lindex [strips M9 sources] 0]
rect metal1 $x [expr {$m9_y - 0.15}] [expr {$ring_x2 - 0.3}] [expr {$m9_y + 0.15}]
set pdb_x [lindex [strips M10 drains] 0]
set x [lindex [strips M9 drains] 0]
wire metal2 0.3 $pdb_x $m9_y $x $m9_y
wire metal2 0.3 $pdb_x 2.3 $pdb_x $top

# gate to the PD column in Metal3, over the PDB column
set y [gate_via M9 $m9_x 3]
wire metal3 0.5 $pd_x $y $m9_x $y
vias 2 3 $pd_x $y
wire metal2 0.3 $pd_x $pd_y1 $pd_x $top

# VDD from the top of the ring
vias 1 2 $vdd_x [expr {$ring_y2 - 0.3}]
wire metal2 0.5 $vdd_x [expr {$ring_y2 - 0.3}] $vdd_x $top

# ----------------------------------------------------------------------------
# Sink switches
# ----------------------------------------------------------------------------
# Each switch has its drain strip under the cascode's source. The link from
# the bottom drain jogs below the switch over to its source strip, because
# the two strips are too close for Metal2 wires side by side. The gate bar
# runs out to the right to a via stack on the PDB line in Metal3.

set jog_y [expr {$switch_y - 1.0}]
foreach {i name} $switches {
    set x $drain($i)
    mos $name sg13_lv_nmos [expr {$x + 0.255}] $switch_y 1 1 0.13
    set source_x [lindex [strips $name sources] 0]

    wire metal2 0.3 $x $bottom_y $x $jog_y
    wire metal2 0.3 $x $jog_y $source_x $jog_y
    wire metal2 0.3 $source_x $jog_y $source_x [expr {$switch_y - 0.3}]
    wire metal2 0.3 $x [expr {$switch_y + 0.3}] $x $cascode_y
    box values [expr {$x - 0.15}]um [expr {$switch_y + 1.5}]um [expr {$x + 0.15}]um [expr {$switch_y + 1.8}]um
    label [lindex $inner [expr {$i - 1}]]_c c metal2

    lassign [bar $name] bar_y1 bar_y2
    set gate_x [expr {$source_x + 0.75}]
    rect metal1 $x $bar_y1 $gate_x $bar_y2
    set pdb_y [gate_via $name $gate_x 3]
}

vias 2 3 $pdb_x $pdb_y
wire metal3 0.5 $pdb_x $pdb_y $gate_x $pdb_y

# ----------------------------------------------------------------------------
# Substrate ties
# ----------------------------------------------------------------------------
# The lower two rows run the full width, the upper two close a ring around RB
# with the column on the right edge.

set ring_left [expr {$res_left - 2.5}]
foreach y [lrange $tie_y 0 1] {
    tie 0 $y $right [expr {$y + 0.6}]
}
foreach y [lrange $tie_y 2 3] {
    tie $ring_left $y $right [expr {$y + 0.6}]
}
tie 0 0 0.6 [expr {[lindex $tie_y 1] + 0.6}]
tie $ring_left [lindex $tie_y 2] [expr {$ring_left + 0.6}] [expr {[lindex $tie_y 3] + 0.6}]
tie [expr {$right - 0.6}] 0 $right [expr {[lindex $tie_y 3] + 0.6}]
rect metal1 0 -1.4 $right 0.6

# ----------------------------------------------------------------------------
# No-fill holes over the devices
# ----------------------------------------------------------------------------
# Extraction flattens the cell, and an obsactive or obspoly shape over a
# device's own diffusion or poly then replaces it. Both are cleared over
# every matched device and resistor, where no fill could go in any case.
# Every generator call locks the no-fill types again.

foreach layer {obsactive obspoly} { tech unlock $layer }
foreach name [concat $bottom_row $cascode_row [dict values $switches] $units] {
    select cell $name
    set area [box values]
    foreach layer {obsactive obspoly} {
        box values {*}$area
        erase $layer
    }
}
select clear

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

proc top_pin {name layer index x width} {
    global top
    set h [expr {$width / 2.0}]
    pin $name $layer $index [expr {$x - $h}] [expr {$top - 1.0}] [expr {$x + $h}] $top
}

top_pin VDD metal2 1 $vdd_x 0.5
pin VSS metal1 2 0 -1.4 $right 0.0
top_pin IBIAS metal3 3 $ibias_x 0.6
top_pin PD metal2 4 $pd_x 0.3
top_pin PDB metal2 5 $pdb_x 0.3
set index 6
foreach {name port} $sinks {
    top_pin $port metal3 $index [lindex $::shape($name) 0] 0.6
    incr index
}

finish tia_bias
quit -noprompt
