#!/usr/bin/env tclsh
# ============================================================================
# run.tcl  Known-answer tests of the bench measurements
# ============================================================================

set root    [file normalize [file join [file dirname [info script]] ..]]
set cases   [file join $root tests cases]
set scratch [file join $root build tests]
set timeout 300
source [file join $root scripts text.tcl]
source [file join $root tests report_cases.tcl]

# ----------------------------------------------------------------------------
# Setup
# ----------------------------------------------------------------------------
# A missing tool fails every case instead of skipping it.

proc setup {} {
    global scratch env
    if {[auto_execok ngspice] eq ""} { error "ngspice not found" }
    if {[auto_execok timeout] eq ""} { error "timeout not found" }
    if {![info exists env(PDK_ROOT)]} { error "PDK_ROOT not set" }
    set kit [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice]
    if {![file isdirectory $kit]} { error "no kit at $kit" }
    file mkdir $scratch
    set file [open [file join $scratch .spiceinit] w]
    puts $file [read_text [file join $kit .spiceinit]]
    puts $file "set num_threads=1"
    close $file
    set env(PDK) ihp-sg13g2
    return $kit
}

# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------
# Includes are inlined so that the product netlists (spice/ and build/xschem/)
# can be dropped wherever they are pulled in.

proc inline {path} {
    global root
    set lines {}
    foreach line [split [read_text $path] \n] {
        if {[regexp -nocase {^\s*\.include\s+"?([^"\s]+)"?} $line -> name]} {
            set target [file normalize [file join [file dirname $path] $name]]
            if {[string match $root/spice/* $target]
                    || [string match $root/build/xschem/* $target]} {
                lappend lines "* dropped: $line"
            } else {
                lappend lines [inline $target]
            }
        } else {
            lappend lines $line
        }
    }
    return [join $lines \n]
}

proc build_deck {name case kit} {
    global root cases scratch
    set bench [inline [file join $root bench [dict get $case bench].sp]]

    # replacements, made at once so that two can swap
    set pairs [dict get $case replace]
    foreach {old new} $pairs {
        if {[string first $old $bench] < 0} {
            error "no \"$old\" in [dict get $case bench].sp"
        }
    }
    set bench [string map $pairs $bench]

    set deck [list "* $name  known-answer case of [dict get $case bench].sp"]
    lappend deck ".param vdd=1.2" ".temp 27"
    if {[regexp -nocase {sg13_lv_|rppd|cap_cmim|cparasitic} $bench]} {
        set models [file join $kit models]
        lappend deck ".lib $models/cornerMOSlv.lib mos_tt"
        lappend deck ".lib $models/cornerRES.lib res_typ"
        lappend deck ".lib $models/cornerCAP.lib cap_typ"
    }
    foreach standin [dict get $case standin] {
        lappend deck [read_text [file join $cases $standin]]
    }
    lappend deck $bench
    set path [file join $scratch $name.sp]
    set file [open $path w]
    puts $file [join $deck \n]
    close $file
    return $path
}

# ----------------------------------------------------------------------------
# Simulation
# ----------------------------------------------------------------------------
# Returns the exit status and the figures printed as "name = value", each
# with the list of its values, because a bench can print a name twice.

proc simulate {deck} {
    global scratch timeout
    set log [file rootname $deck].log
    cd $scratch
    set status [catch {
        exec -ignorestderr timeout $timeout ngspice -b [file tail $deck] \
            >$log 2>@1
    } message options]
    set code 0
    if {$status} {
        set reason [dict get $options -errorcode]
        if {[lindex $reason 0] ne "CHILDSTATUS"} { error $message }
        set code [lindex $reason 2]
        if {$code == 124} { error "ngspice timed out after $timeout s" }
    }
    set text [read_text $log]
    if {![string match "*Circuit: * [file rootname [file tail $deck]] *" $text]} {
        error "ngspice did not load [file tail $deck]"
    }
    if {[regexp {fatal error in ngspice|Netlist line no\.} $text]} {
        error "[file tail $deck] does not parse"
    }
    set figures {}
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_]\w*)\s+=\s+(\S+)\s*$} $line -> key value]} {
            dict lappend figures $key $value
        }
    }
    return [list $code $figures]
}

# ----------------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------------

proc load_case {path} {
    set case [dict create bench "" standin {} replace {} expect {} missing {}]
    foreach line [split [read_text $path] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} { continue }
        set words [regexp -all -inline {\S+} $line]
        switch -- [lindex $words 0] {
            bench   { dict set case bench [lindex $words 1] }
            standin { dict lappend case standin {*}[lrange $words 1 end] }
            replace {
                if {![regexp {^replace\s+(.+?)\s+\|\s+(.+)$} $line -> old new]} {
                    error "bad replace line: $line"
                }
                dict lappend case replace $old $new
            }
            expect  {
                lassign $words -> key value tolerance
                if {![string is double -strict $value]
                        || ![string is double -strict $tolerance]} {
                    error "bad expect line: $line"
                }
                dict lappend case expect [list $key $value $tolerance]
            }
            missing { dict lappend case missing [lindex $words 1] }
            default { error "unknown line: $line" }
        }
    }
    if {[dict get $case bench] eq ""} { error "no bench line" }
    if {[dict get $case expect] eq "" && [dict get $case missing] eq ""} {
        error "nothing to check"
    }
    return $case
}

# Returns {ok text}. A normal figure passes only when ngspice exited cleanly
# and every printed value of it is within tolerance.
proc run_case {name} {
    global cases
    set kit [setup]
    set case [load_case [file join $cases $name.case]]
    lassign [simulate [build_deck $name $case $kit]] code figures

    set ok 1
    set notes {}
    if {$code != 0} { lappend notes "ngspice exit $code" }
    foreach check [dict get $case expect] {
        lassign $check key value tolerance
        if {![dict exists $figures $key]} {
            set ok 0
            lappend notes "$key not printed (expected $value)"
            continue
        }
        set values [dict get $figures $key]
        foreach figure $values {
            if {$code != 0 || ![string is double -strict $figure]
                    || abs($figure - $value) > $tolerance} {
                set ok 0
            }
        }
        lappend notes "$key = [join $values /] (expected $value +- $tolerance)"
    }
    foreach key [dict get $case missing] {
        if {$code == 0 && [dict exists $figures $key]} {
            set ok 0
            lappend notes "$key = [join [dict get $figures $key] /] (expected none)"
        } else {
            lappend notes "$key not printed, as expected"
        }
    }
    return [list $ok [join $notes ", "]]
}

# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------
# A runner error is never taken as a listed miss.

set misses [read_misses [file join $cases misses.txt]]

report_cases tests [case_names $cases] $misses run_case
