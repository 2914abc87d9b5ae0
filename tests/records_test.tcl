#!/usr/bin/env tclsh
# ============================================================================
# records_test.tcl  Known-answer tests of the record measurements
# ============================================================================

set root    [file normalize [file join [file dirname [info script]] ..]]
set cases   [file join $root tests cases records]
set scratch [file join $root build tests records]

source [file join $root records record.tcl]
source [file join $root tests report_cases.tcl]

# ----------------------------------------------------------------------------
# Synthetic waveforms
# ----------------------------------------------------------------------------
# Written in ngspice's wrdata layout with one scale column and vector names,
# and read back through the record's own reader.

set defaults {
    encoder {
        edges 20 grid 10n first 1u half 2u edge 20n zt 100k low 0.3 step 4u
        ramp 40n rise_delays 30n fall_delays 50n errors 0 error_at {} creep 0
    }
    dc {
        zt 100k v0 0.3 step 10n stop 6u curve 0 offset 0 vmax 1e9 rf 100k
    }
    dc_card {
        zt 100k v0 0.3 step 10n stop 6u curve 0 offset 0 vmax 1e9 rf 100k
    }
    card {}
}

proc write_wave {path names columns} {
    set lines [list " [join $names {  }]"]
    set count [llength [lindex $columns 0]]
    for {set row 0} {$row < $count} {incr row} {
        lappend lines [join [lmap column $columns { format %.10e [lindex $column $row] }] "  "]
    }
    write_text $path "[join $lines \n]\n"
}

# Piecewise-linear points {t v ...} sampled at rising times, held outside
proc pwl_samples {points times} {
    set values {}
    set index 0
    set last [expr {[llength $points] - 2}]
    foreach time $times {
        while {$index < $last && [lindex $points $index+2] <= $time} { incr index 2 }
        lassign [lrange $points $index $index+3] t0 v0 t1 v1
        if {$time <= $t0} {
            lappend values $v0
        } elseif {$index >= $last} {
            lappend values [lindex $points end]
        } else {
            lappend values [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
        }
    }
    return $values
}

# Square-wave response with a known delay, ramp and step error per edge. The
# output ramps linearly between its levels, centred on the input's 50 %
# point plus the delay, so every 50 % crossing is exact on any grid. A creep
# leaves that share of the step to a linear rise that ends with the half
# period.
proc encoder_wave {settings path} {
    dict with settings {}
    set stop [expr {$first + $edges * $half}]
    set input [list 0.0 0.0]
    set output [list 0.0 $low]
    set level $low
    set rising 0
    set falling 0
    for {set edge_number 1} {$edge_number <= $edges} {incr edge_number} {
        set start [expr {$first + ($edge_number - 1) * $half}]
        set middle [expr {$start + 0.5 * $edge}]
        if {$edge_number % 2} {
            set direction 1
            lappend input $start 0.0 [expr {$start + $edge}] $step
            set delay [lindex $rise_delays [expr {$rising % [llength $rise_delays]}]]
            incr rising
        } else {
            set direction -1
            lappend input $start $step [expr {$start + $edge}] 0.0
            set delay [lindex $fall_delays [expr {$falling % [llength $fall_delays]}]]
            incr falling
        }
        set error [lindex $errors [expr {($edge_number - 1) % [llength $errors]}]]
        foreach {at value} $error_at {
            if {$at == $edge_number} { set error $value }
        }
        set next [expr {$level + $direction * $step * $zt * (1 + $error / 100.0)}]
        set centre [expr {$middle + $delay}]
        lappend output [expr {$centre - 0.5 * $ramp}] $level \
            [expr {$centre + 0.5 * $ramp}] [expr {$next - $creep * ($next - $level)}] \
            [expr {$start + $half}] $next
        set level $next
    }
    set times {}
    set count [expr {round($stop / $grid)}]
    for {set index 0} {$index <= $count} {incr index} { lappend times [expr {$index * $grid}] }
    write_wave $path {time v(out) i(vph)} [list $times [pwl_samples $output $times] \
        [pwl_samples $input $times]]
}

# DC transfer v0 + zt (i - curve i^2), plus an offset above zero light,
# clipped at vmax. IN is where Rf of value rf and the photodiode's shunt put
# it, V(OUT) - V(IN) = rf (i + V(IN) / shunt).
proc dc_wave {settings path} {
    global diode_shunt
    dict with settings {}
    set currents {}
    set outputs {}
    set inputs {}
    set count [expr {round($stop / $step)}]
    for {set index 0} {$index <= $count} {incr index} {
        set current [expr {$index * $step}]
        set output [expr {$v0 + $zt * ($current - $curve * $current * $current)}]
        if {$index > 0} { set output [expr {$output + $offset}] }
        set output [expr {min($output, $vmax)}]
        lappend currents $current
        lappend outputs $output
        lappend inputs [expr {($output - $rf * $current) / (1 + $rf / $diode_shunt)}]
    }
    write_wave $path {i-sweep v(out) i(vph) v(in)} [list $currents $outputs $currents $inputs]
}

proc dc_card_wave {settings path} {
    dc_wave $settings $path
}

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

proc figures_of {measure path} {
    global noise_step
    set zt 100e3
    switch -- $measure {
        encoder {
            set result [encoder_figures $path $zt]
            set settled [dict get $result settled]
            set figures [dict create \
                edges       [llength [dict get $result edges]] \
                worst_pct   [dict get $settled worst] \
                worst_edge  [expr {[dict get $settled worst_edge] + 1}] \
                typical_pct [dict get $settled typical] \
                mean_pct    [dict get $settled mean]]
            foreach direction {rising falling} short {rise fall} {
                set spread [dict get $result spreads $direction]
                dict set figures ${short}_count [dict get $spread count]
                foreach key {mean sigma peak} {
                    dict set figures ${short}_${key}_ns [expr {1e9 * [dict get $spread $key]}]
                }
            }
        }
        dc - dc_card {
            if {$measure eq "dc"} {
                set result [dc_figures $path]
            } else {
                set result [dc_figures $path $zt]
            }
            set currents [dict get $result currents]
            set clip [dict get $result clip]
            set figures [dict create \
                chord_pct     [dict get $result chord_error] \
                chord_ua      [expr {1e6 * [lindex $currents [dict get $result chord_index]]}] \
                slope_kohm    [expr {[dict get $result line_slope] / 1000}] \
                deviation_mv  [expr {1000 * [dict get $result deviation]}] \
                deviation_pct [dict get $result deviation_pct] \
                rf_kohm       [expr {[lindex [dict get $result slopes] end] / 1000}] \
                clip_ua       [expr {$clip eq "" ? "none" : 1e6 * $clip}] \
                check_ua      [expr {1e6 * [lindex $currents [dict get $result check_index]]}]]
        }
        card {
            set parameters [read_card $path]
            set figures [dict create count [dict size $parameters]]
            foreach name [dict keys $parameters] {
                dict set figures $name [card_value $parameters $name]
            }
            dict set figures sigma_na \
                [expr {1e9 * [noise_sigma [card_value $parameters in_psd] $noise_step]}]
            dict set figures en_sigma_uv \
                [expr {1e6 * [noise_sigma [card_value $parameters en_psd] $noise_step]}]
        }
    }
    return $figures
}

# ----------------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------------

proc load_case {path} {
    global defaults
    set case [dict create measure "" settings {} file "" expect {} fails 0]
    foreach line [split [read_text $path] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} { continue }
        set words [regexp -all -inline {\S+} $line]
        switch -- [lindex $words 0] {
            measure { dict set case measure [lindex $words 1] }
            set {
                set values [lmap word [lrange $words 2 end] { spice_number $word }]
                dict set case settings [lindex $words 1] $values
            }
            file    { dict set case file [lindex $words 1] }
            expect  {
                lassign $words -> key value tolerance
                if {$value ne "none" && (![string is double -strict $value]
                        || ![string is double -strict $tolerance])} {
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
    if {$measure eq "card" && [dict get $case file] eq ""} { error "a card case needs a file" }
    set settings [dict map {key values} [dict get $defaults $measure] {
        lmap value $values { spice_number $value }
    }]
    dict for {key value} [dict get $case settings] {
        if {![dict exists $settings $key]} { error "unknown setting $key" }
        dict set settings $key $value
    }
    dict set case settings $settings
    return $case
}

# Returns {ok text}
proc run_case {name} {
    global cases scratch
    set case [load_case [file join $cases $name.case]]
    set measure [dict get $case measure]
    file mkdir $scratch
    switch -- [dict get $case file] {
        "" {
            set path [file join $scratch $name.txt]
            ${measure}_wave [dict get $case settings] $path
        }
        none {
            set path [file join $scratch $name.none]
            file delete -force $path
        }
        default { set path [file join $cases [dict get $case file]] }
    }

    if {[catch {figures_of $measure $path} figures]} {
        if {[dict get $case fails]} { return [list 1 "fails as expected: $figures"] }
        return [list 0 "measurement error: $figures"]
    }
    if {[dict get $case fails]} { return [list 0 "measured, but should fail"] }

    return [check_figures $figures [dict get $case expect]]
}

# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

set misses [read_misses [file join $cases misses.txt]]

report_cases records [case_names $cases] $misses run_case
