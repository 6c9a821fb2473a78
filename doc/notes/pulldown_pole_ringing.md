# Pull-down pole and start-up ringing

## What failed

The first trials of the smooth pull-down put its filter pole near 1 MHz, as the architecture's gate-slew budget asks, with a copy that rises from nothing at a third of the cascode's rest current to about 4.6 uA at tt (an incremental gain of about 4.5 against the cascode current). In the startup bench at tt, once vout caught up with ref_f near 215 us, it rang at about 1.25 MHz for some 15 us, 12.5 mV peak-to-peak in a 1 us window less its trend. With the pole near 3 MHz the ringing grew to 53 mV. These figures come from exploratory transients of trial netlists at 20 ns steps, outside the project, which are not kept.

## Cause

While vout tracks the still-rising ref_f after the clamp's release, the pass device runs at a low current and the start-up timer still pulls gate up, so the loop crosses unity near 1 MHz, not at the 8 MHz to 14 MHz of regulation. The pull-down conducts there, multiplies the loop gain by 1 + k, and a pole near 1 MHz adds its full phase lag at that crossover.

## Fix

Rf is 480 kOhm of res_high_po and Cf 20 x 20 um of MIM, which with Mpull's gate puts the pole near 300 kHz, and the copy reaches about 2.9 uA at tt (gain about 3.4). In copies of the startup bench with 20 ns steps on the extracted core, vout no longer rings after it meets ref_f: from 3 us after that point, any 1 us window holds under 0.35 mV at every corner, precharged or not, except 3.3 mV at fs_hot precharged, 5 us after the clamp lets go. A sharp bend is left where vout meets ref_f, 4.8 mV in a 1 us window at tt (24 mV precharged) and 28 mV to 35 mV at the cold corners, 11 us to 16 us after vout leaves 0 V. On the schematic at sf_cold the bend is 28 mV, and still 19 mV with the pull-down removed, so it comes from the gate's slew on the sink, not from the pull-down. At the hot corners vout meets ref_f within 2 us and leaves no bend. With the pull-down held at half its current by a current into gate, the phase margin at no load falls from 53.8 to 44.8 degrees at tt and from 52.3 to 46.0 degrees at sf_cold; the gain margin stays at 9.2 dB to 10.4 dB.

The startup bench's ringing figure starts 10 us after the clamp's release, which it takes as the time vout comes within 10 mV of ref_f. Until then the timer's clamp still conducts and the loop holds it off with an input error of its current over gm1, so vout lags ref_f. The bend lies before that time. Taken from the gate's first 0.2 V below vin instead, the figure read 58 mV at tt, all of it the bend. In `signoff run signoff/bohea_rail.toml` with the core extracted, startup_ringing reads 0.006 mV at worst (fast_hot), and the same bench read 135 mV at tt on the switched pull-down.
