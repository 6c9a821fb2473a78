# Schematic against extracted table tests

package require Tcl 8.6
package require tcltest 2.5
namespace import ::tcltest::*

set testFolder [file dirname [file normalize [info script]]]
source [file join $testFolder .. scripts compare_runs.tcl]

# Scratch files go to a folder of their own, removed at the end
set systemTemporary [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]
set scratchFolder [file join $systemTemporary compare_runs_test_[pid]]
file mkdir $scratchFolder
configure -tmpdir $scratchFolder

set header "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"

proc table {name rows} {
    set path [makeFile "" $name]
    set handle [open $path w]
    puts -nonewline $handle "$::header[join $rows \n]\n"
    close $handle
    return $path
}

proc capture {script} {
    rename ::puts ::original_puts
    proc ::puts {args} {lappend ::captured [lindex $args end]}
    set ::captured {}
    set code [catch {uplevel 1 $script} message]
    rename ::puts {}
    rename ::original_puts ::puts
    if {$code} {error $message}
    return $::captured
}

test compare-1 {both worst figures land in their own columns} -body {
    set schematic [table schematic.md {
        "| noise | at most 30 | 14.598 | uVrms | fast_hot | 10.6 | 14.598 | met on the schematic |"
        "| psrr | at least 40 | 41.954 | dB | sf_cold | 41.954 | 46.0 | met on the schematic |"
    }]
    set extracted [table extracted.md {
        "| noise | at most 30 | 14.604 | uVrms | fast_hot | 10.6 | 14.604 | met |"
        "| psrr | at least 40 | 41.921 | dB | slow_cold | 41.921 | 45.8 | met |"
    }]
    lrange [capture {compare $schematic $extracted}] 2 end
} -result [list \
    "| noise | at most 30 | uVrms | 14.598 | fast_hot | 14.604 | fast_hot | met |" \
    "| psrr | at least 40 | dB | 41.954 | sf_cold | 41.921 | slow_cold | met |"]

test compare-2 {a row with no figure reads not measured} -body {
    set schematic [table schematic.md {"| model | at least -2, at most 2 |  | dB |  |  |  | not measured |"}]
    set extracted [table extracted.md {"| model | at least -2, at most 2 |  | dB |  |  |  | not measured |"}]
    lindex [capture {compare $schematic $extracted}] 2
} -result "| model | at least -2, at most 2 | dB | not measured |  | not measured |  | not measured |"

test compare-3 {rows in another order fail} -body {
    set schematic [table schematic.md {
        "| noise | at most 30 | 14.598 | uVrms | fast_hot | 10.6 | 14.598 | met |"
        "| psrr | at least 40 | 41.954 | dB | sf_cold | 41.954 | 46.0 | met |"
    }]
    set extracted [table extracted.md {
        "| psrr | at least 40 | 41.921 | dB | slow_cold | 41.921 | 45.8 | met |"
        "| noise | at most 30 | 14.604 | uVrms | fast_hot | 10.6 | 14.604 | met |"
    }]
    capture {compare $schematic $extracted}
} -returnCodes error -match glob -result "row 'noise' of the schematic run meets 'psrr'*"

test compare-4 {a missing table fails} -body {
    read_table [file join $scratchFolder absent.md]
} -returnCodes error -match glob -result "*does not exist"

test compare-5 {a garbled line fails} -body {
    read_table [table garbled.md {"| noise | at most 30 | 14.598 |"}]
} -returnCodes error -match glob -result "*cannot read line*"

test compare-6 {a file with no table header fails} -body {
    set path [makeFile "row,where,value\nnoise,tt,12.2\n" plain.csv]
    read_table $path
} -returnCodes error -match glob -result "*no spec table header"

cleanupTests
file delete -force $scratchFolder
