Output accuracy at 0 mA and 5 mA

.include spice/bohea_rail.spice

* input supply and its impedance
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

* load for the sweep
Iload vout 0 0

* copy of the mirror resistors
* l=62 as in the amplifier; 0.1 V across it gives its resistance.
Vcopy copy 0 0.1
XRcopy copy 0 0 sky130_fd_pr__res_high_po_0p69 l=62

.control
set num_threads=1
save v(vin) v(vout) v(vref) v(xdut.xea.diode_source) v(xdut.xea.output_source) v(xdut.ea_fold) v(xdut.xea.tail) i(vcopy)
echo "accuracy: DC sweep of the load, 0 mA and 5 mA"
let points = 0
dc Iload 0 5m 5m

* both operating points present
* A sweep that fails leaves no vout, and points keeps its 0.
let points = length(v(vout))
if points < 2
  echo "accuracy: error, the sweep did not reach both operating points"
  quit 1
end

* tail current and error
* The tail is both mirror halves' resistor drops over the copy's resistance.
let tail = (2 * v(vin) - v(xdut.xea.diode_source) - v(xdut.xea.output_source)) * -i(vcopy) / 0.1
let error = v(vout) - v(vref)
let tail_0ma_ua = tail[0] * 1e6
let tail_5ma_ua = tail[1] * 1e6
let error_0ma_mv = error[0] * 1e3
let error_5ma_mv = error[1] * 1e3
print tail_0ma_ua tail_5ma_ua error_0ma_mv error_5ma_mv

* ref device headroom at both points
* The folding node less the tail (Design review of the first cut, finding NR1).
let vds_ref = v(xdut.ea_fold) - v(xdut.xea.tail)
let vds_ref_0ma_mv = vds_ref[0] * 1e3
let vds_ref_5ma_mv = vds_ref[1] * 1e3
print vds_ref_0ma_mv vds_ref_5ma_mv

* operating-point guard
* Check each point's tail, since a DC point can land in the zero-current
* state of the self-biased bias.
if tail[0] < 1u | tail[1] < 1u | abs(error[0]) > 50m | abs(error[1]) > 50m
  echo "accuracy: error, an operating point is dead or not regulating"
  quit 1
end
.endc

.end
