# Datasheet typical curves

# Reads the waveforms that the benches write with wrdata into their run
# folders under the curves folder (make curves), and draws them with gnuplot.
#
#   tclsh scripts/plot_curves.tcl CONFIGURATION CURVES_FOLDER OUTPUT_FOLDER
#
# CURVES_FOLDER holds one --out folder of signoff sim per run, named as in
# curves::runs; a run's files are in RUN/spec/BENCH/FOLDER, where FOLDER is
# the corner, followed by _iload_VALUE for the runs given --at iload=VALUE
# (a folder that also names pulldown_hold is another case, and is left out).

package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] reading.tcl]

namespace eval curves {
    # Runs: name, bench, --at text, run folder pattern, iload in A
    variable runs {
        noise         noise     ""                 tt         {}
        psrr          psrr      ""                 tt         {}
        loadstep      loadstep  ""                 tt         {}
        startup       startup   ""                 tt         {}
        stability_0ma stability "--at iload=0"     tt_iload_* 0
        stability_1ma stability "--at iload=0.001" tt_iload_* 0.001
        stability_5ma stability "--at iload=0.005" tt_iload_* 0.005
    }

    variable corner tt
    variable width 640
    variable height 400
    variable largestBytes [expr {60 * 1024}]
    variable font "DejaVu Sans,9"
}

# Errors and progress

proc curves::Fail {message} {
    return -code error -level 2 -errorcode {CURVES} $message
}

proc curves::say {message} {
    puts "plot_curves: $message"
    flush stdout
}

# Scale checks

# A scale must rise from point to point; a frequency scale must also be
# positive for its log axis.
proc curves::check_scale {path values what {positive 0}} {
    set previous {}
    set index 1
    foreach value $values {
        incr index
        if {$positive && $value <= 0} {
            Fail "file '$path' line $index: $what [format %g $value] is not\
                positive, so it has no place on a log axis"
        }
        if {$previous ne "" && $value <= $previous} {
            Fail "file '$path' line $index: $what [format %g $value] does not\
                rise from [format %g $previous]"
        }
        set previous $value
    }
}

proc curves::check_positive {path values what} {
    set index 1
    foreach value $values {
        incr index
        if {$value <= 0} {
            Fail "file '$path' line $index: $what [format %g $value] is not\
                positive, so it has no place on a log axis"
        }
    }
}

# Column of one repeated value, such as the load current of a loop-gain run
proc curves::check_constant {path values what expected} {
    set tolerance [expr {1e-9 + 1e-6 * abs($expected)}]
    set index 1
    foreach value $values {
        incr index
        if {abs($value - $expected) > $tolerance} {
            Fail "file '$path' line $index: $what is [format %g $value],\
                the run was meant for [format %g $expected]"
        }
    }
}

# Run folders

proc curves::run_entry {name} {
    variable runs
    foreach {runName bench at pattern iload} $runs {
        if {$runName eq $name} {
            return [list $bench $at $pattern $iload]
        }
    }
    Fail "no run named '$name'"
}

# The one folder of the run that signoff sim left for the plain corner; the
# rows' own combinations (cload, precharge) have folders of their own.
proc curves::run_folder {curvesFolder name} {
    lassign [run_entry $name] bench at pattern
    set benchFolder [file join $curvesFolder $name spec $bench]
    if {![file isdirectory $benchFolder]} {
        Fail "run folder '$benchFolder' does not exist; run\
            'make curves' first"
    }
    # The held pull-down's case of the same load has a folder of its own.
    set found {}
    foreach folder [glob -nocomplain -types d -directory $benchFolder $pattern] {
        if {![string match *_pulldown_hold_* [file tail $folder]]} {
            lappend found $folder
        }
    }
    if {[llength $found] != 1} {
        Fail "expected one folder '$pattern' in '$benchFolder',\
            found [llength $found]: [lsort $found]"
    }
    return [lindex $found 0]
}

# Corner and cells of a run, read from its deck and cell netlist
proc curves::run_description {folder} {
    set deck [file join $folder run.sp]
    if {![file readable $deck]} {
        Fail "run deck '$deck' does not exist"
    }
    set channel [open $deck r]
    try {
        set first [gets $channel]
    } finally {
        close $channel
    }
    if {![regexp {^\* run at (\S+), (.+)$} $first -> corner conditions]} {
        Fail "run deck '$deck' line 1: expected '* run at CORNER, ...',\
            found '$first'"
    }

    set cellPath [file join $folder cells.spice]
    if {![file readable $cellPath]} {
        Fail "cell netlist '$cellPath' does not exist"
    }
    set channel [open $cellPath r]
    try {
        set lines [split [read $channel] "\n"]
    } finally {
        close $channel
    }
    set extracted {}
    set schematic {}
    set previous ""
    foreach line $lines {
        if {[regexp {^\.subckt\s+(\S+)} $line -> cell]} {
            if {$previous eq "* $cell, extracted by Magic"} {
                lappend extracted $cell
            } else {
                lappend schematic $cell
            }
        }
        set previous [string trim $line]
    }
    if {[llength $extracted] == 0} {
        Fail "cell netlist '$cellPath' holds no cell extracted by Magic,\
            so the run was not on the extracted core"
    }
    set cells "core extracted by Magic: [join [lsort $extracted] {, }]"
    if {[llength $schematic] > 0} {
        append cells "; schematics: [join [lsort $schematic] {, }]"
    }
    return [list $corner "$corner, $conditions" $cells]
}

# Two caption lines naming the command, corner and cells of the runs
proc curves::caption {configuration curvesFolder names} {
    variable corner
    set ats {}
    set description {}
    foreach name $names {
        lassign [run_entry $name] bench at
        set folder [run_folder $curvesFolder $name]
        set this [run_description $folder]
        if {[lindex $this 0] ne $corner} {
            Fail "run '$name' is at corner '[lindex $this 0]', not '$corner'"
        }
        if {$description eq ""} {
            set description $this
        } elseif {$this ne $description} {
            Fail "run '$name' differs from run '[lindex $names 0]' in its\
                corner or cells: '[lrange $this 1 2]' against\
                '[lrange $description 1 2]'"
        }
        if {$at ne ""} {
            lappend ats [string map {"--at iload=" ""} $at]
        }
    }
    set command "signoff sim $configuration $bench --corner $corner"
    if {[llength $ats] == 1} {
        append command " --at iload=[lindex $ats 0]"
    } elseif {[llength $ats] > 1} {
        append command " --at iload=[join $ats { | }], one run each"
    }
    return [list "$command ([lindex $description 1])" \
        "[lindex $description 2]; drawn by scripts/plot_curves.tcl (make curves)"]
}

# gnuplot script parts

proc curves::quote {text} {
    return "\"[string map {\\ \\\\ \" \\\"} $text]\""
}

proc curves::datablock {name table columns} {
    set text "\$$name << EOD\n"
    set count [llength [dict get $table [lindex $columns 0]]]
    for {set i 0} {$i < $count} {incr i} {
        set row {}
        foreach column $columns {
            lappend row [format %.10g [lindex [dict get $table $column] $i]]
        }
        append text [join $row " "] "\n"
    }
    append text "EOD\n"
    return $text
}

proc curves::preamble {output title captionLines} {
    variable width
    variable height
    variable font
    lassign $captionLines first second
    return [join [list \
        "set encoding utf8" \
        "set terminal pngcairo size $width,$height enhanced font [quote $font]" \
        "set output [quote $output]" \
        "set grid xtics ytics mxtics lw 0.5 lc rgb '#d0d0d0'" \
        "set key top right box opaque" \
        "set label 101 [quote $first] noenhanced at screen 0.01,0.055 font ',7.5' tc rgb '#404040'" \
        "set label 102 [quote $second] noenhanced at screen 0.01,0.02 font ',7.5' tc rgb '#404040'" \
        "set title [quote $title] font ',11' noenhanced" \
        ""] "\n"]
}

# Runs gnuplot on a script, kept for reading; a warning fails it too, since
# gnuplot warns when a plot would come out empty.
proc curves::run_gnuplot {script scriptPath output} {
    if {[auto_execok gnuplot] eq ""} {
        Fail "gnuplot is not installed"
    }
    file mkdir [file dirname $scriptPath]
    set channel [open $scriptPath w]
    puts -nonewline $channel $script
    close $channel
    set failed [catch {exec gnuplot $scriptPath 2>@1} message]
    if {$failed || [regexp -nocase {warning|error} $message]} {
        Fail "gnuplot failed on '$scriptPath': $message"
    }
}

# Written picture: a PNG of the size asked for, under the size limit
proc curves::check_png {path} {
    variable width
    variable height
    variable largestBytes
    if {![file exists $path] || [file size $path] == 0} {
        Fail "gnuplot wrote no picture to '$path'"
    }
    set channel [open $path rb]
    try {
        set bytes [read $channel 24]
    } finally {
        close $channel
    }
    if {[string range $bytes 0 7] ne "\x89PNG\r\n\x1a\n"
            || ![binary scan $bytes x16II pictureWidth pictureHeight]} {
        Fail "'$path' is not a PNG"
    }
    if {$pictureWidth != $width || $pictureHeight != $height} {
        Fail "'$path' is ${pictureWidth}x$pictureHeight, not ${width}x$height"
    }
    set bytes [file size $path]
    if {$bytes > $largestBytes} {
        Fail "'$path' is [expr {$bytes / 1024}] kB, over the\
            [expr {$largestBytes / 1024}] kB limit"
    }
    return [format "%dx%d, %.1f kB" $pictureWidth $pictureHeight \
        [expr {$bytes / 1024.0}]]
}

# Draws a picture through a file named PNG.part, renamed at the end, so that
# a failure leaves no half-drawn picture behind.
proc curves::draw {scriptFolder outputFolder png script} {
    set output [file join $outputFolder $png]
    set part "$output.part"
    set script [string map [list @OUTPUT@ $part] $script]
    try {
        run_gnuplot $script [file join $scriptFolder [file rootname $png].gnuplot] $part
        set size [check_png $part]
    } on error {message options} {
        file delete -force $part
        return -code error -errorcode [dict get $options -errorcode] $message
    }
    file rename -force $part $output
    say "wrote $output ($size)"
}

proc curves::read_run_file {curvesFolder name file columns} {
    set path [file join [run_folder $curvesFolder $name] $file]
    say "reading $path"
    set table [::reading::table $path $columns]
    set scale [lindex $columns 0]
    set values [dict get $table $scale]
    say [format "read %d points, %s from %g to %g" [llength $values] \
        $scale [lindex $values 0] [lindex $values end]]
    return [list $path $table]
}

# A figure that a run printed as "name = value", from one of its logs
proc curves::read_figure {curvesFolder name file figure} {
    set path [file join [run_folder $curvesFolder $name] $file]
    if {![file readable $path]} {
        Fail "log '$path' is missing"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set pattern "(?n)^\\s*[string map {. \\.} $figure]\\s*=\\s*(\\S+)\\s*$"
    set found [regexp -all -inline $pattern $text]
    if {[llength $found] != 2} {
        Fail "log '$path' gives $figure [expr {[llength $found] / 2}] times, not once"
    }
    set value [lindex $found 1]
    if {![string is double -strict $value]} {
        Fail "log '$path' gives $figure as '$value', not a number"
    }
    say "read $figure = $value from $path"
    return $value
}

# Plots

proc curves::plot_psrr {configuration curvesFolder outputFolder} {
    set columns {frequency rejection_db}
    lassign [read_run_file $curvesFolder psrr supply_rejection.txt $columns] \
        path table
    check_scale $path [dict get $table frequency] frequency 1
    set script [preamble @OUTPUT@ \
        "Supply rejection against frequency, 5 mA load" \
        [caption $configuration $curvesFolder psrr]]
    append script [datablock rejection $table $columns]
    append script [join {
        "set bmargin 5.5"
        "set logscale x"
        "set format x '%.0s%c'"
        "set xlabel 'Frequency (Hz)'"
        "set ylabel 'PSRR (dB)'"
        "set key off"
        "plot $rejection using 1:2 with lines lw 2 lc rgb '#1f5fa8'"
        ""} "\n"]
    draw [file join $curvesFolder gnuplot] $outputFolder psrr_vs_frequency.png $script
}

proc curves::plot_noise {configuration curvesFolder outputFolder} {
    set columns {frequency onoise_spectrum}
    lassign [read_run_file $curvesFolder noise output_psd.txt $columns] \
        path table
    check_scale $path [dict get $table frequency] frequency 1
    check_positive $path [dict get $table onoise_spectrum] "noise density"
    set script [preamble @OUTPUT@ "Output noise density, 5 mA load" \
        [caption $configuration $curvesFolder noise]]
    append script [datablock density $table $columns]
    append script [join {
        "set bmargin 5.5"
        "set logscale xy"
        "set format x '%.0s%c'"
        "set format y '10^{%L}'"
        "set xlabel 'Frequency (Hz)'"
        "set ylabel 'Output noise density (V/√Hz)'"
        "set key off"
        "plot $density using 1:2 with lines lw 2 lc rgb '#1f5fa8'"
        ""} "\n"]
    draw [file join $curvesFolder gnuplot] $outputFolder output_noise_density.png $script
}

proc curves::plot_loop_gain {configuration curvesFolder outputFolder} {
    set columns {frequency gain_db phase_deg load_current}
    set names {stability_0ma stability_1ma stability_5ma}
    set blocks ""
    set titles {}
    foreach name $names {
        lassign [read_run_file $curvesFolder $name loop_gain.txt $columns] \
            path table
        check_scale $path [dict get $table frequency] frequency 1
        check_constant $path [dict get $table load_current] "load current" \
            [lindex [run_entry $name] 3]
        append blocks [datablock $name $table $columns]
        set phaseMargin [read_figure $curvesFolder $name run.log pm_deg]
        set gainMargin [read_figure $curvesFolder $name post.log gain_margin_db]
        lappend titles [format "%g mA, PM %.1f deg, GM %.1f dB" \
            [expr {1e3 * [lindex [run_entry $name] 3]}] $phaseMargin $gainMargin]
    }
    set script [preamble @OUTPUT@ "Loop gain at 0, 1 and 5 mA load" \
        [caption $configuration $curvesFolder $names]]
    # Title and caption belong to the whole picture, not to one panel
    set script [string map {"set title " "set multiplot title "} $script]
    append script $blocks
    append script [join {
        "set lmargin at screen 0.11"
        "set rmargin at screen 0.97"
        "set logscale x"
        "set xrange [1:1e9]"
        "set style line 1 lw 2 lc rgb '#1f5fa8'"
        "set style line 2 lw 2 lc rgb '#d1731b'"
        "set style line 3 lw 2 lc rgb '#2e8b57'"
        "set tmargin at screen 0.90"
        "set bmargin at screen 0.575"
        "set format x ''"
        "set ylabel 'Gain (dB)'"
        "set yrange [-80:100]"
        "set ytics -80,40,100"
        "set key top right"
        "plot $stability_0ma using 1:2 with lines ls 1 title '@TITLE0@', $stability_1ma using 1:2 with lines ls 2 title '@TITLE1@', $stability_5ma using 1:2 with lines ls 3 title '@TITLE2@', 0 with lines dt 2 lc rgb '#808080' notitle"
        "unset label 101"
        "unset label 102"
        "set tmargin at screen 0.545"
        "set bmargin at screen 0.225"
        "set format x '%.0s%c'"
        "set xlabel 'Frequency (Hz)' offset 0,0.3"
        "set ylabel 'Phase (deg)'"
        "set yrange [-450:0]"
        "set ytics -450,90,0"
        "set key off"
        "plot $stability_0ma using 1:3 with lines ls 1, $stability_1ma using 1:3 with lines ls 2, $stability_5ma using 1:3 with lines ls 3, -180 with lines dt 2 lc rgb '#808080'"
        "unset multiplot"
        ""} "\n"]
    set script [string map [list @TITLE0@ [lindex $titles 0] \
        @TITLE1@ [lindex $titles 1] @TITLE2@ [lindex $titles 2]] $script]
    draw [file join $curvesFolder gnuplot] $outputFolder loop_gain.png $script
}

proc curves::plot_load_step {configuration curvesFolder outputFolder} {
    set columns {time v(vout) @iload[current]}
    lassign [read_run_file $curvesFolder loadstep load_step.txt $columns] \
        path table
    check_scale $path [dict get $table time] time
    set script [preamble @OUTPUT@ \
        "Load step 0.5 mA to 5 mA and back, 1 us edges" \
        [caption $configuration $curvesFolder loadstep]]
    set script [string map {"set title " "set multiplot title "} $script]
    append script [datablock step $table $columns]
    append script [join {
        "set lmargin at screen 0.11"
        "set rmargin at screen 0.97"
        "set key off"
        "set xrange [0:65]"
        "set tmargin at screen 0.90"
        "set bmargin at screen 0.45"
        "set format x ''"
        "set ylabel 'vout (V)'"
        "set format y '%.3f'"
        "plot $step using ($1 * 1e6):2 with lines lw 2 lc rgb '#1f5fa8'"
        "unset label 101"
        "unset label 102"
        "set tmargin at screen 0.42"
        "set bmargin at screen 0.225"
        "set format x '%g'"
        "set format y '%g'"
        "set yrange [0:6]"
        "set ytics 0,2.5,5"
        "set xlabel 'Time (us)' offset 0,0.3"
        "set ylabel 'Load (mA)'"
        "plot $step using ($1 * 1e6):($3 * 1e3) with lines lw 2 lc rgb '#d1731b'"
        "unset multiplot"
        ""} "\n"]
    draw [file join $curvesFolder gnuplot] $outputFolder load_step.png $script
}

proc curves::plot_startup {configuration curvesFolder outputFolder} {
    set columns {time v(vin) v(vout)}
    lassign [read_run_file $curvesFolder startup startup.txt $columns] \
        path table
    check_scale $path [dict get $table time] time
    set script [preamble @OUTPUT@ \
        "Start-up on a 10 us input ramp, 0 to 5 mA load at 2 ms" \
        [caption $configuration $curvesFolder startup]]
    append script [datablock startup $table $columns]
    append script [join {
        "set bmargin 5.5"
        "set xlabel 'Time (ms)'"
        "set ylabel 'Voltage (V)'"
        "set yrange [0:2.1]"
        "set key bottom right"
        "plot $startup using ($1 * 1e3):2 with lines lw 2 lc rgb '#d1731b' title 'vin', $startup using ($1 * 1e3):3 with lines lw 2 lc rgb '#1f5fa8' title 'vout'"
        ""} "\n"]
    draw [file join $curvesFolder gnuplot] $outputFolder startup.png $script
}

# Command

proc curves::main {arguments} {
    if {[llength $arguments] != 3} {
        puts stderr "usage: tclsh plot_curves.tcl CONFIGURATION CURVES_FOLDER OUTPUT_FOLDER"
        return 2
    }
    lassign $arguments configuration curvesFolder outputFolder
    try {
        if {![file isdirectory $curvesFolder]} {
            Fail "curves folder '$curvesFolder' does not exist; run\
                'make curves' first"
        }
        file mkdir $outputFolder
        foreach plot {psrr noise loop_gain load_step startup} {
            say "drawing $plot"
            plot_$plot $configuration $curvesFolder $outputFolder
        }
    } on error {message} {
        puts stderr "plot_curves: error: $message"
        return 1
    }
    say "wrote 5 pictures to $outputFolder"
    return 0
}

if {[info exists ::argv0]
        && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [curves::main $::argv]
}
