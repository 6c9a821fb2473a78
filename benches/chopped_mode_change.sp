Mode changes: chop toggled and chop_clk stopped and restarted, at 5 mA

.include spice/bohea_rail.spice

.param iload=5m
.param chop_frequency=610k
.param period={1 / chop_frequency}

* Supply through its source impedance
Vsupply supply 0 dc {vdd}
Lsource supply source_mid 1n
Rsource source_mid vin 1

* Reference through 10 kOhm
Vreference reference 0 dc {vref}
Rreference reference vref 10k

* Mode pins through a logic driver's 1 kOhm
* chop rises at 5 us, falls at 105 us and rises again at 155 us. chop_clk
* runs at 610 kHz with 1 ns edges from 2 us, stops high from the middle of
* its 156th high half-period (about 255 us) and restarts in the middle of a
* high half-period 50 us later, so the stop and the restart add no edge.
Vchop chop_drive 0 dc 0 pwl(0 0 5u 0 5.001u 1.8 105u 1.8 105.001u 0 155u 0 155.001u 1.8)
Rchop chop_drive chop 1k
Vfree_clock free_clock 0 dc 0 pulse(0 1.8 2u 1n 1n {0.5 * period - 1n} {period})
.param stop_time={2u + 155.25 * period}
.param restart_time={2u + 186.25 * period}
Bchop_clock chop_clock_drive 0 v = (time > stop_time && time < restart_time) ? 1.8 : v(free_clock)
Rchop_clock chop_clock_drive chop_clk 1k

* Regulator with vsense tied at the load
xdut vin 0 vref vout vout chop chop_clk bohea_rail
Iload vout 0 dc {iload}

.csparam stop = {stop_time}
.csparam restart = {restart_time}

.control
set num_threads=1
save v(vout) v(xdut.xchop.enable)

* Clocked run through five events
echo "chopped_mode_change: clocked run to 405 us"
tran 2n 405u 0 10n

* Excursion after each event
* vout's largest distance from its mean over the 2 us before the event, in
* the 50 us after it.
let worst_mv = 0
foreach event 5u 105u 155u $&stop $&restart
  let before = $event - 2u
  let after = $event + 50u
  meas tran level avg v(vout) from=$&before to=$event
  meas tran highest max v(vout) from=$event to=$&after
  meas tran lowest min v(vout) from=$event to=$&after
  let excursion_mv = 1e3 * max(highest - level, level - lowest)
  echo "chopped_mode_change: excursion after the event at $event s: $&excursion_mv mV"
  if excursion_mv > worst_mv
    let worst_mv = excursion_mv
  end
end
let mode_change_mv = worst_mv

* Rest and return
* The path rests after chop falls and after the clock stops, and runs again
* after chop rises and after the clock restarts.
let rest_check = 150u
meas tran enable_after_chop_low find v(xdut.xchop.enable) at=$&rest_check
let stop_check = stop + 20u
meas tran enable_after_stop find v(xdut.xchop.enable) at=$&stop_check
let run_check = 400u
meas tran enable_after_restart find v(xdut.xchop.enable) at=$&run_check
print mode_change_mv enable_after_chop_low enable_after_stop enable_after_restart
if enable_after_chop_low > 0.5
  echo "chopped_mode_change: error, the path still runs 45 us after chop fell"
  quit 1
end
if enable_after_stop > 0.5
  echo "chopped_mode_change: error, the path still runs 20 us after the clock stopped"
  quit 1
end
if enable_after_restart < 1
  echo "chopped_mode_change: error, the path does not run again after the clock restarted"
  quit 1
end
.endc

.end
