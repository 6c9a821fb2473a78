# Model parameters from block runs
#
# Turns the figures that the block decks in benches/model print into the
# parameters of model/bohea_rail.va. Sourced by scripts/model_psrr.tcl and by
# tests/model_parameters.test; it runs no simulator itself.

package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] reading.tcl]

namespace eval model {
    namespace export read_figures fit_compensation fit_zero_law zero_conductance \
        fit_pass fit_noise parameters model_card

    # Physical constants
    variable boltzmann 1.380649e-23
    variable charge 1.602176634e-19

    # Frequencies of the block decks' AC runs
    variable lowFrequency 1e4
    variable highFrequency 1e6

    # Load currents of the pass block's compensation runs, full and middle;
    # the third run is at no load
    variable fullLoad 5e-3
    variable middleLoad 1e-3

    # Output level of the bleed's knee run
    variable kneeVoltage 0.1

    # Slope factors searched for the pass device
    variable slopeRange {1.0 3.0}

    # Flicker exponents searched for the amplifier's noise
    variable exponentRange {0.5 1.5}
}

proc model::Fail {code message} {
    return -code error -level 2 -errorcode [list MODEL $code] $message
}

# Figures from an ngspice log
# Reads every "name = number" line and returns the wanted names as a dict.
# A wanted name that is missing, or printed with something that is not a
# number, fails; a name printed twice keeps its last value.

proc model::read_figures {path names} {
    set text [::reading::text $path "log"]
    set found [dict create]
    foreach line [split $text "\n"] {
        if {[regexp {^\s*([a-z][a-z0-9_]*)\s*=\s*(\S+)\s*$} $line -> name value]} {
            if {$name in $names} {
                dict set found $name $value
            }
        }
    }
    set figures [dict create]
    foreach name $names {
        if {![dict exists $found $name]} {
            Fail MISSING "log '$path' has no figure '$name'"
        }
        dict set figures $name \
            [::reading::number [dict get $found $name] "figure '$name' in '$path'"]
    }
    return $figures
}

# Complex arithmetic on {real imaginary} pairs

proc model::complex_multiply {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]]
}

proc model::complex_divide {a b} {
    lassign $a ar ai
    lassign $b br bi
    set size [expr {$br * $br + $bi * $bi}]
    if {$size == 0} {
        Fail ZERO "division by a complex zero"
    }
    return [list [expr {($ar * $br + $ai * $bi) / $size}] \
        [expr {($ai * $br - $ar * $bi) / $size}]]
}

# Compensation network
# The gate is driven with vout held. r is the zero node over the gate and y
# the gate's admittance; Cc, then Rz with Cz across it, run from gate to vout,
# beside the pass device's own gate capacitance Cg, which is pure:
#   Re(y) = w Cc Im(r)
#   (1 - r) / r = Cz / Cc - j / (w Cc Rz)
#   Im(y) = w Cg + w Cc Re(1 - r)

proc model::fit_compensation {admittance ratio omega} {
    lassign $admittance yr yi
    lassign $ratio rr ri
    if {!($omega > 0)} {
        Fail INPUT "angular frequency $omega is not positive"
    }
    if {!($ri > 0)} {
        Fail FIT "the zero node's ratio has no positive imaginary part ($ri),\
            so the network is not Cc in series with Rz"
    }
    set cc [expr {$yr / ($omega * $ri)}]
    if {!($cc > 0)} {
        Fail FIT "the gate's admittance gives a compensation capacitance of $cc F"
    }
    lassign [complex_divide [list [expr {1 - $rr}] [expr {-$ri}]] $ratio] qr qi
    set cz [expr {$cc * $qr}]
    if {!($qi < 0)} {
        Fail FIT "the zero node's ratio gives no zero resistance"
    }
    set rz [expr {-1.0 / ($omega * $cc * $qi)}]
    set cg [expr {($yi - $omega * $cc * (1 - $rr)) / $omega}]
    return [dict create compensation_capacitance $cc zero_resistance $rz \
        zero_capacitance $cz gate_capacitance $cg]
}

# Zero resistance against load
# Mt, in triode across Rz, conducts more as the load grows, so the zero's
# conductance is written as
#   1 / Rz = 1 / R_0 + G_ref (I / I_ref)^a
# with I the load current. points holds three {current resistance} pairs in
# any order: one at no load, which gives R_0, and two loaded ones. The larger
# load is I_ref, and a comes from the ratio of the two loaded conductances
# over R_0's:
#   a = ln(G_high / G_low) / ln(I_high / I_low)

proc model::fit_zero_law {points} {
    if {[llength $points] != 3} {
        Fail INPUT "the zero resistance needs three points, at no load and two\
            loads, not [llength $points]"
    }
    set loaded {}
    set noLoad ""
    foreach point $points {
        if {[llength $point] != 2} {
            Fail INPUT "a zero resistance point is not a current and a resistance: '$point'"
        }
        lassign $point current resistance
        if {[catch {
            set current [::reading::number $current "the load current of point '$point'"]
            set resistance [::reading::number $resistance "the zero resistance of point '$point'"]
        } message]} {
            Fail INPUT $message
        }
        if {!($resistance > 0)} {
            Fail INPUT "the zero resistance at $current A is not positive: $resistance"
        }
        if {$current < 0} {
            Fail INPUT "the load current $current A is negative"
        }
        if {$current == 0} {
            if {$noLoad ne ""} {
                Fail INPUT "two zero resistance points are at no load"
            }
            set noLoad $resistance
        } else {
            lappend loaded [list $current $resistance]
        }
    }
    if {$noLoad eq ""} {
        Fail INPUT "no zero resistance point is at no load"
    }
    lassign [lsort -real -index 0 $loaded] low high
    lassign $low lowCurrent lowResistance
    lassign $high highCurrent highResistance
    if {$lowCurrent == $highCurrent} {
        Fail INPUT "the two loaded points are both at $lowCurrent A"
    }
    set base [expr {1.0 / $noLoad}]
    set lowConductance [expr {1.0 / $lowResistance - $base}]
    set highConductance [expr {1.0 / $highResistance - $base}]
    foreach {current conductance resistance} [list $lowCurrent $lowConductance $lowResistance \
            $highCurrent $highConductance $highResistance] {
        if {!($conductance > 0)} {
            Fail FIT "the zero resistance at $current A, $resistance Ohm, is not below\
                the no-load one, $noLoad Ohm"
        }
    }
    if {!($highConductance > $lowConductance)} {
        Fail FIT "the zero's conductance does not grow from $lowCurrent A to\
            $highCurrent A ($lowResistance Ohm, then $highResistance Ohm)"
    }
    set exponent [expr {log($highConductance / $lowConductance)
        / log(double($highCurrent) / $lowCurrent)}]
    return [dict create zero_resistance $noLoad zero_load_conductance $highConductance \
        zero_reference_current [expr {double($highCurrent)}] zero_exponent $exponent]
}

# Zero's conductance of a law at a load current of zero or more
proc model::zero_conductance {law current} {
    dict with law {}
    if {$current < 0} {
        Fail INPUT "the load current $current A is negative"
    }
    return [expr {1.0 / $zero_resistance
        + $zero_load_conductance * (double($current) / $zero_reference_current) ** $zero_exponent}]
}

# Admittance of Cc in series with Rz parallel Cz

proc model::compensation_admittance {cc rz cz omega} {
    set z1 [list 0 [expr {-1.0 / ($omega * $cc)}]]
    set z2 [complex_divide [list $rz 0] [list 1 [expr {$omega * $rz * $cz}]]]
    return [complex_divide {1 0} [list [expr {[lindex $z1 0] + [lindex $z2 0]}] \
        [expr {[lindex $z1 1] + [lindex $z2 1]}]]]
}

# Pass device
# The EKV drain current of model/bohea_rail.va, with F(u) = ln^2(1 + e^u):
#   Id = Is (F(uf) - F(ur)) (1 + lambda Vsd)
#   uf = (Vsg - Vt) / (2 n Ut), ur = (Vsg - Vt - n Vsd) / (2 n Ut)

proc model::softplus {u} {
    if {$u > 40} {
        return $u
    }
    if {$u < -30} {
        return [expr {exp($u)}]
    }
    return [expr {log(1 + exp($u))}]
}

proc model::logistic {u} {
    if {$u < -700} {
        return 0.0
    }
    return [expr {1.0 / (1.0 + exp(-$u))}]
}

proc model::ekv_current {specific threshold slope modulation vsg vsd thermal} {
    set uf [expr {($vsg - $threshold) / (2 * $slope * $thermal)}]
    set ur [expr {($vsg - $threshold - $slope * $vsd) / (2 * $slope * $thermal)}]
    set forward [expr {[softplus $uf] ** 2}]
    set reverse [expr {[softplus $ur] ** 2}]
    return [expr {$specific * ($forward - $reverse) * (1 + $modulation * abs($vsd))}]
}

# gm / Id at a threshold, free of Is and lambda
proc model::ekv_gm_ratio {threshold slope vsg vsd thermal} {
    set uf [expr {($vsg - $threshold) / (2 * $slope * $thermal)}]
    set ur [expr {($vsg - $threshold - $slope * $vsd) / (2 * $slope * $thermal)}]
    set lf [softplus $uf]
    set lr [softplus $ur]
    set difference [expr {$lf * $lf - $lr * $lr}]
    if {!($difference > 0)} {
        return 0.0
    }
    return [expr {($lf * [logistic $uf] - $lr * [logistic $ur])
        / ($slope * $thermal * $difference)}]
}

# Threshold that gives the measured gm / Id, by bisection
# gm / Id falls as Vsg - Vt grows, from 1 / (n Ut) in weak inversion.
proc model::ekv_threshold {ratio slope vsg vsd thermal} {
    set low [expr {$vsg - 5.0}]
    set high [expr {$vsg + 2.0}]
    if {[ekv_gm_ratio $low $slope $vsg $vsd $thermal] > $ratio
            || [ekv_gm_ratio $high $slope $vsg $vsd $thermal] < $ratio} {
        return ""
    }
    for {set step 0} {$step < 200} {incr step} {
        set middle [expr {0.5 * ($low + $high)}]
        if {[ekv_gm_ratio $middle $slope $vsg $vsd $thermal] < $ratio} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {0.5 * ($low + $high)}]
}

# Parameters for one slope factor, matched to Id, gm and gds at the load
proc model::ekv_match {slope full thermal} {
    dict with full {}
    set threshold [ekv_threshold [expr {$gm / $current}] $slope $vsg $vsd $thermal]
    if {$threshold eq ""} {
        return ""
    }
    set uf [expr {($vsg - $threshold) / (2 * $slope * $thermal)}]
    set ur [expr {($vsg - $threshold - $slope * $vsd) / (2 * $slope * $thermal)}]
    set lf [softplus $uf]
    set lr [softplus $ur]
    set difference [expr {$lf * $lf - $lr * $lr}]
    # Reverse part of gds / Id, then lambda from the rest
    set reversePart [expr {$lr * [logistic $ur] / ($thermal * $difference)}]
    set rest [expr {$gds / $current - $reversePart}]
    if {$rest < 0} {
        set rest 0.0
    }
    if {$rest * $vsd >= 1} {
        return ""
    }
    set modulation [expr {$rest / (1 - $rest * $vsd)}]
    set specific [expr {$current / ($difference * (1 + $modulation * $vsd))}]
    return [dict create pass_specific_current $specific pass_threshold $threshold \
        pass_slope $slope pass_modulation $modulation]
}

# Pass fit
# full: Id, gm and gds at the load (keys current gm gds vsg vsd); light: Id
# at the no-load gate (keys current vsg vsd). The slope factor is the one
# whose curve through the full-load point also meets the no-load current.
proc model::fit_pass {full light thermal} {
    variable slopeRange
    foreach key {current gm gds vsg vsd} {
        if {![dict exists $full $key]} {
            Fail INPUT "the full-load point has no '$key'"
        }
    }
    foreach key {current vsg vsd} {
        if {![dict exists $light $key]} {
            Fail INPUT "the no-load point has no '$key'"
        }
    }
    if {!([dict get $full current] > 0) || !([dict get $light current] > 0)} {
        Fail INPUT "a pass current is not positive"
    }
    if {!([dict get $full gm] > 0) || !($thermal > 0)} {
        Fail INPUT "gm or the thermal voltage is not positive"
    }
    set target [expr {log([dict get $light current])}]

    # Error in ln(Id) at the no-load gate
    set errorOf [list apply {{slope full light thermal target} {
        set fit [::model::ekv_match $slope $full $thermal]
        if {$fit eq ""} {
            return ""
        }
        dict with fit {}
        set predicted [::model::ekv_current $pass_specific_current $pass_threshold \
            $pass_slope $pass_modulation [dict get $light vsg] [dict get $light vsd] $thermal]
        if {!($predicted > 0)} {
            return ""
        }
        return [expr {log($predicted) - $target}]
    }}]

    # Scan, then bisect the first change of sign
    lassign $slopeRange first last
    set steps 400
    set previous ""
    set bracket ""
    set best ""
    for {set i 0} {$i <= $steps} {incr i} {
        set slope [expr {$first + ($last - $first) * $i / double($steps)}]
        set value [{*}$errorOf $slope $full $light $thermal $target]
        if {$value eq ""} {
            set previous ""
            continue
        }
        if {$best eq "" || abs($value) < abs([lindex $best 1])} {
            set best [list $slope $value]
        }
        if {$previous ne "" && ($value == 0 || $value * [lindex $previous 1] < 0)} {
            set bracket [list [lindex $previous 0] $slope [lindex $previous 1]]
            break
        }
        set previous [list $slope $value]
    }
    if {$bracket eq ""} {
        if {$best eq ""} {
            Fail FIT "no slope factor in $slopeRange matches the pass device's gm / Id"
        }
        Fail FIT "no slope factor in $slopeRange meets the no-load current; the\
            closest, [format %.3f [lindex $best 0]], misses it by\
            [format %.1f [expr {100 * (exp([lindex $best 1]) - 1)}]] %"
    }
    lassign $bracket low high lowValue
    for {set step 0} {$step < 60} {incr step} {
        set middle [expr {0.5 * ($low + $high)}]
        set value [{*}$errorOf $middle $full $light $thermal $target]
        if {$value eq ""} {
            Fail FIT "the pass fit broke off at slope factor $middle"
        }
        if {$value * $lowValue > 0} {
            set low $middle
            set lowValue $value
        } else {
            set high $middle
        }
    }
    return [ekv_match [expr {0.5 * ($low + $high)}] $full $thermal]
}

# Amplifier noise
# Fits S(f) = white + flicker / f^exponent to the input-referred power between
# fmin and fmax: for each exponent the two coefficients come from weighted
# least squares on relative error, and the exponent with the least residual
# is kept.

proc model::fit_noise {freqs densities fmin fmax} {
    variable exponentRange
    if {[llength $freqs] != [llength $densities]} {
        Fail INPUT "the spectrum has [llength $freqs] frequencies and\
            [llength $densities] densities"
    }
    set points {}
    foreach f $freqs density $densities {
        if {!($f > 0) || !($density > 0)} {
            Fail INPUT "the spectrum has a point that is not positive: $f Hz, $density"
        }
        if {$f >= $fmin && $f <= $fmax} {
            lappend points $f [expr {$density * $density}]
        }
    }
    if {[llength $points] < 8} {
        Fail INPUT "the spectrum has [expr {[llength $points] / 2}] points from\
            $fmin to $fmax Hz, at least 4 are needed"
    }
    lassign $exponentRange first last
    set best ""
    for {set i 0} {$i <= 200} {incr i} {
        set exponent [expr {$first + ($last - $first) * $i / 200.0}]
        # Normal equations of sum ((a + b x - s) / s)^2, x = f^-exponent
        set saa 0.0; set sab 0.0; set sbb 0.0; set sa 0.0; set sb 0.0
        foreach {f power} $points {
            set x [expr {$f ** (-$exponent)}]
            set w [expr {1.0 / ($power * $power)}]
            set saa [expr {$saa + $w}]
            set sab [expr {$sab + $w * $x}]
            set sbb [expr {$sbb + $w * $x * $x}]
            set sa [expr {$sa + $w * $power}]
            set sb [expr {$sb + $w * $x * $power}]
        }
        set determinant [expr {$saa * $sbb - $sab * $sab}]
        if {$determinant == 0} {
            continue
        }
        set white [expr {($sa * $sbb - $sb * $sab) / $determinant}]
        set flicker [expr {($saa * $sb - $sab * $sa) / $determinant}]
        if {$white < 0 || $flicker < 0} {
            continue
        }
        set residual 0.0
        foreach {f power} $points {
            set model [expr {$white + $flicker * $f ** (-$exponent)}]
            set residual [expr {$residual + (($model - $power) / $power) ** 2}]
        }
        if {$best eq "" || $residual < [dict get $best residual]} {
            set best [dict create white_density $white flicker_coefficient $flicker \
                flicker_exponent $exponent residual $residual]
        }
    }
    if {$best eq ""} {
        Fail FIT "no white and flicker pair with positive terms fits the spectrum"
    }
    set count [expr {[llength $points] / 2}]
    dict set best rms_error [expr {sqrt([dict get $best residual] / $count)}]
    dict unset best residual
    return $best
}

# All parameters of one corner
# blocks is a dict of the four blocks' figure dicts (bias, pass, amplifier,
# filter) and the amplifier's noise spectrum (noise: {freqs densities});
# corner holds supply, reference and temperature (C).

proc model::parameters {corner blocks} {
    variable boltzmann
    variable charge
    variable lowFrequency
    variable highFrequency
    variable kneeVoltage
    variable fullLoad
    variable middleLoad

    foreach key {supply reference temperature} {
        if {![dict exists $corner $key]} {
            Fail INPUT "the corner has no '$key'"
        }
    }
    foreach block {bias pass amplifier filter noise} {
        if {![dict exists $blocks $block]} {
            Fail INPUT "no figures from the $block block"
        }
    }
    set supply [dict get $corner supply]
    set reference [dict get $corner reference]
    set thermal [expr {$boltzmann * ([dict get $corner temperature] + 273.15) / $charge}]
    set low [expr {2 * acos(-1) * $lowFrequency}]
    set high [expr {2 * acos(-1) * $highFrequency}]
    set bias [dict get $blocks bias]
    set pass [dict get $blocks pass]
    set amplifier [dict get $blocks amplifier]
    set filter [dict get $blocks filter]

    set p [dict create supply_rest $supply gate_rest [dict get $pass gate_full]]

    # Reference filter
    set resistance [dict get $filter filter_resistance]
    if {!($resistance > 0)} {
        Fail FIT "the filter's resistance is not positive: $resistance"
    }
    dict set p filter_resistance $resistance
    dict set p filter_capacitance [expr {[dict get $filter filter_time_constant] / $resistance}]
    dict set p reference_supply_capacitance \
        [expr {[dict get $amplifier supply_reference_imag] / $low}]

    # Amplifier
    dict set p transconductance [dict get $amplifier transconductance]
    dict set p input_offset [dict get $amplifier feedback_offset]
    foreach key {source_current sink_current} {
        if {!([dict get $amplifier $key] > 0)} {
            Fail FIT "the amplifier's $key is not positive: [dict get $amplifier $key]"
        }
        dict set p $key [dict get $amplifier $key]
    }
    if {!([dict get $amplifier output_conductance] > 0)} {
        Fail FIT "the amplifier's output conductance is not positive"
    }
    dict set p output_resistance [expr {1.0 / [dict get $amplifier output_conductance]}]
    dict set p output_capacitance [dict get $amplifier output_capacitance]
    dict set p gate_floor [dict get $amplifier gate_floor]
    dict set p gate_ceiling [dict get $amplifier gate_ceiling]

    # Gate's supply current, vbn moving with vin as the bias block does
    set bias_transfer [list [dict get $bias bias_supply_real] [dict get $bias bias_supply_imag]]
    set through_bias [complex_multiply \
        [list [dict get $amplifier bias_gate_real] [dict get $amplifier bias_gate_imag]] \
        $bias_transfer]
    dict set p supply_conductance \
        [expr {[dict get $amplifier supply_gate_real] + [lindex $through_bias 0]}]
    dict set p supply_capacitance \
        [expr {([dict get $amplifier supply_gate_imag] + [lindex $through_bias 1]) / $low}]

    # Amplifier noise, 10 Hz to 100 kHz
    lassign [dict get $blocks noise] freqs densities
    set noise [fit_noise $freqs $densities 10 1e5]
    dict set p white_density [dict get $noise white_density]
    dict set p flicker_coefficient [dict get $noise flicker_coefficient]
    dict set p flicker_exponent [dict get $noise flicker_exponent]

    # Pass device
    set vsd [expr {$supply - $reference}]
    set full [dict create current [dict get $pass pass_current_full] \
        gm [dict get $pass pass_transconductance] \
        gds [dict get $pass pass_output_conductance] \
        vsg [expr {$supply - [dict get $pass gate_full]}] vsd $vsd]
    set light [dict create current [dict get $pass pass_current_zero] \
        vsg [expr {$supply - [dict get $pass gate_zero]}] vsd $vsd]
    set p [dict merge $p [fit_pass $full $light $thermal]]

    # Compensation at full load, at the middle load and at no load
    # Cc comes from the full-load run and the capacitance across Rz from the
    # no-load run, the one load where Rz is large enough for it to count.
    set networks [dict create]
    foreach {load suffix} {full "" middle _middle zero _zero} {
        set names [list gate_gate_real_high$suffix gate_gate_imag_high$suffix \
            zero_ratio_real_high$suffix zero_ratio_imag_high$suffix]
        foreach name $names {
            if {![dict exists $pass $name]} {
                Fail INPUT "the pass block has no figure '$name'"
            }
        }
        lassign $names gateReal gateImaginary ratioReal ratioImaginary
        dict set networks $load [fit_compensation \
            [list [dict get $pass $gateReal] [dict get $pass $gateImaginary]] \
            [list [dict get $pass $ratioReal] [dict get $pass $ratioImaginary]] \
            $high]
    }
    set network [dict get $networks full]
    set cc [dict get $network compensation_capacitance]
    set rz [dict get $network zero_resistance]
    set cz [dict get $network zero_capacitance]
    set law [fit_zero_law [list \
        [list 0 [dict get $networks zero zero_resistance]] \
        [list $middleLoad [dict get $networks middle zero_resistance]] \
        [list $fullLoad $rz]]]
    dict set p compensation_capacitance $cc
    set p [dict merge $p $law]
    dict set p zero_capacitance [dict get $networks zero zero_capacitance]
    set cgs [expr {[dict get $pass supply_gate_imag_high] / $high}]
    set cgd [expr {[dict get $network gate_capacitance] - $cgs}]
    set cds [expr {[dict get $pass supply_output_imag_high] / $high}]
    dict set p pass_gate_source_capacitance $cgs
    dict set p pass_gate_drain_capacitance $cgd
    dict set p pass_drain_capacitance $cds

    # Output capacitance, less what the other branches put on vout
    set branch [compensation_admittance $cc $rz $cz $high]
    set cout [expr {([dict get $pass output_output_imag_high] - [lindex $branch 1]) / $high
        - $cgd - $cds}]
    if {!($cout > 0)} {
        Fail FIT "the output capacitance left over is not positive: $cout F"
    }
    dict set p load_capacitance $cout

    # Bleed
    set bleed [dict get $pass bleed_current]
    set ratio [expr {[dict get $pass bleed_low_current] / $bleed}]
    if {!($bleed > 0) || !($ratio > 0 && $ratio < 1)} {
        Fail FIT "the bleed's currents do not saturate: $bleed A, ratio $ratio"
    }
    dict set p bleed_current $bleed
    dict set p bleed_knee [expr {$kneeVoltage / (0.5 * log((1 + $ratio) / (1 - $ratio)))}]
    dict set p bleed_supply_conductance \
        [expr {-[dict get $pass bias_output_real_low] * [lindex $bias_transfer 0]}]

    # Quiescent current of bias and amplifier
    dict set p quiescent_current \
        [expr {[dict get $amplifier supply_current] + [dict get $bias bias_supply_current]}]
    return $p
}

# The .model card

proc model::model_card {name parameters} {
    set lines [list ".model $name bohea_rail"]
    foreach key [lsort [dict keys $parameters]] {
        lappend lines [format "+ %s=%.10g" $key [dict get $parameters $key]]
    }
    return [join $lines "\n"]
}
