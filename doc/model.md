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
| compensation | Cc from gate to an inner node, then Rz with Cz across it to vout, with the thermal noise of Rz | compensation_capacitance, zero_resistance, zero_capacitance |
| output | Cout, and the bleed I_b tanh(vout / V_knee) plus its share of vin through vbn | load_capacitance, bleed_current, bleed_knee, bleed_supply_conductance |
| supply | the bias's and amplifier's current from vin | quiescent_current |

## Block runs

Each block is biased where the regulator holds it at 5 mA of load (5.1 mA through the pass device with the bleed), as finding NR3 of the design review asks. The decks are in `benches/model/`, and `scripts/model_parameters.tcl` turns their figures into parameters.

| deck | block and bias | what it gives |
|---|---|---|
| bias_block.sp, first run | ldo_bias at the corner's vin | vbn and the bias current |
| pass_block.sp | ldo_pass with vbn from the bias run, vout at vref | the gate voltage for 5 mA and for no load; bleed current at vout = vref and at 0.1 V; with the bleed off, Id, gm and gds at 5 mA and Id at the no-load gate, to which the four EKV parameters are matched; admittances at 10 kHz and 1 MHz for Cc, Rz, Cz, the pass capacitances and Cout |
| amplifier_block.sp | ldo_ea with vbn from the bias run and its gate held at the pass block's 5 mA gate; fb found where the gate current is zero | Vos, gm, ro, C_out, the gate's current from vin and from vbn, the coupling from vin onto ref, the input-referred noise from 10 Hz to 1 MHz, the slewing currents with fb 0.3 V off, and the gate's floor and ceiling with the gate open |
| filter_block.sp | ldo_filter at vref | Rf from 10 mV across it, Rf Cf from the pole |
| bias_block.sp, second run | ldo_bias loaded with the vbn capacitance that the amplifier and pass runs measured | vbn against vin at 10 kHz, which joins the gate's supply current and the bleed's |

The compensation network is found from the gate's admittance y and the inner node's ratio r to the gate at 1 MHz with vout held: Re(y) = w Cc Im(r), and (1 - r)/r = Cz/Cc - j/(w Cc Rz). The EKV slope factor is the one whose curve through the 5 mA point, matched in Id, gm and gds, also meets the no-load current; Vt and n are fitted values, not the device's physical threshold and slope. The noise fit takes the exponent from 0.5 to 1.5 with the least relative error from 10 Hz to 100 kHz. `tests/model_parameters.test` checks each fit on known answers.

## Agreement with the transistors

The row model_psrr holds the model within 2 dB of the transistors at 10 kHz and 5 mA at every corner, and the own row model_psrr_level holds the model's PSRR to the psrr row's 40 dB. Figures from run E, `signoff run signoff/bohea_rail.toml` (model, with its block runs on ldo_ea and ldo_bias extracted and ldo_filter and ldo_pass as schematics):

| corner | model PSRR (dB) | transistors (dB) | error_db | gm (uS) | ro (MOhm) | Cc (pF) | Rz (kOhm) | Cout (pF) | bleed (uA) | gate at 5 mA (V) | slewing up / down (uA) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 44.17 | 44.07 | 0.10 | 128.2 | 7.75 | 11.00 | 4.29 | 101.9 | 120.4 | 0.775 | 9.4 / 7.5 |
| slow_cold | 42.10 | 41.92 | 0.18 | 108.5 | 7.80 | 12.29 | 4.68 | 114.3 | 87.5 | 0.427 | 5.5 / 5.1 |
| fast_hot | 45.84 | 45.81 | 0.03 | 144.3 | 2.96 | 9.76 | 3.93 | 90.2 | 172.9 | 1.164 | 14.5 / 22.4 |
| sf_cold | 42.40 | 42.07 | 0.32 | 108.5 | 7.72 | 12.29 | 4.76 | 114.2 | 85.4 | 0.390 | 4.9 / 5.1 |
| fs_hot | 45.80 | 45.70 | 0.10 | 145.1 | 2.04 | 9.76 | 3.87 | 90.3 | 177.6 | 1.196 | 14.4 / 23.8 |

Each corner's card is in `build/signoff/bohea_rail/spec/model_psrr/CORNER/model_parameters.spice`, beside the block decks and logs that made it. Beyond 10 kHz and 5 mA, the guide Model sweeps sets the model beside the transistors at no load (within 1.92 dB, worst at fs_hot) and in output noise (0.65 to 1.01 uVrms below the transistors, which the noise the model leaves out accounts for).

The planted fault fourfold_compensation_capacitor places Cc as four units (about 44 pF). The pass block's run reads Cc four times larger (39.0 pF at fs_hot against 9.76 pF), the model's PSRR at 10 kHz falls to 30.6 to 35.0 dB and the transistors' to 30.2 to 34.5 dB, and both psrr and model_psrr_level fail (run E, faults check).

## What the model leaves out

- The wire loads of the top level (0.2 pF on the gate, 0.5 pF on vout, 0.1 pF on ref_f, 0.3 pF on vbn), each under 2 % of the capacitance already on its node.
- vbn as a node: the bias's supply transfer is taken at 10 kHz and folded into the gate's and the bleed's supply currents, so it is right near 10 kHz and approximate far from it.
- The noise of the pass device, the bleed and the bias, which the loop suppresses at 5 mA.
- The pass device's leakage with its gate at vin, and the start-up clamp and its timer: the model starts up through its soft gate ceiling, not as the circuit does.
- pass_drain_capacitance comes out at -0.09 to -0.19 pF: it is the device's source-to-drain transcapacitance as the kit's model gives it, not a physical capacitor, and it is small beside Cout.
