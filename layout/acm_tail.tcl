# ============================================================================
# acm_tail.tcl  Active current mirror of the input-pair tail
# ============================================================================

source [file join [file dirname [info script]] common.tcl]
start acm_tail

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------
# As in acm_amp.tcl, a MOS device is placed by the centre of its channel,
# 0.095 um below the generator's origin, and strip k lies at
# (k - nf/2)(l + 0.38) from it with the drains on even strips.

proc mos {name generator x y nf w l} {
    set ::shape($name) [list $x $y $nf $w $l]
    device $name $generator $x [expr {$y + 0.095}] w $w l $l nf $nf \
        conn_gates 1 botc 0 viagate 0
}

proc strips {name which} {
    lassign $::shape($name) x y nf w l
    set first [expr {$which eq "sources" ? 1 : 0}]
    set list {}
    for {set k $first} {$k <= $nf} {incr k 2} {
        lappend list [expr {$x + ($k - $nf / 2.0) * ($l + 0.38)}]
    }
    return $list
}

proc bar {name} {
    lassign $::shape($name) x y nf w l
    list [expr {$y + $w / 2.0 + 0.14}] [expr {$y + $w / 2.0 + 0.30}]
}

proc vias {a b x y} {
    for {set n $a} {$n <= $b} {incr n} {
        rect metal$n [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    }
    for {set n $a} {$n < $b} {incr n} {
        rect via$n [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    }
}

# Metal3 strap of height h at y over the chosen strips of a device
proc strap {name which y h x1 x2} {
    foreach x [strips $name $which] {
        rect via2 [expr {$x - 0.1}] [expr {$y - $h / 2.0 + 0.2}] [expr {$x + 0.1}] [expr {$y + $h / 2.0 - 0.2}]
    }
    rect metal3 $x1 [expr {$y - $h / 2.0}] $x2 [expr {$y + $h / 2.0}]
}

proc ntie {x1 y1 x2 y2} {
    rect nsubdiff $x1 $y1 $x2 $y2
    rect nsc [expr {$x1 + 0.15}] [expr {$y1 + 0.15}] [expr {$x2 - 0.15}] [expr {$y2 - 0.15}]
    rect metal1 $x1 $y1 $x2 $y2
}

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------
# The resistor row stands on the left, acm_amp on the rail at the bottom
# right, and the pass transistor and the four capacitor units above it.
# VDD runs along the top edge, VSS along the bottom edge.

set unit_l    92.6
set pitch     2.2
set row_x     3.6
set pad_y     [expr {$unit_l / 2 + 0.28}]
set bottom_y  6.0
set row_y     [expr {$bottom_y + $pad_y}]
set top_y     [expr {$row_y + $pad_y}]
set ring_x2   [expr {$row_x + 10 * $pitch + 3.0}]
set ring_y2   [expr {$top_y + 1.0}]
set rail_y    [expr {$ring_y2 + 1.0}]
set height    [expr {$rail_y + 2.0}]
set x_col     30.2
set y_col     31.6
set amp_x     33.5
set amp_y     1.4
set pass_x    36.5
set pass_y    57.0
set cap_x     60.0
set cap_y     63.0
set cap_pitch 24.5
set width     109.5

# ----------------------------------------------------------------------------
# R1 and R2, interleaved
# ----------------------------------------------------------------------------
# Left to right: RD0 RA4 RB3 RA3 RB2 RA2 RB1 RA1 RB0 RA0 RD1. RA runs as a
# serpentine from VDD at RA4 to X at RA0, every RB joins VDD to Y, and each
# dummy is shorted by a Metal2 strip over its body.

set order {RD0 RA4 RB3 RA3 RB2 RA2 RB1 RA1 RB0 RA0 RD1}
for {set i 0} {$i < 11} {incr i} {
    set unit_x($i) [expr {$row_x + $i * $pitch}]
    device [lindex $order $i] rppd $unit_x($i) $row_y w 1 l $unit_l bar 0 guard 0
}

foreach i {0 10} {
    rect metal2 [expr {$unit_x($i) - 0.43}] [expr {$bottom_y - 0.185}] \
        [expr {$unit_x($i) + 0.43}] [expr {$top_y + 0.185}]
}

foreach i {0 1 2 4 6 8 10} {
    rect metal2 [expr {$unit_x($i) - 0.3}] $top_y [expr {$unit_x($i) + 0.3}] [expr {$rail_y + 1.0}]
}

# serpentine links in Metal3 over the pads between them
foreach {a b y} [list 3 5 $top_y 7 9 $top_y 1 3 $bottom_y 5 7 $bottom_y] {
    wire metal3 0.5 $unit_x($a) $y $unit_x($b) $y
    foreach i [list $a $b] {
        rect via2 [expr {$unit_x($i) - 0.1}] [expr {$y - 0.1}] [expr {$unit_x($i) + 0.1}] [expr {$y + 0.1}]
    }
}

# Y bus under the row
set y_bus 4.65
foreach i {2 4 6 8} {
    rect metal2 [expr {$unit_x($i) - 0.3}] [expr {$y_bus - 0.25}] [expr {$unit_x($i) + 0.3}] $bottom_y
}
wire metal2 0.5 $unit_x(2) $y_bus $unit_x(8) $y_bus
vias 2 3 $unit_x(8) $y_bus
wire metal3 0.5 $unit_x(8) $y_bus $y_col $y_bus

# X from RA0 round the Y bus to the column
set x_low 3.3
rect metal2 [expr {$unit_x(9) - 0.3}] [expr {$x_low - 0.3}] [expr {$unit_x(9) + 0.3}] $bottom_y
wire metal2 0.6 $unit_x(9) $x_low $x_col $x_low

# ----------------------------------------------------------------------------
# Substrate ring and rails
# ----------------------------------------------------------------------------

tie 0 2.0 $ring_x2 2.6
tie 0 $ring_y2 $ring_x2 [expr {$ring_y2 + 0.6}]
tie 0 2.0 0.6 [expr {$ring_y2 + 0.6}]
tie [expr {$ring_x2 - 0.6}] 2.0 $ring_x2 [expr {$ring_y2 + 0.6}]
rect metal1 0 0 $width 2.0
rect metal2 0 $rail_y $width $height

# ----------------------------------------------------------------------------
# Feedback OTA
# ----------------------------------------------------------------------------

box values 0 0 0 0
getcell acm_amp child 0 0 parent ${amp_x}um ${amp_y}um
identify x1

# Every cell below acm_amp is read now, because writeall would otherwise
# rewrite the ones not read yet at half their scale.
select top cell
expand

set inp_y [expr {$amp_y + 18.0}]
set inm_y [expr {$amp_y + 17.15}]
rect metal2 [expr {$x_col - 0.3}] 0 [expr {$x_col + 0.3}] [expr {$inp_y + 0.3}]
rect metal2 $x_col [expr {$inp_y - 0.3}] [expr {$amp_x + 0.6}] [expr {$inp_y + 0.3}]
rect metal3 $y_col [expr {$inm_y - 0.25}] [expr {$amp_x + 0.6}] [expr {$inm_y + 0.25}]

# acm_amp's VDD rail up the right edge to the top rail
set amp_top [expr {$amp_y + 47.9}]
rect metal1 [expr {$amp_x + 71.0}] [expr {$amp_top - 1.4}] $width $amp_top
rect metal2 [expr {$width - 2.0}] [expr {$amp_top - 1.4}] $width $height
rect via1 [expr {$width - 1.8}] [expr {$amp_top - 1.2}] [expr {$width - 0.2}] [expr {$amp_top - 0.2}]

# ----------------------------------------------------------------------------
# Pass transistor in its own n-well on Y
# ----------------------------------------------------------------------------

mos M1 sg13_lv_pmos $pass_x $pass_y 4 10 0.2

set well_x1 [expr {$pass_x - 1.31 - 0.8 - 0.6}]
set well_x2 [expr {$pass_x + 1.31 + 0.8 + 0.6}]
set well_y1 [expr {$pass_y - 5.0 - 0.8 - 0.6}]
set well_y2 [expr {$pass_y + 6.3 + 0.6}]
rect nwell [expr {$well_x1 - 0.4}] [expr {$well_y1 - 0.4}] [expr {$well_x2 + 0.4}] [expr {$well_y2 + 0.4}]
ntie $well_x1 $well_y1 $well_x2 [expr {$well_y1 + 0.6}]
ntie $well_x1 [expr {$well_y2 - 0.6}] $well_x2 $well_y2
ntie $well_x1 $well_y1 [expr {$well_x1 + 0.6}] $well_y2
ntie [expr {$well_x2 - 0.6}] $well_y1 $well_x2 $well_y2

# Y to the sources and the well
set ys [expr {$pass_y - 2.5}]
strap M1 sources $ys 1.0 $y_col [expr {[lindex [strips M1 sources] end] + 0.3}]
rect metal3 [expr {$y_col - 0.25}] $y_bus [expr {$y_col + 0.25}] [expr {$ys + 0.5}]
vias 1 3 [expr {$well_x1 + 0.3}] $ys

# D, a wide strap up to the top edge
set yd [expr {$pass_y + 2.5}]
set drain_x1 [expr {[lindex [strips M1 drains] 0] - 0.3}]
set drain_x2 [expr {[lindex [strips M1 drains] end] + 0.3}]
strap M1 drains $yd 1.6 $drain_x1 $drain_x2
rect metal3 [expr {$pass_x - 1.0}] [expr {$yd - 0.8}] [expr {$pass_x + 1.0}] $height

# G to the capacitor plates and the top edge
set gate_x [expr {$pass_x + 0.9}]
set gate_stack_x 42.0
lassign [bar M1] y1 y2
rect metal1 [expr {$gate_x - 0.25}] $y1 [expr {$gate_x + 0.25}] [expr {$y2 + 0.5}]
set gate_y [expr {$y2 + 0.25}]
vias 1 2 $gate_x $gate_y
wire metal2 0.5 $gate_x $gate_y $gate_stack_x $gate_y
stack 2 6 $gate_stack_x $gate_y 0.6
rect metal3 [expr {$gate_stack_x - 0.3}] $gate_y [expr {$gate_stack_x + 0.3}] $height

# ----------------------------------------------------------------------------
# Pass-gate capacitor, four units
# ----------------------------------------------------------------------------
# Bottom plates (Metal5) are joined and tied to the top rail, top plates
# (TopMetal1) are joined and reach the gate stack.

set plate 11.85
foreach {column row} {0 0 1 0 0 1 1 1} {
    set x [expr {$cap_x + $column * $cap_pitch}]
    set y [expr {$cap_y + $row * $cap_pitch}]
    device C1$column$row cap_cmim $x $y w 22.5 l 22.5
}
set cap_x2 [expr {$cap_x + $cap_pitch}]
set cap_y2 [expr {$cap_y + $cap_pitch}]

foreach y [list $cap_y $cap_y2] {
    rect metal5 [expr {$cap_x + $plate}] [expr {$y - 4.0}] [expr {$cap_x2 - $plate}] [expr {$y + 4.0}]
}
foreach x [list $cap_x $cap_x2] {
    rect metal5 [expr {$x - 4.0}] [expr {$cap_y + $plate}] [expr {$x + 4.0}] [expr {$cap_y2 - $plate}]
    rect metal5 [expr {$x - 4.0}] [expr {$cap_y2 + $plate}] [expr {$x + 4.0}] $height
    foreach dx {-3.0 0.0 3.0} {
        stack 2 5 [expr {$x + $dx}] [expr {$rail_y + 1.0}] 0.6
    }
}

wire metal6 2.0 $cap_x $cap_y $cap_x2 $cap_y
wire metal6 2.0 $cap_x $cap_y2 $cap_x2 $cap_y2
wire metal6 2.0 $cap_x $cap_y $cap_x $cap_y2
wire metal6 2.0 $gate_stack_x $gate_y $cap_x $gate_y

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

pin VDD metal2 1 0 $rail_y $width $height
pin VSS metal1 2 0 0 $width 2.0
pin X   metal2 3 [expr {$x_col - 0.3}] 0 [expr {$x_col + 0.3}] 1.0
pin D   metal3 4 [expr {$pass_x - 1.0}] [expr {$height - 1.0}] [expr {$pass_x + 1.0}] $height
pin DRV metal3 5 [expr {$amp_x + 39.7}] 0 [expr {$amp_x + 40.3}] 1.0
pin G   metal3 6 [expr {$gate_stack_x - 0.3}] [expr {$height - 1.0}] [expr {$gate_stack_x + 0.3}] $height
pin BN  metal2 7 [expr {$amp_x + 50.97}] 0 [expr {$amp_x + 51.57}] 1.0
pin PD  metal2 8 [expr {$amp_x + 52.33}] 0 [expr {$amp_x + 52.93}] 1.0

finish acm_tail
quit -noprompt
