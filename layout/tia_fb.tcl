# ============================================================================
# tia_fb.tcl  Feedback resistor row and Cf
# ============================================================================

source [file join [file dirname [info script]] common.tcl]
start tia_fb

# ----------------------------------------------------------------------------
# Rf row
# ----------------------------------------------------------------------------
# Sixteen units in series as a serpentine, one dummy at each end of the row.

set pitch 3.2
set half  [expr {47.95 / 2 + 0.28}]
set pad   0.37

for {set i 0} {$i < 18} {incr i} {
    set x [expr {$i * $pitch}]
    if {$i == 0 || $i == 17} {
        device RD$i rppd $x 0 w 2 l 47.95 bar 0 guard 0
    } else {
        device RF$i rppd $x 0 w 2 l 47.95 bar 0 guard 0
    }
}

for {set i 1} {$i < 16} {incr i} {
    set y [expr {$i % 2 ? -$half : $half}]
    wire metal2 $pad [expr {$i * $pitch}] $y [expr {($i + 1) * $pitch}] $y
}

# ----------------------------------------------------------------------------
# Substrate ring
# ----------------------------------------------------------------------------

set ring_x1 -3.0
set ring_x2 [expr {17 * $pitch + 3.0}]
set ring_y  [expr {$half + 2.5}]
tie $ring_x1 [expr {-$ring_y - 0.6}] $ring_x2 [expr {-$ring_y}]
tie $ring_x1 $ring_y $ring_x2 [expr {$ring_y + 0.6}]
tie $ring_x1 [expr {-$ring_y - 0.6}] [expr {$ring_x1 + 0.6}] [expr {$ring_y + 0.6}]
tie [expr {$ring_x2 - 0.6}] [expr {-$ring_y - 0.6}] $ring_x2 [expr {$ring_y + 0.6}]

foreach i {0 17} {
    set x [expr {$i * $pitch}]
    wire metal1 0.4 $x $half $x $ring_y
    wire metal1 0.4 $x -$half $x -$ring_y
}

# ----------------------------------------------------------------------------
# Cf, bottom plate on OUT
# ----------------------------------------------------------------------------

set cap_x [expr {8.5 * $pitch}]
set cap_y [expr {$ring_y + 2.5 + 11.35}]
device C1 cap_cmim $cap_x $cap_y w 21.5 l 21.5

set out_x $pitch
set fb_x  [expr {16 * $pitch}]
set via_y [expr {$ring_y + 2.0}]

wire metal2 0.6 $out_x $half $out_x $via_y
stack 2 5 $out_x $via_y 0.6
wire metal5 1.0 $out_x $via_y [expr {$cap_x - 10}] $via_y
wire metal5 1.0 [expr {$cap_x - 10}] $via_y [expr {$cap_x - 10}] [expr {$cap_y - 5}]

wire metal2 0.6 $fb_x $half $fb_x $via_y
stack 2 6 $fb_x $via_y 0.6
wire metal6 2.0 $fb_x $via_y $fb_x $cap_y
wire metal6 2.0 $fb_x $cap_y $cap_x $cap_y

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

pin FB  metal2 1 [expr {$fb_x - 0.3}] [expr {$via_y - 1.2}] [expr {$fb_x + 0.3}] [expr {$via_y - 0.6}]
pin OUT metal2 2 [expr {$out_x - 0.3}] [expr {$via_y - 1.2}] [expr {$out_x + 0.3}] [expr {$via_y - 0.6}]
pin VSS metal1 3 $ring_x1 [expr {-$ring_y - 0.6}] [expr {$ring_x1 + 0.6}] [expr {-$ring_y}]

finish tia_fb
quit -noprompt
