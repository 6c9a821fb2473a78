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
# One device inside the choppers, W (1 + 200 kHz/f), and the filter resistor,
# W, each with its columns; a device outside the choppers, W (1 + 5 kHz/f),
# counts through the total only. W = 1e-16 V^2/Hz, Cg 0.1 pF and Rf 2.2 MOhm,
# 50 points a decade from 10 Hz to 1 MHz. Without the filter, the table has
# no filter column and neither constant; the resistor stays in the total.
proc known_columns {fchop {gain 1.0} {filter 1}} {
    set freqs [log_grid 10 1e6 50]
    set w 1e-16
    set white [constant $freqs $w]
    set auxiliary [flicker $freqs $w 2e5]
    set pair [flicker $freqs $w 5e3]
    set total [add $white $auxiliary $white $pair $white]
    set columns [list frequency $freqs gain [constant $freqs $gain] \
        total $total chop_frequency [constant $freqs $fchop] \
        inside_thermal_auxiliary $white inside_flicker_auxiliary $auxiliary]
    if {$filter} {
        lappend columns filter_thermal_resistor $white \
            gate_capacitance [constant $freqs 1e-13] \
            filter_resistance [constant $freqs 2.2e6]
    }
    return $columns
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

# By hand, with F the folded part over W from the fold tests: the
# input-referred density is W (3 + F + 5 kHz/f), the output density adds
# Rf/Rsc W, with Rf/Rsc = 2 fchop Cg Rf = 0.44 at 1 MHz and 0.88 at 2 MHz.
# Floor, plateau and corner come from a separate 30-digit sum of F at the
# grid's points: the floor at 239.883 kHz (1 MHz) and 478.630 kHz (2 MHz),
# the plateau the density at 1 kHz, a grid point, over the floor, and the
# corner the crossing of twice the floor read log-log between grid points.
# The noise is the integral of the output density from 100 Hz to 100 kHz,
# the folded part in closed form, W F integrating to W 200 kHz times the sum
# over odd k of (2/(k pi))^2 ln((k fchop + f)/(k fchop - f)); the
# integrator's power-law segments lie 5e-6 above it.
test command-2.1 {known spectrum at 1 MHz, by hand} -body {
    set path [write_table known_1mhz.txt [known_columns 1e6]]
    check_figures [run_command $path] {
        white_nv 17.8921646 5e-6
        plateau_ratio 2.55225155 5e-6
        flicker_corner_khz 1.54719440 5e-6
        noise_uvrms 6.28715731 1e-5
    }
} -result ok

test command-2.2 {known spectrum at 2 MHz, by hand} -body {
    set path [write_table known_2mhz.txt [known_columns 2e6]]
    check_figures [run_command $path] {
        white_nv 17.6086558 5e-6
        plateau_ratio 2.60760228 5e-6
        flicker_corner_khz 1.60476811 5e-6
        noise_uvrms 6.56258039 1e-5
    }
} -result ok

test command-2.3 {a factor of 2 in fchop fails the figures at 1 MHz} -body {
    set path [write_table known_2mhz_as_1mhz.txt [known_columns 2e6]]
    check_figures [run_command $path] {
        white_nv 17.8921646 5e-6
        plateau_ratio 2.55225155 5e-6
        flicker_corner_khz 1.54719440 5e-6
        noise_uvrms 6.28715731 1e-5
    }
} -result {{white_nv 17.6087, want 17.8921646} {plateau_ratio 2.6076, want 2.55225155} {flicker_corner_khz 1.60477, want 1.54719440} {noise_uvrms 6.56261, want 6.28715731}}

test command-2.4 {says that it is an estimate and prints four figures} -body {
    set path [write_table known_note.txt [known_columns 1e6]]
    set lines [split [dict get [run_command $path] stdout] "\n"]
    list [lindex $lines 0] [lsearch -all -inline -regexp $lines {=}]
} -result {{note: chopped-mode figures are an estimate from .noise with the choppers held in one phase; ngspice has no periodic noise analysis} {{white_nv = 17.8922} {plateau_ratio = 2.55225} {flicker_corner_khz = 1.54719} {noise_uvrms = 6.28719}}}

test command-2.5 {estimated output density file integrates to the figure} -body {
    set path [write_table known_psd.txt [known_columns 1e6]]
    set psdPath [makeFile {} known_output_psd.txt]
    set result [run_command $path $psdPath]
    lassign [noise::read_psd $psdPath] freqs densities
    set uvrms [expr {1e6 * sqrt([noise::integrate $freqs $densities 100 1e5])}]
    list [format %.6g [lindex $freqs end]] [expr {[relative_error $uvrms \
        [dict get [figures_of $result] noise_uvrms]] < 1e-5}]
} -result {478630 1}

# Without the filter, gain 2: the input-referred density is a quarter of the
# one at gain 1, so white_nv halves to 8.9460823 nV and the plateau and corner
# stay. The output density loses the Rf/Rsc share, 0.44 W over the band:
# 6.28715731^2 uV^2 less 0.44e-16 V^2/Hz times 99.9 kHz leaves 5.92728834 uV.
test command-2.6 {a table without filter columns, by hand} -body {
    set path [write_table known_no_filter.txt [known_columns 1e6 2.0 0]]
    set result [run_command $path]
    list [check_figures $result {
        white_nv 8.94608231 5e-6
        plateau_ratio 2.55225155 5e-6
        flicker_corner_khz 1.54719440 5e-6
        noise_uvrms 5.92728834 1e-5
    }] [regexp {no filter in the run, so no switched-capacitor noise is added} \
        [dict get $result stdout]]
} -result {ok 1}

# Picks in both orders

# Six points, 10 Hz to 400 kHz, fchop 1 MHz, in units of 1e-16 V^2/Hz at
# gain 1. The inside device is 1 unit of thermal noise without 1/f, so nothing
# folds, and the totals below are the input-referred densities. 1 kHz lies
# halfway between 100 Hz and 10 kHz in log f, so the plateau is the geometric
# mean of the densities there over the floor.
proc order_columns {densities
        {freqs {10.0 100.0 10000.0 100000.0 200000.0 400000.0}}} {
    set unit 1e-16
    set total {}
    foreach value $densities {
        lappend total [expr {$value * $unit}]
    }
    return [list frequency $freqs gain [constant $freqs 1.0] total $total \
        chop_frequency [constant $freqs 1e6] \
        inside_thermal_auxiliary [constant $freqs $unit] \
        inside_flicker_auxiliary [constant $freqs 0.0]]
}

# The lower of two dips is the floor, first or second. Lower first, densities
# 16 8 2 8 3 5: floor 2 at 10 kHz, corner where 8 falls to 2, at
# sqrt(100 Hz 10 kHz) = 1 kHz, plateau sqrt(8 2)/2 = 2. Lower second,
# 16 8 3.125 8 2 5: floor 2 at 200 kHz, corner at the higher of two
# crossings, where 8 falls to 2, at sqrt(100 kHz 200 kHz) = 141.421 kHz,
# plateau sqrt(8 3.125)/2 = 2.5.
foreach {index densities plateau corner} {
    1 {16 8 2 8 3 5}      2   1
    2 {16 8 3.125 8 2 5}  2.5 141.421356
} {
    test order-3.$index "lower dip [lindex {{} first second} $index]" -body {
        set path [write_table dip_$index.txt [order_columns $densities]]
        check_figures [run_command $path] [list \
            white_nv 14.1421356 5e-6 plateau_ratio $plateau 1e-8 \
            flicker_corner_khz $corner 5e-6]
    } -result ok
}

# Two crossings of twice the floor, the larger excursion low or high; the
# corner is the highest crossing. Floor 2 at 100 kHz. Larger low,
# 64 2.25 16 2 3 5: 16 falls to 2 between 10 kHz and 100 kHz, a part
# log 4/log 8 = 2/3 of the decade, 46.4159 kHz; plateau sqrt(2.25 16)/2 = 3.
# Larger high, 8 2.25 64 2 3 5: 64 falls to 2, a part log 16/log 32 = 4/5,
# 63.0957 kHz; plateau sqrt(2.25 64)/2 = 6.
foreach {index densities plateau corner} {
    3 {64 2.25 16 2 3 5}  3 46.4158883
    4 {8 2.25 64 2 3 5}   6 63.0957344
} {
    test order-3.$index "larger excursion [lindex {{} {} {} low high} $index]" -body {
        set path [write_table excursion_$index.txt [order_columns $densities]]
        check_figures [run_command $path] [list \
            white_nv 14.1421356 5e-6 plateau_ratio $plateau 1e-8 \
            flicker_corner_khz $corner 5e-6]
    } -result ok
}

# Two inside devices with corners of 100 kHz and 300 kHz, in both orders, and
# a device outside the choppers, W (1 + 5 Hz/f), in the total only. From a
# separate 30-digit sum at the grid's points: the floor lies at 19.9526 kHz,
# 3.34140 W, 18.2795050 nV; at 1 kHz the density is 1.00138266 times the
# floor, and at 10 Hz 1.1495 times, so it stays under twice the floor and the
# corner is bounded by the sweep's first frequency.
foreach {index order} {5 {low high}  6 {high low}} {
    test order-3.$index "two inside devices, $order first" -body {
        set freqs [log_grid 10 1e6 50]
        set white [constant $freqs 1e-16]
        set low [flicker $freqs 1e-16 1e5]
        set high [flicker $freqs 1e-16 3e5]
        set outside [add $white [flicker $freqs 1e-16 5.0]]
        set columns [list frequency $freqs gain [constant $freqs 1.0] \
            total [add $white $white $low $high $outside] \
            chop_frequency [constant $freqs 1e6]]
        foreach name $order {
            lappend columns inside_thermal_$name $white inside_flicker_$name [set $name]
        }
        set result [run_command [write_table inside_$index.txt $columns]]
        list [check_figures $result {
            white_nv 18.2795050 5e-6
            plateau_ratio 1.00138266 5e-6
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
        [dict get $table inside] [dict get $table filter] \
        [dict get $table constants]
} -result {101 10.0 1000000.0 r1 r3 {chop_frequency 1000000.0 gate_capacitance 1e-13 filter_resistance 30000.0}}

# What the listed columns leave of the total is r2, which has no column: its
# thermal part 4kT 20 kOhm g^2, with ngspice's k of 1.38064852e-23 J/K, 27 C
# and g = 1 MOhm/1.06 MOhm, 2.95052797e-16 V^2/Hz by hand, and a 1/f part
# B/f, with B taken from the first line.
test ngspice-4.2 {the listed devices and r2 add up to the run's total} -body {
    set columns [dict get [chopped::read_table $caseFile] columns]
    set thermal 2.95052797e-16
    set rests {}
    set i 0
    foreach total [dict get $columns total] {
        set rest $total
        foreach name {inside_thermal_r1 inside_flicker_r1 filter_thermal_r3} {
            set rest [expr {$rest - [lindex [dict get $columns $name] $i]}]
        }
        lappend rests $rest
        incr i
    }
    set freqs [dict get $columns frequency]
    set coefficient [expr {([lindex $rests 0] - $thermal) * [lindex $freqs 0]}]
    set worst 0.0
    foreach rest $rests f $freqs {
        set worst [expr {max($worst,
            [relative_error $rest [expr {$thermal + $coefficient / $f}]])}]
    }
    list [format %.6g $coefficient] [expr {$worst < 1e-6}]
} -result {3.16837e-13 1}

# By hand: every resistor counts, so the input-referred density is
# 4kT (10k + 20k + 30k), 31.5367 nV, with r2's 1/f part, 3.16837e-13/f over
# g^2, and r1's 1/f part folded: from the first line r1's corner is
# 53.69 kHz, folded to 0.045775 of its thermal part at 10 Hz and rising
# towards fchop/2. From a separate 30-digit sum over the table's own lines:
# the floor at 281.838 kHz, 31.6865889 nV; the density at 1 kHz, a line of
# the table, 1.35268555 times the floor; the corner, read log-log between the
# lines, 353.926 Hz; the output density, with 2 fchop Cg Rf = 0.006 times r3's
# thermal part added, integrated over power-law segments between the lines
# from 100 Hz to 100 kHz, 9.56869545 uV.
test ngspice-4.3 {figures of the ngspice table, by hand} -body {
    check_figures [run_command $caseFile] {
        white_nv 31.6865889 5e-6
        plateau_ratio 1.35268555 5e-6
        flicker_corner_khz 0.353925513 5e-6
        noise_uvrms 9.56869545 5e-6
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
} -match glob -result {*line 41: expected 9 fields, found 8}

test read-5.6 {file cut off inside a line} -body {
    set text "[join [lrange [read_case] 0 60] "\n"]\n 3.98107171e+04  9.43"
    failure_of [run_command [write_text cut_inside.txt $text]]
} -match glob -result {*ends in a cut-off line (no line end)}

test read-5.7 {file truncated at a line end below the band} -body {
    # 61 data lines reach 10 kHz only
    set text "[join [lrange [read_case] 0 61] "\n"]\n"
    failure_of [run_command [write_text truncated.txt $text]]
} -match glob -result {*spectrum ends at * Hz, below the upper band edge 100000 Hz (truncated?)}

# The ngspice table without some of its columns
proc case_without {name columns} {
    set header [lindex [read_case] 0]
    set positions {}
    foreach column $columns {
        lappend positions [lsearch -exact $header $column]
    }
    set lines {}
    foreach line [read_case] {
        set kept {}
        set position 0
        foreach field $line {
            if {$position ni $positions} {
                lappend kept $field
            }
            incr position
        }
        lappend lines " [join $kept {  }]"
    }
    return [write_text $name "[join $lines "\n"]\n"]
}

foreach {index column} {8 gain  9 total  10 chop_frequency} {
    test read-5.$index "missing column $column" -body {
        failure_of [run_command [case_without missing_$column.txt $column]]
    } -match glob -result "chopped_noise: error: *column '$column' is missing"
}

# Filter columns and their two constants come together or not at all
foreach {index constant} {11 gate_capacitance  12 filter_resistance} {
    test read-5.$index "filter column without $constant" -body {
        failure_of [run_command [case_without no_$constant.txt $constant]]
    } -match glob -result "chopped_noise: error: *column '$constant' is missing,\
        and the filter columns need it"
}

foreach {index constant other} {
    13 gate_capacitance filter_resistance
    14 filter_resistance gate_capacitance
} {
    test read-5.$index "$constant without filter columns" -body {
        failure_of [run_command [case_without only_$constant.txt \
            [list filter_thermal_r3 $other]]]
    } -match glob -result "chopped_noise: error: *column '$constant' without a\
        filter resistor column (filter_thermal_NAME)"
}

test read-5.15 {both constants without filter columns} -body {
    failure_of [run_command [case_without no_filter.txt filter_thermal_r3]]
} -match glob -result {chopped_noise: error: *column 'gate_capacitance' without a filter resistor column (filter_thermal_NAME)}

test read-5.16 {device without its 1/f column} -body {
    set text [join [read_case] "\n"]
    set text [string map {inside_flicker_r1 inside_flicker_r4} $text]
    failure_of [run_command [write_text unpaired.txt "$text\n"]]
} -match glob -result {*device 'r1' has no column 'inside_flicker_r1'}

test read-5.17 {no device inside the choppers} -body {
    failure_of [run_command [case_without no_inside.txt \
        {inside_thermal_r1 inside_flicker_r1}]]
} -match glob -result {*no device inside the choppers (no inside_thermal_NAME column)}

test read-5.18 {unknown column} -body {
    set text [string map {filter_thermal_r3 filter_flicker_r3} [join [read_case] "\n"]]
    failure_of [run_command [write_text unknown.txt "$text\n"]]
} -match glob -result {*column 'filter_flicker_r3' is not one of*}

# Amplifier columns are gone: every device counts through the total
foreach {index part} {19 thermal  20 flicker} {
    test read-5.$index "amplifier_${part}_NAME column" -body {
        set columns [known_columns 1e6]
        set freqs [dict get $columns frequency]
        dict set columns amplifier_${part}_pair [dict get [list \
            thermal [constant $freqs 1e-16] \
            flicker [flicker $freqs 1e-16 5e3]] $part]
        failure_of [run_command [write_table amplifier_$part.txt $columns]]
    } -match glob -result "chopped_noise: error: *column 'amplifier_${part}_pair'\
        is not one of frequency, gain, total, chop_frequency, gate_capacitance,\
        filter_resistance, inside_thermal_NAME, inside_flicker_NAME,\
        filter_thermal_NAME"
}

test read-5.21 {column named twice} -body {
    set text [string map {filter_thermal_r3 inside_thermal_r1} [join [read_case] "\n"]]
    failure_of [run_command [write_text twice.txt "$text\n"]]
} -match glob -result {*column 'inside_thermal_r1' appears twice}

test read-5.22 {data without header} -body {
    set text "[join [lrange [read_case] 1 end] "\n"]\n"
    failure_of [run_command [write_text no_header.txt $text]]
} -match glob -result {*line 1: expected a header of column names starting with 'frequency'*}

test read-5.23 {constant that changes} -body {
    set lines [read_case]
    lset lines 30 [string map {1.00000000e+06 1.00000001e+06} [lindex $lines 30]]
    failure_of [run_command [write_text drifting.txt "[join $lines "\n"]\n"]]
} -match glob -result {*line 31: chop_frequency 1000000.01 differs from 1000000 on line 2*}

test read-5.24 {negative density} -body {
    set lines [read_case]
    set fields [lindex $lines 20]
    lset fields 6 -[lindex $fields 6]
    lset lines 20 " [join $fields {  }]"
    failure_of [run_command [write_text negative.txt "[join $lines "\n"]\n"]]
} -match glob -result {*line 21: inside_thermal_r1 * is negative}

test read-5.25 {zero gain} -body {
    set lines [read_case]
    set fields [lindex $lines 20]
    lset fields 1 0.0
    lset lines 20 " [join $fields {  }]"
    failure_of [run_command [write_text zero_gain.txt "[join $lines "\n"]\n"]]
} -match glob -result {*line 21: gain is zero, so nothing can be referred to the input}

test read-5.26 {frequency that does not increase} -body {
    set lines [read_case]
    set lines [lreplace $lines 21 21 [lindex $lines 20]]
    failure_of [run_command [write_text repeated.txt "[join $lines "\n"]\n"]]
} -match glob -result {*line 22: frequency * Hz does not increase from * Hz}

test read-5.27 {nan as ngspice prints it} -body {
    set lines [read_case]
    set fields [lindex $lines 20]
    lset fields 2 nan
    lset lines 20 " [join $fields {  }]"
    failure_of [run_command [write_text nan.txt "[join $lines "\n"]\n"]]
} -match glob -result {*line 21: total is not finite: 'nan'}

# Estimate errors

test estimate-6.1 {a device listed twice exceeds the total} -body {
    set columns [known_columns 1e6]
    lappend columns inside_thermal_copy [dict get $columns inside_thermal_auxiliary] \
        inside_flicker_copy [dict get $columns inside_flicker_auxiliary]
    failure_of [run_command [write_table listed_twice.txt $columns]]
} -match glob -result {chopped_noise: error: at 10 Hz the listed devices add up to *: a device is listed twice, or the total is from another run}

# Without the device outside the choppers the density is W (3 + F), which
# rises from the first point on
test estimate-6.2 {floor at the sweep's first point} -body {
    set columns [known_columns 1e6]
    set freqs [dict get $columns frequency]
    dict set columns total [add [constant $freqs 3e-16] \
        [dict get $columns inside_flicker_auxiliary]]
    failure_of [run_command [write_table first_point.txt $columns]]
} -result {chopped_noise: error: no white floor up to fchop/2: the density is lowest at the sweep's first point, 10 Hz}

test estimate-6.3 {floor below 1 kHz} -body {
    failure_of [run_command [write_table low_floor.txt \
        [order_columns {16 2 8 3 4 5}]]]
} -result {chopped_noise: error: the plateau's 1000 Hz is outside the sweep's 10 Hz to the floor's 100 Hz}

test estimate-6.4 {sweep starting above 1 kHz} -body {
    failure_of [run_command [write_table late_start.txt [order_columns \
        {16 8 2 8 3 5} {2000.0 5000.0 10000.0 100000.0 200000.0 400000.0}]]]
} -result {chopped_noise: error: the plateau's 1000 Hz is outside the sweep's 2000 Hz to the floor's 10000 Hz}

test estimate-6.5 {chopping too slow for the band} -body {
    set columns [known_columns 1.5e5]
    failure_of [run_command [write_table slow_chopping.txt $columns]]
} -match glob -result {chopped_noise: error: *spectrum ends at * Hz, below the upper band edge 100000 Hz (truncated?)}

# Chopping at 1 kHz, sweep to 900 kHz. Device steep has a 1/f-to-thermal
# ratio of 0 up to 100 kHz, rising linearly to 1 at 200 kHz and staying
# there, so only harmonics 101 to 999 fold: a separate 30-digit sum gives
# 2.40399e-3 at every output, against a tail bound of 4/(999 pi^2),
# 4.05696e-4, a share of 0.168757. Device plain has no 1/f and no tail. The
# worst share fails in both orders.
foreach {index order} {6 {steep plain}  7 {plain steep}} {
    test estimate-6.$index "tail over the limit, $order first" -body {
        set freqs {10.0 100.0 300.0 500.0 1000.0 10000.0 100000.0 200000.0 900000.0}
        set white [constant $freqs 1e-16]
        set plain [constant $freqs 0.0]
        set steep {0 0 0 0 0 0 0 1e-16 1e-16}
        set columns [list frequency $freqs gain [constant $freqs 1.0] \
            total [add $white $white $steep [constant $freqs 1e-16]] \
            chop_frequency [constant $freqs 1e3]]
        foreach name $order {
            lappend columns inside_thermal_$name $white inside_flicker_$name [set $name]
        }
        failure_of [run_command [write_table tail_$index.txt $columns]]
    } -result {chopped_noise: error: the harmonics left out may carry 0.169 of the folded part, over the limit 1e-3}
}

test estimate-6.8 {wrong argument count} -body {
    set result [run_command a b c]
    list [dict get $result code] [lindex [split [dict get $result stderr] "\n"] 0]
} -result {2 {usage: tclsh chopped_noise.tcl TABLE ?OUTPUT_PSD?}}

cleanupTests
file delete -force $scratchFolder
