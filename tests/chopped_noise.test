# Chopped noise estimate tests

package require Tcl 8.6
package require tcltest 2.5
namespace import ::tcltest::*

set testFolder [file dirname [file normalize [info script]]]
set script [file join $testFolder .. scripts chopped_noise.tcl]
set caseFolder [file join $testFolder cases chopped_noise]
source $script

# Scratch files go to a folder of their own, removed at the end
set systemTemporary [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]
set scratchFolder [file join $systemTemporary chopped_noise_test_[pid]]
file mkdir $scratchFolder
configure -tmpdir $scratchFolder

# Spectrum builders

proc log_grid {fstart fstop perDecade} {
    set decades [expr {log10($fstop / $fstart)}]
    set count [expr {int(round($decades * $perDecade))}]
    set freqs {}
    for {set i 0} {$i <= $count} {incr i} {
        lappend freqs [expr {$fstart * 10 ** ($i / double($perDecade))}]
    }
    return $freqs
}

# Power W fc/f at each frequency
proc flicker {freqs w fc} {
    set powers {}
    foreach f $freqs {
        lappend powers [expr {$w * $fc / $f}]
    }
    return $powers
}

proc relative_error {got want} {
    return [expr {abs($got / $want - 1)}]
}

# makeFile adds a newline of its own, which a cut-off file must not have
proc write_text {name text} {
    set path [makeFile {} $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Table in the layout that wrdata writes
# columns is a list of name and list of values; the first is frequency.
proc write_table {name columns} {
    set names {}
    set lists {}
    foreach {column values} $columns {
        lappend names $column
        lappend lists $values
    }
    set text " [join $names {  }]\n"
    set count [llength [lindex $lists 0]]
    for {set i 0} {$i < $count} {incr i} {
        set line ""
        foreach values $lists {
            append line [format " %.10e" [lindex $values $i]]
        }
        append text "$line \n"
    }
    return [write_text $name $text]
}

# Same value on every line
proc constant {freqs value} {
    return [lrepeat [llength $freqs] $value]
}

# Sum of lists, point by point
proc add {args} {
    set sum [lindex $args 0]
    foreach values [lrange $args 1 end] {
        set i 0
        foreach value $values {
            lset sum $i [expr {[lindex $sum $i] + $value}]
            incr i
        }
    }
    return $sum
}

# Known spectrum
# One device inside the choppers, W (1 + 200 kHz/f), one amplifier device,
# W (1 + 5 kHz/f), and the filter resistor, W, with W = 1e-16 V^2/Hz, gain 1,
# Cg 0.1 pF and Rf 2.2 MOhm, 50 points a decade from 10 Hz to 1 MHz.
proc known_columns {fchop} {
    set freqs [log_grid 10 1e6 50]
    set w 1e-16
    set white [constant $freqs $w]
    set auxiliary [flicker $freqs $w 2e5]
    set pair [flicker $freqs $w 5e3]
    set total [add $white $auxiliary $white $pair $white]
    return [list frequency $freqs gain [constant $freqs 1.0] total $total \
        chop_frequency [constant $freqs $fchop] \
        gate_capacitance [constant $freqs 1e-13] \
        filter_resistance [constant $freqs 2.2e6] \
        inside_thermal_auxiliary $white inside_flicker_auxiliary $auxiliary \
        amplifier_thermal_pair $white amplifier_flicker_pair $pair \
        filter_thermal_resistor $white]
}

# Command runner

proc run_command {args} {
    set errorFile [makeFile {} command_stderr.txt]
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
    return [dict create code $code stdout $stdout stderr $stderr]
}

proc failure_of {result} {
    if {[dict get $result code] == 0} {
        return "no failure"
    }
    return [string trim [dict get $result stderr]]
}

# Figures printed as "name = number"
proc figures_of {result} {
    set figures [dict create]
    foreach line [split [dict get $result stdout] "\n"] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

# Figures against typed values, each within its own relative tolerance
proc check_figures {result wanted} {
    if {[dict get $result code] != 0} {
        return [failure_of $result]
    }
    set figures [figures_of $result]
    set report {}
    foreach {name want tolerance} $wanted {
        if {![dict exists $figures $name]} {
            lappend report "$name missing"
        } elseif {[relative_error [dict get $figures $name] $want] > $tolerance} {
            lappend report "$name [dict get $figures $name], want $want"
        }
    }
    if {[llength $report] == 0} {
        return ok
    }
    return $report
}

# Folding

set foldGrid [log_grid 10 1e6 10]
set foldOutputs {10.0 1e4 1e5 5e5}

# Folded parts over W of a pure 1/f source W 200 kHz/f, by hand: 200 kHz times
# the sum over odd k of (2/(k pi))^2 (1/(k fchop - f) + 1/(k fchop + f)),
# summed to k = 200001 with the rest bounded by its integral.
test fold-1.1 {1/f source folded at 1 MHz, by hand} -body {
    lassign [chopped::fold $foldGrid [constant $foldGrid 1e-16] \
        [flicker $foldGrid 1e-16 2e5] 1e6 $foldOutputs] folded
    set report {}
    foreach got $folded want {0.17051135954 0.17052764587 0.17215621491 0.22473757687} {
        lappend report [expr {[relative_error [expr {$got / 1e-16}] $want] < 1e-6}]
    }
    set report
} -result {1 1 1 1}

test fold-1.2 {1/f source folded at 2 MHz, by hand} -body {
    lassign [chopped::fold $foldGrid [constant $foldGrid 1e-16] \
        [flicker $foldGrid 1e-16 2e5] 2e6 $foldOutputs] folded
    set report {}
    foreach got $folded want {0.085255679766 0.085257715405 0.085459746951 0.090682544203} {
        lappend report [expr {[relative_error [expr {$got / 1e-16}] $want] < 1e-6}]
    }
    set report
} -result {1 1 1 1}

test fold-1.3 {well below fchop the folded part is 0.853 W fc/fchop} -body {
    # (8/pi^2) times the sum of 1/k^3 over odd k, 7/8 of zeta(3)
    lassign [chopped::fold $foldGrid [constant $foldGrid 1e-16] \
        [flicker $foldGrid 1e-16 2e5] 1e6 {10.0}] folded
    expr {[relative_error [expr {[lindex $folded 0] / (1e-16 * 0.2)}] 0.8525567976] < 1e-6}
} -result 1

test fold-1.4 {a factor of 2 in fchop halves the folded part} -body {
    lassign [chopped::fold $foldGrid [constant $foldGrid 1e-16] \
        [flicker $foldGrid 1e-16 2e5] 1e6 {10.0}] once
    lassign [chopped::fold $foldGrid [constant $foldGrid 1e-16] \
        [flicker $foldGrid 1e-16 2e5] 2e6 {10.0}] twice
    format %.6f [expr {[lindex $twice 0] / [lindex $once 0]}]
} -result 0.500000

test fold-1.5 {a flat ratio stays flat: the weights add up to 1} -body {
    # R = 0.5 everywhere; harmonics above 999 carry 4.05e-4 of the weights
    lassign [chopped::fold $foldGrid [constant $foldGrid 1e-16] \
        [constant $foldGrid 5e-17] 1e6 {10.0 5e5}] folded share
    list [expr {[relative_error [lindex $folded 0] 5e-17] < 5e-4}] \
        [expr {[relative_error [lindex $folded 1] 5e-17] < 5e-4}] \
        [expr {$share > 4e-4 && $share < 4.2e-4}]
} -result {1 1 1}

test fold-1.6 {a source without 1/f folds to nothing} -body {
    lassign [chopped::fold $foldGrid [constant $foldGrid 1e-16] \
        [constant $foldGrid 0.0] 1e6 $foldOutputs] folded share
    list $folded $share
} -result {{0.0 0.0 0.0 0.0} 0.0}

test fold-1.7 {a ratio rising at the sweep's end is refused} -body {
    set flickers [constant $foldGrid 1e-17]
    lset flickers end 2e-17
    chopped::fold $foldGrid [constant $foldGrid 1e-16] $flickers 1e6 {10.0}
} -returnCodes error -match glob -result {device: the 1/f-to-thermal ratio rises at the sweep's end*}

test fold-1.8 {a zero thermal part is refused} -body {
    set thermals [constant $foldGrid 1e-16]
    lset thermals 5 0.0
    chopped::fold $foldGrid $thermals [flicker $foldGrid 1e-16 2e5] 1e6 {10.0}
} -returnCodes error -match glob -result {device: thermal part 0 at 31.6228 Hz is not positive*}

test fold-1.9 {an output above fchop/2 is refused} -body {
    chopped::fold $foldGrid [constant $foldGrid 1e-16] \
        [flicker $foldGrid 1e-16 2e5] 1e6 {6e5}
} -returnCodes error -result {device: output frequency 600000 Hz is above fchop/2, 500000 Hz}

# Known spectrum through the command

# By hand: plateau (2 + 500 + folded part at 10 Hz)/2; corner where the
# folded part plus 5 kHz/f is 2; noise the integral of W (1 + folded part)
# + W (1 + 5 kHz/f) + W (1 + Rf/Rsc) from 100 Hz to 100 kHz, the folded part
# in closed form, with Rf/Rsc = 2 fchop Cg Rf = 0.44 at 1 MHz.
test command-2.1 {known spectrum at 1 MHz, by hand} -body {
    set path [write_table known_1mhz.txt [known_columns 1e6]]
    check_figures [run_command $path] {
        white_nv 14.1421356 5e-6
        plateau_ratio 251.085256 5e-6
        flicker_corner_khz 2.73300594 1e-3
        noise_uvrms 6.28715731 1e-5
    }
} -result ok

test command-2.2 {known spectrum at 2 MHz, by hand} -body {
    set path [write_table known_2mhz.txt [known_columns 2e6]]
    check_figures [run_command $path] {
        white_nv 14.1421356 5e-6
        plateau_ratio 251.042628 5e-6
        flicker_corner_khz 2.61131489 1e-3
        noise_uvrms 6.56258039 1e-5
    }
} -result ok

test command-2.3 {a factor of 2 in fchop fails the figures at 1 MHz} -body {
    set path [write_table known_2mhz_as_1mhz.txt [known_columns 2e6]]
    check_figures [run_command $path] {
        plateau_ratio 251.085256 5e-6
        flicker_corner_khz 2.73300594 1e-3
        noise_uvrms 6.28715731 1e-5
    }
} -match glob -result {{plateau_ratio 251.043, want 251.085256} {flicker_corner_khz 2.61*, want 2.73300594} {noise_uvrms 6.562*, want 6.28715731}}

test command-2.4 {says that it is an estimate and prints four figures} -body {
    set path [write_table known_note.txt [known_columns 1e6]]
    set lines [split [dict get [run_command $path] stdout] "\n"]
    list [lindex $lines 0] [lsearch -all -inline -regexp $lines {=}]
} -match glob -result {{note: chopped-mode figures are an estimate from .noise with the choppers held in one phase; ngspice has no periodic noise analysis} {{white_nv = 14.1421} {plateau_ratio = 251.085} {flicker_corner_khz = 2.733*} {noise_uvrms = 6.2871*}}}

test command-2.5 {estimated output density file integrates to the figure} -body {
    set path [write_table known_psd.txt [known_columns 1e6]]
    set psdPath [makeFile {} known_output_psd.txt]
    set result [run_command $path $psdPath]
    lassign [noise::read_psd $psdPath] freqs densities
    set uvrms [expr {1e6 * sqrt([noise::integrate $freqs $densities 100 1e5])}]
    list [format %.6g [lindex $freqs end]] [expr {[relative_error $uvrms \
        [dict get [figures_of $result] noise_uvrms]] < 1e-5}]
} -result {478630 1}

# Crossings and worst points in both orders

# Five points, 10 Hz to 100 kHz, fchop 1 MHz. Thermal parts add up to 2 units
# (1 unit = 1e-16 V^2/Hz) and the 1/f parts of device one (low band) and two
# (high band) make the densities; nothing inside the choppers has 1/f, so
# nothing folds. The corner is the highest crossing of 4 units below the
# floor, at 100 kHz; the plateau the highest density up to 1 kHz over 2.
proc order_columns {one two swapped} {
    set freqs {10.0 100.0 1000.0 10000.0 100000.0}
    set unit 1e-16
    foreach name {one two} {
        set powers {}
        foreach value [set $name] {
            lappend powers [expr {$value * $unit}]
        }
        set $name $powers
    }
    set white [constant $freqs $unit]
    set zero [constant $freqs 0.0]
    set total [add $white $white $one $two]
    set deviceOne [list amplifier_thermal_one $white amplifier_flicker_one $one]
    set deviceTwo [list amplifier_thermal_two $zero amplifier_flicker_two $two]
    if {$swapped} {
        set devices [concat $deviceTwo $deviceOne]
    } else {
        set devices [concat $deviceOne $deviceTwo]
    }
    return [concat [list frequency $freqs gain [constant $freqs 1.0] \
        total $total chop_frequency [constant $freqs 1e6] \
        gate_capacitance [constant $freqs 1e-13] \
        filter_resistance [constant $freqs 2.2e6] \
        inside_thermal_auxiliary $white inside_flicker_auxiliary $zero] \
        $devices [list filter_thermal_resistor $zero]]
}

# Low band larger: densities 10 3 2.5 8 2. Corner between 10 kHz (8) and
# 100 kHz (2) at 10 kHz times 10^(log 2/log 4), 31.6228 kHz; plateau 10/2.
foreach {index swapped} {1 0  2 1} {
    test order-3.$index "larger excursion low, columns swapped $swapped" -body {
        set path [write_table low_$swapped.txt \
            [order_columns {8 1 0.5 0 0} {0 0 0 6 0} $swapped]]
        check_figures [run_command $path] {
            plateau_ratio 5 1e-9
            flicker_corner_khz 31.6227766 1e-6
        }
    } -result ok
}

# High band larger: densities 5 3 6 16 2. Corner between 10 kHz (16) and
# 100 kHz (2) at 10 kHz times 10^(log 4/log 8), 46.4159 kHz; plateau 6/2 at
# 1 kHz, not at the first point.
foreach {index swapped} {3 0  4 1} {
    test order-3.$index "larger excursion high, columns swapped $swapped" -body {
        set path [write_table high_$swapped.txt \
            [order_columns {3 1 4 0 0} {0 0 0 14 0} $swapped]]
        check_figures [run_command $path] {
            plateau_ratio 3 1e-9
            flicker_corner_khz 46.4158883 1e-6
        }
    } -result ok
}

# Two inside devices with corners of 100 kHz and 300 kHz, in both orders:
# folded at 10 Hz, 0.0852557 and 0.255767 of W, so the plateau is
# (2 + 0.341023)/2 and stays under twice the floor, and the corner is bounded
# by the sweep's first frequency.
foreach {index order} {5 {low high}  6 {high low}} {
    test order-3.$index "two inside devices, $order first" -body {
        set freqs [log_grid 10 1e6 50]
        set white [constant $freqs 1e-16]
        set low [flicker $freqs 1e-16 1e5]
        set high [flicker $freqs 1e-16 3e5]
        set columns [list frequency $freqs gain [constant $freqs 1.0] \
            total [add $white $white $low $high] \
            chop_frequency [constant $freqs 1e6] \
            gate_capacitance [constant $freqs 1e-13] \
            filter_resistance [constant $freqs 2.2e6]]
        foreach name $order {
            lappend columns inside_thermal_$name $white inside_flicker_$name [set $name]
        }
        lappend columns filter_thermal_resistor [constant $freqs 0.0]
        set result [run_command [write_table inside_$index.txt $columns]]
        list [check_figures $result {
            plateau_ratio 1.17051136 5e-6
            flicker_corner_khz 0.01 1e-9
        }] [regexp {corner is reported as the sweep's first frequency} \
            [dict get $result stdout]]
    } -result {ok 1}
}

# Table written by ngspice 45

set caseFile [file join $caseFolder resistor_chain.txt]

proc read_case {} {
    set channel [open $::caseFile r]
    set lines [split [string trimright [read $channel] "\n"] "\n"]
    close $channel
    return $lines
}

test ngspice-4.1 {wrdata table from ngspice is read whole} -body {
    set table [chopped::read_table $caseFile]
    set freqs [dict get $table columns frequency]
    list [llength $freqs] [lindex $freqs 0] [lindex $freqs end] \
        [dict get $table inside] [dict get $table amplifier] \
        [dict get $table filter] [dict get $table constants]
} -result {101 10.0 1000000.0 r1 r2 r3 {chop_frequency 1000000.0 gate_capacitance 1e-13 filter_resistance 30000.0}}

test ngspice-4.2 {the devices add up to the run's total} -body {
    set columns [dict get [chopped::read_table $caseFile] columns]
    set worst 0.0
    set i 0
    foreach total [dict get $columns total] {
        set sum 0.0
        foreach name {inside_thermal_r1 inside_flicker_r1 amplifier_thermal_r2
                amplifier_flicker_r2 filter_thermal_r3} {
            set sum [expr {$sum + [lindex [dict get $columns $name] $i]}]
        }
        set worst [expr {max($worst, [relative_error $sum $total])}]
        incr i
    }
    expr {$worst < 1e-7}
} -result 1

# By hand: white floor 4kT (10k + 20k) at 27 C. From the first line, r1's
# corner is 53.69 kHz, folded to 0.045775 of its thermal part; the corner is
# where r2's 1/f part, 3.16837465e-13/f, meets r1's thermal part times
# 1 - 0.045775 plus r2's, 726.98 Hz, read from 20 points a decade.
test ngspice-4.3 {figures of the ngspice table, by hand} -body {
    check_figures [run_command $caseFile] {
        white_nv 22.2998203 1e-5
        plateau_ratio 72.604133 1e-5
        flicker_corner_khz 0.72698131 2e-3
    }
} -result ok

# Reading errors

test read-5.1 {missing file} -body {
    failure_of [run_command [file join [temporaryDirectory] no_such_table.txt]]
} -match glob -result {chopped_noise: error: noise table '*no_such_table.txt' does not exist}

test read-5.2 {empty file} -body {
    failure_of [run_command [write_text empty.txt ""]]
} -match glob -result {chopped_noise: error: noise table '*empty.txt' is empty}

test read-5.3 {header only} -body {
    failure_of [run_command [write_text header_only.txt "[lindex [read_case] 0]\n"]]
} -match glob -result {*has 0 data lines, at least 2 are needed}

test read-5.4 {garbled line} -body {
    set lines [read_case]
    lset lines 40 [string map {e-16 e-1x6} [lindex $lines 40]]
    failure_of [run_command [write_text garbled.txt "[join $lines "\n"]\n"]]
} -match glob -result {*line 41: * is not a number: '*e-1x6'}

test read-5.5 {line with a field missing} -body {
    set lines [read_case]
    lset lines 40 [lrange [lindex $lines 40] 0 end-1]
    failure_of [run_command [write_text short_line.txt "[join $lines "\n"]\n"]]
} -match glob -result {*line 41: expected 11 fields, found 10}

test read-5.6 {file cut off inside a line} -body {
    set text "[join [lrange [read_case] 0 60] "\n"]\n 3.98107171e+04  9.43"
    failure_of [run_command [write_text cut_inside.txt $text]]
} -match glob -result {*ends in a cut-off line (no line end)}

test read-5.7 {file truncated at a line end below the band} -body {
    # 61 data lines reach 10 kHz only
    set text "[join [lrange [read_case] 0 61] "\n"]\n"
    failure_of [run_command [write_text truncated.txt $text]]
} -match glob -result {*spectrum ends at * Hz, below the upper band edge 100000 Hz (truncated?)}

foreach {index column} {8 gain  9 total  10 chop_frequency  11 filter_thermal_r3} {
    test read-5.$index "missing column $column" -body {
        set lines {}
        set position [lsearch [lindex [read_case] 0] $column]
        foreach line [read_case] {
            lappend lines " [join [lreplace $line $position $position] {  }]"
        }
        failure_of [run_command [write_text missing_$column.txt "[join $lines "\n"]\n"]]
    } -match glob -result "chopped_noise: error: *[dict get {
        gain {column 'gain' is missing}
        total {column 'total' is missing}
        chop_frequency {column 'chop_frequency' is missing}
        filter_thermal_r3 {no filter resistor column (filter_thermal_NAME)}
    } $column]"
}

test read-5.12 {device without its 1/f column} -body {
    set text [join [read_case] "\n"]
    set text [string map {amplifier_flicker_r2 amplifier_flicker_r4} $text]
    failure_of [run_command [write_text unpaired.txt "$text\n"]]
} -match glob -result {*device 'r2' has no column 'amplifier_flicker_r2'}

test read-5.13 {no device inside the choppers} -body {
    set text [string map {inside_ amplifier_} [join [read_case] "\n"]]
    failure_of [run_command [write_text no_inside.txt "$text\n"]]
} -match glob -result {*no device inside the choppers (no inside_thermal_NAME column)}

test read-5.14 {unknown column} -body {
    set text [string map {filter_thermal_r3 filter_flicker_r3} [join [read_case] "\n"]]
    failure_of [run_command [write_text unknown.txt "$text\n"]]
} -match glob -result {*column 'filter_flicker_r3' is not one of*}

test read-5.15 {column named twice} -body {
    set text [string map {amplifier_thermal_r2 inside_thermal_r1} [join [read_case] "\n"]]
    failure_of [run_command [write_text twice.txt "$text\n"]]
} -match glob -result {*column 'inside_thermal_r1' appears twice}

test read-5.16 {data without header} -body {
    set text "[join [lrange [read_case] 1 end] "\n"]\n"
    failure_of [run_command [write_text no_header.txt $text]]
} -match glob -result {*line 1: expected a header of column names starting with 'frequency'*}

test read-5.17 {constant that changes} -body {
    set lines [read_case]
    lset lines 30 [string map {1.00000000e+06 1.00000001e+06} [lindex $lines 30]]
    failure_of [run_command [write_text drifting.txt "[join $lines "\n"]\n"]]
} -match glob -result {*line 31: chop_frequency 1000000.01 differs from 1000000 on line 2*}

test read-5.18 {negative density} -body {
    set lines [read_case]
    set fields [lindex $lines 20]
    lset fields 6 -[lindex $fields 6]
    lset lines 20 " [join $fields {  }]"
    failure_of [run_command [write_text negative.txt "[join $lines "\n"]\n"]]
} -match glob -result {*line 21: inside_thermal_r1 * is negative}

test read-5.19 {zero gain} -body {
    set lines [read_case]
    set fields [lindex $lines 20]
    lset fields 1 0.0
    lset lines 20 " [join $fields {  }]"
    failure_of [run_command [write_text zero_gain.txt "[join $lines "\n"]\n"]]
} -match glob -result {*line 21: gain is zero, so nothing can be referred to the input}

test read-5.20 {frequency that does not increase} -body {
    set lines [read_case]
    set lines [lreplace $lines 21 21 [lindex $lines 20]]
    failure_of [run_command [write_text repeated.txt "[join $lines "\n"]\n"]]
} -match glob -result {*line 22: frequency * Hz does not increase from * Hz}

test read-5.21 {nan as ngspice prints it} -body {
    set lines [read_case]
    set fields [lindex $lines 20]
    lset fields 2 nan
    lset lines 20 " [join $fields {  }]"
    failure_of [run_command [write_text nan.txt "[join $lines "\n"]\n"]]
} -match glob -result {*line 21: total is not finite: 'nan'}

# Estimate errors

test estimate-6.1 {a device listed twice exceeds the total} -body {
    set columns [known_columns 1e6]
    lappend columns amplifier_thermal_copy [dict get $columns amplifier_thermal_pair] \
        amplifier_flicker_copy [dict get $columns amplifier_flicker_pair]
    failure_of [run_command [write_table listed_twice.txt $columns]]
} -match glob -result {chopped_noise: error: at 10 Hz the listed devices add up to *: a device is listed twice, or the total is from another run}

test estimate-6.2 {no white floor below fchop/2} -body {
    set columns [known_columns 1e6]
    set freqs [dict get $columns frequency]
    dict set columns amplifier_flicker_pair [flicker $freqs 1e-16 1e7]
    dict set columns total [add [dict get $columns total] \
        [flicker $freqs 1e-16 [expr {1e7 - 5e3}]]]
    failure_of [run_command [write_table no_floor.txt $columns]]
} -match glob -result {chopped_noise: error: no white floor up to fchop/2*}

test estimate-6.3 {chopping too slow for the band} -body {
    set columns [known_columns 1.5e5]
    failure_of [run_command [write_table slow_chopping.txt $columns]]
} -match glob -result {chopped_noise: error: *spectrum ends at * Hz, below the upper band edge 100000 Hz (truncated?)}

test estimate-6.4 {wrong argument count} -body {
    set result [run_command a b c]
    list [dict get $result code] [lindex [split [dict get $result stderr] "\n"] 0]
} -result {2 {usage: tclsh chopped_noise.tcl TABLE ?OUTPUT_PSD?}}

cleanupTests
file delete -force $scratchFolder
