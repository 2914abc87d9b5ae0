# ============================================================================
# text.tcl  Text files and reStructuredText for the Tcl scripts
# ============================================================================

# ----------------------------------------------------------------------------
# Files
# ----------------------------------------------------------------------------

proc read_text {path} {
    if {![file isfile $path]} { error "missing file $path" }
    set file [open $path]
    set text [read $file]
    close $file
    return $text
}

proc write_text {path text} {
    set file [open $path w]
    puts -nonewline $file $text
    close $file
}

# Listed misses of a test folder, a dict of case name and reason. The file
# is optional, and a line holds a case name and its reason.
proc read_misses {path} {
    set misses {}
    if {![file isfile $path]} { return $misses }
    foreach line [split [read_text $path] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} { continue }
        regexp {^(\S+)\s*(.*)$} $line -> name reason
        dict set misses $name $reason
    }
    return $misses
}

# ----------------------------------------------------------------------------
# reStructuredText
# ----------------------------------------------------------------------------

proc paragraph {text} {
    set lines {}
    set line ""
    foreach word [regexp -all -inline {\S+} $text] {
        if {$line ne "" && [string length "$line $word"] > 76} {
            lappend lines $line
            set line $word
        } else {
            set line [string trim "$line $word"]
        }
    }
    lappend lines $line
    return "[join $lines \n]\n"
}

proc list_table {widths header rows} {
    set lines [list ".. list-table::" "   :header-rows: 1" "   :widths: $widths" ""]
    foreach row [linsert $rows 0 $header] {
        set first 1
        foreach cell $row {
            lappend lines [expr {$first ? "   * - $cell" : "     - $cell"}]
            set first 0
        }
    }
    return "[join $lines \n]\n"
}

proc section {number title} {
    set heading "$number. $title"
    return "$heading\n[string repeat - [string length $heading]]\n"
}
