Output noise at 5 mA in the chopped mode, an estimate from .noise with the choppers held

* ngspice has no periodic noise analysis: the run holds the choppers in one
* phase, and scripts/chopped_noise.tcl folds the 1/f of the devices inside
* them and adds the input chopper's switched-capacitor noise on the filter
* (Design review of the architecture, finding CR1).

.include spice/bohea_rail.spice

.param iload=5m
.param chop_frequency=610k

* Supply through its source impedance
Vsupply supply 0 dc {vdd}
Lsource supply source_mid 1n
Rsource source_mid vin 1

* Reference through 10 kOhm
* ac 1 makes it the noise analysis's input source, which .noise requires.
Vreference reference 0 dc {vref} ac 1
Rreference reference vref 10k

* Chopped mode, held in phase one
* chop is high and chop_clk rests low, both through a logic driver's 1 kOhm.
Vchop chop_drive 0 dc {vdd}
Rchop chop_drive chop 1k
Vchop_clock chop_clock_drive 0 dc 0
Rchop_clock chop_clock_drive chop_clk 1k

* Regulator with vsense tied at the load
xdut vin 0 vref vout vout chop chop_clk bohea_rail
Iload vout 0 dc {iload}

* Missing-clock timers held charged
* With no clock edge the detector would put the path to rest, so both of its
* timers are held at vin through 1 kOhm.
Rhold_high vin xdut.xchop.timing_high_timer 1k noisy=0
Rhold_low vin xdut.xchop.timing_low_timer 1k noisy=0

* Copy of one filter segment
* l=270 as each of the filter's eight segments; Rf is eight times the
* segment's resistance, read at 0.1 V.
Vsegment segment_top 0 dc 0.1
xsegment segment_top 0 0 sky130_fd_pr__res_high_po_0p35 l=270

.csparam fchop = {chop_frequency}

.control
set num_threads=1
save v(vout) v(vref) v(xdut.xchop.enable) v(xdut.xchop.integrator_output) v(xdut.xchop.nulling_reference) i(vsegment)

* Operating point guard
echo "chopped_output_noise: operating point at 5 mA"
op
let enable_v = v(xdut.xchop.enable)
let offset_mv = 1e3 * (v(vout) - v(vref))
let integrator_swing_v = v(xdut.xchop.integrator_output) - v(xdut.xchop.nulling_reference)
let filter_ohm = 8 * 0.1 / abs(i(vsegment))
print enable_v offset_mv integrator_swing_v filter_ohm
if enable_v < 1
  echo "chopped_output_noise: error, the chopper-stabilising path is at rest"
  quit 1
end
if abs(offset_mv) > 50
  echo "chopped_output_noise: error, output more than 50 mV from the reference"
  quit 1
end
if abs(integrator_swing_v) > 0.4
  echo "chopped_output_noise: error, the integrator is more than 0.4 V from its rest level"
  quit 1
end
set filter_value = "$&filter_ohm"

* Switched gate capacitance
* Each input gate's charge moves with the gate-source and gate-bulk
* capacitances of its auxiliary device and the junctions of the two switches
* and two dummies on it.
let gate_capacitance = @m.xdut.xchop.xmauxiliary_plus.msky130_fd_pr__nfet_01v8[cgg] + abs(@m.xdut.xchop.xmswitch_one_plus.msky130_fd_pr__pfet_01v8[cdb]) + abs(@m.xdut.xchop.xmswitch_two_plus.msky130_fd_pr__pfet_01v8[cdb]) + abs(@m.xdut.xchop.xmdummy_one_plus.msky130_fd_pr__pfet_01v8[cdb]) + abs(@m.xdut.xchop.xmdummy_one_plus.msky130_fd_pr__pfet_01v8[csb]) + abs(@m.xdut.xchop.xmdummy_two_plus.msky130_fd_pr__pfet_01v8[cdb]) + abs(@m.xdut.xchop.xmdummy_two_plus.msky130_fd_pr__pfet_01v8[csb])
let gate_capacitance_ff = 1e15 * gate_capacitance
print gate_capacitance_ff
set capacitance_value = "$&gate_capacitance"

* Output noise density
delete all
echo "chopped_output_noise: output noise from 10 Hz to 100 MHz, per device"
noise v(vout) vreference dec 20 10 100meg 1
setplot previous
set noise_plot = "$curplot"

* Gain from ref_f to vout
save v(vout) v(xdut.ref_f)
echo "chopped_output_noise: gain from ref_f to vout"
ac dec 20 10 100meg
let gain_from_input = mag(v(vout) / v(xdut.ref_f))
set gain_plot = "$curplot"

* Table for the estimate
setplot $noise_plot
let gain = {$gain_plot}.gain_from_input
if length(gain) ne length(frequency)
  echo "chopped_output_noise: error, the noise and gain sweeps differ"
  quit 1
end
let total = onoise_spectrum ^ 2
let chop_frequency = 0 * frequency + fchop
let gate_capacitance = 0 * frequency + $capacitance_value
let filter_resistance = 0 * frequency + $filter_value
let inside_flicker_auxiliary_plus = onoise.m.xdut.xchop.xmauxiliary_plus.msky130_fd_pr__nfet_01v8.1overf ^ 2
let inside_thermal_auxiliary_plus = onoise.m.xdut.xchop.xmauxiliary_plus.msky130_fd_pr__nfet_01v8 ^ 2 - inside_flicker_auxiliary_plus
let inside_flicker_auxiliary_minus = onoise.m.xdut.xchop.xmauxiliary_minus.msky130_fd_pr__nfet_01v8.1overf ^ 2
let inside_thermal_auxiliary_minus = onoise.m.xdut.xchop.xmauxiliary_minus.msky130_fd_pr__nfet_01v8 ^ 2 - inside_flicker_auxiliary_minus
* Each of the filter's eight segments is a body and a head in the kit's model.
let filter_thermal_segments = 0 * frequency
let filter_thermal_segments = filter_thermal_segments + onoise_r.xdut.xfilter.xr1.x0.rbody_thermal ^ 2 + onoise_r.xdut.xfilter.xr1.x0.rhead_thermal ^ 2
let filter_thermal_segments = filter_thermal_segments + onoise_r.xdut.xfilter.xr2.x0.rbody_thermal ^ 2 + onoise_r.xdut.xfilter.xr2.x0.rhead_thermal ^ 2
let filter_thermal_segments = filter_thermal_segments + onoise_r.xdut.xfilter.xr3.x0.rbody_thermal ^ 2 + onoise_r.xdut.xfilter.xr3.x0.rhead_thermal ^ 2
let filter_thermal_segments = filter_thermal_segments + onoise_r.xdut.xfilter.xr4.x0.rbody_thermal ^ 2 + onoise_r.xdut.xfilter.xr4.x0.rhead_thermal ^ 2
let filter_thermal_segments = filter_thermal_segments + onoise_r.xdut.xfilter.xr5.x0.rbody_thermal ^ 2 + onoise_r.xdut.xfilter.xr5.x0.rhead_thermal ^ 2
let filter_thermal_segments = filter_thermal_segments + onoise_r.xdut.xfilter.xr6.x0.rbody_thermal ^ 2 + onoise_r.xdut.xfilter.xr6.x0.rhead_thermal ^ 2
let filter_thermal_segments = filter_thermal_segments + onoise_r.xdut.xfilter.xr7.x0.rbody_thermal ^ 2 + onoise_r.xdut.xfilter.xr7.x0.rhead_thermal ^ 2
let filter_thermal_segments = filter_thermal_segments + onoise_r.xdut.xfilter.xr8.x0.rbody_thermal ^ 2 + onoise_r.xdut.xfilter.xr8.x0.rhead_thermal ^ 2
set wr_singlescale
set wr_vecnames
wrdata chopped_output_table.txt gain total chop_frequency inside_thermal_auxiliary_plus inside_flicker_auxiliary_plus inside_thermal_auxiliary_minus inside_flicker_auxiliary_minus filter_thermal_segments gate_capacitance filter_resistance
echo "chopped_output_noise: wrote chopped_output_table.txt"
.endc

.end
