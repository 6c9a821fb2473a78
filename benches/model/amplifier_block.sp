Amplifier block alone for the model

* Runs from scripts/model_psrr.tcl, which puts the corner's header, the cells
* and these parameters ahead of the deck: bias_voltage (vbn from the bias
* block) and gate_voltage (the gate that the pass block needs for the load).

.csparam supply = {vdd}
.csparam reference = {vref}

* Pins held by sources
Vsupply vin 0 dc {vdd} ac 0
Vbias vbn 0 dc {bias_voltage} ac 0
Vreference ref 0 dc {vref} ac 0
Vfeedback fb 0 dc {vref} ac 0

* Gate held through 1 Ohm
* noisy=0 keeps it out of the noise run; it is opened to 1 TOhm for the
* gate's floor and ceiling.
Vgate gate_source 0 dc {gate_voltage} ac 0
Rgate gate_source gate 1 noisy=0

* Amplifier block
xea vin 0 vbn ref fb gate fold mirror ldo_ea

.control
set num_threads=1

* Input steps for the slewing runs
let up = reference + 0.3
let down = reference - 0.3
set up_value = "$&up"
set down_value = "$&down"

* Feedback input that holds the gate
echo "amplifier_block: feedback input for zero gate current"
let low = reference - 0.03
let high = reference + 0.03
dc vfeedback $&low $&high 0.1m
meas dc feedback_null find v(fb) when i(vgate)=0
set feedback_null_value = "$&feedback_null"
alter vfeedback dc = $feedback_null_value
op
let supply_current = -i(vsupply)
let gate_current = i(vgate)
let feedback_offset = v(fb) - reference
print feedback_offset
print supply_current
print gate_current
if supply_current < 1e-6
  echo "amplifier_block: error, the amplifier draws no current"
  quit 1
end

* Transconductance at 10 kHz
alter vfeedback acmag = 1
ac lin 1 10k 10k
let transconductance = real(i(vgate)) / real(v(fb) - v(gate))
print transconductance
alter vfeedback acmag = 0

* Output admittance
alter vgate acmag = 1
ac lin 1 10k 10k
let output_conductance = real(-i(vgate) / v(gate))
print output_conductance
ac lin 1 1meg 1meg
let output_capacitance = imag(-i(vgate) / v(gate)) / (2 * pi * 1e6)
print output_capacitance
alter vgate acmag = 0

* Supply driven
alter vsupply acmag = 1
ac lin 1 10k 10k
let supply_gate_real = real(i(vgate))
let supply_gate_imag = imag(i(vgate))
let supply_reference_imag = imag(i(vreference))
print supply_gate_real supply_gate_imag supply_reference_imag
alter vsupply acmag = 0

* Bias line driven
alter vbias acmag = 1
ac lin 1 10k 10k
let bias_gate_real = real(i(vgate))
let bias_gate_imag = imag(i(vgate))
let bias_bias_imag = -imag(i(vbias))
print bias_gate_real bias_gate_imag bias_bias_imag
alter vbias acmag = 0

* Input-referred noise
* The gate is held, so the gate's noise current over the gain is the input
* noise of the pair, mirror, standing source and sink together.
echo "amplifier_block: input-referred noise"
alter vfeedback acmag = 1
noise v(gate) vfeedback dec 10 10 1meg
* The spectrum plot is the one before the integrated plot.
setplot previous
set wr_singlescale
set wr_vecnames
wrdata amplifier_noise.txt inoise_spectrum
echo "amplifier_block: wrote amplifier_noise.txt"
alter vfeedback acmag = 0

* Slewing currents at the held gate
echo "amplifier_block: slewing currents"
alter vfeedback dc = $up_value
op
let source_current = i(vgate)
print source_current
alter vfeedback dc = $down_value
op
let sink_current = -i(vgate)
print sink_current

* Gate floor and ceiling, gate open
echo "amplifier_block: gate floor and ceiling"
alter rgate resistance = 1e12
alter vfeedback dc = $up_value
op
let gate_ceiling = v(gate)
print gate_ceiling
alter vfeedback dc = $down_value
op
let gate_floor = v(gate)
print gate_floor
.endc

.end
