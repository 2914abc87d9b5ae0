#!/usr/bin/env tclsh
# ============================================================================
# operating.tcl  Operating figures of the front end on the transistors
# ============================================================================

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root model measure.tcl]

# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------

set corners          {tt ss_cold ss_hot ff_cold ff_hot}

set photodiodes      {1p 2p 4p 6p}
set loads            {1p 5p 20p}

set psrr_spots       {1e3 1e5 1e6}
set psrr_from        1e3
set psrr_to          100e6
set zout_spots       {1e3 1e6 10e6}

# The sweep runs past the clip at 1.32 V on the lowest Rf of ff.
set sweep_stop       15e-6
set sweep_step       10e-9
set line_stop        0.5e-6
set linear_limit_pct 0.5
set supplies         {1.0 1.2 1.32}
set temperatures     {-40 27 105}
set chord_stop       4e-6

set biases           {0.5u 0.6u 0.7u 0.8u 0.9u 1u 1.1u 1.2u 1.3u 1.4u 1.5u}
set bias_nominal     1u
set bandwidth_limit  2e6
set margin_limit     50

# rdiode of bench/sources.inc, which Rf's current includes
set photodiode_shunt 1e9

# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------

proc finite {value} {
    return [expr {[string is double -strict $value] && $value == $value
                  && abs($value) < 1e300}]
}

# Rows of a wrdata file whose first column rises strictly
proc read_sweep {path columns} {
    set rows [read_table $path $columns]
    set previous ""
    foreach row $rows {
        foreach value $row {
            if {![finite $value]} { error "[file tail $path]: not a finite number: $value" }
        }
        set scale [lindex $row 0]
        if {$previous ne "" && $scale <= $previous} {
            error "[file tail $path]: the sweep does not rise at $scale"
        }
        set previous $scale
    }
    return $rows
}

proc complex_rows {path} {
    set rows [read_sweep $path 3]
    return [list [column $rows 0] [magnitudes $rows] [column $rows 1] [column $rows 2]]
}

# DC sweep of operating_dc.sp, which must have run at the given supply and
# temperature
proc dc_sweep {path vdd temperature} {
    set rows [read_sweep $path 10]
    foreach row $rows {
        if {abs([lindex $row 7] - $temperature) > 1e-6} {
            error "[file tail $path]: the run used [lindex $row 7] C, not $temperature C"
        }
        if {abs([lindex $row 9] - $vdd) > 1e-6} {
            error "[file tail $path]: the run used VDD = [lindex $row 9] V, not $vdd V"
        }
    }
    return [dict create currents [column $rows 5] outputs [column $rows 1] \
        references [column $rows 3] temperature [lindex $rows 0 7]]
}

proc read_header {path corner} {
    set text [read_text $path]
    if {[lindex [split $text \n] 0] ne "* $corner"} {
        error "$path is not the header of corner $corner"
    }
    if {[llength [regexp -all -inline -nocase -line {^\s*\.temp\s} $text]] != 1
            || ![regexp -nocase -line {^[ \t]*\.temp[ \t]+(\S+)[ \t]*$} $text -> temperature]} {
        error "no single .temp line in $path"
    }
    if {[llength [regexp -all -inline -nocase -line {^\s*\.param\s+vdd\s*=} $text]] != 1
            || ![regexp -nocase -line {^[ \t]*\.param[ \t]+vdd[ \t]*=[ \t]*(\S+)[ \t]*$} $text -> vdd]} {
        error "no single .param vdd line in $path"
    }
    set sections {}
    foreach {-> section} [regexp -all -inline -nocase -line {^\s*\.lib\s+\S+\s+(\S+)\s*$} $text] {
        if {$section ni $sections} { lappend sections $section }
    }
    foreach value [list $vdd $temperature] {
        if {![finite $value]} { error "not a number in $path: $value" }
    }
    return [dict create text $text vdd $vdd temperature $temperature sections $sections]
}

# Header text with its supply and temperature replaced
proc header_text {header vdd temperature} {
    set text [dict get $header text]
    regsub -nocase -line {^[ \t]*\.temp[ \t]+\S+[ \t]*$} $text ".temp $temperature" text
    regsub -nocase -line {^[ \t]*\.param[ \t]+vdd[ \t]*=[ \t]*\S+[ \t]*$} $text ".param vdd=$vdd" text
    return $text
}

# ----------------------------------------------------------------------------
# Measures
# ----------------------------------------------------------------------------

proc lowest_index {values} {
    if {$values eq ""} { error "no values to pick the lowest from" }
    set best 0
    set index 0
    foreach value $values {
        if {$value < [lindex $values $best]} { set best $index }
        incr index
    }
    return $best
}

proc largest_magnitude_index {values} {
    if {$values eq ""} { error "no values to pick the largest from" }
    set best 0
    set index 0
    foreach value $values {
        if {abs($value) > abs([lindex $values $best])} { set best $index }
        incr index
    }
    return $best
}

# Magnitude at a frequency, interpolated in dB over log f
proc magnitude_at {frequencies magnitudes frequency} {
    set first [lindex $frequencies 0]
    set last  [lindex $frequencies end]
    if {$frequency < $first * (1 - 1e-9) || $frequency > $last * (1 + 1e-9)} {
        error "$frequency Hz lies outside the sweep from $first to $last Hz"
    }
    set index [lsearch -sorted -real -bisect $frequencies $frequency]
    set index [expr {min(max($index, 0), [llength $frequencies] - 2)}]
    set f0 [lindex $frequencies $index]
    set f1 [lindex $frequencies $index+1]
    set m0 [lindex $magnitudes $index]
    set m1 [lindex $magnitudes $index+1]
    if {$m0 <= 0 || $m1 <= 0} { error "zero magnitude near $frequency Hz" }
    set share [expr {log($frequency / $f0) / log($f1 / $f0)}]
    return [expr {$m0 * pow($m1 / $m0, $share)}]
}

# Bandwidth, peaking and low-frequency transimpedance of a response
proc response_figures {path} {
    lassign [complex_rows $path] frequencies magnitudes
    return [dict create bandwidth [bandwidth $frequencies $magnitudes] \
        peaking [peaking_db $magnitudes] zt [lindex $magnitudes 0]]
}

# Rejection of the supply in dB, -20 log |OUT/VDD|, at the spot frequencies,
# and its lowest value over a band with the frequency where it occurs
proc rejection_figures {path spots from to} {
    lassign [complex_rows $path] frequencies magnitudes
    set rejections [lmap frequency $spots {
        expr {-20 * log10([magnitude_at $frequencies $magnitudes $frequency])}
    }]
    set band {}
    set band_frequencies {}
    foreach frequency $frequencies magnitude $magnitudes {
        if {$frequency < $from * (1 - 1e-9) || $frequency > $to * (1 + 1e-9)} { continue }
        if {$magnitude <= 0} { error "zero supply transfer at $frequency Hz" }
        lappend band [expr {-20 * log10($magnitude)}]
        lappend band_frequencies $frequency
    }
    if {[llength $band] < 2 || [lindex $band_frequencies 0] > $from * (1 + 1e-9)
            || [lindex $band_frequencies end] < $to * (1 - 1e-9)} {
        error "the sweep does not cover $from to $to Hz"
    }
    set worst [lowest_index $band]
    return [dict create spots $rejections worst [lindex $band $worst] \
        worst_frequency [lindex $band_frequencies $worst]]
}

proc impedance_figures {path spots} {
    lassign [complex_rows $path] frequencies magnitudes
    return [lmap frequency $spots { magnitude_at $frequencies $magnitudes $frequency }]
}

# Phase margin of a loop gain, 180 deg plus its phase where its magnitude
# first falls through one. The phase is unwrapped from the lowest
# frequency, where a loop of negative feedback is within 90 deg of zero.
proc phase_margin {path} {
    lassign [complex_rows $path] frequencies magnitudes reals imaginaries
    set phases {}
    foreach real $reals imaginary $imaginaries {
        set phase [expr {atan2($imaginary, $real) * 180 / acos(-1)}]
        if {$phases ne ""} {
            set previous [lindex $phases end]
            while {$phase - $previous > 180} { set phase [expr {$phase - 360}] }
            while {$phase - $previous < -180} { set phase [expr {$phase + 360}] }
        }
        lappend phases $phase
    }
    if {abs([lindex $phases 0]) > 90} {
        error "[file tail $path]: the loop gain starts at [format %.1f [lindex $phases 0]] deg"
    }
    if {[lindex $magnitudes 0] < 1} { error "[file tail $path]: the loop gain starts below one" }
    set index 1
    foreach frequency [lrange $frequencies 1 end] magnitude [lrange $magnitudes 1 end] {
        if {$magnitude < 1} {
            set level0 [expr {20 * log10([lindex $magnitudes $index-1])}]
            set level1 [expr {20 * log10($magnitude)}]
            set share [expr {$level0 / ($level0 - $level1)}]
            set f0 [lindex $frequencies $index-1]
            set crossing [expr {$f0 * pow($frequency / $f0, $share)}]
            set p0 [lindex $phases $index-1]
            set phase [expr {$p0 + $share * ([lindex $phases $index] - $p0)}]
            return [dict create margin [expr {180 + $phase}] crossing $crossing]
        }
        incr index
    }
    error "[file tail $path]: the loop gain never falls below one"
}

# Chord error of a photocurrent sweep against Rf, as the dc testbench takes
# it, in percent with its sign. Rf carries the photocurrent and the
# photodiode shunt's current.
proc feedback_chord_error {path shunt} {
    set rows [read_sweep $path 6]
    set currents [column $rows 5]
    set outputs  [column $rows 1]
    set inputs   [column $rows 3]
    set i0 [lindex $currents 0]
    set o0 [lindex $outputs 0]
    set v0 [lindex $inputs 0]
    set errors {}
    foreach current [lrange $currents 1 end] output [lrange $outputs 1 end] \
            input [lrange $inputs 1 end] {
        set zt [expr {($output - $o0) / ($current - $i0)}]
        set feedback [expr {(($output - $input) - ($o0 - $v0))
                            / ($current - $i0 + ($input - $v0) / $shunt)}]
        if {$feedback <= 0} { error "[file tail $path]: no feedback resistance at $current A" }
        lappend errors [expr {100.0 * ($zt / $feedback - 1)}]
    }
    return [lindex $errors [largest_magnitude_index $errors]]
}

# Chord transimpedance from the dark point to a photocurrent
proc chord_zt {sweep stop} {
    set currents [dict get $sweep currents]
    set outputs  [dict get $sweep outputs]
    if {abs([lindex $currents 0]) > 1e-12} { error "the sweep does not start in the dark" }
    return [expr {([value_at $currents $outputs $stop] - [lindex $outputs 0]) / $stop}]
}

# Linear range of a DC transfer. The small-signal line runs through the dark
# point with the chord slope to line_stop, and the range ends where the chord
# error against it first reaches the limit, interpolated between points. The
# sweep must end past the clip, with OUT flat over its last tenth.
proc linear_range {sweep line_stop limit_pct} {
    set currents   [dict get $sweep currents]
    set outputs    [dict get $sweep outputs]
    set references [dict get $sweep references]
    set count [llength $currents]
    if {abs([lindex $currents 0]) > 1e-12} { error "the sweep does not start in the dark" }
    set dark [lindex $outputs 0]
    set slope [expr {([value_at $currents $outputs $line_stop] - $dark) / $line_stop}]
    if {$slope <= 0} { error "OUT does not rise with the photocurrent" }

    # clip
    set tail [expr {$count - $count / 10 - 1}]
    set top [expr {([lindex $outputs end] - [lindex $outputs $tail])
                   / ([lindex $currents end] - [lindex $currents $tail])}]
    if {$top > 0.1 * $slope} { error "the sweep ends before the clip" }
    set swings [lmap output $outputs reference $references { expr {$output - $reference} }]
    set clip [tcl::mathfunc::max {*}$swings]

    # first point at the limit
    set previous 0.0
    for {set index 1} {$index < $count} {incr index} {
        set current [lindex $currents $index]
        set error [expr {100.0 * (([lindex $outputs $index] - $dark) / ($slope * $current) - 1)}]
        if {abs($error) >= $limit_pct} {
            set level [expr {$error > 0 ? $limit_pct : -$limit_pct}]
            set share [expr {$index == 1 ? 1.0 : ($level - $previous) / ($error - $previous)}]
            set before [expr {$index - 1}]
            set at [expr {[lindex $currents $before] + $share * ($current - [lindex $currents $before])}]
            set swing [expr {[lindex $swings $before]
                             + $share * ([lindex $swings $index] - [lindex $swings $before])}]
            return [dict create slope $slope current $at swing $swing sign $level clip $clip]
        }
        set previous $error
    }
    error "the chord error never reaches $limit_pct %"
}

# Drift of the transimpedance in ppm/K against its value at the reference
# temperature, over the whole span and over each half
proc drift_figures {temperatures zts reference} {
    if {[llength $temperatures] != 3 || [llength $zts] != 3} {
        error "three temperatures are needed for the drift"
    }
    lassign $temperatures cold middle hot
    if {$middle != $reference || !($cold < $middle && $middle < $hot)} {
        error "temperatures $temperatures do not bracket $reference C"
    }
    lassign $zts zt_cold zt_middle zt_hot
    set scale [expr {1e6 / $zt_middle}]
    return [dict create \
        span [expr {$scale * ($zt_hot - $zt_cold) / ($hot - $cold)}] \
        cold [expr {$scale * ($zt_middle - $zt_cold) / ($middle - $cold)}] \
        hot  [expr {$scale * ($zt_hot - $zt_middle) / ($hot - $middle)}]]
}

# Span of IBIAS around its nominal value in which every corner meets both
# limits. Each point holds a list of {bandwidth margin} pairs, one a corner.
# An end of the span at the end of the sweep is marked open.
proc bias_span {biases nominal points bandwidth_limit margin_limit} {
    set passes {}
    set worst {}
    foreach point $points {
        if {$point eq ""} { error "a bias point without corners" }
        foreach value [concat {*}$point] {
            if {![finite $value]} { error "not a number at a bias point: \"$value\"" }
        }
        set bandwidths [lmap pair $point { lindex $pair 0 }]
        set margins    [lmap pair $point { lindex $pair 1 }]
        set bandwidth  [lindex $bandwidths [lowest_index $bandwidths]]
        set margin     [lindex $margins [lowest_index $margins]]
        lappend worst [list $bandwidth $margin]
        lappend passes [expr {$bandwidth >= $bandwidth_limit && $margin >= $margin_limit}]
    }
    set values [lmap bias $biases { spice_value $bias }]
    set centre [lsearch -exact -real $values [spice_value $nominal]]
    if {$centre < 0 || [llength $values] != [llength $points]} {
        error "the bias sweep does not hold the nominal $nominal"
    }
    if {![lindex $passes $centre]} { error "the nominal bias misses a limit" }
    set low $centre
    while {$low > 0 && [lindex $passes $low-1]} { incr low -1 }
    set high $centre
    while {$high < [llength $passes] - 1 && [lindex $passes $high+1]} { incr high }
    return [dict create low [lindex $values $low] high [lindex $values $high] \
        low_open [expr {$low == 0}] high_open [expr {$high == [llength $passes] - 1}] \
        worst $worst]
}

proc spice_value {text} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    if {![regexp -nocase {^([+-]?[0-9.]+(?:e[+-]?[0-9]+)?)(meg|[tgkmunpf])?$} $text -> mantissa suffix]
            || ![string is double -strict $mantissa]} {
        error "not a number: $text"
    }
    if {$suffix eq ""} { return [expr {double($mantissa)}] }
    return [expr {$mantissa * [dict get $scales [string tolower $suffix]]}]
}

# ----------------------------------------------------------------------------
# Simulation
# ----------------------------------------------------------------------------

proc fit_folder {build corner} {
    set folder [file normalize [file join $build $corner fit spec model $corner]]
    foreach name {header.spice cells.spice} {
        if {![file isfile [file join $folder $name]]} { error "no $name in $folder" }
    }
    return $folder
}

# Run folder with the kit's start-up file, the header with the run's supply
# and temperature, the fixture and the control settings
proc prepare {folder source header vdd temperature controls} {
    global root env
    file delete -force $folder
    file mkdir $folder
    set init [read_text [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]]
    write_text [file join $folder .spiceinit] "$init\nset num_threads=1\n"
    write_text [file join $folder header.spice] [header_text $header $vdd $temperature]

    set lines [list "* fixture.spice  Generated by records/operating.tcl"]
    lappend lines ".include [file join $folder header.spice]"
    lappend lines ".include [file join $source cells.spice]"
    lappend lines ".include [file join $root spice pelora_tia.spice]"
    lappend lines ".include [file join $root bench sources.inc]"
    global sweep_stop sweep_step
    lappend lines ".csparam sweep_stop=$sweep_stop" ".csparam sweep_step=$sweep_step"
    write_text [file join $folder fixture.spice] "[join $lines \n]\n"
    write_text [file join $folder settings.inc] "[join $controls \n]\n"
    file copy -force [file join $root bench tian.inc] $folder
}

# Runs a deck of records/ in its folder and returns the wall time in s
proc simulate {folder deck} {
    global root env
    file copy -force [file join $root records $deck] [file join $folder $deck]
    set env(PDK) ihp-sg13g2
    set log [file join $folder ngspice.log]
    set here [pwd]
    cd $folder
    set start [clock milliseconds]
    set status [catch { exec -ignorestderr ngspice -b $deck >$log 2>@1 } message options]
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    cd $here
    if {$status} {
        set reason [dict get $options -errorcode]
        if {[lindex $reason 0] ne "CHILDSTATUS"} { error $message }
        error "ngspice exit [lindex $reason 2] on $deck in $folder"
    }
    set text [read_text $log]
    if {![regexp -line "^Circuit: \\* [file rootname $deck]\\.sp " $text]} {
        error "$deck did not load in $folder"
    }
    # ngspice may put a message behind other output on one line, so the
    # words are searched anywhere in it.
    foreach line [split $text \n] {
        if {[regexp -nocase {\merror\M|fatal|aborted|too small|not available|no such} $line]} {
            error "ngspice reported \"[string trim $line]\" on $deck in $folder"
        }
    }
    return $seconds
}

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

proc say {text} {
    puts $text
    flush stdout
}

proc ngspice_list {name values} {
    return "set $name = ( [join $values] )"
}

proc run_corner {build corner header} {
    global photodiodes loads biases psrr_spots psrr_from psrr_to zout_spots
    global photodiode_shunt times
    set source [fit_folder $build $corner]
    set run [file normalize [file join $build $corner operating]]
    set vdd [dict get $header vdd]
    set temperature [dict get $header temperature]
    set figures [dict create]

    # photodiode and load
    set folder [file join $run ac]
    prepare $folder $source $header $vdd $temperature \
        [list [ngspice_list photodiodes $photodiodes] [ngspice_list loads $loads]]
    say "$corner: response against photodiode and load"
    dict set times "$corner, response grid" [simulate $folder operating_ac.sp]
    set row 0
    foreach photodiode $photodiodes {
        incr row
        set column 0
        foreach load $loads {
            incr column
            dict set figures grid $photodiode $load \
                [response_figures [file join $folder ac_${row}_${column}.txt]]
        }
    }

    # supply rejection and output impedance
    set folder [file join $run psrr]
    prepare $folder $source $header $vdd $temperature {}
    say "$corner: supply rejection"
    dict set times "$corner, supply rejection" [simulate $folder operating_psrr.sp]
    dict set figures psrr [rejection_figures [file join $folder psrr.txt] \
        $psrr_spots $psrr_from $psrr_to]

    set folder [file join $run zout]
    prepare $folder $source $header $vdd $temperature {}
    say "$corner: output impedance"
    dict set times "$corner, output impedance" [simulate $folder operating_zout.sp]
    dict set figures zout [impedance_figures [file join $folder zout.txt] $zout_spots]

    # bias current
    set folder [file join $run bias]
    prepare $folder $source $header $vdd $temperature [list [ngspice_list biases $biases]]
    say "$corner: bias current"
    dict set times "$corner, bias sweep" [simulate $folder operating_bias.sp]
    set point 0
    foreach bias $biases {
        incr point
        set response [response_figures [file join $folder ac_$point.txt]]
        set loop [phase_margin [file join $folder loop_$point.txt]]
        dict set figures bias $bias [dict merge $response $loop [dict create \
            zt_error [feedback_chord_error [file join $folder dc_$point.txt] $photodiode_shunt]]]
    }
    return $figures
}

# DC transfer at a supply and temperature, in its own folder
proc run_dc {build corner header vdd temperature label} {
    global times
    set source [fit_folder $build $corner]
    set folder [file normalize [file join $build $corner operating dc_${vdd}V_${temperature}C]]
    prepare $folder $source $header $vdd $temperature {}
    say "$corner: DC transfer at $vdd V and $temperature C"
    dict set times "$label, DC transfer" [simulate $folder operating_dc.sp]
    return [dc_sweep [file join $folder dc.txt] $vdd $temperature]
}

# ----------------------------------------------------------------------------
# Document
# ----------------------------------------------------------------------------

proc number {format value} {
    set text [format $format $value]
    if {[regexp {^-0\.?0*$} $text]} { set text [string range $text 1 end] }
    return $text
}

proc capacitance_text {text} {
    return [number %g [expr {[spice_value $text] * 1e12}]]
}

proc current_text {text} {
    return [number %.1f [expr {[spice_value $text] * 1e6}]]
}

proc commit_text {} {
    global root output
    if {[catch { exec git -C $root rev-parse --short HEAD } commit]} {
        error "no commit: $commit"
    }
    set changes [exec git -C $root status --porcelain --untracked-files=no]
    set relative [string range [file normalize $output] [string length $root/] end]
    foreach line [split $changes \n] {
        if {$line ne "" && [string range $line 3 end] ne $relative} {
            return "$commit with local changes"
        }
    }
    return $commit
}

proc document {headers results dc_runs drift span commit} {
    global corners photodiodes loads psrr_spots psrr_from psrr_to zout_spots
    global sweep_stop sweep_step line_stop linear_limit_pct supplies temperatures
    global chord_stop biases bias_nominal bandwidth_limit margin_limit times output
    set rule [string repeat = 80]
    set text "$rule\n[file tail $output]  Operating figures of the front end\n$rule\n\n"
    append text ".. Generated by records/operating.tcl. Do not edit by hand.\n\n"

    append text [section 1 "Conditions"]
    append text "\n" [paragraph "This record is generated by records/operating.tcl,\
        which ``make operating`` runs as ``tclsh records/operating.tcl build/records\
        doc/records/operating.rst`` after the model bench has made its run folder\
        at each corner with ``signoff sim signoff/pelora.toml model --corner C\
        --out build/records/C/fit -j 1``. The run was made at commit $commit.\
        The view is extracted tia_core and tia_bias, with the ALC's DAC,\
        comparator and standard cells as schematics, as in the model\
        bench's transistor runs."]
    append text "\n" [paragraph "The front end is pelora_tia_idle of\
        spice/pelora_tia.spice between the sources and loads of the testbenches\
        (2 pF and 1 GOhm at IN, 5 pF at OUT, 1 uA into IBIAS, VREF through\
        1 kOhm), with ALC held low through 1 kOhm. Only the bias sweep places\
        pelora_tia_fe, with the logic's outputs held as pelora_tia_idle holds\
        them, so that a Tian probe can open the loop between FB and IN. Every\
        run used one ngspice thread. The corners are listed in the table below."]
    set rows {}
    foreach corner $corners {
        set header [dict get $headers $corner]
        lappend rows [list $corner [number %.2f [dict get $header vdd]] \
            [number %g [dict get $header temperature]] [join [dict get $header sections] {, }]]
    }
    append text "\n" [list_table "15 12 15 58" {Corner "VDD (V)" "Temperature (C)" "Kit sections"} $rows]

    # bandwidth and peaking
    append text "\n" [section 2 "Bandwidth and peaking"]
    append text "\n" [paragraph "The transimpedance response was run at 0 uA from\
        1 kHz to 1 GHz at 50 points a decade, with the photodiode capacitance at\
        IN and the load at OUT set in place of the bench's 2 pF and 5 pF. The\
        -3 dB frequency is taken against the response at 1 kHz and interpolated\
        in dB over log f, and the peaking is the highest point of the response\
        above it."]
    set heading [concat {"Photodiode (pF)" "Load (pF)"} $corners]
    foreach key {bandwidth peaking} scale {1e-6 1} format {%.2f %.2f} {
        set rows {}
        foreach photodiode $photodiodes {
            foreach load $loads {
                set row [list [capacitance_text $photodiode] [capacitance_text $load]]
                foreach corner $corners {
                    lappend row [number $format [expr {$scale * [dict get $results $corner grid \
                        $photodiode $load $key]}]]
                }
                lappend rows $row
            }
        }
        if {$key eq "peaking"} {
            append text "\n" [paragraph "The peaking in dB is listed in the table below."]
        } else {
            append text "\n" [paragraph "The -3 dB bandwidth in MHz is listed in the table\
                below."]
        }
        append text "\n" [list_table "16 14 14 14 14 14 14" $heading $rows]
    }

    # supply rejection
    append text "\n" [section 3 "Supply rejection"]
    append text "\n" [paragraph "VDD carried 1 V of AC at 0 uA, with the bias\
        source hanging from VDD as in every testbench. The rejection is\
        -20 log10 of the magnitude of V(OUT)/V(VDD), so a larger figure is\
        better. The lowest rejection over [number %g [expr {$psrr_from / 1e3}]] kHz\
        to [number %g [expr {$psrr_to / 1e6}]] MHz is taken at the sweep's\
        points, 50 a decade. The figures are listed in the table below."]
    set rows {}
    foreach corner $corners {
        set psrr [dict get $results $corner psrr]
        set row [list $corner]
        foreach value [dict get $psrr spots] { lappend row [number %.1f $value] }
        lappend row [number %.1f [dict get $psrr worst]] \
            [number %.2f [expr {[dict get $psrr worst_frequency] / 1e6}]]
        lappend rows $row
    }
    append text "\n" [list_table "20 16 16 16 16 16" \
        {Corner "1 kHz (dB)" "100 kHz (dB)" "1 MHz (dB)" "Lowest (dB)" "At (MHz)"} $rows]

    # output impedance
    append text "\n" [section 4 "Output impedance"]
    append text "\n" [paragraph "A 1 A AC current was driven into OUT at 0 uA with\
        the bench's 5 pF load in place, so the impedance includes the load. It\
        is interpolated in dB over log f between the sweep's points. The\
        magnitudes are listed in the table below."]
    set rows {}
    foreach corner $corners {
        lappend rows [concat $corner [lmap value [dict get $results $corner zout] {
            number %.1f $value
        }]]
    }
    append text "\n" [list_table "25 25 25 25" \
        {Corner "1 kHz (Ohm)" "1 MHz (Ohm)" "10 MHz (Ohm)"} $rows]

    # linear range
    append text "\n" [section 5 "Linear output range"]
    append text "\n" [paragraph "The photocurrent was swept from 0 to\
        [number %g [expr {$sweep_stop * 1e6}]] uA in steps of\
        [number %g [expr {$sweep_step * 1e9}]] nA, past the clip at every run,\
        which the measure checks by a flat OUT over the last tenth of the\
        sweep. The small-signal line runs through the dark point with the slope\
        of the chord to [number %g [expr {$line_stop * 1e6}]] uA. The linear\
        range ends where the chord error against that line first reaches\
        [number %g $linear_limit_pct] %, interpolated between points, and the\
        output there is given as OUT - VREF. The highest OUT - VREF of the\
        sweep is the overload clip, given apart. The runs at 1.0 V and 1.32 V\
        are tt at 27 C. The figures are listed in the table below."]
    set rows {}
    foreach run $dc_runs {
        lassign $run label vdd temperature range
        lappend rows [list $label [number %.2f $vdd] [number %g $temperature] \
            [number %.3f [expr {[dict get $range slope] / 1e3}]] \
            [number %.3f [expr {[dict get $range current] * 1e6}]] \
            [number %.1f [expr {[dict get $range swing] * 1e3}]] \
            [expr {[dict get $range sign] < 0 ? "below" : "above"}] \
            [number %.1f [expr {[dict get $range clip] * 1e3}]]]
    }
    append text "\n" [list_table "13 10 13 14 12 14 10 14" \
        {Run "VDD (V)" "Temperature (C)" "Small-signal slope (kOhm)" "Linear to (uA)"
         "OUT - VREF there (mV)" "Side of the line" "Clip, OUT - VREF (mV)"} $rows]

    # drift
    append text "\n" [section 6 "Transimpedance drift"]
    append text "\n" [paragraph "The transimpedance is the DC chord from 0 to\
        [number %g [expr {$chord_stop * 1e6}]] uA of the sweep of section 5, at\
        tt and 1.2 V. The run's header carries the temperature in place of the\
        corner's, and each run reads back the temperature that ngspice used,\
        which must equal it. The chords are listed in the table below."]
    set rows {}
    foreach temperature $temperatures zt [dict get $drift zts] used [dict get $drift used] {
        lappend rows [list [number %g $temperature] [number %g $used] [number %.4f [expr {$zt / 1e3}]]]
    }
    append text "\n" [list_table "30 35 35" \
        {"Temperature (C)" "Read back (C)" "Chord, 0 to 4 uA (kOhm)"} $rows]
    append text "\n" [paragraph "The drift against the chord at 27 C is listed in\
        the table below."]
    lassign $temperatures cold middle hot
    set figures [dict get $drift figures]
    append text "\n" [list_table "50 50" {Span "Drift (ppm/K)"} [list \
        [list "$cold C to $hot C" [number %.1f [dict get $figures span]]] \
        [list "$cold C to $middle C" [number %.1f [dict get $figures cold]]] \
        [list "$middle C to $hot C" [number %.1f [dict get $figures hot]]]]]

    # bias current
    append text "\n" [section 7 "Bias current"]
    append text "\n" [paragraph "The bias current of bench/bias_source.inc\
        ([current_text $bias_nominal] uA) was set to each value below at every\
        corner. At each value the transimpedance response was run at 0 uA, the\
        loop gain by the Tian probe of bench/tian.inc between FB and IN at\
        0 uA, and a DC sweep from 0 to 4 uA in 0.5 uA steps for the\
        transimpedance error against Rf as the dc testbench takes it, the\
        largest with its sign. The phase margin is 180 deg plus the loop\
        gain's phase where its magnitude first falls through one."]
    set heading [concat {"IBIAS (uA)"} $corners]
    foreach key {bandwidth peaking margin zt_error} scale {1e-6 1 1 1} \
            format {%.2f %.2f %.1f %.3f} \
            name {"-3 dB bandwidth in MHz" "peaking in dB" "phase margin in deg"
                  "transimpedance error in %"} {
        set rows {}
        foreach bias $biases {
            set row [list [current_text $bias]]
            foreach corner $corners {
                lappend row [number $format [expr {$scale * [dict get $results $corner bias $bias $key]}]]
            }
            lappend rows $row
        }
        append text "\n" [paragraph "The $name is listed in the table below."]
        append text "\n" [list_table "25 15 15 15 15 15" $heading $rows]
    }
    set low  "[number %.1f [expr {[dict get $span low] * 1e6}]] uA"
    set high "[number %.1f [expr {[dict get $span high] * 1e6}]] uA"
    set ends {}
    if {[dict get $span low_open]} { lappend ends "the lowest" }
    if {[dict get $span high_open]} { lappend ends "the highest" }
    set sentence "Every corner keeps the bandwidth at\
        [number %g [expr {$bandwidth_limit / 1e6}]] MHz or more and the phase\
        margin at $margin_limit deg or more with IBIAS from $low to $high."
    if {$ends ne ""} {
        append sentence " The span ends at [join $ends { and }] point of the\
            sweep, so the allowed range may reach further."
    }
    append text "\n" [paragraph $sentence]

    # runs
    append text "\n" [section 8 "Runs"]
    append text "\n" [paragraph "The table gives the wall time of each run on\
        the machine that wrote this record, one ngspice thread each."]
    set rows {}
    dict for {label seconds} $times {
        lappend rows [list $label [number %.1f $seconds]]
    }
    append text "\n" [list_table "70 30" {Run "Time (s)"} $rows]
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
# Main
# ----------------------------------------------------------------------------

proc operating {build} {
    global corners supplies temperatures line_stop linear_limit_pct chord_stop
    global biases bias_nominal bandwidth_limit margin_limit
    foreach tool {ngspice git} {
        if {[auto_execok $tool] eq ""} { error "$tool not found" }
    }
    set commit [commit_text]

    set headers [dict create]
    foreach corner $corners {
        dict set headers $corner [read_header \
            [file join [fit_folder $build $corner] header.spice] $corner]
    }

    # corners
    set results [dict create]
    set corner_runs {}
    foreach corner $corners {
        set header [dict get $headers $corner]
        dict set results $corner [run_corner $build $corner $header]
        set vdd [dict get $header vdd]
        set temperature [dict get $header temperature]
        set sweep [run_dc $build $corner $header $vdd $temperature $corner]
        dict set sweeps $corner $sweep
        dict set corner_runs $corner [list $corner $vdd $temperature \
            [linear_range $sweep $line_stop $linear_limit_pct]]
    }

    # supplies and temperatures at tt
    set tt [dict get $headers tt]
    set typical_vdd [dict get $tt vdd]
    set typical_temperature [dict get $tt temperature]
    if {[lsearch -exact -real $supplies $typical_vdd] < 0} {
        error "the supplies $supplies do not hold the tt corner's $typical_vdd V"
    }
    set dc_runs {}
    foreach vdd $supplies {
        if {$vdd == $typical_vdd} {
            lappend dc_runs [dict get $corner_runs tt]
            continue
        }
        set sweep [run_dc $build tt $tt $vdd $typical_temperature "tt at $vdd V"]
        lappend dc_runs [list "tt at $vdd V" $vdd $typical_temperature \
            [linear_range $sweep $line_stop $linear_limit_pct]]
    }
    dict for {corner run} $corner_runs {
        if {$corner ne "tt"} { lappend dc_runs $run }
    }
    set zts {}
    set used {}
    foreach temperature $temperatures {
        if {$temperature == $typical_temperature} {
            set sweep [dict get $sweeps tt]
        } else {
            set sweep [run_dc $build tt $tt $typical_vdd $temperature "tt at $temperature C"]
        }
        lappend zts [chord_zt $sweep $chord_stop]
        lappend used [dict get $sweep temperature]
    }
    set drift [dict create zts $zts used $used \
        figures [drift_figures $temperatures $zts $typical_temperature]]

    # bias span
    set points {}
    foreach bias $biases {
        lappend points [lmap corner $corners {
            list [dict get $results $corner bias $bias bandwidth] \
                [dict get $results $corner bias $bias margin]
        }]
    }
    set span [bias_span $biases $bias_nominal $points $bandwidth_limit $margin_limit]
    return [document $headers $results $dc_runs $drift $span $commit]
}

proc main {argv} {
    global env output times
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh records/operating.tcl BUILD RECORD"
        return 2
    }
    lassign $argv build output
    if {![info exists env(PDK_ROOT)]} {
        puts stderr "operating.tcl: PDK_ROOT not set"
        return 2
    }
    set times [dict create]
    if {[catch { operating $build } text]} {
        puts stderr "operating.tcl: $text"
        return 2
    }
    publish $output $text
    puts "$output: written"
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [main $argv]
}
