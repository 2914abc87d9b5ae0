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

set decks {dc ac noise step wide supply wake}

# PD falls at 2 us in wake.sp, and the settle band is the start-up bench's.
set wake_edge 2e-6
set wake_band 4e-3
set supply_vdd 0.5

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

    foreach deck $::decks {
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
    foreach deck $::decks {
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
        dict set result gd_$level   [group_delay $rows 30e3]
    }

    set rows [read_table [file join $folder step.txt] 2]
    dict set result delay [step_delay [column $rows 0] [column $rows 1] 1.01e-6]
    dict set result out_wide [figure $figures out_wide]

    # supply sweep: VDD, current, VDD, OUT
    set rows [lsort -real -index 0 [read_table [file join $folder supply.txt] 4]]
    set vdds [column $rows 0]
    set currents [column $rows 1]
    set margins [lmap v $vdds out [column $rows 3] { expr {$out - $v / 2} }]
    dict set result supply_vdds     $vdds
    dict set result supply_currents $currents
    dict set result supply_point    [value_at $vdds $currents $::supply_vdd]
    dict set result vwork           [first_rise $vdds $margins 0]

    set rows [read_table [file join $folder wake.txt] 2]
    set times [column $rows 0]
    set outs  [column $rows 1]
    dict set result wake_half [step_delay $times $outs $::wake_edge]
    dict set result wake      [settle_time $times $outs $::wake_edge $::wake_band]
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

# The all-pass makes up the low-frequency group delay that the poles, at
# 1 / (w0 q), leave short. The supply current's rise goes through the half
# current and the current at 0.5 V.
dict with measured {
    set f0       [expr {($f0_0ua + $f0_4ua) / 2}]
    set q        [expr {($q_0ua + $q_4ua) / 2}]
    set headroom [expr {$vdd - $vhigh}]
    set tau      [expr {max(($gd_0ua + $gd_4ua) / 2 - 1 / (2 * acos(-1) * $f0 * $q), 0)}]
    lassign [supply_rise $supply_vdds $supply_currents $idd $supply_vdd] vsupply wsupply
    set card [dict create zt $zt vos $vos f0 $f0 q $q tau $tau vlow $vlow \
        headroom $headroom in_psd 0 en_psd 0 idd $idd idd_pd [expr {max($idd_pd, 0)}] \
        vsupply $vsupply wsupply $wsupply vwork $vwork twake 1e-6 rbias $rbias]
}

set osdi [file join $dir pelora_tia.osdi]
if {[catch {
    exec openvaf [file join $root model pelora_tia.va] -o $osdi 2>@1
} message]} {
    error "openvaf failed: $message"
}
if {![file isfile $osdi]} { error "openvaf wrote no $osdi" }

set model_card [file join $dir pelora_tia_model.spice]
set quiet [file join $dir quiet]
prepare $quiet [list $header $model_card] $osdi

# ----------------------------------------------------------------------------
# Input noise
# ----------------------------------------------------------------------------
# The input density of the transistors rises above the band as en s C, where
# C is the photodiode's capacitance and the input pair's. en_psd is the ratio
# of that rise from 1 to 2 MHz to the rise that a known en_psd gives the
# model, less the bench's own. The bench's sources (VREF behind 1 kOhm, the
# photodiode's shunt) and en then make noise in the model as they do around
# the transistors, so the white density makes up only the rest of the mean
# square. ngspice's integrated input noise is not the plain integral of a
# flat density where the gain falls inside the band, so the density is
# scaled from a first guess run in the same deck.

proc model_noise {folder card_path card} {
    write_card $card_path $card
    set figures [simulate $folder noise]
    set rows [read_table [file join $folder noise_0ua.txt] 2]
    return [list [lmap level {0ua 4ua} { expr {[figure $figures in_$level] ** 2} }] \
                 [density_slope $rows 1e6 2e6]]
}

set en_unit 1e-16
set measured_slope [density_slope [read_table [file join $transistors noise_0ua.txt] 2] 1e6 2e6]
lassign [model_noise $quiet $model_card $card] -> bench_slope
dict set card en_psd $en_unit
lassign [model_noise $quiet $model_card $card] -> unit_slope
if {$unit_slope <= $bench_slope} { error "en does not reach the model's input noise" }
if {$measured_slope <= $bench_slope} { error "the transistors' input noise does not rise above the band" }
dict set card en_psd [expr {$en_unit * ($measured_slope - $bench_slope) / ($unit_slope - $bench_slope)}]

lassign [model_noise $quiet $model_card $card] bench_noise
set target {}
foreach level {0ua 4ua} bench $bench_noise {
    lappend target [expr {[dict get $measured in_$level] ** 2 - $bench}]
}
set excess [expr {[::tcl::mathop::+ {*}$target] / 2}]
if {$excess <= 0} { error "the front end is quieter than the bench sources and en alone" }

set guess [expr {$excess / (2e6 - 1e3)}]
dict set card in_psd $guess
set guessed 0
foreach total [lindex [model_noise $quiet $model_card $card] 0] bench $bench_noise {
    set guessed [expr {$guessed + ($total - $bench) / 2}]
}
if {$guessed <= 0} { error "the model's input noise does not reach its output" }
dict set card in_psd [expr {$guess * $excess / $guessed}]

# ----------------------------------------------------------------------------
# Wake-up
# ----------------------------------------------------------------------------
# The state crosses half-way after twake ln 2, and OUT then follows the poles.
# The first guess puts the half-way time on the transistors', and secant
# steps then put the settling time there, because the transistors settle
# with a tail that the poles alone do not have. The settling time grows with
# twake, but not by ln 2 alone, since the gate's own width is one of the
# state's.

proc model_wake {folder card_path card} {
    write_card $card_path $card
    simulate $folder wake
    set rows [read_table [file join $folder wake.txt] 2]
    return [settle_time [column $rows 0] [column $rows 1] $::wake_edge $::wake_band]
}

set target [dict get $measured wake]
set twake [expr {([dict get $measured wake_half] - [dict get $measured delay]) / log(2)}]
if {$twake <= 0} { error "the transistors wake faster than they step" }
dict set card twake $twake
set settled [model_wake $quiet $model_card $card]
set slope [expr {log(2)}]
for {set step 0} {$step < 4 && abs($settled - $target) > 0.002 * $target} {incr step} {
    set next [expr {$twake + ($target - $settled) / $slope}]
    if {$next <= 0} { error "no wake-up time fits the transistors" }
    dict set card twake $next
    set moved [model_wake $quiet $model_card $card]
    if {$moved != $settled} { set slope [expr {($moved - $settled) / ($next - $twake)}] }
    if {$slope <= 0} { error "the model's settling time does not grow with twake" }
    set twake   $next
    set settled $moved
}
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

proc scaled {name scale {view measured}} {
    upvar #0 $view values
    return [expr {[dict get $values $name] * $scale}]
}

set figures [dict create \
    bw_error_pct         [worst_error_pct [list [pair bw_0ua] [pair bw_4ua]]] \
    zt_error_pct         [worst_error_pct [list [pair zt]]] \
    noise_error_pct      [worst_error_pct [list [pair in_0ua] [pair in_4ua]]] \
    wide_noise_error_pct [worst_error_pct [list [pair out_wide]]] \
    clip_error_mv        [expr {1e3 * max(abs([dict get $measured vlow] - [dict get $modelled vlow]),
                                          abs([dict get $measured vhigh] - [dict get $modelled vhigh]))}] \
    delay_error_pct      [worst_error_pct [list [pair delay]]] \
    wake_error_pct       [worst_error_pct [list [pair wake]]] \
    supply_error_ua      [expr {1e6 * abs([dict get $modelled supply_point] - [dict get $measured supply_point])}] \
    bw_0ua_mhz           [scaled bw_0ua 1e-6] \
    bw_4ua_mhz           [scaled bw_4ua 1e-6] \
    model_bw_0ua_mhz     [scaled bw_0ua 1e-6 modelled] \
    model_bw_4ua_mhz     [scaled bw_4ua 1e-6 modelled] \
    peak_0ua_db          [dict get $measured peak_0ua] \
    peak_4ua_db          [dict get $measured peak_4ua] \
    zt_kohm              [expr {$zt / 1e3}] \
    vos_mv               [expr {$vos * 1e3}] \
    f0_mhz               [expr {$f0 / 1e6}] \
    q                    $q \
    tau_ns               [expr {$tau * 1e9}] \
    vlow_mv              [expr {$vlow * 1e3}] \
    headroom_mv          [expr {$headroom * 1e3}] \
    in_density_pa        [expr {sqrt([dict get $card in_psd]) * 1e12}] \
    en_density_nv        [expr {sqrt([dict get $card en_psd]) * 1e9}] \
    out_wide_uv          [scaled out_wide 1e6] \
    model_out_wide_uv    [scaled out_wide 1e6 modelled] \
    idd_ua               [expr {$idd * 1e6}] \
    idd_pd_na            [expr {$idd_pd * 1e9}] \
    supply_point_ua      [scaled supply_point 1e6] \
    model_supply_point_ua [scaled supply_point 1e6 modelled] \
    vsupply_v            $vsupply \
    wsupply_mv           [expr {$wsupply * 1e3}] \
    vwork_v              $vwork \
    model_vwork_v        [dict get $modelled vwork] \
    out_pd_mv            [scaled out_pd 1e3] \
    model_out_pd_mv      [scaled out_pd 1e3 modelled] \
    rbias_kohm           [expr {$rbias / 1e3}] \
    delay_ns             [scaled delay 1e9] \
    model_delay_ns       [scaled delay 1e9 modelled] \
    group_delay_ns       [expr {([dict get $measured gd_0ua] + [dict get $measured gd_4ua]) / 2 * 1e9}] \
    model_group_delay_ns [expr {([dict get $modelled gd_0ua] + [dict get $modelled gd_4ua]) / 2 * 1e9}] \
    twake_us             [expr {$twake * 1e6}] \
    wake_half_us         [scaled wake_half 1e6] \
    model_wake_half_us   [scaled wake_half 1e6 modelled] \
    wake_us              [scaled wake 1e6] \
    model_wake_us        [scaled wake 1e6 modelled]]

dict for {name value} $figures {
    puts [format "%-21s = %.6g" $name $value]
}
