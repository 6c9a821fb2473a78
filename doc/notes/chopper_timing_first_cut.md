# Chopper timing: delay, start-up glitch and leakage

## What failed

Four things failed in the first cuts of the timing section, in plain ngspice runs of the section alone with the real ldo_bias on vbn and 20 fF to 50 fF on its outputs.

1. A non-overlap delay made by an inverter starved from vbn gave 0.57 ns at tt with the starving device below the switch, and 6.4 ns to 10.6 ns with it on the delay node, growing with the device's width.
2. With chop high and no clock during the 10 us input ramp, enable followed vin up to 0.71 V for about 1 us at tt, and still reached 0.18 V to 0.27 V at the hot corners after a first fix.
3. With the clock stopped, the section drew 4.1 uA at fast_hot.
4. The timeout with the clock stopped ran from 3.8 us to 9.6 us over the corners.

## Causes

1. The delay node's swing coupled through the starving device's gate-drain capacitance into vbn, which only ldo_bias loads, and moved its weak-inversion current.
2. The missing-clock gate's weak pull-ups could not follow the ramp, so inverters fed from it read "running"; at 125 C a wide short pfet then held their outputs up.
3. The clock input pfet, 1/0.15, leaked with its gate at 1.8 V and its source at 1.98 V.
4. The missing-clock gate's threshold sat near the middle of the supply.

## Fixes

1. An RC of res_high_po into MIM sets the delay, with a fast pfet reset; nothing in the phase generator loads vbn, and the gap is 2.8 ns to 7.9 ns.
2. enable comes straight from the missing-clock gate, a strong short nfet against a long pfet, with 2 x 2 um of MIM to vin on the gate's node; enable now stays at or below 12 mV.
3. The input pfet is 1/0.5: 1.9 uA to 2.2 uA at fast_hot with the clock stopped, leakage of the whole section, and 0.035 uA at tt.
4. A low threshold (nfets 1/0.15 against pfets 0.42/0.5) and 9 x 9 um timers: 4.4 us to 8.9 us over the five corners, 3.6 us to 10 us over the supply crossings.
