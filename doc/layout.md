# Layout of the core

You get the regulator's core, ldo_ea and ldo_bias, as Magic layouts drawn by two short scripts, `layout/ldo_ea.tcl` and `layout/ldo_bias.tcl`. Each places the kit's own device generators (`sky130::*_draw`) flat in one top cell and wires them by hand in metal 1 to 4, with no router. ldo_filter and ldo_pass stay schematics, as the architecture has them: they are mostly MIM and one large device. `make layouts` writes `build/layout/CELL.mag` and `CELL.gds`; `make layout-pictures` renders the two pictures below from those GDS files with `scripts/layout_png.py`.

Every row of `signoff run signoff/bohea_rail.toml` now simulates the extracted ldo_ea and ldo_bias (capacitance only, `parasitics = "c"`). The four estimated wire loads of the top level (gate, ref_f, vbn, vout) stay: each is a net between blocks, and none lay inside the drawn cells.

## Cells

| cell | size | area | wiring capacitance | drawn sign-off | row on the cell alone (extracted), worst |
|---|---|---|---|---|---|
| ldo_ea | 200.2 um by 135.5 um | 27,125 um^2 | 961.0 fF | `signoff run signoff/ldo_ea.toml`: SIGNOFF PASS, zero DRC errors in the KLayout deck and in Magic's full rules, LVS 51 devices and 8 ports match, both planted faults caught | ea_flicker_corner 6.25 kHz at fast_hot (5.46 at tt, 5.20 at slow_cold), at most 10 kHz, with the gate held at its 5 mA level |
| ldo_bias | 24.0 um by 90.0 um | 2,158 um^2 | 168.6 fF | `signoff run signoff/ldo_bias.toml`: SIGNOFF PASS, zero DRC errors, LVS 9 devices and 3 ports match | bias_startup 8.65 us at slow_cold (6.98 at tt, 6.62 at fast_hot), at most 20 us |

Area and wiring capacitance are the figures of those two runs. Antenna and density rules are not run by them.

ldo_ea's configuration lists ldo_bias too, so its bench biases vbn from the extracted ldo_bias, never from a held voltage, and takes ldo_pass's schematic as an included netlist, so gate carries the pass gate and vbn the bleed, as in the regulator (Design review of the architecture, finding NR4).

## ldo_ea

![ldo_ea layout](ldo_ea_layout.png)

| place (um, from the lower left) | what sits there |
|---|---|
| x 0 to 117.5, y 0 to 62.5 | input pair in its substrate ring: two rows of ten 25/10 fingers, ABBA over BAAB (A is M1, B is M2) with a vss dummy at each row end, drains and the one tail strap in the channel between the rows |
| x 117 to 174.5, y 0 to 48 | the other nfets in a second substrate ring: tail Mt, replica tail, replica pair, sink M7, the reference and bias branches, the pull-down's reference Mref and common gate Mcg, release sink and pull-up bias; R7 and R10 at the right |
| x 174.5 to 200, y 0 to 62.5 | the same ring's right end, past a tap column: the pull-down's diode Mdef, Mpull (three 10/1 fingers), Rs and Rf (twelve 40 um segments) |
| y 63 to 90 | pfet row above a drain channel and below a gate channel: every pfet in an n-well and n-tap ring of its own, since most have their body at their source; the mirror is M3 M4 M4 M3 between two dummies, each finger 12.5/0.6 in a well alike |
| y 91 to 135 | the poly resistors, straight segments of one width joined in metal 1: R3 and R4 side by side in one orientation above the mirror, the long reference resistors at the right, Crel among them |
| x 1 to 38, y 65 to 100 | the timer capacitor Ch |
| x 178 to 200, y 89 to 111 | the pull-down's filter capacitor Cf |

The pair's ref and fb gates run on matched tracks: ref near and fb far above the top row, the reverse below the bottom row, and one metal 3 riser of the same length for each. Outside the pair, ref goes on to the replica pair and fb to its pull-up, so extraction gives 112 fF on ref and 98 fF on fb; the couplings from the drains, fold to ref (19.6 fF) and mirror to fb (20.2 fF), are equal.

Labelled on metal in the top cell, so that benches and faults can probe them (Design review of the architecture, finding NR5):

| kind | nets |
|---|---|
| ports, in order | vin, vss, vbn, ref, fb, gate, fold, mirror |
| probed by benches | tail, diode_source, output_source, standing_bias, standing_source, sink_bias, sink_source, pulldown_source (the pull-down's current over Rs) |
| for debugging | cascode, fold_level, sense, deficit, pulldown |

Extracted capacitance to all other nets on the high-impedance nodes: fold 80.1 fF, mirror 77.8 fF, gate 25.1 fF, tail 118.1 fF.

## ldo_bias

![ldo_bias layout](ldo_bias_layout.png)

| place | what sits there |
|---|---|
| bottom, in a substrate ring | the unit device M1 in the middle of a 3 by 3 array of 20/1 units, the eight units of M2 around it, all facing one way; R1, one straight res_high_po_0p69 of 63 um, on the left; the start-up devices M7 and M8 below |
| top, in one n-well ring at vin | the mirror row M4 M3 M3 M4 (each pfet as two 8/4 halves), the pull-up pfets M5 and M6 above it |

Ports vin, vss and vbn are labelled in that order.

## Schematic against extracted core

Each row's worst figure over the five corners, from two runs of the same sources:

- schematic: `make schematic-signoff`, which runs `signoff run` on a copy of signoff/bohea_rail.toml without its layout entries (report in build/signoff/bohea_rail_schematic);
- extracted: `signoff run signoff/bohea_rail.toml`, with ldo_ea and ldo_bias extracted and ldo_filter, ldo_pass and ldo_chop as schematics (report in build/signoff/bohea_rail).

signoff marks the extracted run's rows "met on the schematic" because three of the five cells stay schematics. The table was made by `tclsh scripts/compare_runs.tcl build/signoff/bohea_rail_schematic/spec/table.md build/signoff/bohea_rail/spec/table.md`.

| Row | Limit | Unit | Schematic worst | Where | Extracted worst | Where | Extracted status |
|---|---|---|---|---|---|---|---|
| integrated output noise, 100 Hz to 100 kHz, at 5 mA, core extracted | at most 30 | uVrms | 14.623 | fast_hot | 14.633 | fast_hot | met on the schematic |
| stretch goal for the integrated output noise | at most 15 | uVrms | 14.623 | fast_hot | 14.633 | fast_hot | met on the schematic (stretch) |
| supply rejection at 10 kHz and 5 mA, core extracted | at least 40 | dB | 41.45 | sf_cold | 41.41 | slow_cold | met on the schematic |
| stretch goal for the supply rejection at 10 kHz | at least 46 | dB | 41.45 | sf_cold | 41.41 | slow_cold | missed on the schematic (stretch) |
| regulation loop phase margin at 0, 1 and 5 mA | at least 45 | deg | 61.031 | sf_cold iload=0.0 | 58.119 | sf_cold iload=0.0 | met on the schematic |
| largest output excursion for a 0.5 mA to 5 mA load step with 1 us edges, both directions | at most 120 | mV | 58.268 | sf_cold | 58.244 | slow_cold | met on the schematic |
| output minus reference at no load, untrimmed, 3 sigma of mismatch | at least -15, at most 15 | mV | 4.6066 | sf_cold, 3sigma of 40 samples | 4.9532 | sf_cold, 3sigma of 40 samples | met on the schematic |
| output minus reference at 5 mA, untrimmed, 3 sigma of mismatch | at least -15, at most 15 | mV | 4.3593 | sf_cold, 3sigma of 40 samples | 4.7036 | sf_cold, 3sigma of 40 samples | met on the schematic |
| input current with no load, bleed included, taken from a transient | at most 150 | uA | 124.53 | tt | 124.5 | tt | met on the schematic |
| error amplifier input-referred 1/f corner | at most 10 | kHz | 6.3504 | fast_hot | 6.2811 | fast_hot | met on the schematic |
| error amplifier's input-referred 1/f corner in the chopped mode, an estimate from .noise with the choppers held, since ngspice has no periodic noise analysis | at most 1 | kHz | 0.93876 | slow_cold | 0.89843 | slow_cold | met on the schematic |
| load gm over input pair gm, each load device weighted as in the amplifier's noise equation | at most 0.333 |  | 0.26534 | sf_cold | 0.26497 | slow_cold | met on the schematic |
| time from the start of the input ramp until the reference current is within 10% of its final value | at most 20 | us | 8.4226 | sf_cold | 8.8115 | sf_cold | met |
| reference current at the end of the start-up run, which rules out the zero-current state | at least 1 | uA | 1.7667 | sf_cold | 1.7752 | sf_cold | met |
| time from the start of the input ramp until the output is within 15 mV of its final value | at most 2000 | us | 743.1 | sf_cold | 742.58 | sf_cold | met on the schematic |
| largest output excursion above its final value during start-up | at most 120 | mV | 0.001 | fs_hot | 0.001 | fast_hot | met on the schematic |
| largest output error from the reference at 0 mA and 5 mA after start-up | at most 15 | mV | 1.316 | tt | 1.3211 | tt | met on the schematic |
| largest output error from the reference at 0 mA and 5 mA after start-up | at most 15 | mV | 2.4594 | sf_cold | 2.5399 | sf_cold | met on the schematic |
| noise integrator on a lone kit RC against kT/C | at least -5, at most 5 | % | -0.0063698 | fs_hot | -0.0063698 | fs_hot | met |
| Verilog-A model PSRR at 10 kHz minus the transistors' | at least -2, at most 2 | dB | 0.384 | sf_cold | 0.3404 | sf_cold | met on the schematic |
| regulation loop gain margin at 0, 1 and 5 mA, the least over every frequency where the phase passes -180 degrees | at least 6 | dB | 9.4225 | fast_hot iload=0.0 | 8.9748 | fast_hot iload=0.0 | met on the schematic |
| gain margin with the largest load capacitance that the datasheet allows, 20 pF | at least 6 | dB | 10.597 | fast_hot cload=2e-11 iload=0.0 | 10.058 | fast_hot cload=2e-11 iload=0.0 | met on the schematic |
| gain margin with the pull-down held at half its largest current by a current into the pass gate, so its own gain is in the loop (Design review of the architecture, finding CR4) | at least 6 | dB | 12.334 | tt iload=0.001 pulldown_hold=1 | 12.132 | fs_hot iload=0.001 pulldown_hold=1 | met on the schematic |
| gain margin at no load with the pull-down held at half its largest current | at least 6 | dB | 10.924 | tt iload=0.0 pulldown_hold=1 | 10.053 | tt iload=0.0 pulldown_hold=1 | met on the schematic |
| largest detrended peak-to-peak of vout over any 1 us window from 10 us after the start-up clamp's release and after the 5 mA load step | at most 2 | mV | 0.0068899 | fast_hot | 0.0064252 | fast_hot | met on the schematic |
| start-up ringing when vref is up before vin ramps, so the filter is already charged | at most 2 | mV | 0.0063089 | fast_hot precharge=1 | 0.0058848 | fast_hot precharge=1 | met on the schematic |
| largest detrended peak-to-peak of vout over any 1 us window from 10 us after each load edge | at most 2 | mV | 8.004e-06 | tt | 8.191e-06 | tt | met on the schematic |
| load step ringing with the largest load capacitance that the datasheet allows, 20 pF | at most 2 | mV | 7.815e-06 | tt cload=2e-11 | 7.624e-06 | tt cload=2e-11 | met on the schematic |
| phase margin with the largest load capacitance that the datasheet allows, 20 pF | at least 45 | deg | 57.849 | sf_cold cload=2e-11 iload=0.0 | 55.065 | sf_cold cload=2e-11 iload=0.0 | met on the schematic |
| load step with the largest load capacitance that the datasheet allows, 20 pF | at most 120 | mV | 58.486 | sf_cold cload=2e-11 | 58.456 | slow_cold cload=2e-11 | met on the schematic |
| start-up overshoot when vref is up before vin ramps, so the filter is already charged | at most 120 | mV | 0.001 | fs_hot precharge=1 | 0.001 | fast_hot precharge=1 | met on the schematic |
| Verilog-A model PSRR at 10 kHz and 5 mA, held to the psrr row's limit | at least 40 | dB | 41.823 | slow_cold | 41.664 | slow_cold | met on the schematic |
| integrated output noise from 100 Hz to 100 kHz at 5 mA in the chopped mode, an estimate from .noise with the choppers held, with the input chopper's switched-capacitor noise on the filter | at most 30 | uVrms | 12.484 | tt | 12.503 | tt | met on the schematic |
| phase margin at 0, 1 and 5 mA in the chopped mode, with the choppers held and the nulling path in the loop | at least 45 | deg | 62.547 | tt chopped=1 iload=0.0 | 59.595 | tt chopped=1 iload=0.0 | met on the schematic |
| gain margin at 0, 1 and 5 mA in the chopped mode, with the choppers held and the nulling path in the loop | at least 6 | dB | 10.158 | tt chopped=1 iload=0.0 | 9.4523 | tt chopped=1 iload=0.0 | met on the schematic |
| distance of vout's mean from vref at 5 mA with the clock running | at most 15 | mV | 1.258 | tt iload=0.005 | 1.265 | tt iload=0.005 | met on the schematic |
| peak-to-peak of vout less its trend over 20 clock periods at 5 mA with the clock running, edges included | at most 20 | uV | 54.929 | tt iload=0.005 | 52.432 | tt iload=0.005 | missed on the schematic |
| shift of vout's clocked mean from the mean of the two held phases, the switches' charge injection, at 5 mA | at most 1 | mV | 1.0394 | tt iload=0.005 | 1.0496 | tt iload=0.005 | missed on the schematic |
| input current at no load, bleed included, with the clock running | at most 150 | uA | 146.31 | tt iload=0.0 | 146.27 | tt iload=0.0 | met on the schematic |
| largest vout excursion at 5 mA when chop rises and falls and when the clock stops and restarts, against the load-step row's limit | at most 120 | mV | 5.869 | tt | 7.281 | tt | met on the schematic |

Every row that held on the schematic holds extracted, and the two chopped-mode rows that miss on the schematic, ripple and injection shift, miss extracted too. These moved by more than a few percent:

- Phase margin falls 2.9 degrees at sf_cold with no load (2.8 degrees with 20 pF), and 3.0 degrees in the chopped mode at tt. In schematic runs of the stability bench at sf_cold with the extracted grounded capacitance added inside ldo_ea one net at a time, made when the core was first drawn, fold cost 1.0 degree and mirror 0.7; all six of fold, mirror, tail, ref, fb and gate together cost 1.7. The rest was not traced to one net.
- The gain margin falls 0.4 dB at fast_hot with no load, to 9.0 dB, 0.9 dB with the pull-down held at tt and no load, to 10.1 dB, and 0.7 dB in the chopped mode at tt, to 9.5 dB. It was not traced to one net.
- The excursion at a mode change grows from 5.9 mV to 7.3 mV, against 120 mV.
- The chopped mode's ripple reads 54.9 uV on the schematic and 52.4 uV extracted; both miss the 20 uV row (note "Chopped-mode ripple").

## Planted faults

Both are patches in `tests/faults/` that signoff/ldo_ea.toml's `[[fault]]` entries apply to a copy of the project, which `make` then rebuilds. Both are caught in `signoff run signoff/ldo_ea.toml`.

| fault | slip | caught by |
|---|---|---|
| joined_mirror_wells (layout) | the four wells of the interdigitated mirror joined into one, as for a mirror with its bodies at vin, which shorts diode_source to output_source | lvs of ldo_ea: 34 nets in the layout against 35 |
| narrow_input_pair (circuit) | the input pair sized W = 20 um, fingers of 2.5 um, where 200 um was meant, in schematic and layout alike | ea_flicker_corner: 13.8 to 14.8 kHz against at most 10 kHz at all three corners |
