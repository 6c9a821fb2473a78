Start-up with chop high and no clock

.include spice/bohea_rail.spice

* input ramp and its impedance
Vsupply supply 0 pwl(0 0 10u {vdd})
Rsupply supply supply_wire 1
Lsupply supply_wire vin 1n

* reference ramping with the input
Vreference reference 0 pwl(0 0 10u {vref})
Rreference reference vref 10k

* mode pins through a logic driver's 1 kOhm
* chop is high from the start and chop_clk never moves, so the missing-clock
* detector must keep the path at rest through the whole start-up (Design
* review of the architecture, finding CR3).
Vchop chop_drive 0 dc 1.8
Rchop chop_drive chop 1k
Vchop_clock chop_clock_drive 0 dc 0
Rchop_clock chop_clock_drive chop_clk 1k

* regulator at no load
xdut vin 0 vref vout vout chop chop_clk bohea_rail

* copy of the mirror resistors
* l=62 as in the amplifier; 0.1 V across it gives its resistance.
Vcopy copy 0 0.1
XRcopy copy 0 0 sky130_fd_pr__res_high_po_0p69 l=62

.control
set num_threads=1
save v(vout) v(vref) v(vin) v(xdut.xchop.enable) v(xdut.xea.diode_source) v(xdut.xea.output_source) i(vcopy)
echo "cr3_clock_absent_start: start-up on a 10 us ramp to 1.5 ms"
tran 20n 1.5m 0 200n
meas tran enable_peak max v(xdut.xchop.enable)
let enable_peak_mv = 1e3 * enable_peak
meas tran vout_end avg v(vout) from=1.45m to=1.5m
meas tran vref_end avg v(vref) from=1.45m to=1.5m
let vout_error_mv = 1e3 * (vout_end - vref_end)
print enable_peak_mv vout_error_mv

* operating-point guard at the end
meas tran vin_end find v(vin) at=1.5m
meas tran diode_end find v(xdut.xea.diode_source) at=1.5m
meas tran output_end find v(xdut.xea.output_source) at=1.5m
meas tran copy_end find i(vcopy) at=1.5m
let tail_ua = 1e6 * (2 * vin_end - diode_end - output_end) * abs(copy_end) / 0.1
print tail_ua
if tail_ua < 1
  echo "cr3_clock_absent_start: error, amplifier tail current under 1 uA, the bias is dead"
  quit 1
end
.endc

.end
