Supply rejection at 10 kHz and 5 mA

.include spice/bohea_rail.spice

.param iload=5m

* Supply through its source impedance
* .op and .ac take the dc value; the 10 us edge is the start-up ramp.
Vsupply supply 0 dc {vdd} ac 1 pwl(0 0 10u {vdd})
Lsource supply source_mid 1n
Rsource source_mid vin 1

* Reference through 10 kOhm
Vreference reference 0 dc {vref}
Rreference reference vref 10k

* Continuous mode
* chop and chop_clk held low through a logic driver's 1 kOhm.
Vchop chop_drive 0 dc 0
Rchop chop_drive chop 1k
Vchop_clock chop_clock_drive 0 dc 0
Rchop_clock chop_clock_drive chop_clk 1k

* Regulator with vsense tied at the load
xdut vin 0 vref vout vout chop chop_clk bohea_rail
Iload vout 0 dc {iload}

* Copy of the mirror resistor
* l=62 as in the amplifier; the tail is the drop across both mirror resistors
* over its resistance, read at 0.1 V.
Vresistor resistor_top 0 dc 0.1
xresistor resistor_top 0 0 sky130_fd_pr__res_high_po_0p69 l=62

.control
set num_threads=1
save v(vin) v(vref) v(vout) v(xdut.xea.diode_source) v(xdut.xea.output_source) v(xdut.ea_fold) v(xdut.xea.tail) i(vresistor)

* Operating point guard
* Void the run on a dead bias, which reads as high rejection (Design review of
* the architecture, finding DR8).
echo "psrr: operating point at 5 mA"
op
let resistor_ohm = 0.1 / abs(i(vresistor))
let tail_ua = 1e6 * (2 * v(vin) - v(xdut.xea.diode_source) - v(xdut.xea.output_source)) / resistor_ohm
let offset_mv = 1e3 * (v(vout) - v(vref))
print tail_ua offset_mv
if tail_ua < 1
  echo "psrr: error, amplifier tail current under 1 uA, the bias is dead"
  quit 1
end
if abs(offset_mv) > 50
  echo "psrr: error, output more than 50 mV from the reference"
  quit 1
end

* Ref device headroom
* The folding node less the tail, which must stay above 0.3 V (Design review
* of the first cut, finding NR1).
let vds_ref_mv = 1e3 * (v(xdut.ea_fold) - v(xdut.xea.tail))
print vds_ref_mv

* Input to output at 10 kHz
* Take the input at the vin pin, after the source impedance.
echo "psrr: AC run at 10 kHz"
ac lin 1 10k 10k
let psrr_db = -db(v(vout) / v(vin))
print psrr_db

* Rejection curve for the datasheet
* A second sweep after psrr_db is printed, so the figure stays the 10 kHz one.
echo "psrr: AC run from 10 Hz to 100 MHz"
ac dec 20 10 100meg
let rejection_db = -db(v(vout) / v(vin))
set wr_singlescale
set wr_vecnames
wrdata supply_rejection.txt rejection_db
echo "psrr: wrote supply_rejection.txt, rejection in dB against frequency"
.endc

.end
