#!/usr/bin/env tclsh
# ============================================================================
# model_test.tcl  Known-answer tests of the model bench and its fit
# ============================================================================

set root    [file normalize [file join [file dirname [info script]] ..]]
set cases   [file join $root tests cases model]
set scratch [file join $root build tests model]
source [file join $root model measure.tcl]
source [file join $root tests report_cases.tcl]

# ----------------------------------------------------------------------------
# Whole bench on stand-ins
# ----------------------------------------------------------------------------
# Returns {status figures output} of model/fit.tcl run on a stand-in of the
# front end, with the environment that signoff would give it.

proc run_bench {name standin} {
    global root cases scratch env
    set dir [file join $scratch $name]
    file delete -force $dir
    file mkdir $dir
    set env(SIGNOFF_DIR)     $dir
    set env(SIGNOFF_HEADER)  [file join $cases header.spice]
    set env(SIGNOFF_NETLIST) [file join $cases empty.spice]
    set env(SIGNOFF_VDD)     1.2
    set env(SIGNOFF_CORNER)  $name
    set status [catch {
        exec tclsh [file join $root model fit.tcl] --top [file join $cases $standin] 2>@1
    } output]
    return [list $status [parse_figures $output] $output]
}

proc expect_figures {name standin expected} {
    lassign [run_bench $name $standin] status figures output
    if {$status} { return [list 0 "bench failed: [lindex [split $output \n] end]"] }
    set ok 1
    set notes {}
    foreach {key value tolerance} $expected {
        if {![dict exists $figures $key]} {
            set ok 0
            lappend notes "$key not printed"
            continue
        }
        set figure [dict get $figures $key]
        if {![string is double -strict $figure] || abs($figure - $value) > $tolerance} {
            set ok 0
        }
        lappend notes "$key = $figure ($value +- $tolerance)"
    }
    return [list $ok [join $notes ", "]]
}

proc expect_refusal {name standin text} {
    lassign [run_bench $name $standin] status figures output
    set ok [expr {$status != 0 && [dict size $figures] == 0
                  && [string first $text $output] >= 0}]
    return [list $ok "status $status, [dict size $figures] figures, [lindex [split $output \n] 0]"]
}

# ----------------------------------------------------------------------------
# Measures on synthetic data
# ----------------------------------------------------------------------------

proc expect_error {script text} {
    set status [catch {uplevel #0 $script} message]
    return [list [expr {$status && [string first $text $message] >= 0}] \
        [expr {$status ? "refused: $message" : "accepted: $message"}]]
}

proc expect_value {script value tolerance} {
    if {[catch {uplevel #0 $script} result]} { return [list 0 "error: $result"] }
    return [list [expr {abs($result - $value) <= $tolerance}] "$result ($value +- $tolerance)"]
}

proc expect_pair {script values tolerance} {
    if {[catch {uplevel #0 $script} result]} { return [list 0 "error: $result"] }
    set ok 1
    foreach got $result want $values {
        if {$got eq "" || $want eq "" || abs($got - $want) > $tolerance * abs($want)} { set ok 0 }
    }
    return [list $ok "$result ($values, within [expr {100 * $tolerance}] %)"]
}

# Frequency points and magnitudes of 100k / (1 + s/(w0 q) + s^2/w0^2)
proc two_poles {f0 q} {
    set frequencies {}
    set magnitudes {}
    for {set i 0} {$i <= 300} {incr i} {
        set f [expr {1e3 * 10 ** ($i / 50.0)}]
        set x [expr {$f / $f0}]
        lappend frequencies $f
        lappend magnitudes [expr {1e5 / sqrt((1 - $x * $x) ** 2 + ($x / $q) ** 2)}]
    }
    return [list $frequencies $magnitudes]
}

# DC sweep of -8 to 20 uA through 100 kOhm from 0.3 V, clipped at the levels
proc clipped_sweep {low high} {
    set currents {}
    set outs {}
    for {set i 0} {$i <= 112} {incr i} {
        set current [expr {-8e-6 + $i * 0.25e-6}]
        lappend currents $current
        lappend outs [expr {min(max(0.3 + 1e5 * $current, $low), $high)}]
    }
    return [list $currents $outs]
}

# Step from 0.3 V to a final level through one 100 ns pole, edge at 1 us
proc step_wave {final} {
    set times {}
    set outs {}
    for {set i 0} {$i <= 2000} {incr i} {
        set t [expr {$i * 2e-9}]
        lappend times $t
        if {$t <= 1e-6} {
            lappend outs 0.3
        } else {
            lappend outs [expr {0.3 + ($final - 0.3) * (1 - exp(-($t - 1e-6) / 100e-9))}]
        }
    }
    return [list $times $outs]
}

# Rows of frequency, real and imaginary part of sign / (1 + s/(w0 q) + s^2/w0^2)
proc two_pole_rows {f0 q sign} {
    set rows {}
    for {set i 0} {$i <= 150} {incr i} {
        set f [expr {1e3 * 10 ** ($i / 50.0)}]
        set x [expr {$f / $f0}]
        set real [expr {1 - $x * $x}]
        set imaginary [expr {$x / $q}]
        set norm [expr {$real * $real + $imaginary * $imaginary}]
        lappend rows [list $f [expr {$sign * $real / $norm}] [expr {-$sign * $imaginary / $norm}]]
    }
    return $rows
}

# Rows of frequency and a density whose square is a + b f^2
proc density_rows {a b} {
    set rows {}
    for {set i 0} {$i <= 165} {incr i} {
        set f [expr {1e3 * 10 ** ($i / 50.0)}]
        lappend rows [list $f [expr {sqrt($a + $b * $f * $f)}]]
    }
    return $rows
}

# Supply current idd / (1 + exp(-(v - v0) / width)) over 0 to 1 V
proc logistic_sweep {v0 width} {
    set vdds {}
    set currents {}
    for {set i 0} {$i <= 100} {incr i} {
        set v [expr {$i * 0.01}]
        lappend vdds $v
        lappend currents [expr {200e-6 / (1 + exp(-($v - $v0) / $width))}]
    }
    return [list $vdds $currents]
}

# Step that rings about its final level with no decay
proc ringing_wave {} {
    set times {}
    set outs {}
    for {set i 0} {$i <= 2000} {incr i} {
        set t [expr {$i * 2e-9}]
        lappend times $t
        lappend outs [expr {$t <= 1e-6 ? 0.3 : 0.7 + 0.01 * sin($t / 50e-9)}]
    }
    return [list $times $outs]
}

file mkdir $scratch
set garbled [file join $scratch garbled.txt]
set file [open $garbled w]
puts $file " 1.0e3 9.9e4 -4.7e1\n 1.1e3 ngspice stopped\n"
close $file
set narrow [file join $scratch narrow.txt]
set file [open $narrow w]
puts $file " 1.0e3 9.9e4\n 1.1e3 9.9e4\n"
close $file

# ----------------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------------
# The 3 dB point of two poles solves (1 - x^2)^2 + (x/q)^2 = 10^0.3 with
# x = f/f0: 1.271185 MHz for q = 1 at 1 MHz and 3 MHz sqrt(10^0.15 - 1) =
# 1.926873 MHz for q = 0.5. 4kT/100k at 300.15 K is (0.40714 pA)^2 per Hz,
# and 4kT 1k is (4.0714 nV)^2 per Hz. The 1 kOhm in series with the hold and
# the 2 pF photodiode add 2 ns of delay. The stand-ins drive their poles from
# 0.5 us ln 2 after PD crosses 0.6 V, 5 ns into its edge, so from 0.3516 us,
# and OUT then rises from 0 V to 0.5 V through Q = 1 at 1 MHz: half-way at
# 0.5576 us and into 4 mV at 1.7726 us, which the model's settling time
# matches after the fit. They draw 50 uA at 0.5 V through 10 kOhm. At 2 uA
# their OUT - VDD/2 goes from -0.125 V at 0.25 V to +0.03 V at 0.26 V, so
# they work from 0.2581 V. Two poles delay
# by 1 / (w0 q) at low frequency, 318.31 ns for q = 0.5 at 1 MHz, and a
# 400 mV step through a 100 ns pole settles into 4 mV after 460.5 ns.

set tests {
    bench_q1 {expect_figures bench_q1 tia_q1.spice {
        f0_mhz 1.0 0.005  q 1.0 0.005  bw_0ua_mhz 1.271185 0.005
        bw_4ua_mhz 1.271185 0.005  zt_kohm 100.0 0.01  vlow_mv 50.0 0.5
        headroom_mv 100.0 0.5  in_density_pa 0.40714 0.004  idd_ua 120.0 0.1
        rbias_kohm 500.0 1.0  bw_error_pct 0.0 0.5  noise_error_pct 0.0 1.0
        clip_error_mv 0.0 1.0  zt_error_pct 0.0 0.01  en_density_nv 4.0714 0.2
        tau_ns 2.0 0.5  delay_error_pct 0.0 1.0  wide_noise_error_pct 0.0 3.0
        supply_point_ua 50.0 0.5  vsupply_v 0.6 0.005  supply_error_ua 0.0 0.5  vwork_v 0.2581 0.003
        wake_half_us 0.5576 0.01  model_wake_half_us 0.5576 0.02  wake_us 1.7726 0.02
        model_wake_us 1.7726 0.02  wake_error_pct 0.0 0.5}}
    bench_q05 {expect_figures bench_q05 tia_q05.spice {
        f0_mhz 3.0 0.015  q 0.5 0.0025  bw_0ua_mhz 1.926873 0.005
        model_bw_0ua_mhz 1.926873 0.005  bw_error_pct 0.0 0.5
        in_density_pa 0.40714 0.004  noise_error_pct 0.0 1.0
        en_density_nv 4.0714 0.2  wide_noise_error_pct 0.0 3.0}}
    bench_unclipped {expect_refusal bench_unclipped tia_unclipped.spice "OUT never stops rising"}
    bench_broken    {expect_refusal bench_broken tia_broken.spice "ngspice"}

    table_missing {expect_error {read_table /nonexistent/ac_0ua.txt 3} "missing file"}
    table_garbled {expect_error [list read_table $garbled 3] "not a number"}
    table_narrow  {expect_error [list read_table $narrow 3] "columns expected"}
    figure_missing {expect_error {figure {in_0ua 1e-9} in_4ua} "no figure in_4ua"}
    figure_garbled {expect_error {figure {in_0ua nan(ind)} in_0ua} "not a number"}

    bandwidth_q1  {expect_value {bandwidth {*}[two_poles 1e6 1.0]} 1.271185e6 2e3}
    bandwidth_q05 {expect_value {bandwidth {*}[two_poles 3e6 0.5]} 1.926873e6 2e3}
    bandwidth_flat {expect_error {bandwidth {1e3 1e4 1e5} {1e5 1e5 0.9e5}} "never falls"}
    fit_peaked {expect_pair {
        lassign [two_poles 2e6 1.5] f m; fit_poles $f $m [bandwidth $f $m]} {2e6 1.5} 0.002}
    fit_damped {expect_pair {
        lassign [two_poles 2e6 0.3] f m; fit_poles $f $m [bandwidth $f $m]} {2e6 0.3} 0.002}

    clip_known   {expect_pair {clip_levels {*}[clipped_sweep 0.004 1.19] 1e5} {0.004 1.19} 1e-6}
    clip_never   {expect_error {clip_levels {*}[clipped_sweep -10 10] 1e5} "never stops rising"}
    clip_floor   {expect_error {clip_levels {*}[clipped_sweep -10 1.19] 1e5} "never stops falling"}

    delay_rising  {expect_value {step_delay {*}[step_wave 0.7] 1e-6} 69.31e-9 1e-9}
    delay_falling {expect_value {step_delay {*}[step_wave -0.1] 1e-6} 69.31e-9 1e-9}
    delay_never   {expect_error {step_delay {*}[step_wave 0.3] 1e-6} "never crosses"}

    group_delay_known {expect_value {group_delay [two_pole_rows 1e6 0.5 1] 30e3} 318.31e-9 0.5e-9}
    group_delay_inverted {expect_error {group_delay [two_pole_rows 1e6 0.5 -1] 30e3} "not in phase"}
    group_delay_few {expect_error {group_delay [two_pole_rows 1e6 0.5 1] 1e3} "too few points"}

    slope_known {expect_value {density_slope [density_rows 0.25e-24 1e-37] 1e6 2e6} 1e-37 1e-40}
    slope_flat  {expect_value {density_slope [density_rows 0.25e-24 0] 1e6 2e6} 0 1e-40}
    slope_few   {expect_error {density_slope [density_rows 0.25e-24 1e-37] 1e6 1.02e6} "too few noise points"}

    settle_rising  {expect_value {settle_time {*}[step_wave 0.7] 1e-6 4e-3} 460.5e-9 2.5e-9}
    settle_falling {expect_value {settle_time {*}[step_wave -0.1] 1e-6 4e-3} 460.5e-9 2.5e-9}
    settle_still   {expect_error {settle_time {*}[step_wave 0.31] 1e-6 4e-3} "does not move"}
    settle_ringing {expect_error {settle_time {*}[ringing_wave] 1e-6 4e-3} "never settles"}

    rise_known {expect_value {first_rise {0 0.1 0.2 0.3} {-1 -0.5 0.5 1} 0} 0.15 1e-12}
    rise_never {expect_error {first_rise {0 0.1 0.2 0.3} {1 0.5 -0.5 -1} 0} "never rises"}
    supply_known {expect_pair {supply_rise {*}[logistic_sweep 0.58 0.045] 200e-6 0.5} {0.58 0.045} 0.002}
    supply_at_half {expect_pair {supply_rise {*}[logistic_sweep 0.51 0.045] 200e-6 0.5} {0.51 0.045} 0.002}
    supply_flat {expect_error {supply_rise {0 0.5 1} {1e-4 1e-4 1e-4} 2e-4 0.5} "never rises"}

    worst_last  {expect_value {worst_error_pct {{100 101} {100 95}}} 5.0 1e-9}
    worst_first {expect_value {worst_error_pct {{100 95} {100 101}}} 5.0 1e-9}
    worst_none  {expect_error {worst_error_pct {}} "nothing to compare"}
}

# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

set misses [read_misses [file join $cases misses.txt]]

proc run_test {name} {
    global tests
    if {![dict exists $tests $name]} { error "no such case" }
    return [uplevel #0 [dict get $tests $name]]
}

set names [dict keys $tests]
if {$argc > 0} { set names $argv }
report_cases model $names $misses run_test
