# Behavioural model

`model/bohea_rail.va` is a continuous-time Verilog-A model of the whole regulator, with the ports of the bohea_rail subcircuit (vin, vss, vref, vout, vsense). You use it for records too long for transistors: PSRR and noise from 10 Hz to 10 MHz, vin ripple in the time domain and load-step trains (the guide Model sweeps). `make model` compiles it with OpenVAF into `build/model/bohea_rail.osdi`.

Its parameters are never typed in. The command bench model_psrr simulates the four blocks alone at one corner, through the corner's header and netlist as signoff gives them (ldo_ea and ldo_bias extracted, ldo_filter and ldo_pass as schematics), and writes the `.model` card to its run folder as `model_parameters.spice`. It then runs the model and the transistor psrr deck for PSRR at 10 kHz and 5 mA, and prints `error_db`, the model's figure less the transistors'.

## Equations

| part | equation | parameters |
|---|---|---|
| reference filter | ref_f follows vref through Rf into Cf, with the thermal noise 4kT/Rf; a transcapacitance from vin onto ref_f | filter_resistance, filter_capacitance, reference_supply_capacitance |
| amplifier | current out of the gate node I_sat tanh(gm (ref_f - vsense + Vos) / I_sat), with I_sat the sink current when pulling down and the tail's source current when pulling up | transconductance, input_offset, sink_current, source_current |
| amplifier output | (gate - gate_rest) / ro, C_out, and the gate's own supply current (g + j w C)(vin - supply_rest) | output_resistance, output_capacitance, supply_conductance, supply_capacitance |
| gate range | soft clamps at a floor above vss and a ceiling that keeps its drop below vin | gate_floor, gate_ceiling |
| amplifier noise | gm^2 (S_w + K / f^a) as a current on the gate node, so that the input-referred density is S_w + K / f^a | white_density, flicker_coefficient, flicker_exponent |
| pass device | EKV drain current with bulk at the source: Is (F(u_f) - F(u_r)) (1 + lambda Vsd), F(u) = ln^2(1 + e^u), u_f = (Vsg - Vt) / (2 n Ut), u_r = u_f - Vsd / (2 Ut); Cgs, Cgd and a source-to-drain capacitance | pass_specific_current, pass_threshold, pass_slope, pass_modulation, pass_gate_source_capacitance, pass_gate_drain_capacitance, pass_drain_capacitance |
| compensation | Cc from gate to an inner node, then Rz with C_z across it to vout, with the thermal noise 4kT/Rz; Rz follows the load as 1/Rz = 1/R_0 + G_ref (I / I_ref)^a, with I the pass device's drain current less the bleed, floored smoothly above zero as (I + sqrt(I^2 + w^2)) / 2 | compensation_capacitance, zero_resistance (R_0), zero_load_conductance (G_ref), zero_reference_current (I_ref), zero_exponent (a), zero_capacitance (C_z), load_current_width (w, 1 pA, fixed) |
| output | Cout, and the bleed I_b tanh(vout / V_knee) plus its share of vin through vbn | load_capacitance, bleed_current, bleed_knee, bleed_supply_conductance |
| supply | the bias's and amplifier's current from vin | quiescent_current |

## Block runs

Each block is biased where the regulator holds it at 5 mA of load (5.1 mA through the pass device with the bleed), as finding NR3 of the design review asks. The compensation network alone is read at three loads, since its nulling resistance follows the load: the pass block is also run at the gates for 1 mA and for no load. The decks are in `benches/model/`, and `scripts/model_parameters.tcl` turns their figures into parameters.

| deck | block and bias | what it gives |
|---|---|---|
| bias_block.sp, first run | ldo_bias at the corner's vin | vbn and the bias current |
| pass_block.sp | ldo_pass with vbn from the bias run, vout at vref, bleed on | the gate voltage for 5 mA, for 1 mA and for no load; bleed current at vout = vref and at 0.1 V; with the bleed off, Id, gm and gds at 5 mA and Id at the no-load gate, to which the four EKV parameters are matched; admittances at 10 kHz and 1 MHz for Cc, Rz, C_z, the pass capacitances and Cout at 5 mA; the gate's admittance and the inner node's ratio at 1 MHz at the gates for 1 mA and for no load, for Rz there and C_z at no load |
| amplifier_block.sp | ldo_ea with vbn from the bias run and its gate held at the pass block's 5 mA gate; fb found where the gate current is zero | Vos, gm, ro, C_out, the gate's current from vin and from vbn, the coupling from vin onto ref, the input-referred noise from 10 Hz to 1 MHz, the slewing currents with fb 0.3 V off, and the gate's floor and ceiling with the gate open |
| filter_block.sp | ldo_filter at vref | Rf from 10 mV across it, Rf Cf from the pole |
| bias_block.sp, second run | ldo_bias loaded with the vbn capacitance that the amplifier and pass runs measured | vbn against vin at 10 kHz, which joins the gate's supply current and the bleed's |

The compensation network is found from the gate's admittance y and the inner node's ratio r to the gate at 1 MHz with vout held: Re(y) = w Cc Im(r), and (1 - r)/r = C_z/Cc - j/(w Cc Rz). At each of the three gates this gives Rz, and the law over load takes R_0 from the no-load run, I_ref and G_ref = 1/Rz - 1/R_0 from the 5 mA run, and a = ln(G_ref / G_1) / ln(I_ref / I_1) from the 1 mA run, so that it meets all three points. Cc comes from the 5 mA run (the three runs agree within 0.11 %). C_z, which is no longer a capacitor but the triode device's own capacitance across Rz (0.07 to 0.13 pF at no load, 0.2 to 0.6 pF at load), comes from the no-load run, the one load where Rz is large enough for it to count. The EKV slope factor is the one whose curve through the 5 mA point, matched in Id, gm and gds, also meets the no-load current; Vt and n are fitted values, not the device's physical threshold and slope. The noise fit takes the exponent from 0.5 to 1.5 with the least relative error from 10 Hz to 100 kHz. `tests/model_parameters.test` checks each fit on known answers.

## Agreement with the transistors

The row model_psrr holds the model within 2 dB of the transistors at 10 kHz and 5 mA at every corner, and the own row model_psrr_level holds the model's PSRR to the psrr row's 40 dB. Figures from the model_psrr bench of `signoff run signoff/bohea_rail.toml` (model, with its block runs on ldo_ea and ldo_bias extracted and ldo_filter and ldo_pass as schematics); `signoff sim signoff/bohea_rail.toml model_psrr --corner CORNER --out DIR` runs one corner alone. The Rz column gives the zero resistance that those block runs read at no load, 1 mA and 5 mA, which the law meets exactly; a and G_ref are the law's exponent and conductance at 5 mA.

| corner | model PSRR (dB) | transistors (dB) | error_db | gm (uS) | ro (MOhm) | Cc (pF) | Rz at 0 / 1 / 5 mA (kOhm) | a | G_ref (mS) | Cout (pF) | bleed (uA) | gate at 5 mA (V) | slewing up / down (uA) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 43.76 | 43.52 | 0.24 | 128.2 | 7.72 | 11.60 | 6.647 / 0.756 / 0.279 | 0.667 | 3.434 | 101.8 | 98.5 | 0.775 | 9.4 / 5.5 |
| slow_cold | 41.66 | 41.41 | 0.25 | 108.5 | 7.77 | 12.96 | 7.240 / 0.715 / 0.345 | 0.486 | 2.756 | 114.3 | 71.6 | 0.427 | 5.5 / 3.7 |
| fast_hot | 45.44 | 45.17 | 0.27 | 144.4 | 3.11 | 10.30 | 6.095 / 0.838 / 0.291 | 0.719 | 3.275 | 90.0 | 141.5 | 1.165 | 14.5 / 17.3 |
| sf_cold | 41.92 | 41.58 | 0.34 | 108.1 | 7.51 | 12.96 | 7.359 / 0.723 / 0.402 | 0.395 | 2.354 | 114.2 | 69.9 | 0.390 | 4.8 / 3.7 |
| fs_hot | 45.36 | 45.07 | 0.30 | 145.2 | 2.31 | 10.30 | 5.999 / 0.850 / 0.297 | 0.718 | 3.204 | 90.1 | 145.3 | 1.197 | 14.3 / 19.7 |

Each corner's card is in `DIR/spec/model_psrr/CORNER/model_parameters.spice` (in a full `signoff run`, `build/signoff/bohea_rail/spec/model_psrr/CORNER/`), beside the block decks and logs that made it. Beyond 10 kHz and 5 mA, the guide Model sweeps sets the model beside the transistors at no load (within 2.35 dB, worst at fs_hot) and in output noise (0.70 to 1.03 uVrms below the transistors, which the noise the model leaves out accounts for).

Over load, the model's loop is stable at every corner: broken at vsense, it keeps 71.9 degrees of phase margin or more at 0, 1 and 5 mA, with and without 20 pF at vout, and 51.8 dB of gain margin or more at 0 and 1 mA, while at 5 mA its phase never passes -180 degrees below 1 GHz, and after a load step from no load to 0.05, 0.5 or 5 mA its output stays within 1 uV of its final value from 25 us after the step at tt, slow_cold and sf_cold. The same step from 0.5 mA to 5 mA with 1 us edges as the loadstep bench moves the model's output by 41.8 mV at tt, the transistors' by 51.1 mV (loadstep in `signoff run signoff/bohea_rail.toml`). The model's figures in this paragraph come from ngspice runs of the model with each corner's card from that run, outside the project's benches. The margins are wider than the transistors' (see What the model leaves out).

The planted fault fourfold_compensation_capacitor places Cc as four units (about 46 pF). The pass block's run reads Cc four times larger (41.2 pF at fs_hot against 10.30 pF), the model's PSRR at 10 kHz falls to 30.1 to 34.5 dB and the transistors' to 29.7 to 34.1 dB, and both psrr and model_psrr_level fail (faults check of `signoff run signoff/bohea_rail.toml --only faults`). At tt the copy reads Cc as 46.39 pF, and the model gives 32.51 dB against the transistors' 32.06 dB.

## What the model leaves out

- The wire loads of the top level (0.2 pF on the gate, 0.5 pF on vout, 0.1 pF on ref_f, 0.3 pF on vbn), each under 2 % of the capacitance already on its node.
- vbn as a node: the bias's supply transfer is taken at 10 kHz and folded into the gate's and the bleed's supply currents, so it is right near 10 kHz and approximate far from it.
- The noise of the pass device, the bleed and the bias, which the loop suppresses at 5 mA.
- The pass device's leakage with its gate at vin, and the start-up clamp and its timer: the model starts up through its soft gate ceiling, not as the circuit does.
- Rz between the three loads. The law meets the block runs at no load, 1 mA and 5 mA, but below about 0.5 mA it reads Rz lower than the circuit, whose replica diode stays nearly off below about 0.1 mA. At tt, pass_block.sp run with middle_load_current at each load gives 5.56, 3.81, 2.39 and 1.24 kOhm at 50, 100, 200 and 500 uA, where the law gives 3.23, 2.48, 1.82 and 1.13 kOhm; at 2.5 mA the circuit gives 0.410 kOhm and the law 0.432 kOhm.
- The delay of the zero's control: the law follows the pass device's current at once, whereas the circuit's triode device follows it through the replica, the mirror and its own gate capacitance.
- The amplifier's poles above the gate node. The model's gain matches the transistors' loop within about 1.1 dB up to 5 MHz at no load, but the transistors lose 13 degrees more phase at 1 MHz and pass -180 degrees near 4.7 MHz, which the model does not: at tt and no load, the stability bench gives a phase margin of 59.7 degrees and a gain margin of 9.4 dB, the model's loop, broken at vsense where the model draws no current, 76.7 degrees and 52.8 dB, its phase passing -180 degrees only at 63 MHz. Read the model's phase and gain margins as optimistic.
- pass_drain_capacitance comes out at -0.09 to -0.19 pF: it is the device's source-to-drain transcapacitance as the kit's model gives it, not a physical capacitor, and it is small beside Cout.
