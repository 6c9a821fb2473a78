# Ringing tests

package require Tcl 8.6
package require tcltest 2.5
namespace import ::tcltest::*

set testFolder [file dirname [file normalize [info script]]]
set script [file join $testFolder .. scripts ringing.tcl]
source $script

# Scratch files go to a folder of their own, removed at the end
set systemTemporary [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]
set scratchFolder [file join $systemTemporary ringing_test_[pid]]
file mkdir $scratchFolder

set pi [expr {acos(-1)}]

# File written as is, without a newline added
proc write_text {name text} {
    set path [file join $::scratchFolder $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Files in the layout that the decks write
proc write_waveform {name times values} {
    set text " time              v(vout)          \n"
    foreach t $times v $values {
        append text [format " %.10e  %.10e \n" $t $v]
    }
    return [write_text $name $text]
}

proc write_spans {name spans} {
    set text " event             event_time        span_end         \n"
    set event 0
    foreach {eventTime spanEnd} $spans {
        append text [format " %.10e  %.10e  %.10e \n" $event $eventTime $spanEnd]
        incr event
    }
    return [write_text $name $text]
}

# Waveform builders

# Times from 0 to stop in steps of step seconds
proc time_grid {stop step} {
    set count [expr {int(round($stop / $step))}]
    set times {}
    for {set i 0} {$i <= $count} {incr i} {
        lappend times [expr {$i * $step}]
    }
    return $times
}

# 1.2 V plus a ramp of slope V/s, plus bursts {from to amplitude frequency}
# of a sine that starts at zero phase at each burst's start.
proc waveform {times slope bursts} {
    set values {}
    foreach t $times {
        set v [expr {1.2 + $slope * $t}]
        foreach {from to amplitude frequency} $bursts {
            if {$t >= $from && $t <= $to} {
                set v [expr {$v + $amplitude
                    * sin(2 * $::pi * $frequency * ($t - $from))}]
            }
        }
        lappend values $v
    }
    return $values
}

# Largest ringing over spans given as {event_time span_end ...}, in mV
proc ringing_of {times values spans} {
    set rows {}
    foreach {eventTime spanEnd} $spans {
        lappend rows [list [llength $rows] $eventTime $spanEnd]
    }
    set settled [ringing::settled_spans $rows $times "spans"]
    return [expr {[lindex [ringing::largest $times $values $settled] 0] * 1e3}]
}

proc near {got want tolerance} {
    expr {abs($got - $want) <= $tolerance}
}

# Command runner

proc run_command {args} {
    set errorFile [file join $::scratchFolder command_stderr.txt]
    set code [catch {
        exec [info nameofexecutable] $::script {*}$args 2> $errorFile
    } stdout options]
    if {$code} {
        set errorCode [dict get $options -errorcode]
        if {[lindex $errorCode 0] ne "CHILDSTATUS"} {
            error "command did not run: $stdout"
        }
        set code [lindex $errorCode 2]
    }
    set channel [open $errorFile r]
    set stderr [read $channel]
    close $channel
    file delete $errorFile
    return [dict create code $code stdout $stdout stderr $stderr]
}

proc figures_of {result} {
    set figures {}
    foreach line [split [dict get $result stdout] "\n"] {
        if {[regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> name value]} {
            lappend figures $name $value
        }
    }
    return $figures
}

# A failed command must exit non-zero, explain itself and print no figure
proc failure_of {result} {
    if {[dict get $result code] == 0} {
        return "exit code 0"
    }
    if {[llength [figures_of $result]] > 0} {
        return "a figure was printed"
    }
    return [string trim [dict get $result stderr]]
}

# Grid of 12.5 ns over 50 us, with events at 10 us and 30 us, read from
# 20 us to 30 us and from 40 us to 50 us
set times [time_grid 50e-6 12.5e-9]
set spans {10e-6 30e-6 30e-6 50e-6}

# Known peak-to-peak

# A 2 MHz sine puts two whole periods in every 1 us window, so the line
# through a window's ends is the ramp plus a constant and the detrended
# peak-to-peak is twice the amplitude in every window. Its peaks fall on the
# 12.5 ns grid.
test known-1.1 {a 3 mV sine on a ramp of 20 mV per us reads 6 mV} -body {
    set values [waveform $times 20e3 {0 50e-6 3e-3 2e6}]
    near [ringing_of $times $values $spans] 6.0 1e-6
} -result 1

test known-1.2 {the same sine on a falling ramp reads the same} -body {
    set values [waveform $times -20e3 {0 50e-6 3e-3 2e6}]
    near [ringing_of $times $values $spans] 6.0 1e-6
} -result 1

test known-1.3 {at the deck's 50 ns step the samples miss the peaks by 25 ns} -body {
    # The nearest samples to each peak of a 2 MHz sine are a tenth of a period
    # away, so the reading is 2 A cos(pi / 10).
    set coarse [time_grid 50e-6 50e-9]
    set values [waveform $coarse 20e3 {0 50e-6 1e-3 2e6}]
    near [ringing_of $coarse $values $spans] [expr {2.0 * cos($pi / 10)}] 1e-6
} -result 1

test known-1.4 {a kink in the slope reads a quarter of the slope change over the window} -body {
    # Flat, then rising 8 mV per us from 25 us: the window centred on the kink
    # bows 8 mV/us x 1 us / 4 below its chord, 2 mV.
    set values [lmap t $times {expr {1.2 + 8e3 * max(0.0, $t - 25e-6)}}]
    near [ringing_of $times $values $spans] 2.0 1e-6
} -result 1

# Slow rise

test slow-2.1 {a straight ramp of 2 mV per us alone reads zero} -body {
    set values [waveform $times 2e3 {}]
    expr {[ringing_of $times $values $spans] < 1e-9}
} -result 1

test slow-2.2 {the filter's exponential rise alone reads under 1 uV} -body {
    # 1.2 V with a 600 us time constant rises 2 mV per us at first; its
    # bow over 1 us is 1.2 V / 8 (1 us / 600 us)^2, about 0.4 uV.
    set values [lmap t $times {expr {1.2 * (1 - exp(-$t / 600e-6))}}]
    expr {[ringing_of $times $values $spans] < 1e-3}
} -result 1

# Spans

test span-3.1 {the larger ringing is in the second span} -body {
    set values [waveform $times 2e3 {20e-6 30e-6 1e-3 2e6 40e-6 50e-6 4e-3 2e6}]
    near [ringing_of $times $values $spans] 8.0 1e-6
} -result 1

test span-3.2 {the larger ringing is in the first span} -body {
    set values [waveform $times 2e3 {20e-6 30e-6 4e-3 2e6 40e-6 50e-6 1e-3 2e6}]
    near [ringing_of $times $values $spans] 8.0 1e-6
} -result 1

test span-3.3 {each span reads its own ringing} -body {
    set values [waveform $times 2e3 {20e-6 30e-6 1e-3 2e6 40e-6 50e-6 4e-3 2e6}]
    lmap {from to} {20e-6 30e-6 40e-6 50e-6} {
        lassign [ringing::span_ringing $times $values $from $to] largest
        format %.4f [expr {$largest * 1e3}]
    }
} -result {2.0000 8.0000}

test span-3.4 {a ring that ends before 10 us after its event is not counted} -body {
    # 19 whole periods from the event at 10 us, over by 19.5 us
    set values [waveform $times 2e3 {10e-6 19.5e-6 10e-3 2e6}]
    expr {[ringing_of $times $values $spans] < 1e-9}
} -result 1

test span-3.5 {a ring that outlasts 10 us after its event is counted} -body {
    # The last two periods fill the window from 20 us to 21 us, which reads
    # 20 mV; windows that hold the ring's end read more.
    set values [waveform $times 2e3 {10e-6 21e-6 10e-3 2e6}]
    expr {[ringing_of $times $values $spans] >= 20.0 - 1e-6}
} -result 1

test span-3.6 {a ring after a span's end and before the next span is not counted} -body {
    # the first span ends at 30 us, the second reads from 40 us
    set values [waveform $times 2e3 {30e-6 39.5e-6 10e-3 2e6}]
    expr {[ringing_of $times $values $spans] < 1e-9}
} -result 1

test span-3.7 {a spike 5 us after a span's start reads its height} -body {
    # 2 mV at 25 us on a flat output: windows on a 1 us grid from the start
    # would hold it at an end only.
    set values [waveform $times 0 {}]
    set index 2000
    lset values $index [expr {[lindex $values $index] + 2e-3}]
    near [ringing_of $times $values $spans] 2.0 1e-9
} -result 1

# Reading

test read-4.1 {times that fall fail} -body {
    set path [write_waveform falling.txt {0 1e-6 0.5e-6 2e-6} {1.2 1.2 1.2 1.2}]
    ringing::read_waveform $path
} -returnCodes error -match glob -result {*line 4: time 5e-07 s falls from 1e-06 s}

test read-4.2 {a repeated time is read} -body {
    set path [write_waveform repeated.txt {0 1e-6 1e-6 2e-6} {1.2 1.2 1.3 1.2}]
    lmap t [lindex [ringing::read_waveform $path] 0] {format %g $t}
} -result {0 1e-06 1e-06 2e-06}

test read-4.3 {a span that ends before its event fails} -body {
    set path [write_spans backwards.txt {10e-6 30e-6 30e-6 25e-6}]
    ringing::settled_spans [ringing::read_spans $path] $times "file '$path'"
} -returnCodes error -match glob -result {*line 3: the span ends at 25 us, not after its event at 30 us}

test read-4.4 {a span too short for one window after the settling fails} -body {
    set path [write_spans short_span.txt {10e-6 20.5e-6 30e-6 50e-6}]
    ringing::settled_spans [ringing::read_spans $path] $times "file '$path'"
} -returnCodes error -match glob -result {*line 2: the span from 20 us to 20.5 us is shorter than one window of 1 us}

test read-4.5 {spans read as settled starts and ends} -body {
    set path [write_spans good_spans.txt $spans]
    lmap span [ringing::settled_spans [ringing::read_spans $path] $times x] {
        lassign $span event start end
        format "%g %.6g %.6g" $event [expr {$start * 1e6}] [expr {$end * 1e6}]
    }
} -result {{0 20 30} {1 40 50}}

# Command

set values [waveform $times 20e3 {20e-6 30e-6 1e-3 2e6 40e-6 50e-6 2.5e-3 2e6}]
set waveformFile [write_waveform waveform.txt $times $values]
set spansFile [write_spans spans.txt $spans]
set channel [open $waveformFile r]
set waveformLines [split [string trimright [read $channel] "\n"] "\n"]
close $channel

test command-5.1 {a good run prints the ringing} -body {
    set result [run_command $waveformFile $spansFile]
    set figures [figures_of $result]
    list [dict get $result code] [dict keys $figures] \
        [near [dict get $figures ringing_mv] 5.0 1e-4]
} -result {0 ringing_mv 1}

test command-5.2 {the larger ringing in the first span is the figure} -body {
    set values [waveform $times 20e3 {20e-6 30e-6 2.5e-3 2e6 40e-6 50e-6 1e-3 2e6}]
    set path [write_waveform first_larger.txt $times $values]
    set figures [figures_of [run_command $path $spansFile]]
    near [dict get $figures ringing_mv] 5.0 1e-4
} -result 1

test command-5.3 {progress names the files and each span} -body {
    set stdout [dict get [run_command $waveformFile $spansFile] stdout]
    list [regexp {reading the output from \S+waveform.txt} $stdout] \
        [regexp {4001 points from 0 us to 50 us} $stdout] \
        [regexp {event 0: 2 mV peak-to-peak .* reading from 20 us to 30 us} $stdout] \
        [regexp {event 1: 5 mV peak-to-peak .* reading from 40 us to 50 us} $stdout]
} -result {1 1 1 1}

test command-5.4 {missing waveform} -body {
    failure_of [run_command [file join $scratchFolder no_such_waveform.txt] $spansFile]
} -match glob -result {ringing: error: file '*no_such_waveform.txt' does not exist or is not readable}

test command-5.5 {missing spans} -body {
    failure_of [run_command $waveformFile [file join $scratchFolder no_such_spans.txt]]
} -match glob -result {ringing: error: file '*no_such_spans.txt' does not exist or is not readable}

test command-5.6 {empty waveform} -body {
    failure_of [run_command [write_text empty.txt ""] $spansFile]
} -match glob -result {ringing: error: file '*empty.txt' is empty}

test command-5.7 {waveform cut off inside a line} -body {
    set path [write_text cut_inside.txt "[join [lrange $waveformLines 0 2000] \n]\n 2.5e-05  1.2"]
    failure_of [run_command $path $spansFile]
} -match glob -result {ringing: error: *ends in a cut-off line (no line end)}

test command-5.8 {waveform cut off at a line end before the last span's end} -body {
    # 3201 points reach 40 us
    set path [write_text cut_at_end.txt "[join [lrange $waveformLines 0 3201] \n]\n"]
    failure_of [run_command $path $spansFile]
} -match glob -result {ringing: error: *line 3: the span ends at 50 us, after the waveform's end at 40 us (truncated?)}

test command-5.9 {a field that is not a number} -body {
    set lines $waveformLines
    lset lines 2000 " 2.4987500000e-05  1.2O45e+00 "
    set path [write_text garbled.txt "[join $lines \n]\n"]
    failure_of [run_command $path $spansFile]
} -match glob -result {ringing: error: *line 2001: v(vout) is not a finite number: '1.2O45e+00'}

test command-5.10 {a line with a field missing} -body {
    set lines $waveformLines
    lset lines 2000 " 2.4987500000e-05 "
    set path [write_text missing_field.txt "[join $lines \n]\n"]
    failure_of [run_command $path $spansFile]
} -match glob -result {ringing: error: *line 2001: expected 2 fields*found 1*}

test command-5.11 {garbled spans} -body {
    set path [write_text garbled_spans.txt \
        " event event_time span_end \n 0 1e-05 3e-05 \n 1 3e-05 5e-05x \n"]
    failure_of [run_command $waveformFile $path]
} -match glob -result {ringing: error: *line 3: span_end is not a finite number: '5e-05x'}

test command-5.12 {empty spans} -body {
    failure_of [run_command $waveformFile [write_text empty_spans.txt ""]]
} -match glob -result {ringing: error: file '*empty_spans.txt' is empty}

test command-5.13 {wrong argument count} -body {
    set result [run_command $waveformFile]
    list [dict get $result code] [string trim [dict get $result stderr]]
} -result {2 {usage: tclsh ringing.tcl WAVEFORM SPANS}}

cleanupTests
file delete -force $scratchFolder
