# bohea-rail

bohea-rail is a capacitor-less 1.2 V linear regulator on SKY130 for the VCO and charge pump of a clock-and-data-recovery PLL. It takes 1.6 V to 1.98 V, delivers 0 to 5 mA from -40 C to 125 C, and keeps its integrated output noise from 100 Hz to 100 kHz low. Its error amplifier is a single stage with a long-channel nfet_01v8 input pair (200/10 per side, 2000 um^2) in unity-gain feedback at 1.2 V, so no divider multiplies the pair's flicker noise. The reference is filtered by an RC of about 2 MOhm and 60 pF before it reaches the pair.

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

The pair's difference current reaches the pass gate through a folded output branch. The ref device's drain is the folding node, and a pfet cascode carries the mirror's output current less the ref device's, plus a standing current of about 2.5 uA, down to gate, where a degenerated sink loads it. The gate can therefore swing far below the pair's tail while the input devices stay saturated, which the pass device needs at 1.6 V and -40 C. In exploratory operating points of the schematic through `signoff sim`, the folding node sits 0.32 V (sf_cold) to 0.59 V (fs_hot, 5 mA) below vin, and with fb held 50 mV from ref the gate reaches 0 V and comes within 0.25 V of vin at every corner.

A chopper-stabilising path beside the pair, ldo_chop, moves the amplifier's 1/f corner below 1 kHz in the chopped mode. A small auxiliary nfet pair between an input and an output chopper senses the same error, ref_f less fb; its demodulated current is integrated, filtered and fed to a nulling transconductor that adds a correcting current at the amplifier's summing nodes, fold and mirror. Below the nulling path's crossover, about 14 kHz at tt in trial runs of the schematic, the auxiliary pair sets the loop's error, and its 1/f noise and offset sit at the chopping frequency; above it the large pair works alone. The large pair itself is never chopped, since its 5 pF of gate capacitance, switched, would load and add to the reference filter's noise.

| mode | chop | chop_clk | what runs |
|---|---|---|---|
| continuous | low | any | the regulator alone; ldo_chop rests: its tail, second stage and sinks are off, its integrator is held at its rest level and its choppers are parked in phase one |
| chopped | high | 0.5 MHz to 1.2 MHz, 610 kHz nominal, 1.8 V | the chopper-stabilising path runs beside the pair |
| chopped, clock lost | high | stopped high or low, or absent | a missing-clock detector returns ldo_chop to rest within 4 us to 10 us of the last edge, so the regulator is the continuous one |

Every locked row is judged in the continuous mode, with the core extracted. The chopped mode's rows run at tt, and its amplifier 1/f corner at the five corners.

The five leaf cells are xschem schematics in `xschem/`, edited as schematics, with the reason for each size in a text beside its device. The top level, `spice/bohea_rail.spice`, is a hand-written SPICE subcircuit that joins them and carries estimated wire loads on the nets between blocks. ldo_ea and ldo_bias are drawn in Magic by the scripts in `layout/`, from the kit's device generators; the guide Layout of the core, in doc/, shows both and gives their floor plans and areas (27,125 um^2 and 2,158 um^2).

| cell | what it holds |
|---|---|
| ldo_bias | beta multiplier (nfet ratio 8, res_high_po, pfet_01v8_lvt mirror) with a start-up injector; 2.5 uA unit current at tt on vbn |
| ldo_filter | 2.2 MOhm of res_high_po in eight segments, 60 pF of cap_mim_m3_1 |
| ldo_ea | input pair, degenerated lvt mirror with a cascode on its diode side, tail of five bias units, folding cascode, standing source and sink copied from one reference branch, a pull-down that is off at rest and whose current grows smoothly, through a pole near 300 kHz, as the cascode current falls below about a third of its rest value (about 2.9 uA at most at tt), start-up clamp released by a replica of the pair and by a timer of 130 us to 290 us, pull-up on fb; the two summing nodes, fold and mirror, are ports for the chopped mode |
| ldo_chop | input chopper of pfet switches with dummies, auxiliary nfet pair (24/1 per side, 110 fF per gate in the chopped_output_noise run at tt) on a 20 uA tail, output chopper of transmission gates, both choppers make-before-break; integrator of a degenerated lvt load, a second stage and 40 pF of Miller capacitance, a two-pole filter and a degenerated nulling pair into fold and mirror; chopper phases and a missing-clock detector made from chop_clk by transistor gates on a filtered copy of vin. It is a schematic only |
| ldo_pass | pfet_01v8 pass device of 3 mm at L = 0.3 um, 100 pF output MIM, 98 uA bleed, Miller Cc of 11.6 pF in series with a nulling resistance that follows the load: 7 kOhm of res_high_po with a triode pfet across it, whose gate is set by a replica of the pass device less a copy of the bleed (6.6 kOhm at no load, 0.76 kOhm at 1 mA, 0.28 kOhm at 5 mA at tt, from the model_psrr block runs of the sign-off) |

## Results

All figures come from one `signoff run signoff/bohea_rail.toml` with ldo_ea and ldo_bias extracted from their layouts (capacitance only) and ldo_filter, ldo_pass and ldo_chop as schematics, over the five corners tt (1.8 V, 27 C), slow_cold (ss, 1.6 V, -40 C, high passives), fast_hot (ff, 1.98 V, 125 C, low passives), sf_cold (sf, 1.6 V, -40 C, high passives) and fs_hot (fs, 1.98 V, 125 C, low passives). signoff marks the rows "on the schematic" since three cells stay schematics. Accuracy is the 3-sigma bound of 40 mismatch samples at each corner. The rows in the continuous mode on the schematic alone (`make schematic-signoff`) stand beside these in the guide Layout of the core, in doc/.

Continuous mode (chop low), where every locked row is judged:

| row | limit | worst, extracted core | where | status |
|---|---|---|---|---|
| integrated output noise, 100 Hz to 100 kHz, 5 mA | at most 30 uVrms (15 stretch) | 14.6 uVrms | fast_hot | met, stretch met |
| PSRR at 10 kHz, 5 mA | at least 40 dB (46 stretch) | 41.41 dB | slow_cold | met (43.5 dB at tt), stretch missed |
| phase margin at 0, 1, 5 mA | at least 45 deg | 58.1 deg | sf_cold, 0 mA | met |
| phase margin with 20 pF at vout | at least 45 deg | 55.1 deg | sf_cold, 0 mA | met |
| gain margin at 0, 1, 5 mA, every -180 deg crossing (own row) | at least 6 dB | 8.97 dB | fast_hot, 0 mA | met |
| gain margin with 20 pF at vout (own row) | at least 6 dB | 10.1 dB | fast_hot, 0 mA | met |
| gain margin with the pull-down held at half its current (own rows) | at least 6 dB | 10.1 dB | tt, 0 mA | met |
| load step 0.5 to 5 mA, 1 us edges | at most 120 mV | 58.2 mV | slow_cold | met |
| load step with 20 pF at vout | at most 120 mV | 58.5 mV | slow_cold | met |
| ringing from 10 us after each load edge, 1 us windows (own rows, also with 20 pF) | at most 2 mV | 0.000008 mV | tt | met |
| output error at 0 mA, 3 sigma | within 15 mV | 4.95 mV | sf_cold | met |
| output error at 5 mA, 3 sigma | within 15 mV | 4.70 mV | sf_cold | met |
| quiescent current, 1.8 V, no load | at most 150 uA | 124.5 uA | tt | met |
| amplifier 1/f corner | at most 10 kHz | 6.3 kHz | fast_hot | met |
| amplifier load gm over pair gm, noise-weighted | under 0.333 | 0.265 | slow_cold | met |
| bias start-up on a 10 us ramp | at most 20 us | 8.8 us | sf_cold | met |
| output start-up on a 10 us ramp | at most 2000 us | 743 us | sf_cold | met |
| start-up overshoot, 10 us vin ramp | at most 120 mV | 0.001 mV | fast_hot | met |
| start-up overshoot with the filter already charged, 10 us vin ramp (own row) | at most 120 mV | 0.001 mV | fast_hot | met |
| ringing from 10 us after the clamp's release, 1 us windows (own rows, also precharged) | at most 2 mV | 0.006 mV | fast_hot | met |
| regulation at 0 and 5 mA | at most 15 mV | 2.5 mV | sf_cold | met (1.3 mV at tt) |
| noise integrator against kT/C | within 5 % | -0.006 % | every corner | met |
| model PSRR less the transistors', 10 kHz, 5 mA | within 2 dB | 0.34 dB | sf_cold | met (model) |
| model PSRR, 10 kHz, 5 mA | at least 40 dB (own row) | 41.66 dB | slow_cold | met (model) |

Chopped mode (chop high, chop_clk at 610 kHz). ngspice has no periodic noise analysis, so the two noise rows are estimates from .noise with the choppers held in one phase; the 1/f of the devices inside the choppers is folded around the odd harmonics of the chopping frequency by scripts/chopped_noise.tcl. The stability rows hold the choppers with the nulling path in the loop; the others come from clocked transients of the whole regulator.

| row | limit | figure, extracted core | where | status |
|---|---|---|---|---|
| amplifier 1/f corner, chopped (estimate) | at most 1 kHz | 0.90 kHz | slow_cold (0.57 kHz at tt) | met at the five corners |
| integrated output noise, 5 mA (estimate, own row) | at most 30 uVrms | 12.5 uVrms | tt only | met |
| phase margin at 0, 1, 5 mA (own row) | at least 45 deg | 59.6 deg | tt, 0 mA | met |
| gain margin at 0, 1, 5 mA (own row) | at least 6 dB | 9.45 dB | tt, 0 mA | met |
| output less vref, 5 mA, clock running, read 115 us to 148 us after chop rises (own row) | within 15 mV | -1.26 mV | tt only | met |
| ripple at vout, 20 periods less the trend (own row) | at most 20 uV | 52.4 uV | tt only | missed, in signoff/pending |
| shift from the switches' charge injection, read as above (own row) | at most 1 mV | 1.05 mV | tt only | missed, in signoff/pending |
| quiescent current, no load, clock running | at most 150 uA | 146.3 uA | tt | met |
| vout excursion when chop toggles and the clock stops and restarts, 5 mA (own row) | at most 120 mV | 7.3 mV | tt only | met |

The output error and the injection shift are read before the reference filter has settled from chop's rise, and as it settles vout moves further below vref and the shift grows.

The two model rows come from the Verilog-A model in the same run: the command bench model_psrr simulates the four blocks of the continuous regulator alone at each corner, fits the model's parameters to them and runs the model beside the transistor psrr deck, where ldo_chop rests. The model covers the continuous mode only. The planted fault fourfold_compensation_capacitor (Cc placed as four units) fails both psrr and the model's own row, so the model follows the blocks. The run ends SIGNOFF OPEN: its two failing rows, the chopped mode's ripple and injection shift, are listed in signoff/pending with their causes.

The drawn cells are signed off alone too, each at tt, slow_cold and fast_hot on its extracted netlist:

| configuration | DRC | LVS | row, worst | faults | verdict |
|---|---|---|---|---|---|
| signoff/ldo_ea.toml | zero errors | 51 devices, 8 ports match | amplifier 1/f corner 6.25 kHz at fast_hot, at most 10 kHz | layout fault joined_mirror_wells caught by LVS, circuit fault narrow_input_pair caught by the 1/f corner | SIGNOFF PASS |
| signoff/ldo_bias.toml | zero errors | 9 devices, 3 ports match | bias start-up 8.65 us at slow_cold, at most 20 us | none | SIGNOFF PASS |

The loop's margins are also held where the five corners do not reach, at -40 C with low passives, where the compensation's MIM and res_high_po run fast and the no-load crossover is highest. `signoff run signoff/bohea_rail_low_passives.toml` runs the stability bench on the extracted core at ss and sf at 1.6 V and ff at 1.6 V and 1.98 V, at 0, 1 and 5 mA, with no load capacitance and with 20 pF:

| row | limit | worst | where | verdict |
|---|---|---|---|---|
| phase margin (own row) | at least 45 deg | 46.7 deg | sf, 1.6 V, 0 mA, 20 pF | met |
| gain margin (own row) | at least 6 dB | 8.3 dB | ff, 1.98 V, 0 mA | met |

The run ends SIGNOFF PASS. The note "Phase margin at -40 C with low passives" gives how Cc and Rz were sized for it.

The psrr and accuracy benches also print the ref device's Vds, the folding node less the tail, which must stay above 0.3 V. With the core extracted it is 0.73 V at sf_cold in the psrr run and 675 mV or more over every mismatch sample of the accuracy runs.

The datasheet, `doc/datasheet.md`, gives every figure over the five corners with its source and run, the typical curves, both layouts and how to connect the regulator. The guide Behavioural model, `doc/model.md`, gives the model's equations, its block runs and its agreement with the transistors, and the guide Model sweeps, `doc/model_sweeps.md`, the long sweeps on it.

`signoff/pending` lists every row and part that is not met or not built yet, with its reason, and CI prints it. The design-review findings and their runs are in `doc/design_review.rst`, and each design failure met so far has a note in `doc/notes/`.

## Ports

| port | range |
|---|---|
| vin | 1.6 V to 1.98 V |
| vref | 1.2 V from the bandgap; the benches drive it through 10 kOhm |
| vout | 1.2 V, 0 to 5 mA, 100 pF on chip; at most 20 pF more at the load |
| vsense | tie to vout at the load; left open, it turns the pass device off |
| chop | logic input, 0 V or 1.8 V: high selects the chopped mode |
| chop_clk | logic input, 0 V or 1.8 V, 50 % duty, 0.5 MHz to 1.2 MHz (610 kHz nominal, the transceiver's 156.25 MHz reference over 256); tie low when unused |
| vss | 0 V |

## Use

You run the typical corner, bench by bench, with

    make

and the whole check, as CI does, with

    make check

`make check` netlists the schematics into `build/netlist`, draws the layouts into `build/layout`, compiles the model into `build/model`, runs the Tcl tests (`tclsh tests/all.tcl`, ending in a line `N passed, N failed`), runs `signoff run` on every configuration in `signoff/`, and prints `signoff/pending`.

These targets run outside CI:

| target | what it does | results |
|---|---|---|
| `make curves` | runs noise, psrr, loadstep, startup and stability (at 0, 1 and 5 mA) at tt with the core extracted, through `signoff sim ... --out build/curves/NAME`, and draws them with scripts/plot_curves.tcl; each picture names its run below the plot | the PNG curves in doc/ |
| `make model-sweeps` | runs model_psrr at each corner for the model's parameters, then PSRR and noise from 10 Hz to 10 MHz, vin ripple and a load-step train on the model, beside the transistor figures (scripts/model_sweeps.tcl) | `doc/model_sweeps.md` and its PNGs, written by the script |
| `make datasheet` | fills `doc/datasheet.in.md` with the figures of the last `signoff run signoff/bohea_rail.toml` (scripts/datasheet.tcl) | `doc/datasheet.md` |
| `make crossings` | each block's shortest bench at the crossings of the ranges and the design-review cases | `doc/crossings.md` |
| `make schematic-signoff` | the sign-off on the schematics alone | the guide Layout of the core |
| `make layout-pictures` | the layout pictures | `doc/ldo_ea_layout.png`, `doc/ldo_bias_layout.png` |

## Tools

The project needs GNU make, Tcl 8.6 with tcltest, ngspice, OpenVAF (for the model), xschem, Magic, Netgen and KLayout (its Python module, in `$PYTHON_EXE`, for the layout pictures only), gnuplot with the pngcairo terminal (for `make curves` and `make model-sweeps` only), the sky130A kit under `PDK_ROOT` (default `/opt/pdk`), and `signoff`, the sign-off command installed on the machine. `signoff run` prints a verdict as its last line, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is listed in `signoff/pending`. `.ci/run` installs the Debian packages it needs and calls `make check`.
