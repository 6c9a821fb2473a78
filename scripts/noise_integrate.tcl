# Output noise integration

package require Tcl 8.6

namespace eval noise {
    namespace export read_psd integrate file_lines

    variable defaultBand {100 100000}

    # wrdata prints nine significant digits, so a sweep that ends on a band
    # edge may print it a few parts in 1e9 inside the band.
    variable edgeTolerance 1e-8

    variable largestDouble 1.7976931348623157e308
}

# Strict number parsing

proc noise::Fail {code message} {
    return -code error -level 2 -errorcode [list NOISE $code] $message
}

proc noise::parse_number {text what} {
    variable largestDouble
    if {[regexp -nocase {^[+-]?(nan|inf|infinity)$} $text]} {
        Fail NONFINITE "$what is not finite: '$text'"
    }
    if {![regexp {^[+-]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][+-]?[0-9]+)?$} $text]} {
        Fail NUMBER "$what is not a number: '$text'"
    }
    set value [expr {double($text)}]
    if {abs($value) > $largestDouble} {
        Fail NONFINITE "$what is not finite: '$text'"
    }
    return $value
}

# Reading the wrdata file

# Lines of a whole wrdata file, named noun in the errors
proc noise::file_lines {path noun} {
    if {![file exists $path]} {
        Fail MISSING "$noun '$path' does not exist"
    }
    if {![file isfile $path] || ![file readable $path]} {
        Fail UNREADABLE "$noun '$path' is not a readable file"
    }
    set channel [open $path r]
    try {
        set text [read $channel]
    } finally {
        close $channel
    }

    if {[string trim $text] eq ""} {
        Fail EMPTY "$noun '$path' is empty"
    }
    # wrdata ends every line with a newline, so a file without one was cut off
    if {[string index $text end] ne "\n"} {
        Fail TRUNCATED "$noun '$path' ends in a cut-off line (no line end)"
    }
    return [split [string range $text 0 end-1] "\n"]
}

proc noise::read_psd {path} {
    set lines [file_lines $path "noise file"]
    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[llength $header] != 2 || [lindex $header 0] ne "frequency"} {
        Fail HEADER "noise file '$path' line 1: expected the header\
            'frequency NAME' written by wrdata with wr_vecnames and\
            wr_singlescale, found '[string trim [lindex $lines 0]]'"
    }

    set freqs {}
    set densities {}
    set lineNumber 1
    foreach line [lrange $lines 1 end] {
        incr lineNumber
        set where "noise file '$path' line $lineNumber"
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 2} {
            Fail FIELDS "$where: expected 2 fields (frequency, density),\
                found [llength $fields]: '[string trim $line]'"
        }
        lappend freqs [parse_number [lindex $fields 0] "$where: frequency"]
        lappend densities [parse_number [lindex $fields 1] "$where: density"]
    }
    if {[catch {check_spectrum $freqs $densities 1} message options]} {
        Fail [lindex [dict get $options -errorcode] 1] \
            "noise file '$path': $message"
    }
    return [list $freqs $densities]
}

# Spectrum checks

# Points are named by their line in the file when lineOffset is given.
proc noise::check_spectrum {freqs densities {lineOffset ""}} {
    if {[llength $freqs] != [llength $densities]} {
        Fail LENGTH "the spectrum has [llength $freqs] frequencies but\
            [llength $densities] densities"
    }
    if {[llength $freqs] < 2} {
        Fail SHORT "the spectrum has [llength $freqs] data points,\
            at least 2 are needed"
    }
    set previous {}
    set index 0
    foreach text $freqs densityText $densities {
        incr index
        if {$lineOffset eq ""} {
            set where "point $index"
        } else {
            set where "line [expr {$index + $lineOffset}]"
        }
        set f [parse_number $text "$where: frequency"]
        set density [parse_number $densityText "$where: density"]
        if {$f <= 0} {
            Fail FREQUENCY "$where: frequency [format %g $f] Hz is not positive"
        }
        if {$previous ne "" && $f <= $previous} {
            Fail ORDER "$where: frequency [format %g $f] Hz does not increase\
                from [format %g $previous] Hz"
        }
        if {$density < 0} {
            Fail NEGATIVE "$where: density [format %g $density] V/sqrt(Hz)\
                at [format %g $f] Hz is negative"
        }
        set previous $f
    }
}

proc noise::check_band {freqs fmin fmax} {
    variable edgeTolerance
    if {!($fmin > 0)} {
        Fail BAND "lower band edge [format %g $fmin] Hz is not positive"
    }
    if {!($fmin < $fmax)} {
        Fail BAND "lower band edge [format %g $fmin] Hz is not below upper\
            edge [format %g $fmax] Hz"
    }
    set first [lindex $freqs 0]
    set last [lindex $freqs end]
    if {$first > $fmin * (1 + $edgeTolerance)} {
        Fail RANGE "spectrum starts at [format %.9g $first] Hz, above the lower\
            band edge [format %.9g $fmin] Hz"
    }
    if {$last < $fmax * (1 - $edgeTolerance)} {
        Fail RANGE "spectrum ends at [format %.9g $last] Hz, below the upper\
            band edge [format %.9g $fmax] Hz (truncated?)"
    }
    return [list [expr {max($fmin, $first)}] [expr {min($fmax, $last)}]]
}

# Segment integral

# Integral of power p(f) from x1 to x2, with fa <= x1 < x2 <= fb, where p runs
# from pa at fa to pb at fb as a power law p = pa (f/fa)^n. This is exact
# wherever the density follows f^n between the points.
proc noise::segment {fa pa fb pb x1 x2} {
    if {$pa == 0 || $pb == 0} {
        # A zero density has no logarithm; take power linear in f here.
        set p1 [expr {$pa + ($pb - $pa) * ($x1 - $fa) / ($fb - $fa)}]
        set p2 [expr {$pa + ($pb - $pa) * ($x2 - $fa) / ($fb - $fa)}]
        return [expr {0.5 * ($p1 + $p2) * ($x2 - $x1)}]
    }
    set exponent [expr {log($pb / $pa) / log($fb / $fa)}]
    set p1 [expr {$pa * exp($exponent * log($x1 / $fa))}]
    set span [expr {log($x2 / $x1)}]

    # p1 x1 span (e^b - 1)/b with b = (n + 1) span, by series near n = -1
    set b [expr {($exponent + 1) * $span}]
    if {abs($b) < 1e-4} {
        set growth [expr {1 + $b / 2 + $b * $b / 6 + $b * $b * $b / 24}]
    } else {
        set growth [expr {(exp($b) - 1) / $b}]
    }
    return [expr {$p1 * $x1 * $span * $growth}]
}

# Band integral

# Integral of density^2 over frequency from fmin to fmax, in V^2 when the
# densities are in V/sqrt(Hz).
proc noise::integrate {freqs densities fmin fmax} {
    check_spectrum $freqs $densities
    set fmin [parse_number $fmin "lower band edge"]
    set fmax [parse_number $fmax "upper band edge"]
    lassign [check_band $freqs $fmin $fmax] low high

    set total 0.0
    set count [llength $freqs]
    for {set i 0} {$i < $count - 1} {incr i} {
        set fa [lindex $freqs $i]
        set fb [lindex $freqs $i+1]
        if {$fb <= $low || $fa >= $high} {
            continue
        }
        set pa [expr {[lindex $densities $i] ** 2}]
        set pb [expr {[lindex $densities $i+1] ** 2}]
        set x1 [expr {max($fa, $low)}]
        set x2 [expr {min($fb, $high)}]
        set total [expr {$total + [segment $fa $pa $fb $pb $x1 $x2]}]
    }
    return $total
}

# Command

proc noise::main {arguments} {
    variable defaultBand
    set usage "usage: tclsh noise_integrate.tcl FILE ?FMIN FMAX?"
    if {[llength $arguments] == 1} {
        lassign $defaultBand fmin fmax
    } elseif {[llength $arguments] == 3} {
        lassign [lrange $arguments 1 2] fmin fmax
    } else {
        puts stderr $usage
        return 2
    }
    set path [lindex $arguments 0]

    try {
        puts "reading noise spectrum from $path"
        lassign [read_psd $path] freqs densities
        puts [format "read %d points from %g Hz to %g Hz" [llength $freqs] \
            [lindex $freqs 0] [lindex $freqs end]]
        puts "integrating $fmin Hz to $fmax Hz"
        set meanSquare [integrate $freqs $densities $fmin $fmax]
    } on error {message} {
        puts stderr "noise_integrate: error: $message"
        return 1
    }
    puts [format "noise_uvrms = %.6g" [expr {sqrt($meanSquare) * 1e6}]]
    return 0
}

if {[info exists ::argv0]
        && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [noise::main $::argv]
}
