# Output ringing after events

# Reads the output waveform and the event spans that a transient bench writes
# with wrdata, and prints the largest ringing of vout after its events.
#
#   tclsh scripts/ringing.tcl WAVEFORM SPANS
#
# WAVEFORM has the columns time and v(vout), at a step fine enough for a
# 1.5 MHz limit cycle (the decks cap it at 50 ns or less). SPANS has the
# columns event, event_time and span_end, one row an event: event numbers the
# rows, event_time is when the event starts and span_end where its span ends
# (the next event or the end of the run), both in seconds. The shared wrdata
# reader wants two rows at least, and both decks state two events.
#
# Ringing is read from 10 us after each event to its span's end: the largest
# peak-to-peak, over any 1 us window wholly inside a span, of vout less the
# straight line through vout at the window's two ends. The line takes out the
# output's slow rise behind the reference filter. Windows start at every
# sample and end at every sample, and vout at a window's ends is interpolated
# linearly. Prints ringing_mv.

package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] reading.tcl]

namespace eval ringing {
    variable waveformColumns {time v(vout)}
    variable spanColumns {event event_time span_end}

    # Settling after an event and the window, in seconds
    variable settle 10e-6
    variable window 1e-6

    # wrdata rounds its times, so the run's last point may print a few parts
    # in 1e9 before a span end stated as the run's end.
    variable edgeTolerance 1e-8
}

# Errors and progress

proc ringing::Fail {message} {
    return -code error -level 2 -errorcode {RINGING} $message
}

proc ringing::say {message} {
    puts "ringing: $message"
    flush stdout
}

# Reading the waveform

# Returns the times and values. Two steps closer than wrdata's last printed
# digit would print as one time, so times may repeat, but never fall.
proc ringing::read_waveform {path} {
    variable waveformColumns
    set table [::reading::table $path $waveformColumns]
    set times [dict get $table time]
    set previous {}
    set line 1
    foreach t $times {
        incr line
        if {$previous ne "" && $t < $previous} {
            Fail "file '$path' line $line: time [format %.9g $t] s falls\
                from [format %.9g $previous] s"
        }
        set previous $t
    }
    return [list $times [dict get $table v(vout)]]
}

# Reading the spans

# Returns the rows of the spans file as a list of {event event_time span_end}.
proc ringing::read_spans {path} {
    variable spanColumns
    set table [::reading::table $path $spanColumns]
    set rows {}
    foreach event [dict get $table event] eventTime [dict get $table event_time] \
            spanEnd [dict get $table span_end] {
        lappend rows [list $event $eventTime $spanEnd]
    }
    return $rows
}

# Settled spans

# Returns a list of {event start end}, start being the event's time plus the
# settling time, after checking each span against the waveform's times. Rows
# are named by their line in the file at where.
proc ringing::settled_spans {rows times where} {
    variable settle
    variable window
    variable edgeTolerance
    set first [lindex $times 0]
    set last [lindex $times end]
    set spans {}
    set line 1
    foreach row $rows {
        lassign $row event eventTime spanEnd
        incr line
        set here "$where line $line"
        if {!($eventTime < $spanEnd)} {
            Fail "$here: the span ends at [format %.6g [expr {$spanEnd * 1e6}]] us,\
                not after its event at [format %.6g [expr {$eventTime * 1e6}]] us"
        }
        set start [expr {$eventTime + $settle}]
        if {$spanEnd - $start < $window} {
            Fail "$here: the span from [format %.6g [expr {$start * 1e6}]] us\
                to [format %.6g [expr {$spanEnd * 1e6}]] us is shorter than one\
                window of [format %g [expr {$window * 1e6}]] us"
        }
        if {$eventTime < $first} {
            Fail "$here: the event at [format %.6g [expr {$eventTime * 1e6}]] us\
                comes before the waveform's start at\
                [format %.6g [expr {$first * 1e6}]] us"
        }
        set tolerance [expr {$edgeTolerance * abs($spanEnd)}]
        if {$spanEnd > $last + $tolerance} {
            Fail "$here: the span ends at [format %.6g [expr {$spanEnd * 1e6}]] us,\
                after the waveform's end at [format %.6g [expr {$last * 1e6}]] us\
                (truncated?)"
        }
        lappend spans [list $event $start [expr {min($spanEnd, $last)}]]
    }
    return $spans
}

# Window starts in a span

# Every sample from the span's start to a window before its end, every
# sample a window after the span's start less one window, and both extremes.
proc ringing::window_starts {times start end} {
    variable window
    set latest [expr {$end - $window}]
    set starts [list $start $latest]
    foreach t $times {
        if {$t >= $start && $t <= $latest} {
            lappend starts $t
        }
        set early [expr {$t - $window}]
        if {$early >= $start && $early <= $latest} {
            lappend starts $early
        }
    }
    return [lsort -real -unique $starts]
}

# Ringing in a span

# Returns the largest detrended peak-to-peak in the span, in volts, and the
# start of its window. The two indices only move forward, since the window
# starts rise.
proc ringing::span_ringing {times values start end} {
    variable window
    set count [llength $times]
    set largest 0.0
    set at $start
    set first 0
    set last 0
    foreach s [window_starts $times $start $end] {
        set e [expr {$s + $window}]
        # first sample at or after each end
        while {$first < $count - 1 && [lindex $times $first] < $s} {
            incr first
        }
        while {$last < $count - 1 && [lindex $times $last] < $e} {
            incr last
        }
        set vs [value_at $times $values $s $first]
        set ve [value_at $times $values $e $last]
        set slope [expr {($ve - $vs) / $window}]

        # detrended samples inside the window; both ends are zero
        set high 0.0
        set low 0.0
        for {set j $first} {$j <= $last} {incr j} {
            set t [lindex $times $j]
            if {$t > $e} {
                break
            }
            set d [expr {[lindex $values $j] - $vs - $slope * ($t - $s)}]
            if {$d > $high} {
                set high $d
            } elseif {$d < $low} {
                set low $d
            }
        }
        if {$high - $low > $largest} {
            set largest [expr {$high - $low}]
            set at $s
        }
    }
    return [list $largest $at]
}

# Ringing over all spans

# Returns the largest ringing in volts, and a list of {event ringing at start
# end} for each span.
proc ringing::largest {times values spans} {
    set worst 0.0
    set readings {}
    foreach span $spans {
        lassign $span event start end
        lassign [span_ringing $times $values $start $end] ringing at
        lappend readings [list $event $ringing $at $start $end]
        set worst [expr {max($worst, $ringing)}]
    }
    return [list $worst $readings]
}

# Linear interpolation at t, where index is the first sample at or after t
proc ringing::value_at {times values t index} {
    set t1 [lindex $times $index]
    set v1 [lindex $values $index]
    if {$t1 <= $t || $index == 0} {
        return $v1
    }
    set t0 [lindex $times $index-1]
    set v0 [lindex $values $index-1]
    if {$t1 == $t0} {
        return $v1
    }
    return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
}

# Command

proc ringing::main {arguments} {
    if {[llength $arguments] != 2} {
        puts stderr "usage: tclsh ringing.tcl WAVEFORM SPANS"
        return 2
    }
    lassign $arguments waveformPath spansPath

    try {
        say "reading the output from $waveformPath"
        lassign [read_waveform $waveformPath] times values
        say [format "%d points from %.6g us to %.6g us" [llength $times] \
            [expr {[lindex $times 0] * 1e6}] [expr {[lindex $times end] * 1e6}]]
        say "reading the event spans from $spansPath"
        set spans [settled_spans [read_spans $spansPath] $times \
            "file '$spansPath'"]
        lassign [largest $times $values $spans] worst readings
        foreach reading $readings {
            lassign $reading event ringing at start end
            say [format "event %g: %.4g mV peak-to-peak in the 1 us window\
                from %.6g us, reading from %.6g us to %.6g us" $event \
                [expr {$ringing * 1e3}] [expr {$at * 1e6}] \
                [expr {$start * 1e6}] [expr {$end * 1e6}]]
        }
    } on error {message} {
        puts stderr "ringing: error: $message"
        return 1
    }
    puts [format "ringing_mv = %.6g" [expr {$worst * 1e3}]]
    return 0
}

if {[info exists ::argv0]
        && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [ringing::main $::argv]
}
