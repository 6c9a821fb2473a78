# Design-review cases

These decks cover the design-review findings that no CI row covers, and run outside CI. `noise/` holds a test input of the noise integrator, and `chopped_noise/` one of the chopped noise estimate: a deck of three resistors with 1/f noise into a buffer, which you run from that folder with `ngspice -b resistor_chain.sp`, and the table it writes. In it r1 stands for a device inside the choppers and r3 for the filter resistor, each with its columns, and r2 for another amplifier device, which has no column and counts through the total only.

Each deck in the table below has the benches' form: it loads no models, includes `spice/bohea_rail.spice` and takes `{vdd}` and `{vref}` from the corner, so it runs through `signoff sim`. You run one case at one corner with

    make netlists
    signoff sim tests/cases/crossings.toml dr7_precharged_filter --corner tt

and every case at tt, ss_cold_low, sf_cold_low and ff_passives_high, with the crossings of the benches, with `make crossings`. The results of the last run are in the document "Crossings of the ranges".

Every case carries the benches' operating-point guard, which voids the run when the amplifier tail current is under 1 uA and, except in dr9_vsense_open, when vout is more than 50 mV from vref at the guard's time.

| case | finding | prints | holds when |
|---|---|---|---|
| dr1_dr5_headroom | DR1, DR5, NR1: input pair and gate headroom at 5 mA | vds_fb_mv (mirror minus tail), vds_ref_mv (fold minus tail), gate_mv | vds_fb_mv at least 180, vds_ref_mv at least 300 and gate_mv at least 300, from the Headroom table of the architecture |
| dr7_precharged_filter | DR7: start-up with ref_f already at 1.2 V | overshoot_mv above the value at 1.5 ms, ref_f_peak_mv | overshoot_mv at most 120, as the startup_overshoot row |
| dr7_vin_dip | DR7: vin dips to 1.3 V for 100 us after start-up, no load | overshoot_mv above the value at 1.5 ms, ref_f_peak_mv | overshoot_mv at most 120 |
| dr8_bias_off | DR8: vbn held near vss from the bench through 100 Ohm | vbn_mv, tail_ua, offset_mv | the run is voided by the guard (ngspice exits 1) |
| dr9_vsense_open | DR9: vsense open on a 10 us input ramp, no load | vout_end_mv and vsense_end_mv at 1 ms, vout_peak_mv | vout_end_mv under 100: vout falls towards 0 V, not to vin |
| cr3_clock_stopped_high | CR3: chop high, chop_clk running at 610 kHz from 4 us, then stopped high near 100 us, 5 mA | rest_after_stop_us (enable's last fall after the stop), continuous_difference_mv (vout at 170 us to 180 us less the continuous operating point), final_enable | rest_after_stop_us at most 12, final_enable near 0 V |
| cr3_clock_stopped_low | CR3: as above, stopped low | the same | the same |
| cr3_clock_absent_start | CR3: chop high and chop_clk low from the start of a 10 us input ramp, no load, to 1.5 ms | enable_peak_mv, vout_error_mv at 1.45 ms to 1.5 ms, tail_ua | enable_peak_mv well under a gate threshold (300 mV), vout_error_mv within 15 |

dr7_vin_dip at ss_cold_low, sf_cold_low and ff_passives_high misses now and stays in as a listed miss in `signoff/pending`. dr7_precharged_filter is also a row of the sign-off, as the startup bench with precharge = 1.
