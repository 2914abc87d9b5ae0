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
