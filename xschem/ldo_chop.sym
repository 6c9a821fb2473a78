v {xschem version=3.4.5 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -80 60 -80 {}
L 4 60 -80 60 100 {}
L 4 60 100 -60 100 {}
L 4 -60 100 -60 -80 {}
L 4 -80 -60 -60 -60 {}
L 4 -80 -40 -60 -40 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 0 -60 0 {}
L 4 -80 20 -60 20 {}
L 4 80 0 60 0 {}
L 4 80 20 60 20 {}
L 4 -80 60 -60 60 {}
L 4 -80 80 -60 80 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=vin dir=inout}
B 5 -82.5 -42.5 -77.5 -37.5 {name=vss dir=inout}
B 5 -82.5 -22.5 -77.5 -17.5 {name=vbn dir=inout}
B 5 -82.5 -2.5 -77.5 2.5 {name=ref dir=inout}
B 5 -82.5 17.5 -77.5 22.5 {name=fb dir=inout}
B 5 77.5 -2.5 82.5 2.5 {name=fold dir=inout}
B 5 77.5 17.5 82.5 22.5 {name=mirror dir=inout}
B 5 -82.5 57.5 -77.5 62.5 {name=chop dir=inout}
B 5 -82.5 77.5 -77.5 82.5 {name=chop_clk dir=inout}
T {@symname} -40 -100 0 0 0.25 0.25 {}
T {@name} 40 -100 0 0 0.2 0.2 {}
T {vin} -55 -68 0 0 0.2 0.2 {}
T {vss} -55 -48 0 0 0.2 0.2 {}
T {vbn} -55 -28 0 0 0.2 0.2 {}
T {ref} -55 -8 0 0 0.2 0.2 {}
T {fb} -55 12 0 0 0.2 0.2 {}
T {fold} 55 -8 0 1 0.2 0.2 {}
T {mirror} 55 12 0 1 0.2 0.2 {}
T {chop} -55 52 0 0 0.2 0.2 {}
T {chop_clk} -55 72 0 0 0.2 0.2 {}
