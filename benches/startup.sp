Start-up on a 10 us input ramp, then 0 to 5 mA

.include spice/bohea_rail.spice

.param precharge=0

* input ramp and its impedance
Vsupply supply 0 pwl(0 0 10u {vdd})
Rsupply supply supply_wire 1
Lsupply supply_wire vin 1n

* reference ramping with the input, or already up
* With precharge=1 vref is at its value from the start, so the initial
* operating point charges the filter before vin ramps (Design review of the
* first cut, finding R2).
Vreference reference 0 pwl(0 {precharge * vref} 10u {vref})
Rreference reference vref 10k

* Continuous mode
* chop and chop_clk held low through a logic driver's 1 kOhm.
Vchop chop_drive 0 dc 0
Rchop chop_drive chop 1k
Vchop_clock chop_clock_drive 0 dc 0
Rchop_clock chop_clock_drive chop_clk 1k

* regulator, vsense at the load
xdut vin 0 vref vout vout chop chop_clk bohea_rail

* load step at 2 ms
Iload vout 0 pwl(0 0 2m 0 2.001m 5m)

* copy of the mirror resistors
* l=62 as in the amplifier; 0.1 V across it gives its resistance.
Vcopy copy 0 0.1
XRcopy copy 0 0 sky130_fd_pr__res_high_po_0p69 l=62

.control
set num_threads=1
save v(vin) v(vout) v(vref) v(xdut.ref_f) v(xdut.xea.diode_source) v(xdut.xea.output_source) i(vcopy)
* The 50 ns step resolves a 1.5 MHz limit cycle for the ringing figure.
echo "startup: 2.5 ms transient on a 10 us input ramp, 50 ns step at most"
tran 1u 2.5m 0 50n

* guard figures at both loads
* The tail is both mirror halves' resistor drops over the copy's resistance.
* A failed measure keeps the value set before it, which fails the guard.
let tail = (2 * v(vin) - v(xdut.xea.diode_source) - v(xdut.xea.output_source)) * -i(vcopy) / 0.1
let offset = v(vout) - v(vref)
let tail_no_load = 0
let tail_full_load = 0
let offset_no_load = 1
let offset_full_load = 1
meas tran tail_no_load find tail at=2m
meas tran tail_full_load find tail at=2.5m
meas tran offset_no_load find offset at=2m
meas tran offset_full_load find offset at=2.5m
let tail_0ma_ua = tail_no_load * 1e6
let tail_5ma_ua = tail_full_load * 1e6
let offset_0ma_mv = offset_no_load * 1e3
let offset_5ma_mv = offset_full_load * 1e3
print tail_0ma_ua tail_5ma_ua offset_0ma_mv offset_5ma_mv

* operating-point guard
if tail_no_load < 1u | tail_full_load < 1u
  echo "startup: error, the amplifier tail is dead"
  quit 1
end
if abs(offset_no_load) > 50m | abs(offset_full_load) > 50m
  echo "startup: error, the output is not regulating"
  quit 1
end

* final no-load value
let final = -1
meas tran final find v(vout) at=2m
if final < 0
  echo "startup: error, the final no-load output was not found"
  quit 1
end

* settling into 15 mV
let settle_error = abs(v(vout) - final)
let settle = -1
meas tran settle when settle_error=15m cross=last from=0 to=2m
if settle < 0
  echo "startup: error, the output never entered the 15 mV band"
  quit 1
end
let settle_us = settle * 1e6

* overshoot above the final value
let peak = -1
meas tran peak max v(vout) from=0 to=2m
if peak < 0
  echo "startup: error, the output peak was not found"
  quit 1
end
let overshoot_mv = (peak - final) * 1e3
if overshoot_mv < 0
  let overshoot_mv = 0
end

* error at both loads
let error_mv = abs(offset_0ma_mv)
if abs(offset_5ma_mv) > error_mv
  let error_mv = abs(offset_5ma_mv)
end
print settle_us overshoot_mv error_mv

* Start-up waveforms for the datasheet
set wr_singlescale
set wr_vecnames
wrdata startup.txt v(vin) v(vout)
echo "startup: wrote startup.txt, vin and vout against time"

* start-up clamp release
* The timer lets the clamp go over some tens of us. While it still conducts,
* the loop holds it off with an input error of its current over gm1, so vout
* lags ref_f. The release is taken as the first time after the input ramp
* that vout comes within 10 mV of ref_f, when the clamp carries about 1 uA.
let shortfall = v(xdut.ref_f) - v(vout)
let release = -1
meas tran release when shortfall=10m fall=1 from=10u
if release < 10u
  echo "startup: error, vout never comes within 10 mV of ref_f"
  quit 1
end
let clamp_release_us = release * 1e6
print clamp_release_us

* Output for the ringing figure
wrdata ringing_vout.txt v(vout)

* Ringing spans
* One row an event: the clamp's release, up to the load step at 2 ms, and
* the load step, up to the end of the run.
set release_time = "$&release"
setplot new
let event = vector(2)
let event_time = vector(2)
let span_end = vector(2)
let event_time[0] = $release_time
let span_end[0] = 2m
let event_time[1] = 2m
let span_end[1] = 2.5m
wrdata ringing_spans.txt event_time span_end
echo "startup: wrote ringing_vout.txt and ringing_spans.txt, vout and the events for the ringing figure"
.endc

.end
