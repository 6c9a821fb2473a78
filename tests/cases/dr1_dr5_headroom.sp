Input pair headroom at 5 mA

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

* copy of the mirror resistors
* l=62 as in the amplifier; 0.1 V across it gives its resistance.
Vcopy copy 0 0.1
XRcopy copy 0 0 sky130_fd_pr__res_high_po_0p69 l=62

.control
set num_threads=1
save v(vin) v(vout) v(vref) v(xdut.gate) v(xdut.xea.tail) v(xdut.ea_fold) v(xdut.ea_mirror) v(xdut.xea.diode_source) v(xdut.xea.output_source) i(vcopy)
echo "dr1_dr5_headroom: operating point at 5 mA"
let tail = 0
let offset = 1
op

* tail current and offset
* The tail is both mirror halves' resistor drops over the copy's resistance.
* A failed operating point leaves tail and offset at values that fail the guard.
let tail = (2 * v(vin) - v(xdut.xea.diode_source) - v(xdut.xea.output_source)) * -i(vcopy) / 0.1
let offset = v(vout) - v(vref)
let tail_ua = tail * 1e6
let offset_mv = offset * 1e3
print tail_ua offset_mv

* operating-point guard
if tail < 1u | abs(offset) > 50m
  echo "dr1_dr5_headroom: error, the operating point is dead or not regulating"
  quit 1
end

* Vds of the input pair and the gate's room
* The Headroom section of the bohea-rail architecture leaves the fb device
* 180 mV and the ref device 0.3 V (Design review of the architecture, finding
* DR1, and of the first cut, finding NR1). The gate must stay 0.3 V or more
* above vss for the sink.
let vds_fb_mv = (v(xdut.ea_mirror) - v(xdut.xea.tail)) * 1e3
let vds_ref_mv = (v(xdut.ea_fold) - v(xdut.xea.tail)) * 1e3
let tail_node_mv = v(xdut.xea.tail) * 1e3
let gate_mv = v(xdut.gate) * 1e3
print vds_fb_mv vds_ref_mv tail_node_mv gate_mv
.endc

.end
