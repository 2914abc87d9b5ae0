# ============================================================================
# measure.tcl  Measures and fits of the model bench
# ============================================================================
# Every proc raises an error on an input that it cannot read, so the bench
# never prints a figure from a missing or garbled simulation.

# ----------------------------------------------------------------------------
# Simulation output
# ----------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] .. scripts text.tcl]

# Rows of a wrdata file, each with exactly the given number of numbers
proc read_table {path columns} {
    set rows {}
    foreach line [split [read_text $path] \n] {
        set line [string trim $line]
        if {$line eq ""} { continue }
        set row [regexp -all -inline {\S+} $line]
        if {[llength $row] != $columns} {
            error "[file tail $path]: $columns columns expected: $line"
        }
        foreach value $row {
            if {![string is double -strict $value]} {
                error "[file tail $path]: not a number: $value"
            }
        }
        lappend rows $row
    }
    if {[llength $rows] < 2} { error "[file tail $path]: no data" }
    return $rows
}

proc column {rows index} {
    return [lmap row $rows { lindex $row $index }]
}

# Figures printed as "name = value"
proc parse_figures {text} {
    set figures {}
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_]\w*)\s+=\s+(\S+)\s*$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

proc figure {figures name} {
    if {![dict exists $figures $name]} { error "no figure $name" }
    set value [dict get $figures $name]
    if {![string is double -strict $value]} { error "$name is not a number: $value" }
    return $value
}

# ----------------------------------------------------------------------------
# Sweep helpers
# ----------------------------------------------------------------------------

# Value of ys at the sweep point nearest x, which must lie within a tenth of
# a step of x
proc value_at {xs ys x} {
    set best -1
    set distance Inf
    set index 0
    foreach point $xs {
        if {abs($point - $x) < $distance} {
            set distance [expr {abs($point - $x)}]
            set best $index
        }
        incr index
    }
    set step [expr {abs([lindex $xs 1] - [lindex $xs 0])}]
    if {$best < 0 || $distance > 0.1 * $step} { error "no sweep point at $x" }
    return [lindex $ys $best]
}

# ----------------------------------------------------------------------------
# Frequency response
# ----------------------------------------------------------------------------

proc magnitudes {rows} {
    return [lmap row $rows {
        lassign $row frequency real imaginary
        expr {hypot($real, $imaginary)}
    }]
}

# -3 dB frequency against the first point, interpolated in dB over log f
proc bandwidth {frequencies magnitudes} {
    set reference [expr {20 * log10([lindex $magnitudes 0])}]
    set target [expr {$reference - 3.0}]
    set previous_f ""
    foreach f $frequencies m $magnitudes {
        set level [expr {20 * log10($m)}]
        if {$previous_f ne "" && $level < $target} {
            set share [expr {($previous_level - $target) / ($previous_level - $level)}]
            return [expr {$previous_f * pow($f / $previous_f, $share)}]
        }
        set previous_f $f
        set previous_level $level
    }
    error "the response never falls 3 dB"
}

proc peaking_db {magnitudes} {
    set peak [tcl::mathfunc::max {*}$magnitudes]
    return [expr {20 * log10($peak / [lindex $magnitudes 0])}]
}

# Two poles fitted to the magnitude up to the -3 dB frequency f3. With
# x = (f/f3)^2, the response 1/(1 + s/(w0 q) + s^2/w0^2) gives
#   (m(0)/m)^2 - 1 = a x + b x^2,  b = (f3/f0)^4,  a = (1/q^2 - 2) sqrt(b)
# which is linear in a and b, so least squares solve it at once.
proc fit_poles {frequencies magnitudes f3} {
    set m0 [lindex $magnitudes 0]
    lassign {0 0 0 0 0 0} s2 s3 s4 sy s2y points
    foreach f $frequencies m $magnitudes {
        if {$f < $f3 / 10.0 || $f > $f3} { continue }
        set x [expr {($f / $f3) ** 2}]
        set y [expr {($m0 / $m) ** 2 - 1}]
        set s2  [expr {$s2 + $x * $x}]
        set s3  [expr {$s3 + $x ** 3}]
        set s4  [expr {$s4 + $x ** 4}]
        set sy  [expr {$sy + $x * $y}]
        set s2y [expr {$s2y + $x * $x * $y}]
        incr points
    }
    if {$points < 3} { error "too few points below the -3 dB frequency" }
    set determinant [expr {$s2 * $s4 - $s3 * $s3}]
    set a [expr {($sy * $s4 - $s3 * $s2y) / $determinant}]
    set b [expr {($s2 * $s2y - $s3 * $sy) / $determinant}]
    if {$b <= 0} { error "no second pole in the response" }
    set inverse_q2 [expr {$a / sqrt($b) + 2}]
    if {$inverse_q2 <= 0} { error "the response fits no pair of poles" }
    return [list [expr {$f3 / pow($b, 0.25)}] [expr {1 / sqrt($inverse_q2)}]]
}

# Low-frequency group delay: the least-squares slope of -phase against w,
# through the origin, up to fmax
proc group_delay {rows fmax} {
    lassign {0 0 0} sum_xy sum_xx points
    foreach row $rows {
        lassign $row f real imaginary
        if {$f > $fmax} { continue }
        if {$real <= 0} { error "the response is not in phase at $f Hz" }
        set w [expr {2 * acos(-1) * $f}]
        set phase [expr {atan2($imaginary, $real)}]
        set sum_xy [expr {$sum_xy - $phase * $w}]
        set sum_xx [expr {$sum_xx + $w * $w}]
        incr points
    }
    if {$points < 3} { error "too few points below $fmax Hz" }
    return [expr {$sum_xy / $sum_xx}]
}

# ----------------------------------------------------------------------------
# Noise
# ----------------------------------------------------------------------------

# Slope b of density^2 = a + b f^2 over fmin to fmax, by least squares, from
# rows of frequency and density
proc density_slope {rows fmin fmax} {
    lassign {0 0 0 0 0} n sx sy sxx sxy
    foreach row $rows {
        lassign $row f density
        if {$f < $fmin || $f > $fmax} { continue }
        set x [expr {double($f) * $f}]
        set y [expr {double($density) * $density}]
        incr n
        set sx  [expr {$sx + $x}]
        set sy  [expr {$sy + $y}]
        set sxx [expr {$sxx + $x * $x}]
        set sxy [expr {$sxy + $x * $y}]
    }
    if {$n < 3} { error "too few noise points from $fmin to $fmax Hz" }
    return [expr {($n * $sxy - $sx * $sy) / ($n * $sxx - $sx * $sx)}]
}

# ----------------------------------------------------------------------------
# DC transfer
# ----------------------------------------------------------------------------

# Levels where OUT stops rising and stops falling. The slope over the last
# and the first 4 uA of the sweep must be under a tenth of zt, or the sweep
# never reached the clip.
proc clip_levels {currents outs zt} {
    set first [lindex $currents 0]
    set last  [lindex $currents end]
    if {$last - $first < 8e-6} { error "sweep too short for the clip" }
    set top [expr {([lindex $outs end] - [value_at $currents $outs [expr {$last - 4e-6}]]) / 4e-6}]
    set bottom [expr {([value_at $currents $outs [expr {$first + 4e-6}]] - [lindex $outs 0]) / 4e-6}]
    if {$top > 0.1 * $zt} { error "OUT never stops rising" }
    if {$bottom > 0.1 * $zt} { error "OUT never stops falling" }
    return [list [tcl::mathfunc::min {*}$outs] [tcl::mathfunc::max {*}$outs]]
}

# ----------------------------------------------------------------------------
# Supply
# ----------------------------------------------------------------------------

# First rising crossing of a level by ys over a sweep, interpolated
proc first_rise {xs ys level} {
    set previous_x ""
    foreach x $xs y $ys {
        if {$previous_x ne "" && $previous_y < $level && $y >= $level} {
            return [expr {$previous_x + ($level - $previous_y) / ($y - $previous_y) * ($x - $previous_x)}]
        }
        set previous_x $x
        set previous_y $y
    }
    error "the sweep never rises through $level"
}

# Logistic rise of the supply current, idd / (1 + exp(-(v - vsupply) /
# wsupply)), through the half-current point and the current at vpoint. Where
# vpoint lies too close to the half point, the quarter point sets the width.
proc supply_rise {vdds currents idd vpoint} {
    set vsupply [first_rise $vdds $currents [expr {$idd / 2}]]
    set ratio [expr {[value_at $vdds $currents $vpoint] / $idd}]
    if {abs($vpoint - $vsupply) > 0.02 && $ratio > 0 && $ratio < 1} {
        set wsupply [expr {($vpoint - $vsupply) / log($ratio / (1 - $ratio))}]
    } else {
        set wsupply [expr {($vsupply - [first_rise $vdds $currents [expr {$idd / 4}]]) / log(3)}]
    }
    if {$wsupply <= 0} { error "the supply current does not rise with VDD" }
    return [list $vsupply $wsupply]
}

# ----------------------------------------------------------------------------
# Step response
# ----------------------------------------------------------------------------

# Delay from the input edge to OUT's first crossing of its half-way level,
# between the level before the edge and the average of the last tenth
proc step_delay {times outs edge} {
    set start [value_before $times $outs $edge]
    set count [llength $outs]
    set tail  [lrange $outs [expr {$count - $count / 10}] end]
    set final [expr {[::tcl::mathop::+ {*}$tail] / double([llength $tail])}]
    set middle [expr {($start + $final) / 2}]
    set sign [expr {$final > $start ? 1 : -1}]
    set previous_t ""
    foreach t $times v $outs {
        if {$t > $edge && $previous_t ne ""
                && $sign * ($previous_v - $middle) < 0 && $sign * ($v - $middle) >= 0} {
            set share [expr {($middle - $previous_v) / ($v - $previous_v)}]
            return [expr {$previous_t + $share * ($t - $previous_t) - $edge}]
        }
        set previous_t $t
        set previous_v $v
    }
    error "OUT never crosses its half-way level"
}

# Time from an edge until the last sample outside a band around the final
# value (the average of the last tenth). The output must move by more than
# ten bands after the edge and end inside the band.
proc settle_time {times values edge band} {
    set count [llength $values]
    set tail  [lrange $values [expr {$count - $count / 10}] end]
    set final [expr {[::tcl::mathop::+ {*}$tail] / double([llength $tail])}]
    set start [value_before $times $values $edge]
    if {abs($final - $start) < 10 * $band} { error "the output does not move after $edge s" }
    if {abs([lindex $values end] - $final) > $band} { error "the output never settles" }
    set last ""
    foreach t $times v $values {
        if {$t > $edge && abs($v - $final) > $band} { set last $t }
    }
    return [expr {$last - $edge}]
}

proc value_before {times values time} {
    set found ""
    foreach t $times v $values {
        if {$t > $time} { break }
        set found $v
    }
    if {$found eq ""} { error "no sample before $time" }
    return $found
}

# ----------------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------------

# Worst relative error over pairs of {transistors model}, in percent
proc worst_error_pct {pairs} {
    set worst ""
    foreach pair $pairs {
        lassign $pair reference value
        if {$reference == 0} { error "reference value of zero" }
        set error [expr {100.0 * abs(double($value) / $reference - 1)}]
        if {$worst eq "" || $error > $worst} { set worst $error }
    }
    if {$worst eq ""} { error "nothing to compare" }
    return $worst
}
