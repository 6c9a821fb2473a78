v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {Reference filter} -200 -660 0 0 0.5 0.5 {}
T {R1 to R8, about 2.2 MOhm: eight segments of res_high_po 0.35 x 270 um,
in series so that the layout can fold them} 100 -580 0 0 0.2 0.2 {}
T {C1, about 60 pF: 33 units of 30 x 30 um MIM.
Corner about 1.2 kHz, in-band noise close to kT/C of the node.} 2350 -580 0 0 0.2 0.2 {}
N 120 -430 120 -450 {lab=in}
N 120 -370 120 -350 {lab=n1}
N 100 -400 80 -400 {lab=vss}
N 370 -430 370 -450 {lab=n1}
N 370 -370 370 -350 {lab=n2}
N 350 -400 330 -400 {lab=vss}
N 620 -430 620 -450 {lab=n2}
N 620 -370 620 -350 {lab=n3}
N 600 -400 580 -400 {lab=vss}
N 870 -430 870 -450 {lab=n3}
N 870 -370 870 -350 {lab=n4}
N 850 -400 830 -400 {lab=vss}
N 1120 -430 1120 -450 {lab=n4}
N 1120 -370 1120 -350 {lab=n5}
N 1100 -400 1080 -400 {lab=vss}
N 1370 -430 1370 -450 {lab=n5}
N 1370 -370 1370 -350 {lab=n6}
N 1350 -400 1330 -400 {lab=vss}
N 1620 -430 1620 -450 {lab=n6}
N 1620 -370 1620 -350 {lab=n7}
N 1600 -400 1580 -400 {lab=vss}
N 1870 -430 1870 -450 {lab=n7}
N 1870 -370 1870 -350 {lab=out}
N 1850 -400 1830 -400 {lab=vss}
N 2220 -430 2220 -450 {lab=out}
N 2220 -370 2220 -350 {lab=vss}
C {devices/iopin.sym} -180 -540 0 0 {name=p1 lab=in}
C {devices/iopin.sym} -180 -500 0 0 {name=p2 lab=out}
C {devices/iopin.sym} -180 -460 0 0 {name=p3 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 120 -400 2 1 {name=R1
L=270
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 120 -450 0 1 {name=l1 lab=in}
C {devices/lab_pin.sym} 120 -350 0 1 {name=l2 lab=n1}
C {devices/lab_pin.sym} 80 -400 0 0 {name=l3 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 370 -400 2 1 {name=R2
L=270
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 370 -450 0 1 {name=l4 lab=n1}
C {devices/lab_pin.sym} 370 -350 0 1 {name=l5 lab=n2}
C {devices/lab_pin.sym} 330 -400 0 0 {name=l6 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 620 -400 2 1 {name=R3
L=270
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 620 -450 0 1 {name=l7 lab=n2}
C {devices/lab_pin.sym} 620 -350 0 1 {name=l8 lab=n3}
C {devices/lab_pin.sym} 580 -400 0 0 {name=l9 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 870 -400 2 1 {name=R4
L=270
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 870 -450 0 1 {name=l10 lab=n3}
C {devices/lab_pin.sym} 870 -350 0 1 {name=l11 lab=n4}
C {devices/lab_pin.sym} 830 -400 0 0 {name=l12 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1120 -400 2 1 {name=R5
L=270
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1120 -450 0 1 {name=l13 lab=n4}
C {devices/lab_pin.sym} 1120 -350 0 1 {name=l14 lab=n5}
C {devices/lab_pin.sym} 1080 -400 0 0 {name=l15 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1370 -400 2 1 {name=R6
L=270
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1370 -450 0 1 {name=l16 lab=n5}
C {devices/lab_pin.sym} 1370 -350 0 1 {name=l17 lab=n6}
C {devices/lab_pin.sym} 1330 -400 0 0 {name=l18 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1620 -400 2 1 {name=R7
L=270
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1620 -450 0 1 {name=l19 lab=n6}
C {devices/lab_pin.sym} 1620 -350 0 1 {name=l20 lab=n7}
C {devices/lab_pin.sym} 1580 -400 0 0 {name=l21 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1870 -400 2 1 {name=R8
L=270
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1870 -450 0 1 {name=l22 lab=n7}
C {devices/lab_pin.sym} 1870 -350 0 1 {name=l23 lab=out}
C {devices/lab_pin.sym} 1830 -400 0 0 {name=l24 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2220 -400 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=33 spiceprefix=X}
C {devices/lab_pin.sym} 2220 -450 0 1 {name=l25 lab=out}
C {devices/lab_pin.sym} 2220 -350 0 1 {name=l26 lab=vss}
