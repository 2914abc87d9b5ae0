#!/usr/bin/env tclsh
# ============================================================================
# record.tcl  Long records of the front end and its model
# ============================================================================

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts text.tcl]

# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------

set dc_stop         6e-6
set dc_step         10e-9
set chord_stop      4e-6
set clip_drop_pct   1.0
set zt_error_limit  0.5

# The photodiode's shunt of bench/sources.inc, which Rf also feeds
set diode_shunt     1e9

# The pattern and the noise step are those of the sources in encoder.sp.
set encoder_edges   2000
set first_edge      1e-6
set half_period     2e-6
set edge_time       20e-9
set step_current    4e-6
set settle_window   200e-9
set noise_step      10e-9
set noise_seed      7
set check_edges     6
set check_edge      5
set function_limit  1.0

set timeout         3600

# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------


# A finite decimal number, as ngspice writes it
proc finite {text} {
    if {![string is double -strict $text] || [regexp {[^0-9eE.+-]} $text]} {
        return 0
    }
    return [expr {abs($text) < 1e300}]
}

# SPICE number with its scale suffix. Unit letters after it are ignored, as
# ngspice ignores them.
proc spice_number {text} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 mil 25.4e-6 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    set pattern {^([+-]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[+-]?[0-9]+)?)(meg|mil|[tgkmunpf])?[a-z]*$}
    if {![regexp -nocase $pattern $text -> mantissa suffix]} {
        error "not a number: $text"
    }
    set value [expr {double($mantissa)}]
    if {$suffix ne ""} {
        set value [expr {$value * [dict get $scales [string tolower $suffix]]}]
    }
    return $value
}

# Parameters of the one .model card of a file, in the order written
proc read_card {path} {
    set text [regsub -all {\n\+} [read_text $path] " "]
    set cards [regexp -all -inline -nocase -line {^\s*\.model\s+.*$} $text]
    if {[llength $cards] != 1} {
        error "[llength $cards] .model cards in $path, not one"
    }
    set card [string map {( " " ) " "} [lindex $cards 0]]
    regsub -all {\s*=\s*} $card "=" card
    set words [regexp -all -inline {\S+} $card]
    if {[llength $words] < 4} { error "model card of $path has no parameters" }
    set parameters [dict create]
    foreach word [lrange $words 3 end] {
        if {![regexp {^(\w+)=(\S+)$} $word -> name value]} {
            error "cannot read parameter $word in $path"
        }
        set name [string tolower $name]
        if {[dict exists $parameters $name]} { error "parameter $name twice in $path" }
        dict set parameters $name [list $value [spice_number $value]]
    }
    foreach name {zt in_psd en_psd} {
        if {![dict exists $parameters $name]} { error "no $name on the model card of $path" }
    }
    return $parameters
}

proc card_value {parameters name} {
    return [lindex [dict get $parameters $name] 1]
}

# Noise sigma of samples dt apart that carry a one-sided density psd
proc noise_sigma {psd dt} {
    if {$psd < 0 || $dt <= 0} { error "no noise sigma for psd $psd and step $dt" }
    return [expr {sqrt($psd / (2.0 * $dt))}]
}

proc read_header {path corner} {
    set text [read_text $path]
    set first [lindex [split $text \n] 0]
    if {$first ne "* $corner"} { error "$path is not the header of corner $corner" }
    if {![regexp -nocase -line {^\s*\.param\s+vdd\s*=\s*(\S+)} $text -> vdd]} {
        error "no vdd in $path"
    }
    if {![regexp -nocase -line {^\s*\.temp\s+(\S+)} $text -> temp]} {
        error "no .temp in $path"
    }
    set sections {}
    foreach {-> section} [regexp -all -inline -nocase -line {^\s*\.lib\s+\S+\s+(\S+)\s*$} $text] {
        if {$section ni $sections} { lappend sections $section }
    }
    return [dict create vdd [spice_number $vdd] temp [spice_number $temp] \
        sections $sections]
}

# Columns of a wrdata file with one scale column and vector names, each as a
# list under its name and the scale under "scale". The scale must rise
# strictly.
proc read_waveform {path names} {
    set lines [split [string trim [read_text $path]] \n]
    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    set width [llength $header]
    if {$width < 2 || [finite [lindex $header 0]]} { error "no vector names in $path" }
    set columns {}
    foreach name $names {
        set column [lsearch -exact $header $name]
        if {$column < 0} { error "no column $name in $path" }
        lappend columns $column
    }
    if {[llength $lines] < 3} { error "fewer than two samples in $path" }
    set scale {}
    foreach name $names { set data($name) {} }
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {[catch {llength $line} count] || $count != $width} {
            error "line $number of $path does not hold $width numbers"
        }
        foreach value $line {
            if {![finite $value]} { error "no number at line $number of $path: $value" }
        }
        if {$scale ne "" && [lindex $line 0] <= [lindex $scale end]} {
            error "scale of $path does not rise at line $number"
        }
        lappend scale [lindex $line 0]
        foreach name $names column $columns {
            lappend data($name) [lindex $line $column]
        }
    }
    set result [list scale $scale]
    foreach name $names { lappend result $name $data($name) }
    return $result
}

# ----------------------------------------------------------------------------
# Waveform arithmetic
# ----------------------------------------------------------------------------
# Times a picosecond outside the scale are taken as its end, because stop
# times and linearized grids are computed in different ways.

proc clamp_time {times time} {
    set first [lindex $times 0]
    set last  [lindex $times end]
    if {$time < $first - 1e-12 || $time > $last + 1e-12} {
        error "time $time outside the waveform ($first to $last)"
    }
    return [expr {min(max($time, $first), $last)}]
}

proc value_at {times values time} {
    set time [clamp_time $times $time]
    set index [lsearch -sorted -real -bisect $times $time]
    if {$index >= [llength $times] - 1} { return [lindex $values end] }
    set t0 [lindex $times $index]
    set t1 [lindex $times $index+1]
    set v0 [lindex $values $index]
    set v1 [lindex $values $index+1]
    return [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
}

# Time average from one time to another, trapezoidal between samples
proc window_mean {times values from to} {
    set from [clamp_time $times $from]
    set to   [clamp_time $times $to]
    if {$to <= $from} { error "empty window from $from to $to" }
    set time  $from
    set value [value_at $times $values $from]
    set area  0.0
    set index [expr {[lsearch -sorted -real -bisect $times $from] + 1}]
    while {$index < [llength $times] && [lindex $times $index] < $to} {
        set next [lindex $times $index]
        set level [lindex $values $index]
        set area [expr {$area + 0.5 * ($value + $level) * ($next - $time)}]
        set time $next
        set value $level
        incr index
    }
    set level [value_at $times $values $to]
    set area [expr {$area + 0.5 * ($value + $level) * ($to - $time)}]
    return [expr {$area / ($to - $from)}]
}

# Every crossing of a level as {time direction}, 1 rising and -1 falling
proc crossings {times values level} {
    set found {}
    set t0 [lindex $times 0]
    set v0 [lindex $values 0]
    foreach t1 [lrange $times 1 end] v1 [lrange $values 1 end] {
        if {$v0 < $level && $v1 >= $level} {
            lappend found [list [expr {$t0 + ($level - $v0) * ($t1 - $t0) / ($v1 - $v0)}] 1]
        } elseif {$v0 > $level && $v1 <= $level} {
            lappend found [list [expr {$t0 + ($level - $v0) * ($t1 - $t0) / ($v1 - $v0)}] -1]
        }
        set t0 $t1
        set v0 $v1
    }
    return $found
}

# First crossing of a level in one direction between two times, or ""
proc first_crossing {times values level direction from to} {
    set from  [clamp_time $times $from]
    set to    [clamp_time $times $to]
    set index [lsearch -sorted -real -bisect $times $from]
    set last  [expr {[lsearch -sorted -real -bisect $times $to] + 1}]
    set last  [expr {min($last, [llength $times] - 1)}]
    for {} {$index < $last} {incr index} {
        set v0 [expr {$direction * ([lindex $values $index] - $level)}]
        set v1 [expr {$direction * ([lindex $values $index+1] - $level)}]
        if {$v0 < 0 && $v1 >= 0} {
            set t0 [lindex $times $index]
            set t1 [lindex $times $index+1]
            set time [expr {$t0 + $v0 * ($t1 - $t0) / ($v0 - $v1)}]
            if {$time >= $from && $time <= $to} { return $time }
        }
    }
    return ""
}

# ----------------------------------------------------------------------------
# Statistics
# ----------------------------------------------------------------------------

# Index of the largest magnitude, the first one on a tie
proc worst_index {values} {
    if {$values eq ""} { error "no values to pick the worst from" }
    set best 0
    set index 0
    foreach value $values {
        if {abs($value) > abs([lindex $values $best])} { set best $index }
        incr index
    }
    return $best
}

proc median {values} {
    if {$values eq ""} { error "no values for a median" }
    set sorted [lsort -real $values]
    set count [llength $sorted]
    set middle [expr {$count / 2}]
    if {$count % 2} { return [lindex $sorted $middle] }
    return [expr {0.5 * ([lindex $sorted $middle-1] + [lindex $sorted $middle])}]
}

# Mean, sample standard deviation and peak-to-peak
proc spread {values} {
    set count [llength $values]
    if {$count < 2} { error "fewer than two values for a spread" }
    set mean [expr {[tcl::mathop::+ {*}$values] / double($count)}]
    set sum 0.0
    foreach value $values { set sum [expr {$sum + ($value - $mean)**2}] }
    set sigma [expr {sqrt($sum / ($count - 1))}]
    set peak [expr {[tcl::mathfunc::max {*}$values] - [tcl::mathfunc::min {*}$values]}]
    return [dict create count $count mean $mean sigma $sigma peak $peak]
}

# ----------------------------------------------------------------------------
# Measurements
# ----------------------------------------------------------------------------

# Rf's own value at each point of a sweep, as the zt_error row takes it: the
# change of V(OUT) - V(IN) over the change of Rf's current, the photocurrent
# plus the shunt's. The dark point has none.
proc own_rf {currents outputs inputs shunt} {
    set count [llength $currents]
    if {[llength $outputs] != $count || [llength $inputs] != $count} {
        error "the sweep's columns differ in length"
    }
    set drop0 [expr {[lindex $outputs 0] - [lindex $inputs 0]}]
    set feed0 [expr {[lindex $currents 0] + [lindex $inputs 0] / $shunt}]
    set values [list ""]
    foreach current [lrange $currents 1 end] output [lrange $outputs 1 end] \
            input [lrange $inputs 1 end] {
        set feed [expr {$current + $input / $shunt}]
        if {$feed == $feed0} { error "no current change through Rf at $current A" }
        lappend values [expr {($output - $input - $drop0) / ($feed - $feed0)}]
    }
    return $values
}

# DC transfer against lines through the first (dark) point, one slope per
# point (Rf's own value, or the model card's zt throughout). The chord error
# is taken up to chord_stop. The clip begins where the chord error first
# falls to -clip_drop percent, interpolated between points.
proc measure_dc {currents outputs slopes chord_stop clip_drop} {
    set count [llength $currents]
    if {$count < 3 || [llength $outputs] != $count || [llength $slopes] != $count} {
        error "too few DC points"
    }
    set i0 [lindex $currents 0]
    set v0 [lindex $outputs 0]

    # chord error
    set chords {}
    set chord_points {}
    set clip ""
    set clip_index ""
    set previous ""
    for {set index 1} {$index < $count} {incr index} {
        set current [lindex $currents $index]
        set slope [lindex $slopes $index]
        if {$slope <= 0} { error "no transimpedance to measure against at $current A" }
        set chord [expr {100.0 * (([lindex $outputs $index] - $v0) / (($current - $i0) * $slope) - 1)}]
        if {$current <= $chord_stop * (1 + 1e-9)} {
            lappend chords $chord
            lappend chord_points $index
        }
        if {$clip eq "" && $chord <= -$clip_drop} {
            set clip_index $index
            if {$previous eq ""} {
                set clip $current
            } else {
                set before [lindex $currents $index-1]
                set clip [expr {$before + ($current - $before) * ($previous + $clip_drop) / ($previous - $chord)}]
            }
        }
        set previous $chord
    }
    if {$chords eq ""} { error "no DC point up to $chord_stop A" }
    set worst [worst_index $chords]

    # best straight line
    set mean_i [expr {[tcl::mathop::+ {*}$currents] / double($count)}]
    set mean_v [expr {[tcl::mathop::+ {*}$outputs] / double($count)}]
    set sxx 0.0
    set sxy 0.0
    foreach current $currents output $outputs {
        set sxx [expr {$sxx + ($current - $mean_i)**2}]
        set sxy [expr {$sxy + ($current - $mean_i) * ($output - $mean_v)}]
    }
    set slope [expr {$sxy / $sxx}]
    set intercept [expr {$mean_v - $slope * $mean_i}]
    set deviations [lmap current $currents output $outputs {
        expr {$output - ($intercept + $slope * $current)}
    }]
    set largest [worst_index $deviations]
    set swing [expr {$slope * ([lindex $currents end] - $i0)}]

    return [dict create \
        chord_error  [lindex $chords $worst] \
        chord_index  [lindex $chord_points $worst] \
        line_slope   $slope \
        line_offset  $intercept \
        deviation    [lindex $deviations $largest] \
        deviation_index $largest \
        deviation_pct [expr {100.0 * [lindex $deviations $largest] / $swing}] \
        clip         $clip \
        clip_index   $clip_index]
}

# Settled levels, step errors and 50 % crossing delays of a square-wave
# response. The input edges are found at half the input's swing, the half
# period is the mean edge spacing, and each level is the output averaged
# over the window that ends where the next input edge starts.
proc measure_encoder {times input output zt step_current edge_time window} {
    set low  [tcl::mathfunc::min {*}$input]
    set high [tcl::mathfunc::max {*}$input]
    if {$high - $low <= 0.5 * $step_current} { error "the input has no edges" }
    set edges [crossings $times $input [expr {0.5 * ($low + $high)}]]
    set count [llength $edges]
    if {$count < 2} { error "fewer than two input edges" }
    set direction [lindex $edges 0 1]
    foreach edge $edges {
        if {[lindex $edge 1] != $direction} { error "input edges do not alternate" }
        set direction [expr {-$direction}]
    }
    set first [lindex $edges 0 0]
    set half [expr {([lindex $edges end 0] - $first) / ($count - 1)}]
    if {$half <= $window + $edge_time} { error "half period of $half s is shorter than the window" }

    # settled levels
    set end [expr {$first - 0.5 * $edge_time}]
    set levels [list [window_mean $times $output [expr {$end - $window}] $end]]
    foreach edge $edges {
        set end [expr {[lindex $edge 0] + $half - 0.5 * $edge_time}]
        lappend levels [window_mean $times $output [expr {$end - $window}] $end]
    }

    # steps and delays
    set errors {}
    set delays {}
    set index 0
    foreach edge $edges {
        lassign $edge time direction
        set before [lindex $levels $index]
        set after  [lindex $levels $index+1]
        lappend errors [expr {100.0 * ($direction * ($after - $before) / ($step_current * $zt) - 1)}]
        set crossing [first_crossing $times $output [expr {0.5 * ($before + $after)}] \
            $direction [expr {$time - 0.5 * $edge_time}] [expr {$time + $half - 0.5 * $edge_time}]]
        if {$crossing eq ""} { error "no output crossing after the input edge at $time s" }
        lappend delays [expr {$crossing - $time}]
        incr index
    }
    return [dict create edges $edges half $half levels $levels errors $errors delays $delays]
}

# Rising and falling delay spreads of a measure_encoder result
proc delay_spreads {measure} {
    set rising {}
    set falling {}
    foreach edge [dict get $measure edges] delay [dict get $measure delays] {
        if {[lindex $edge 1] > 0} { lappend rising $delay } else { lappend falling $delay }
    }
    return [dict create rising [spread $rising] falling [spread $falling]]
}

proc settled_summary {measure} {
    set errors [dict get $measure errors]
    set worst [worst_index $errors]
    set magnitudes [lmap error $errors { expr {abs($error)} }]
    return [dict create worst [lindex $errors $worst] worst_edge $worst \
        typical [median $magnitudes] \
        mean [expr {[tcl::mathop::+ {*}$errors] / double([llength $errors])}]]
}

# ----------------------------------------------------------------------------
# Figures of a waveform file
# ----------------------------------------------------------------------------
# A DC sweep is measured against Rf's own value, or against a fixed zt where
# one is given (the model's card). The check point is the end of the sweep,
# or the first point past the clip where there is one.

proc dc_figures {path {zt ""}} {
    global chord_stop clip_drop_pct diode_shunt
    set wave [read_waveform $path {v(out) i(vph) v(in)}]
    set currents [dict get $wave i(vph)]
    set outputs [dict get $wave v(out)]
    set inputs [dict get $wave v(in)]
    if {$zt eq ""} {
        set slopes [own_rf $currents $outputs $inputs $diode_shunt]
    } else {
        set slopes [lrepeat [llength $currents] $zt]
    }
    set figures [measure_dc $currents $outputs $slopes $chord_stop $clip_drop_pct]
    if {[dict get $figures clip] eq ""} {
        dict set figures check_index [expr {[llength $currents] - 1}]
    } else {
        dict set figures check_index [dict get $figures clip_index]
    }
    dict set figures currents $currents
    dict set figures outputs $outputs
    dict set figures inputs $inputs
    dict set figures slopes $slopes
    return $figures
}

proc encoder_figures {path zt} {
    global step_current edge_time settle_window
    set wave [read_waveform $path {v(out) i(vph)}]
    set figures [measure_encoder [dict get $wave scale] [dict get $wave i(vph)] \
        [dict get $wave v(out)] $zt $step_current $edge_time $settle_window]
    dict set figures stop [lindex [dict get $wave scale] end]
    dict set figures settled [settled_summary $figures]
    dict set figures spreads [delay_spreads $figures]
    return $figures
}

# ----------------------------------------------------------------------------
# Simulation
# ----------------------------------------------------------------------------

proc fit_folder {fit corner} {
    set folder [file normalize [file join $fit spec model $corner]]
    foreach name {header.spice cells.spice pelora_tia.osdi pelora_tia_model.spice} {
        if {![file isfile [file join $folder $name]]} {
            error "no $name in $folder"
        }
    }
    return $folder
}

# Run folder with the kit's start-up file and the fixture. The front end is
# the fitted model, or the transistor cells under the hand-written top.
proc prepare {folder fit view preamble settings} {
    global root env
    file delete -force $folder
    file mkdir $folder
    set kit [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]
    set init [read_text $kit]
    append init "\nset num_threads=1\n"
    if {$view eq "model"} {
        append init "osdi '[file join $fit pelora_tia.osdi]'\n"
    }
    write_text [file join $folder .spiceinit] $init

    set lines [list "* fixture.spice  Generated by records/record.tcl ($view)"]
    lappend lines {*}$preamble
    lappend lines ".include [file join $fit header.spice]"
    if {$view eq "model"} {
        lappend lines ".include [file join $fit pelora_tia_model.spice]"
    } elseif {$view eq "transistors"} {
        lappend lines ".include [file join $fit cells.spice]"
        lappend lines ".include [file join $root spice pelora_tia.spice]"
    } else {
        error "unknown view $view"
    }
    lappend lines ".include [file join $root bench sources.inc]"
    lappend lines {*}$settings
    write_text [file join $folder fixture.spice] "[join $lines \n]\n"
}

# Runs a deck of records/ in its folder and returns the wall time in s
proc simulate {folder deck} {
    global root env timeout
    if {[auto_execok ngspice] eq ""} { error "ngspice not found" }
    if {[auto_execok timeout] eq ""} { error "timeout not found" }
    file copy -force [file join $root records $deck] [file join $folder $deck]
    set env(PDK) ihp-sg13g2
    set log [file join $folder ngspice.log]
    set here [pwd]
    cd $folder
    set start [clock milliseconds]
    set status [catch {
        exec -ignorestderr timeout $timeout ngspice -b $deck >$log 2>@1
    } message options]
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    cd $here
    if {$status} {
        set reason [dict get $options -errorcode]
        if {[lindex $reason 0] ne "CHILDSTATUS"} { error $message }
        if {[lindex $reason 2] == 124} { error "ngspice timed out after $timeout s in $folder" }
        error "ngspice exit [lindex $reason 2] in $folder"
    }
    set text [read_text $log]
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*error|fatal|aborted|too small} $line]} {
            error "ngspice reported \"[string trim $line]\" in $folder"
        }
    }
    return $seconds
}

# Sentence on the runs whose operating point took ngspice's transient
# fallback, which can leave a node unsettled
proc fallback_text {runs} {
    set found {}
    foreach {label folder} $runs {
        if {[string first "Transient op started" [read_text [file join $folder ngspice.log]]] >= 0} {
            lappend found $label
        }
    }
    if {$found eq ""} {
        return [paragraph "Every run found its operating point without ngspice's transient fallback."]
    }
    return [paragraph "ngspice fell back to a transient operating point in these runs:\
        [join $found {, }]."]
}

# ----------------------------------------------------------------------------
# Document
# ----------------------------------------------------------------------------

proc number {format value} {
    set text [format $format $value]
    if {[regexp {^-0\.?0*$} $text]} { set text [string range $text 1 end] }
    return $text
}

proc title {name text} {
    set rule [string repeat = 80]
    return "$rule\n$name  $text\n$rule\n\n.. Generated by records/record.tcl. Do not edit by hand.\n"
}

proc command_text {words} {
    return "``[join $words]``"
}

# Corner and model card as the opening sections of a record
proc conditions {corner header parameters fit_command} {
    set text [section 1 "Conditions"]
    append text "\n" [paragraph "The model was fitted at corner $corner by\
        [command_text $fit_command], which leaves the corner's header, the\
        transistor netlists and the fitted model card in its run folder.\
        The corner runs at VDD = [number %.3g [dict get $header vdd]] V and\
        [number %.4g [dict get $header temp]] C with the kit's sections\
        [join [dict get $header sections] {, }]."]
    append text "\n" [paragraph "The fitted model card holds the parameters below."]
    append text "\n" [list_table "30 35 35" {Parameter "As written" "Value (SI)"} \
        [lmap {name entry} $parameters {
            list $name "``[lindex $entry 0]``" [format %.6g [lindex $entry 1]]
        }]]
    return $text
}

proc misses_section {number misses} {
    set text [section $number "Misses"]
    if {$misses eq ""} {
        append text "\n" [paragraph "No figure of this record misses its limit."]
    } else {
        append text "\n" [paragraph "The following figures miss their limits."]
        append text "\n"
        foreach miss $misses {
            set lines [split [string trimright [paragraph $miss]] \n]
            append text "- [join $lines "\n  "]\n"
        }
    }
    return $text
}

# Written through a temporary file, so that a run that fails never leaves
# half a record
proc publish {output text} {
    file mkdir [file dirname $output]
    write_text $output.tmp $text
    file rename -force $output.tmp $output
}

# ----------------------------------------------------------------------------
# DC transfer record
# ----------------------------------------------------------------------------

proc record_dc {corner fit output command} {
    global dc_stop dc_step chord_stop clip_drop_pct zt_error_limit diode_shunt
    set source [fit_folder $fit $corner]
    set header [read_header [file join $source header.spice] $corner]
    set parameters [read_card [file join $source pelora_tia_model.spice]]
    set zt [card_value $parameters zt]
    set run [file normalize [file join [file dirname $fit] dc_transfer]]
    set settings [list ".csparam sweep_stop=$dc_stop" ".csparam sweep_step=$dc_step"]

    # transistors and model
    set sweeps {}
    set times {}
    foreach view {transistors model} {
        set folder [file join $run $view]
        prepare $folder $source $view {} $settings
        dict set times $view [simulate $folder dc_transfer.sp]
        set path [file join $folder dc_transfer.txt]
        if {$view eq "model"} {
            set figures [dc_figures $path $zt]
        } else {
            set figures [dc_figures $path]
        }
        set currents [dict get $figures currents]
        if {abs([lindex $currents end] - $dc_stop) > 1e-12
                || [llength $currents] != round($dc_stop / $dc_step) + 1} {
            error "the $view sweep of $folder is incomplete"
        }
        dict set sweeps $view $figures
    }
    set measure [dict get $sweeps transistors]
    set model [dict get $sweeps model]
    set currents [dict get $measure currents]
    set outputs [dict get $measure outputs]
    set clip [dict get $measure clip]
    if {[dict get $model currents] ne $currents} {
        error "the model's sweep points differ from the transistors'"
    }

    # model against transistors
    set chord_end [lsearch -sorted -real -bisect $currents [expr {$chord_stop * (1 + 1e-9)}]]
    set check [dict get $measure check_index]
    set check_rows {}
    foreach index [lsort -integer -unique [list 0 $chord_end $check]] {
        set transistor_out [lindex $outputs $index]
        set model_out [lindex [dict get $model outputs] $index]
        lappend check_rows [list \
            [number %.2f [expr {1e6 * [lindex $currents $index]}]] \
            [number %.4f $transistor_out] [number %.4f $model_out] \
            [number %.2f [expr {1000 * ($model_out - $transistor_out)}]]]
    }

    # misses
    set chord [dict get $measure chord_error]
    set misses {}
    if {abs($chord) > $zt_error_limit} {
        lappend misses "Chord error [number %.3f $chord] % at\
            [number %.2f [expr {1e6 * [lindex $currents [dict get $measure chord_index]]}]] uA\
            on the transistors, against the zt_error limit of at most $zt_error_limit %\
            over 0 to 4 uA."
    }

    # document
    set stop_text "[number %.0f [expr {1e6 * $dc_stop}]] uA"
    set clip_text [expr {$clip eq "" ? "none below $stop_text"
                                     : "[number %.3f [expr {1e6 * $clip}]] uA"}]
    set model_clip [dict get $model clip]
    set model_clip_text [expr {$model_clip eq "" ? "none below $stop_text"
                                                 : "[number %.3f [expr {1e6 * $model_clip}]] uA"}]
    set text [title [file tail $output] "DC transfer of the front end at $corner"]
    append text "\n" [paragraph "This record is generated by records/record.tcl with\
        [command_text $command]. It sweeps the photocurrent from 0 to $stop_text in\
        steps of [number %.0f [expr {1e9 * $dc_step}]] nA through the deck\
        records/dc_transfer.sp, with the bench sources of the encoder and dc\
        testbenches around the front end. The front end is its transistors,\
        with tia_core and tia_bias both extracted (capacitance only) under\
        spice/pelora_tia.spice. Figures are from the transistors unless a table\
        says model, which is the Verilog-A model fitted at the same corner."]
    append text "\n" [conditions $corner $header $parameters [list signoff sim signoff/pelora.toml \
        model --corner $corner --out $fit -j 1]]

    append text "\n" [section 2 "Linearity"]
    append text "\n" [paragraph "The chord error is the slope from the dark point\
        to each point against Rf's own value at that point, over 0 to\
        [number %.0f [expr {1e6 * $chord_stop}]] uA, as the zt_error row takes it.\
        Rf's own value is the change of V(OUT) - V(IN) over the change of Rf's\
        current, which is the photocurrent plus the current of the photodiode's\
        [number %.0f [expr {1e-9 * $diode_shunt}]] GOhm shunt. The best straight\
        line is a least-squares fit over the whole sweep, and its deviation is\
        also given as a share of the line's swing. The clip begins where OUT\
        falls [number %.0f $clip_drop_pct] % of the ideal swing below the line of\
        slope Rf through the dark point, interpolated between sweep points.\
        The table gives the figures."]
    set chord_at [lindex $currents [dict get $measure chord_index]]
    set deviation_at [lindex $currents [dict get $measure deviation_index]]
    append text "\n" [list_table "50 50" {Figure Value} [list \
        [list "Largest chord error, 0 to [number %.0f [expr {1e6 * $chord_stop}]] uA (%)" \
            "[number %.4f $chord] at [number %.2f [expr {1e6 * $chord_at}]] uA"] \
        [list "Rf's own value at [number %.0f [expr {1e6 * $chord_stop}]] uA (kOhm)" \
            [number %.3f [expr {[lindex [dict get $measure slopes] $chord_end] / 1000}]]] \
        [list "Best-line slope (kOhm)" [number %.3f [expr {[dict get $measure line_slope] / 1000}]]] \
        [list "Best-line deviation (mV)" \
            "[number %.3f [expr {1000 * [dict get $measure deviation]}]] at\
            [number %.2f [expr {1e6 * $deviation_at}]] uA"] \
        [list "Best-line deviation (% of swing)" [number %.4f [dict get $measure deviation_pct]]] \
        [list "Clip begins" $clip_text] \
        [list "OUT at 0 uA (V)" [number %.4f [lindex $outputs 0]]] \
        [list "OUT at $stop_text (V)" [number %.4f [lindex $outputs end]]]]]

    append text "\n" [section 3 "Model"]
    append text "\n" [paragraph "The same deck was run on the model at the same\
        corner. Below its knee the model gives zt times the photocurrent\
        exactly, and its zt is the transistors' own chord to\
        [number %.0f [expr {1e6 * $chord_stop}]] uA, so the model's chord error\
        against its card's zt is near zero by construction and says nothing of\
        the transistors. The model's own figures are given in the first table."]
    set model_chord_at [lindex $currents [dict get $model chord_index]]
    append text "\n" [list_table "50 50" {Figure Value} [list \
        [list "Model's largest chord error against its card's zt,\
            0 to [number %.0f [expr {1e6 * $chord_stop}]] uA (%)" \
            "[number %.4f [dict get $model chord_error]] at\
            [number %.2f [expr {1e6 * $model_chord_at}]] uA"] \
        [list "Model's clip begins" $model_clip_text]]]
    append text "\n" [paragraph "The second table gives OUT of both at the dark\
        point, at [number %.0f [expr {1e6 * $chord_stop}]] uA and at\
        [expr {$clip eq "" ? "the end of the sweep" : "the first sweep point past the clip"}],\
        and the model less the transistors."]
    append text "\n" [list_table "25 25 25 25" \
        {"Photocurrent (uA)" "Transistors (V)" "Model (V)" "Difference (mV)"} $check_rows]

    append text "\n" [section 4 "Runs"]
    append text "\n" [paragraph "Each run used one thread. The table gives the\
        wall time of each run on the machine that wrote this record."]
    append text "\n" [list_table "40 30 30" {Run Netlist "Time (s)"} [list \
        [list "DC sweep, [llength $currents] points" transistors \
            [number %.1f [dict get $times transistors]]] \
        [list "DC sweep, [llength $currents] points" model [number %.1f [dict get $times model]]]]]
    append text "\n" [fallback_text [list transistors [file join $run transistors] \
        model [file join $run model]]]

    append text "\n" [misses_section 5 $misses]
    publish $output $text
    return [llength $misses]
}

# ----------------------------------------------------------------------------
# Encoder record
# ----------------------------------------------------------------------------

proc run_encoder {folder source view preamble stop sigma en_sigma zt} {
    global noise_seed
    prepare $folder $source $view $preamble \
        [list ".csparam stop_time=$stop" ".param noise_sigma=$sigma" ".param en_sigma=$en_sigma"]
    set seconds [simulate $folder encoder.sp]
    if {$preamble ne ""
            && ![regexp -line "^rndseed = $noise_seed\$" [read_text [file join $folder ngspice.log]]]} {
        error "the run in $folder did not take seed $noise_seed"
    }
    set figures [encoder_figures [file join $folder encoder.txt] $zt]
    if {abs([dict get $figures stop] - $stop) > 1e-12} {
        error "the run in $folder stops before $stop s"
    }
    return [list $seconds $figures]
}

proc record_encoder {corner fit output command} {
    global encoder_edges first_edge half_period edge_time step_current
    global settle_window noise_step noise_seed check_edges check_edge function_limit
    set source [fit_folder $fit $corner]
    set header [read_header [file join $source header.spice] $corner]
    set parameters [read_card [file join $source pelora_tia_model.spice]]
    set zt [card_value $parameters zt]
    set psd [card_value $parameters in_psd]
    set sigma [noise_sigma $psd $noise_step]
    set en_psd [card_value $parameters en_psd]
    set en_sigma [noise_sigma $en_psd $noise_step]
    set run [file normalize [file join [file dirname $fit] encoder]]

    # ngspice takes the first seed option of a deck and warns about the
    # header's, so the seed goes ahead of the header. Each run's echo of
    # rndseed is checked.
    set seed [list ".option seed=$noise_seed"]

    # long pattern, twice
    set stop [expr {$first_edge + $encoder_edges * $half_period}]
    set times {}
    set files {}
    foreach pass {first second} {
        lassign [run_encoder [file join $run model_$pass] $source model $seed $stop $sigma $en_sigma $zt] \
            seconds measure
        dict set times $pass $seconds
        lappend files [file join $run model_$pass encoder.txt]
    }
    set repeated [expr {[read_text [lindex $files 0]] eq [read_text [lindex $files 1]]}]
    set count [llength [dict get $measure edges]]
    if {$count != $encoder_edges} { error "$count input edges found, not $encoder_edges" }
    set settled [dict get $measure settled]
    set spreads [dict get $measure spreads]

    # transistor check, without noise
    set check_stop [expr {$first_edge + $check_edges * $half_period}]
    set checks {}
    foreach view {model transistors} {
        lassign [run_encoder [file join $run check_$view] $source $view {} $check_stop 0 0 $zt] \
            seconds short
        dict set times check_$view $seconds
        if {[llength [dict get $short edges]] != $check_edges} {
            error "the $view check run has [llength [dict get $short edges]] edges, not $check_edges"
        }
        dict set checks $view $short
    }
    set index [expr {$check_edge - 1}]
    set edge [lindex [dict get $checks model edges] $index]
    set check_rows {}
    foreach {label scale format key offset} {
        "Settled level after the edge (mV)" 1000 %.2f levels 1
        "Step of the edge (mV)"            1000 %.3f steps  0
        "50 % crossing delay (ns)"         1e9  %.2f delays 0
    } {
        set pair {}
        foreach view {model transistors} {
            set short [dict get $checks $view]
            if {$key eq "steps"} {
                set levels [dict get $short levels]
                set value [expr {[lindex $levels $index+1] - [lindex $levels $index]}]
            } else {
                set value [lindex [dict get $short $key] [expr {$index + $offset}]]
            }
            lappend pair [expr {$scale * $value}]
        }
        lassign $pair model_value transistor_value
        lappend check_rows [list $label [number $format $model_value] \
            [number $format $transistor_value] [number $format [expr {$model_value - $transistor_value}]]]
    }

    # misses
    set misses {}
    set worst [dict get $settled worst]
    set worst_edge [dict get $settled worst_edge]
    if {abs($worst) > $function_limit} {
        lappend misses "Settled error [number %.4f $worst] % at edge [expr {$worst_edge + 1}],\
            against the function row's limit of at most $function_limit %."
    }
    if {!$repeated} {
        lappend misses "The two runs with seed $noise_seed gave different waveforms,\
            so the seeded noise is not repeatable."
    }

    # document
    set text [title [file tail $output] "Encoder pattern on the model at $corner"]
    append text "\n" [paragraph "This record is generated by records/record.tcl with\
        [command_text $command]. The fitted model is driven through the deck\
        records/encoder.sp by $encoder_edges edges of a 0 to\
        [number %.0f [expr {1e6 * $step_current}]] uA photocurrent, a square wave\
        at [number %.0f [expr {1e-3 / (2 * $half_period)}]] kHz with\
        [number %.0f [expr {1e9 * $edge_time}]] ns edges from\
        [number %.0f [expr {1e6 * $first_edge}]] us to\
        [number %.0f [expr {1e6 * $stop}]] us, with the bench sources of the\
        encoder testbench around it. Figures are from the model unless a table\
        says transistors, which are the extracted core and bias block."]
    append text "\n" [conditions $corner $header $parameters [list signoff sim signoff/pelora.toml \
        model --corner $corner --out $fit -j 1]]

    append text "\n" [section 2 "Input noise"]
    append text "\n" [paragraph "The model's white input noise is silent in a\
        transient, so a current source at IN adds it as gaussian samples every\
        [number %.0f [expr {1e9 * $noise_step}]] ns, with sigma =\
        sqrt(in_psd / (2 dt)). The input voltage noise en is drawn the same way\
        from en_psd, smoothed by 5 ns, and enters IN as the current 2 pF d(en)/dt,\
        through the photodiode's capacitance. The deck ran twice with the same seed, and the\
        two waveforms were compared. The table gives the sources."]
    append text "\n" [list_table "50 50" {Figure Value} [list \
        [list "in_psd (A^2/Hz)" [format %.4g $psd]] \
        [list "Sample step dt (ns)" [number %.0f [expr {1e9 * $noise_step}]]] \
        [list "Sigma (nA)" [number %.4f [expr {1e9 * $sigma}]]] \
        [list "en_psd (V^2/Hz)" [format %.4g $en_psd]] \
        [list "Sigma of en (uV)" [number %.2f [expr {1e6 * $en_sigma}]]] \
        [list "Seed" $noise_seed] \
        [list "Two runs identical" [expr {$repeated ? "yes" : "no"}]]]]

    append text "\n" [section 3 "Settled error"]
    append text "\n" [paragraph "OUT is averaged over the last\
        [number %.0f [expr {1e9 * $settle_window}]] ns of each half period. Each\
        step between two such levels is compared with\
        [number %.0f [expr {1e6 * $step_current}]] uA through the model card's zt\
        ([number %.3f [expr {$zt / 1000}]] kOhm). The typical error is the median\
        magnitude over all edges. The table gives the figures."]
    append text "\n" [list_table "50 50" {Figure Value} [list \
        [list "Edges" $count] \
        [list "Worst settled error (%)" [number %.4f $worst]] \
        [list "Worst edge" "[expr {$worst_edge + 1}], at\
            [number %.3f [expr {1e6 * [lindex [dict get $measure edges] $worst_edge 0]}]] us"] \
        [list "Typical settled error (%)" [number %.4f [dict get $settled typical]]] \
        [list "Mean settled error (%)" [number %.4f [dict get $settled mean]]]]]

    append text "\n" [section 4 "Edge timing"]
    append text "\n" [paragraph "Each delay runs from the input edge's 50 % point\
        to OUT's crossing of the middle between the settled levels on either\
        side of it. Rising and falling edges are given apart, with the sample\
        standard deviation."]
    set rows {}
    foreach direction {rising falling} {
        set values [dict get $spreads $direction]
        lappend rows [list $direction [dict get $values count] \
            [number %.3f [expr {1e9 * [dict get $values mean]}]] \
            [number %.2f [expr {1e12 * [dict get $values sigma]}]] \
            [number %.2f [expr {1e12 * [dict get $values peak]}]]]
    }
    append text "\n" [list_table "20 20 20 20 20" \
        {Edge Count "Mean (ns)" "Sigma (ps)" "Peak-to-peak (ps)"} $rows]

    append text "\n" [section 5 "Transistor check"]
    append text "\n" [paragraph "The first $check_edges edges of the same pattern,\
        without noise, were run on the model and on the transistors at the same\
        corner. The table compares edge $check_edge, which\
        [expr {[lindex $edge 1] > 0 ? "rises" : "falls"}] at\
        [number %.2f [expr {1e6 * [lindex $edge 0]}]] us, and gives the model\
        less the transistors."]
    append text "\n" [list_table "40 20 20 20" \
        {Figure Model Transistors Difference} $check_rows]

    append text "\n" [section 6 "Runs"]
    append text "\n" [paragraph "Each run used one thread. The table gives the\
        wall time of each run on the machine that wrote this record."]
    append text "\n" [list_table "50 25 25" {Run Netlist "Time (s)"} [list \
        [list "Long pattern, first run" model [number %.1f [dict get $times first]]] \
        [list "Long pattern, second run" model [number %.1f [dict get $times second]]] \
        [list "First $check_edges edges, no noise" model [number %.1f [dict get $times check_model]]] \
        [list "First $check_edges edges, no noise" transistors \
            [number %.1f [dict get $times check_transistors]]]]]
    append text "\n" [fallback_text [list \
        "the first long run" [file join $run model_first] \
        "the second long run" [file join $run model_second] \
        "the model's check" [file join $run check_model] \
        "the transistors' check" [file join $run check_transistors]]]

    append text "\n" [misses_section 7 $misses]
    publish $output $text
    return [llength $misses]
}

# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------
# Exit 1 when the record lists a miss, 2 when no record could be written.

proc main {argv} {
    global env
    if {[llength $argv] != 4} {
        puts stderr "usage: tclsh records/record.tcl dc_transfer|encoder CORNER FIT_OUT RECORD"
        return 2
    }
    lassign $argv record corner fit output
    set command [list tclsh records/record.tcl {*}$argv]
    if {![info exists env(PDK_ROOT)]} {
        puts stderr "record.tcl: PDK_ROOT not set"
        return 2
    }
    switch -- $record {
        dc_transfer { set procedure record_dc }
        encoder     { set procedure record_encoder }
        default {
            puts stderr "record.tcl: unknown record $record"
            return 2
        }
    }
    if {[catch {$procedure $corner $fit $output $command} misses]} {
        puts stderr "record.tcl: $record at $corner: $misses"
        return 2
    }
    puts "$output: misses $misses"
    return [expr {$misses > 0}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [main $argv]
}
