#!/usr/bin/env tclsh
# ============================================================================
# fit.tcl  Model bench: fit the Verilog-A model and compare it
# ============================================================================
# Run by signoff at each corner. The optional argument --top FILE replaces
# spice/pelora_tia.spice, so that the own tests can place a stand-in.

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root model measure.tcl]

proc environment {name} {
    global env
    if {![info exists env($name)] || $env($name) eq ""} { error "$name is not set" }
    return $env($name)
}

set top [file join $root spice pelora_tia.spice]
if {[llength $argv] == 2 && [lindex $argv 0] eq "--top"} {
    set top [file normalize [lindex $argv 1]]
} elseif {[llength $argv] != 0} {
    error "usage: fit.tcl ?--top FILE?"
}
foreach path [list $top [file join $root model pelora_tia.va]] {
    if {![file isfile $path]} { error "missing file $path" }
}

set dir     [file normalize [environment SIGNOFF_DIR]]
set header  [environment SIGNOFF_HEADER]
set netlist [environment SIGNOFF_NETLIST]
set vdd     [environment SIGNOFF_VDD]
set kit     [file join [environment PDK_ROOT] ihp-sg13g2 libs.tech ngspice]
set env(PDK) ihp-sg13g2
foreach tool {ngspice openvaf} {
    if {[auto_execok $tool] eq ""} { error "$tool not found" }
}

# ----------------------------------------------------------------------------
# Run folders
# ----------------------------------------------------------------------------
# Each view gets its own folder with the kit's start-up file, the decks and a
# dut.inc that places the front end between the bench sources, with ammeters
# in its supply and bias pins.

proc prepare {folder includes osdi} {
    global root kit
    file mkdir $folder
    set init [list [read_text [file join $kit .spiceinit]] "set num_threads=1"]
    if {$osdi ne ""} { lappend init "osdi '$osdi'" }
    write_text [file join $folder .spiceinit] "[join $init \n]\n"

    set lines [lmap path $includes { string cat ".include " $path }]
    lappend lines ".include [file join $root bench sources.inc]"
    lappend lines "vidd   vdd   dut_vdd   0"
    lappend lines "vibias ibias dut_ibias 0"
    lappend lines "valc alc vss 0"
    lappend lines "xdut dut_vdd vss dut_ibias vref in out pd alc pelora_tia_idle"
    write_text [file join $folder dut.inc] "[join $lines \n]\n"

    foreach deck {dc ac noise step} {
        file copy -force [file join $root model $deck.sp] $folder
    }
}

# Runs one deck and returns its printed figures. A deck that does not load,
# reports an error or leaves ngspice with a non-zero status fails the bench.
proc simulate {folder deck} {
    set log [file join $folder $deck.log]
    set status [catch {
        exec -ignorestderr sh -c "cd '$folder' && ngspice -b $deck.sp" >$log 2>@1
    } message]
    set text [read_text $log]
    if {$status} { error "ngspice failed on $deck.sp in $folder" }
    if {![string match "*Circuit: * $deck.sp *" $text]} {
        error "$deck.sp did not load in $folder"
    }
    if {[regexp -line {^\s*Error|fatal error|Netlist line no\.} $text line]} {
        error "$deck.sp in $folder: $line"
    }
    return [parse_figures $text]
}

proc run_view {folder} {
    set figures {}
    foreach deck {dc ac noise step} {
        set figures [dict merge $figures [simulate $folder $deck]]
    }
    return $figures
}

# ----------------------------------------------------------------------------
# Measures of one view
# ----------------------------------------------------------------------------
# wrdata writes the sweep before every vector, so the DC table has ten
# columns: current, OUT, current, VREF, current, supply, current, IBIAS pin
# voltage, current, IBIAS pin current.

proc measure {folder figures} {
    set table    [read_table [file join $folder dc.txt] 10]
    set currents [column $table 0]
    set outs     [column $table 1]
    set out_0    [value_at $currents $outs 0]
    set zt       [expr {([value_at $currents $outs 4e-6] - $out_0) / 4e-6}]
    if {$zt <= 0} { error "OUT does not rise with the photocurrent" }
    lassign [clip_levels $currents $outs $zt] vlow vhigh
    set result [dict create zt $zt vlow $vlow vhigh $vhigh \
        vos      [expr {$out_0 - [value_at $currents [column $table 3] 0]}] \
        idd      [value_at $currents [column $table 5] 0] \
        rbias    [expr {[value_at $currents [column $table 7] 0]
                        / [value_at $currents [column $table 9] 0]}] \
        idd_pd   [figure $figures idd_pd] \
        out_pd   [figure $figures out_pd] \
        in_0ua   [figure $figures in_0ua] \
        in_4ua   [figure $figures in_4ua]]

    foreach level {0ua 4ua} {
        set rows [read_table [file join $folder ac_$level.txt] 3]
        set frequencies [column $rows 0]
        set magnitudes  [magnitudes $rows]
        set f3 [bandwidth $frequencies $magnitudes]
        lassign [fit_poles $frequencies $magnitudes $f3] f0 q
        dict set result bw_$level   $f3
        dict set result peak_$level [peaking_db $magnitudes]
        dict set result f0_$level   $f0
        dict set result q_$level    $q
    }

    set rows [read_table [file join $folder step.txt] 2]
    dict set result delay [step_delay [column $rows 0] [column $rows 1] 1.01e-6]
    return $result
}

# ----------------------------------------------------------------------------
# Transistors
# ----------------------------------------------------------------------------

set transistors [file join $dir transistors]
prepare $transistors [list $header $netlist $top] ""
set measured [measure $transistors [run_view $transistors]]

# ----------------------------------------------------------------------------
# Fit
# ----------------------------------------------------------------------------
# One pair of poles serves both light levels, so it is the mean of the two
# fits.

proc write_card {path card} {
    global env
    set lines [list \
        "* pelora_tia_model.spice  Fitted model of the front end at $env(SIGNOFF_CORNER)" \
        "* Generated by model/fit.tcl from the transistor runs in transistors/." \
        ".subckt pelora_tia_idle VDD VSS IBIAS VREF IN OUT PD ALC" \
        "ndut VDD VSS IBIAS VREF IN OUT PD pelora_fit" \
        ".ends pelora_tia_idle" \
        ".model pelora_fit pelora_tia"]
    dict for {name value} $card {
        lappend lines [format "+ %-8s = %.6e" $name $value]
    }
    write_text $path "[join $lines \n]\n"
}

dict with measured {
    set f0       [expr {($f0_0ua + $f0_4ua) / 2}]
    set q        [expr {($q_0ua + $q_4ua) / 2}]
    set headroom [expr {$vdd - $vhigh}]
    set card [dict create zt $zt vos $vos f0 $f0 q $q vlow $vlow \
        headroom $headroom in_psd 0 idd $idd idd_pd [expr {max($idd_pd, 0)}] \
        rbias $rbias]
}

set osdi [file join $dir pelora_tia.osdi]
if {[catch {
    exec openvaf [file join $root model pelora_tia.va] -o $osdi 2>@1
} message]} {
    error "openvaf failed: $message"
}
if {![file isfile $osdi]} { error "openvaf wrote no $osdi" }

# ----------------------------------------------------------------------------
# Input noise
# ----------------------------------------------------------------------------
# The bench's own sources (VREF behind 1 kOhm, the photodiode's shunt) make
# noise in the model as they do around the transistors, so the white density
# makes up only the rest of the mean square. ngspice's integrated input noise
# is not the plain integral of a flat density where the gain falls inside the
# band, so the density is scaled from a first guess run in the same deck.

proc model_noise {folder card_path card} {
    write_card $card_path $card
    set figures [simulate $folder noise]
    return [lmap level {0ua 4ua} { expr {[figure $figures in_$level] ** 2} }]
}

set model_card [file join $dir pelora_tia_model.spice]
set quiet [file join $dir quiet]
prepare $quiet [list $header $model_card] $osdi

set bench_noise [model_noise $quiet $model_card $card]
set target {}
foreach level {0ua 4ua} bench $bench_noise {
    lappend target [expr {[dict get $measured in_$level] ** 2 - $bench}]
}
set excess [expr {[::tcl::mathop::+ {*}$target] / 2}]
if {$excess <= 0} { error "the front end is quieter than the bench sources alone" }

set guess [expr {$excess / (2e6 - 1e3)}]
dict set card in_psd $guess
set guessed 0
foreach total [model_noise $quiet $model_card $card] bench $bench_noise {
    set guessed [expr {$guessed + ($total - $bench) / 2}]
}
if {$guessed <= 0} { error "the model's input noise does not reach its output" }
dict set card in_psd [expr {$guess * $excess / $guessed}]
write_card $model_card $card

# ----------------------------------------------------------------------------
# Model in the same decks
# ----------------------------------------------------------------------------

set model [file join $dir model]
prepare $model [list $header $model_card] $osdi
set modelled [measure $model [run_view $model]]

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

proc pair {name} {
    global measured modelled
    return [list [dict get $measured $name] [dict get $modelled $name]]
}

set figures [dict create \
    bw_error_pct     [worst_error_pct [list [pair bw_0ua] [pair bw_4ua]]] \
    zt_error_pct     [worst_error_pct [list [pair zt]]] \
    noise_error_pct  [worst_error_pct [list [pair in_0ua] [pair in_4ua]]] \
    clip_error_mv    [expr {1e3 * max(abs([dict get $measured vlow] - [dict get $modelled vlow]),
                                      abs([dict get $measured vhigh] - [dict get $modelled vhigh]))}] \
    delay_error_pct  [worst_error_pct [list [pair delay]]] \
    bw_0ua_mhz       [expr {[dict get $measured bw_0ua] / 1e6}] \
    bw_4ua_mhz       [expr {[dict get $measured bw_4ua] / 1e6}] \
    model_bw_0ua_mhz [expr {[dict get $modelled bw_0ua] / 1e6}] \
    model_bw_4ua_mhz [expr {[dict get $modelled bw_4ua] / 1e6}] \
    peak_0ua_db      [dict get $measured peak_0ua] \
    peak_4ua_db      [dict get $measured peak_4ua] \
    zt_kohm          [expr {$zt / 1e3}] \
    vos_mv           [expr {$vos * 1e3}] \
    f0_mhz           [expr {$f0 / 1e6}] \
    q                $q \
    vlow_mv          [expr {$vlow * 1e3}] \
    headroom_mv      [expr {$headroom * 1e3}] \
    in_density_pa    [expr {sqrt([dict get $card in_psd]) * 1e12}] \
    idd_ua           [expr {$idd * 1e6}] \
    idd_pd_na        [expr {$idd_pd * 1e9}] \
    out_pd_mv        [expr {[dict get $measured out_pd] * 1e3}] \
    model_out_pd_mv  [expr {[dict get $modelled out_pd] * 1e3}] \
    rbias_kohm       [expr {$rbias / 1e3}] \
    delay_ns         [expr {[dict get $measured delay] * 1e9}] \
    model_delay_ns   [expr {[dict get $modelled delay] * 1e9}]]

dict for {name value} $figures {
    puts [format "%-16s = %.6g" $name $value]
}
