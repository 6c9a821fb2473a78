Loop gain and phase margin by Tian's method

.include spice/bohea_rail.spice

.param iload=0
.param cload=0
.param pulldown_hold=0
.param chopped=0
.csparam hold = {pulldown_hold}
.csparam chopped_mode = {chopped}

* Supply through its source impedance
* .op and .ac take the dc value; the 10 us edge is the start-up ramp.
Vsupply supply 0 dc {vdd} pwl(0 0 10u {vdd})
Lsource supply source_mid 1n
Rsource source_mid vin 1

* Reference through 10 kOhm
Vreference reference 0 dc {vref}
Rreference reference vref 10k

* Mode pins
* chop and chop_clk through a logic driver's 1 kOhm: low for the continuous
* mode, and with chopped=1 chop high and chop_clk resting low, the chopped
* mode held in phase one, where the loop is the continuous one with the
* nulling path added (bohea-rail architecture, section Chopped mode).
Vchop chop_drive 0 dc {chopped * vdd}
Rchop chop_drive chop 1k
Vchop_clock chop_clock_drive 0 dc 0
Rchop_clock chop_clock_drive chop_clk 1k

* Missing-clock timers
* With no clock edge the detector puts the path to rest; the chopped runs hold
* both timers at vin through 1 kOhm, and the continuous runs leave them free.
Rhold_high vin xdut.xchop.timing_high_timer {1k + (1 - chopped) * 1e15}
Rhold_low vin xdut.xchop.timing_low_timer {1k + (1 - chopped) * 1e15}

* Regulator and loop probe
* Break the loop at vsense, with the shunt current on the driving side, vout.
xdut vin 0 vref vout vsense chop chop_clk bohea_rail
Vprobe vout vsense dc 0 ac 1
Iprobe 0 vout dc 0 ac 0

* Load
Iload vout 0 dc {iload}
Cload vout 0 {cload}

* Copy of the mirror resistor
* l=62 as in the amplifier; the tail is the drop across both mirror resistors
* over its resistance, read at 0.1 V.
Vresistor resistor_top 0 dc 0.1
xresistor resistor_top 0 0 sky130_fd_pr__res_high_po_0p69 l=62

* Current into the pass gate
* Zero unless pulldown_hold=1, where the run sets it so the pull-down carries
* half its largest current (Design review of the architecture, finding CR4). A
* current at fold cannot hold it there: at DC the loop answers it with the
* pair's difference current, and the gate's balance keeps the cascode current
* at the sink's plus the pull-down's, above the pull-down's threshold.
Igate_hold 0 xdut.gate dc 0

* Copy of the pull-down's source resistor
* l=5 as in the amplifier; the pull-down's current is the drop across its
* source resistor over the copy's resistance, read at 0.1 V.
Vpulldown_resistor pulldown_top 0 dc 0.1
xpulldown_resistor pulldown_top 0 0 sky130_fd_pr__res_high_po_0p35 l=5

.control
set num_threads=1
save v(vin) v(vref) v(vout) v(xdut.xchop.enable) v(xdut.xea.diode_source) v(xdut.xea.output_source) v(xdut.xea.pulldown_source) i(vresistor) i(vprobe) i(vpulldown_resistor)

* Pull-down held at half its current
* A sweep of the gate current raises the pull-down's current until the
* cascode current is gone and the loop lets go of vout. The largest current
* while vout is still within 50 mV of vref is the pull-down's largest, and the
* gate current is then set where it carries half of that.
if hold > 0
  echo "stability: pull-down held at half its largest current"
  * Steps of 0.2 uA: each point of this sweep needs gmin stepping once the
  * loop lets go, and finer steps moved the half-current point by under 2 %.
  dc igate_hold 0 15u 0.2u
  let pulldown_ohm = 0.1 / abs(i(vpulldown_resistor))
  let regulating = abs(v(vout) - v(vref)) lt 0.05
  let pulldown = regulating * v(xdut.xea.pulldown_source) / pulldown_ohm
  let pulldown_max = vecmax(pulldown)
  if pulldown_max < 0.1u
    echo "stability: error, the pull-down carries no current while the loop holds vout"
    quit 1
  end
  let half = pulldown_max / 2
  let gate_current = -1
  meas dc gate_current find i-sweep when pulldown=$&half rise=1
  if gate_current < 0
    echo "stability: error, no gate current holds the pull-down at half its current"
    quit 1
  end
  alter igate_hold dc = $&gate_current
  let gate_current_ua = 1e6 * gate_current
  let pulldown_max_ua = 1e6 * pulldown_max
  print gate_current_ua pulldown_max_ua
end

* Operating point guard
* Void the run on a dead bias (Design review of the architecture, finding DR8).
echo "stability: operating point"
op
let resistor_ohm = 0.1 / abs(i(vresistor))
let tail_ua = 1e6 * (2 * v(vin) - v(xdut.xea.diode_source) - v(xdut.xea.output_source)) / resistor_ohm
let offset_mv = 1e3 * (v(vout) - v(vref))
print tail_ua offset_mv
if tail_ua < 1
  echo "stability: error, amplifier tail current under 1 uA, the bias is dead"
  quit 1
end
if abs(offset_mv) > 50
  echo "stability: error, output more than 50 mV from the reference"
  quit 1
end
if chopped_mode > 0
  let enable_v = v(xdut.xchop.enable)
  print enable_v
  if enable_v < 0.5 * v(vin)
    echo "stability: error, the chopped runs find the chopper-stabilising path at rest"
    quit 1
  end
end

* Voltage injection
echo "stability: AC run with voltage injection"
ac dec 40 1 1g

* Current injection
alter vprobe acmag=0
alter iprobe acmag=1
echo "stability: AC run with current injection"
ac dec 40 1 1g

* Loop gain
* Tian's formula (R. Tian et al., "Striving for small-signal stability", IEEE
* Circuits and Devices Magazine, 2001), with v the driving-side node and i the
* probe current; T is positive at low frequency for negative feedback.
let v1 = ac1.v(vout)
let i1 = ac1.i(vprobe)
let v2 = ac2.v(vout)
let i2 = ac2.i(vprobe)
let loop_gain = 1 / (1 / (2 * (i1 * v2 - v1 * i2) + v1 + i2) - 1)
let gain_db = db(loop_gain)
let phase_deg = 180 / pi * cph(loop_gain)
let freq = real(ac2.frequency)
let dc_gain_db = gain_db[0]

* Unity crossings above 1 kHz
* Keep the smallest margin of all crossings, since a resonance can make the
* loop cross more than once.
let above = gain_db gt 0
let crossings = 0
let pm_deg = 1000
let ugf_mhz = 0
let last = length(freq) - 1
let k = 0
while k < last
  if above[k] ne above[k + 1]
    let share = gain_db[k] / (gain_db[k] - gain_db[k + 1])
    let crossing_hz = freq[k] * (freq[k + 1] / freq[k]) ^ share
    let margin_deg = 180 + phase_deg[k] + share * (phase_deg[k + 1] - phase_deg[k])
    if crossing_hz >= 1k
      if crossings = 0
        let ugf_mhz = crossing_hz / 1e6
      end
      if margin_deg < pm_deg
        let pm_deg = margin_deg
      end
      let crossings = crossings + 1
    end
  end
  let k = k + 1
end
if crossings = 0
  echo "stability: error, the loop gain never crosses unity from 1 kHz to 1 GHz"
  quit 1
end
echo "stability: unity crossings found: $&crossings"
print dc_gain_db ugf_mhz pm_deg

* Loop gain curve for the datasheet
* The load current column tells the runs at 0, 1 and 5 mA apart.
let load_current = 0 * freq + @iload[dc]
set wr_singlescale
set wr_vecnames
wrdata loop_gain.txt gain_db phase_deg load_current
echo "stability: wrote loop_gain.txt, loop gain in dB and phase in degrees against frequency"
.endc

.end
