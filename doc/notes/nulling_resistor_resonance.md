# Nulling-resistor resonance at full load

## What failed

In exploratory ngspice runs of the first-cut schematic at tt, with Cc of 10 pF and a nulling resistor Rz of about 4 kOhm from gate to vout, the loop gain showed 97 degrees of margin at its first unity crossing at 5 mA. The start-up transient still oscillated after the load step to 5 mA, with vout swinging from 0.8 V to 1.55 V.

## Cause

Above the zero of Cc and Rz, the pass device with Rz in its gate path and C1 on its gate behaves as an inductor at vout, L = Rz C1 / gm_p, about 0.5 uH at 5 mA. It resonates with the 100 pF output capacitor near 22 MHz. The loop gain rose again to +7 dB at 25 MHz and crossed unity a second time near 50 MHz with negative margin. The first-crossing margin hid it.

## Fix

A 3.2 pF MIM capacitor Cz across Rz shorts Rz above about 12 MHz, so the output stage stays capacitive where the resonance was. The stability bench reports the smallest margin over every unity crossing, not the first one, and in the signoff run of the schematic it finds one crossing at every corner and load, with 79.6 to 96.2 degrees at 1 and 5 mA.

Cz has since been removed. Rz now follows the load (note Gain margin at load) and is about 0.27 kOhm at 5 mA at tt, so the inductance is some sixteen times smaller and the resonance no longer forms; every case of the stability bench has a single unity crossing and a single -180 degree crossing.
