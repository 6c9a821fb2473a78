# Chopper gap and floating auxiliary gates

## What failed

In the first clocked transient of the chopped mode at tt and 5 mA, vout carried 145 uV peak-to-peak over 20 clock periods against the 20 uV row. Most of it was narrow dips of 80 uV to 93 uV, 5 ns to 30 ns after each clock edge, on ref_f and on vout alike. The figures come from copies of the chopped_clocked deck on the schematic of ldo_chop with the core extracted, with ngspice's gear method and the waveform kept at 0.1 ns.

## Cause

Both choppers were driven with non-overlapping phases, so for the 4 ns gap at each edge every input switch was off. The auxiliary gates floated while the 20 uA tail kept pulling their sources down, and through the gate-source capacitance both gates fell by about 180 mV. When the next switches closed, each gate's 118 fF drew about 20 fC from ref_f and from vout. The output chopper's gap added its own kick: the auxiliary drains, left open, collapsed towards the tail.

## Fix

Each switch of both choppers is driven by the other phase's complement, so it conducts through the gap: the choppers make before they break. Shorting ref to fb, or integrator_input to load_diode, for a few nanoseconds moves little charge, since each pair of nodes is within a millivolt (input) or a few tens of millivolts (output) of each other. The gates now move by about 6 mV at an edge, and the same deck reads 64 uV less its trend, the rest being supply spikes (note "Chopped-mode ripple") and an in-period sawtooth of about 12 uV.
