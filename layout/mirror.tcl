# ============================================================================
# mirror.tcl  Active current mirror drawn from its parameters
# ============================================================================

proc mirror {parameters} {
    # top rail just above the ring unless given
    set rail_y {}
    dict with parameters {}

    set pitch     2.2
    set row_x     3.6
    set amp_y     1.4
    set cap_pitch 24.5
    set plate     11.85
    set last      [expr {[llength $order] - 1}]
    set pad_y     [expr {$unit_l / 2 + 0.28}]
    set x_low     [expr {$ring_y1 + 1.3}]
    set y_bus     [expr {$ring_y1 + 2.65}]
    set bottom_y  [expr {$ring_y1 + 4.0}]
    set row_y     [expr {$bottom_y + $pad_y}]
    set top_y     [expr {$row_y + $pad_y}]
    set ring_x2   [expr {$row_x + $last * $pitch + 3.0}]
    set ring_y2   [expr {$top_y + 1.0}]
    if {$rail_y eq {}} {
        set rail_y [expr {$ring_y2 + 1.0}]
    }
    set height    [expr {$rail_y + 2.0}]

    # ------------------------------------------------------------------------
    # No-fill over the resistor row and the capacitor units
    # ------------------------------------------------------------------------
    # Chip-level fill would otherwise land beside the matched units unseen by
    # extraction. Metal fill is blocked by nofill. Active and poly fill are
    # blocked by their own types, painted before anything else because a
    # later shape replaces them, and kept to the gaps between the units inside
    # the ring, because the extraction reads the flattened GDS and they would
    # replace the rppd bodies and the ring's diffusion there. The kit locks
    # these types, so they are unlocked first.

    set cap_x2 [expr {$cap_x + $cap_pitch}]
    set cap_y2 [expr {$cap_y + $cap_pitch}]
    set reach  [expr {$plate + 0.5}]
    set cap_area [list [expr {$cap_x - $reach}] [expr {$cap_y - $reach}] \
        [expr {$cap_x2 + $reach}] [expr {$cap_y2 + $reach}]]
    foreach layer {obsactive obspoly} {
        tech unlock $layer
        rect $layer {*}$cap_area
    }
    set gap_y1 [expr {$ring_y1 + 0.9}]
    set gap_y2 [expr {$ring_y2 - 0.3}]
    for {set i -1} {$i <= $last} {incr i} {
        set gap_x1 [expr {$i < 0 ? 0.9 : $row_x + $i * $pitch + 0.8}]
        set gap_x2 [expr {$i == $last ? $ring_x2 - 0.9 : $row_x + ($i + 1) * $pitch - 0.8}]
        foreach layer {obsactive obspoly} {
            rect $layer $gap_x1 $gap_y1 $gap_x2 $gap_y2
        }
    }
    nofill [cellname list self] [list $cap_area \
        [list 0 $ring_y1 $ring_x2 [expr {$ring_y2 + 0.6}]]]

    # ------------------------------------------------------------------------
    # R1 and R2, interleaved
    # ------------------------------------------------------------------------
    # RA runs as a serpentine from VDD at its highest unit to X at RA0, every
    # RB joins VDD to Y, and each dummy is shorted by a Metal2 strip over its
    # body.

    set chain {}
    set branches {}
    for {set i 0} {$i <= $last} {incr i} {
        set name [lindex $order $i]
        set unit_x($i) [expr {$row_x + $i * $pitch}]
        device $name rppd $unit_x($i) $row_y w 1 l $unit_l bar 0 guard 0
        switch -glob $name {
            RA* { lappend chain [list [string range $name 2 end] $i] }
            RB* { lappend branches $i }
        }
    }
    set chain [lmap unit [lsort -integer -decreasing -index 0 $chain] {lindex $unit 1}]

    # Two more rows of Via1 inside every head, clear of the generator's row,
    # so that each end has 2 x 2 cuts of its own. Every unit gets them to
    # keep RA and RB alike.
    set head [expr {$unit_l / 2.0}]
    for {set i 0} {$i <= $last} {incr i} {
        foreach side {-1 1} {
            set inner [expr {$row_y + $side * ($head - 0.89)}]
            set outer [expr {$row_y + $side * ($head + 0.385)}]
            set cut1  [expr {$row_y + $side * ($head - 0.79)}]
            set cut2  [expr {$row_y + $side * ($head - 0.17)}]
            foreach layer {metal1 metal2} {
                rect $layer [expr {$unit_x($i) - 0.43}] [expr {min($inner, $outer)}] \
                    [expr {$unit_x($i) + 0.43}] [expr {max($inner, $outer)}]
            }
            rect via1 [expr {$unit_x($i) - 0.38}] [expr {min($cut1, $cut2)}] \
                [expr {$unit_x($i) + 0.38}] [expr {max($cut1, $cut2)}]
        }
    }

    foreach i [list 0 $last] {
        rect metal2 [expr {$unit_x($i) - 0.43}] [expr {$bottom_y - 0.185}] \
            [expr {$unit_x($i) + 0.43}] [expr {$top_y + 0.185}]
    }

    foreach i [concat 0 $last [lindex $chain 0] $branches] {
        rect metal2 [expr {$unit_x($i) - 0.5}] $top_y [expr {$unit_x($i) + 0.5}] [expr {$rail_y + 1.0}]
    }

    # serpentine links in Metal3 over the pads between them
    for {set k 1} {$k < [llength $chain]} {incr k} {
        set a [lindex $chain [expr {$k - 1}]]
        set b [lindex $chain $k]
        set y [expr {$k % 2 ? $bottom_y : $top_y}]
        wire metal3 1.0 $unit_x($a) $y $unit_x($b) $y
        foreach i [list $a $b] {
            cuts 2 3 $unit_x($i) $y
        }
    }

    # Y bus under the row, left at the Y column or at its nearer end
    # The output current leaves through a via array into a wide Metal3 path,
    # and INM is sensed from the middle of the bus on a wire of its own, so
    # that no wiring that carries the output current lies inside R2.
    foreach i $branches {
        rect metal2 [expr {$unit_x($i) - 0.5}] [expr {$y_bus - 0.5}] [expr {$unit_x($i) + 0.5}] $bottom_y
    }
    set bus_x1 $unit_x([lindex $branches 0])
    set bus_x2 $unit_x([lindex $branches end])
    set bus_via [expr {min(max($y_col, $bus_x1), $bus_x2)}]
    set bus_mid [expr {($bus_x1 + $bus_x2) / 2.0}]
    wire metal2 1.0 $bus_x1 $y_bus $bus_x2 $y_bus
    cuts 2 3 $bus_via $y_bus
    wire metal3 1.2 $bus_via $y_bus $y_col $y_bus

    # X from RA0 under the Y bus to the X column
    set x_end [lindex $chain end]
    rect metal2 [expr {$unit_x($x_end) - 0.5}] [expr {$x_low - 0.5}] [expr {$unit_x($x_end) + 0.5}] $bottom_y
    wire metal2 1.0 $unit_x($x_end) $x_low $x_col $x_low

    # ------------------------------------------------------------------------
    # Substrate ring and rails
    # ------------------------------------------------------------------------
    # The ring reaches the bottom rail through a Metal1 strip along the left
    # edge.

    ring tie 0 $ring_y1 $ring_x2 [expr {$ring_y2 + 0.6}]
    rect metal1 0 0 0.6 $ring_y1
    rect metal1 0 0 $width 2.0
    rect metal2 0 $rail_y $width $height

    # ------------------------------------------------------------------------
    # Feedback OTA
    # ------------------------------------------------------------------------

    instance x1 acm_amp $amp_x $amp_y

    set inp_y [expr {$amp_y + 18.0}]
    set inm_y [expr {$amp_y + 17.15}]
    set inp_x [expr {$amp_x - 1.35}]
    set inm_x [expr {$amp_x - 0.55}]

    # X column, 1 um wide above the pin
    rect metal2 [expr {$x_col - 0.3}] 0 [expr {$x_col + 0.3}] 1.0
    if {$x_low > $inp_y} {

        # The X current passes INP's height, so INP is sensed at RA0 on
        # Metal4 instead of on the column.
        rect metal2 [expr {$x_col - 0.5}] 1.0 [expr {$x_col + 0.5}] [expr {$x_low + 0.5}]
        cuts 2 4 $unit_x($x_end) $bottom_y 0.3 0.62
        wire metal4 0.5 $unit_x($x_end) $bottom_y $unit_x($x_end) $x_low
        wire metal4 0.5 $unit_x($x_end) $x_low $inp_x $x_low
        wire metal4 0.5 $inp_x $x_low $inp_x $inp_y
        cuts 2 4 $inp_x $inp_y 0.3 0.62
        rect metal2 $inp_x [expr {$inp_y - 0.3}] [expr {$amp_x + 0.6}] [expr {$inp_y + 0.3}]
    } else {

        # The column above x_low carries no current and serves as INP's tap
        rect metal2 [expr {$x_col - 0.5}] 1.0 [expr {$x_col + 0.5}] [expr {$x_low + 0.5}]
        rect metal2 [expr {$x_col - 0.3}] $x_low [expr {$x_col + 0.3}] [expr {$inp_y + 0.3}]
        rect metal2 $x_col [expr {$inp_y - 0.3}] [expr {$amp_x + 0.6}] [expr {$inp_y + 0.3}]
    }

    # INM sensed from the middle of the Y bus
    cuts 2 4 $bus_mid $y_bus
    wire metal4 0.5 $bus_mid $y_bus $inm_x $y_bus
    wire metal4 0.5 $inm_x $y_bus $inm_x $inm_y
    cuts 3 4 $inm_x $inm_y 0.3 0.62
    rect metal3 $inm_x [expr {$inm_y - 0.25}] [expr {$amp_x + 0.6}] [expr {$inm_y + 0.25}]

    # acm_amp's VDD rail up the right edge to the top rail
    set amp_top [expr {$amp_y + 47.9}]
    rect metal1 [expr {$amp_x + 71.0}] [expr {$amp_top - 1.4}] $width $amp_top
    rect metal2 [expr {$width - 2.0}] [expr {$amp_top - 1.4}] $width $height
    rect via1 [expr {$width - 1.8}] [expr {$amp_top - 1.2}] [expr {$width - 0.2}] [expr {$amp_top - 0.2}]

    # ------------------------------------------------------------------------
    # Pass transistor in its own n-well on Y
    # ------------------------------------------------------------------------

    mos M1 sg13_lv_pmos $pass_x $pass_y $pass_nf 10 0.2

    set well_x1 [expr {[edge M1 left] - 0.8 - 0.6}]
    set well_x2 [expr {[edge M1 right] + 0.8 + 0.6}]
    set well_y1 [expr {$pass_y - 5.0 - 0.8 - 0.6}]
    set well_y2 [expr {$pass_y + 6.3 + 0.6}]
    well $well_x1 $well_y1 $well_x2 $well_y2

    # Y to the sources, the well and the Y column
    # A 2 um strap gives every source strip a column of four Via2 cuts.
    set ys [expr {$pass_y - 2.5}]
    strap $ys M1 sources [expr {$y_col - 0.6}] [expr {$y_col + 0.6}] 2.0
    wire metal3 1.2 $y_col $y_bus $y_col $ys
    set tie_x [expr {$y_col < $pass_x ? $well_x1 + 0.3 : $well_x2 - 0.3}]
    vias 1 3 $tie_x $ys

    set yd [expr {$pass_y + 2.5}]
    if {$exits eq "top"} {

        # D, a wide strap up to the top edge
        strap $yd M1 drains {} {} 1.6
        rect metal3 [expr {$pass_x - 1.0}] [expr {$yd - 0.8}] [expr {$pass_x + 1.0}] $height
        set drain_pin [list [expr {$pass_x - 1.0}] [expr {$height - 1.0}] [expr {$pass_x + 1.0}] $height]

        # G beside D, to the capacitor plates and the top edge
        set gate_x [expr {$pass_x + 0.9}]
        set stack_x [expr {$pass_x + 5.5}]
        set gate_y [gate_via M1 $gate_x 2]
        wire metal2 0.5 $gate_x $gate_y $stack_x $gate_y
        stack 2 6 $stack_x $gate_y 0.6
        rect metal3 [expr {$stack_x - 0.3}] $gate_y [expr {$stack_x + 0.3}] $height
        wire metal6 2.0 $stack_x $gate_y $cap_x $gate_y
        set gate_pin [list [expr {$stack_x - 0.3}] [expr {$height - 1.0}] [expr {$stack_x + 0.3}] $height]

    } elseif {$exits eq "left"} {

        # D, a wide strap out to the left edge
        strap $yd M1 drains 0 {} 2.0
        set drain_pin [list 0 [expr {$yd - 1.0}] 1.0 [expr {$yd + 1.0}]]

        # G above the well, to the capacitor plates and the left edge
        set y2 [lindex [bar M1] 1]
        gate_via M1 $pass_x 2
        set gate_y [expr {$well_y2 + 4.0}]
        rect metal2 [expr {$pass_x - 0.25}] $y2 [expr {$pass_x + 0.25}] $gate_y
        stack 2 6 $pass_x $gate_y 0.6
        rect metal3 0 [expr {$gate_y - 0.3}] $pass_x [expr {$gate_y + 0.3}]
        wire metal6 2.0 $pass_x $gate_y $cap_x $gate_y
        wire metal6 2.0 $cap_x $gate_y $cap_x $cap_y
        set gate_pin [list 0 [expr {$gate_y - 0.3}] 1.0 [expr {$gate_y + 0.3}]]

    } else {
        error "mirror: exits must be top or left, not $exits"
    }

    # ------------------------------------------------------------------------
    # Pass-gate capacitor, four units
    # ------------------------------------------------------------------------
    # Bottom plates (Metal5) are joined and tied to the top rail, top plates
    # (TopMetal1) are joined and reach the gate stack.

    foreach {column row} {0 0 1 0 0 1 1 1} {
        set x [expr {$cap_x + $column * $cap_pitch}]
        set y [expr {$cap_y + $row * $cap_pitch}]
        device C1$column$row cap_cmim $x $y w 22.5 l 22.5
    }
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

    # ------------------------------------------------------------------------
    # Ports
    # ------------------------------------------------------------------------

    pin VDD metal2 1 0 $rail_y $width $height
    pin VSS metal1 2 0 0 $width 2.0
    pin X   metal2 3 [expr {$x_col - 0.3}] 0 [expr {$x_col + 0.3}] 1.0
    pin D   metal3 4 {*}$drain_pin
    pin DRV metal3 5 [expr {$amp_x + 39.7}] 0 [expr {$amp_x + 40.3}] 1.0
    pin G   metal3 6 {*}$gate_pin
    pin BN  metal2 7 [expr {$amp_x + 50.97}] 0 [expr {$amp_x + 51.57}] 1.0
    pin PD  metal2 8 [expr {$amp_x + 52.33}] 0 [expr {$amp_x + 52.93}] 1.0
}
