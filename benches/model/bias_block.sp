Bias block alone for the model

* Runs from scripts/model_psrr.tcl, which puts the corner's header, the cells
* and bias_load ahead of the deck: the capacitance of the amplifier's and the
* pass block's vbn pins, as their block runs measured it.

* Supply
Vsupply vin 0 dc {vdd} ac 0

* Bias block and its load
xbias vin 0 vbn ldo_bias
Cload vbn 0 {bias_load}

.control
set num_threads=1

* Operating point
* A self-biased cell can settle at zero current, so the run fails unless vbn
* and the supply current show the cell running.
echo "bias_block: operating point"
op
let bias_voltage = v(vbn)
let bias_supply_current = -i(vsupply)
print bias_voltage
print bias_supply_current
if bias_supply_current < 1e-6
  echo "bias_block: error, the bias draws no current"
  quit 1
end
if bias_voltage < 0.2
  echo "bias_block: error, vbn is under 0.2 V"
  quit 1
end

* Supply to vbn at 10 kHz
echo "bias_block: supply to vbn at 10 kHz"
alter vsupply acmag = 1
ac lin 1 10k 10k
let bias_supply_real = real(v(vbn))
let bias_supply_imag = imag(v(vbn))
print bias_supply_real bias_supply_imag
.endc

.end
