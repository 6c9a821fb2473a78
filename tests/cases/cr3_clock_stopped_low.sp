Chopped mode with the clock stopped low

.include spice/bohea_rail.spice

.param chop_frequency=610k
.param period={1 / chop_frequency}

* input and its impedance
Vsupply supply 0 dc {vdd}
Lsupply supply supply_wire 1n
Rsupply supply_wire vin 1

* reference through 10 kOhm
Vreference reference 0 dc {vref}
Rreference reference vref 10k

* mode pins through a logic driver's 1 kOhm
* chop rises at 2 us and chop_clk runs at 610 kHz from 4 us, then stops
* low in the middle of a low half-period near 100 us, so the stop adds
* no edge (Design review of the architecture, finding CR3).
Vchop chop_drive 0 dc 0 pwl(0 0 2u 0 2.001u 1.8)
Rchop chop_drive chop 1k
Vfree_clock free_clock 0 dc 0 pulse(0 1.8 4u 1n 1n {0.5 * period - 1n} {period})
.param stop_time={4u + 58.75 * period}
Bchop_clock chop_clock_drive 0 v = (time > stop_time) ? 0 : v(free_clock)
Rchop_clock chop_clock_drive chop_clk 1k

* regulator at 5 mA
xdut vin 0 vref vout vout chop chop_clk bohea_rail
Iload vout 0 dc 5m

.csparam stop = {stop_time}

.control
set num_threads=1
save v(vout) v(xdut.xchop.enable)

* continuous operating point
* With no clock edge yet, the path rests and the regulator is the continuous one.
op
let continuous_v = v(vout)
set continuous_value = "$&continuous_v"
let rest_enable_v = v(xdut.xchop.enable)
print continuous_v rest_enable_v
if rest_enable_v > 0.5
  echo "cr3_clock_stopped_low: error, the path runs at the operating point with no clock"
  quit 1
end

* clock running, then stopped low
echo "cr3_clock_stopped_low: clocked run to 180 us"
tran 2n 180u 0 10n
meas tran running_enable find v(xdut.xchop.enable) at=90u
meas tran rest_time when v(xdut.xchop.enable)=0.9 fall=last
let rest_after_stop_us = 1e6 * (rest_time - stop)
meas tran final_vout avg v(vout) from=170u to=180u
let continuous_difference_mv = 1e3 * (final_vout - $continuous_value)
meas tran final_enable avg v(xdut.xchop.enable) from=170u to=180u
print running_enable rest_after_stop_us continuous_difference_mv final_enable
if running_enable < 1
  echo "cr3_clock_stopped_low: error, the path did not run with the clock"
  quit 1
end
.endc

.end
