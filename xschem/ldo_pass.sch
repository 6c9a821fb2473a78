v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {Pass device and compensation} -200 -900 0 0 0.5 0.5 {}
T {Mp, 600 x 5/0.3 = 3 mm: 5.1 mA at sf_cold with Vsg 1.21 V, gate 0.39 V.
L 0.3 keeps the leakage at fs_hot, 126 uA at Vsg 0.5 V, under the bleed.} 250 -680 0 0 0.2 0.2 {}
T {Mb, bleed 720/1 = 36 bias units, about 98 uA at tt: eight units
below 44 pay for the chopped mode's 22 uA, so the quiescent current
stays under 150 uA with the clock running. Each unit costs about
0.56 deg at no load (sf_cold). At fast_hot and no load Mp still
carries it at Vsg about 0.55 V, well below the gate's ceiling.} 250 -330 0 0 0.2 0.2 {}
T {Co, 55 x (30 x 30 um) MIM, about 100 pF} 800 -330 0 0 0.2 0.2 {}
T {Cc, 76 x 76 um MIM, about 11.6 pF, in series with Rz: 46.7 deg
at no load with 20 pF at -40 C and low passives, where the MIM runs
low and the pass gate's capacitance does not. Larger costs PSRR at
slow_cold and raises the vin dip's overshoot at ff, high passives.} 1350 -680 0 0 0.2 0.2 {}
T {Rz, res_high_po 0.69 x 13 um, about 7 kOhm at tt:
the zero at no load, where Mt is off. Longer buys
phase but lowers the gain margin at no load.} 1350 -330 0 0 0.2 0.2 {}
T {Zero that follows the load} 1700 -900 0 0 0.3 0.3 {}
T {Mt, 200/0.3 in 20 fingers, in triode across Rz at zero Vds; gate from Md.
With Rz: about 0.76 kOhm at 1 mA and 0.28 kOhm at 5 mA (tt), 6.6 kOhm
at no load, so the zero follows the output pole over load.
Body at vout, in one well with Md. No Cz: Rz is low at 5 mA, so the
resonance it damped is gone, and no load gains about 2 dB of margin.} 1950 -330 0 0 0.2 0.2 {}
T {Md, 5/0.3 diode from vout, same L as Mt: Mt is 40 times as wide,
so its conductance follows Md's current, about the load current
over 600. Its gate falls to 55 mV at 5 mA and sf_cold, where
Mn2 leaves saturation and Mt is already fully on.} 2650 -680 0 0 0.2 0.2 {}
T {Mn1, Mn2, 2/2 mirror, 1:1, long for matching:
Mr's current less Mc's, into Md} 2650 -330 0 0 0.2 0.2 {}
T {Mr, one unit of Mp (5/0.3), gate on gate: the pass current over
400 to 550 (its Vsd is larger), 0.3 uA at no load at tt,
counted in the quiescent current} 3350 -680 0 0 0.2 0.2 {}
T {Mc, 2.46/1, the bleed Mb at 1/293, scaled with Mb: takes the
bleed's share of Mr's current and can sink 6 % (slow_cold) to 22 %
more than Mr carries at no load, so Md is off there and Rz alone
sets the zero} 4050 -330 0 0 0.2 0.2 {}
T {Wire loads on md, sense and nc, about 20 to 50 fF each, are small beside
Mt's gate (about 0.5 pF); 100 fF on md and 50 fF on sense and nc moved
the gain margin by less than 0.1 dB} 1700 -120 0 0 0.2 0.2 {}
N 120 -570 120 -550 {lab=vout}
N 80 -600 60 -600 {lab=gate}
N 120 -630 120 -650 {lab=vin}
N 120 -600 180 -600 {lab=vin}
N 120 -280 120 -300 {lab=vout}
N 80 -250 60 -250 {lab=vbn}
N 120 -220 120 -200 {lab=vss}
N 120 -250 180 -250 {lab=vss}
N 700 -280 700 -300 {lab=vout}
N 700 -220 700 -200 {lab=vss}
N 1250 -630 1250 -650 {lab=gate}
N 1250 -570 1250 -550 {lab=nc}
N 1250 -280 1250 -300 {lab=nc}
N 1250 -220 1250 -200 {lab=vout}
N 1230 -250 1210 -250 {lab=vss}
N 1820 -220 1820 -200 {lab=nc}
N 1780 -250 1760 -250 {lab=md}
N 1820 -280 1820 -300 {lab=vout}
N 1820 -250 1880 -250 {lab=vout}
N 2520 -570 2520 -550 {lab=md}
N 2480 -600 2460 -600 {lab=md}
N 2520 -630 2520 -650 {lab=vout}
N 2520 -600 2580 -600 {lab=vout}
N 2520 -220 2520 -200 {lab=vss}
N 2480 -250 2460 -250 {lab=sense}
N 2520 -280 2520 -300 {lab=md}
N 2520 -250 2580 -250 {lab=vss}
N 3220 -570 3220 -550 {lab=sense}
N 3180 -600 3160 -600 {lab=gate}
N 3220 -630 3220 -650 {lab=vin}
N 3220 -600 3280 -600 {lab=vin}
N 3220 -220 3220 -200 {lab=vss}
N 3180 -250 3160 -250 {lab=sense}
N 3220 -280 3220 -300 {lab=sense}
N 3220 -250 3280 -250 {lab=vss}
N 3920 -220 3920 -200 {lab=vss}
N 3880 -250 3860 -250 {lab=vbn}
N 3920 -280 3920 -300 {lab=sense}
N 3920 -250 3980 -250 {lab=vss}
C {devices/iopin.sym} -180 -780 0 0 {name=p1 lab=vin}
C {devices/iopin.sym} -180 -740 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -180 -700 0 0 {name=p3 lab=vbn}
C {devices/iopin.sym} -180 -660 0 0 {name=p4 lab=gate}
C {devices/iopin.sym} -180 -620 0 0 {name=p5 lab=vout}
C {sky130_fd_pr/pfet_01v8.sym} 100 -600 0 0 {name=Mp
L=0.3
W=5
nf=1
mult=600
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 120 -550 0 1 {name=l1 lab=vout}
C {devices/lab_pin.sym} 60 -600 0 0 {name=l2 lab=gate}
C {devices/lab_pin.sym} 120 -650 0 1 {name=l3 lab=vin}
C {devices/lab_pin.sym} 180 -600 0 1 {name=l4 lab=vin}
C {sky130_fd_pr/nfet_01v8.sym} 100 -250 0 0 {name=Mb
L=1
W=720
nf=36
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 120 -300 0 1 {name=l5 lab=vout}
C {devices/lab_pin.sym} 60 -250 0 0 {name=l6 lab=vbn}
C {devices/lab_pin.sym} 120 -200 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 180 -250 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 -250 0 0 {name=Co model=cap_mim_m3_1 W=30 L=30 MF=55 spiceprefix=X}
C {devices/lab_pin.sym} 700 -300 0 1 {name=l9 lab=vout}
C {devices/lab_pin.sym} 700 -200 0 1 {name=l10 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1250 -600 0 0 {name=Cc model=cap_mim_m3_1 W=76 L=76 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1250 -650 0 1 {name=l11 lab=gate}
C {devices/lab_pin.sym} 1250 -550 0 1 {name=l12 lab=nc}
C {sky130_fd_pr/res_high_po_0p69.sym} 1250 -250 2 1 {name=Rz
L=13
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1250 -300 0 1 {name=l13 lab=nc}
C {devices/lab_pin.sym} 1250 -200 0 1 {name=l14 lab=vout}
C {devices/lab_pin.sym} 1210 -250 0 0 {name=l15 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -250 0 0 {name=Mt
L=0.3
W=200
nf=20
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 -200 0 1 {name=l18 lab=nc}
C {devices/lab_pin.sym} 1760 -250 0 0 {name=l19 lab=md}
C {devices/lab_pin.sym} 1820 -300 0 1 {name=l20 lab=vout}
C {devices/lab_pin.sym} 1880 -250 0 1 {name=l21 lab=vout}
C {sky130_fd_pr/pfet_01v8.sym} 2500 -600 0 0 {name=Md
L=0.3
W=5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2520 -550 0 1 {name=l22 lab=md}
C {devices/lab_pin.sym} 2460 -600 0 0 {name=l23 lab=md}
C {devices/lab_pin.sym} 2520 -650 0 1 {name=l24 lab=vout}
C {devices/lab_pin.sym} 2580 -600 0 1 {name=l25 lab=vout}
C {sky130_fd_pr/nfet_01v8.sym} 2500 -250 0 0 {name=Mn2
L=2
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2520 -200 0 1 {name=l26 lab=vss}
C {devices/lab_pin.sym} 2460 -250 0 0 {name=l27 lab=sense}
C {devices/lab_pin.sym} 2520 -300 0 1 {name=l28 lab=md}
C {devices/lab_pin.sym} 2580 -250 0 1 {name=l29 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3200 -600 0 0 {name=Mr
L=0.3
W=5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3220 -550 0 1 {name=l30 lab=sense}
C {devices/lab_pin.sym} 3160 -600 0 0 {name=l31 lab=gate}
C {devices/lab_pin.sym} 3220 -650 0 1 {name=l32 lab=vin}
C {devices/lab_pin.sym} 3280 -600 0 1 {name=l33 lab=vin}
C {sky130_fd_pr/nfet_01v8.sym} 3200 -250 0 0 {name=Mn1
L=2
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3220 -200 0 1 {name=l34 lab=vss}
C {devices/lab_pin.sym} 3160 -250 0 0 {name=l35 lab=sense}
C {devices/lab_pin.sym} 3220 -300 0 1 {name=l36 lab=sense}
C {devices/lab_pin.sym} 3280 -250 0 1 {name=l37 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3900 -250 0 0 {name=Mc
L=1
W=2.46
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3920 -200 0 1 {name=l38 lab=vss}
C {devices/lab_pin.sym} 3860 -250 0 0 {name=l39 lab=vbn}
C {devices/lab_pin.sym} 3920 -300 0 1 {name=l40 lab=sense}
C {devices/lab_pin.sym} 3980 -250 0 1 {name=l41 lab=vss}
