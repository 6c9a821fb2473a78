Operating-point guard with the bias held off

.include spice/bohea_rail.spice

* input supply and its impedance
Vsupply supply 0 {vdd}
Rsupply supply supply_wire 1
Lsupply supply_wire vin 1n

* reference and its resistance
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

* full load
Iload vout 0 5m

* bias line held low
* Reach vbn by its node name, so the cells stay as they are. At 100 Ohm the
* start-up injector lifts it about 10 mV, far under a threshold.
Rhold xdut.vbn 0 100

* copy of the mirror resistors
* l=62 as in the amplifier; 0.1 V across it gives its resistance.
Vcopy copy 0 0.1
XRcopy copy 0 0 sky130_fd_pr__res_high_po_0p69 l=62

.control
set num_threads=1
save v(vin) v(vout) v(vref) v(xdut.vbn) v(xdut.xea.diode_source) v(xdut.xea.output_source) i(vcopy)
echo "dr8_bias_off: operating point at 5 mA with vbn held low"
let tail = 0
let offset = 1
op

* bias line level
let vbn_mv = v(xdut.vbn) * 1e3
print vbn_mv

* tail current and offset
* The tail is both mirror halves' resistor drops over the copy's resistance.
* A failed operating point leaves tail and offset at values that fail the guard.
let tail = (2 * v(vin) - v(xdut.xea.diode_source) - v(xdut.xea.output_source)) * -i(vcopy) / 0.1
let offset = v(vout) - v(vref)
let tail_ua = tail * 1e6
let offset_mv = offset * 1e3
print tail_ua offset_mv

* operating-point guard
* The guard must void this run, so a result is the case's failure (Design
* review of the architecture, finding DR8).
if tail < 1u | abs(offset) > 50m
  echo "dr8_bias_off: error, the operating point is dead or not regulating"
  quit 1
end
echo "dr8_bias_off: the guard passed a dead bias"
.endc

.end
