# Gain margin tests

package require Tcl 8.6
package require tcltest 2.5
namespace import ::tcltest::*

set testFolder [file dirname [file normalize [info script]]]
set script [file join $testFolder .. scripts gain_margin.tcl]
source $script

# Scratch files go to a folder of their own, removed at the end
set systemTemporary [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]
set scratchFolder [file join $systemTemporary gain_margin_test_[pid]]
file mkdir $scratchFolder

# File written as is, without a newline added
proc write_text {name text} {
    set path [file join $::scratchFolder $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Loop gain file in the layout that the stability deck writes
proc write_loop {name freqs gains phases {load 0.005}} {
    set text " frequency         gain_db           phase_deg         load_current     \n"
    foreach f $freqs g $gains p $phases {
        append text [format " %.10e  %.10e  %.10e  %.10e \n" $f $g $p $load]
    }
    return [write_text $name $text]
}

proc log_grid {fstart fstop perDecade} {
    set count [expr {int(round(log10($fstop / $fstart) * $perDecade))}]
    set freqs {}
    for {set i 0} {$i <= $count} {incr i} {
        lappend freqs [expr {$fstart * 10 ** ($i / double($perDecade))}]
    }
    return $freqs
}

# Three equal poles
# L = A / (1 + j f/fp)^3 has its phase at -180 degrees where f/fp = sqrt(3),
# and |L| = A / 8 there, so the margin is 20 log10(8 / A).
proc three_poles {freqs gain pole} {
    set gains {}
    set phases {}
    foreach f $freqs {
        set x [expr {$f / $pole}]
        lappend gains [expr {20 * log10($gain) - 30 * log10(1 + $x * $x)}]
        lappend phases [expr {-3 * atan($x) * 180 / acos(-1)}]
    }
    return [list $gains $phases]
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

# Figures printed by a command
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

# Piecewise cases
# Points one decade apart, so a crossing halfway between two points in phase
# lies at the geometric mean of their frequencies.
set decades {1 10 100 1000 10000 100000}

# Known margins

test known-1.1 {three equal poles at 40 points a decade, as the deck sweeps} -body {
    set freqs [log_grid 1 1e9 40]
    lassign [three_poles $freqs 2.0 1e6] gains phases
    lassign [margin::least $freqs $gains $phases] got where
    set want [expr {20 * log10(4.0)}]
    list [expr {abs($got - $want) < 0.02}] \
        [expr {abs($where / (sqrt(3) * 1e6) - 1) < 0.005}]
} -result {1 1}

test known-1.2 {twice the loop gain takes 6.02 dB off the margin} -body {
    set freqs [log_grid 1 1e9 40]
    lassign [three_poles $freqs 4.0 1e6] gains phases
    lassign [margin::least $freqs $gains $phases] got
    expr {abs($got - 20 * log10(2.0)) < 0.02}
} -result 1

test known-1.3 {a loop gain above 0 dB at the crossover reads as a negative margin} -body {
    set freqs [log_grid 1 1e9 40]
    lassign [three_poles $freqs 16.0 1e6] gains phases
    lassign [margin::least $freqs $gains $phases] got
    expr {abs($got + 20 * log10(2.0)) < 0.02}
} -result 1

test known-1.4 {crossing interpolated in log frequency} -body {
    lassign [margin::least $decades {0 -2 -4 -6 -8 -10} {-90 -170 -190 -200 -200 -200}] \
        got where
    list [format %.6f $got] [format %.4f $where]
} -result {3.000000 31.6228}

# Several crossings

test several-2.1 {the smaller margin at the second of two crossings} -body {
    # down through -180 degrees at 3.16 Hz and -8 dB, back up at 316 Hz and -3 dB
    lassign [margin::least $decades {-6 -10 -4 -2 -4 -10} \
        {-150 -210 -190 -170 -150 -140}] got where
    list [format %.4f $got] [format %.2f $where]
} -result {3.0000 316.23}

test several-2.2 {the smaller margin at the first of two crossings} -body {
    lassign [margin::least $decades {-2 -4 -6 -10 -4 -10} \
        {-150 -210 -190 -170 -150 -140}] got where
    list [format %.4f $got] [format %.3f $where]
} -result {3.0000 3.162}

test several-2.3 {every crossing is listed, in rising frequency} -body {
    set found [margin::crossovers $decades {-6 -10 -4 -2 -4 -10} \
        {-150 -210 -190 -170 -150 -140}]
    lmap crossing $found {format "%.2f %.1f %g" {*}$crossing}
} -result {{3.16 -8.0 -180} {316.23 -3.0 -180}}

test several-2.4 {a crossing of -540 degrees sets the margin when its gain is higher} -body {
    lassign [margin::least $decades {-12 -14 -2 -3 -5 -10} \
        {-100 -270 -400 -530 -550 -560}] got where
    list [format %.4f $got] [format %.1f $where]
} -result {4.0000 3162.3}

test several-2.5 {a phase that touches -180 degrees at a point counts once} -body {
    set found [margin::crossovers $decades {-2 -4 -7 -5 -3 -1} \
        {-100 -150 -180 -150 -100 -90}]
    lmap crossing $found {format "%.1f %.1f %g" {*}$crossing}
} -result {{100.0 -7.0 -180}}

# Undecided and unread

test undecided-3.1 {a phase that never reaches -180 degrees is undecided} -body {
    margin::least $decades {20 10 0 -10 -20 -30} {-90 -120 -150 -170 -179 -179.9}
} -returnCodes error -match glob -result {*never passes -180 degrees, so the gain margin is undecided}

test read-4.1 {frequencies that do not rise fail} -body {
    set path [write_loop falling.txt {1 10 10 1e9} {0 0 0 0} {0 0 0 0}]
    margin::read_loop $path 1 1e9
} -returnCodes error -match glob -result {*line 4: frequency 10 Hz does not rise from 10 Hz}

test read-4.2 {a sweep that stops short of its upper edge fails} -body {
    set path [write_loop short.txt {1 10 100} {0 0 0} {0 0 0}]
    margin::read_loop $path 1 1e9
} -returnCodes error -match glob -result {*the sweep ends at 100 Hz, below 1e+09 Hz (truncated?)}

test read-4.3 {a sweep that starts above its lower edge fails} -body {
    set path [write_loop late.txt {10 100 1e9} {0 0 0} {0 0 0}]
    margin::read_loop $path 1 1e9
} -returnCodes error -match glob -result {*the sweep starts at 10 Hz, above 1 Hz}

# Command

set freqs [log_grid 1 1e9 40]
lassign [three_poles $freqs 2.0 1e6] gains phases
set goodFile [write_loop good.txt $freqs $gains $phases]
set channel [open $goodFile r]
set goodLines [split [string trimright [read $channel] "\n"] "\n"]
close $channel

test command-5.1 {a good sweep prints the margin and its crossover} -body {
    set result [run_command $goodFile]
    set figures [figures_of $result]
    list [dict get $result code] [dict keys $figures] \
        [expr {abs([dict get $figures gain_margin_db] - 12.0412) < 0.02}] \
        [expr {abs([dict get $figures phase_crossover_mhz] - 1.73205) < 0.01}]
} -result {0 {gain_margin_db phase_crossover_mhz} 1 1}

test command-5.2 {progress names the file, the load and the crossing} -body {
    set stdout [dict get [run_command $goodFile] stdout]
    list [regexp {reading the loop gain from \S+good.txt} $stdout] \
        [regexp {361 points from 1 Hz to 1e\+09 Hz at a load of 5 mA} $stdout] \
        [regexp {phase passes -180 degrees at 1.73\d* MHz} $stdout]
} -result {1 1 1}

test command-5.3 {missing file} -body {
    failure_of [run_command [file join $scratchFolder no_such_loop.txt]]
} -match glob -result {gain_margin: error: file '*no_such_loop.txt' does not exist or is not readable}

test command-5.4 {empty file} -body {
    failure_of [run_command [write_text empty.txt ""]]
} -match glob -result {gain_margin: error: file '*empty.txt' is empty}

test command-5.5 {file cut off inside a line} -body {
    set path [write_text cut_inside.txt "[join [lrange $goodLines 0 200] \n]\n 1.0e+05  3.2"]
    failure_of [run_command $path]
} -match glob -result {gain_margin: error: *ends in a cut-off line (no line end)}

test command-5.6 {file cut off at a line end} -body {
    set path [write_text cut_at_end.txt "[join [lrange $goodLines 0 281] \n]\n"]
    failure_of [run_command $path]
} -match glob -result {gain_margin: error: *the sweep ends at 1e+07 Hz, below 1e+09 Hz (truncated?)}

test command-5.7 {a field that is not a number} -body {
    set lines $goodLines
    lset lines 250 " 1.7782794100e+06  nan  -1.2e+02  5.0e-03 "
    set path [write_text garbled.txt "[join $lines \n]\n"]
    failure_of [run_command $path]
} -match glob -result {gain_margin: error: *line 251: gain_db is not a finite number: 'nan'}

test command-5.8 {a line with a field missing} -body {
    set lines $goodLines
    lset lines 100 " 3.1622776602e+02  1.2e+01  5.0e-03 "
    set path [write_text missing_field.txt "[join $lines \n]\n"]
    failure_of [run_command $path]
} -match glob -result {gain_margin: error: *line 101: expected 4 fields*found 3*}

test command-5.9 {another header} -body {
    set lines $goodLines
    lset lines 0 " frequency gain_db phase_deg"
    set path [write_text other_header.txt "[join $lines \n]\n"]
    failure_of [run_command $path]
} -match glob -result {gain_margin: error: *expected the header 'frequency gain_db phase_deg load_current'*}

test command-5.10 {a sweep whose phase never passes -180 degrees fails} -body {
    set freqs [log_grid 1 1e9 40]
    set gains [lmap f $freqs {expr {60 - 20 * log10($f)}}]
    set phases [lmap f $freqs {expr {-90.0}}]
    failure_of [run_command [write_loop one_pole.txt $freqs $gains $phases]]
} -match glob -result {gain_margin: error: the phase stays between -90 and -90 degrees*undecided}

test command-5.11 {wrong argument count} -body {
    set result [run_command $goodFile 1]
    list [dict get $result code] [string trim [dict get $result stderr]]
} -result {2 {usage: tclsh gain_margin.tcl FILE ?FMIN FMAX?}}

test command-5.12 {sweep edges given on the command line} -body {
    set result [run_command $goodFile 10 1e8]
    list [dict get $result code] [lindex [figures_of $result] 0]
} -result {0 gain_margin_db}

cleanupTests
file delete -force $scratchFolder
