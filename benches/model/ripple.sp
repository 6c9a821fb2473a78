Model supply ripple in the time domain

* Runs from scripts/model_sweeps.tcl, which puts the corner's header, the
* .model card bohea_rail_model and these parameters ahead of the deck: iload,
* ripple_amplitude (the sine's peak), ripple_frequency, settle_periods and
* measure_periods (even, so that two halves can be compared).

.csparam ripple_frequency = {ripple_frequency}
.csparam settle_periods = {settle_periods}
.csparam measure_periods = {measure_periods}

* Supply with its ripple, through its source impedance
Vsupply supply 0 dc {vdd} ac 1 sin({vdd} {ripple_amplitude} {ripple_frequency})
Lsource supply source_mid 1n
Rsource source_mid vin 1

* Reference through 10 kOhm
Vreference reference 0 dc {vref}
Rreference reference vref 10k

* Regulator model with vsense tied at the load
Nrail vin 0 vref vout vout bohea_rail_model
Iload vout 0 dc {iload}

.control
set num_threads=1
save v(vin) v(vout) v(vref)

* Operating point guard
echo "ripple: model operating point"
op
let offset_mv = 1e3 * (v(vout) - v(vref))
print offset_mv
if abs(offset_mv) > 50
  echo "ripple: error, model output more than 50 mV from the reference"
  quit 1
end

* Small-signal rejection at the ripple frequency
echo "ripple: AC run at the ripple frequency"
ac lin 1 $&ripple_frequency $&ripple_frequency
let ac_rejection_db = -db(v(vout) / v(vin))
print ac_rejection_db

* Times in whole periods
* The step is held to 1/200 of a period, so each period has 200 points or
* more whatever the tolerances allow. Points are kept from the end of the
* settling periods on.
let period = 1 / ripple_frequency
let step = period / 200
let settle = settle_periods * period
let middle = (settle_periods + measure_periods / 2) * period
let stop = (settle_periods + measure_periods) * period
set step_value = "$&step"
set settle_value = "$&settle"
set middle_value = "$&middle"
set stop_value = "$&stop"
echo "ripple: transient of $&settle_periods periods to settle and $&measure_periods to measure"
tran $step_value $stop_value $settle_value $step_value

* Peaks in each half of the measured periods
* Taken from the vectors in full precision, since meas prints and keeps
* seven digits, which is a microvolt at 1.2 V. Points outside a half are
* moved 10 V away so they cannot be its peak.
let late = time gt $middle_value
let vin_high = vecmax(v(vin))
let vin_low = vecmin(v(vin))
let first_high = vecmax(v(vout) - 10 * late)
let first_low = vecmin(v(vout) + 10 * late)
let second_high = vecmax(v(vout) - 10 * (1 - late))
let second_low = vecmin(v(vout) + 10 * (1 - late))
let points = length(time)
print points

* Input and output ripple
let vin_ripple_mv = 1e3 * (vin_high - vin_low)
let first_ripple_uv = 1e6 * (first_high - first_low)
let second_ripple_uv = 1e6 * (second_high - second_low)
let vout_ripple_uv = 1e6 * (max(first_high, second_high) - min(first_low, second_low))
let ripple_rejection_db = db(1e3 * vin_ripple_mv / vout_ripple_uv)
print vin_ripple_mv
print first_ripple_uv
print second_ripple_uv
print vout_ripple_uv
print ripple_rejection_db
.endc

.end
