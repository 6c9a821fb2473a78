# Loop gain margin

# Reads the loop gain that the stability bench writes with wrdata and prints
# the gain margin at the worst phase crossover.
#
#   tclsh scripts/gain_margin.tcl FILE ?FMIN FMAX?
#
# FILE has the columns frequency, gain_db, phase_deg and load_current. The
# phase is continuous (the deck takes it from cph), so it may run past -180
# degrees to -540 and on. The loop gain is real and negative wherever the
# phase passes an odd multiple of 180 degrees, and the margin is read at every
# such crossing, since Rz's zero can hold the gain near 0 dB for a decade
# above the unity-gain frequency. The sweep must cover FMIN to FMAX (by
# default the deck's 1 Hz to 1 GHz), so a file cut off at a line end fails.
#
# Prints gain_margin_db, the least of -gain in dB over the crossings, and
# phase_crossover_mhz, the frequency of the crossing that sets it. A sweep
# whose phase never passes -180 degrees leaves the margin undecided and fails.

package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] reading.tcl]

namespace eval margin {
    variable columns {frequency gain_db phase_deg load_current}
    variable defaultSweep {1 1e9}

    # wrdata rounds its numbers, so a sweep that ends on an edge may print it
    # a few parts in 1e10 inside.
    variable edgeTolerance 1e-8
}

# Errors and progress

proc margin::Fail {message} {
    return -code error -level 2 -errorcode {MARGIN} $message
}

proc margin::say {message} {
    puts "gain_margin: $message"
    flush stdout
}

# Reading the loop gain

# Returns the frequencies, gains and phases, after checking that the
# frequencies are positive, rise from point to point and cover the sweep.
proc margin::read_loop {path fmin fmax} {
    variable columns
    variable edgeTolerance
    set table [::reading::table $path $columns]
    set freqs [dict get $table frequency]

    set previous {}
    set line 1
    foreach f $freqs {
        incr line
        if {$f <= 0} {
            Fail "file '$path' line $line: frequency [format %g $f] Hz is\
                not positive"
        }
        if {$previous ne "" && $f <= $previous} {
            Fail "file '$path' line $line: frequency [format %g $f] Hz does\
                not rise from [format %g $previous] Hz"
        }
        set previous $f
    }
    set first [lindex $freqs 0]
    set last [lindex $freqs end]
    if {$first > $fmin * (1 + $edgeTolerance)} {
        Fail "file '$path': the sweep starts at [format %g $first] Hz, above\
            [format %g $fmin] Hz"
    }
    if {$last < $fmax * (1 - $edgeTolerance)} {
        Fail "file '$path': the sweep ends at [format %g $last] Hz, below\
            [format %g $fmax] Hz (truncated?)"
    }
    return [list $freqs [dict get $table gain_db] [dict get $table phase_deg] \
        [lindex [dict get $table load_current] 0]]
}

# Phase crossovers

# Every point where the phase passes an odd multiple of 180 degrees, as a list
# of {frequency gain_db phase_deg}, in rising frequency. Gain and phase are
# taken as straight lines in log frequency between the points. A phase that
# only touches such a multiple at a point counts, since the loop gain is real
# and negative there too.
proc margin::crossovers {freqs gains phases} {
    set found {}
    set count [llength $freqs]
    for {set k 0} {$k < $count - 1} {incr k} {
        set f0 [lindex $freqs $k]
        set f1 [lindex $freqs $k+1]
        set g0 [lindex $gains $k]
        set g1 [lindex $gains $k+1]
        set p0 [lindex $phases $k]
        set p1 [lindex $phases $k+1]
        set low [expr {min($p0, $p1)}]
        set high [expr {max($p0, $p1)}]

        # Odd multiples 180 + 360 n inside the segment
        set first [expr {int(ceil(($low - 180) / 360.0))}]
        set last [expr {int(floor(($high - 180) / 360.0))}]
        for {set n $first} {$n <= $last} {incr n} {
            set multiple [expr {180.0 + 360.0 * $n}]
            # a crossing on a shared point belongs to the later segment
            if {$p1 == $multiple && $p0 != $p1 && $k < $count - 2} {
                continue
            }
            if {$p1 == $p0} {
                set share 0.0
            } else {
                set share [expr {($multiple - $p0) / ($p1 - $p0)}]
            }
            set f [expr {$f0 * ($f1 / $f0) ** $share}]
            set g [expr {$g0 + $share * ($g1 - $g0)}]
            lappend found [list $f $g $multiple]
        }
    }
    return [lsort -real -index 0 $found]
}

# Gain margin

# Returns the least margin in dB and the frequency of its crossing.
proc margin::least {freqs gains phases} {
    set found [crossovers $freqs $gains $phases]
    if {[llength $found] == 0} {
        Fail [format "the phase stays between %.4g and %.4g degrees from %g Hz\
            to %g Hz and never passes -180 degrees, so the gain margin is\
            undecided" [tcl::mathfunc::min {*}$phases] \
            [tcl::mathfunc::max {*}$phases] [lindex $freqs 0] \
            [lindex $freqs end]]
    }
    set margin {}
    foreach crossing $found {
        lassign $crossing f g
        if {$margin eq "" || -$g < $margin} {
            set margin [expr {-$g}]
            set where $f
        }
    }
    return [list $margin $where $found]
}

# Command

proc margin::main {arguments} {
    variable defaultSweep
    set usage "usage: tclsh gain_margin.tcl FILE ?FMIN FMAX?"
    if {[llength $arguments] == 1} {
        lassign $defaultSweep fmin fmax
    } elseif {[llength $arguments] == 3} {
        lassign [lrange $arguments 1 2] fmin fmax
    } else {
        puts stderr $usage
        return 2
    }
    set path [lindex $arguments 0]

    try {
        set fmin [::reading::number $fmin "lower sweep edge"]
        set fmax [::reading::number $fmax "upper sweep edge"]
        if {!($fmin > 0 && $fmin < $fmax)} {
            Fail "the sweep edges [format %g $fmin] Hz and [format %g $fmax] Hz\
                are not a rising pair of positive frequencies"
        }
        say "reading the loop gain from $path"
        lassign [read_loop $path $fmin $fmax] freqs gains phases load
        say [format "%d points from %g Hz to %g Hz at a load of %g mA" \
            [llength $freqs] [lindex $freqs 0] [lindex $freqs end] \
            [expr {$load * 1e3}]]
        lassign [least $freqs $gains $phases] margin where found
    } on error {message} {
        puts stderr "gain_margin: error: $message"
        return 1
    }
    foreach crossing $found {
        lassign $crossing f g multiple
        say [format "phase passes %g degrees at %.4g MHz with a gain of %.3f dB" \
            $multiple [expr {$f * 1e-6}] $g]
    }
    puts [format "gain_margin_db = %.6g" $margin]
    puts [format "phase_crossover_mhz = %.6g" [expr {$where * 1e-6}]]
    return 0
}

if {[info exists ::argv0]
        && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [margin::main $::argv]
}
