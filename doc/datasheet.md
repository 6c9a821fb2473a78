# bohea-rail datasheet

<!-- Written by scripts/datasheet.tcl (make datasheet) from datasheet.in.md and build/signoff/bohea_rail/spec/values.csv. Edit the template, not this file. -->

bohea-rail is a capacitor-less 1.2 V linear regulator on SKY130 for the VCO and charge pump of a clock-and-data-recovery PLL. You feed it 1.6 V to 1.98 V and a 1.2 V reference, and it gives you 0 to 5 mA at 1.2 V from -40 C to 125 C with 100 pF on chip and no capacitor outside. Its error amplifier is a single stage with a long-channel nfet pair (200/10 per side) in unity-gain feedback, so no divider multiplies the pair's flicker noise, and the reference reaches the pair through an RC filter of about 2 MOhm and 60 pF. The integrated output noise from 100 Hz to 100 kHz stays under 15 uVrms at every corner.

## Block diagram

```
 vin ──┬──────────────────┬───────────────────────────┬─────────────
       │                  │                           │
  ┌────┴─────┐  vbn  ┌────┴──────┐   gate       ┌─────┴──────┐
  │ ldo_bias ├──┬───►│  ldo_ea   ├─────────────►│  ldo_pass  ├──┬── vout ──► load
  │ beta mult│  │    │ nfet pair │              │ pfet pass  │  │
  │ start-up │  │    │ lvt load  │              │ Cc+Rz(load)│  │
  └────┬─────┘  │    │ folded out│              │ 100 pF     │  │
       │        │    └─┬───┬───┬─┘              │ bleed      │  │
       │        │ ref_f│   │   └─ fb ◄─ vsense ─└─────┬──────┘  │
       │        │      │   │ fold, mirror             │  (vsense tied at the load)
       │        │  ┌───┴───┴────┐                     │
       │        └─►│  ldo_chop  │◄── chop, chop_clk   │
       │           │ chopped    │◄── fb               │
       │           │ auxiliary  │                     │
       │           └───┬────────┘                     │
 vref ─┼──►┌───────────┴┐                             │
       │   │ ldo_filter │ ref_f                       │
       │   │ R + 60 pF  │                             │
 vss ──┴───┴────────────┴─────────────────────────────┴─────────────
```

| block | what it does |
|---|---|
| ldo_bias | beta multiplier with a start-up injector; 2.5 uA units on vbn |
| ldo_filter | 2.2 MOhm of res_high_po and 60 pF of MIM between vref and the pair |
| ldo_ea | nfet input pair, degenerated lvt mirror, folded output branch to the pass gate, start-up clamp, pull-up on vsense |
| ldo_pass | pfet pass device of 3 mm, Miller Cc with a nulling resistance that follows the load, 100 pF output MIM, 98 uA bleed |
| ldo_chop | chopper-stabilising path for the chopped mode: a chopped auxiliary pair, an integrator and a nulling transconductor into the amplifier's summing nodes; chopper phases and a missing-clock detector made from chop_clk |

## Pins

| pin | direction | what you connect |
|---|---|---|
| vin | supply | 1.6 V to 1.98 V |
| vss | ground | 0 V |
| vref | input | 1.2 V from the bandgap, through at most 10 kOhm |
| vout | output | the VCO and charge pump; 1.2 V, 0 to 5 mA |
| vsense | input | vout, at the load |
| chop | input | logic, 0 V or 1.8 V: high selects the chopped mode |
| chop_clk | input | logic, 0 V or 1.8 V, 50 % duty, 0.5 MHz to 1.2 MHz (610 kHz nominal); low when unused |

## Operating conditions

| condition | minimum | maximum | unit |
|---|---|---|---|
| input voltage vin | 1.6 | 1.98 | V |
| junction temperature | -40 | 125 | C |
| load current | 0 | 5 | mA |
| reference vref | 1.2 | 1.2 | V |
| load capacitance beyond the 100 pF on chip | 0 | 20 | pF |

## Electrical characteristics

Minimum and maximum are taken over the five corners: tt (1.8 V, 27 C), slow_cold (ss, 1.6 V, -40 C, high passives), fast_hot (ff, 1.98 V, 125 C, low passives), sf_cold (sf, 1.6 V, -40 C, high passives) and fs_hot (fs, 1.98 V, 125 C, low passives). Typical is tt. The source column says where each figure comes from:

- **extracted, run E**: `signoff run signoff/bohea_rail.toml`, with ldo_ea and ldo_bias extracted from their layouts (capacitance only) and ldo_filter and ldo_pass as schematics.
- **model, run E**: the Verilog-A model in the same run, its parameters taken from block runs at each corner by the command bench model_psrr.

Accuracy figures are the 3-sigma bounds of 40 mismatch samples at each corner; typical is the middle of tt's two bounds.

| parameter | conditions | min | typ | max | unit | source |
|---|---|---|---|---|---|---|
| integrated output noise | 100 Hz to 100 kHz, 5 mA | 10.6 | 12.3 | 14.6 | uVrms | extracted, run E |
| supply rejection | 10 kHz, 5 mA | 41.4 | 43.5 | 45.2 | dB | extracted, run E |
| supply rejection of the model | 10 kHz, 5 mA | 41.7 | 43.8 | 45.4 | dB | model, run E |
| model less transistors, supply rejection | 10 kHz, 5 mA | 0.236 | 0.236 | 0.340 | dB | model, run E |
| phase margin | no load | 58.1 | 59.7 | 62.4 | deg | extracted, run E |
| phase margin | 1 mA | 66.6 | 69.1 | 70.3 | deg | extracted, run E |
| phase margin | 5 mA | 67.3 | 69.8 | 70.9 | deg | extracted, run E |
| phase margin | no load, 20 pF at vout | 55.1 | 56.4 | 58.9 | deg | extracted, run E |
| gain margin | no load | 8.97 | 9.44 | 10.5 | dB | extracted, run E |
| gain margin | 1 mA | 11.5 | 11.5 | 13.5 | dB | extracted, run E |
| gain margin | 5 mA | 12.1 | 12.1 | 14.4 | dB | extracted, run E |
| gain margin | 1 mA, 20 pF at vout | 11.4 | 11.4 | 13.2 | dB | extracted, run E |
| gain margin | 5 mA, pull-down held at half its current | 12.7 | 12.7 | 13.8 | dB | extracted, run E |
| load-step excursion | 0.5 to 5 mA and back, 1 us edges | 43.8 | 51.1 | 58.2 | mV | extracted, run E |
| load-step excursion | as above, 20 pF at vout | 43.6 | 51.4 | 58.5 | mV | extracted, run E |
| ringing after a load edge | from 10 us after each edge, 1 us windows | 0.00000565 | 0.00000819 | 0.00000819 | mV | extracted, run E |
| ringing after start-up | from 10 us after the clamp's release, 1 us windows | 0.000991 | 0.00255 | 0.00643 | mV | extracted, run E |
| output less vref | no load, 3 sigma of mismatch | -1.20 | 1.21 | 4.95 | mV | extracted, run E |
| output less vref | 5 mA, 3 sigma of mismatch | -4.52 | 0.930 | 4.70 | mV | extracted, run E |
| output error after start-up | 0 and 5 mA, no mismatch | 1.32 | 1.32 | 2.54 | mV | extracted, run E |
| input current | no load, bleed included; tt only | - | 125 | - | uA | extracted, run E |
| start-up time to within 15 mV | 10 us vin ramp, vref ramping | 494 | 608 | 743 | us | extracted, run E |
| start-up overshoot | 10 us vin ramp, vref ramping | 0 | 0 | 0.00100 | mV | extracted, run E |
| start-up overshoot | 10 us vin ramp, vref up before vin | 0 | 0.001000 | 0.00100 | mV | extracted, run E |
| bias start-up time | 10 us vin ramp | 6.48 | 6.96 | 8.81 | us | extracted, run E |
| amplifier 1/f corner | amplifier alone, gate held at its 5 mA level | 4.79 | 5.50 | 6.28 | kHz | extracted, run E |
| amplifier load gm over pair gm | noise-weighted | 0.249 | 0.249 | 0.265 |  | extracted, run E |

### Chopped mode

With chop high and chop_clk running, ldo_chop runs beside the amplifier. Its rows come from the same run, with ldo_ea and ldo_bias extracted and ldo_chop as a schematic; all but the 1/f corner are at tt only. ngspice has no periodic noise analysis, so both noise rows are estimates from .noise with the choppers held in one phase, the 1/f of the devices inside the choppers folded around the odd harmonics of 610 kHz.

| parameter | conditions | min | typ | max | unit | source |
|---|---|---|---|---|---|---|
| amplifier 1/f corner, chopped | amplifier alone, gate held at its 5 mA level, estimate | 0.505 | 0.573 | 0.898 | kHz | extracted core, run E |
| integrated output noise, chopped | 100 Hz to 100 kHz, 5 mA, estimate; tt only | - | 12.5 | - | uVrms | extracted core, run E |
| phase margin, chopped | no load, choppers held; tt only | - | 59.6 | - | deg | extracted core, run E |
| gain margin, chopped | no load, choppers held; tt only | - | 9.45 | - | dB | extracted core, run E |
| vref less output, chopped | 5 mA, clock running, read 115 us to 148 us after chop rises, no mismatch; tt only | - | 1.26 | - | mV | extracted core, run E |
| ripple at vout | 5 mA, 610 kHz clock, 20 periods less the trend; tt only | - | 52.4 | - | uV | extracted core, run E |
| shift from charge injection | 5 mA, clocked against held phases, read 115 us to 148 us after chop rises; tt only | - | 1.05 | - | mV | extracted core, run E |
| input current, chopped | no load, clock running, bleed included; tt only | - | 146 | - | uA | extracted core, run E |
| vout excursion at a mode change | chop toggled, clock stopped and restarted, 5 mA; tt only | - | 7.28 | - | mV | extracted core, run E |

Both the output error, with vout below vref, and the injection shift are read before the reference filter has settled from chop's rise (its time constant is about 130 us). As it settles, vout moves further below vref and the shift grows.

The long sweeps on the model (PSRR and noise from 10 Hz to 10 MHz, vin ripple in the time domain, load-step trains) are in the guide Model sweeps, with their own runs.

## Typical curves

All at tt with the core extracted, from `make curves`, which runs the benches through `signoff sim` and draws them with scripts/plot_curves.tcl; each plot names its run below it.

- The supply rejection falls from 70 dB at 100 Hz to 43.5 dB at 10 kHz and is gone above the loop's crossover, near 2 MHz. Near 10 MHz the rejection is about -2 dB, so vout carries about 1.3 times the ripple on vin, and its lowest point is about -3 dB near 5 MHz. Keep the supply clean there.
- Below the filter's pole, about 1.2 kHz, the output noise density is the filter resistor's, about 0.2 uV/sqrt(Hz); above it the density falls to the amplifier's white level, about 25 nV/sqrt(Hz), with its 1/f noise between.
- The loop gain crosses 0 dB near 1.6 MHz at every load. The nulling resistance follows the load, so above the crossover the gain keeps falling and is 9 dB (no load) to 12 dB (5 mA) below 0 dB where the phase passes -180 degrees; the key gives both margins.
- At start-up, vout stays at 0 V until the start-up clamp lets go, about 0.2 ms after vin, then follows the filtered reference and settles within 15 mV by 0.61 ms at tt.

| | |
|---|---|
| ![Supply rejection against frequency](psrr_vs_frequency.png) | ![Output noise density](output_noise_density.png) |
| ![Loop gain and phase at 0, 1 and 5 mA](loop_gain.png) | ![Load step](load_step.png) |
| ![Start-up on a 10 us ramp](startup.png) | |

Layouts of the drawn cells, from `make layout-pictures`:

| ldo_ea, 175.1 x 135.5 um | ldo_bias, 24 x 90 um |
|---|---|
| ![ldo_ea layout](ldo_ea_layout.png) | ![ldo_bias layout](ldo_bias_layout.png) |

## Application

- **vsense.** Tie vsense to vout at the load, with its own wire, so the loop regulates where the current is drawn. Left open, a pull-up of about 0.2 uA on vsense turns the pass device off: in the case dr9_vsense_open of `make crossings` (schematic) vout is under 0.1 mV at 1 ms, after a peak of up to 352 mV during the input ramp, before the bias runs.
- **Load capacitance.** vout carries 100 pF on chip. You may add up to 20 pF at the load: the phase margin and the load step above are also signed off with 20 pF. The phase margin with 20 pF is least at no load, -40 C and low passives, a crossing that the five corners do not reach: 46.7 degrees at sf and 1.6 V, and the gain margin over those crossings is 8.3 dB or more (extracted, `signoff run signoff/bohea_rail_low_passives.toml`). Do not add a large capacitor outside: the loop is compensated for its own output capacitance.
- **Reference.** Drive vref from a 1.2 V source of at most 10 kOhm. The filter's 2 MOhm sets a time constant of about 130 us, so vout follows a step of vref slowly; start-up takes up to 0.75 ms.
- **Supply.** The input current at no load is mostly the bleed, 98 uA at tt; the bias and the amplifier draw about 26 uA, and ldo_chop about 22 uA more while the chopped mode runs. The table above gives both modes' figures. The start-up rows hold for the 10 us vin ramp: a slower vin ramp with vref already up fails at the cold corners as the input dip does (vin_dip below), so vout follows vin above 1.2 V until the amplifier has headroom.
- **Chopped mode.** Drive chop and chop_clk from 1.8 V logic. chop_clk may start and stop at any time: ldo_chop returns to rest within 4 us to 10 us of the last clock edge, and starts again on the next edges, so you never get the chopped mode without its clock. Tie both low if you do not use the chopped mode; the regulator is then exactly the continuous one.

## Unmet and open items

Every item still open in the sign-off, with its best figure and reason, as signoff/pending lists it:

- `bohea_rail:spec:chopped_ripple`: chopped mode at tt, schematic of ldo_chop: 52.4 uV peak-to-peak less the trend against 20 uV. Supply spikes from the timing section's edges and a sawtooth of about 12 uV from the input switches' net charge on ref_f remain after three attempts (make-before-break choppers, a filtered timing supply, ref- and fb-side dummies), recorded in the note "Chopped-mode ripple"
- `bohea_rail:spec:chopped_injection_shift`: chopped mode at tt, schematic of ldo_chop: the clocked mean sits 1.05 mV from the held phases' mean against the 1 mV budget, read 115 us to 148 us after chop rises, before the reference filter has settled, with vout below vref; as the filter settles vout moves further below vref and the shift grows; the input switches leave about 0.5 fC on ref_f at each edge, which the 2.2 MOhm filter resistor turns into the shift (note "Chopped-mode ripple")
- `chopped_corners`: the chopped mode's own rows (output noise, phase and gain margin, output error, ripple, injection shift, mode change) run at tt only; its 1/f corner runs at the five corners. The clocked transient at the other corners is not run yet
- `chopped_accuracy`: accuracy over mismatch in the chopped mode (each sample's error as the mean of its two held phases, Design review of the architecture, finding CR5) and the clocked mismatch set as a make target are not built yet
- `chop_layout`: ldo_chop is a schematic only: its layout, DRC, LVS and extracted runs are not drawn yet, and its noise estimate reads the schematic's device names, which an extracted netlist would renumber
- `vin_dip`: outside CI, on the schematic: design-review case DR7 with vin dipping to 1.3 V overshoots by 368.5 mV at ss_cold_low, 396.0 mV at sf_cold_low and 144.0 mV at ff_passives_high against 120 mV; the release replica cannot tell 1.3 V from 1.6 V at sf_cold under mismatch, three attempts are in the note "Input dip at the cold corners"

The stretch goals that are printed but gate nothing: the supply rejection stretch of 46 dB is missed (worst corner in the table above); the noise stretch of 15 uVrms is met.
