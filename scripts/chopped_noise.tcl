# Chopped noise estimate

# ngspice has no periodic noise analysis, so the chopped mode's noise is
# estimated from a .noise run with the choppers held in one phase. The 1/f
# part of each device inside the choppers is removed and added back folded
# around the odd harmonics of the chopping frequency, each weighted by
# (2/(k pi))^2; the input chopper's switched-capacitor resistance adds Rf/Rsc
# times the filter resistor's thermal contribution (bohea-rail architecture,
# section Chopped mode; Design review of the architecture, finding CR1).
#
# The input is one whitespace table, one line per frequency, whose first line
# names the columns. Power densities are output PSDs in V^2/Hz.
#
#   frequency                Hz, increasing
#   gain                     V/V from the amplifier's input to the output
#   total                    the run's whole output PSD, every device
#   chop_frequency           Hz, fchop, the same on every line
#   inside_thermal_NAME      thermal part of a device inside the choppers
#   inside_flicker_NAME      its 1/f part
#   filter_thermal_NAME      thermal part of (a segment of) the filter resistor
#   gate_capacitance         F, Cg switched per input gate, the same on every line
#   filter_resistance        Ohm, Rf of the reference filter, the same on every line
#
# Inside columns come in pairs, and at least one device is inside. The filter
# columns and the two constants after them come together or not at all: a run
# of the amplifier alone, whose reference is a stiff source, has no filter for
# the switched-capacitor noise to land on. Every device of the run counts in
# the input-referred density, as in the amplifier bench.

package require Tcl 8.6

source [file join [file dirname [file normalize [info script]]] noise_integrate.tcl]

namespace eval chopped {
    namespace export read_table fold estimate

    variable band {100 100000}

    # Odd harmonics 1, 3, ... up to this one are summed; the rest is bounded.
    variable highestHarmonic 999

    # The tail beyond the highest harmonic may be at most this share of the
    # folded part, or the estimate fails.
    variable tailLimit 1e-3

    # The plateau is read at the row's 1 kHz limit, below the nulling path's
    # crossover of about 10 kHz.
    variable plateauEdge 1000.0

    # wrdata prints nine or ten significant digits, so the listed devices may
    # add up to a few parts in 1e9 over the total.
    variable sumTolerance 1e-6

    variable required {frequency gain total chop_frequency}
    variable filterConstants {gate_capacitance filter_resistance}

    variable pi [expr {acos(-1)}]
}

proc chopped::Fail {code message} {
    return -code error -level 2 -errorcode [list CHOPPED $code] $message
}

# Reading the table

proc chopped::read_table {path} {
    variable required
    variable filterConstants
    set lines [noise::file_lines $path "noise table"]

    # Header
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[lindex $names 0] ne "frequency"} {
        Fail HEADER "noise table '$path' line 1: expected a header of column\
            names starting with 'frequency', found '[string trim [lindex $lines 0]]'"
    }
    set roles [dict create]
    set parts {}
    set inside {}
    set filter {}
    foreach name $names {
        if {[dict exists $roles $name]} {
            Fail HEADER "noise table '$path': column '$name' appears twice"
        }
        if {$name in $required || $name in $filterConstants} {
            dict set roles $name $name
        } elseif {[regexp {^inside_(thermal|flicker)_([a-z0-9_]+)$} \
                $name -> part device]} {
            dict set roles $name [list inside $part $device]
            lappend parts $name
            if {$device ni $inside} {
                lappend inside $device
            }
        } elseif {[regexp {^filter_thermal_([a-z0-9_]+)$} $name -> device]} {
            dict set roles $name [list filter thermal $device]
            lappend parts $name
            lappend filter $device
        } else {
            Fail COLUMN "noise table '$path': column '$name' is not one of\
                [join [concat $required $filterConstants] {, }],\
                inside_thermal_NAME, inside_flicker_NAME, filter_thermal_NAME"
        }
    }
    foreach name $required {
        if {![dict exists $roles $name]} {
            Fail COLUMN "noise table '$path': column '$name' is missing"
        }
    }
    foreach device $inside {
        foreach part {thermal flicker} {
            if {![dict exists $roles inside_${part}_$device]} {
                Fail COLUMN "noise table '$path': device '$device' has no\
                    column 'inside_${part}_$device'"
            }
        }
    }
    if {[llength $inside] == 0} {
        Fail COLUMN "noise table '$path': no device inside the choppers\
            (no inside_thermal_NAME column)"
    }
    # Filter columns and their constants come together
    set constants {chop_frequency}
    if {[llength $filter] > 0} {
        foreach name $filterConstants {
            if {![dict exists $roles $name]} {
                Fail COLUMN "noise table '$path': column '$name' is missing,\
                    and the filter columns need it"
            }
            lappend constants $name
        }
    } else {
        foreach name $filterConstants {
            if {[dict exists $roles $name]} {
                Fail COLUMN "noise table '$path': column '$name' without a\
                    filter resistor column (filter_thermal_NAME)"
            }
        }
    }

    # Data lines
    set columns [dict create]
    foreach name $names {
        dict set columns $name {}
    }
    set count [llength $names]
    set lineNumber 1
    foreach line [lrange $lines 1 end] {
        incr lineNumber
        set where "noise table '$path' line $lineNumber"
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $count} {
            Fail FIELDS "$where: expected $count fields, found [llength $fields]"
        }
        foreach name $names text $fields {
            set value [noise::parse_number $text "$where: $name"]
            if {$value < 0} {
                Fail NEGATIVE "$where: $name [format %g $value] is negative"
            }
            dict lappend columns $name $value
        }
        if {[lindex [dict get $columns gain] end] == 0} {
            Fail GAIN "$where: gain is zero, so nothing can be referred to\
                the input"
        }
        set freqs [dict get $columns frequency]
        set f [lindex $freqs end]
        if {$f <= 0} {
            Fail FREQUENCY "$where: frequency [format %g $f] Hz is not positive"
        }
        if {[llength $freqs] > 1 && $f <= [lindex $freqs end-1]} {
            Fail ORDER "$where: frequency [format %g $f] Hz does not increase\
                from [format %g [lindex $freqs end-1]] Hz"
        }
    }
    set points [llength [dict get $columns frequency]]
    if {$points < 2} {
        Fail SHORT "noise table '$path' has $points data lines, at least 2\
            are needed"
    }

    # Constants
    set values [dict create]
    foreach name $constants {
        set column [dict get $columns $name]
        set value [lindex $column 0]
        if {$value <= 0} {
            Fail CONSTANT "noise table '$path': $name [format %g $value] is\
                not positive"
        }
        set lineNumber 1
        foreach other $column {
            incr lineNumber
            if {abs($other - $value) > 1e-9 * $value} {
                Fail CONSTANT "noise table '$path' line $lineNumber: $name\
                    [format %.9g $other] differs from [format %.9g $value] on\
                    line 2; it must be the same on every line"
            }
        }
        dict set values $name $value
    }

    return [dict create columns $columns constants $values parts $parts \
        inside $inside filter $filter]
}

# Ratio of 1/f to thermal part

# Ratio at x from the points (freqs, ratios): log-log between points, a
# straight line where a ratio is zero, the end slopes beyond the sweep.
proc chopped::ratio_at {freqs ratios slopes x} {
    set last [expr {[llength $freqs] - 1}]
    if {$x >= [lindex $freqs end]} {
        set end [lindex $ratios end]
        if {$end == 0} {
            return 0.0
        }
        return [expr {$end * exp([lindex $slopes 1] * log($x / [lindex $freqs end]))}]
    }
    if {$x <= [lindex $freqs 0]} {
        set start [lindex $ratios 0]
        if {$start == 0} {
            return 0.0
        }
        return [expr {$start * exp([lindex $slopes 0] * log($x / [lindex $freqs 0]))}]
    }
    # Segment by bisection
    set low 0
    set high $last
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $freqs $middle] <= $x} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set fa [lindex $freqs $low]
    set fb [lindex $freqs $high]
    set ra [lindex $ratios $low]
    set rb [lindex $ratios $high]
    if {$ra == 0 || $rb == 0} {
        return [expr {$ra + ($rb - $ra) * ($x - $fa) / ($fb - $fa)}]
    }
    return [expr {$ra * exp(log($rb / $ra) * log($x / $fa) / log($fb / $fa))}]
}

# Slope in log-log of the ratio between two points; zero ratios give none.
proc chopped::end_slope {fa ra fb rb what} {
    if {$ra == 0 && $rb == 0} {
        return 0.0
    }
    if {$ra == 0 || $rb == 0} {
        Fail SLOPE "$what: the 1/f-to-thermal ratio is zero at one of the two\
            points at [format %g $fa] Hz and [format %g $fb] Hz, so it has no\
            slope to extrapolate along"
    }
    return [expr {log($rb / $ra) / log($fb / $fa)}]
}

# Folding

# Folded 1/f part of one device inside the choppers at each of the output
# frequencies outputs: T(f) times the sum over odd k of (2/(k pi))^2 times
# R(|f - k fchop|) + R(f + k fchop). Returns the folded PSDs and the bound on
# the share of the harmonics left out, the largest over the outputs.
proc chopped::fold {freqs thermals flickers chopFrequency outputs {what "device"}} {
    variable highestHarmonic
    variable pi
    if {[llength $freqs] != [llength $thermals]
            || [llength $freqs] != [llength $flickers]} {
        Fail LENGTH "$what: [llength $freqs] frequencies,\
            [llength $thermals] thermal and [llength $flickers] 1/f points"
    }
    if {[llength $freqs] < 2} {
        Fail SHORT "$what: [llength $freqs] points, at least 2 are needed"
    }
    set ratios {}
    foreach f $freqs thermal $thermals flicker $flickers {
        if {!($thermal > 0)} {
            Fail THERMAL "$what: thermal part [format %g $thermal] at\
                [format %g $f] Hz is not positive, so its 1/f-to-thermal\
                ratio is not defined"
        }
        lappend ratios [expr {$flicker / $thermal}]
    }
    set slopes [list \
        [end_slope [lindex $freqs 0] [lindex $ratios 0] \
            [lindex $freqs 1] [lindex $ratios 1] $what] \
        [end_slope [lindex $freqs end-1] [lindex $ratios end-1] \
            [lindex $freqs end] [lindex $ratios end] $what]]
    if {[lindex $slopes 1] > 0} {
        Fail SLOPE "$what: the 1/f-to-thermal ratio rises at the sweep's end\
            (slope [format %.3g [lindex $slopes 1]]), so the folded sum has\
            no bound; extend the sweep"
    }

    # Tail bound
    # Beyond the highest harmonic K both sidebands lie above (K + 1.5) fchop
    # for f up to fchop/2, where the ratio falls, and the weights of the odd
    # k > K add up to less than 4/(pi^2) / (2K) per sideband.
    set tailStart [expr {($highestHarmonic + 1.5) * $chopFrequency}]
    if {$tailStart <= [lindex $freqs end]} {
        Fail RANGE "$what: the sweep ends at [format %g [lindex $freqs end]] Hz,\
            above harmonic $highestHarmonic of [format %g $chopFrequency] Hz, where\
            the tail bound needs a falling ratio"
    }
    set tail [expr {4 / ($pi * $pi * $highestHarmonic)
        * [ratio_at $freqs $ratios $slopes $tailStart]}]

    set weights {}
    for {set k 1} {$k <= $highestHarmonic} {incr k 2} {
        lappend weights $k [expr {4 / ($pi * $pi * $k * $k)}]
    }
    set folded {}
    set worstShare 0.0
    foreach f $outputs {
        if {$f > $chopFrequency / 2.0} {
            Fail RANGE "$what: output frequency [format %g $f] Hz is above\
                fchop/2, [format %g [expr {$chopFrequency / 2.0}]] Hz"
        }
        set sum 0.0
        foreach {k weight} $weights {
            set lower [ratio_at $freqs $ratios $slopes [expr {$k * $chopFrequency - $f}]]
            set upper [ratio_at $freqs $ratios $slopes [expr {$k * $chopFrequency + $f}]]
            set sum [expr {$sum + $weight * ($lower + $upper)}]
        }
        if {$sum > 0} {
            set worstShare [expr {max($worstShare, $tail / $sum)}]
        } elseif {$tail > 0} {
            set worstShare Inf
        }
        # Thermal part at the output frequency, log-log between points
        set thermal [ratio_at $freqs $thermals {0 0} $f]
        lappend folded [expr {$thermal * $sum}]
    }
    return [list $folded $worstShare]
}

# Estimate

proc chopped::estimate {table} {
    variable tailLimit
    variable plateauEdge
    variable sumTolerance
    set columns [dict get $table columns]
    set freqs [dict get $columns frequency]
    set gains [dict get $columns gain]
    set totals [dict get $columns total]
    set chopFrequency [dict get $table constants chop_frequency]
    set switchedResistance 0.0
    set filterShare 0.0
    if {[llength [dict get $table filter]] > 0} {
        set gateCapacitance [dict get $table constants gate_capacitance]
        set filterResistance [dict get $table constants filter_resistance]
        set switchedResistance [expr {1 / (2 * $chopFrequency * $gateCapacitance)}]
        set filterShare [expr {$filterResistance / $switchedResistance}]
    }
    set count [llength $freqs]

    # Listed devices against the total
    for {set i 0} {$i < $count} {incr i} {
        set listed 0.0
        foreach name [dict get $table parts] {
            set listed [expr {$listed + [lindex [dict get $columns $name] $i]}]
        }
        set total [lindex $totals $i]
        if {$listed > $total * (1 + $sumTolerance)} {
            Fail OVERLAP "at [format %g [lindex $freqs $i]] Hz the listed devices\
                add up to [format %.6g $listed] V^2/Hz, over the total\
                [format %.6g $total] V^2/Hz: a device is listed twice, or the\
                total is from another run"
        }
    }

    # Points of the estimate
    set outputs {}
    foreach f $freqs {
        if {$f <= $chopFrequency / 2.0} {
            lappend outputs $f
        }
    }
    set points [llength $outputs]
    if {$points < 2} {
        Fail RANGE "the sweep has $points points at or below fchop/2,\
            [format %g [expr {$chopFrequency / 2.0}]] Hz, at least 2 are needed"
    }

    # Every device, with the inside ones folded
    set estimated [lrange $totals 0 $points-1]
    set worstShare 0.0
    foreach device [dict get $table inside] {
        set thermals [dict get $columns inside_thermal_$device]
        set flickers [dict get $columns inside_flicker_$device]
        lassign [fold $freqs $thermals $flickers $chopFrequency $outputs \
            "device $device"] folded deviceShare
        set worstShare [expr {max($worstShare, $deviceShare)}]
        for {set i 0} {$i < $points} {incr i} {
            # The total may hold the 1/f part a few parts in 1e9 short
            lset estimated $i [expr {max(0.0, [lindex $estimated $i]
                - [lindex $flickers $i] + [lindex $folded $i])}]
        }
    }
    if {$worstShare > $tailLimit} {
        Fail TAIL "the harmonics left out may carry [format %.3g $worstShare]\
            of the folded part, over the limit $tailLimit"
    }

    # Output density with the switched-capacitor noise
    set output $estimated
    foreach device [dict get $table filter] {
        for {set i 0} {$i < $points} {incr i} {
            lset output $i [expr {[lindex $output $i]
                + $filterShare * [lindex [dict get $columns filter_thermal_$device] $i]}]
        }
    }

    # Input-referred density
    set inputPsd {}
    for {set i 0} {$i < $points} {incr i} {
        lappend inputPsd [expr {[lindex $estimated $i] / [lindex $gains $i] ** 2}]
    }

    # White floor
    # The lowest estimated density up to fchop/2. Devices that are not listed
    # cannot be split into thermal and 1/f parts, so any 1/f left there counts
    # as white.
    set floorIndex 0
    for {set i 1} {$i < $points} {incr i} {
        if {[lindex $inputPsd $i] < [lindex $inputPsd $floorIndex]} {
            set floorIndex $i
        }
    }
    set floorHz [lindex $outputs $floorIndex]
    set white [lindex $inputPsd $floorIndex]
    if {!($white > 0)} {
        Fail FLOOR "no white floor up to fchop/2: the lowest density, at\
            [format %g $floorHz] Hz, is [format %.3g $white] V^2/Hz"
    }
    if {$floorIndex == 0} {
        Fail FLOOR "no white floor up to fchop/2: the density is lowest at the\
            sweep's first point, [format %g $floorHz] Hz"
    }

    # Plateau at the row's limit
    # The density at the edge, log-log between the points around it.
    if {$plateauEdge < [lindex $outputs 0] || $plateauEdge > $floorHz} {
        Fail RANGE "the plateau's [format %g $plateauEdge] Hz is outside the\
            sweep's [format %g [lindex $outputs 0]] Hz to the floor's\
            [format %g $floorHz] Hz"
    }
    set ratios {}
    foreach psd [lrange $inputPsd 0 $floorIndex] {
        lappend ratios [expr {$psd / $white}]
    }
    set plateau [ratio_at [lrange $outputs 0 $floorIndex] $ratios {0 0} $plateauEdge]

    # Corner at twice the white floor
    # The highest crossing below the floor's frequency, as the amplifier bench
    # reads it.
    set cornerHz 0
    set twice [expr {2 * $white}]
    for {set i 0} {$i < $floorIndex} {incr i} {
        set pa [lindex $inputPsd $i]
        set pb [lindex $inputPsd $i+1]
        if {$pa >= $twice && $pb < $twice} {
            set fa [lindex $outputs $i]
            set fb [lindex $outputs $i+1]
            set part [expr {log($pa / $twice) / log($pa / $pb)}]
            set cornerHz [expr {$fa * exp($part * log($fb / $fa))}]
        }
    }
    set below 0
    if {$cornerHz == 0} {
        if {[lindex $inputPsd 0] >= $twice} {
            Fail CORNER "the density stays at twice the white floor or more up\
                to the floor at [format %g $floorHz] Hz"
        }
        # Under twice the floor from the first point on: the corner lies
        # below the sweep, and its first frequency bounds it.
        set cornerHz [lindex $outputs 0]
        set below 1
    }

    return [dict create freqs $outputs output $output input $inputPsd \
        white $white floor_hz $floorHz plateau $plateau corner_hz $cornerHz \
        corner_below $below switched_resistance $switchedResistance \
        filter_share $filterShare tail $worstShare]
}

# Output density file in the noise bench's layout

proc chopped::write_psd {path freqs psds} {
    set channel [open $path w]
    try {
        puts $channel " frequency         onoise_spectrum"
        foreach f $freqs psd $psds {
            puts $channel [format " %.10e  %.10e" $f [expr {sqrt($psd)}]]
        }
    } finally {
        close $channel
    }
}

# Command

proc chopped::main {arguments} {
    variable band
    variable highestHarmonic
    set usage "usage: tclsh chopped_noise.tcl TABLE ?OUTPUT_PSD?\n(TABLE\
        carries fchop in its column chop_frequency, and with filter columns\
        Cg and Rf in gate_capacitance and filter_resistance)"
    if {[llength $arguments] < 1 || [llength $arguments] > 2} {
        puts stderr $usage
        return 2
    }
    lassign $arguments path psdPath
    puts "note: chopped-mode figures are an estimate from .noise with the\
        choppers held in one phase; ngspice has no periodic noise analysis"
    try {
        puts "reading noise table from $path"
        set table [read_table $path]
        set freqs [dict get $table columns frequency]
        puts [format "read %d points from %g Hz to %g Hz: %d inside the\
            choppers, %d filter" [llength $freqs] \
            [lindex $freqs 0] [lindex $freqs end] \
            [llength [dict get $table inside]] \
            [llength [dict get $table filter]]]
        puts [format "chopping at %g Hz" [dict get $table constants chop_frequency]]
        puts "folding the inside devices' 1/f parts over odd harmonics 1 to\
            $highestHarmonic"
        set result [estimate $table]
        if {[llength [dict get $table filter]] > 0} {
            puts [format "switched-capacitor resistance %.4g MOhm with %g F per\
                gate, adding %.4g times the filter's thermal part" \
                [expr {[dict get $result switched_resistance] / 1e6}] \
                [dict get $table constants gate_capacitance] \
                [dict get $result filter_share]]
        } else {
            puts "no filter in the run, so no switched-capacitor noise is added"
        }
        puts [format "harmonics left out carry at most %.3g of the folded part" \
            [dict get $result tail]]
        puts [format "estimate covers %g Hz to %g Hz (up to fchop/2); floor at\
            %g Hz" [lindex [dict get $result freqs] 0] \
            [lindex [dict get $result freqs] end] [dict get $result floor_hz]]
        if {[dict get $result corner_below]} {
            puts "density under twice the white floor from the first point on;\
                the corner is reported as the sweep's first frequency, its\
                upper bound"
        }
        if {$psdPath ne ""} {
            write_psd $psdPath [dict get $result freqs] [dict get $result output]
            puts "wrote the estimated output density to $psdPath"
        }
        set densities {}
        foreach psd [dict get $result output] {
            lappend densities [expr {sqrt($psd)}]
        }
        lassign $band fmin fmax
        puts "integrating the estimated output density from $fmin Hz to $fmax Hz"
        set meanSquare [noise::integrate [dict get $result freqs] $densities \
            $fmin $fmax]
    } on error {message} {
        puts stderr "chopped_noise: error: $message"
        return 1
    }
    puts [format "white_nv = %.6g" [expr {1e9 * sqrt([dict get $result white])}]]
    puts [format "plateau_ratio = %.6g" [dict get $result plateau]]
    puts [format "flicker_corner_khz = %.6g" \
        [expr {[dict get $result corner_hz] / 1e3}]]
    puts [format "noise_uvrms = %.6g" [expr {1e6 * sqrt($meanSquare)}]]
    return 0
}

if {[info exists ::argv0]
        && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [chopped::main $::argv]
}
