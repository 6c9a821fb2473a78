Error amplifier in the chopped mode: flicker corner from .noise with the choppers held

* ngspice has no periodic noise analysis, so this is an estimate: the run
* holds the choppers in one phase and scripts/chopped_noise.tcl folds the 1/f
* of the devices inside them around the odd harmonics of the chopping
* frequency (bohea-rail architecture, section Chopped mode). Its noise_uvrms
* here is the noise of the held gate, which no row reads.

.param chop_frequency=610k

* Supply through its source impedance
Vsupply supply 0 dc {vdd}
Lsource supply source_mid 1n
Rsource source_mid vin 1

* Bias
xbias vin 0 vbn ldo_bias

* Reference input
Vreference ref 0 dc {vref}

* Feedback input through its source impedance
* noisy=0 keeps the source resistor out of the floor. 100 pF is the
* regulator's output capacitance.
Rfb fb_source fb 10k noisy=0
Cfb fb 0 100p

* Feedback input servo
* The integrator's gain makes the gate current far too steep in fb for a
* sweep, so a noiseless DC servo sets fb where the gate current is zero:
* 1 V per uA below vref through 1 MH, which no AC frequency passes. The AC
* input comes through 1 F. The servo is off during the gate sweep, whose
* points it would slow to a crawl.
Vservo_enable servo_enable 0 dc 0
Bservo servo 0 v = {vref} - 1e6 * i(vgate_hold) * v(servo_enable)
Lservo servo fb_source 1meg
Vfb_input fb_input 0 dc 0 ac 1
Cinput fb_input fb_source 1

* Gate held where the regulator holds it at 5 mA
Vgate_hold gate_source 0 dc {vref} ac 0
Rgate_hold gate_source gate 1 noisy=0

* Amplifier and its chopper-stabilising path
xea vin 0 vbn ref fb gate fold mirror ldo_ea
xchop vin 0 vbn ref fb fold mirror chop chop_clk ldo_chop
Cwire_fold fold 0 20f
Cwire_mirror mirror 0 20f

* Pass device as the gate load
xpass vin 0 vbn gate pass_out ldo_pass
Vpass_out pass_out 0 dc {vref}

* Chopped mode, held in phase one
* chop and chop_clk through a logic driver's 1 kOhm. chop rises after the
* gate sweep, and chop_clk rests low.
Vchop chop_drive 0 dc 0
Rchop chop_drive chop 1k
Vchop_clock chop_clock_drive 0 dc 0
Rchop_clock chop_clock_drive chop_clk 1k

* Missing-clock timers held charged
* With no clock edge the detector would put the path to rest, so both of its
* timers are held at vin through 1 kOhm; only their discharge currents, under
* 1 uA, flow in these resistors.
Rhold_high vin xchop.timing_high_timer 1k noisy=0
Rhold_low vin xchop.timing_low_timer 1k noisy=0

.csparam supply = {vdd}
.csparam reference = {vref}
.csparam fchop = {chop_frequency}

.control
set num_threads=1
save v(vin) v(fb) v(gate) v(gate_source) v(fb_source) i(vgate_hold) i(vpass_out) v(xchop.enable) v(xchop.integrator_output) v(xchop.nulling_reference)

* Gate voltage for 5 mA
echo "chopped_noise: gate voltage that carries 5 mA"
let gate_top = supply - 0.2
dc vgate_hold 0.1 $&gate_top 5m
let gate_full = -1
meas dc gate_full find v(gate_source) when i(vpass_out)=5m
if gate_full < 0
  echo "chopped_noise: error, no gate voltage carries 5 mA"
  quit 1
end
alter vgate_hold dc = $&gate_full
alter vchop dc = $&supply
alter vservo_enable dc = 1

* Operating point guard
* The path must be on, with its integrator inside its range.
echo "chopped_noise: operating point"
op
let enable_v = v(xchop.enable)
let integrator_v = v(xchop.integrator_output)
let reference_v = v(xchop.nulling_reference)
let offset_mv = 1e3 * (v(fb) - reference)
let gate_current_na = 1e9 * i(vgate_hold)
print enable_v integrator_v reference_v offset_mv gate_current_na
if abs(gate_current_na) > 10
  echo "chopped_noise: error, the servo leaves more than 10 nA in the gate"
  quit 1
end
if enable_v < 0.5 * supply
  echo "chopped_noise: error, the chopper-stabilising path is at rest"
  quit 1
end
if abs(integrator_v - reference_v) > 0.4
  echo "chopped_noise: error, the integrator is more than 0.4 V from its rest level"
  quit 1
end

* Output noise density
* Per-device contributions need the points-per-summary field; ngspice runs no
* noise analysis under a save list, so the list is cleared.
delete all
echo "chopped_noise: output noise from 10 Hz to 100 MHz, per device"
noise v(gate) vfb_input dec 20 10 100meg 1
setplot previous
set noise_plot = "$curplot"

* Gain from fb to gate
save v(fb) v(gate)
echo "chopped_noise: gain from fb to gate"
ac dec 20 10 100meg
let gain_from_input = mag(v(gate) / v(fb))
set gain_plot = "$curplot"

* Table for the estimate
* Each device inside the choppers gets its thermal and 1/f parts; the total
* carries every device.
setplot $noise_plot
let gain = {$gain_plot}.gain_from_input
if length(gain) ne length(frequency)
  echo "chopped_noise: error, the noise and gain sweeps differ"
  quit 1
end
let total = onoise_spectrum ^ 2
let chop_frequency = 0 * frequency + fchop
let inside_flicker_auxiliary_plus = onoise.m.xchop.xmauxiliary_plus.msky130_fd_pr__nfet_01v8.1overf ^ 2
let inside_thermal_auxiliary_plus = onoise.m.xchop.xmauxiliary_plus.msky130_fd_pr__nfet_01v8 ^ 2 - inside_flicker_auxiliary_plus
let inside_flicker_auxiliary_minus = onoise.m.xchop.xmauxiliary_minus.msky130_fd_pr__nfet_01v8.1overf ^ 2
let inside_thermal_auxiliary_minus = onoise.m.xchop.xmauxiliary_minus.msky130_fd_pr__nfet_01v8 ^ 2 - inside_flicker_auxiliary_minus
set wr_singlescale
set wr_vecnames
wrdata chopped_noise_table.txt gain total chop_frequency inside_thermal_auxiliary_plus inside_flicker_auxiliary_plus inside_thermal_auxiliary_minus inside_flicker_auxiliary_minus
echo "chopped_noise: wrote chopped_noise_table.txt"
.endc

.end
