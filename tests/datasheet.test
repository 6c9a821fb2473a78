# Datasheet writer tests

package require Tcl 8.6
package require tcltest 2.5
namespace import ::tcltest::*

set testFolder [file dirname [file normalize [info script]]]
source [file join $testFolder .. scripts datasheet.tcl]

# Scratch files go to a folder of their own, removed at the end
set systemTemporary [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]
set scratchFolder [file join $systemTemporary datasheet_test_[pid]]
file mkdir $scratchFolder
configure -tmpdir $scratchFolder

proc write_file {name text} {
    set path [file join $::scratchFolder $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Text of a written file, less its last line end
proc read_back {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return [string trimright $text "\n"]
}

set header "row,where,value,unit,netlist\n"
set pending [write_file pending "bohea_rail:spec:example  a reason\n"]

# One row over five corners, in the given order of values
proc five_corners {row values unit} {
    set lines ""
    foreach corner {tt slow_cold fast_hot sf_cold fs_hot} value $values {
        append lines "$row,$corner,$value,$unit,schematic\n"
    }
    return $lines
}

proc table_row {values} {
    set path [write_file values.csv "$::header[five_corners psrr $values dB]"]
    set template [write_file template.md "@row psrr | PSRR | 10 kHz | extracted, run E\n"]
    set output [file join $::scratchFolder datasheet.md]
    datasheet::write $template $path $::pending $output
    return [read_back $output]
}

test datasheet-1 {minimum, typical and maximum over the corners} -body {
    table_row {44.07 41.92 45.81 42.07 45.70}
} -result {| PSRR | 10 kHz | 41.9 | 44.1 | 45.8 | dB | extracted, run E |}

test datasheet-2 {the worst corners swapped give the same bounds} -body {
    table_row {44.07 45.81 41.92 45.70 42.07}
} -result {| PSRR | 10 kHz | 41.9 | 44.1 | 45.8 | dB | extracted, run E |}

test datasheet-3 {a 3-sigma pair: typical is the middle of tt's bounds} -body {
    set values "$header"
    foreach corner {tt slow_cold fast_hot sf_cold fs_hot} low {-1.0 0.1 -1.0 0.5 -4.8} \
            high {3.0 4.1 3.0 4.6 2.5} {
        append values "accuracy,\"$corner, 3sigma of 40 samples\",$low,mV,schematic\n"
        append values "accuracy,\"$corner, 3sigma of 40 samples\",$high,mV,schematic\n"
    }
    set path [write_file sigma.csv $values]
    set template [write_file sigma.md "@row accuracy | Error | 3 sigma | extracted, run E\n"]
    set output [file join $scratchFolder sigma_out.md]
    datasheet::write $template $path $pending $output
    read_back $output
} -result {| Error | 3 sigma | -4.80 | 1.00 | 4.60 | mV | extracted, run E |}

test datasheet-4 {a point of the sweep picks its own figures} -body {
    set values "$header"
    foreach corner {tt slow_cold fast_hot sf_cold fs_hot} light {53.6 55.0 55.5 52.4 55.8} \
            heavy {85.0 89.5 86.2 86.6 84.8} {
        append values "margin,$corner iload=0.0,$light,deg,schematic\n"
        append values "margin,$corner iload=0.005,$heavy,deg,schematic\n"
    }
    set path [write_file sweep.csv $values]
    set template [write_file sweep.md "@row margin iload=0.005 | Phase margin | 5 mA | extracted, run E\n"]
    set output [file join $scratchFolder sweep_out.md]
    datasheet::write $template $path $pending $output
    read_back $output
} -result {| Phase margin | 5 mA | 84.8 | 85.0 | 89.5 | deg | extracted, run E |}

test datasheet-5 {a row run at tt alone shows its typical figure} -body {
    set path [write_file single.csv "${header}iq,tt,146.19,uA,schematic\n"]
    set template [write_file single.md "@row iq | Quiescent current | no load | extracted, run E\n"]
    set output [file join $scratchFolder single_out.md]
    datasheet::write $template $path $pending $output
    read_back $output
} -result {| Quiescent current | no load; tt only | - | 146 | - | uA | extracted, run E |}

test datasheet-6 {a row missing at one corner fails} -body {
    set path [write_file short.csv "$header[five_corners psrr {44 42 46 42 46} dB]"]
    set path [write_file short.csv [join [lrange [split [read_back $path] "\n"] 0 3] "\n"]]
    set template [write_file short.md "@row psrr | PSRR | 10 kHz | extracted, run E\n"]
    datasheet::write $template $path $pending [file join $scratchFolder short_out.md]
} -returnCodes error -match glob -result {row 'psrr' has no figure at sf_cold, fs_hot}

test datasheet-7 {a garbled figure fails} -body {
    set path [write_file garbled.csv "${header}psrr,tt,44.0x,dB,schematic\n"]
    set template [write_file garbled.md "@row psrr | PSRR | 10 kHz | extracted, run E\n"]
    datasheet::write $template $path $pending [file join $scratchFolder garbled_out.md]
} -returnCodes error -match glob -result {*'44.0x' is not a number}

test datasheet-8 {a row the run lacks fails} -body {
    set path [write_file other.csv "$header[five_corners psrr {44 42 46 42 46} dB]"]
    set template [write_file other.md "@row noise | Noise | 5 mA | extracted, run E\n"]
    datasheet::write $template $path $pending [file join $scratchFolder other_out.md]
} -returnCodes error -match glob -result {the run has no figure of row 'noise'}

test datasheet-9 {the pending list is copied with its reasons} -body {
    set path [write_file list.csv "$header[five_corners psrr {44 42 46 42 46} dB]"]
    set template [write_file list.md "Unmet:\n@pending\n"]
    set output [file join $scratchFolder list_out.md]
    datasheet::write $template $path $pending $output
    read_back $output
} -result "Unmet:\n- `bohea_rail:spec:example`: a reason"

file delete -force $scratchFolder
cleanupTests
