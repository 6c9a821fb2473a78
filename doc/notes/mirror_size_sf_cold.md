# Mirror size at sf_cold

## What failed

The folded amplifier needs more degeneration in its mirror than the first cut (about 30 kOhm against 14.7 kOhm) to bring the load gm ratio under a third with the standing source and the sink counted. With the first-cut mirror shape the mirror's Vsg plus its resistor drop left the fb device too little Vds at sf_cold, and the mirror pole fell. Exploratory `signoff sim` runs of trial netlists at sf_cold with 20 pF at vout and no load gave:

| mirror (lvt, per side) | fb device Vds | PSRR | phase margin | output error at fs_hot, 5 mA |
|---|---|---|---|---|
| 16/1, 33 kOhm | 108 mV | 36.1 dB | 40.7 deg | -0.3 mV |
| 32/1, 33 kOhm | 148 mV | 42.2 dB | 43.4 deg | -0.9 mV |
| 30/0.5, 33 kOhm | 213 mV | 42.8 dB | 48.7 deg | -5.0 mV |
| 24/0.6, 30 kOhm | 188 mV | 42.9 dB | 47.4 deg | -3.0 mV |

## Cause

The fb device's drain is the mirror node, vin less the resistor drop and the lvt Vsg, while its source, the tail, sits highest at sf_cold (0.53 V). Below about 0.15 V of Vds its drain-gate capacitance and output conductance grow, and both PSRR and phase margin fall. A wide mirror lowers Vsg but adds gate capacitance on the mirror node, whose pole lies in the loop, because every loop signal passes the mirror. A short mirror is fast but its DIBL turns the Vds difference at fs_hot into output error.

## Fix

M3 and M4 are 25/0.6 lvt (15 um^2, the least the flicker budget allows) over 0.69 x 62 um of res_high_po, and M3's drain is cascoded (Mc3) to the folding level so both mirror devices see the same Vds. Cc went from 10 pF to 11 pF (74 um square). The sign-off run gives the fb device 190 mV at sf_cold and at least 52 degrees of no-load phase margin with 20 pF at every corner.
