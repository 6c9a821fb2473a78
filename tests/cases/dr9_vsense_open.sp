Start-up with vsense left open

.include spice/bohea_rail.spice

* input ramp and its impedance
Vsupply supply 0 pwl(0 0 10u {vdd})
Rsupply supply supply_wire 1
Lsupply supply_wire vin 1n

* reference ramping with the input
Vreference reference 0 pwl(0 0 10u {vref})
Rreference reference vref 10k

* continuous mode
* chop and chop_clk held low through a logic driver's 1 kOhm.
Vchop chop_drive 0 dc 0
Rchop chop_drive chop 1k
Vchop_clock chop_clock_drive 0 dc 0
Rchop_clock chop_clock_drive chop_clk 1k

* regulator with vsense open
* Only the weak pull-up on fb sets vsense, so the pass device must turn off
* and vout fall towards 0 V, not rise to vin (Design review of the
* architecture, finding DR9).
xdut vin 0 vref vout vsense chop chop_clk bohea_rail

* copy of the mirror resistors
* l=62 as in the amplifier; 0.1 V across it gives its resistance.
Vcopy copy 0 0.1
XRcopy copy 0 0 sky130_fd_pr__res_high_po_0p69 l=62

.control
set num_threads=1
save v(vin) v(vout) v(vsense) v(xdut.xea.diode_source) v(xdut.xea.output_source) i(vcopy)
echo "dr9_vsense_open: 1 ms transient on a 10 us input ramp"
tran 1u 1m

* tail current at the end
* The tail is both mirror halves' resistor drops over the copy's resistance.
* A failed measure keeps the value set before it, which fails the guard.
let tail = (2 * v(vin) - v(xdut.xea.diode_source) - v(xdut.xea.output_source)) * -i(vcopy) / 0.1
let tail_end = 0
meas tran tail_end find tail at=1m
let tail_ua = tail_end * 1e6
print tail_ua

* tail guard
* Check the tail alone, since vout is meant to be far from vref here.
if tail_end < 1u
  echo "dr9_vsense_open: error, the amplifier tail is dead"
  quit 1
end

* output and vsense
* A failed measure keeps its sentinel of -10 V, below any node here.
let vout_end = -10
let vout_peak = -10
let vsense_end = -10
meas tran vout_end find v(vout) at=1m
meas tran vout_peak max v(vout) from=0 to=1m
meas tran vsense_end find v(vsense) at=1m
if vout_end < -9 | vout_peak < -9 | vsense_end < -9
  echo "dr9_vsense_open: error, an output value was not found"
  quit 1
end
let vout_end_mv = vout_end * 1e3
let vout_peak_mv = vout_peak * 1e3
let vsense_end_mv = vsense_end * 1e3
print vout_end_mv vout_peak_mv vsense_end_mv
.endc

.end
