# Model sweeps runner tests

package require Tcl 8.6
package require tcltest 2.5
namespace import ::tcltest::*

set testFolder [file dirname [file normalize [info script]]]
source [file join $testFolder .. scripts model_sweeps.tcl]

# Scratch files go to a folder of their own, removed at the end
set systemTemporary [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]
set scratchFolder [file join $systemTemporary model_sweeps_test_[pid]]
file mkdir $scratchFolder
configure -tmpdir $scratchFolder

proc write_file {name text} {
    set path [file join $::scratchFolder $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Limits file

set limitsText {kind = "models"

[models]
no_liberty = "none"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27
params = {vref = 1.2}

[[corner]]
name = "slow_cold"
process = "ss"
vdd = 1.6
temp = -40
res = "high"

[[spec]]
name = "psrr"
figure = "psrr.psrr_db"
min = 40
unit = "dB"

[[spec]]
name = "load_step"
figure = "loadstep.deviation_mv"
max = 120
at = {cload = [2e-11]}
}

test limits-corners {corners in order with their keys} -body {
    set limits [sweeps::read_limits [write_file limits.toml $limitsText] {psrr load_step}]
    list [dict get $limits corners] [dict get $limits corner slow_cold vdd] \
        [dict get $limits corner slow_cold temp] [dict get $limits corner tt process]
} -result {{tt slow_cold} 1.6 -40.0 tt}

test limits-bounds {bounds of the rows} -body {
    set limits [sweeps::read_limits [write_file limits.toml $limitsText] {psrr load_step}]
    list [sweeps::bound $limits psrr min] [sweeps::bound $limits load_step max]
} -result {40.0 120.0}

test limits-missing-row {a row that is not there fails} -body {
    sweeps::read_limits [write_file limits.toml $limitsText] {psrr output_noise}
} -returnCodes error -match glob -result {*has no row 'output_noise'*}

test limits-missing-bound {a bound that is not there fails} -body {
    set limits [sweeps::read_limits [write_file limits.toml $limitsText] {psrr}]
    sweeps::bound $limits psrr max
} -returnCodes error -match glob -result {*row 'psrr' has no max*}

test limits-missing-file {a missing limits file fails} -body {
    sweeps::read_limits [file join $scratchFolder absent.toml] {psrr}
} -returnCodes error -match glob -result {*does not exist*}

# Figures from signoff sim

set signoffText {psrr tt iload=0.0: tail_ua=12.791, offset_mv=1.0732, psrr_db=44.131
row psrr, met on the schematic: 44.13139 dB (at least 40) at tt iload=0.0
model_psrr tt: model_psrr_db=44.167, transistor_psrr_db=44.065, error_db=0.1012
}

test signoff-with-at {a line with --at values} -body {
    sweeps::signoff_figures [write_file signoff.log $signoffText] psrr tt {psrr_db tail_ua}
} -result {psrr_db 44.131 tail_ua 12.791}

test signoff-plain {a line without --at values} -body {
    sweeps::signoff_figures [write_file signoff.log $signoffText] model_psrr tt {error_db}
} -result {error_db 0.1012}

test signoff-other-corner {a line of another corner does not count} -body {
    sweeps::signoff_figures [write_file signoff.log $signoffText] psrr fs_hot {psrr_db}
} -returnCodes error -match glob -result {*0 lines of psrr figures at fs_hot*}

test signoff-missing-figure {a figure that is not printed fails} -body {
    sweeps::signoff_figures [write_file signoff.log $signoffText] psrr tt {noise_uvrms}
} -returnCodes error -match glob -result {*no figure 'noise_uvrms'*}

test signoff-unparsed {a field that does not read fails} -body {
    sweeps::signoff_figures [write_file signoff.log "noise tt: noise_uvrms=12.3, tail ok\n"] \
        noise tt {noise_uvrms}
} -returnCodes error -match glob -result {*unparsed field 'tail ok'*}

test signoff-not-a-number {a figure that is not a number fails} -body {
    sweeps::signoff_figures [write_file signoff.log "noise tt: noise_uvrms=nan\n"] \
        noise tt {noise_uvrms}
} -returnCodes error -match glob -result {*not a finite number: 'nan'*}

test signoff-twice {two lines of one bench and corner fail} -body {
    sweeps::signoff_figures [write_file signoff.log "noise tt: a=1\nnoise tt: a=2\n"] noise tt {a}
} -returnCodes error -match glob -result {*2 lines of noise figures*}

# Figures that a deck prints

test deck-figures {the last value of each name} -body {
    sweeps::deck_figures [write_file deck.log "psrr_db = 4.4e+01\noffset_mv = 1\npsrr_db = 4.5e+01\n"] \
        {psrr_db offset_mv}
} -result {psrr_db 45.0 offset_mv 1.0}

test deck-missing {a missing figure fails} -body {
    sweeps::deck_figures [write_file deck.log "offset_mv = 1\n"] {psrr_db}
} -returnCodes error -match glob -result {*no figure 'psrr_db'*}

test deck-garbled {a garbled figure fails} -body {
    sweeps::deck_figures [write_file deck.log "psrr_db = 4.4e+0x1\n"] {psrr_db}
} -returnCodes error -match glob -result {*not a finite number*}

test log-error {an ngspice error line fails} -body {
    sweeps::check_log [write_file deck.log "points = 5\nError: measure bad syntax\n"]
} -returnCodes error -match glob -result {*Error: measure bad syntax*}

test log-aborted {an aborted analysis fails} -body {
    sweeps::check_log [write_file deck.log "doAnalyses: TRAN:  Timestep too small\n"]
} -returnCodes error -match glob -result {*Timestep too small*}

test log-clean {a name holding error is no error} -body {
    sweeps::check_log [write_file deck.log "settled_error_mv = 1.2\n"]
} -result {}

# wrdata files

test table-read {columns of a wrdata file} -body {
    sweeps::read_table [write_file table.txt " frequency rejection_db\n 1e1 70\n 1e2 -3.5\n"] \
        {frequency rejection_db}
} -result {frequency {10.0 100.0} rejection_db {70.0 -3.5}}

test table-header {a wrong header fails} -body {
    sweeps::read_table [write_file table.txt " frequency onoise_spectrum\n 1 2\n 2 3\n"] \
        {frequency rejection_db}
} -returnCodes error -match glob -result {*expected the header*}

test table-cut {a file cut off in a line fails} -body {
    sweeps::read_table [write_file table.txt " frequency rejection_db\n 1 2\n 2 3"] \
        {frequency rejection_db}
} -returnCodes error -match glob -result {*cut-off line*}

test table-fields {a short line fails} -body {
    sweeps::read_table [write_file table.txt " frequency rejection_db\n 1 2\n 2\n"] \
        {frequency rejection_db}
} -returnCodes error -match glob -result {*line 3: expected 2 fields*}

test table-order {a scale that does not rise fails} -body {
    sweeps::read_table [write_file table.txt " frequency rejection_db\n 2 2\n 1 3\n"] \
        {frequency rejection_db}
} -returnCodes error -match glob -result {*does not rise*}

test table-missing {a missing file fails} -body {
    sweeps::read_table [file join $scratchFolder absent.txt] {frequency rejection_db}
} -returnCodes error -match glob -result {*does not exist*}

# Least value

test least-middle {least value and where it falls} -body {
    sweeps::least_point {10 20 30} {5 1 4}
} -result {20 1}

test least-reversed {the same least with the other values swapped} -body {
    sweeps::least_point {10 20 30} {4 1 5}
} -result {20 1}

test least-negative {a negative value is the least} -body {
    sweeps::least_point {10 20 30} {2 3 -1}
} -result {30 -1}

test least-lengths {lists of two lengths fail} -body {
    sweeps::least_point {10 20} {1}
} -returnCodes error -match glob -result {*one length*}

# Envelope for plotting

test envelope-bins {least and greatest of each bin at its middle} -body {
    sweeps::envelope {0 0.4 0.6 1.2} {1 3 2 5} 1
} -result {{0.5 1} {0.5 3} {1.5 5} {1.5 5}}

test envelope-order {the same bins with the values swapped} -body {
    sweeps::envelope {0 0.4 0.6 1.2} {3 1 2 5} 1
} -result {{0.5 1} {0.5 3} {1.5 5} {1.5 5}}

test envelope-width {a bin of no width fails} -body {
    sweeps::envelope {0 1} {1 2} 0
} -returnCodes error -match glob -result {*not positive*}

# Numbers in the tables

test fixed-negative-zero {a negative zero prints as zero} -body {
    list [sweeps::fixed -0.001 2] [sweeps::fixed -1.234 2] [sweeps::fixed 0.004 2]
} -result {0.00 -1.23 0.00}

test frequency-text {frequencies in their unit} -body {
    list [sweeps::frequency_text 10] [sweeps::frequency_text 1e4] \
        [sweeps::frequency_text 2.51e6] [sweeps::frequency_text 1e7]
} -result {{10 Hz} {10 kHz} {2.51 MHz} {10 MHz}}

test join-words {lists in words} -body {
    list [sweeps::join_words {}] [sweeps::join_words {tt}] [sweeps::join_words {tt fs_hot}] \
        [sweeps::join_words {tt sf_cold fs_hot}]
} -result {{} tt {tt and fs_hot} {tt, sf_cold and fs_hot}}

# Job queue

test queue-failure {a failed job is reported and the others run} -body {
    set sweeps::queue {}
    set sweeps::failures {}
    set sweeps::finished 0
    set sweeps::total 3
    sweeps::enqueue first $scratchFolder first.log {sh -c {echo first}}
    sweeps::enqueue second $scratchFolder second.log {sh -c {exit 3}}
    sweeps::enqueue third $scratchFolder third.log {sh -c {echo third}}
    sweeps::run_queue
    list [llength $sweeps::failures] [string match "second did not run*" [lindex $sweeps::failures 0]]
} -output {*} -match glob -result {1 1}

test queue-done {a job's check runs after it and its error is a failure} -body {
    set sweeps::queue {}
    set sweeps::failures {}
    set sweeps::finished 0
    set sweeps::total 1
    proc check_job {job} {
        error "figure missing"
    }
    sweeps::enqueue checked $scratchFolder checked.log {sh -c {exit 0}} check_job
    sweeps::run_queue
    set sweeps::failures
} -output {*} -match glob -result {{checked: figure missing}}

file delete -force $scratchFolder
cleanupTests
