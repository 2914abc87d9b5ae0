#!/usr/bin/env tclsh
# ============================================================================
# operating_test.tcl  Known-answer tests of the operating measurements
# ============================================================================

set root    [file normalize [file join [file dirname [info script]] ..]]
set cases   [file join $root tests cases operating]
set scratch [file join $root build tests operating]

source [file join $root records operating.tcl]
source [file join $root tests report_cases.tcl]

# ----------------------------------------------------------------------------
# Synthetic inputs
# ----------------------------------------------------------------------------
# Written in ngspice's wrdata layout, the scale before every vector, and read
# back through the record's own readers. Sweeps run at 50 points a decade.

set defaults {
    response  { zt 100k f0 2meg q 0.70710678 from 1k to 1g }
    rejection { gain 1m zero 0 pole 0 centre 0 q 1 from 1k to 100meg }
    impedance { resistance 15 zero 300k from 1k to 100meg }
    loop      { gain 1000 pole1 1130.44 pole2 795.854k from 10 to 1g }
    chord     { zt 100k v0 0.3 vin 0.3 slope_in 0 bump_at 0 bump 0 }
    linear    { zt 100k v0 0.3 curve 0 vmax 0.9 stop 10u step 10n vdd 1.2
                temperature 27 ran_at 27 }
    drift     { tc 0 tc2 0 ran_cold -40 }
    span      { biases {0.6u 0.8u 1u 1.2u 1.4u} corners 2 bandwidth 0 margin 0 }
}

proc write_rows {path rows} {
    set lines [lmap row $rows {
        set words {}
        set scale [lindex $row 0]
        foreach value [lrange $row 1 end] {
            lappend words [format %.10e $scale] [format %.10e $value]
        }
        join $words "  "
    }]
    write_text $path "[join $lines \n]\n"
}

proc frequencies {from to} {
    set count [expr {round(50 * log10($to / $from))}]
    set result {}
    for {set index 0} {$index <= $count} {incr index} {
        lappend result [expr {$from * pow(10, $index / 50.0)}]
    }
    return $result
}

# Complex response of a command prefix that gives {re im} at f, one line of
# f, re and im a point as wrdata writes a complex vector
proc complex_wave {path from to command} {
    set lines {}
    foreach frequency [frequencies $from $to] {
        lappend lines [join [lmap value [list $frequency {*}[{*}$command $frequency]] {
            format %.10e $value
        }] "  "]
    }
    write_text $path "[join $lines \n]\n"
}

proc divide {a b c d} {
    set denominator [expr {$c * $c + $d * $d}]
    return [list [expr {($a * $c + $b * $d) / $denominator}] \
        [expr {($b * $c - $a * $d) / $denominator}]]
}

proc multiply {a b c d} {
    return [list [expr {$a * $c - $b * $d}] [expr {$a * $d + $b * $c}]]
}

# zt / (1 + s/(w0 q) + s^2/w0^2)
proc two_poles {zt f0 q frequency} {
    set x [expr {$frequency / $f0}]
    return [divide $zt 0 [expr {1 - $x * $x}] [expr {$x / $q}]]
}

proc response_wave {settings path} {
    dict with settings {}
    complex_wave $path $from $to [list two_poles $zt $f0 $q]
}

# gain (1 + jf/zero) / (1 + jf/pole), or a band-pass of gain at its centre
proc supply_transfer {gain zero pole centre q frequency} {
    if {$centre > 0} {
        set x [expr {$frequency / $centre}]
        return [divide 0 [expr {$gain * $x / $q}] [expr {1 - $x * $x}] [expr {$x / $q}]]
    }
    set value [list $gain 0]
    if {$zero > 0} { set value [multiply {*}$value 1 [expr {$frequency / $zero}]] }
    if {$pole > 0} { set value [divide {*}$value 1 [expr {$frequency / $pole}]] }
    return $value
}

proc rejection_wave {settings path} {
    dict with settings {}
    complex_wave $path $from $to [list supply_transfer $gain $zero $pole $centre $q]
}

proc impedance_wave {settings path} {
    dict with settings {}
    complex_wave $path $from $to [list supply_transfer $resistance $zero 0 0 1]
}

# gain / ((1 + jf/pole1) (1 + jf/pole2))
proc loop_gain {gain pole1 pole2 frequency} {
    set value [divide $gain 0 1 [expr {$frequency / $pole1}]]
    return [divide {*}$value 1 [expr {$frequency / $pole2}]]
}

proc loop_wave {settings path} {
    dict with settings {}
    complex_wave $path $from $to [list loop_gain $gain $pole1 $pole2]
}

# Nine points from 0 to 4 uA with OUT = v0 + zt i, IN = vin + slope_in i,
# and a bump added to IN at one point
proc chord_wave {settings path} {
    dict with settings {}
    set rows {}
    for {set index 0} {$index <= 8} {incr index} {
        set current [expr {$index * 0.5e-6}]
        set input [expr {$vin + $slope_in * $current}]
        if {$index == $bump_at} { set input [expr {$input + $bump}] }
        lappend rows [list $current [expr {$v0 + $zt * $current}] $input $current]
    }
    write_rows $path $rows
}

# OUT = v0 + zt (i - curve i^2) clipped at vmax, VREF at v0, and the
# temperature and supply that the run reads back
proc linear_wave {settings path} {
    dict with settings {}
    set rows {}
    set count [expr {round($stop / $step)}]
    for {set index 0} {$index <= $count} {incr index} {
        set current [expr {$index * $step}]
        set output [expr {min($v0 + $zt * ($current - $curve * $current * $current), $vmax)}]
        lappend rows [list $current $output $v0 $current $ran_at $vdd]
    }
    write_rows $path $rows
}

# Three linear sweeps at -40, 27 and 105 C with
# zt (1 + tc (T - 27) + tc2 (T - 27)^2)
proc drift_waves {settings folder} {
    dict with settings {}
    set paths {}
    foreach temperature {-40 27 105} {
        set delta [expr {$temperature - 27}]
        set path [file join $folder drift_$temperature.txt]
        linear_wave [dict create zt [expr {100e3 * (1 + $tc * $delta + $tc2 * $delta * $delta)}] \
            v0 0.3 curve 0 vmax 0.9 stop 10e-6 step 10e-9 vdd 1.2 \
            ran_at [expr {$temperature == -40 ? $ran_cold : $temperature}]] $path
        lappend paths $path
    }
    return $paths
}

# A line of a written file with its second number made nan, or cut to half
# its words
proc garble {path {kind ""} {line ""}} {
    if {$kind eq ""} { return }
    set lines [split [string trimright [read_text $path]] \n]
    if {![string is integer -strict $line] || $line < 0 || $line >= [llength $lines]} {
        error "no line $line to garble in $path"
    }
    set words [regexp -all -inline {\S+} [lindex $lines $line]]
    switch -- $kind {
        nan { set words [lreplace $words 1 1 nan] }
        cut { set words [lrange $words 0 [expr {[llength $words] / 2 - 1}]] }
        default { error "unknown garble $kind" }
    }
    lset lines $line [join $words "  "]
    write_text $path "[join $lines \n]\n"
}

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

proc figures_of {measure settings path} {
    global psrr_spots psrr_from psrr_to zout_spots line_stop linear_limit_pct
    global photodiode_shunt chord_stop bias_nominal bandwidth_limit margin_limit
    switch -- $measure {
        response {
            set result [response_figures $path]
            return [dict create bandwidth_mhz [expr {[dict get $result bandwidth] / 1e6}] \
                peaking_db [dict get $result peaking] zt_kohm [expr {[dict get $result zt] / 1e3}]]
        }
        rejection {
            set result [rejection_figures $path $psrr_spots $psrr_from $psrr_to]
            lassign [dict get $result spots] at_1k at_100k at_1meg
            return [dict create at_1k_db $at_1k at_100k_db $at_100k at_1meg_db $at_1meg \
                worst_db [dict get $result worst] \
                worst_mhz [expr {[dict get $result worst_frequency] / 1e6}]]
        }
        impedance {
            lassign [impedance_figures $path $zout_spots] at_1k at_1meg at_10meg
            return [dict create at_1k_ohm $at_1k at_1meg_ohm $at_1meg at_10meg_ohm $at_10meg]
        }
        loop {
            set result [phase_margin $path]
            return [dict create margin_deg [dict get $result margin] \
                crossing_mhz [expr {[dict get $result crossing] / 1e6}]]
        }
        chord {
            return [dict create error_pct [feedback_chord_error $path $photodiode_shunt]]
        }
        linear {
            set sweep [dc_sweep $path [dict get $settings vdd] [dict get $settings temperature]]
            set result [linear_range $sweep $line_stop $linear_limit_pct]
            return [dict create slope_kohm [expr {[dict get $result slope] / 1e3}] \
                linear_ua [expr {[dict get $result current] * 1e6}] \
                swing_mv [expr {[dict get $result swing] * 1e3}] \
                sign [dict get $result sign] clip_mv [expr {[dict get $result clip] * 1e3}]]
        }
        drift {
            set zts [lmap path $path temperature {-40 27 105} {
                chord_zt [dc_sweep $path 1.2 $temperature] $chord_stop
            }]
            set result [drift_figures {-40 27 105} $zts 27]
            return [dict create span_ppm [dict get $result span] \
                cold_ppm [dict get $result cold] hot_ppm [dict get $result hot]]
        }
        span {
            dict with settings {}
            set points {}
            set index 0
            foreach bias $biases {
                set point {}
                for {set corner 0} {$corner < $corners} {incr corner} {
                    lappend point [list [lindex $bandwidth $index] [lindex $margin $index]]
                    incr index
                }
                lappend points $point
            }
            set result [bias_span $biases $bias_nominal $points $bandwidth_limit $margin_limit]
            return [dict create low_ua [expr {[dict get $result low] * 1e6}] \
                high_ua [expr {[dict get $result high] * 1e6}] \
                low_open [dict get $result low_open] high_open [dict get $result high_open]]
        }
    }
    error "unknown measure $measure"
}

# ----------------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------------

proc load_case {path} {
    global defaults
    set case [dict create measure "" settings {} file "" garble {} expect {} fails 0]
    foreach line [split [read_text $path] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} { continue }
        set words [regexp -all -inline {\S+} $line]
        switch -- [lindex $words 0] {
            measure { dict set case measure [lindex $words 1] }
            set     { dict set case settings [lindex $words 1] [lrange $words 2 end] }
            file    { dict set case file [lindex $words 1] }
            garble  { dict set case garble [lrange $words 1 2] }
            expect  {
                lassign $words -> key value tolerance
                if {![string is double -strict $value] || ![string is double -strict $tolerance]} {
                    error "bad expect line: $line"
                }
                dict lappend case expect [list $key $value $tolerance]
            }
            fails   { dict set case fails 1 }
            default { error "unknown line: $line" }
        }
    }
    set measure [dict get $case measure]
    if {![dict exists $defaults $measure]} { error "unknown measure \"$measure\"" }
    if {[dict get $case expect] eq "" && ![dict get $case fails]} { error "nothing to check" }
    set settings [dict get $defaults $measure]
    dict for {key value} [dict get $case settings] {
        if {![dict exists $settings $key]} { error "unknown setting $key" }
        dict set settings $key $value
    }

    # Bias names stay as written, the rest become numbers
    dict for {key value} $settings {
        if {$key ne "biases"} {
            dict set settings $key [lmap word $value { spice_value $word }]
        }
    }
    dict set case settings $settings
    return $case
}

# Returns {ok text}
proc run_case {name} {
    global cases scratch
    set case [load_case [file join $cases $name.case]]
    set measure [dict get $case measure]
    set settings [dict get $case settings]
    file mkdir $scratch
    switch -- [dict get $case file] {
        "" {
            if {$measure eq "drift"} {
                file mkdir [file join $scratch $name]
                set path [drift_waves $settings [file join $scratch $name]]
            } elseif {$measure eq "span"} {
                set path ""
            } else {
                set path [file join $scratch $name.txt]
                ${measure}_wave $settings $path
                garble $path {*}[dict get $case garble]
            }
        }
        none {
            set path [file join $scratch $name.none]
            file delete -force $path
        }
        default { set path [file join $cases [dict get $case file]] }
    }

    if {[catch {figures_of $measure $settings $path} figures]} {
        if {[dict get $case fails]} { return [list 1 "fails as expected: $figures"] }
        return [list 0 "measurement error: $figures"]
    }
    if {[dict get $case fails]} { return [list 0 "measured, but should fail: $figures"] }

    return [check_figures $figures [dict get $case expect]]
}

# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

set misses [read_misses [file join $cases misses.txt]]

report_cases operating [case_names $cases] $misses run_case
