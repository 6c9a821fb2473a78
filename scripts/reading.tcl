# Strict reading of numbers and files
#
# Shared by the project's scripts: a number that is not a plain finite
# decimal, a file that is missing or unreadable, or a wrdata table that is
# cut off or garbled, is an error that names what was being read.

package require Tcl 8.6

namespace eval reading {
    namespace export number text table
    variable largestDouble 1.7976931348623157e308
}

# A finite decimal number
proc reading::number {text what} {
    variable largestDouble
    if {![regexp {^[+-]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][+-]?[0-9]+)?$} $text]} {
        return -code error -errorcode {READING NUMBER} "$what is not a finite number: '$text'"
    }
    set value [expr {double($text)}]
    if {abs($value) > $largestDouble} {
        return -code error -errorcode {READING NUMBER} "$what is not finite: '$text'"
    }
    return $value
}

# The whole text of a file
proc reading::text {path what} {
    if {![file isfile $path] || ![file readable $path]} {
        return -code error -errorcode {READING FILE} "$what '$path' does not exist or is not readable"
    }
    set channel [open $path r]
    try {
        return [read $channel]
    } finally {
        close $channel
    }
}

# Columns of a wrdata file
# Written under wr_singlescale and wr_vecnames: a header of vector names, then
# one row of numbers a point. Returns a dict from each expected column name to
# its list of values; at least 2 points make a curve.
proc reading::table {path columns} {
    set text [text $path "file"]
    if {[string trim $text] eq ""} {
        Fail "file '$path' is empty"
    }
    # wrdata ends every line with a newline, so a file without one was cut off
    if {[string index $text end] ne "\n"} {
        Fail "file '$path' ends in a cut-off line (no line end)"
    }

    set lines [split [string range $text 0 end-1] "\n"]
    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[llength $header] != [llength $columns]
            || [join $header "\n"] ne [join $columns "\n"]} {
        Fail "file '$path' line 1: expected the header '[join $columns]',\
            found '[string trim [lindex $lines 0]]'"
    }

    set table [dict create]
    foreach column $columns {
        dict set table $column {}
    }
    set lineNumber 1
    foreach line [lrange $lines 1 end] {
        incr lineNumber
        set where "file '$path' line $lineNumber"
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != [llength $columns]} {
            Fail "$where: expected [llength $columns] fields\
                ([join $columns {, }]), found [llength $fields]:\
                '[string trim $line]'"
        }
        foreach column $columns field $fields {
            dict lappend table $column [number $field "$where: $column"]
        }
    }
    if {$lineNumber < 3} {
        Fail "file '$path' has [expr {$lineNumber - 1}] data points,\
            at least 2 are needed for a curve"
    }
    return $table
}

proc reading::Fail {message} {
    return -code error -level 2 -errorcode {READING TABLE} $message
}
