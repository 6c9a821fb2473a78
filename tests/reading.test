# Shared reading tests

package require Tcl 8.6
package require tcltest 2.5
namespace import ::tcltest::*

set testFolder [file dirname [file normalize [info script]]]
source [file join $testFolder .. scripts reading.tcl]

# Scratch files go to a folder of their own, removed at the end
set systemTemporary [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]
set scratchFolder [file join $systemTemporary reading_test_[pid]]
file mkdir $scratchFolder

# File written as is, without a newline added
proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Numbers

test number-1 {a decimal with an exponent} -body {
    reading::number -2.5e-3 "gain"
} -result -0.0025

test number-2 {nan is no number} -body {
    reading::number nan "gain"
} -returnCodes error -result "gain is not a finite number: 'nan'"

test number-3 {an overflowing exponent is not finite} -body {
    reading::number 1e400 "gain"
} -returnCodes error -result "gain is not finite: '1e400'"

set rejection " frequency         rejection_db     \n 1.0e+01  7.04e+01 \n 1.0e+02  6.90e+01 \n"

# Reading a wrdata file

test table-1 {a wrdata file gives its columns} -body {
    set path [write_text [file join $scratchFolder good.txt] $rejection]
    reading::table $path {frequency rejection_db}
} -result {frequency {10.0 100.0} rejection_db {70.4 69.0}}

test table-2 {vector names with brackets match the header} -body {
    set path [write_text [file join $scratchFolder step.txt] \
        " time  v(vout)  @iload\[current\] \n 0 1.2 5e-4 \n 1e-9 1.2 5e-4 \n"]
    dict get [reading::table $path {time v(vout) @iload[current]}] \
        @iload\[current\]
} -result {0.0005 0.0005}

test table-3 {a missing file fails} -body {
    reading::table [file join $scratchFolder absent.txt] {frequency rejection_db}
} -returnCodes error -match glob -result "*does not exist or is not readable"

test table-4 {an empty file fails} -body {
    set path [write_text [file join $scratchFolder empty.txt] ""]
    reading::table $path {frequency rejection_db}
} -returnCodes error -match glob -result "*is empty"

test table-5 {a header alone is no curve} -body {
    set path [write_text [file join $scratchFolder header.txt] " frequency rejection_db \n"]
    reading::table $path {frequency rejection_db}
} -returnCodes error -match glob -result "*has 0 data points*"

test table-6 {an unparsed number fails with its line} -body {
    set path [write_text [file join $scratchFolder nan.txt] \
        " frequency rejection_db \n 10 70 \n 100 nan \n"]
    reading::table $path {frequency rejection_db}
} -returnCodes error -match glob -result "*line 3: rejection_db is not a finite number: 'nan'"

test table-7 {a short line fails} -body {
    set path [write_text [file join $scratchFolder short.txt] \
        " frequency rejection_db \n 10 70 \n 100 \n"]
    reading::table $path {frequency rejection_db}
} -returnCodes error -match glob -result "*line 3: expected 2 fields*"

test table-8 {a cut-off last line fails} -body {
    set path [write_text [file join $scratchFolder cut.txt] \
        " frequency rejection_db \n 10 70 \n 100 6"]
    reading::table $path {frequency rejection_db}
} -returnCodes error -match glob -result "*cut-off line*"

test table-9 {another header fails} -body {
    set path [write_text [file join $scratchFolder other.txt] \
        " frequency onoise_spectrum \n 10 1e-7 \n 100 1e-7 \n"]
    reading::table $path {frequency rejection_db}
} -returnCodes error -match glob -result "*expected the header 'frequency rejection_db'*"


cleanupTests
file delete -force $scratchFolder
