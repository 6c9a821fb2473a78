Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. They worked concrete cases through it by hand and reported only faults they could show. A second review of the plan added SR1 and SR2. Findings N1 to N3 were found later, in the first-cut simulations, and changed the plan. The first cut was then reviewed as netlists over the five corners (R1 to R3), with the plan's next steps (NR1 to NR5), and the folded output branch that R1 called for was reviewed before it was built (FR1 to FR4). The drawn core was then read as netlists and waveforms (RV1 to RV3), and the chopped mode's plan was reviewed before design work (CR1 to CR5).

Each result below comes from the sign-off of the schematics alone (``make schematic-signoff``, the same figures as ``signoff run signoff/bohea_rail.toml`` before the core was drawn), or from the named case in ``tests/cases`` run by ``make crossings``, and says which. SR1, NR3, NR4 and NR5 are covered by the drawn core and name their runs: ``signoff run signoff/bohea_rail.toml`` with ldo_ea and ldo_bias extracted, and ``signoff run signoff/ldo_ea.toml``. The corners are tt (1.8 V, 27 C), slow_cold (ss, 1.6 V, -40 C, high passives), fast_hot (ff, 1.98 V, 125 C, low passives), sf_cold (sf, 1.6 V, -40 C, high passives) and fs_hot (fs, 1.98 V, 125 C, low passives).

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 26 26

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covering run and result now
   * - DR1
     - A pfet_01v8 mirror load has no headroom at slow_cold, so the fb device enters triode.
     - blocks regulation
     - pfet_01v8_lvt mirror and bias pfets, with res_high_po source degeneration; headroom counts body effect.
     - dr1_dr5_headroom at ss_cold_low and sf_cold_low (make crossings): fb device Vds 273 and 186 mV, budget 180 mV. Met. startup and accuracy met at slow_cold and sf_cold.
   * - DR2
     - A 400 um^2 input device puts the 1/f corner at 30 to 40 kHz.
     - blocks ea_flicker_corner
     - Input devices of 200/10 (2000 um^2), mirror of 15 um^2 in lvt (25/0.6).
     - ea_noise, core extracted, gate held where the regulator holds it (RV3): 4.8 to 6.3 kHz, worst at fast_hot, limit 10 kHz. Met at the five corners and at every crossing (8.3 kHz at most).
   * - DR3
     - gm3/gm1 rises to 0.33 to 0.36 at fast_hot.
     - blocks ea_gm_ratio
     - Source degeneration of the mirror, 0.27 at tt.
     - ea_noise, core extracted, with the standing source and sink counted (FR1): 0.249 to 0.265, worst at slow_cold. Met.
   * - DR4
     - gm1 is about 122 uS at slow_cold, so PSRR misses the stretch row there.
     - costs margin
     - gm1 budget of 135 uS at tt.
     - ea_noise: gm1 126.5 uS at tt, 104.2 uS at slow_cold, 102.9 uS at sf_cold. psrr 43.6 dB at tt, so the 46 dB stretch row misses at tt too.
   * - DR5
     - At slow_cold the pass device is subthreshold at the plan's Vsg, and a gate pulled down to the tail takes the ref device out of saturation.
     - blocks regulation at slow_cold
     - The first cut's 5 mm at L = 0.18 um did not hold it (R1). The pass device is now 3 mm at L = 0.3 um behind the folded output branch.
     - psrr at sf_cold: ref device Vds 738 mV with the gate at 0.39 V. Met (R1).
   * - DR6
     - The phase margin at no load left out the pass gate capacitance and the mirror pole.
     - blocks phase_margin at 0 mA
     - Miller Cc of 11.6 pF with Rz of 6.6 kOhm at no load (RV1, LP1), bleed of 98 uA at tt, cut from 120 uA to pay for the chopped mode (note "Bleed for the chopped mode").
     - stability, core extracted (signoff run signoff/bohea_rail.toml): 58.1 to 62.4 degrees at 0 mA, worst at sf_cold. iq 124.5 uA at tt, 146.3 uA with the chopped mode running. Met.
   * - DR7
     - With the filter already charged, the output follows vin to 1.5 to 1.65 V during start-up.
     - blocks startup_overshoot in those cases
     - Start-up clamp released by a replica of the fb half with its gate on ref_f.
     - With the filter precharged: row startup_overshoot_precharged, 0.001 mV at most since ldo_chop went in, whose input switches conduct before vin rises and discharge part of the filter (note "Input chopper before vin rises"); 24.4 to 77.5 mV before. Met (R2). dr7_vin_dip (make crossings): 67.5 mV at tt, but 368.5 mV at ss_cold_low, 396.0 mV at sf_cold_low and 144.0 mV at ff_passives_high against 120 mV. Missed, listed in signoff/pending (note "Input dip at the cold corners").
   * - DR8
     - A failed operating point with a dead bias passes noise, PSRR and quiescent current.
     - blocks the check itself
     - Every deck measures the tail current and vout minus vref and voids the run below 1 uA or beyond 50 mV.
     - dr8_bias_off (make crossings): the run is voided at every corner tried. Met.
   * - DR9
     - An open vsense sits at 0 V and drives vout to vin.
     - hazard to the VCO
     - A pull-up of about 0.2 uA on fb turns the pass device off.
     - dr9_vsense_open (make crossings): vout is 0.028 mV or less at 1 ms. Met. It peaks at up to 352 mV (ff_passives_high) during the input ramp, before the bias runs.
   * - DR10
     - The amplifier wired as a buffer through fb latches.
     - blocks the ea rows' meaning
     - ea_noise first tied gate to ref. It now holds gate through 1 Ohm at the voltage that the real pass block needs for 5 mA and drives fb through 10 kOhm open loop, so nothing can latch (RV3).
     - ea_noise prints tail current, the offset that nulls the gate current, and the gate voltage; the pull-down and cascode are in the bench's amplifier. Met at the five corners.
   * - DR11
     - A gate near vin at no load puts the mirror's output device in triode at fast_hot.
     - blocks accuracy_no_load at fast_hot if reached
     - Pass device at L = 0.3 um, whose leakage at Vsg = 0.5 V is 126 uA at fs_hot, under the bleed, so the gate rests about 0.5 V below vin.
     - accuracy at 0 mA: 3-sigma bound within 4.5 mV at every corner, limit 15 mV. Met.
   * - DR12
     - The filter's noise was budgeted at the nominal MIM.
     - cosmetic
     - Budget of 9.9 uV for the filter.
     - noise: 10.6 to 14.6 uVrms over the corners, worst at fast_hot. Met, also the 15 uV stretch row.
   * - SR1
     - No run puts the extracted core into the binding noise and PSRR rows, so both pass on schematics.
     - blocks the rows' meaning
     - ldo_ea and ldo_bias are drawn in Magic, and their layout keys with capacitance extraction replace the schematics in signoff/bohea_rail.toml. Each has a configuration of kind analog.
     - signoff run signoff/bohea_rail.toml, core extracted: output_noise 14.6 uVrms worst (14.6 on the schematic), psrr 41.41 dB worst at slow_cold (41.45 at sf_cold on the schematic). Met. Every other row met too.
   * - SR2
     - A VCO's own decoupling on vout adds to the 100 pF and removes the phase margin.
     - blocks phase_margin with real loads
     - The datasheet allows at most 20 pF at vout. stability and loadstep run with none and with 20 pF.
     - Core extracted, signoff run signoff/bohea_rail.toml: phase_margin_load_capacitance 55.1 degrees worst, at sf_cold and no load, load_step_load_capacitance 58.5 mV. signoff run signoff/bohea_rail_low_passives.toml: 46.7 degrees at sf, 1.6 V, -40 C, low passives and no load (LP1). Met.
   * - N1
     - At L = 0.15 um the pass device leaks more than the bleed at fast_hot, so the output rises to 1.27 V with no load.
     - blocks regulation at fast_hot
     - L = 0.18 um in the first cut, 0.3 um now (note "Pass device leakage at fast_hot").
     - regulation at fast_hot: 1.6 mV, at fs_hot 3.1 mV. Met.
   * - N2
     - Rz with the gate capacitance makes vout inductive, and the loop crosses unity again near 50 MHz at 5 mA.
     - blocks stability at load
     - Cz across Rz in the first cut; since RV1, Rz falls to about 0.27 kOhm at 5 mA and Cz is gone. stability judges the smallest margin over every crossing (note "Nulling-resistor resonance at full load").
     - stability, core extracted: one unity crossing at every corner and load. Met.
   * - N3
     - At slow_cold and 5 mA the ref device leaves saturation and couples supply ripple into ref_f.
     - blocks psrr at slow_cold
     - None for the first cut after three attempts (note "Supply rejection at slow_cold"); the folded output branch (R1).
     - Ended by the folded output branch (R1). psrr: 41.5 dB at slow_cold. Met.
   * - R1
     - At 1.6 V and -40 C the first cut's pass gate sits 79 mV (slow_cold) and 26 mV (sf_cold) above the tail, so the ref device nears triode and couples the gate's ripple into ref_f.
     - blocks psrr, regulation and accuracy_full_load
     - Folded output branch in ldo_ea: the ref device's drain is the folding node about 0.3 V below vin, a pfet cascode carries the difference current to gate, and a degenerated sink loads it. Pass device 3 mm at L = 0.3 um. sf_cold and fs_hot are corners of the limits.
     - psrr 41.45 to 45.39 dB, worst at sf_cold. regulation 1.1 to 3.1 mV. accuracy 3-sigma within 4.9 mV. Met at all five corners. With fb held 50 mV above or below ref, exploratory operating points of the schematic through signoff sim put the gate 246 mV below vin at most (fs_hot) and at 0 V at every corner, inside the budgets of vin less 0.4 V and 0.3 V.
   * - R2
     - With ref_f already at 1.2 V when vin ramps, the ref device's channel charge lands on the filter and the output overshoots 198 mV at tt.
     - blocks startup_overshoot in that case
     - A timer in ldo_ea holds the clamp 130 us to 290 us after vin starts to ramp, so the kick decays first (note "Start-up with the filter already charged"). The filter is unchanged.
     - Row startup_overshoot_precharged, the startup bench with precharge = 1: 24.4 to 77.5 mV, worst at sf_cold. Met.
   * - R3
     - ldo_filter, ldo_ea and ldo_pass were typed out by a generator, so the schematics were not what a designer edits.
     - cosmetic
     - The generator and its [[rebuilt]] entries are removed. The .sch files are the sources, with the reason for each size beside its device.
     - xschem/ holds only schematics and symbols; make netlists builds every cell from them.
   * - NR1
     - A gate floor of tail plus 0.15 V does not hold PSRR; 40 dB needs about 0.27 V of ref-device Vds.
     - blocks psrr
     - The floor is 0.3 V of ref-device Vds at 5.1 mA, met by R1. The psrr and accuracy benches print it.
     - psrr: 738 mV at sf_cold, 782 mV at slow_cold. accuracy: 699 mV or more over every sample. Met.
   * - NR2
     - The corners test 1.6 V only at -40 C; ss at 27 C missed PSRR.
     - blocks psrr outside CI
     - make crossings adds ss and sf at 1.6 V at 27 C and 125 C, and sf and fs with their passives swapped.
     - make crossings: psrr 41.8 dB or more at every crossing, 43.2 to 43.5 dB at ss and sf at 1.6 V, 27 C and 125 C. Met. ea_noise now holds the gate where the regulator holds it (RV3) and meets its flicker corner at every crossing, 8.3 kHz at most.
   * - NR3
     - The model's amplifier parameters, taken with the gate at 1.2 V, differ from the loop's at sf_cold.
     - blocks model_psrr
     - Each block is biased where the regulator holds it at 5.1 mA.
     - signoff run signoff/bohea_rail.toml: the command bench model_psrr biases ldo_pass at 5 mA of load and ldo_ea with its gate at the pass block's voltage for it (0.390 V at sf_cold, 0.775 V at tt), with vbn from ldo_bias, and the model carries the gate's supply current. model_psrr: 0.24 to 0.34 dB, worst at sf_cold. Met.
   * - NR4
     - ldo_ea's analog configuration with vbn held at its tt value judges another amplifier.
     - the row passes on the wrong circuit
     - ldo_ea's configuration lists ldo_bias and biases vbn from it with the real loads.
     - signoff run signoff/ldo_ea.toml: ea_flicker_corner on the extracted ldo_ea and ldo_bias, with ldo_pass's schematic as the load on gate and vbn, and the gate held at its 5 mA level, 5.46 kHz at tt, 5.20 kHz at slow_cold, 6.25 kHz at fast_hot. Met, SIGNOFF PASS.
   * - NR5
     - Under a layout fault only nets labelled in the top cell can be probed, so every run would void.
     - the layout fault proves nothing
     - Nets that a deck probes inside ldo_ea have whole names (tail, fold, mirror, diode_source, output_source, standing_bias, standing_source, sink_bias, sink_source) to be labelled on metal; the layout fault must move a figure or fail LVS.
     - The nine nets, cascode and fold_level are labelled on metal in ldo_ea's top cell. signoff run signoff/ldo_ea.toml: the layout fault joined_mirror_wells fails LVS (34 nets in the layout against 35), and the circuit fault narrow_input_pair moves ea_flicker_corner to 13.8 to 14.8 kHz. Both caught.
   * - FR1
     - A 6 uA sink and standing source add about 0.12 each to the load gm ratio at sf_cold.
     - blocks ea_gm_ratio
     - Standing current of about 2.5 uA over 0.2 V of degeneration, mirror at 0.2, and a switched pull-down of about 5 uA that acts only when the folding node collapses (note "Pull-down through the compensation capacitor").
     - ea_noise at sf_cold: mirror 0.200, standing source 0.039, sink 0.037, total 0.275. loadstep: 43.5 to 58.3 mV. Met.
   * - FR2
     - A sink sized for the cold corner puts Iq at 147.7 uA before the cascode bias and reference branch.
     - costs margin
     - Standing current of 2.5 uA; the reference branches and the cascode bias run at 1.25 uA each.
     - iq: 124.5 uA at tt with the bleed cut for the chopped mode, 146.3 uA with the chopped mode running. Met.
   * - FR3
     - vbn's ripple, copied into the sink and the standing source, puts a supply current on the gate.
     - blocks model_psrr, costs margin on psrr
     - The standing source and the sink are copied from one reference branch: Mpa's diode sets the standing bias, and Mpb copies it into Mnb's diode, which sets the sink.
     - psrr 43.6 dB at tt and 41.45 dB at sf_cold, 2.2 dB apart, of which the gm1 ratio (126.5 uS against 102.9 uS) explains 1.8 dB and high passives the rest. Met. model_psrr (signoff run signoff/bohea_rail.toml) takes the gate's current from vin and from vbn, with vbn's ripple from the bias block, and holds the model within 0.32 dB of the transistors. Met.
   * - FR4
     - The folding node rests 0.3 V below vin while the mirror diode drops 0.47 V to 0.85 V, so the mirror's output device carries less than the diode.
     - costs margin on accuracy
     - A cascode on the mirror's diode side (Mc3) holds M3's drain at the folding level, so M3 and M4 see the same Vds (note "Mirror size at sf_cold").
     - regulation (one nominal sample) 1.1 to 1.9 mV at tt, slow_cold and fast_hot, 2.3 mV at sf_cold and 3.1 mV at fs_hot, over the 2 mV target there: at 125 C the lvt mirror's Vsg falls to about 0.25 V and Mc3 leaves saturation. The accuracy rows hold with 4.9 mV at 3 sigma.
   * - RV1
     - The gain margin is 3.0 to 5.4 dB at 1 and 5 mA with the core extracted: above Rz's zero the loop gain stays near 0 dB up to the phase crossover at 8 to 14 MHz.
     - costs margin, hazard in the CDR's jitter band
     - Rz follows the load. A triode pfet_01v8 Mt lies across the fixed Rz, and its gate comes from a diode fed by a replica of the pass device less a copy of the bleed, so Mt is off at no load and its conductance grows with the load's gm. Rz is about 6.6 kOhm at 0 mA, 0.76 kOhm at 1 mA and 0.28 kOhm at 5 mA at tt. Cz is removed (note "Gain margin at load").
     - Rows gain_margin and gain_margin_load_capacitance, signoff run signoff/bohea_rail.toml with the core extracted: 9.0 to 14.4 dB over 0, 1 and 5 mA at every corner, worst 9.0 dB at fast_hot and no load, and 10.1 dB with 20 pF (fast_hot, no load). phase_margin 58.1 degrees worst (sf_cold, 0 mA), 55.1 with 20 pF. psrr 41.41 dB worst. Met.
   * - RV2
     - The switched pull-down limit-cycles at about 1.5 MHz after the start-up clamp releases, 80 to 100 mV peak-to-peak.
     - hazard to the VCO
     - The comparator and switch are replaced by a pull-down whose current follows the deficit of the cascode current below a threshold of about a third of its rest value, through a mirror and an RC pole near 300 kHz, up to 2.9 uA at tt (notes "Pull-down pole and start-up ringing" and "Pull-down mirror leakage at 125 C"). No hysteresis.
     - Rows startup_ringing and startup_ringing_precharged (from 10 us after the clamp's release, taken as the time vout comes within 10 mV of ref_f, to 2 ms, and from 10 us after the load step): 0.006 mV worst, at fast_hot. load_step_ringing and load_step_ringing_load_capacitance: under 0.00001 mV. Met. The same startup bench read 135 mV at tt on the switched pull-down.
   * - RV3
     - ea_noise held the gate at 1.2 V, above the folding level at 1.6 V and 125 C, so the crossings judged an amplifier whose cascode had left saturation.
     - the row's meaning at the crossings
     - ea_noise holds the gate through 1 Ohm at the voltage that ldo_pass needs for 5 mA, found in the same run, and nulls the pair's offset so the gate current is zero, as model_psrr's amplifier block does.
     - ea_noise, core extracted: 1/f corner 4.8 to 6.3 kHz, gm ratio 0.249 to 0.265. make crossings, schematic: 3.7 to 8.3 kHz over the thirteen crossings, worst at ff_cold_high, where the earlier bench read up to 24.3 kHz. Met; the crossings item is off signoff/pending.
   * - CR1
     - The auxiliary pair's input chopper is a switched-capacitor resistor that adds Rf/Rsc of the filter's noise power, which a held-phase .noise cannot see.
     - costs margin
     - Rsc of at least 3 Rf, chopping near 610 kHz, and the noise estimate adds Rf/Rsc times the filter resistor's contribution.
     - ldo_chop's auxiliary gates switch about 110 fF each (chopped_output_noise at tt, read from the devices' capacitances), so Rsc is 7.4 MOhm, 3.4 times Rf. chopped_output_noise, an estimate from .noise with the choppers held, core extracted: 12.5 uVrms at tt against 12.3 uVrms in the continuous mode. ea_flicker_corner_chopped, the same estimate on the amplifier alone: 0.51 to 0.90 kHz over the five corners, worst at slow_cold. Met.
   * - CR2
     - Cc, Rz or Cz alone cannot reach a 10 dB gain margin without losing phase margin at no load or PSRR.
     - blocks phase_margin or psrr on every passive route
     - The zero follows the load (RV1). Cc is 11.6 pF and Rz 6.6 kOhm at no load (LP1).
     - As RV1: 9.0 dB worst, phase margin 58.1 degrees worst (55.1 with 20 pF), psrr 41.41 dB worst. Met.
   * - CR3
     - With chop high and chop_clk stopped, the unchopped auxiliary pair puts 23 to 60 uV of output noise on vout.
     - blocks output_noise in that state
     - A missing-clock detector in ldo_chop returns it to rest.
     - cr3_clock_stopped_high, cr3_clock_stopped_low and cr3_clock_absent_start (make crossings, schematic): at tt, ss_cold_low, sf_cold_low and ff_passives_high the path rests 5.5 us to 7.1 us after the clock stops high or low, and vout is then within 2.4 mV of the continuous operating point; with chop high and no clock, enable peaks at 76 mV at most during start-up and vout ends within 2.4 mV of vref. Met.
   * - CR4
     - A pull-down with hysteresis shifts vout by about 40 mV and takes PSRR to 16.8 dB; a smooth one multiplies the loop gain by 1 + k while it conducts.
     - costs margin
     - No hysteresis. The pull-down's pole near 300 kHz keeps its gain at the phase crossover small: at most 0.05 from 2.7 to 7.9 MHz in a trial on the extracted core with the old Rz.
     - stability with the pull-down held at half its largest current by a current into the pass gate (rows gain_margin_pulldown_held at 1 and 5 mA, gain_margin_pulldown_held_no_load at tt, slow_cold and sf_cold, signoff run signoff/bohea_rail.toml): 10.1 to 13.8 dB. Met. A current at fold cannot hold the pull-down on, since at DC the loop answers it with the pair's difference current. At 1.98 V and 125 C with no load the cascode conducts in reverse before the pull-down conducts, so there is no held case there. The phase margin with the pull-down held at no load is 46.0 degrees at tt and 53.1 at the cold corners; it is printed, not a row, since the state lasts only while the gate slews.
   * - CR5
     - Clocked transients for the chopped mode's accuracy over mismatch take about 37 minutes of CI.
     - blocks the CI time aim
     - Each sample's chopped error is the mean of two held-phase operating points; one clocked transient per corner gives ripple, injection shift and mode change.
     - One clocked transient of the whole regulator at tt (chopped_clocked, chopped_mode_change) gives the output error, ripple, injection shift, supply current and mode changes. Open: the held-phase accuracy over mismatch and the clocked mismatch set are not built yet, and the clocked transient runs at tt only (signoff/pending items chopped_accuracy and chopped_corners).
   * - LP1
     - At -40 C, low passives, 20 pF and no load, the phase margin was 39.2 degrees. The crossover rises, the pass gate's pole does not.
     - blocks phase_margin
     - Cc 11.6 pF, Rz 7 kOhm.
     - bohea_rail_low_passives: 46.7 degrees. Met.
