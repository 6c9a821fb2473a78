Quiescent current after a 10 us input ramp

.include spice/bohea_rail.spice

* input ramp and its impedance
* Ramp the input, since a bare operating point can land in the zero-current
* state of the self-biased bias.
Vsupply supply 0 pwl(0 0 10u {vdd})
Rsupply supply supply_wire 1
Lsupply supply_wire vin 1n

* reference ramping with the input
Vreference reference 0 pwl(0 0 10u {vref})
Rreference reference vref 10k

* Continuous mode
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
save v(vin) v(vout) v(vref) v(xdut.xea.diode_source) v(xdut.xea.output_source) i(vcopy) i(vsupply)
echo "iq: 1 ms transient on a 10 us input ramp"
tran 1u 1m

* guard figures at the end
* The tail is both mirror halves' resistor drops over the copy's resistance.
* A failed measure keeps the value set before it, which fails the guard.
let tail = (2 * v(vin) - v(xdut.xea.diode_source) - v(xdut.xea.output_source)) * -i(vcopy) / 0.1
let offset = v(vout) - v(vref)
let tail_end = 0
let offset_end = 1
meas tran tail_end find tail at=1m
meas tran offset_end find offset at=1m
let tail_ua = tail_end * 1e6
let offset_mv = offset_end * 1e3
print tail_ua offset_mv

* operating-point guard
if tail_end < 1u | abs(offset_end) > 50m
  echo "iq: error, the regulator is dead or not regulating at the end"
  quit 1
end

* input current at the end
* 1 ms is about eight time constants of the reference filter.
let supply_current = -i(vsupply)
let supply_end = -1
meas tran supply_end find supply_current at=1m
if supply_end < 0
  echo "iq: error, the input current at the end was not found"
  quit 1
end
let iq_ua = supply_end * 1e6
print iq_ua
.endc

.end
