# bohea-rail datasheet

@generated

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
@row output_noise | integrated output noise | 100 Hz to 100 kHz, 5 mA | extracted, run E
@row psrr | supply rejection | 10 kHz, 5 mA | extracted, run E
@row model_psrr_level | supply rejection of the model | 10 kHz, 5 mA | model, run E
@row model_psrr | model less transistors, supply rejection | 10 kHz, 5 mA | model, run E
@row phase_margin iload=0.0 | phase margin | no load | extracted, run E
@row phase_margin iload=0.001 | phase margin | 1 mA | extracted, run E
@row phase_margin iload=0.005 | phase margin | 5 mA | extracted, run E
@row phase_margin_load_capacitance iload=0.0 | phase margin | no load, 20 pF at vout | extracted, run E
@row gain_margin iload=0.0 | gain margin | no load | extracted, run E
@row gain_margin iload=0.001 | gain margin | 1 mA | extracted, run E
@row gain_margin iload=0.005 | gain margin | 5 mA | extracted, run E
@row gain_margin_load_capacitance iload=0.001 | gain margin | 1 mA, 20 pF at vout | extracted, run E
@row gain_margin_pulldown_held iload=0.005 | gain margin | 5 mA, pull-down held at half its current | extracted, run E
@row load_step | load-step excursion | 0.5 to 5 mA and back, 1 us edges | extracted, run E
@row load_step_load_capacitance | load-step excursion | as above, 20 pF at vout | extracted, run E
@row load_step_ringing | ringing after a load edge | from 10 us after each edge, 1 us windows | extracted, run E
@row startup_ringing | ringing after start-up | from 10 us after the clamp's release, 1 us windows | extracted, run E
@row accuracy_no_load | output less vref | no load, 3 sigma of mismatch | extracted, run E
@row accuracy_full_load | output less vref | 5 mA, 3 sigma of mismatch | extracted, run E
@row regulation | output error after start-up | 0 and 5 mA, no mismatch | extracted, run E
@row quiescent_current | input current | no load, bleed included | extracted, run E
@row output_startup | start-up time to within 15 mV | 10 us vin ramp, vref ramping | extracted, run E
@row startup_overshoot | start-up overshoot | 10 us vin ramp, vref ramping | extracted, run E
@row startup_overshoot_precharged | start-up overshoot | 10 us vin ramp, vref up before vin | extracted, run E
@row bias_startup | bias start-up time | 10 us vin ramp | extracted, run E
@row ea_flicker_corner | amplifier 1/f corner | amplifier alone, gate held at its 5 mA level | extracted, run E
@row ea_gm_ratio | amplifier load gm over pair gm | noise-weighted | extracted, run E

### Chopped mode

With chop high and chop_clk running, ldo_chop runs beside the amplifier. Its rows come from the same run, with ldo_ea and ldo_bias extracted and ldo_chop as a schematic; all but the 1/f corner are at tt only. ngspice has no periodic noise analysis, so both noise rows are estimates from .noise with the choppers held in one phase, the 1/f of the devices inside the choppers folded around the odd harmonics of 610 kHz.

| parameter | conditions | min | typ | max | unit | source |
|---|---|---|---|---|---|---|
@row ea_flicker_corner_chopped | amplifier 1/f corner, chopped | amplifier alone, gate held at its 5 mA level, estimate | extracted core, run E
@row chopped_output_noise | integrated output noise, chopped | 100 Hz to 100 kHz, 5 mA, estimate | extracted core, run E
@row chopped_phase_margin iload=0.0 | phase margin, chopped | no load, choppers held | extracted core, run E
@row chopped_gain_margin iload=0.0 | gain margin, chopped | no load, choppers held | extracted core, run E
@row chopped_output_error | vref less output, chopped | 5 mA, clock running, read 115 us to 148 us after chop rises, no mismatch | extracted core, run E
@row chopped_ripple | ripple at vout | 5 mA, 610 kHz clock, 20 periods less the trend | extracted core, run E
@row chopped_injection_shift | shift from charge injection | 5 mA, clocked against held phases, read 115 us to 148 us after chop rises | extracted core, run E
@row chopped_quiescent_current | input current, chopped | no load, clock running, bleed included | extracted core, run E
@row chopped_mode_change | vout excursion at a mode change | chop toggled, clock stopped and restarted, 5 mA | extracted core, run E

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

@pending

The stretch goals that are printed but gate nothing: the supply rejection stretch of 46 dB is missed (worst corner in the table above); the noise stretch of 15 uVrms is met.
