Output noise at 5 mA

.include spice/bohea_rail.spice

.param iload=5m

* Supply through its source impedance
* .op and .noise take the dc value; the 10 us edge is the start-up ramp.
Vsupply supply 0 dc {vdd} pwl(0 0 10u {vdd})
Lsource supply source_mid 1n
Rsource source_mid vin 1

* Reference through 10 kOhm
* ac 1 makes it the noise analysis's input source, which .noise requires.
Vreference reference 0 dc {vref} ac 1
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
save v(vin) v(vref) v(vout) v(xdut.xea.diode_source) v(xdut.xea.output_source) i(vresistor)

* Operating point guard
* Void the run on a dead bias, which reads as a quiet output (Design review of
* the architecture, finding DR8).
echo "noise: operating point at 5 mA"
op
let resistor_ohm = 0.1 / abs(i(vresistor))
let tail_ua = 1e6 * (2 * v(vin) - v(xdut.xea.diode_source) - v(xdut.xea.output_source)) / resistor_ohm
let offset_mv = 1e3 * (v(vout) - v(vref))
print tail_ua offset_mv
if tail_ua < 1
  echo "noise: error, amplifier tail current under 1 uA, the bias is dead"
  quit 1
end
if abs(offset_mv) > 50
  echo "noise: error, output more than 50 mV from the reference"
  quit 1
end

* Output noise density
* ngspice runs no noise analysis under a save list, so the list is cleared.
* The post script integrates the file from 100 Hz to 100 kHz into noise_uvrms.
delete all
echo "noise: output noise from 10 Hz to 1 MHz"
noise v(vout) vreference dec 50 10 1meg
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata output_psd.txt onoise_spectrum
echo "noise: wrote output_psd.txt"
.endc

.end
