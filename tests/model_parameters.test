# Model parameter fit tests

package require Tcl 8.6
package require tcltest 2.5
namespace import ::tcltest::*

set testFolder [file dirname [file normalize [info script]]]
source [file join $testFolder .. scripts model_parameters.tcl]

# Scratch files go to a folder of their own, removed at the end
set systemTemporary [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]
set scratchFolder [file join $systemTemporary model_parameters_test_[pid]]
file mkdir $scratchFolder
configure -tmpdir $scratchFolder

proc write_log {name text} {
    set path [file join $::scratchFolder $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc relative {value expected} {
    return [expr {abs($value - $expected) / abs($expected)}]
}

# Known answers, computed here and not by the code under test

# Drain current of the EKV form with F(u) = ln^2(1 + e^u)
proc reference_current {specific threshold slope modulation vsg vsd thermal} {
    set uf [expr {($vsg - $threshold) / (2 * $slope * $thermal)}]
    set ur [expr {($vsg - $threshold - $slope * $vsd) / (2 * $slope * $thermal)}]
    return [expr {$specific * (log(1 + exp($uf)) ** 2 - log(1 + exp($ur)) ** 2)
        * (1 + $modulation * $vsd)}]
}

# Id, gm and gds by central differences
proc reference_point {specific threshold slope modulation vsg vsd thermal} {
    set h 1e-6
    set current [reference_current $specific $threshold $slope $modulation $vsg $vsd $thermal]
    set gm [expr {([reference_current $specific $threshold $slope $modulation \
        [expr {$vsg + $h}] $vsd $thermal] - [reference_current $specific $threshold \
        $slope $modulation [expr {$vsg - $h}] $vsd $thermal]) / (2 * $h)}]
    set gds [expr {([reference_current $specific $threshold $slope $modulation \
        $vsg [expr {$vsd + $h}] $thermal] - [reference_current $specific $threshold \
        $slope $modulation $vsg [expr {$vsd - $h}] $thermal]) / (2 * $h)}]
    return [dict create current $current gm $gm gds $gds vsg $vsg vsd $vsd]
}

# Gate admittance and zero-node ratio of Cc, Rz || Cz to a held vout, with
# the pass device's gate capacitance cg beside it
proc reference_network {cc rz cz cg omega} {
    # Z1 = 1 / (j w Cc), Z2 = Rz / (1 + j w Rz Cz)
    set denominator [expr {1 + ($omega * $rz * $cz) ** 2}]
    set z2r [expr {$rz / $denominator}]
    set z2i [expr {-$omega * $rz * $rz * $cz / $denominator}]
    set z1i [expr {-1.0 / ($omega * $cc)}]
    # r = Z2 / (Z1 + Z2)
    set sr $z2r
    set si [expr {$z1i + $z2i}]
    set size [expr {$sr * $sr + $si * $si}]
    set rr [expr {($z2r * $sr + $z2i * $si) / $size}]
    set ri [expr {($z2i * $sr - $z2r * $si) / $size}]
    # y = j w Cg + 1 / (Z1 + Z2)
    set yr [expr {$sr / $size}]
    set yi [expr {-$si / $size + $omega * $cg}]
    return [list [list $yr $yi] [list $rr $ri]]
}

# Figures from a log

test read-figures-1 {names and values from print and meas lines} -body {
    set log [write_log figures.log "Doing analysis at TEMP = 27.000000\n\
gate_full           =  7.749287e-01\nbleed_current = 1.1991812035e-04\n\
gate_full = 7.7492870000e-01\n"]
    set figures [model::read_figures $log {gate_full bleed_current}]
    list [dict get $figures gate_full] [dict get $figures bleed_current]
} -result {0.7749287 0.00011991812035}

test read-figures-2 {a missing figure fails} -body {
    set log [write_log missing.log "gate_full = 0.77\n"]
    model::read_figures $log {gate_full gate_zero}
} -returnCodes error -match glob -result {*has no figure 'gate_zero'}

test read-figures-3 {a garbled figure fails} -body {
    set log [write_log garbled.log "gate_full = 0.77.5\n"]
    model::read_figures $log {gate_full}
} -returnCodes error -match glob -result {*is not a finite number: '0.77.5'}

test read-figures-4 {a figure printed as nan fails} -body {
    set log [write_log nan.log "gate_full = nan\n"]
    model::read_figures $log {gate_full}
} -returnCodes error -match glob -result {*is not a finite number: 'nan'}

test read-figures-5 {a missing log fails} -body {
    model::read_figures [file join $scratchFolder absent.log] {gate_full}
} -returnCodes error -match glob -result {*does not exist*}

# Compensation network

test compensation-1 {Cc, Rz, Cz and the gate capacitance come back} -body {
    set omega [expr {2 * acos(-1) * 1e6}]
    lassign [reference_network 11e-12 4300 3.2e-12 5e-12 $omega] admittance ratio
    set fit [model::fit_compensation $admittance $ratio $omega]
    set errors {}
    foreach {key expected} {compensation_capacitance 11e-12 zero_resistance 4300
            zero_capacitance 3.2e-12 gate_capacitance 5e-12} {
        lappend errors [expr {[relative [dict get $fit $key] $expected] < 1e-9}]
    }
    set errors
} -result {1 1 1 1}

test compensation-2 {a doubled Cc is read as doubled} -body {
    set omega [expr {2 * acos(-1) * 1e6}]
    lassign [reference_network 22e-12 4300 3.2e-12 5e-12 $omega] admittance ratio
    set fit [model::fit_compensation $admittance $ratio $omega]
    format %.4g [dict get $fit compensation_capacitance]
} -result {2.2e-11}

test compensation-3 {a ratio with its sign swapped fails} -body {
    set omega [expr {2 * acos(-1) * 1e6}]
    lassign [reference_network 11e-12 4300 3.2e-12 5e-12 $omega] admittance ratio
    lassign $ratio rr ri
    model::fit_compensation $admittance [list $rr [expr {-$ri}]] $omega
} -returnCodes error -match glob -result {*no positive imaginary part*}

# Zero resistance against load
# Known answers worked by hand from 1 / Rz = 1 / R_0 + G_ref (I / I_ref)^a.
# Law A: R_0 = 5 kOhm, G_ref = 5 mS at 5 mA, a = 1:
#   1 mA: 1 / (0.2 mS + 1 mS) = 833.333333 Ohm, 5 mA: 1 / (0.2 mS + 5 mS) = 192.307692 Ohm
# Law B: R_0 = 4 kOhm, G_ref = 4 mS at 5 mA, a = 0.5:
#   1 mA: 1 / (0.25 mS + 4 mS sqrt(0.2)) = 1 / 2.0388544 mS = 490.471516 Ohm
#   5 mA: 1 / 4.25 mS = 235.294118 Ohm

set lawPointsA {{0 5000} {1e-3 833.3333333333} {5e-3 192.3076923077}}
set lawPointsB {{0 4000} {1e-3 490.4715161752} {5e-3 235.2941176471}}

proc law_figures {law} {
    list [format %.6g [dict get $law zero_resistance]] \
        [format %.6g [dict get $law zero_load_conductance]] \
        [format %.6g [dict get $law zero_reference_current]] \
        [format %.6f [dict get $law zero_exponent]]
}

test zero-law-1 {R_0, G_ref and a come back for a linear law} -body {
    law_figures [model::fit_zero_law $lawPointsA]
} -result {5000 0.005 0.005 1.000000}

test zero-law-2 {a square-root law} -body {
    law_figures [model::fit_zero_law $lawPointsB]
} -result {4000 0.004 0.005 0.500000}

test zero-law-3 {the points in reverse and mixed order give the same law} -body {
    set forward [law_figures [model::fit_zero_law $lawPointsB]]
    list [expr {[law_figures [model::fit_zero_law [lreverse $lawPointsB]]] eq $forward}] \
        [expr {[law_figures [model::fit_zero_law [lrotate $lawPointsB]]] eq $forward}]
} -setup {
    proc lrotate {items} {
        return [concat [lrange $items 1 end] [lrange $items 0 0]]
    }
} -cleanup {
    rename lrotate {}
} -result {1 1}

test zero-law-4 {the law meets its three points and one between them} -body {
    set law [model::fit_zero_law $lawPointsB]
    set errors {}
    foreach point $lawPointsB {
        lassign $point current resistance
        lappend errors [expr {[relative [expr {1.0 / [model::zero_conductance $law $current]}] \
            $resistance] < 1e-9}]
    }
    # 2.5 mA: 1 / (0.25 mS + 4 mS sqrt(0.5)) = 1 / 3.0784 mS = 324.84 Ohm
    lappend errors [format %.2f [expr {1.0 / [model::zero_conductance $law 2.5e-3]}]]
} -result {1 1 1 324.84}

test zero-law-5 {the loaded resistances swapped between 1 and 5 mA fail} -body {
    model::fit_zero_law {{0 4000} {1e-3 235.2941176471} {5e-3 490.4715161752}}
} -returnCodes error -match glob -result {*conductance does not grow*}

test zero-law-6 {a loaded resistance above the no-load one fails} -body {
    model::fit_zero_law {{0 400} {1e-3 490.4715161752} {5e-3 235.2941176471}}
} -returnCodes error -match glob -result {*is not below the no-load one*}

test zero-law-7 {two points fail} -body {
    model::fit_zero_law {{0 4000} {5e-3 235.2941176471}}
} -returnCodes error -match glob -result {*needs three points*}

test zero-law-8 {no point at no load fails} -body {
    model::fit_zero_law {{1e-4 4000} {1e-3 490.4715161752} {5e-3 235.2941176471}}
} -returnCodes error -match glob -result {no zero resistance point is at no load}

test zero-law-9 {a garbled resistance fails} -body {
    model::fit_zero_law {{0 4000} {1e-3 490.47.15} {5e-3 235.2941176471}}
} -returnCodes error -match glob -result {*is not a finite number: '490.47.15'}

test zero-law-10 {a resistance printed as nan fails} -body {
    model::fit_zero_law {{0 4000} {1e-3 nan} {5e-3 235.2941176471}}
} -returnCodes error -match glob -result {*is not a finite number: 'nan'}

test zero-law-11 {two loaded points at one current fail} -body {
    model::fit_zero_law {{0 4000} {5e-3 490.4715161752} {5e-3 235.2941176471}}
} -returnCodes error -match glob -result {*both at 0.005 A}

# Pass device

test pass-1 {EKV parameters come back from Id, gm, gds and the no-load current} -body {
    set thermal 0.025852
    set full [reference_point 4.8e-3 0.98 2.0 0.33 1.025 0.6 $thermal]
    set light [dict create current [reference_current 4.8e-3 0.98 2.0 0.33 0.783 0.6 $thermal] \
        vsg 0.783 vsd 0.6]
    set fit [model::fit_pass $full $light $thermal]
    list [expr {[relative [dict get $fit pass_specific_current] 4.8e-3] < 1e-3}] \
        [expr {abs([dict get $fit pass_threshold] - 0.98) < 1e-3}] \
        [expr {abs([dict get $fit pass_slope] - 2.0) < 1e-3}] \
        [expr {abs([dict get $fit pass_modulation] - 0.33) < 1e-3}]
} -result {1 1 1 1}

test pass-2 {a device in strong inversion with a smaller slope factor} -body {
    set thermal 0.020
    set full [reference_point 1.5e-3 0.45 1.35 0.12 1.2 0.4 $thermal]
    set light [dict create current [reference_current 1.5e-3 0.45 1.35 0.12 0.6 0.4 $thermal] \
        vsg 0.6 vsd 0.4]
    set fit [model::fit_pass $full $light $thermal]
    list [format %.3f [dict get $fit pass_slope]] [format %.3f [dict get $fit pass_threshold]] \
        [format %.3f [dict get $fit pass_modulation]] \
        [format %.4g [dict get $fit pass_specific_current]]
} -result {1.350 0.450 0.120 0.0015}

test pass-3 {the fitted curve meets the full-load current} -body {
    set thermal 0.025852
    set full [reference_point 4.8e-3 0.98 2.0 0.33 1.025 0.6 $thermal]
    set light [dict create current [reference_current 4.8e-3 0.98 2.0 0.33 0.783 0.6 $thermal] \
        vsg 0.783 vsd 0.6]
    set fit [model::fit_pass $full $light $thermal]
    dict with fit {}
    set current [model::ekv_current $pass_specific_current $pass_threshold $pass_slope \
        $pass_modulation 1.025 0.6 $thermal]
    expr {[relative $current [dict get $full current]] < 1e-9}
} -result 1

test pass-4 {a missing gm fails} -body {
    model::fit_pass [dict create current 5e-3 gds 1e-3 vsg 1 vsd 0.6] \
        [dict create current 1e-4 vsg 0.8 vsd 0.6] 0.025
} -returnCodes error -match glob -result {*has no 'gm'}

test pass-5 {a negative current fails} -body {
    model::fit_pass [dict create current -5e-3 gm 6e-2 gds 1e-3 vsg 1 vsd 0.6] \
        [dict create current 1e-4 vsg 0.8 vsd 0.6] 0.025
} -returnCodes error -match glob -result {*not positive*}

# Amplifier noise

proc noise_spectrum {white flicker exponent} {
    set freqs {}
    set densities {}
    for {set i 0} {$i <= 50} {incr i} {
        set f [expr {10 * 10 ** ($i / 10.0)}]
        lappend freqs $f
        lappend densities [expr {sqrt($white + $flicker / $f ** $exponent)}]
    }
    return [list $freqs $densities]
}

test noise-1 {white level, flicker coefficient and exponent come back} -body {
    lassign [noise_spectrum 5e-16 5.6e-13 0.85] freqs densities
    set fit [model::fit_noise $freqs $densities 10 1e5]
    list [expr {[relative [dict get $fit white_density] 5e-16] < 1e-3}] \
        [expr {[relative [dict get $fit flicker_coefficient] 5.6e-13] < 1e-3}] \
        [format %.3f [dict get $fit flicker_exponent]]
} -result {1 1 0.850}

test noise-2 {a plain 1/f spectrum four times louder} -body {
    lassign [noise_spectrum 2e-15 2.24e-12 1.0] freqs densities
    set fit [model::fit_noise $freqs $densities 10 1e5]
    list [format %.3g [dict get $fit white_density]] \
        [format %.3g [dict get $fit flicker_coefficient]] \
        [format %.3f [dict get $fit flicker_exponent]]
} -result {2e-15 2.24e-12 1.000}

test noise-3 {too few points in the band fail} -body {
    model::fit_noise {10 100 1000} {1e-7 5e-8 3e-8} 10 1e5
} -returnCodes error -match glob -result {*at least 4 are needed}

test noise-4 {a negative density fails} -body {
    lassign [noise_spectrum 5e-16 5.6e-13 0.85] freqs densities
    model::fit_noise $freqs [lreplace $densities 3 3 -1e-8] 10 1e5
} -returnCodes error -match glob -result {*not positive*}

# All parameters of a corner

proc block_figures {} {
    set omega [expr {2 * acos(-1) * 1e6}]
    # Compensation at 5 mA, 1 mA and no load, Rz on law A
    lassign [reference_network 11e-12 192.3076923077 0.25e-12 5e-12 $omega] admittance ratio
    lassign [reference_network 11e-12 833.3333333333 0.28e-12 4.5e-12 $omega] \
        admittanceMiddle ratioMiddle
    lassign [reference_network 11e-12 5000 0.08e-12 3.6e-12 $omega] admittanceZero ratioZero
    set thermal [expr {1.380649e-23 * 300.15 / 1.602176634e-19}]
    set full [reference_point 4.8e-3 0.98 2.0 0.33 1.0 0.6 $thermal]
    set pass [dict create bleed_current 1.2e-4 bleed_low_current 9.8e-5 \
        gate_full 0.8 gate_zero 1.02 pass_current_full [dict get $full current] \
        pass_current_zero [reference_current 4.8e-3 0.98 2.0 0.33 0.78 0.6 $thermal] \
        pass_transconductance [dict get $full gm] pass_output_conductance [dict get $full gds] \
        gate_gate_real_high [lindex $admittance 0] gate_gate_imag_high [lindex $admittance 1] \
        zero_ratio_real_high [lindex $ratio 0] zero_ratio_imag_high [lindex $ratio 1] \
        gate_gate_real_high_middle [lindex $admittanceMiddle 0] \
        gate_gate_imag_high_middle [lindex $admittanceMiddle 1] \
        zero_ratio_real_high_middle [lindex $ratioMiddle 0] \
        zero_ratio_imag_high_middle [lindex $ratioMiddle 1] \
        gate_gate_real_high_zero [lindex $admittanceZero 0] \
        gate_gate_imag_high_zero [lindex $admittanceZero 1] \
        zero_ratio_real_high_zero [lindex $ratioZero 0] \
        zero_ratio_imag_high_zero [lindex $ratioZero 1] \
        supply_gate_imag_high [expr {$omega * 4.8e-12}] \
        supply_output_imag_high [expr {$omega * -0.15e-12}] \
        output_output_real_low 1.44e-3 \
        output_output_imag_high [expr {$omega * 100e-12 + $omega * 0.2e-12 - $omega * 0.15e-12
            + [lindex [model::compensation_admittance 11e-12 192.3076923077 0.25e-12 $omega] 1]}] \
        bias_output_real_low -2.66e-3 bias_bias_imag_low 2.7e-7]
    set amplifier [dict create feedback_offset 8.1e-4 supply_current 2.07e-5 \
        transconductance 1.28e-4 output_conductance 1.29e-7 output_capacitance 5.9e-14 \
        supply_gate_real 8.9e-8 supply_gate_imag 4.0e-9 supply_reference_imag 6.5e-9 \
        bias_gate_real 8.9e-7 bias_gate_imag 2.1e-7 bias_bias_imag 6.8e-8 \
        source_current 9.4e-6 sink_current 7.5e-6 gate_ceiling 1.72 gate_floor 0.0]
    set bias [dict create bias_voltage 0.55 bias_supply_current 5.0e-6 \
        bias_supply_real 5.0e-3 bias_supply_imag 4.2e-4]
    set filter [dict create filter_resistance 2.2e6 filter_time_constant 1.32e-4]
    return [dict create bias $bias pass $pass amplifier $amplifier filter $filter \
        noise [noise_spectrum 5e-16 5.6e-13 0.85]]
}

set cornerTypical [dict create supply 1.8 reference 1.2 temperature 27]

test parameters-1 {capacitances, filter and currents of a corner} -body {
    set p [model::parameters $cornerTypical [block_figures]]
    list [format %.4g [dict get $p load_capacitance]] \
        [format %.4g [dict get $p pass_gate_source_capacitance]] \
        [format %.4g [dict get $p pass_gate_drain_capacitance]] \
        [format %.4g [dict get $p pass_drain_capacitance]] \
        [format %.4g [dict get $p filter_capacitance]] \
        [format %.4g [dict get $p quiescent_current]] \
        [format %.4g [dict get $p output_resistance]]
} -result {1e-10 4.8e-12 2e-13 -1.5e-13 6e-11 2.57e-05 7.752e+06}

test parameters-2 {the gate's supply current adds the path through vbn} -body {
    set p [model::parameters $cornerTypical [block_figures]]
    set omega [expr {2 * acos(-1) * 1e4}]
    # (8.9e-7 + j 2.1e-7) (5.0e-3 + j 4.2e-4) = 4.362e-9 + j 1.4238e-9
    list [format %.5g [dict get $p supply_conductance]] \
        [format %.5g [expr {[dict get $p supply_capacitance] * $omega}]]
} -result {9.3362e-08 5.4238e-09}

test parameters-3 {offset, bleed and its supply conductance keep their signs} -body {
    set p [model::parameters $cornerTypical [block_figures]]
    # knee: 0.1 V / atanh(98 / 120) = 0.1 / 1.1467
    list [format %.3g [dict get $p input_offset]] [format %.3g [dict get $p bleed_current]] \
        [format %.4g [dict get $p bleed_supply_conductance]] \
        [format %.4g [dict get $p bleed_knee]]
} -result {0.00081 0.00012 1.33e-05 0.0872}

test parameters-7 {the zero's law from the three compensation runs} -body {
    set p [model::parameters $cornerTypical [block_figures]]
    list [format %.6g [dict get $p zero_resistance]] \
        [format %.6g [dict get $p zero_load_conductance]] \
        [format %.6g [dict get $p zero_reference_current]] \
        [format %.6f [dict get $p zero_exponent]] \
        [format %.4g [dict get $p compensation_capacitance]] \
        [format %.4g [dict get $p zero_capacitance]]
} -result {5000 0.005 0.005 1.000000 1.1e-11 8e-14}

test parameters-8 {a missing figure of the middle load's run fails} -body {
    set blocks [block_figures]
    dict unset blocks pass zero_ratio_imag_high_middle
    model::parameters $cornerTypical $blocks
} -returnCodes error -match glob -result {the pass block has no figure 'zero_ratio_imag_high_middle'}

test parameters-9 {the middle and no-load runs swapped fail} -body {
    set blocks [block_figures]
    foreach name {gate_gate_real_high gate_gate_imag_high zero_ratio_real_high
            zero_ratio_imag_high} {
        set middle [dict get $blocks pass ${name}_middle]
        dict set blocks pass ${name}_middle [dict get $blocks pass ${name}_zero]
        dict set blocks pass ${name}_zero $middle
    }
    model::parameters $cornerTypical $blocks
} -returnCodes error -match glob -result {*is not below the no-load one*}

test parameters-4 {a missing block fails} -body {
    model::parameters $cornerTypical [dict remove [block_figures] filter]
} -returnCodes error -match glob -result {no figures from the filter block}

test parameters-5 {a bleed that does not saturate fails} -body {
    set blocks [block_figures]
    dict set blocks pass bleed_low_current 1.3e-4
    model::parameters $cornerTypical $blocks
} -returnCodes error -match glob -result {*do not saturate*}

test parameters-6 {a sink current with its sign swapped fails} -body {
    set blocks [block_figures]
    dict set blocks amplifier sink_current -7.5e-6
    model::parameters $cornerTypical $blocks
} -returnCodes error -match glob -result {*sink_current is not positive*}

# The .model card

test card-1 {one parameter a line, sorted} -body {
    model::model_card bohea_rail_model [dict create zero_resistance 4300 bleed_current 1.2e-4]
} -result ".model bohea_rail_model bohea_rail\n+ bleed_current=0.00012\n+ zero_resistance=4300"

file delete -force $scratchFolder
cleanupTests
