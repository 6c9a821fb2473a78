Chopped mode with the clock running: error, ripple, injection shift and supply current

.include spice/bohea_rail.spice

.param iload=5m
.param chop_frequency=610k

* Supply through its source impedance
Vsupply supply 0 dc {vdd}
Lsource supply source_mid 1n
Rsource source_mid vin 1

* Reference through 10 kOhm
Vreference reference 0 dc {vref}
Rreference reference vref 10k

* Chopped mode
* chop rises at 2 us and chop_clk runs from 4 us, both 0 to 1.8 V with 1 ns
* edges through a logic driver's 1 kOhm.
Vchop chop_drive 0 dc 0 pwl(0 0 2u 0 2.001u 1.8)
Rchop chop_drive chop 1k
Vchop_clock chop_clock_drive 0 dc 0 pulse(0 1.8 4u 1n 1n {0.5 / chop_frequency - 1n} {1 / chop_frequency})
Rchop_clock chop_clock_drive chop_clk 1k

* Regulator with vsense tied at the load
xdut vin 0 vref vout vout chop chop_clk bohea_rail
Iload vout 0 dc {iload}

* Missing-clock timers
* Free during the clocked run; the held operating points after it hold both
* timers at vin through 1 kOhm, since with no edge the detector would put the
* path to rest.
Rhold_high vin xdut.xchop.timing_high_timer 1e15
Rhold_low vin xdut.xchop.timing_low_timer 1e15

.csparam fchop = {chop_frequency}
.csparam load = {iload}

.control
set num_threads=1
save v(vout) v(vref) i(vsupply) v(xdut.xchop.enable)

* Clocked run
* 150 us lets the integrator settle from its rest level; the last 20 clock
* periods are the window of every figure.
echo "chopped_clocked: clocked run to 150 us"
tran 2n 150u 0 10n
let window_start = 150u - 20 / fchop
meas tran vout_mean avg v(vout) from=$&window_start to=150u
meas tran vref_mean avg v(vref) from=$&window_start to=150u
meas tran supply_mean avg i(vsupply) from=$&window_start to=150u
meas tran enable_low min v(xdut.xchop.enable) from=$&window_start to=150u
if enable_low < 1
  echo "chopped_clocked: error, the chopper-stabilising path rests during the window"
  quit 1
end
let error_mv = 1e3 * abs(vout_mean - vref_mean)

* Ripple
* vout less its straight-line trend through the means of the window's first
* and last two periods, since the reference filter is still settling from the
* start of the chopped mode.
let head_end = window_start + 2 / fchop
let tail_start = 150u - 2 / fchop
meas tran head_mean avg v(vout) from=$&window_start to=$&head_end
meas tran tail_mean avg v(vout) from=$&tail_start to=150u
let trend_slope = (tail_mean - head_mean) / (tail_start - window_start)
let head_time = window_start + 1 / fchop
let detrended = v(vout) - head_mean - trend_slope * (time - head_time)
meas tran ripple pp detrended from=$&window_start to=150u
let ripple_uv = 1e6 * ripple
let supply_ua = 1e6 * (-supply_mean - load)
set clocked_value = "$&vout_mean"
print error_mv ripple_uv supply_ua

* Held operating points
* Phase one with chop_clk low and phase two with it high; their mean is the
* chopped operating point without the switches' charge injection, and the
* shift is the clocked mean's distance from it.
echo "chopped_clocked: operating points held in each phase"
alter rhold_high = 1k
alter rhold_low = 1k
alter vchop dc = 1.8
op
set phase_one_value = "$&v(vout)"
alter vchop_clock dc = 1.8
op
let held_mean = ($phase_one_value + v(vout)) / 2
let injection_shift_mv = 1e3 * abs($clocked_value - held_mean)
let held_difference_mv = 1e3 * (v(vout) - $phase_one_value)
print injection_shift_mv held_difference_mv
.endc

.end
