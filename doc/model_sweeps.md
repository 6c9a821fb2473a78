# Model sweeps

*scripts/model_sweeps.tcl wrote this file in a run of `make model-sweeps`. Do not edit it by hand, because the next run overwrites it.*

The sweeps below run the Verilog-A model of bohea-rail, which stands for the whole regulator with the ports of its top level, over records too long for CI: supply rejection and output noise density from 10 Hz to 10 MHz, supply ripple in the time domain and a train of load pulses shaped like the charge pump's. Each corner's model takes its parameters from one run of the model_psrr bench, which simulates the four blocks alone at that corner (architecture, section Model). Figures from the transistors come from `signoff sim` with the core extracted (ldo_ea and ldo_bias) and ldo_filter and ldo_pass as schematics. Each table says which figures come from the model and which from the transistors, and the section on runs at the end gives the commands.

You make them with

    make model-sweeps

It builds the netlists, layouts and model, runs model_psrr, psrr at no load and noise under `signoff sim` at each corner, then 12 model runs a corner, at most three ngspice runs at once and one thread each. The target stops with an error when a simulation fails, a file is missing or a line cannot be read. A figure that misses a limit does not stop it and is marked in bold below. The limits quoted are the specification's. Its rows hold the transistors, apart from the model's agreement at 10 kHz and 5 mA, so a model figure against a limit is for scale.

## Corners

| Corner | Process | vin (V) | Temperature (C) | Passives |
|---|---|---|---|---|
| tt | tt | 1.8 | 27 | typical |
| slow_cold | ss | 1.6 | -40 | high |
| fast_hot | ff | 1.98 | 125 | low |
| sf_cold | sf | 1.6 | -40 | high |
| fs_hot | fs | 1.98 | 125 | low |

## Supply rejection

Rejection from vin to vout, small-signal, at 10 kHz and over the sweep from 10 Hz to 10 MHz (20 points a decade), at 5 mA and at no load. The least rejection of the sweep is given with its frequency. The specification asks 40 dB of the transistors at 10 kHz and 5 mA, and the model within 2 dB of them there.

| Corner | Model, 5 mA (dB) | Transistors, 5 mA (dB) | Model less transistors (dB) | Within 2 dB | Model, 0 mA (dB) | Transistors, 0 mA (dB) | Model less transistors (dB) | Transistors, 40 dB at 5 mA | Model least, 5 mA (dB) | Model least, 0 mA (dB) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 43.76 | 43.52 | 0.24 | yes | 43.89 | 43.58 | 0.31 | met | 0.2 at 10 MHz | 3.2 at 2.51 MHz |
| slow_cold | 41.66 | 41.41 | 0.25 | yes | 41.90 | 41.49 | 0.41 | met | 0.2 at 10 MHz | 3.1 at 2 MHz |
| fast_hot | 45.44 | 45.17 | 0.27 | yes | 45.48 | 43.68 | 1.80 | met | 0.2 at 10 MHz | 3.1 at 3.16 MHz |
| sf_cold | 41.92 | 41.58 | 0.34 | yes | 42.17 | 41.66 | 0.51 | met | 0.4 at 10 MHz | 3.3 at 1.78 MHz |
| fs_hot | 45.36 | 45.07 | 0.30 | yes | 45.36 | 43.02 | 2.35 | met | 0.2 at 10 MHz | 3.1 at 3.16 MHz |

![Model supply rejection against frequency at every corner, 5 mA and 0 mA](model_sweeps_rejection.png)

*Model, `make model-sweeps`, every corner, 5 mA solid and 0 mA dashed.*

## Output noise

Output noise density of the model at 5 mA from 10 Hz to 10 MHz (50 points a decade), integrated from 100 Hz to 100 kHz by the project's noise integrator, beside the transistor noise bench. The specification allows 30 uVrms.

| Corner | Model (uVrms) | Transistors (uVrms) | Model less transistors (uVrms) | Model, 30 uVrms | Transistors, 30 uVrms |
|---|---|---|---|---|---|
| tt | 11.35 | 12.30 | -0.95 | met | met |
| slow_cold | 9.88 | 10.65 | -0.77 | met | met |
| fast_hot | 13.61 | 14.63 | -1.03 | met | met |
| sf_cold | 9.87 | 10.63 | -0.76 | met | met |
| fs_hot | 13.52 | 14.21 | -0.70 | met | met |

![Model output noise density against frequency at every corner](model_sweeps_noise.png)

*Model, `make model-sweeps`, every corner, 5 mA.*

## Supply ripple

A sine of 10 mV or 100 mV peak rides on the supply source at 5 mA, in a transient whose step is held to 1/200 of a period. Each run settles for a count of periods (4 at 1 kHz, 10 at 10 kHz, 50 at 100 kHz, 200 at 1 MHz) and is then measured over 4 whole periods. The input ripple is the peak-to-peak at the vin pin, after the source impedance, and the output ripple the peak-to-peak at vout over the same periods. The rejection is their ratio in dB, beside the model's small-signal figure at the same frequency and operating point. Every ripple run settled, its two halves differing by less than 1 %. The transient figure falls more than 1 dB from the small-signal one for tt at 1 MHz and 100 mV (-1.73 dB), slow_cold at 1 MHz and 100 mV (-2.41 dB), sf_cold at 1 kHz and 100 mV (-2.35 dB) and sf_cold at 1 MHz and 100 mV (-2.44 dB). At slow_cold, fast_hot, sf_cold and fs_hot the 100 mV ripple takes vin outside the input range of the corners, 1.6 V to 1.98 V.

| Corner | Frequency | Amplitude (mV peak) | vin ripple (mV pp) | vout ripple (uV pp) | Transient (dB) | Small-signal (dB) | Transient less small-signal (dB) | Settled |
|---|---|---|---|---|---|---|---|---|
| tt | 1 kHz | 10 | 20.0 | 35.0 | 55.14 | 55.14 | 0.00 | yes |
| tt | 1 kHz | 100 | 200.0 | 349.9 | 55.14 | 55.14 | 0.00 | yes |
| tt | 10 kHz | 10 | 20.0 | 129.8 | 43.76 | 43.76 | 0.00 | yes |
| tt | 10 kHz | 100 | 200.0 | 1297.7 | 43.76 | 43.76 | 0.00 | yes |
| tt | 100 kHz | 10 | 20.0 | 1192.3 | 24.49 | 24.49 | 0.00 | yes |
| tt | 100 kHz | 100 | 200.0 | 11974.3 | 24.46 | 24.49 | -0.04 | yes |
| tt | 1 MHz | 10 | 20.0 | 10248.0 | 5.81 | 5.83 | -0.02 | yes |
| tt | 1 MHz | 100 | 200.1 | 124790.2 | 4.10 | 5.83 | -1.73 | yes |
| slow_cold | 1 kHz | 10 | 20.0 | 39.8 | 54.02 | 54.02 | 0.00 | yes |
| slow_cold | 1 kHz | 100 | 200.0 | 436.6 | 53.22 | 54.02 | -0.80 | yes |
| slow_cold | 10 kHz | 10 | 20.0 | 165.1 | 41.66 | 41.66 | 0.00 | yes |
| slow_cold | 10 kHz | 100 | 200.0 | 1652.9 | 41.66 | 41.66 | -0.01 | yes |
| slow_cold | 100 kHz | 10 | 20.0 | 1565.8 | 22.13 | 22.13 | 0.00 | yes |
| slow_cold | 100 kHz | 100 | 200.0 | 15860.1 | 22.01 | 22.13 | -0.11 | yes |
| slow_cold | 1 MHz | 10 | 20.0 | 12302.9 | 4.22 | 4.26 | -0.04 | yes |
| slow_cold | 1 MHz | 100 | 200.1 | 161744.0 | 1.85 | 4.26 | -2.41 | yes |
| fast_hot | 1 kHz | 10 | 20.0 | 30.0 | 56.46 | 56.46 | 0.00 | yes |
| fast_hot | 1 kHz | 100 | 200.0 | 300.5 | 56.46 | 56.46 | 0.00 | yes |
| fast_hot | 10 kHz | 10 | 20.0 | 106.9 | 45.44 | 45.44 | 0.00 | yes |
| fast_hot | 10 kHz | 100 | 200.0 | 1069.4 | 45.44 | 45.44 | 0.00 | yes |
| fast_hot | 100 kHz | 10 | 20.0 | 945.2 | 26.51 | 26.51 | 0.00 | yes |
| fast_hot | 100 kHz | 100 | 200.0 | 9457.4 | 26.50 | 26.51 | -0.01 | yes |
| fast_hot | 1 MHz | 10 | 20.0 | 8542.6 | 7.39 | 7.39 | 0.00 | yes |
| fast_hot | 1 MHz | 100 | 200.0 | 88572.1 | 7.08 | 7.39 | -0.32 | yes |
| sf_cold | 1 kHz | 10 | 20.0 | 34.2 | 55.35 | 55.35 | 0.00 | yes |
| sf_cold | 1 kHz | 100 | 200.0 | 447.8 | 53.00 | 55.35 | -2.35 | yes |
| sf_cold | 10 kHz | 10 | 20.0 | 160.4 | 41.91 | 41.92 | 0.00 | yes |
| sf_cold | 10 kHz | 100 | 200.0 | 1605.7 | 41.91 | 41.92 | -0.01 | yes |
| sf_cold | 100 kHz | 10 | 20.0 | 1549.0 | 22.22 | 22.22 | 0.00 | yes |
| sf_cold | 100 kHz | 100 | 200.0 | 15696.6 | 22.10 | 22.22 | -0.12 | yes |
| sf_cold | 1 MHz | 10 | 20.0 | 12125.1 | 4.35 | 4.39 | -0.04 | yes |
| sf_cold | 1 MHz | 100 | 200.1 | 159914.7 | 1.95 | 4.39 | -2.44 | yes |
| fs_hot | 1 kHz | 10 | 20.0 | 31.5 | 56.05 | 56.05 | 0.00 | yes |
| fs_hot | 1 kHz | 100 | 200.0 | 315.3 | 56.05 | 56.05 | 0.00 | yes |
| fs_hot | 10 kHz | 10 | 20.0 | 107.9 | 45.36 | 45.36 | 0.00 | yes |
| fs_hot | 10 kHz | 100 | 200.0 | 1078.6 | 45.36 | 45.36 | 0.00 | yes |
| fs_hot | 100 kHz | 10 | 20.0 | 941.4 | 26.54 | 26.55 | 0.00 | yes |
| fs_hot | 100 kHz | 100 | 200.0 | 9419.1 | 26.54 | 26.55 | -0.01 | yes |
| fs_hot | 1 MHz | 10 | 20.0 | 8517.4 | 7.42 | 7.42 | 0.00 | yes |
| fs_hot | 1 MHz | 100 | 200.0 | 88081.0 | 7.12 | 7.42 | -0.29 | yes |

![Model ripple rejection against frequency at every corner, both amplitudes](model_sweeps_ripple.png)

*Model, `make model-sweeps`, every corner, 5 mA, transient.*

## Load train

The VCO's steady 3 mA carries the charge pump's pulses of 1 mA with 100 ps edges for the first 500 us, one every 10 us, lasting 1 ns, 10 ns and 100 ns in turn. From 500 us the load steps every 100 us with 1 us edges, to 0.5 mA, 5 mA, 0.5 mA, 5 mA and back to 3 mA, and the run ends at 1 ms. The pulses repeat every 10 us rather than at a CDR's reference rate of several MHz. At that spacing the loop settles between pulses, so each pulse is seen alone, and 1 ms takes about 50 000 points. A denser train adds its mean current to the load, which the large steps cover, whereas 1 ms at 10 MHz would take 10 000 pulses, each with its own breakpoints.

A pulse's deviation is the largest output move from the level before the train, a step's the largest move from the level in the microsecond before it. The drift is the output at the end of the train less the level before it. The settled error is the output less the reference over the last microsecond, at 3 mA, and the end shift the output there less the level before the train. The specification's load step limit (120 mV) and output error limit (15 mV) are quoted for scale.

| Corner | 1 ns pulse (mV) | 10 ns pulse (mV) | 100 ns pulse (mV) | Train drift (uV) | Largest step (mV) | Worst move, 120 mV | Settled error (mV) | Settled error, 15 mV | End shift (uV) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 10.10 | 30.18 | 30.18 | 0.01 | 41.82 | within | 1.048 | within | 0.44 |
| slow_cold | 9.05 | 26.80 | 26.80 | 0.01 | 44.93 | within | 1.875 | within | 0.36 |
| fast_hot | 11.42 | 34.38 | 34.38 | 0.01 | 39.38 | within | -1.131 | within | 0.51 |
| sf_cold | 9.06 | 27.11 | 27.11 | 0.01 | 46.32 | within | 2.294 | within | 0.39 |
| fs_hot | 11.44 | 35.26 | 35.26 | 0.01 | 39.34 | within | -2.561 | within | 0.49 |

![Model load train at tt, load current and output](model_sweeps_load_train.png)

*Model, `make model-sweeps`, corner tt. Each 0.5 us is drawn as its least and greatest value, so the pulses show.*

## Runs

| Figure | Source | Run |
|---|---|---|
| Model figures in every table and plot | model | `make model-sweeps`, decks psrr_sweep.sp, noise_sweep.sp, ripple.sp and load_train.sp in benches/model, at the corner of the row or curve, with the .model card in build/model_sweeps/CORNER/spec/model_psrr/CORNER |
| Transistors, PSRR at 5 mA | transistors, core extracted | `signoff sim signoff/bohea_rail.toml model_psrr --corner CORNER --out build/model_sweeps/CORNER`, its transistor_psrr_db |
| Transistors, PSRR at no load | transistors, core extracted | `signoff sim signoff/bohea_rail.toml psrr --corner CORNER --at iload=0 --out build/model_sweeps/transistor_psrr_0ma/CORNER` |
| Transistors, noise | transistors, core extracted | `signoff sim signoff/bohea_rail.toml noise --corner CORNER --out build/model_sweeps/transistor_noise/CORNER` |

The model decks drive vin through 1 Ohm and 1 nH and vref through 10 kOhm, as the transistor benches do, and void a run whose output sits more than 50 mV from the reference. Each model run's deck and log are in build/model_sweeps/model/CORNER/RUN.
