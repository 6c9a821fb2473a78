# Model sweeps over the corners
#
#   tclsh scripts/model_sweeps.tcl RUN_FOLDER DOC_FOLDER

package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] reading.tcl]

namespace eval sweeps {
    variable scriptFolder [file dirname [file normalize [info script]]]
    variable root [file dirname $scriptFolder]
    variable configuration signoff/bohea_rail.toml
    variable limitsFile signoff/bohea_rail.limits.toml
    variable deckFolder benches/model

    # Other workers share the machine, so three runs at once, one thread each
    variable largestRuns 3

    # Loads of the rejection sweep in A
    variable sweepLoads {0.005 0}

    # Ripple sweep
    # Periods to settle grow with frequency so that every run settles for
    # 200 us or more, the loop's and the zero's tails included.
    variable rippleAmplitudes {0.01 0.1}
    variable rippleFrequencies {1e3 1e4 1e5 1e6}
    variable settlePeriods {1e3 4 1e4 10 1e5 50 1e6 200}
    variable measurePeriods 4
    variable settledTolerance 0.01

    # Agreement of the sweep deck with the model_psrr deck at 10 kHz, 5 mA
    variable deckAgreement 0.01

    # Plots
    variable width 640
    variable height 400
    variable largestBytes [expr {60 * 1024}]
    variable font "DejaVu Sans,9"
    variable colours {tt #1f4e9c slow_cold #2a9d8f fast_hot #d62728 sf_cold #7b3fa0 fs_hot #e08a00}
    variable envelopeBin 0.5e-6

    # Rows of the specification that the tables quote
    variable rows {psrr model_psrr output_noise load_step regulation}


    # Job queue
    variable queue {}
    variable running 0
    variable finished 0
    variable total 0
    variable failures {}
    variable wake 0
    variable results [dict create]
}

# Errors and progress

proc sweeps::Fail {message} {
    return -code error -level 2 -errorcode {SWEEPS} $message
}

proc sweeps::say {message} {
    puts "model_sweeps: $message"
    flush stdout
}

proc sweeps::require_file {path what} {
    if {![file isfile $path] || ![file readable $path] || [file size $path] == 0} {
        Fail "$what '$path' does not exist, is empty or is not readable"
    }
}


# Corners and limits from the limits file
# Reads the [[corner]] and [[spec]] tables' plain keys; returns a dict with
# corners (names in order), corner (name to its keys) and row (name to its
# keys). Every row in rows must be there with a bound.

proc sweeps::read_limits {path rows} {
    set text [::reading::text $path "limits file"]
    set corners {}
    set cornerKeys [dict create]
    set rowKeys [dict create]
    set table ""
    set keys [dict create]
    set lineNumber 0
    foreach line [concat [split $text "\n"] {{[[end]]}}] {
        incr lineNumber
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[regexp {^\[\[?([a-z_.]+)\]\]?$} $line -> next]} {
            if {$table eq "corner"} {
                if {![dict exists $keys name]} {
                    Fail "limits file '$path': a corner has no name"
                }
                lappend corners [dict get $keys name]
                dict set cornerKeys [dict get $keys name] $keys
            } elseif {$table eq "spec" && [dict exists $keys name]} {
                dict set rowKeys [dict get $keys name] $keys
            }
            set table $next
            set keys [dict create]
            continue
        }
        if {$table ni {corner spec}} {
            continue
        }
        if {[regexp {^([a-z_]+)\s*=\s*"([^"]*)"\s*(#.*)?$} $line -> key value]} {
            dict set keys $key $value
        } elseif {[regexp {^([a-z_]+)\s*=\s*([-+0-9.eE]+)\s*(#.*)?$} $line -> key value]} {
            dict set keys $key [::reading::number $value "limits file '$path' line $lineNumber, $key"]
        }
    }
    if {[llength $corners] == 0} {
        Fail "limits file '$path' has no corner"
    }
    foreach row $rows {
        if {![dict exists $rowKeys $row]} {
            Fail "limits file '$path' has no row '$row'"
        }
        if {![dict exists $rowKeys $row min] && ![dict exists $rowKeys $row max]} {
            Fail "limits file '$path': row '$row' has no bound"
        }
    }
    return [dict create corners $corners corner $cornerKeys row $rowKeys]
}

proc sweeps::bound {limits row key} {
    if {![dict exists $limits row $row $key]} {
        Fail "row '$row' has no $key"
    }
    return [dict get $limits row $row $key]
}

# Figures that signoff sim prints
# The line is "BENCH CORNER[ at-values]: name=value, name=value". Every field
# must read as a name and a number, and every wanted name must be there.

proc sweeps::signoff_figures {path bench corner names} {
    set text [::reading::text $path "log"]
    set found {}
    foreach line [split $text "\n"] {
        if {[regexp "^[string map {. \\.} $bench] [string map {. \\.} $corner](\\s\[^:\]*)?: (.*)\$" $line -> at fields]} {
            lappend found $fields
        }
    }
    if {[llength $found] != 1} {
        Fail "log '$path' has [llength $found] lines of $bench figures at $corner, one is expected"
    }
    set figures [dict create]
    foreach field [split [lindex $found 0] ","] {
        set field [string trim $field]
        if {![regexp {^([a-z][a-z0-9_]*)=(\S+)$} $field -> name value]} {
            Fail "log '$path': unparsed field '$field' in the $bench line"
        }
        dict set figures $name [::reading::number $value "log '$path': $name"]
    }
    set wanted [dict create]
    foreach name $names {
        if {![dict exists $figures $name]} {
            Fail "log '$path' has no figure '$name' in the $bench line"
        }
        dict set wanted $name [dict get $figures $name]
    }
    return $wanted
}

# Figures that a deck prints
# Every "name = number" line counts; a name printed twice keeps the last.

proc sweeps::deck_figures {path names} {
    set text [::reading::text $path "log"]
    set found [dict create]
    foreach line [split $text "\n"] {
        if {[regexp {^\s*([a-z][a-z0-9_]*)\s*=\s*(\S+)\s*$} $line -> name value]} {
            dict set found $name $value
        }
    }
    set figures [dict create]
    foreach name $names {
        if {![dict exists $found $name]} {
            Fail "log '$path' has no figure '$name'"
        }
        dict set figures $name [::reading::number [dict get $found $name] "log '$path': $name"]
    }
    return $figures
}

# ngspice errors that leave the exit status at zero
proc sweeps::check_log {path} {
    set text [::reading::text $path "log"]
    foreach line [split $text "\n"] {
        if {[regexp -nocase {^\s*error\M|aborted|timestep too small} $line]} {
            Fail "log '$path': [string trim $line]"
        }
    }
}

# Reading a wrdata file
# The shared reader, and a first column that rises from point to point.
proc sweeps::read_table {path columns} {
    set table [::reading::table $path $columns]
    set previous -inf
    foreach value [dict get $table [lindex $columns 0]] {
        if {!($value > $previous)} {
            Fail "file '$path': [lindex $columns 0] does not rise at $value"
        }
        set previous $value
    }
    return $table
}

# Least value and where it falls
proc sweeps::least_point {scale values} {
    if {[llength $scale] != [llength $values] || [llength $values] == 0} {
        Fail "least_point needs two lists of one length"
    }
    set where [lindex $scale 0]
    set least [lindex $values 0]
    foreach x $scale y $values {
        if {$y < $least} {
            set least $y
            set where $x
        }
    }
    return [list $where $least]
}

# Envelope for plotting
# Each bin of the scale gives its least and greatest value at its middle, so
# a pulse far shorter than a pixel still shows.

proc sweeps::envelope {scale values width} {
    if {!($width > 0)} {
        Fail "envelope bin $width is not positive"
    }
    set points {}
    set bin ""
    foreach x $scale y $values {
        set index [expr {int(floor($x / $width))}]
        if {$index ne $bin} {
            if {$bin ne ""} {
                set middle [expr {($bin + 0.5) * $width}]
                lappend points [list $middle $low] [list $middle $high]
            }
            set bin $index
            set low $y
            set high $y
        }
        set low [expr {min($low, $y)}]
        set high [expr {max($high, $y)}]
    }
    if {$bin ne ""} {
        set middle [expr {($bin + 0.5) * $width}]
        lappend points [list $middle $low] [list $middle $high]
    }
    return $points
}

# Job queue
# A job runs its command in its folder with the output in its log, at most
# largestRuns at once. A failed job stops new ones from starting; those
# running finish first.

proc sweeps::enqueue {label folder log command {done {}}} {
    variable queue
    variable total
    lappend queue [dict create label $label folder $folder log $log command $command done $done]
}

proc sweeps::launch {} {
    variable queue
    variable running
    variable largestRuns
    variable failures
    while {$running < $largestRuns && [llength $queue] > 0 && [llength $failures] == 0} {
        set job [lindex $queue 0]
        set queue [lrange $queue 1 end]
        set shell {cd "$1" || exit 1; log=$2; shift 2; exec "$@" > "$log" 2>&1}
        set channel [open |[list sh -c $shell sh [dict get $job folder] \
            [dict get $job log] {*}[dict get $job command]] r]
        fconfigure $channel -blocking 0
        fileevent $channel readable [list [namespace current]::finish $channel $job]
        incr running
        say "started [dict get $job label]"
    }
}

proc sweeps::finish {channel job} {
    variable running
    variable finished
    variable total
    variable failures
    variable queue
    variable wake
    read $channel
    if {![eof $channel]} {
        return
    }
    fileevent $channel readable {}
    fconfigure $channel -blocking 1
    set status [catch {close $channel} message]
    incr running -1
    incr finished
    set label [dict get $job label]
    if {$status} {
        lappend failures "$label did not run to its end, see [dict get $job log]"
        say "error, $label did not run to its end, see [dict get $job log]"
    } elseif {[dict get $job done] ne ""} {
        if {[catch {{*}[dict get $job done] $job} message]} {
            lappend failures "$label: $message"
            say "error, $label: $message"
        } else {
            say "\[$finished/$total\] $label: $message"
        }
    } else {
        say "\[$finished/$total\] $label done"
    }
    launch
    if {$running == 0 && ([llength $queue] == 0 || [llength $failures] > 0)} {
        set wake 1
    }
}

proc sweeps::run_queue {} {
    variable running
    variable wake
    set wake 0
    launch
    if {$running == 0} {
        set wake 1
    }
    vwait [namespace current]::wake
}

# Signoff runs

proc sweeps::signoff_command {bench corner out {at {}}} {
    variable configuration
    set command [list signoff sim -j 1 $configuration $bench --corner $corner]
    if {$at ne ""} {
        lappend command --at $at
    }
    return [concat $command [list --out $out]]
}

proc sweeps::model_psrr_done {corner log job} {
    variable results
    set figures [signoff_figures $log model_psrr $corner \
        {model_psrr_db transistor_psrr_db error_db}]
    dict set results $corner model_psrr $figures
    queue_model_runs $corner
    return [format "model %.2f dB, transistors %.2f dB at 10 kHz and 5 mA" \
        [dict get $figures model_psrr_db] [dict get $figures transistor_psrr_db]]
}

proc sweeps::transistor_psrr_done {corner log job} {
    variable results
    set figures [signoff_figures $log psrr $corner {psrr_db}]
    dict set results $corner transistor_psrr_0ma [dict get $figures psrr_db]
    return [format "transistors %.2f dB at 10 kHz and no load" [dict get $figures psrr_db]]
}

proc sweeps::transistor_noise_done {corner log job} {
    variable results
    set figures [signoff_figures $log noise $corner {noise_uvrms}]
    dict set results $corner transistor_noise [dict get $figures noise_uvrms]
    return [format "transistors %.2f uVrms" [dict get $figures noise_uvrms]]
}

# Model runs
# The deck's title comes first, then the corner's header and .model card,
# then the run's parameters and the rest of the deck.

proc sweeps::write_deck {folder deck parameters header card spiceinit} {
    set lines [split [string trimright [::reading::text $deck "deck"] "\n"] "\n"]
    set text [list [lindex $lines 0] ".include $header" ".include $card"]
    foreach {name value} $parameters {
        lappend text ".param $name=$value"
    }
    lappend text {*}[lrange $lines 1 end]
    file mkdir $folder
    set channel [open [file join $folder run.sp] w]
    puts $channel [join $text "\n"]
    close $channel
    file copy -force $spiceinit [file join $folder .spiceinit]
}

proc sweeps::frequency_name {frequency} {
    foreach {scale unit} {1e6 mhz 1e3 khz 1 hz} {
        if {$frequency >= $scale} {
            return [format "%g%s" [expr {$frequency / $scale}] $unit]
        }
    }
}

proc sweeps::model_run_count {} {
    variable sweepLoads
    variable rippleAmplitudes
    variable rippleFrequencies
    return [expr {[llength $sweepLoads] + 2 + [llength $rippleAmplitudes] * [llength $rippleFrequencies]}]
}

proc sweeps::queue_model_runs {corner} {
    variable root
    variable runFolder
    variable deckFolder
    variable sweepLoads
    variable rippleAmplitudes
    variable rippleFrequencies
    variable settlePeriods
    variable measurePeriods

    # Corner's parameters from its model_psrr run
    set source [file join $runFolder $corner spec model_psrr $corner]
    set header [file join $source header.spice]
    set card [file join $source model_parameters.spice]
    set spiceinit [file join $source .spiceinit]
    foreach path [list $header $card $spiceinit] {
        require_file $path "model_psrr output"
    }
    if {![regexp -line {^\.model bohea_rail_model bohea_rail} [::reading::text $card "card"]]} {
        Fail "'$card' holds no .model card bohea_rail_model"
    }
    if {![regexp -line {^osdi \S+} [::reading::text $spiceinit ".spiceinit"]]} {
        Fail "'$spiceinit' loads no compiled model"
    }

    set folder [file join $runFolder model $corner]
    foreach load $sweepLoads {
        set name psrr_[expr {round($load * 1e3)}]ma
        set runPath [file join $folder $name]
        write_deck $runPath [file join $root $deckFolder psrr_sweep.sp] \
            [list iload $load] $header $card $spiceinit
        enqueue "$corner model $name" $runPath run.log {ngspice -b run.sp} \
            [list [namespace current]::psrr_done $corner $name $runPath]
    }

    set runPath [file join $folder noise]
    write_deck $runPath [file join $root $deckFolder noise_sweep.sp] \
        {iload 5m} $header $card $spiceinit
    enqueue "$corner model noise" $runPath run.log {ngspice -b run.sp} \
        [list [namespace current]::noise_done $corner $runPath]

    foreach amplitude $rippleAmplitudes {
        foreach frequency $rippleFrequencies {
            set name ripple_[expr {round($amplitude * 1e3)}]mv_[frequency_name $frequency]
            set runPath [file join $folder $name]
            write_deck $runPath [file join $root $deckFolder ripple.sp] \
                [list iload 5m ripple_amplitude $amplitude ripple_frequency $frequency \
                    settle_periods [dict get $settlePeriods $frequency] \
                    measure_periods $measurePeriods] $header $card $spiceinit
            enqueue "$corner model $name" $runPath run.log {ngspice -b run.sp} \
                [list [namespace current]::ripple_done $corner $amplitude $frequency $runPath]
        }
    }

    set runPath [file join $folder load_train]
    write_deck $runPath [file join $root $deckFolder load_train.sp] {} $header $card $spiceinit
    enqueue "$corner model load_train" $runPath run.log {ngspice -b run.sp} \
        [list [namespace current]::load_train_done $corner $runPath]
}

proc sweeps::psrr_done {corner name runPath job} {
    variable results
    set log [file join $runPath run.log]
    check_log $log
    set figures [deck_figures $log {offset_mv psrr_db}]
    set table [read_table [file join $runPath supply_rejection.txt] {frequency rejection_db}]
    lassign [least_point [dict get $table frequency] [dict get $table rejection_db]] where least
    dict set figures least_db $least
    dict set figures least_frequency $where
    dict set figures curve [file join $runPath supply_rejection.txt]
    dict set results $corner $name $figures
    return [format "model %.2f dB at 10 kHz, least %.2f dB at %s" \
        [dict get $figures psrr_db] $least [frequency_text $where]]
}

proc sweeps::noise_done {corner runPath job} {
    variable results
    variable scriptFolder
    set log [file join $runPath run.log]
    check_log $log
    deck_figures $log {offset_mv}
    set spectrum [file join $runPath output_psd.txt]
    set table [read_table $spectrum {frequency onoise_spectrum}]
    if {[catch {exec tclsh [file join $scriptFolder noise_integrate.tcl] $spectrum 2>@1} output]} {
        Fail "noise_integrate.tcl failed on '$spectrum': $output"
    }
    if {![regexp -line {^noise_uvrms = (\S+)$} $output -> text]} {
        Fail "noise_integrate.tcl printed no noise_uvrms for '$spectrum'"
    }
    set noise [::reading::number $text "noise_uvrms of '$spectrum'"]
    dict set results $corner model_noise [dict create noise_uvrms $noise curve $spectrum]
    return [format "model %.2f uVrms from 100 Hz to 100 kHz" $noise]
}

proc sweeps::ripple_done {corner amplitude frequency runPath job} {
    variable results
    variable measurePeriods
    variable settledTolerance
    set log [file join $runPath run.log]
    check_log $log
    set figures [deck_figures $log {offset_mv ac_rejection_db points vin_ripple_mv
        first_ripple_uv second_ripple_uv vout_ripple_uv ripple_rejection_db}]
    if {[dict get $figures points] < 200 * $measurePeriods} {
        Fail "log '$log': [dict get $figures points] points in $measurePeriods periods,\
            fewer than 200 a period"
    }
    set first [dict get $figures first_ripple_uv]
    set second [dict get $figures second_ripple_uv]
    set settled [expr {abs($first - $second) <= $settledTolerance * max($first, $second)}]
    dict set figures settled $settled
    dict set results $corner ripple $amplitude $frequency $figures
    return [format "%.2f dB in the transient, %.2f dB small-signal%s" \
        [dict get $figures ripple_rejection_db] [dict get $figures ac_rejection_db] \
        [expr {$settled ? "" : ", not settled"}]]
}

proc sweeps::load_train_done {corner runPath job} {
    variable results
    set log [file join $runPath run.log]
    check_log $log
    set figures [deck_figures $log {offset_mv points load_high_ma load_low_ma
        short_pulse_mv middle_pulse_mv long_pulse_mv pulse_deviation_mv
        train_drift_uv step_deviation_mv settled_error_mv end_shift_uv}]
    # Load as the document describes it
    foreach {name expected} {load_high_ma 5 load_low_ma 0.5} {
        if {abs([dict get $figures $name] - $expected) > 0.01 * $expected} {
            Fail "log '$log': $name is [dict get $figures $name], not $expected as described"
        }
    }
    set waveform [file join $runPath load_train.txt]
    require_file $waveform "waveform"
    dict set figures curve $waveform
    dict set results $corner load_train $figures
    return [format "pulses %.2f mV, steps %.2f mV, settled error %.3f mV" \
        [dict get $figures pulse_deviation_mv] [dict get $figures step_deviation_mv] \
        [dict get $figures settled_error_mv]]
}

# Text helpers

proc sweeps::frequency_text {frequency} {
    foreach {scale unit} {1e6 MHz 1e3 kHz 1 Hz} {
        if {$frequency >= $scale * 0.9995} {
            return [format "%.3g %s" [expr {$frequency / $scale}] $unit]
        }
    }
    return [format "%.3g Hz" $frequency]
}

proc sweeps::join_words {words} {
    if {[llength $words] < 2} {
        return [join $words]
    }
    return "[join [lrange $words 0 end-1] {, }] and [lindex $words end]"
}

proc sweeps::table {header rows} {
    set lines [list "| [join $header { | }] |"]
    lappend lines "|[string repeat {---|} [llength $header]]"
    foreach row $rows {
        lappend lines "| [join $row { | }] |"
    }
    return [join $lines "\n"]
}

# Plots

proc sweeps::write_data {path blocks} {
    set channel [open $path w]
    foreach block $blocks {
        foreach point $block {
            puts $channel [join $point " "]
        }
        puts $channel "\n"
    }
    close $channel
}

proc sweeps::gnuplot {name script png} {
    variable runFolder
    variable largestBytes
    variable width
    variable height
    variable font
    set plotFolder [file join $runFolder plots]
    set scriptPath [file join $plotFolder $name.gnuplot]
    set channel [open $scriptPath w]
    puts $channel "set terminal pngcairo size $width,$height font \"$font\""
    puts $channel "set output '$png.part'"
    puts $channel $script
    puts $channel "unset output"
    close $channel
    file delete -force $png.part
    if {[catch {exec gnuplot $scriptPath 2>@1} message]} {
        Fail "gnuplot failed on '$scriptPath': $message"
    }
    if {![file isfile $png.part] || [file size $png.part] == 0} {
        Fail "gnuplot wrote no '$png.part'"
    }
    if {[file size $png.part] > $largestBytes} {
        Fail "'$png' would be [file size $png.part] bytes, over $largestBytes"
    }
    file rename -force $png.part $png
    say "wrote $png ([file size $png] bytes)"
}

proc sweeps::colour {corner} {
    variable colours
    if {[dict exists $colours $corner]} {
        return [dict get $colours $corner]
    }
    return "#404040"
}

proc sweeps::plot_rejection {corners png} {
    variable runFolder
    variable results
    set plots {}
    foreach corner $corners {
        foreach {name dash label} {psrr_5ma 1 "5 mA" psrr_0ma 2 "0 mA"} {
            set table [read_table [dict get $results $corner $name curve] {frequency rejection_db}]
            set points {}
            foreach f [dict get $table frequency] r [dict get $table rejection_db] {
                lappend points [list $f $r]
            }
            set data [file join $runFolder plots rejection_${corner}_$name.dat]
            write_data $data [list $points]
            lappend plots "'$data' using 1:2 with lines lw 1.5 dt $dash lc rgb '[colour $corner]' title '$corner $label' noenhanced"
        }
    }
    gnuplot rejection "set logscale x
set format x '10^{%L}'
set xrange \[10:1e7\]
set xlabel 'Frequency (Hz)'
set ylabel 'Supply rejection (dB)'
set grid
set key top right
set title 'Model supply rejection, 5 mA solid, 0 mA dashed (make model-sweeps)'
plot [join $plots {, }]" $png
}

proc sweeps::plot_noise {corners png} {
    variable runFolder
    variable results
    set plots {}
    foreach corner $corners {
        set table [read_table [dict get $results $corner model_noise curve] {frequency onoise_spectrum}]
        set points {}
        foreach f [dict get $table frequency] density [dict get $table onoise_spectrum] {
            lappend points [list $f [expr {$density * 1e9}]]
        }
        set data [file join $runFolder plots noise_$corner.dat]
        write_data $data [list $points]
        lappend plots "'$data' using 1:2 with lines lw 1.5 lc rgb '[colour $corner]' title '$corner' noenhanced"
    }
    gnuplot noise "set logscale xy
set format x '10^{%L}'
set xrange \[10:1e7\]
set xlabel 'Frequency (Hz)'
set ylabel 'Output noise density (nV/sqrt(Hz))'
set grid
set key top right
set title 'Model output noise at 5 mA (make model-sweeps)'
plot [join $plots {, }]" $png
}

proc sweeps::plot_ripple {corners png} {
    variable runFolder
    variable results
    variable rippleAmplitudes
    variable rippleFrequencies
    set plots {}
    set styles {0.01 {1 7} 0.1 {2 9}}
    foreach corner $corners {
        foreach amplitude $rippleAmplitudes {
            lassign [dict get $styles $amplitude] dash point
            set points {}
            foreach frequency $rippleFrequencies {
                lappend points [list $frequency \
                    [dict get $results $corner ripple $amplitude $frequency ripple_rejection_db]]
            }
            set data [file join $runFolder plots ripple_${corner}_[expr {round($amplitude * 1e3)}]mv.dat]
            write_data $data [list $points]
            set title [expr {$amplitude == [lindex $rippleAmplitudes 0] ? "'$corner'" : "''"}]
            lappend plots "'$data' using 1:2 with linespoints lw 1.5 dt $dash pt $point ps 0.8 lc rgb '[colour $corner]' title $title noenhanced"
        }
    }
    lappend plots "NaN with linespoints dt 1 pt 7 lc rgb 'black' title '10 mV peak'"
    lappend plots "NaN with linespoints dt 2 pt 9 lc rgb 'black' title '100 mV peak'"
    gnuplot ripple "set logscale x
set format x '10^{%L}'
set xrange \[500:2e6\]
set xlabel 'Ripple frequency (Hz)'
set ylabel 'Ripple rejection (dB)'
set grid
set key top right
set title 'Model ripple rejection at 5 mA, transient (make model-sweeps)'
plot [join $plots {, }]" $png
}

proc sweeps::plot_load_train {corner png} {
    variable runFolder
    variable results
    variable envelopeBin
    set table [read_table [dict get $results $corner load_train curve] {time v(vout) i(vload)}]
    set time [dict get $table time]
    set output {}
    set load {}
    foreach point [envelope $time [dict get $table v(vout)] $envelopeBin] {
        lassign $point t v
        lappend output [list [expr {$t * 1e6}] $v]
    }
    foreach point [envelope $time [dict get $table i(vload)] $envelopeBin] {
        lassign $point t i
        lappend load [list [expr {$t * 1e6}] [expr {$i * 1e3}]]
    }
    set values [lmap point $output {lindex $point 1}]
    set low [tcl::mathfunc::min {*}$values]
    set high [tcl::mathfunc::max {*}$values]
    set margin [expr {0.08 * ($high - $low)}]
    set outputData [file join $runFolder plots load_train_output.dat]
    set loadData [file join $runFolder plots load_train_load.dat]
    write_data $outputData [list $output]
    write_data $loadData [list $load]
    gnuplot load_train "set multiplot layout 2,1 title 'Model load train at $corner (make model-sweeps)'
set lmargin 10
set rmargin 3
set xrange \[0:1000\]
set xtics 100
set grid
unset key
set ylabel 'Load (mA)'
set yrange \[0:6\]
set format x ''
set bmargin 1
plot '$loadData' using 1:2 with lines lw 1 lc rgb '#404040'
set format x '%g'
set bmargin
set tmargin 1
set yrange \[[expr {$low - $margin}]:[expr {$high + $margin}]\]
set xlabel 'Time (us)'
set ylabel 'Output (V)'
plot '$outputData' using 1:2 with lines lw 1 lc rgb '[colour $corner]'
unset multiplot" $png
}

# Results document

proc sweeps::image {text file caption} {
    return "!\[$text\]($file)\n\n*$caption*"
}

proc sweeps::fixed {value digits} {
    set text [format "%.${digits}f" $value]
    if {[regexp {^-0\.?0*$} $text]} {
        set text [string range $text 1 end]
    }
    return $text
}

proc sweeps::write_document {path limits corners typical} {
    variable results
    variable configuration
    variable rippleAmplitudes
    variable rippleFrequencies
    variable settlePeriods
    variable measurePeriods
    variable settledTolerance

    set psrrLimit [bound $limits psrr min]
    set agreement [bound $limits model_psrr max]
    set noiseLimit [bound $limits output_noise max]
    set stepLimit [bound $limits load_step max]
    set errorLimit [bound $limits regulation max]

    # Corners
    set cornerRows {}
    foreach corner $corners {
        set keys [dict get $limits corner $corner]
        set passives [expr {[dict exists $keys res] ? [dict get $keys res] : "typical"}]
        lappend cornerRows [list $corner [dict get $keys process] [format %g [dict get $keys vdd]] \
            [format %g [dict get $keys temp]] $passives]
    }

    # Supply rejection
    set psrrRows {}
    set psrrSummary {}
    foreach corner $corners {
        set full [dict get $results $corner psrr_5ma]
        set none [dict get $results $corner psrr_0ma]
        set transistorFull [dict get $results $corner model_psrr transistor_psrr_db]
        set transistorNone [dict get $results $corner transistor_psrr_0ma]
        set errorFull [expr {[dict get $full psrr_db] - $transistorFull}]
        set errorNone [expr {[dict get $none psrr_db] - $transistorNone}]
        set within [expr {abs($errorFull) <= $agreement ? "yes" : "**no**"}]
        set transistorMet [expr {$transistorFull >= $psrrLimit ? "met" : "**missed**"}]
        lappend psrrRows [list $corner [fixed [dict get $full psrr_db] 2] [fixed $transistorFull 2] \
            [fixed $errorFull 2] $within [fixed [dict get $none psrr_db] 2] [fixed $transistorNone 2] \
            [fixed $errorNone 2] $transistorMet \
            "[fixed [dict get $full least_db] 1] at [frequency_text [dict get $full least_frequency]]" \
            "[fixed [dict get $none least_db] 1] at [frequency_text [dict get $none least_frequency]]"]
    }

    # Noise
    set noiseRows {}
    foreach corner $corners {
        set model [dict get $results $corner model_noise noise_uvrms]
        set transistor [dict get $results $corner transistor_noise]
        lappend noiseRows [list $corner [fixed $model 2] [fixed $transistor 2] \
            [fixed [expr {$model - $transistor}] 2] \
            [expr {$model <= $noiseLimit ? "met" : "**missed**"}] \
            [expr {$transistor <= $noiseLimit ? "met" : "**missed**"}]]
    }

    # Ripple
    set rippleRows {}
    set unsettled {}
    set largeSignal {}
    foreach corner $corners {
        foreach frequency $rippleFrequencies {
            foreach amplitude $rippleAmplitudes {
                set figures [dict get $results $corner ripple $amplitude $frequency]
                set transient [dict get $figures ripple_rejection_db]
                set small [dict get $figures ac_rejection_db]
                if {abs($transient - $small) > 1} {
                    lappend largeSignal "$corner at [frequency_text $frequency] and\
                        [format %g [expr {$amplitude * 1e3}]] mV ([fixed [expr {$transient - $small}] 2] dB)"
                }
                if {![dict get $figures settled]} {
                    lappend unsettled "$corner at [frequency_text $frequency] and\
                        [format %g [expr {$amplitude * 1e3}]] mV"
                }
                lappend rippleRows [list $corner [frequency_text $frequency] \
                    [format %g [expr {$amplitude * 1e3}]] \
                    [fixed [dict get $figures vin_ripple_mv] 1] \
                    [fixed [dict get $figures vout_ripple_uv] 1] [fixed $transient 2] \
                    [fixed $small 2] [fixed [expr {$transient - $small}] 2] \
                    [expr {[dict get $figures settled] ? "yes" : "**no**"}]]
            }
        }
    }

    # Load train
    set trainRows {}
    foreach corner $corners {
        set figures [dict get $results $corner load_train]
        set worst [expr {max([dict get $figures pulse_deviation_mv], [dict get $figures step_deviation_mv])}]
        set error [dict get $figures settled_error_mv]
        lappend trainRows [list $corner [fixed [dict get $figures short_pulse_mv] 2] \
            [fixed [dict get $figures middle_pulse_mv] 2] [fixed [dict get $figures long_pulse_mv] 2] \
            [fixed [dict get $figures train_drift_uv] 2] [fixed [dict get $figures step_deviation_mv] 2] \
            [expr {$worst <= $stepLimit ? "within" : "**over**"}] \
            [fixed $error 3] [expr {abs($error) <= $errorLimit ? "within" : "**over**"}] \
            [fixed [dict get $figures end_shift_uv] 2]]
    }

    set settleText {}
    foreach frequency $rippleFrequencies {
        lappend settleText "[dict get $settlePeriods $frequency] at [frequency_text $frequency]"
    }
    set tolerance [format %g [expr {$settledTolerance * 100}]]
    if {[llength $unsettled] == 0} {
        set unsettledText "Every ripple run settled, its two halves differing by less than $tolerance %."
    } else {
        set unsettledText "These ripple runs did not settle, their two halves differing by\
            more than $tolerance %: [join_words $unsettled]."
    }
    if {[llength $largeSignal] == 0} {
        set largeSignalText "Every transient figure is within 1 dB of the small-signal one."
    } else {
        set largeSignalText "The transient figure falls more than 1 dB from the small-signal\
            one for [join_words $largeSignal]."
    }

    # Supply range against the largest ripple
    set supplies {}
    foreach corner $corners {
        lappend supplies [dict get $limits corner $corner vdd]
    }
    set lowest [tcl::mathfunc::min {*}$supplies]
    set highest [tcl::mathfunc::max {*}$supplies]
    set largest [tcl::mathfunc::max {*}$rippleAmplitudes]
    set outside {}
    foreach corner $corners supply $supplies {
        if {$supply - $largest < $lowest - 1e-9 || $supply + $largest > $highest + 1e-9} {
            lappend outside $corner
        }
    }
    set rangeText ""
    if {[llength $outside] > 0} {
        set rangeText " At [join_words $outside] the [format %g [expr {$largest * 1e3}]] mV ripple\
            takes vin outside the input range of the corners, [format %g $lowest] V to\
            [format %g $highest] V."
    }

    set text "# Model sweeps

*scripts/model_sweeps.tcl wrote this file in a run of `make model-sweeps`. Do not edit it by hand, because the next run overwrites it.*

The sweeps below run the Verilog-A model of bohea-rail, which stands for the whole regulator with the ports of its top level, over records too long for CI: supply rejection and output noise density from 10 Hz to 10 MHz, supply ripple in the time domain and a train of load pulses shaped like the charge pump's. Each corner's model takes its parameters from one run of the model_psrr bench, which simulates the four blocks alone at that corner (architecture, section Model). Figures from the transistors come from `signoff sim` with the core extracted (ldo_ea and ldo_bias) and ldo_filter and ldo_pass as schematics. Each table says which figures come from the model and which from the transistors, and the section on runs at the end gives the commands.

You make them with

    make model-sweeps

It builds the netlists, layouts and model, runs model_psrr, psrr at no load and noise under `signoff sim` at each corner, then [model_run_count] model runs a corner, at most three ngspice runs at once and one thread each. The target stops with an error when a simulation fails, a file is missing or a line cannot be read. A figure that misses a limit does not stop it and is marked in bold below. The limits quoted are the specification's. Its rows hold the transistors, apart from the model's agreement at 10 kHz and 5 mA, so a model figure against a limit is for scale.

## Corners

[table {Corner Process {vin (V)} {Temperature (C)} Passives} $cornerRows]

## Supply rejection

Rejection from vin to vout, small-signal, at 10 kHz and over the sweep from 10 Hz to 10 MHz (20 points a decade), at 5 mA and at no load. The least rejection of the sweep is given with its frequency. The specification asks [format %g $psrrLimit] dB of the transistors at 10 kHz and 5 mA, and the model within [format %g $agreement] dB of them there.

[table [list Corner {Model, 5 mA (dB)} {Transistors, 5 mA (dB)} {Model less transistors (dB)} "Within [format %g $agreement] dB" {Model, 0 mA (dB)} {Transistors, 0 mA (dB)} {Model less transistors (dB)} "Transistors, [format %g $psrrLimit] dB at 5 mA" {Model least, 5 mA (dB)} {Model least, 0 mA (dB)}] $psrrRows]

[image {Model supply rejection against frequency at every corner, 5 mA and 0 mA} model_sweeps_rejection.png {Model, `make model-sweeps`, every corner, 5 mA solid and 0 mA dashed.}]

## Output noise

Output noise density of the model at 5 mA from 10 Hz to 10 MHz (50 points a decade), integrated from 100 Hz to 100 kHz by the project's noise integrator, beside the transistor noise bench. The specification allows [format %g $noiseLimit] uVrms.

[table [list Corner {Model (uVrms)} {Transistors (uVrms)} {Model less transistors (uVrms)} "Model, [format %g $noiseLimit] uVrms" "Transistors, [format %g $noiseLimit] uVrms"] $noiseRows]

[image {Model output noise density against frequency at every corner} model_sweeps_noise.png {Model, `make model-sweeps`, every corner, 5 mA.}]

## Supply ripple

A sine of 10 mV or 100 mV peak rides on the supply source at 5 mA, in a transient whose step is held to 1/200 of a period. Each run settles for a count of periods ([join $settleText {, }]) and is then measured over $measurePeriods whole periods. The input ripple is the peak-to-peak at the vin pin, after the source impedance, and the output ripple the peak-to-peak at vout over the same periods. The rejection is their ratio in dB, beside the model's small-signal figure at the same frequency and operating point. $unsettledText $largeSignalText$rangeText

[table {Corner Frequency {Amplitude (mV peak)} {vin ripple (mV pp)} {vout ripple (uV pp)} {Transient (dB)} {Small-signal (dB)} {Transient less small-signal (dB)} Settled} $rippleRows]

[image {Model ripple rejection against frequency at every corner, both amplitudes} model_sweeps_ripple.png {Model, `make model-sweeps`, every corner, 5 mA, transient.}]

## Load train

The VCO's steady 3 mA carries the charge pump's pulses of 1 mA with 100 ps edges for the first 500 us, one every 10 us, lasting 1 ns, 10 ns and 100 ns in turn. From 500 us the load steps every 100 us with 1 us edges, to 0.5 mA, 5 mA, 0.5 mA, 5 mA and back to 3 mA, and the run ends at 1 ms. The pulses repeat every 10 us rather than at a CDR's reference rate of several MHz. At that spacing the loop settles between pulses, so each pulse is seen alone, and 1 ms takes about 50 000 points. A denser train adds its mean current to the load, which the large steps cover, whereas 1 ms at 10 MHz would take 10 000 pulses, each with its own breakpoints.

A pulse's deviation is the largest output move from the level before the train, a step's the largest move from the level in the microsecond before it. The drift is the output at the end of the train less the level before it. The settled error is the output less the reference over the last microsecond, at 3 mA, and the end shift the output there less the level before the train. The specification's load step limit ([format %g $stepLimit] mV) and output error limit ([format %g $errorLimit] mV) are quoted for scale.

[table [list Corner {1 ns pulse (mV)} {10 ns pulse (mV)} {100 ns pulse (mV)} {Train drift (uV)} {Largest step (mV)} "Worst move, [format %g $stepLimit] mV" {Settled error (mV)} "Settled error, [format %g $errorLimit] mV" {End shift (uV)}] $trainRows]

[image "Model load train at $typical, load current and output" model_sweeps_load_train.png "Model, `make model-sweeps`, corner $typical. Each 0.5 us is drawn as its least and greatest value, so the pulses show."]

## Runs

| Figure | Source | Run |
|---|---|---|
| Model figures in every table and plot | model | `make model-sweeps`, decks psrr_sweep.sp, noise_sweep.sp, ripple.sp and load_train.sp in benches/model, at the corner of the row or curve, with the .model card in build/model_sweeps/CORNER/spec/model_psrr/CORNER |
| Transistors, PSRR at 5 mA | transistors, core extracted | `signoff sim $configuration model_psrr --corner CORNER --out build/model_sweeps/CORNER`, its transistor_psrr_db |
| Transistors, PSRR at no load | transistors, core extracted | `signoff sim $configuration psrr --corner CORNER --at iload=0 --out build/model_sweeps/transistor_psrr_0ma/CORNER` |
| Transistors, noise | transistors, core extracted | `signoff sim $configuration noise --corner CORNER --out build/model_sweeps/transistor_noise/CORNER` |

The model decks drive vin through 1 Ohm and 1 nH and vref through 10 kOhm, as the transistor benches do, and void a run whose output sits more than 50 mV from the reference. Each model run's deck and log are in build/model_sweeps/model/CORNER/RUN.
"
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    say "wrote $path"
    return [list $psrrRows $noiseRows $rippleRows $trainRows]
}

# Command

proc sweeps::main {arguments} {
    variable root
    variable runFolder
    variable limitsFile
    variable rows
    variable results
    variable failures
    variable configuration

    if {[llength $arguments] != 2} {
        puts stderr "usage: tclsh scripts/model_sweeps.tcl RUN_FOLDER DOC_FOLDER"
        return 2
    }
    lassign $arguments runFolder docFolder
    if {[file normalize [pwd]] ne $root} {
        puts stderr "model_sweeps: error, run from the project's root $root"
        return 1
    }

    try {
        # Tools and inputs
        foreach tool {signoff ngspice gnuplot tclsh} {
            if {[auto_execok $tool] eq ""} {
                error "$tool is not on the PATH"
            }
        }
        foreach path [list $configuration $limitsFile build/model/bohea_rail.osdi \
                scripts/noise_integrate.tcl] {
            require_file $path "input"
        }
        set limits [read_limits $limitsFile $rows]
        set corners [dict get $limits corners]
        say "corners [join $corners {, }]"

        # Fresh run folders
        set runFolder [file normalize $runFolder]
        foreach folder [concat {model plots logs transistor_psrr_0ma transistor_noise} $corners] {
            file delete -force [file join $runFolder $folder]
        }
        file mkdir [file join $runFolder logs] [file join $runFolder plots] $docFolder

        # Signoff runs
        variable total
        set total [expr {[llength $corners] * (3 + [model_run_count])}]
        foreach corner $corners {
            set log [file join $runFolder logs $corner.model_psrr.log]
            enqueue "$corner model_psrr" $root $log \
                [signoff_command model_psrr $corner [file join $runFolder $corner]] \
                [list [namespace current]::model_psrr_done $corner $log]
        }
        foreach corner $corners {
            set log [file join $runFolder logs $corner.psrr_0ma.log]
            file mkdir [file join $runFolder transistor_psrr_0ma]
            enqueue "$corner transistor psrr at no load" $root $log \
                [signoff_command psrr $corner [file join $runFolder transistor_psrr_0ma $corner] iload=0] \
                [list [namespace current]::transistor_psrr_done $corner $log]
            set log [file join $runFolder logs $corner.noise.log]
            file mkdir [file join $runFolder transistor_noise]
            enqueue "$corner transistor noise" $root $log \
                [signoff_command noise $corner [file join $runFolder transistor_noise $corner]] \
                [list [namespace current]::transistor_noise_done $corner $log]
        }
        run_queue
        if {[llength $failures] > 0} {
            error "[llength $failures] run(s) failed:\n  [join $failures "\n  "]"
        }

        # Sweep deck against the model_psrr deck
        variable deckAgreement
        foreach corner $corners {
            set difference [expr {[dict get $results $corner psrr_5ma psrr_db]
                - [dict get $results $corner model_psrr model_psrr_db]}]
            if {abs($difference) > $deckAgreement} {
                error "at $corner the sweep deck gives [format %.4f $difference] dB more at 10 kHz\
                    and 5 mA than the model_psrr deck, over $deckAgreement dB"
            }
        }

        # Plots and document
        plot_rejection $corners [file join $docFolder model_sweeps_rejection.png]
        plot_noise $corners [file join $docFolder model_sweeps_noise.png]
        plot_ripple $corners [file join $docFolder model_sweeps_ripple.png]
        set typical tt
        if {$typical ni $corners} {
            error "the limits file has no corner $typical for the load train plot"
        }
        plot_load_train $typical [file join $docFolder model_sweeps_load_train.png]
        lassign [write_document [file join $docFolder model_sweeps.md] $limits $corners $typical] \
            psrrRows noiseRows rippleRows trainRows
    } on error {message} {
        puts "model_sweeps: error, $message"
        return 1
    }

    # Summary
    say "summary (model and transistors, see [file join $docFolder model_sweeps.md])"
    puts [table {corner {model 5 mA} {transistors 5 mA} difference within {model 0 mA} {transistors 0 mA} difference {transistors limit} {least 5 mA} {least 0 mA}} $psrrRows]
    puts ""
    puts [table {corner {model uVrms} {transistors uVrms} difference {model limit} {transistors limit}} $noiseRows]
    puts ""
    puts [table {corner frequency {amplitude mV} {vin mV pp} {vout uV pp} {transient dB} {AC dB} difference settled} $rippleRows]
    puts ""
    puts [table {corner {1 ns mV} {10 ns mV} {100 ns mV} {drift uV} {step mV} {worst vs limit} {settled error mV} {vs limit} {end shift uV}} $trainRows]
    return 0
}

if {[info exists ::argv0]
        && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [sweeps::main $::argv]
}
