# ============================================================================
# report_cases.tcl  Case loop of the own test scripts
# ============================================================================
# The command prefix is called with each case name and returns {ok text}.
# A case that raises an error fails and is never taken as a listed miss.

# Cases of a folder of NAME.case files, or those named on the command line
proc case_names {folder} {
    global argc argv
    if {$argc > 0} { return $argv }
    return [lsort [lmap path [glob -nocomplain -directory $folder *.case] {
        file rootname [file tail $path]
    }]]
}

# Figures against the expectations {key value tolerance} of a case, as
# {ok text}. A value of none expects the figure to be none.
proc check_figures {figures expect} {
    set ok 1
    set notes {}
    foreach check $expect {
        lassign $check key value tolerance
        if {![dict exists $figures $key]} {
            set ok 0
            lappend notes "no figure $key"
            continue
        }
        set figure [dict get $figures $key]
        if {$value eq "none" || $figure eq "none"} {
            if {$figure ne $value} { set ok 0 }
            lappend notes "$key = $figure (expected $value)"
            continue
        }
        if {abs($figure - $value) > $tolerance} { set ok 0 }
        lappend notes "$key = [format %.7g $figure] (expected $value +- $tolerance)"
    }
    return [list $ok [join $notes ", "]]
}

proc report_cases {label names misses command} {
    set passed 0
    set failed 0
    if {$names eq ""} {
        puts "FAIL no cases"
        incr failed
    }
    foreach name $names {
        set broken [catch {uplevel #0 [list {*}$command $name]} result]
        if {$broken} { set result [list 0 "runner error: $result"] }
        lassign $result ok text
        set listed [dict exists $misses $name]
        if {$ok} {
            incr passed
            puts "PASS $name: $text[expr {$listed ? " (listed miss, now passing)" : ""}]"
        } elseif {$listed && !$broken} {
            puts "MISS $name: $text (listed: [dict get $misses $name])"
        } else {
            incr failed
            puts "FAIL $name: $text"
        }
    }
    puts "$label: $passed passed, $failed failed"
    exit [expr {$failed > 0}]
}
