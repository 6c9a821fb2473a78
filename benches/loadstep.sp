Load step 0.5 mA to 5 mA and back

.include spice/bohea_rail.spice

.param cload=0

* input supply and its impedance
* A DC supply here: the run starts from the 0.5 mA operating point, the
* settled state when the guard finds it alive, and the edges are the load's.
Vsupply supply 0 {vdd}
Rsupply supply supply_wire 1
Lsupply supply_wire vin 1n

* reference and its resistance
Vreference reference 0 {vref}
Rreference reference vref 10k

* Continuous mode
* chop and chop_clk held low through a logic driver's 1 kOhm.
Vchop chop_drive 0 dc 0
Rchop chop_drive chop 1k
Vchop_clock chop_clock_drive 0 dc 0
Rchop_clock chop_clock_drive chop_clk 1k

* regulator, vsense at the load
xdut vin 0 vref vout vout chop chop_clk bohea_rail

* load steps with 1 us edges
Iload vout 0 pwl(0 0.5m 5u 0.5m 6u 5m 35u 5m 36u 0.5m)

* load capacitance, 0 or 20 pF
Cload vout 0 {cload}

* copy of the mirror resistors
* l=62 as in the amplifier; 0.1 V across it gives its resistance.
Vcopy copy 0 0.1
XRcopy copy 0 0 sky130_fd_pr__res_high_po_0p69 l=62

.control
set num_threads=1
save v(vin) v(vout) v(vref) v(xdut.xea.diode_source) v(xdut.xea.output_source) i(vcopy) @iload[current]
echo "loadstep: 65 us transient from the 0.5 mA operating point"
tran 10n 65u

* tail current and offset
* The tail is both mirror halves' resistor drops over the copy's resistance.
* A failed measure keeps the value set before it, which fails the guard.
let tail = (2 * v(vin) - v(xdut.xea.diode_source) - v(xdut.xea.output_source)) * -i(vcopy) / 0.1
let offset = v(vout) - v(vref)
let tail_op = 0
let offset_op = 1
meas tran tail_op find tail at=5u
meas tran offset_op find offset at=5u
let tail_ua = tail_op * 1e6
let offset_mv = offset_op * 1e3
print tail_ua offset_mv

* operating-point guard
if tail_op < 1u | abs(offset_op) > 50m
  echo "loadstep: error, the operating point is dead or not regulating"
  quit 1
end

* output before each step
let before_up = -1
let before_down = -1
meas tran before_up find v(vout) at=5u
meas tran before_down find v(vout) at=35u
if before_up < 0 | before_down < 0
  echo "loadstep: error, the output before a step was not found"
  quit 1
end

* largest excursion after each step
let up_swing = abs(v(vout) - before_up)
let down_swing = abs(v(vout) - before_down)
let up_peak = -1
let down_peak = -1
meas tran up_peak max up_swing from=5u to=35u
meas tran down_peak max down_swing from=35u to=65u
if up_peak < 0 | down_peak < 0
  echo "loadstep: error, an excursion was not found"
  quit 1
end

let deviation_mv = up_peak * 1e3
if down_peak > up_peak
  let deviation_mv = down_peak * 1e3
end
print deviation_mv

* Step waveforms for the datasheet
set wr_singlescale
set wr_vecnames
wrdata load_step.txt v(vout) @iload[current]
echo "loadstep: wrote load_step.txt, vout and load current against time"

* Output for the ringing figure
wrdata ringing_vout.txt v(vout)

* Ringing spans
* One row a load edge, from its start up to the next edge or the end of the run.
setplot new
let event = vector(2)
let event_time = vector(2)
let span_end = vector(2)
let event_time[0] = 5u
let span_end[0] = 35u
let event_time[1] = 35u
let span_end[1] = 65u
wrdata ringing_spans.txt event_time span_end
echo "loadstep: wrote ringing_vout.txt and ringing_spans.txt, vout and the load edges for the ringing figure"
.endc

.end
