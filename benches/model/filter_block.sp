Reference filter alone for the model

* Runs from scripts/model_psrr.tcl, which puts the corner's header and the
* cells ahead of the deck.

* Input at the reference
Vinput in 0 dc {vref} ac 0

* Output held 10 mV above through 1 Ohm
* Opened to 1 TOhm for the AC run, as the amplifier's gate input leaves it.
Voutput out_source 0 dc {vref + 0.01}
Routput out_source out 1 noisy=0

* Filter block
xfilter in out 0 ldo_filter

.control
set num_threads=1

* Resistance at 10 mV
echo "filter_block: resistance"
op
let filter_resistance = (v(out) - v(in)) / -i(voutput)
print filter_resistance

* Capacitance from the pole
* At 100 Hz, well below the pole, 1/H is 1 + j w R C.
echo "filter_block: capacitance"
alter routput resistance = 1e12
alter vinput acmag = 1
ac lin 1 100 100
let filter_time_constant = imag(1 / v(out)) / (2 * pi * 100)
print filter_time_constant
.endc

.end
