#!/usr/bin/env tclsh
# ============================================================================
# report.tcl  Crossings run written out as doc/crossings.rst
# ============================================================================

package require json
package require csv
source [file join [file dirname [file normalize [info script]]] .. scripts text.tcl]

if {$argc < 2 || $argc > 3} {
    puts stderr "usage: tclsh crossings/report.tcl RUN_FOLDER OUTPUT \[CONFIG\]"
    exit 2
}
lassign $argv run_dir output config
if {$config eq ""} {
    set config [file join [file dirname [file normalize [info script]]] crossings.toml]
}

# ----------------------------------------------------------------------------
# Layout of the report
# ----------------------------------------------------------------------------

set main_rows {
    zt_error      "zt_error (%)"        %.3f
    bandwidth     "bandwidth (MHz)"     %.2f
    phase_margin  "phase_margin (deg)"  %.1f
    noise         "noise (nA)"          %.3f
    tail_loop     "tail_loop (deg)"     %.1f
    out_loop      "out_loop (deg)"      %.1f
    startup       "startup (us)"        %.2f
    bias_sinks    "bias_sinks (%)"      %.2f
}
set main_names [lmap {row label format} $main_rows { set row }]
set sample_rows {copy_tail copy_out}
set recorded_rows {
    tail_pair_vds tail_pair_vdsat out_pair_vds out_pair_vdsat
    tail_pass_vsd out_pass_vsd copy_tail_nominal copy_out_nominal
}

# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------

proc config_value {text} {
    if {[regexp {^"([^"]*)"$} $text -> string]} { return $string }
    if {[regexp {^\[(.*)\]$} $text -> items]} {
        return [lmap {-> item} [regexp -all -inline {"([^"]*)"} $items] { set item }]
    }
    if {[string is double -strict $text] || $text in {true false}} { return $text }
    error "cannot read value $text"
}

# Only the [[corner]] and [[spec]] tables are kept, in their order.
proc read_config {path} {
    set tables {}
    set kind ""
    set entry {}
    foreach line [split [read_text $path] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} { continue }
        if {[regexp {^\[\[?(\w+)\]\]?$} $line -> name]} {
            if {$kind in {corner spec}} { lappend tables $kind $entry }
            set kind [expr {[string match {\[\[*} $line] ? $name : ""}]
            set entry {}
            continue
        }
        if {![regexp {^(\w+)\s*=\s*(.+)$} $line -> key value]} {
            error "cannot read line of $path: $line"
        }
        if {$kind in {corner spec}} { dict set entry $key [config_value $value] }
    }
    if {$kind in {corner spec}} { lappend tables $kind $entry }
    set corners {}
    set specs {}
    foreach {kind entry} $tables {
        if {$kind eq "corner"} {
            lappend corners $entry
        } else {
            dict set specs [dict get $entry name] $entry
        }
    }
    if {$corners eq "" || $specs eq ""} { error "no corners or rows in $path" }
    return [list $corners $specs]
}

# Returns each row with its list of where and value pairs
# signoff names a run "configured" when every cell in it is the view that
# the configuration gives it (the drawn core and bias block extracted), and
# "schematic" while any cell is only a schematic, as the mirrors are in the
# benches that place them alone. Any other netlist means another view was
# read.
set mirror_benches {copy acm_loop}

proc read_values {path specs} {
    global mirror_benches
    set lines [split [string trim [read_text $path]] \n]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "unexpected header in $path"
    }
    set values {}
    foreach line [lrange $lines 1 end] {
        set fields [csv::split $line]
        if {[llength $fields] != 5} { error "cannot read line of $path: $line" }
        lassign $fields row where value unit netlist
        if {![string is double -strict $value]} { error "no number in $path: $line" }
        if {![dict exists $specs $row]} { error "no row $row in the configuration: $line" }
        set bench [lindex [split [dict get $specs $row figure] .] 0]
        set expected [expr {$bench in $mirror_benches ? "schematic" : "configured"}]
        if {$netlist ne $expected} { error "a figure of an unexpected netlist: $line" }
        dict lappend values $row $where $value
    }
    return $values
}

proc read_report {path} {
    set report [json::json2dict [read_text $path]]
    foreach key {verdict checks} {
        if {![dict exists $report $key]} { error "no $key in $path" }
    }
    if {![dict exists $report checks spec items]} { error "no spec check in $path" }
    set items [dict get $report checks spec items]
    if {$items eq ""} { error "the spec check of $path has no items" }
    return $report
}

lassign [read_config $config] corners specs
set values [read_values [file join $run_dir spec values.csv] $specs]
set report [read_report [file join $run_dir report.json]]
set crossings [lmap corner $corners { dict get $corner name }]

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

proc row_values {row where} {
    global values
    if {![dict exists $values $row]} { error "no values of row $row in the run" }
    set found {}
    foreach {place value} [dict get $values $row] {
        if {$place eq $where} { lappend found $value }
    }
    return $found
}

proc only_value {row crossing} {
    set found [row_values $row $crossing]
    if {[llength $found] != 1} {
        error "row $row has [llength $found] values at $crossing, not one"
    }
    return [lindex $found 0]
}

proc number {format value} {
    set text [format $format $value]
    if {[regexp {^-0\.?0*$} $text]} { set text [string range $text 1 end] }
    return $text
}

proc limit_text {spec} {
    set parts {}
    if {[dict exists $spec min]} { lappend parts "at least [dict get $spec min]" }
    if {[dict exists $spec max]} { lappend parts "at most [dict get $spec max]" }
    return [join $parts ", "]
}

proc outside {spec value} {
    expr {([dict exists $spec min] && $value < [dict get $spec min])
          || ([dict exists $spec max] && $value > [dict get $spec max])}
}

# The worse of several values, against the row's own bound
proc worst {spec found} {
    if {[dict exists $spec max]} {
        return [tcl::mathfunc::max {*}$found]
    }
    return [tcl::mathfunc::min {*}$found]
}

foreach row [concat $main_names $sample_rows $recorded_rows] {
    if {![dict exists $specs $row]} { error "no row $row in $config" }
}

# worst value per row and crossing, and every miss
set table {}
set misses {}
foreach {row label format} $main_rows {
    set spec [dict get $specs $row]
    foreach crossing $crossings {
        set found [row_values $row $crossing]
        if {$found eq ""} {
            dict set table $row $crossing "none"
            lappend misses [list $row $crossing "no figure" [limit_text $spec]]
            continue
        }
        set value [worst $spec $found]
        dict set table $row $crossing [number $format $value]
        if {[outside $spec $value]} {
            lappend misses [list $row $crossing [number $format $value] [limit_text $spec]]
        }
    }
}

set sigma {}
foreach row $sample_rows {
    set spec [dict get $specs $row]
    foreach crossing [dict get $spec corners] {
        set where "$crossing, sigma of [dict get $spec samples] samples"
        set found [row_values $row $where]
        if {[llength $found] != 1} { error "no sigma of row $row at $crossing" }
        set value [lindex $found 0]
        lappend sigma [list $row $crossing $value [limit_text $spec]]
        if {[outside $spec $value]} {
            lappend misses [list $row $crossing [number %.2f $value] [limit_text $spec]]
        }
    }
}

# Every row that signoff failed must show a miss here, and no other.
set failed {}
set judged {}
foreach item [dict get $report checks spec items] {
    dict set judged [dict get $item name] [dict get $item status]
    if {[dict get $item status] ne "pass"} { lappend failed [dict get $item name] }
}
foreach row [concat $main_names $sample_rows] {
    if {![dict exists $judged $row]} { error "signoff did not judge row $row" }
}
set missed [lsort -unique [lmap miss $misses { lindex $miss 0 }]]
if {[lsort $failed] ne $missed} {
    error "signoff failed rows {$failed}, while the figures miss in rows {$missed}"
}

# pair margin, and the crossing of the 40-sample run
set headroom {}
set least ""
foreach crossing $crossings {
    set line [list $crossing]
    foreach mirror {tail out} {
        set vds   [only_value ${mirror}_pair_vds $crossing]
        set vdsat [only_value ${mirror}_pair_vdsat $crossing]
        set margin [expr {$vds - $vdsat}]
        lappend line [number %.0f [expr {1000*$vds}]] [number %.0f [expr {1000*$vdsat}]] \
            [number %.0f [expr {1000*$margin}]]
        if {$least eq "" || $margin < [lindex $least 1]} {
            set least [list $crossing $margin $mirror]
        }
        dict set margins $crossing $mirror $margin
    }
    foreach row {tail_pass_vsd out_pass_vsd} {
        lappend line [number %.0f [expr {1000*[only_value $row $crossing]}]]
    }
    foreach row {copy_tail_nominal copy_out_nominal} {
        lappend line [number %.2f [only_value $row $crossing]]
    }
    lappend headroom $line
}
set least_crossing [lindex $least 0]
foreach row $sample_rows {
    if {[dict get $specs $row corners] ne [list $least_crossing]} {
        error "row $row is sampled at [dict get $specs $row corners], but the pair\
               has the least margin at $least_crossing"
    }
}

# ----------------------------------------------------------------------------
# Document
# ----------------------------------------------------------------------------

# Crossings whose run logs show the transient fallback of the operating point
proc fallback_crossings {bench} {
    global run_dir
    set found {}
    foreach log [lsort [glob -nocomplain [file join $run_dir spec $bench * run.log]]] {
        if {[string first "Transient op started" [read_text $log]] >= 0} {
            lappend found [file tail [file dirname $log]]
        }
    }
    return $found
}

set rule [string repeat = 80]
set doc [list $rule "crossings.rst  Front end at the crossing corners" $rule ""]
lappend doc ".. Generated by crossings/report.tcl. Do not edit by hand.\n"
lappend doc [paragraph "This document is generated by crossings/report.tcl after\
    `make crossings`, which runs `signoff run` on the configuration\
    crossings/crossings.toml outside CI. The drawn core and the drawn bias\
    block enter every bench that places them as their extracted netlists\
    (capacitance only). acm_tail and acm_out, where the copy and mirror-loop\
    benches place them alone, are schematic netlists with junction areas."]

# crossings
lappend doc [section 1 Crossings]
lappend doc [paragraph "The front end is run at the crossings of process, supply,\
    temperature and passives that the specification's ranges allow beyond the\
    locked corners. Each bench runs once at each crossing, and the copy bench\
    adds 40 fixed-seed mismatch samples at one of them. The crossings are\
    listed in the table below."]
set lines {}
foreach corner $corners {
    set passives typ
    foreach key {res cap hbt} {
        if {[dict exists $corner $key]} { set passives [dict get $corner $key] }
    }
    lappend lines [list [dict get $corner name] [dict get $corner process] \
        "[dict get $corner vdd] V" "[dict get $corner temp] C" $passives]
}
lappend doc [list_table "24 16 16 20 24" \
    {Crossing Process VDD Temperature "res, cap, hbt"} $lines]

# rows
set status [string toupper [dict get $report checks spec status]]
set count  [llength [dict get $report checks spec items]]
set met    [expr {$count - [llength $failed]}]
lappend doc [section 2 Rows]
lappend doc [paragraph "The rows hold the same limits as the locked rows of the\
    specification. signoff's spec check gave $status, with $met of $count rows\
    met. The table gives the worst value of each row at each crossing. Where a\
    bench prints a figure twice (dark and at 4 uA, or at both output levels),\
    the worse of the two is given."]
set header [list Crossing]
set limits [list Limit]
foreach {row label format} $main_rows {
    lappend header $label
    lappend limits [limit_text [dict get $specs $row]]
}
set lines [list $limits]
foreach crossing $crossings {
    set line [list $crossing]
    foreach row $main_names { lappend line [dict get $table $row $crossing] }
    lappend lines $line
}
# one width for the crossing and one for each row of main_rows
lappend doc [list_table [join [concat 20 [lrepeat [llength $main_names] 12]]] $header $lines]

# misses
lappend doc [section 3 Misses]
if {$misses eq ""} {
    lappend doc [paragraph "No row is missed at any crossing."]
} else {
    lappend doc [paragraph "The table lists every row that is missed, at each\
        crossing where it is missed."]
    lappend doc [list_table "25 25 25 25" {Row Crossing Value Limit} $misses]
}

# mirror headroom
lappend doc [section 4 "Mirror headroom"]
lappend doc [paragraph "The copy bench holds each mirror at its in-circuit drain\
    voltage and prints the VDS of acm_amp's input pair against the model's\
    VDSAT. The table gives both in mV for the tail and the second-stage\
    mirror, with the margin VDS - VDSAT, the pass transistors' VSD in mV (the\
    second-stage mirror at full-scale output) and the nominal copy errors\
    in %. A negative margin means that the pair runs in the linear region."]
lappend doc [list_table "16 8 8 8 8 8 8 9 9 9 9" \
    {Crossing "Tail VDS" "Tail VDSAT" "Tail margin" "Out VDS" "Out VDSAT"
     "Out margin" "Tail pass VSD" "Out pass VSD" "Tail copy" "Out copy"} \
    $headroom]
set tail_margin [number %.0f [expr {1000*[dict get $margins $least_crossing tail]}]]
set out_margin  [number %.0f [expr {1000*[dict get $margins $least_crossing out]}]]
lappend doc [paragraph "The pair has its least margin at $least_crossing,\
    $tail_margin mV in the tail mirror and $out_margin mV in the second-stage\
    mirror, so the 40-sample copy run is placed there. The crossing was taken\
    from single runs of the copy bench at every crossing before the sampled\
    rows were written, and this report fails when a run shows another crossing\
    with less margin."]

# sampled copy error
lappend doc [section 5 "Copy error over 40 samples"]
lappend doc [paragraph "The sampled rows hold the sigma of the signed copy\
    error, as the locked copy rows do at typical."]
set lines [lmap entry $sigma {
    lassign $entry row crossing value limit
    list $row $crossing [number %.2f $value] $limit \
        [expr {[dict get $judged $row] eq "pass" ? "met" : "missed"}]
}]
lappend doc [list_table "20 24 16 20 20" {Row Crossing "Sigma (%)" Limit Result} $lines]

# notes
lappend doc [section 6 "Notes of the run"]
lappend doc [paragraph "Only signoff's spec check is run. The lock, fault and\
    other checks belong to the configurations in signoff/ that CI runs.\
    signoff noted the following about this run."]
foreach note [dict get $report checks spec notes] {
    if {[string match "stretch row *" $note]} { continue }
    if {[regexp {^bench (\w+): an operating point converged only by} $note -> bench]} {
        append note " (at [join [fallback_crossings $bench] {, }])"
    }
    lappend doc "- $note"
}
lappend doc ""

set file [open $output w]
puts -nonewline $file [join $doc \n]
close $file
puts "wrote $output: [llength $misses] misses, least pair margin at $least_crossing"
