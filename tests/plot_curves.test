# Datasheet curve reader tests

package require Tcl 8.6
package require tcltest 2.5
namespace import ::tcltest::*

set testFolder [file dirname [file normalize [info script]]]
source [file join $testFolder .. scripts plot_curves.tcl]

# Scratch files go to a folder of their own, removed at the end
set systemTemporary [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]
set scratchFolder [file join $systemTemporary plot_curves_test_[pid]]
file mkdir $scratchFolder
configure -tmpdir $scratchFolder

# File written as is, without the newline that makeFile adds
proc write_text {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Run folder in the layout that signoff sim leaves
proc run_folder {name bench folder deckLine cellLines files} {
    set path [file join $::scratchFolder curves $name spec $bench $folder]
    write_text [file join $path run.sp] "$deckLine\n.param vdd=1.8\n"
    write_text [file join $path cells.spice] "[join $cellLines \n]\n"
    foreach {file text} $files {
        write_text [file join $path $file] $text
    }
    return $path
}

set extractedCells {
    "* The cells of bench psrr"
    "* ldo_bias, extracted by Magic"
    ".subckt ldo_bias vin vss vbn"
    ".ends"
    "* ldo_filter"
    ".subckt ldo_filter in out vss"
    ".ends"
}
set schematicCells {
    "* The cells of bench psrr"
    "* ldo_bias"
    ".subckt ldo_bias vin vss vbn"
    ".ends"
}
set rejection " frequency         rejection_db     \n 1.0e+01  7.04e+01 \n 1.0e+02  6.90e+01 \n"

# Scale checks

test scale-1 {a falling frequency fails} -body {
    curves::check_scale f.txt {10.0 100.0 50.0} frequency 1
} -returnCodes error -match glob -result "*line 4: frequency 50 does not rise from 100"

test scale-2 {a zero frequency has no log axis} -body {
    curves::check_scale f.txt {0.0 100.0} frequency 1
} -returnCodes error -match glob -result "*line 2: frequency 0 is not positive*"

test scale-3 {a load current of another run fails} -body {
    curves::check_constant g.txt {0.001 0.001} "load current" 0.005
} -returnCodes error -match glob -result "*the run was meant for 0.005"

# Run folders and captions

test caption-1 {the caption names the command, corner and cells} -body {
    file delete -force [file join $scratchFolder curves]
    run_folder psrr psrr tt "* run at tt, 1.8 V, 27 C" $extractedCells \
        [list supply_rejection.txt $rejection]
    curves::caption signoff/bohea_rail.toml [file join $scratchFolder curves] psrr
} -result [list \
    "signoff sim signoff/bohea_rail.toml psrr --corner tt (tt, 1.8 V, 27 C)" \
    "core extracted by Magic: ldo_bias; schematics: ldo_filter; drawn by scripts/plot_curves.tcl (make curves)"]

test caption-2 {a run on the schematics alone fails} -body {
    file delete -force [file join $scratchFolder curves]
    run_folder psrr psrr tt "* run at tt, 1.8 V, 27 C" $schematicCells {}
    curves::caption signoff/bohea_rail.toml [file join $scratchFolder curves] psrr
} -returnCodes error -match glob -result "*not on the extracted core"

test caption-3 {a missing run folder fails} -body {
    file delete -force [file join $scratchFolder curves]
    curves::run_folder [file join $scratchFolder curves] psrr
} -returnCodes error -match glob -result "*does not exist; run 'make curves' first"

test caption-4 {two iload folders in one run fail} -body {
    file delete -force [file join $scratchFolder curves]
    foreach folder {tt_iload_0.0 tt_iload_0.001} {
        run_folder stability_0ma stability $folder "* run at tt, 1.8 V, 27 C" \
            $extractedCells {}
    }
    curves::run_folder [file join $scratchFolder curves] stability_0ma
} -returnCodes error -match glob -result "*expected one folder 'tt_iload_\*'*found 2*"

test caption-6 {the held pull-down's folder of the same load is left out} -body {
    file delete -force [file join $scratchFolder curves]
    foreach folder {tt_iload_0.0 tt_iload_0.0_pulldown_hold_1} {
        run_folder stability_0ma stability $folder "* run at tt, 1.8 V, 27 C" \
            $extractedCells {}
    }
    file tail [curves::run_folder [file join $scratchFolder curves] stability_0ma]
} -result tt_iload_0.0

test caption-5 {the loop-gain runs share one caption} -body {
    file delete -force [file join $scratchFolder curves]
    foreach {name value} {stability_0ma 0.0 stability_1ma 0.001 stability_5ma 0.005} {
        run_folder $name stability tt_iload_$value "* run at tt, 1.8 V, 27 C" \
            $extractedCells {}
    }
    lindex [curves::caption signoff/bohea_rail.toml [file join $scratchFolder curves] \
        {stability_0ma stability_1ma stability_5ma}] 0
} -result "signoff sim signoff/bohea_rail.toml stability --corner tt --at iload=0 | 0.001 | 0.005, one run each (tt, 1.8 V, 27 C)"

# Margins read from the stability runs' logs

test figure-1 {the phase and gain margins are read from the run's logs} -body {
    file delete -force [file join $scratchFolder curves]
    run_folder stability_5ma stability tt_iload_0.005 "* run at tt, 1.8 V, 27 C" \
        $extractedCells [list run.log "dc_gain_db = 9.2e+01\npm_deg = 6.9283e+01\n" \
            post.log "gain_margin: reading\ngain_margin_db = 11.7076\n"]
    set curves [file join $scratchFolder curves]
    list [curves::read_figure $curves stability_5ma run.log pm_deg] \
        [curves::read_figure $curves stability_5ma post.log gain_margin_db]
} -result {6.9283e+01 11.7076}

test figure-2 {a missing post log fails} -body {
    file delete -force [file join $scratchFolder curves]
    run_folder stability_5ma stability tt_iload_0.005 "* run at tt, 1.8 V, 27 C" \
        $extractedCells [list run.log "pm_deg = 6.9283e+01\n"]
    curves::read_figure [file join $scratchFolder curves] stability_5ma post.log gain_margin_db
} -returnCodes error -match glob -result "*post.log' is missing"

test figure-3 {a figure given twice fails} -body {
    file delete -force [file join $scratchFolder curves]
    run_folder stability_5ma stability tt_iload_0.005 "* run at tt, 1.8 V, 27 C" \
        $extractedCells [list run.log "pm_deg = 6.9e+01\npm_deg = 5.1e+01\n"]
    curves::read_figure [file join $scratchFolder curves] stability_5ma run.log pm_deg
} -returnCodes error -match glob -result "*gives pm_deg 2 times, not once"

test figure-4 {a garbled figure fails} -body {
    file delete -force [file join $scratchFolder curves]
    run_folder stability_5ma stability tt_iload_0.005 "* run at tt, 1.8 V, 27 C" \
        $extractedCells [list post.log "gain_margin_db = 11.7.0\n"]
    curves::read_figure [file join $scratchFolder curves] stability_5ma post.log gain_margin_db
} -returnCodes error -match glob -result "*gives gain_margin_db as '11.7.0', not a number"

cleanupTests
file delete -force $scratchFolder
