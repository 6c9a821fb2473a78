Pass block alone for the model

* Runs from scripts/model_psrr.tcl, which puts the corner's header, the cells
* and these parameters ahead of the deck: bias_voltage (vbn from the bias
* block), load_current (full load) and middle_load_current.

.csparam supply = {vdd}
.csparam reference = {vref}
.csparam bias_voltage = {bias_voltage}
.csparam load_current = {load_current}
.csparam middle_load_current = {middle_load_current}

* Pins held by sources
Vsupply vin 0 dc {vdd} ac 0
Vbias vbn 0 dc {bias_voltage} ac 0
Vgate gate 0 dc {vdd} ac 0
Voutput vout 0 dc {vref} ac 0

* Pass block
xpass vin 0 vbn gate vout ldo_pass

.control
set num_threads=1

* Bleed at the output's level
* vin at vout, so that the pass device carries nothing.
echo "pass_block: bleed current"
alter vsupply dc = $&reference
alter vgate dc = $&reference
op
let bleed_current = -i(voutput)
print bleed_current
alter vsupply dc = 0.1
alter vgate dc = 0.1
alter voutput dc = 0.1
op
let bleed_low_current = -i(voutput)
print bleed_low_current
alter voutput dc = $&reference

* Gate for the full load, the middle load and no load
* A failed measure keeps the value set before it, which fails the order check.
echo "pass_block: gate voltage for the load"
alter vsupply dc = $&supply
dc vgate 0 $&supply 1m
let gate_full = 0
let gate_middle = 0
let gate_zero = 0
meas dc gate_full find v(gate) when i(voutput)=$&load_current
meas dc gate_middle find v(gate) when i(voutput)=$&middle_load_current
meas dc gate_zero find v(gate) when i(voutput)=0
if gate_full < 0.01
  echo "pass_block: error, no gate voltage carries the load"
  quit 1
end
if gate_middle <= gate_full | gate_zero <= gate_middle
  echo "pass_block: error, the gates for full, middle and no load are not in order"
  quit 1
end
set gate_full_value = "$&gate_full"
set gate_middle_value = "$&gate_middle"
set gate_zero_value = "$&gate_zero"
print gate_full gate_middle gate_zero

* Pass device alone, bleed off
echo "pass_block: pass device with the bleed off"
alter vbias dc = 0
alter vgate dc = $gate_full_value
op
let pass_current_full = i(voutput)
print pass_current_full
alter vgate dc = $gate_zero_value
op
let pass_current_zero = i(voutput)
print pass_current_zero

* Pass device slopes at 1 Hz
* Each let is printed at once, since the next analysis makes a new plot.
alter vgate dc = $gate_full_value
alter vgate acmag = 1
ac lin 1 1 1
let pass_transconductance = -real(i(voutput))
print pass_transconductance
alter vgate acmag = 0
alter voutput acmag = 1
ac lin 1 1 1
let pass_output_conductance = -real(i(voutput))
print pass_output_conductance
alter voutput acmag = 0

* Admittances at the operating point
* 10 kHz (low) for the conductances, 1 MHz (high) for the capacitances,
* bleed on.
echo "pass_block: admittances at 10 kHz and 1 MHz"
alter vbias dc = $&bias_voltage
op
let full_current = i(voutput)
print full_current

* Gate driven
alter vgate acmag = 1
ac lin 1 1meg 1meg
let gate_gate_real_high = -real(i(vgate))
let gate_gate_imag_high = -imag(i(vgate))
let zero_ratio_real_high = real(v(xpass.nc))
let zero_ratio_imag_high = imag(v(xpass.nc))
print gate_gate_real_high gate_gate_imag_high zero_ratio_real_high zero_ratio_imag_high
alter vgate acmag = 0

* Gate driven at the middle load and at no load
* Mt's gate follows the pass current, so the zero resistance differs here.
alter vgate dc = $gate_middle_value
op
let middle_current = i(voutput)
print middle_current
alter vgate acmag = 1
ac lin 1 1meg 1meg
let gate_gate_real_high_middle = -real(i(vgate))
let gate_gate_imag_high_middle = -imag(i(vgate))
let zero_ratio_real_high_middle = real(v(xpass.nc))
let zero_ratio_imag_high_middle = imag(v(xpass.nc))
print gate_gate_real_high_middle gate_gate_imag_high_middle zero_ratio_real_high_middle zero_ratio_imag_high_middle
alter vgate acmag = 0
alter vgate dc = $gate_zero_value
op
let zero_current = i(voutput)
print zero_current
alter vgate acmag = 1
ac lin 1 1meg 1meg
let gate_gate_real_high_zero = -real(i(vgate))
let gate_gate_imag_high_zero = -imag(i(vgate))
let zero_ratio_real_high_zero = real(v(xpass.nc))
let zero_ratio_imag_high_zero = imag(v(xpass.nc))
print gate_gate_real_high_zero gate_gate_imag_high_zero zero_ratio_real_high_zero zero_ratio_imag_high_zero
alter vgate acmag = 0
alter vgate dc = $gate_full_value

* Supply driven
alter vsupply acmag = 1
ac lin 1 1meg 1meg
let supply_gate_imag_high = imag(i(vgate))
let supply_output_imag_high = imag(i(voutput))
print supply_gate_imag_high supply_output_imag_high
alter vsupply acmag = 0

* Output driven
alter voutput acmag = 1
ac lin 1 10k 10k
let output_output_real_low = -real(i(voutput))
print output_output_real_low
ac lin 1 1meg 1meg
let output_output_imag_high = -imag(i(voutput))
print output_output_imag_high
alter voutput acmag = 0

* Bias line driven
alter vbias acmag = 1
ac lin 1 10k 10k
let bias_output_real_low = real(i(voutput))
let bias_bias_imag_low = -imag(i(vbias))
print bias_output_real_low bias_bias_imag_low
.endc

.end
