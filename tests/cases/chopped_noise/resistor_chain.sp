Chopped noise case: three resistors with 1/f noise into a buffer at 27 C

.temp 27

* Chain under test
* r1 stands for a device inside the choppers and r3 for the filter resistor.
* r2 stands for another amplifier device: it has no column of its own and
* counts through the total only. rg carries the dc current that the
* resistors' 1/f noise needs and makes no noise of its own.
vin in 0 dc 1 ac 1
r1 in a 10k rflicker_inside
r2 a b 20k rflicker_amplifier
r3 b c 30k
rg c 0 1meg noisy=0
ebuffer out 0 c 0 1
.model rflicker_inside r kf=1e-7 af=2
.model rflicker_amplifier r kf=1e-9 af=2

.control
set num_threads=1

* Noise sweep with each device's parts
* The last field, points per summary, makes ngspice keep every device's
* contributions.
noise v(out) vin dec 20 10 1meg 1
setplot previous
set noise_plot = "$curplot"

* Gain from the input
ac dec 20 10 1meg
let gain_from_input = mag(v(out) / v(in))
set ac_plot = "$curplot"

* Table in power densities
* wrdata writes into the working folder, so run ngspice -b resistor_chain.sp
* from this folder to renew the tests' input.
setplot $noise_plot
let gain = {$ac_plot}.gain_from_input
let total = onoise_spectrum ^ 2
let chop_frequency = 0 * frequency + 1e6
let gate_capacitance = 0 * frequency + 1e-13
let filter_resistance = 0 * frequency + 30e3
let inside_thermal_r1 = onoise_r1_thermal ^ 2
let inside_flicker_r1 = onoise_r1_1overf ^ 2
let filter_thermal_r3 = onoise_r3_thermal ^ 2
set wr_singlescale
set wr_vecnames
wrdata resistor_chain.txt gain total chop_frequency gate_capacitance filter_resistance inside_thermal_r1 inside_flicker_r1 filter_thermal_r3
.endc
.end
