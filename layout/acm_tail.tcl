# ============================================================================
# acm_tail.tcl  Active current mirror of the input-pair tail
# ============================================================================

source [file join [file dirname [info script]] common.tcl]
source [file join [file dirname [info script]] mirror.tcl]
start acm_tail

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------
# The resistor row stands on the left, acm_amp on the rail at the bottom
# right, and the pass transistor and the four capacitor units above it.
# VDD runs along the top edge, VSS along the bottom edge, and D and G leave
# at the top. The row holds five RA and four RB units, alternating.

mirror {
    order    {RD0 RA4 RB3 RA3 RB2 RA2 RB1 RA1 RB0 RA0 RD1}
    unit_l   92.6
    ring_y1  2.0
    x_col    30.2
    y_col    31.6
    amp_x    33.5
    pass_x   36.5
    pass_y   57.0
    pass_nf  4
    cap_x    60.0
    cap_y    63.0
    width    109.5
    exits    top
}

finish acm_tail
quit -noprompt
