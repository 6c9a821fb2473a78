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
T {Mb, bleed 880/1 = 44 bias units, about 120 uA at tt} 250 -330 0 0 0.2 0.2 {}
T {Co, 55 x (30 x 30 um) MIM, about 100 pF} 800 -330 0 0 0.2 0.2 {}
T {Cc, 74 x 74 um MIM, about 11 pF, in series with Rz,
for 52 degrees at no load with 20 pF at vout} 1350 -680 0 0 0.2 0.2 {}
T {Rz, res_high_po 0.69 x 8 um, about 4.3 kOhm at tt} 1350 -330 0 0 0.2 0.2 {}
T {Cz, 40 x 40 um MIM, about 3 pF across Rz: removes the resonance
that Rz's inductive output causes at 25 MHz and 5 mA} 1900 -330 0 0 0.2 0.2 {}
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
N 1800 -280 1800 -300 {lab=nc}
N 1800 -220 1800 -200 {lab=vout}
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
W=880
nf=44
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
C {sky130_fd_pr/cap_mim_m3_1.sym} 1250 -600 0 0 {name=Cc model=cap_mim_m3_1 W=74 L=74 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1250 -650 0 1 {name=l11 lab=gate}
C {devices/lab_pin.sym} 1250 -550 0 1 {name=l12 lab=nc}
C {sky130_fd_pr/res_high_po_0p69.sym} 1250 -250 2 1 {name=Rz
L=8
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1250 -300 0 1 {name=l13 lab=nc}
C {devices/lab_pin.sym} 1250 -200 0 1 {name=l14 lab=vout}
C {devices/lab_pin.sym} 1210 -250 0 0 {name=l15 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 -250 0 0 {name=Cz model=cap_mim_m3_1 W=40 L=40 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 -300 0 1 {name=l16 lab=nc}
C {devices/lab_pin.sym} 1800 -200 0 1 {name=l17 lab=vout}
