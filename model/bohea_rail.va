// bohea_rail behavioural model
//
// The whole regulator with the ports of the bohea_rail subcircuit, written as
// its equations. Every parameter comes from block runs at one corner
// (scripts/model_psrr.tcl writes the .model card); the defaults below only
// let the file compile and are never simulated as a corner.
//
// Continuous time only: OpenVAF gives wrong results for cross, timer,
// transition, idtmod and absdelay, so none is used.

`include "disciplines.vams"
`include "constants.vams"

module bohea_rail(vin, vss, vref, vout, vsense);
    inout vin, vss, vref, vout, vsense;
    electrical vin, vss, vref, vout, vsense;
    electrical ref_f, gate, zero;

    // Operating point of the block runs
    parameter real supply_rest = 1.8 from (0:inf);
    parameter real gate_rest = 0.5;

    // Reference filter
    parameter real filter_resistance = 2.2e6 from (0:inf);
    parameter real filter_capacitance = 60e-12 from (0:inf);
    parameter real reference_supply_capacitance = 0;

    // Error amplifier
    parameter real transconductance = 1e-4 from (0:inf);
    parameter real input_offset = 0;
    parameter real source_current = 5e-6 from (0:inf);
    parameter real sink_current = 5e-6 from (0:inf);
    parameter real output_resistance = 1e7 from (0:inf);
    parameter real output_capacitance = 1e-13 from [0:inf);
    parameter real supply_conductance = 0;
    parameter real supply_capacitance = 0;
    parameter real gate_floor = 0.1;
    parameter real gate_ceiling = 1.7;
    parameter real white_density = 1e-16 from [0:inf);
    parameter real flicker_coefficient = 1e-12 from [0:inf);
    parameter real flicker_exponent = 1 from (0:inf);

    // Pass device
    parameter real pass_specific_current = 1e-3 from (0:inf);
    parameter real pass_threshold = 0.5;
    parameter real pass_slope = 1.3 from (0:inf);
    parameter real pass_modulation = 0.1 from [0:inf);
    parameter real pass_gate_source_capacitance = 1e-12 from [0:inf);
    parameter real pass_gate_drain_capacitance = 1e-12 from [0:inf);
    parameter real pass_drain_capacitance = 0;

    // Compensation, output and bleed
    parameter real compensation_capacitance = 11e-12 from (0:inf);
    parameter real zero_resistance = 4e3 from (0:inf);
    parameter real zero_load_conductance = 0 from [0:inf);
    parameter real zero_reference_current = 5e-3 from (0:inf);
    parameter real zero_exponent = 0.5 from (0:inf);
    parameter real zero_capacitance = 0.1e-12 from [0:inf);
    parameter real load_capacitance = 100e-12 from [0:inf);
    parameter real bleed_current = 1e-4 from [0:inf);
    parameter real bleed_knee = 0.1 from (0:inf);
    parameter real bleed_supply_conductance = 0;

    // Quiescent current of bias and amplifier
    parameter real quiescent_current = 1.4e-4 from [0:inf);

    // Gate clamp stiffness
    // Far above the amplifier's output conductance, so that the floor and
    // the ceiling hold within a few millivolts of the tail current.
    parameter real clamp_conductance = 1e-3 from (0:inf);

    // Load current floor
    // The load current is kept above zero by a smooth floor of this width,
    // so that its power stays defined. At no load the floor is w / 2, which
    // adds about 0.1 % to the zero's conductance with an exponent of 0.4 and
    // less with a larger one.
    parameter real load_current_width = 1e-12 from (0:inf);

    real vsg, vsd, thermal, forward, reverse, drain;
    real drive, amplifier, clamp_width, under_floor, over_ceiling;
    real bleed, load, load_floored, zero_conductance;

    analog function real softplus;
        input u;
        real u;
        begin
            if (u > 40)
                softplus = u;
            else
                softplus = ln(1 + exp(u));
        end
    endfunction

    analog begin
        thermal = $vt;

        // Reference filter
        I(vref, ref_f) <+ V(vref, ref_f) / filter_resistance;
        I(vref, ref_f) <+ white_noise(4 * `P_K * $temperature / filter_resistance, "filter_resistor");
        I(ref_f, vss) <+ ddt(filter_capacitance * V(ref_f, vss));
        I(vin, ref_f) <+ ddt(reference_supply_capacitance * V(vin, ref_f));

        // Amplifier transconductance
        // Saturates at the tail current upwards and at the sink and
        // conditional pull-down downwards; the slope at rest is gm either way.
        drive = transconductance * (V(ref_f, vss) - V(vsense, vss) + input_offset);
        if (drive > 0)
            amplifier = sink_current * tanh(drive / sink_current);
        else
            amplifier = source_current * tanh(drive / source_current);
        I(gate, vss) <+ amplifier;

        // Amplifier output and supply current
        I(gate, vss) <+ (V(gate, vss) - gate_rest) / output_resistance;
        I(gate, vss) <+ ddt(output_capacitance * V(gate, vss));
        I(gate, vss) <+ -supply_conductance * (V(vin, vss) - supply_rest);
        I(gate, vss) <+ -ddt(supply_capacitance * V(vin, vss));

        // Input-referred noise
        I(gate, vss) <+ white_noise(transconductance * transconductance * white_density, "amplifier_white");
        I(gate, vss) <+ flicker_noise(transconductance * transconductance * flicker_coefficient, flicker_exponent, "amplifier_flicker");

        // Gate floor and ceiling
        clamp_width = 2 * thermal;
        under_floor = clamp_width * softplus((gate_floor - V(gate, vss)) / clamp_width);
        over_ceiling = clamp_width * softplus((V(gate, vss) - V(vin, vss) + (supply_rest - gate_ceiling)) / clamp_width);
        I(gate, vss) <+ clamp_conductance * (over_ceiling - under_floor);

        // Pass device drain current
        // EKV form, forward less reverse, with bulk at the source (vin).
        vsg = V(vin, gate);
        vsd = V(vin, vout);
        forward = pow(softplus((vsg - pass_threshold) / (2 * pass_slope * thermal)), 2);
        reverse = pow(softplus((vsg - pass_threshold - pass_slope * vsd) / (2 * pass_slope * thermal)), 2);
        drain = pass_specific_current * (forward - reverse) * (1 + pass_modulation * abs(vsd));
        I(vin, vout) <+ drain;
        I(vin, gate) <+ ddt(pass_gate_source_capacitance * V(vin, gate));
        I(gate, vout) <+ ddt(pass_gate_drain_capacitance * V(gate, vout));
        I(vin, vout) <+ ddt(pass_drain_capacitance * V(vin, vout));

        // Bleed
        bleed = (bleed_current + bleed_supply_conductance * (V(vin, vss) - supply_rest))
            * tanh(V(vout, vss) / bleed_knee);

        // Load current, floored smoothly above zero
        // (I + sqrt(I^2 + w^2)) / 2, in the form that does not cancel below zero.
        load = drain - bleed;
        if (load > 0)
            load_floored = 0.5 * (load + sqrt(load * load + load_current_width * load_current_width));
        else
            load_floored = 0.5 * load_current_width * load_current_width
                / (sqrt(load * load + load_current_width * load_current_width) - load);

        // Zero's conductance against load
        // Rz with the triode device across it: 1 / Rz = 1 / R_0 + G_ref (I / I_ref)^a.
        zero_conductance = 1 / zero_resistance
            + zero_load_conductance * pow(load_floored / zero_reference_current, zero_exponent);

        // Compensation: Cc, then Rz with the capacitance across it
        I(gate, zero) <+ ddt(compensation_capacitance * V(gate, zero));
        I(zero, vout) <+ V(zero, vout) * zero_conductance;
        I(zero, vout) <+ white_noise(4 * `P_K * $temperature * zero_conductance, "zero_resistor");
        I(zero, vout) <+ ddt(zero_capacitance * V(zero, vout));

        // Output capacitance and bleed
        I(vout, vss) <+ ddt(load_capacitance * V(vout, vss));
        I(vout, vss) <+ bleed;

        // Quiescent current
        I(vin, vss) <+ quiescent_current * tanh(V(vin, vss) / (10 * thermal));
    end
endmodule
