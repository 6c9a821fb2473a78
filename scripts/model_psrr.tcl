# Model PSRR command bench
#
# Runs by signoff once a corner (bench model_psrr), from the project's root,
# with SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR, SIGNOFF_VDD, SIGNOFF_TEMP
# and SIGNOFF_VREF set. It simulates the four blocks alone through the
# corner's header and netlist, writes the model's parameters to
# SIGNOFF_DIR/model_parameters.spice, runs the model and the transistor psrr
# deck for PSRR at 10 kHz and 5 mA, and prints error_db, the model's figure
# less the transistors'. Any failed simulation exits non-zero.
#
# usage: tclsh scripts/model_psrr.tcl

package require Tcl 8.6

set root [pwd]
set scriptFolder [file dirname [file normalize [info script]]]
source [file join $scriptFolder model_parameters.tcl]
source [file join $scriptFolder noise_integrate.tcl]

proc fail {message} {
    puts "model_psrr: error, $message"
    exit 1
}

# Settings from signoff
foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD SIGNOFF_TEMP SIGNOFF_VREF} {
    if {![info exists env($name)] || $env($name) eq ""} {
        fail "$name is not set; the bench runs under signoff"
    }
}
set runFolder $env(SIGNOFF_DIR)
set corner [dict create supply $env(SIGNOFF_VDD) reference $env(SIGNOFF_VREF) \
    temperature $env(SIGNOFF_TEMP)]
set modelLibrary [file join $root build model bohea_rail.osdi]
if {![file isfile $modelLibrary]} {
    fail "$modelLibrary is missing; make model builds it"
}

# ngspice settings of the run folder
# The same as signoff's own runs, and the compiled model.
set channel [open [file join $runFolder .spiceinit] w]
puts $channel "set ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa"
puts $channel "osdi $modelLibrary"
close $channel

# One deck run
# The deck's title comes first, then the corner's header, the cells, the
# given parameter lines and the rest of the deck.
proc run_deck {name deck parameterLines {withCells 1}} {
    global env runFolder root
    if {![file isfile $deck]} {
        fail "deck $deck is missing"
    }
    set channel [open $deck r]
    set lines [split [string trimright [read $channel] "\n"] "\n"]
    close $channel
    set text [list [lindex $lines 0] ".include $env(SIGNOFF_HEADER)"]
    if {$withCells} {
        lappend text ".include $env(SIGNOFF_NETLIST)"
    }
    lappend text {*}$parameterLines
    foreach line [lrange $lines 1 end] {
        # The top level, as the regulator's benches include it
        if {[regexp {^\.include\s+spice/bohea_rail\.spice\s*$} $line]} {
            set line ".include [file join $root spice bohea_rail.spice]"
        }
        lappend text $line
    }
    set runDeck [file join $runFolder $name.sp]
    set runLog [file join $runFolder $name.log]
    set channel [open $runDeck w]
    puts $channel [join $text "\n"]
    close $channel
    puts "model_psrr: running $name"
    set status [catch {
        exec sh -c {cd "$1" && exec ngspice -b "$2" > "$3" 2>&1} sh $runFolder $runDeck $runLog
    } message]
    if {$status} {
        fail "$name did not run to its end ($message), see $runLog"
    }
    return $runLog
}

proc figures {log names} {
    if {[catch {model::read_figures $log $names} result]} {
        fail $result
    }
    return $result
}

set benchFolder [file join $root benches model]

# Bias block, operating point
set log [run_deck bias_operating_point [file join $benchFolder bias_block.sp] \
    [list ".param bias_load=0"]]
set bias [figures $log {bias_voltage bias_supply_current}]
set biasVoltage [dict get $bias bias_voltage]

# Pass block at 5 mA, with the compensation also at 1 mA and no load
set log [run_deck pass_block [file join $benchFolder pass_block.sp] \
    [list ".param bias_voltage=$biasVoltage load_current=$model::fullLoad\
        middle_load_current=$model::middleLoad"]]
set pass [figures $log {bleed_current bleed_low_current gate_full gate_middle gate_zero
    pass_current_full pass_current_zero pass_transconductance pass_output_conductance
    gate_gate_real_high gate_gate_imag_high zero_ratio_real_high zero_ratio_imag_high
    gate_gate_real_high_middle gate_gate_imag_high_middle
    zero_ratio_real_high_middle zero_ratio_imag_high_middle
    gate_gate_real_high_zero gate_gate_imag_high_zero
    zero_ratio_real_high_zero zero_ratio_imag_high_zero
    supply_gate_imag_high supply_output_imag_high output_output_real_low
    output_output_imag_high bias_output_real_low bias_bias_imag_low}]
set gateVoltage [dict get $pass gate_full]

# Amplifier block with its gate where the pass block needs it
set log [run_deck amplifier_block [file join $benchFolder amplifier_block.sp] \
    [list ".param bias_voltage=$biasVoltage gate_voltage=$gateVoltage"]]
set amplifier [figures $log {feedback_offset supply_current transconductance
    output_conductance output_capacitance supply_gate_real supply_gate_imag
    supply_reference_imag bias_gate_real bias_gate_imag bias_bias_imag
    source_current sink_current gate_ceiling gate_floor}]
if {[catch {noise::read_psd [file join $runFolder amplifier_noise.txt]} spectrum]} {
    fail $spectrum
}

# Filter block
set log [run_deck filter_block [file join $benchFolder filter_block.sp] {}]
set filter [figures $log {filter_resistance filter_time_constant}]

# Bias block with its loads, for vbn against vin
set omega [expr {2 * acos(-1) * $model::lowFrequency}]
set biasLoad [expr {([dict get $amplifier bias_bias_imag] + [dict get $pass bias_bias_imag_low]) / $omega}]
set log [run_deck bias_block [file join $benchFolder bias_block.sp] \
    [list ".param bias_load=$biasLoad"]]
set bias [dict merge $bias [figures $log {bias_supply_real bias_supply_imag}]]

# Parameters
set blocks [dict create bias $bias pass $pass amplifier $amplifier filter $filter \
    noise $spectrum]
if {[catch {model::parameters $corner $blocks} parameters]} {
    fail $parameters
}
set channel [open [file join $runFolder model_parameters.spice] w]
puts $channel "* bohea_rail model parameters, written by scripts/model_psrr.tcl from\
    the block runs at corner [expr {[info exists env(SIGNOFF_CORNER)] ? $env(SIGNOFF_CORNER) : "?"}]"
puts $channel [model::model_card bohea_rail_model $parameters]
close $channel
puts "model_psrr: parameters"
foreach key [lsort [dict keys $parameters]] {
    puts [format "  %-30s %.6g" $key [dict get $parameters $key]]
}

# Model and transistors at 10 kHz
set log [run_deck model_psrr [file join $benchFolder model_psrr.sp] \
    [list ".include [file join $runFolder model_parameters.spice]"] 0]
set model [dict get [figures $log psrr_db] psrr_db]
set log [run_deck transistor_psrr [file join $root benches psrr.sp] {}]
set transistor [dict get [figures $log psrr_db] psrr_db]

puts [format "model_psrr_db = %.4f" $model]
puts [format "transistor_psrr_db = %.4f" $transistor]
puts [format "error_db = %.4f" [expr {$model - $transistor}]]
