Error amplifier with its gate held: flicker corner and gm ratio

* Supply through its source impedance
* .op and .ac take the dc value; the 10 us edge is the start-up ramp.
Vsupply supply 0 dc {vdd} pwl(0 0 10u {vdd})
Lsource supply source_mid 1n
Rsource source_mid vin 1

* Bias
xbias vin 0 vbn ldo_bias

* Reference input
Vreference ref 0 dc {vref}

* Feedback input through its source impedance
* noisy=0 keeps the source resistor out of the floor. 100 pF is the
* regulator's output capacitance.
Vfb_source fb_source 0 dc {vref} ac 1
Rfb fb_source fb 10k noisy=0
Cfb fb 0 100p

* Gate held where the regulator holds it at 5 mA
* The amplifier works open loop into a held gate, so the cascode and the
* sink see the regulator's own voltages (Design review of the architecture,
* finding RV3). Gate's noise current flows in the 1 Ohm, whose own noise is
* left out, and the input-referred density is its voltage over the gain.
Vgate_hold gate_source 0 dc {vref} ac 0
Rgate_hold gate_source gate 1 noisy=0

* Amplifier
xea vin 0 vbn ref fb gate fold mirror ldo_ea

* Pass device as the gate load
* Its bleed loads vbn too. Vpass_out holds its output at the reference and
* takes the load current, which finds the gate voltage for 5 mA.
xpass vin 0 vbn gate pass_out ldo_pass
Vpass_out pass_out 0 dc {vref}

* Copy of the mirror resistor
* l=62 as in the amplifier; the mirror currents are the drops across the
* mirror resistors over its resistance, read at 0.1 V.
Vresistor resistor_top 0 dc 0.1
xresistor resistor_top 0 0 sky130_fd_pr__res_high_po_0p69 l=62

* Copy of the standing source and sink resistors
* l=80 as in the amplifier, read at 0.1 V the same way.
Vstanding_resistor standing_top 0 dc 0.1
xstanding_resistor standing_top 0 0 sky130_fd_pr__res_high_po_0p35 l=80

* Current into the bias line
* Off until the bias run. It moves vbn, and through their common reference
* branch the standing source and the sink.
Ibias_inject 0 vbn dc 0 ac 0

.csparam supply = {vdd}
.csparam reference = {vref}

.control
set num_threads=1
save v(vin) v(fb) v(gate) v(gate_source) v(fb_source) v(xea.diode_source) v(xea.output_source) i(vresistor) i(vstanding_resistor) i(vgate_hold) i(vpass_out)

* Gate voltage for 5 mA
* The pass device, with the bleed on, gives 5 mA into its held output.
echo "ea_noise: gate voltage that carries 5 mA"
* 5 mV steps keep the sweep short; the pass current is smooth enough in the
* gate for a straight line between points.
let gate_top = supply - 0.2
dc vgate_hold 0.1 $&gate_top 5m
let gate_full = -1
meas dc gate_full find v(gate_source) when i(vpass_out)=5m
if gate_full < 0
  echo "ea_noise: error, no gate voltage carries 5 mA"
  quit 1
end
alter vgate_hold dc = $&gate_full

* Feedback input for zero gate current
* The pair's offset is nulled so the cascode carries the sink's current, as
* in the regulator. Two secant steps on the slope read over 1 mV find it.
* Each op opens a new plot, so values cross over as variables.
echo "ea_noise: feedback input for zero gate current"
op
set current_at_reference = "$&i(vgate_hold)"
let nudged = reference + 1m
alter vfb_source dc = $&nudged
op
let slope = (i(vgate_hold) - $current_at_reference) / 1m
if slope <= 0
  echo "ea_noise: error, the gate current does not rise with fb"
  quit 1
end
set slope_value = "$&slope"
let feedback_null = reference - $current_at_reference / slope
alter vfb_source dc = $&feedback_null
set feedback_value = "$&feedback_null"
op
let feedback_null = $feedback_value - i(vgate_hold) / $slope_value
alter vfb_source dc = $&feedback_null
print feedback_null

* Operating point guard
* Void the run on a dead bias (Design review of the architecture, finding DR8).
echo "ea_noise: operating point"
op
set op_plot = "$curplot"
let resistor_ohm = 0.1 / abs(i(vresistor))
let standing_ohm = 0.1 / abs(i(vstanding_resistor))
let tail_ua = 1e6 * (2 * v(vin) - v(xea.diode_source) - v(xea.output_source)) / resistor_ohm
let offset_mv = 1e3 * (v(fb) - reference)
let gate_v = v(gate)
let load_ma = 1e3 * i(vpass_out)
print tail_ua offset_mv gate_v load_ma
if tail_ua < 1
  echo "ea_noise: error, amplifier tail current under 1 uA, the bias is dead"
  quit 1
end
if abs(offset_mv) > 50
  echo "ea_noise: error, the pair needs more than 50 mV to null the gate current"
  quit 1
end

* Output noise density
* ngspice runs no noise analysis under a save list, so the list is cleared.
delete all
echo "ea_noise: output noise from 10 Hz to 1 MHz"
noise v(gate) vfb_source dec 20 10 1meg
* The spectrum is the plot before the integrated one.
setplot previous
set noise_plot = "$curplot"

* Gain from fb to gate
save v(fb) v(gate)
echo "ea_noise: gain from fb to gate"
ac dec 20 10 1meg
let freq = real(frequency)
let points = length(freq)
let spectrum = {$noise_plot}.onoise_spectrum
if length(spectrum) ne points
  echo "ea_noise: error, the noise and gain sweeps differ"
  quit 1
end

* Input-referred density in V^2/Hz
let input_psd = (spectrum / mag(v(gate) / v(fb))) ^ 2

* Lowest density
let floor_index = 0
let k = 1
while k < points
  if input_psd[k] < input_psd[floor_index]
    let floor_index = k
  end
  let k = k + 1
end
let floor_hz = freq[floor_index]

* White floor
* The lowest density less its 1/f part, extrapolated along the slope from
* 10 Hz to point 20, 100 Hz at 20 points a decade.
let slope = log10(input_psd[0] / input_psd[20])
let flicker_at_floor = input_psd[0] * (freq[0] / floor_hz) ^ slope
let white_psd = input_psd[floor_index] - flicker_at_floor
if white_psd < 0.5 * input_psd[floor_index]
  echo "ea_noise: error, no white floor below 1 MHz"
  quit 1
end

* Corner at twice the white floor
* Keep the highest crossing below the floor's frequency.
let corner_hz = 0
let k = 0
while k < floor_index
  if input_psd[k] >= 2 * white_psd
    if input_psd[k + 1] < 2 * white_psd
      let share = log(input_psd[k] / (2 * white_psd)) / log(input_psd[k] / input_psd[k + 1])
      let corner_hz = freq[k] * (freq[k + 1] / freq[k]) ^ share
    end
  end
  let k = k + 1
end
if corner_hz = 0
  echo "ea_noise: error, no corner above 10 Hz"
  quit 1
end
let white_nv = 1e9 * sqrt(white_psd)
let flicker_corner_khz = corner_hz / 1e3
print white_nv flicker_corner_khz

* Pair and mirror gm at 1 kHz
* With gate held, gm1 is the holding source's current per volt at fb, one
* input device's gm. gm3 is the diode's current, read across its resistor,
* per volt from vin to mirror, with no other load on mirror in it.
save v(vin) v(fb) v(mirror) v(xea.diode_source) i(vgate_hold)
echo "ea_noise: AC run with gate held"
ac lin 1 1k 1k
let gm1 = real(i(vgate_hold) / v(fb))
let mirror_current = (v(vin) - v(xea.diode_source)) / {$op_plot}.resistor_ohm
let gm3 = real(mirror_current / (v(vin) - v(mirror)))
if gm1 <= 0
  echo "ea_noise: error, no pair transconductance"
  quit 1
end
if gm3 <= 0
  echo "ea_noise: error, no mirror transconductance"
  quit 1
end
let gm1_us = 1e6 * gm1
let gm3_us = 1e6 * gm3
* Carry both over as variables, since the next AC run opens a new plot.
set gm1_value = "$&gm1_us"
set gm3_value = "$&gm3_us"

* Standing source and sink gm at 1 kHz
* With fb held, drive vbn. Each device's current is the drop across its
* resistor over the copy's resistance, per volt from its rail to its gate.
alter vfb_source acmag=0
alter ibias_inject acmag=1
save v(vin) v(xea.standing_bias) v(xea.standing_source) v(xea.sink_bias) v(xea.sink_source)
echo "ea_noise: AC run with the bias line driven"
ac lin 1 1k 1k
let standing_current = (v(vin) - v(xea.standing_source)) / {$op_plot}.standing_ohm
let gm_standing = real(standing_current / (v(vin) - v(xea.standing_bias)))
let sink_current = v(xea.sink_source) / {$op_plot}.standing_ohm
let gm_sink = real(sink_current / v(xea.sink_bias))
if gm_standing <= 0
  echo "ea_noise: error, no standing source transconductance"
  quit 1
end
if gm_sink <= 0
  echo "ea_noise: error, no sink transconductance"
  quit 1
end

* Load gm over the pair's
* Both mirror devices count against both input devices, and the standing
* source and the sink, one each, against the two input devices.
let gm1_us = $gm1_value
let gm3_us = $gm3_value
let gm_standing_us = 1e6 * gm_standing
let gm_sink_us = 1e6 * gm_sink
let gm_ratio = (gm3_us + (gm_standing_us + gm_sink_us) / 2) / gm1_us
print gm1_us gm3_us gm_standing_us gm_sink_us gm_ratio
.endc

.end
