#!/usr/bin/env tclsh
# ============================================================================
# report_test.tcl  Known-answer tests of the crossings report
# ============================================================================

set root    [file normalize [file join [file dirname [info script]] ..]]
set inputs  [file join $root tests cases crossings]
set scratch [file join $root build tests crossings]
set script  [file join $root crossings report.tcl]
source [file join $root scripts text.tcl]

# ----------------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------------
# Each case lists its edits of the known inputs as file, old text and new
# text, where an old text of * deletes the file. It then gives the rows that
# the report's tables must hold, or "fails".

set status_pass {"name": "%s",
     "status": "pass"}
set status_fail {"name": "%s",
     "status": "fail"}

proc status {row state} {
    global status_pass status_fail
    set from [format $status_pass $row]
    set to   [format [expr {$state eq "fail" ? $status_fail : $status_pass}] $row]
    return [list report.json $from $to]
}

set cases [list \
    known_answer {} {
        {a_cold 0.400 2.75 55.0 1.200 62.0 66.0 1.50 0.75}
        {b_hot 0.300 2.25 54.0 1.100 64.0 63.0 1.25 0.50}
        {a_cold 120 100 20 90 100 -10 200 130 0.25 0.50}
        {b_hot 80 100 -20 100 90 10 700 430 0.00 -0.75}
        {copy_tail b_hot 2.50 {at most 3.0} met}
        {copy_out b_hot 1.75 {at most 3.0} met}
    } \
    miss [list \
        {values.csv phase_margin,b_hot,54.0 phase_margin,b_hot,48.0} \
        [status phase_margin fail] \
    ] {
        {b_hot 0.300 2.25 48.0 1.100 64.0 63.0 1.25 0.50}
        {phase_margin b_hot 48.0 {at least 50}}
    } \
    no_figure [list \
        {values.csv "startup,b_hot,1.25,us,configured\n" ""} \
        [status startup fail] \
    ] {
        {b_hot 0.300 2.25 54.0 1.100 64.0 63.0 none 0.50}
        {startup b_hot {no figure} {at most 20}}
    } \
    sigma_miss [list \
        {values.csv "samples\",2.5," "samples\",3.5,"} \
        [status copy_tail fail] \
    ] {
        {copy_tail b_hot 3.50 {at most 3.0}}
        {copy_tail b_hot 3.50 {at most 3.0} missed}
    } \
    missed_but_passed [list \
        {values.csv phase_margin,b_hot,54.0 phase_margin,b_hot,48.0} \
    ] fails \
    failed_but_met [list [status zt_error fail]] fails \
    other_crossing [list \
        {values.csv out_pair_vds,a_cold,0.09 out_pair_vds,a_cold,0.07} \
    ] fails \
    schematic_front_end {
        {values.csv "zt_error,b_hot,0.3,%,configured" "zt_error,b_hot,0.3,%,schematic"}
    } fails \
    configured_mirror {
        {values.csv "tail_loop,b_hot,64.0,deg,schematic" "tail_loop,b_hot,64.0,deg,configured"}
    } fails \
    no_report {{report.json * ""}} fails \
    no_spec_check [list [list report.json {"spec": } {"other": }]] fails \
    no_values {{values.csv * ""}} fails \
    garbled_values {{values.csv zt_error,a_cold,0.4 zt_error,a_cold,abc}} fails \
    no_pair_vdsat {{values.csv "tail_pair_vdsat,a_cold,0.1,V,schematic\n" ""}} fails \
    no_sigma {{values.csv "copy_tail,\"b_hot, sigma of 40 samples\",2.5,%,schematic\n" ""}} fails \
]

# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------

# Rows of every list-table in an rst text, each row a list of cells
proc table_rows {text} {
    set rows {}
    set row {}
    foreach line [split $text \n] {
        if {[regexp {^   \* - (.*)$} $line -> cell]} {
            if {$row ne ""} { lappend rows $row }
            set row [list $cell]
        } elseif {[regexp {^     - (.*)$} $line -> cell]} {
            lappend row $cell
        } elseif {$row ne ""} {
            lappend rows $row
            set row {}
        }
    }
    if {$row ne ""} { lappend rows $row }
    return $rows
}

proc run_case {name edits expected} {
    global inputs scratch script
    set folder [file join $scratch $name]
    file delete -force $folder
    file mkdir [file join $folder spec]
    set texts {}
    foreach file {config.toml report.json values.csv} {
        dict set texts $file [read_text [file join $inputs $file]]
    }
    foreach edit $edits {
        lassign $edit file old new
        if {$old eq "*"} {
            dict unset texts $file
            continue
        }
        set text [dict get $texts $file]
        if {[string first $old $text] < 0} { error "no \"$old\" in $file" }
        dict set texts $file [string map [list $old $new] $text]
    }
    dict for {file text} $texts {
        set path [expr {$file eq "values.csv" ? "spec/values.csv" : $file}]
        write_text [file join $folder $path] $text
    }

    set output [file join $folder crossings.rst]
    set failed [catch {
        exec tclsh $script $folder $output [file join $folder config.toml] 2>@1
    } message]
    if {$expected eq "fails"} {
        if {$failed} { return [list 1 "fails as expected: [lindex [split $message \n] 0]"] }
        return [list 0 "wrote a report"]
    }
    if {$failed} { return [list 0 "report.tcl failed: [lindex [split $message \n] 0]"] }
    set rows [table_rows [read_text $output]]
    set absent {}
    foreach row $expected {
        if {$row ni $rows} { lappend absent "{$row}" }
    }
    if {$absent ne ""} { return [list 0 "no table row [join $absent {, }]"] }
    return [list 1 "[llength $expected] table rows found"]
}

set passed 0
set failed 0
foreach {name edits expected} $cases {
    if {[catch {run_case $name $edits $expected} result]} {
        set result [list 0 "test error: $result"]
    }
    lassign $result ok text
    puts "[expr {$ok ? "PASS" : "FAIL"}] $name: $text"
    incr [expr {$ok ? "passed" : "failed"}]
}
puts "report tests: $passed passed, $failed failed"
exit [expr {$failed > 0}]
