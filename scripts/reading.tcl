# Strict reading of numbers and files
#
# Shared by the project's scripts: a number that is not a plain finite
# decimal, or a file that is missing or unreadable, is an error that names
# what was being read.

package require Tcl 8.6

namespace eval reading {
    namespace export number text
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
