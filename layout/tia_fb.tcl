# ============================================================================
# tia_fb.tcl  Feedback resistor row and Cf
# ============================================================================

source [file join [file dirname [info script]] common.tcl]
start tia_fb

# ----------------------------------------------------------------------------
# Rf row
# ----------------------------------------------------------------------------
# Sixteen units in series as a serpentine, one dummy at each end of the row.
# FB is the free end of the leftmost unit and OUT that of the rightmost.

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
ring tie $ring_x1 [expr {-$ring_y - 0.6}] $ring_x2 [expr {$ring_y + 0.6}]

foreach i {0 17} {
    set x [expr {$i * $pitch}]
    wire metal1 0.4 $x $half $x $ring_y
    wire metal1 0.4 $x -$half $x -$ring_y
}

# ----------------------------------------------------------------------------
# Cf beside the row, bottom plate on OUT
# ----------------------------------------------------------------------------
# The row's end links run 1.35 um above the end pads, clear of the dummies'
# pads, which they cross in Metal2.

set cap_x  71.0
set cap_y  14.0
set link_y [expr {$half + 1.35}]
set fb_x   $pitch
set out_x  [expr {16 * $pitch}]
device C1 cap_cmim $cap_x $cap_y w 21.5 l 21.5

# FB, out at the left edge and over the row to the top plate
wire metal2 0.6 $fb_x $half $fb_x $link_y
wire metal2 0.6 [expr {$ring_x1 + 0.3}] $link_y $fb_x $link_y
wire metal2 0.6 $fb_x $half $fb_x 20.5
stack 2 6 $fb_x 20.5 0.6
wire metal6 2.0 $fb_x 20.5 $cap_x 20.5

# OUT, out to the right onto the bottom plate
set stack_x [expr {$ring_x2 + 0.9}]
wire metal2 0.6 $out_x $half $out_x $link_y
wire metal2 0.6 $out_x $link_y $stack_x $link_y
stack 2 5 $stack_x $link_y 0.6
wire metal5 1.0 $stack_x $link_y [expr {$cap_x - 10.0}] $link_y

# ----------------------------------------------------------------------------
# No-fill
# ----------------------------------------------------------------------------
# TopMetal2 fill is kept off the row, Cf and the FB wiring, which extraction
# never sees with fill beside them.

nofill tia_fb [list \
    [list $ring_x1 [expr {-$ring_y - 0.6}] $ring_x2 [expr {$ring_y + 0.6}]] \
    [list $ring_x2 [expr {$cap_y - 11.35}] [expr {$cap_x + 11.35}] [expr {$ring_y + 0.6}]]]

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

pin FB  metal2 1 $ring_x1 [expr {$link_y - 0.3}] [expr {$ring_x1 + 0.6}] [expr {$link_y + 0.3}]
pin OUT metal5 2 [expr {$cap_x + 10.35}] [expr {$cap_y - 1.0}] [expr {$cap_x + 11.35}] [expr {$cap_y + 1.0}]
pin VSS metal1 3 $ring_x1 [expr {-$ring_y - 0.6}] [expr {$ring_x1 + 0.6}] [expr {-$ring_y}]

finish tia_fb
quit -noprompt
