Start-up with the reference filter already charged

.include spice/bohea_rail.spice

* input ramp and its impedance
Vsupply supply 0 pwl(0 0 10u {vdd})
Rsupply supply supply_wire 1
Lsupply supply_wire vin 1n

* reference already up
* Hold vref at 1.2 V from the start, so the initial operating point charges
* ref_f before the amplifier wakes (Design review of the architecture,
* finding DR7).
Vreference reference 0 {vref}
Rreference reference vref 10k

* continuous mode
* chop and chop_clk held low through a logic driver's 1 kOhm.
Vchop chop_drive 0 dc 0
Rchop chop_drive chop 1k
Vchop_clock chop_clock_drive 0 dc 0
Rchop_clock chop_clock_drive chop_clk 1k

* regulator, vsense at the load
xdut vin 0 vref vout vout chop chop_clk bohea_rail

* copy of the mirror resistors
* l=62 as in the amplifier; 0.1 V across it gives its resistance.
Vcopy copy 0 0.1
XRcopy copy 0 0 sky130_fd_pr__res_high_po_0p69 l=62

.control
set num_threads=1
save v(vin) v(vout) v(vref) v(xdut.ref_f) v(xdut.xea.diode_source) v(xdut.xea.output_source) i(vcopy)
echo "dr7_precharged_filter: 1.5 ms transient on a 10 us input ramp"
tran 1u 1.5m

* guard figures at the end
* The tail is both mirror halves' resistor drops over the copy's resistance.
* A failed measure keeps the value set before it, which fails the guard.
let tail = (2 * v(vin) - v(xdut.xea.diode_source) - v(xdut.xea.output_source)) * -i(vcopy) / 0.1
let offset = v(vout) - v(vref)
let tail_end = 0
let offset_end = 1
meas tran tail_end find tail at=1.5m
meas tran offset_end find offset at=1.5m
let tail_ua = tail_end * 1e6
let offset_mv = offset_end * 1e3
print tail_ua offset_mv

* operating-point guard
if tail_end < 1u | abs(offset_end) > 50m
  echo "dr7_precharged_filter: error, the regulator is dead or not regulating at the end"
  quit 1
end

* overshoot above the final value
* The start-up row allows 120 mV.
let final = -1
let peak = -1
let ref_f_peak = -1
meas tran final find v(vout) at=1.5m
meas tran peak max v(vout) from=0 to=1.5m
meas tran ref_f_peak max v(xdut.ref_f) from=0 to=1.5m
if final < 0 | peak < 0 | ref_f_peak < 0
  echo "dr7_precharged_filter: error, the final value or a peak was not found"
  quit 1
end
let overshoot_mv = (peak - final) * 1e3
if overshoot_mv < 0
  let overshoot_mv = 0
end
let ref_f_peak_mv = ref_f_peak * 1e3
print overshoot_mv ref_f_peak_mv
.endc

.end
