# ============================================================================
# acm_out.tcl  Active current mirror of the second stage
# ============================================================================

source [file join [file dirname [info script]] common.tcl]
source [file join [file dirname [info script]] mirror.tcl]
start acm_out

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------
# acm_amp sits on the bottom rail with the pass transistor and the X and Y
# columns to its left. The resistor row and the four capacitor units stand
# above it. VDD runs along the top edge, VSS along the bottom edge, and D and
# G leave at the left edge. The row holds 15 RA and 10 RB units in a pattern
# that is symmetric about the middle unit. The top rail clears the
# capacitors rather than the ring.

mirror {
    order    {RD0 RA0 RB9 RA1 RA2 RB8 RA3 RB7 RA4 RA5 RB6 RA6 RB5 RA7
              RB4 RA8 RB3 RA9 RA10 RB2 RA11 RB1 RA12 RA13 RB0 RA14 RD1}
    unit_l   30.68
    ring_y1  50.3
    rail_y   100.5
    x_col    12.1
    y_col    13.5
    amp_x    14.5
    pass_x   6.0
    pass_y   30.0
    pass_nf  12
    cap_x    77.0
    cap_y    63.0
    width    116.5
    exits    left
}

finish acm_out
quit -noprompt
