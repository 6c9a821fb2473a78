Model load train of charge-pump pulses and large steps

* Runs from scripts/model_sweeps.tcl, which puts the corner's header and the
* .model card bohea_rail_model ahead of the deck.
*
* The VCO draws a steady 3 mA. For the first 500 us the charge pump adds
* 1 mA pulses every 10 us, 1 ns, 10 ns and 100 ns long in turn, with 100 ps
* edges. The pulses are spaced so that the loop settles between them, and the
* 500 us show whether they leave a drift. From 500 us the load steps between
* 0.5 mA and 5 mA with 1 us edges, every 100 us, and ends at 3 mA.

* Supply through its source impedance
Vsupply supply 0 dc {vdd}
Lsource supply source_mid 1n
Rsource source_mid vin 1

* Reference through 10 kOhm
Vreference reference 0 dc {vref}
Rreference reference vref 10k

* Regulator model with vsense tied at the load
Nrail vin 0 vref vout vout bohea_rail_model

* Load current sensed in one branch
Vload vout load 0
Ioscillator load 0 pwl(0 3m 500u 3m 501u 0.5m 600u 0.5m 601u 5m 700u 5m 701u 0.5m
+ 800u 0.5m 801u 5m 900u 5m 901u 3m)
Ipump_short load 0 pulse(0 1m 10u 100p 100p 1n 30u 16)
Ipump_middle load 0 pulse(0 1m 20u 100p 100p 10n 30u 16)
Ipump_long load 0 pulse(0 1m 30u 100p 100p 100n 30u 16)

.control
set num_threads=1
save v(vout) v(vref) i(vload)

* Operating point guard
echo "load_train: model operating point at 3 mA"
op
let offset_mv = 1e3 * (v(vout) - v(vref))
print offset_mv
if abs(offset_mv) > 50
  echo "load_train: error, model output more than 50 mV from the reference"
  quit 1
end

* Transient
* The step is held to 20 ns, so 1 ms takes 50 000 points or more; the
* pulses' edges add their own breakpoints.
echo "load_train: 1 ms transient"
tran 20n 1m 0 20n

* Output before the train and before each step
* Each level is the mean of the points in the microsecond before it, taken
* from the vectors in full precision; meas keeps seven digits, a microvolt
* at 1.2 V.
let rest_window = (time gt 8u) * (time le 9u)
let train_end_window = (time gt 499u) * (time le 500u)
let second_window = (time gt 599u) * (time le 600u)
let third_window = (time gt 699u) * (time le 700u)
let fourth_window = (time gt 799u) * (time le 800u)
let fifth_window = (time gt 899u) * (time le 900u)
let final_window = time gt 999u
let fewest_points = length(time) * min(min(min(mean(rest_window), mean(second_window)), min(mean(third_window), mean(fourth_window))), min(min(mean(fifth_window), mean(final_window)), mean(train_end_window)))
print fewest_points
if fewest_points < 10
  echo "load_train: error, a window before a step holds fewer than 10 points"
  quit 1
end
let rest = mean(v(vout) * rest_window) / mean(rest_window)
let train_end = mean(v(vout) * train_end_window) / mean(train_end_window)
let before_first = train_end
let before_second = mean(v(vout) * second_window) / mean(second_window)
let before_third = mean(v(vout) * third_window) / mean(third_window)
let before_fourth = mean(v(vout) * fourth_window) / mean(fourth_window)
let before_fifth = mean(v(vout) * fifth_window) / mean(fifth_window)
let final_error = mean((v(vout) - v(vref)) * final_window) / mean(final_window)
let final_output = mean(v(vout) * final_window) / mean(final_window)

* Largest deviation in each window
* Points outside a window are multiplied by zero. Counted from 5 us, each
* 30 us cycle holds the 1 ns pulse in its first third, the 10 ns pulse in
* the second and the 100 ns pulse in the last, and the thirds meet where the
* output has settled.
let train_window = (time ge 9u) * (time le 500u)
let cycle = (time - 5u) / 30u - floor((time - 5u) / 30u)
let short_window = train_window * (cycle lt 1 / 3)
let middle_window = train_window * (cycle ge 1 / 3) * (cycle lt 2 / 3)
let long_window = train_window * (cycle ge 2 / 3)
let short_pulse_mv = 1e3 * vecmax(abs(v(vout) - rest) * short_window)
let middle_pulse_mv = 1e3 * vecmax(abs(v(vout) - rest) * middle_window)
let long_pulse_mv = 1e3 * vecmax(abs(v(vout) - rest) * long_window)
let pulse_deviation_mv = 1e3 * vecmax(abs(v(vout) - rest) * train_window)
let first_deviation = vecmax(abs(v(vout) - before_first) * (time ge 500u) * (time le 600u))
let second_deviation = vecmax(abs(v(vout) - before_second) * (time ge 600u) * (time le 700u))
let third_deviation = vecmax(abs(v(vout) - before_third) * (time ge 700u) * (time le 800u))
let fourth_deviation = vecmax(abs(v(vout) - before_fourth) * (time ge 800u) * (time le 900u))
let fifth_deviation = vecmax(abs(v(vout) - before_fifth) * (time ge 900u))
let step_deviation_mv = 1e3 * max(max(max(first_deviation, second_deviation), max(third_deviation, fourth_deviation)), fifth_deviation)

* Settled error and drift
* Both ends run at 3 mA without pulses.
let train_drift_uv = 1e6 * (train_end - rest)
let settled_error_mv = 1e3 * final_error
let end_shift_uv = 1e6 * (final_output - rest)
let load_high_ma = 1e3 * vecmax(i(vload))
let load_low_ma = 1e3 * vecmin(i(vload))
let points = length(time)
print points
print load_high_ma
print load_low_ma
print short_pulse_mv
print middle_pulse_mv
print long_pulse_mv
print pulse_deviation_mv
print train_drift_uv
print step_deviation_mv
print settled_error_mv
print end_shift_uv

* Waveform for the plot
set wr_singlescale
set wr_vecnames
wrdata load_train.txt v(vout) i(vload)
echo "load_train: wrote load_train.txt"
.endc

.end
