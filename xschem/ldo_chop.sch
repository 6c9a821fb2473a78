v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {Chopper-stabilising path} -200 -1500 0 0 0.5 0.5 {}
T {A small auxiliary pair between an input and an output chopper senses ref less fb. Its demodulated
output is integrated, filtered and fed to a nulling transconductor, which adds a correcting current
at fold and mirror. While enable is low, the tail, the second stage and the sinks are off and the
integrator is held at its rest level. phase_one, phase_two, their complements phase_one_b and
phase_two_b, enable and enable_b come from the timing section, made from chop and chop_clk.} -200 -1440 0 0 0.25 0.25 {}
T {Input chopper} 100 -1270 0 0 0.3 0.3 {}
T {Auxiliary pair and tail} 1700 -1270 0 0 0.3 0.3 {}
T {Output chopper} 3300 -1270 0 0 0.3 0.3 {}
T {Load} 4900 -1270 0 0 0.3 0.3 {}
T {Second stage} 6500 -1270 0 0 0.3 0.3 {}
T {Integrator capacitor and reset} 7300 -1270 0 0 0.3 0.3 {}
T {Filter and nulling reference} 100 280 0 0 0.3 0.3 {}
T {Nulling transconductor} 1700 280 0 0 0.3 0.3 {}
T {Timing nets} 7900 280 0 0 0.3 0.3 {}
T {Driven by the timing section, to the right. Until it
is in place, these no-connect flags stand in for its
outputs in xschem's driver check, which fails on an
undriven net; remove them when it goes in.} 7900 330 0 0 0.2 0.2 {}
T {Mswitch: pfet 4/0.15, about 2 kOhm each at the
1.2 V common mode, so their thermal noise is
about 5.7 nV/rtHz at each gate. Phase one: ref
to gate_plus, fb to gate_minus} 320 -1228 0 0 0.2 0.2 {}
T {pfets, because an nfet is weak at 1.2 V and
-40 C; their junctions add about 3 fF
to each gate} 320 -961 0 0 0.2 0.2 {}
T {Phase two swapped: ref to gate_minus,
fb to gate_plus} 320 -694 0 0 0.2 0.2 {}
T {Mdummy: 2/0.15, half size, driven by the
opposite phase, take up each switch's
channel charge} 1120 -1211 0 0 0.2 0.2 {}
T {Mauxiliary: nfet 24/1 in two fingers, about
110 fF per gate, about 115 fF with the switches,
so 2 fchop Cg is 0.14 uS at 610 kHz and the
switched-capacitor resistance is about 3.3 times
the filter's 2.2 MOhm} 1920 -1245 0 0 0.2 0.2 {}
T {10 uA each, gm about 150 uS,
above the large pair's} 2720 -1194 0 0 0.2 0.2 {}
T {Mtail: eight bias units (nfet 160/1), 20 uA at
tt, twice the large pair's tail: the folded 1/f
of a small pair raises its low-frequency density,
and only more current brings it down} 1920 -728 0 0 0.2 0.2 {}
T {Mtail_switch: nfet 4/0.15 on enable,
turns the tail off at rest} 1920 -444 0 0 0.2 0.2 {}
T {Moutput: transmission gates of nfet and
pfet 4/0.15; neither half alone conducts
well at 0.8 V to 1.6 V over the corners} 3520 -1211 0 0 0.2 0.2 {}
T {Phase one: drain_plus to integrator_input,
drain_minus to load_diode; phase two swapped} 3520 -944 0 0 0.2 0.2 {}
T {Rload: 7 kOhm of res_high_po_0p69,
15.5 um long, under each load device} 5120 -1194 0 0 0.2 0.2 {}
T {Mload: pfet_01v8_lvt 80/4 in two fingers, outside
the choppers, so its 1/f is not chopped; 320 um^2
keeps it small; lvt keeps the nodes high enough
for the auxiliary drains at 1.6 V} 5120 -978 0 0 0.2 0.2 {}
T {Rstage: 28 kOhm, a quarter of Rload's
conductance} 6720 -1194 0 0 0.2 0.2 {}
T {Mstage: pfet_01v8_lvt 20/4, a quarter replica
of the load, so integrator_input rests at
load_diode's level and the first stage stays
balanced at every corner} 6720 -978 0 0 0.2 0.2 {}
T {Rstage_load: 400 kOhm of res_high_po_0p35,
2.5 uA at 1 V: a resistor has no 1/f and carries
none of the bias line's noise (a vbn mirror here
put the bias core's 1/f into the nulling path)} 6720 -728 0 0 0.2 0.2 {}
T {Mstage_switch: nfet 4/0.15 on enable} 6720 -427 0 0 0.2 0.2 {}
T {Rzero: 120 kOhm in series with Cmiller,
cancels the second stage's Miller zero} 7520 -1194 0 0 0.2 0.2 {}
T {Cmiller: 22 MIM units of 30 x 30 um, 40 pF:
nulling crossover about 14 kHz at tt and 10 to
24 kHz over the corners, with the nulling
transconductance of about 3 uS} 7520 -978 0 0 0.2 0.2 {}
T {Mreset: transmission gate 0.42/0.15,
shorts the capacitor at rest, so the
integrator starts from its rest level} 8320 -1211 0 0 0.2 0.2 {}
T {Filter: 1 MOhm with 0.8 pF, then 0.5 MOhm
with 0.5 pF (poles near 200 kHz and 600 kHz):
attenuates the triangle that the auxiliary
offset makes at the chopping frequency, with
about 5 degrees at the crossover} 320 305 0 0 0.2 0.2 {}
T {The same filter on load_diode makes the
nulling reference, so both gates of the
nulling pair see the same level and delay} 1120 339 0 0 0.2 0.2 {}
T {Mnulling: nfet_01v8_lvt 16/0.5 with 400 kOhm
between the sources: about 3 uS and a range of
about 1.3 uA over +-0.4 V; lvt keeps the sinks
in saturation at 0.65 V gates at -40 C} 1920 322 0 0 0.2 0.2 {}
T {Rnulling: 400 kOhm between
the nulling sources} 3520 356 0 0 0.2 0.2 {}
T {Msink: nfet 8/1 over 50 kOhm (Rsink), about
0.9 uA each: the degeneration cuts the bias
line's noise that would reach fold} 1920 589 0 0 0.2 0.2 {}
T {Msink_switch: 4/0.15 on enable} 1920 1123 0 0 0.2 0.2 {}
N 120 -1130 120 -1150 {lab=ref}
N 80 -1100 60 -1100 {lab=phase_one_b}
N 120 -1070 120 -1050 {lab=gate_plus}
N 120 -1100 180 -1100 {lab=vin}
N 120 -880 120 -900 {lab=fb}
N 80 -850 60 -850 {lab=phase_one_b}
N 120 -820 120 -800 {lab=gate_minus}
N 120 -850 180 -850 {lab=vin}
N 120 -630 120 -650 {lab=ref}
N 80 -600 60 -600 {lab=phase_two_b}
N 120 -570 120 -550 {lab=gate_minus}
N 120 -600 180 -600 {lab=vin}
N 120 -380 120 -400 {lab=fb}
N 80 -350 60 -350 {lab=phase_two_b}
N 120 -320 120 -300 {lab=gate_plus}
N 120 -350 180 -350 {lab=vin}
N 920 -1130 920 -1150 {lab=gate_plus}
N 880 -1100 860 -1100 {lab=phase_one}
N 920 -1070 920 -1050 {lab=gate_plus}
N 920 -1100 980 -1100 {lab=vin}
N 920 -880 920 -900 {lab=gate_minus}
N 880 -850 860 -850 {lab=phase_one}
N 920 -820 920 -800 {lab=gate_minus}
N 920 -850 980 -850 {lab=vin}
N 920 -630 920 -650 {lab=gate_minus}
N 880 -600 860 -600 {lab=phase_two}
N 920 -570 920 -550 {lab=gate_minus}
N 920 -600 980 -600 {lab=vin}
N 920 -380 920 -400 {lab=gate_plus}
N 880 -350 860 -350 {lab=phase_two}
N 920 -320 920 -300 {lab=gate_plus}
N 920 -350 980 -350 {lab=vin}
N 1720 -1130 1720 -1150 {lab=drain_plus}
N 1680 -1100 1660 -1100 {lab=gate_plus}
N 1720 -1070 1720 -1050 {lab=tail}
N 1720 -1100 1780 -1100 {lab=vss}
N 2520 -1130 2520 -1150 {lab=drain_minus}
N 2480 -1100 2460 -1100 {lab=gate_minus}
N 2520 -1070 2520 -1050 {lab=tail}
N 2520 -1100 2580 -1100 {lab=vss}
N 1720 -630 1720 -650 {lab=tail}
N 1680 -600 1660 -600 {lab=vbn}
N 1720 -570 1720 -550 {lab=tail_switch}
N 1720 -600 1780 -600 {lab=vss}
N 1720 -380 1720 -400 {lab=tail_switch}
N 1680 -350 1660 -350 {lab=enable}
N 1720 -320 1720 -300 {lab=vss}
N 1720 -350 1780 -350 {lab=vss}
N 3320 -1130 3320 -1150 {lab=integrator_input}
N 3280 -1100 3260 -1100 {lab=phase_one}
N 3320 -1070 3320 -1050 {lab=drain_plus}
N 3320 -1100 3380 -1100 {lab=vss}
N 3320 -880 3320 -900 {lab=load_diode}
N 3280 -850 3260 -850 {lab=phase_one}
N 3320 -820 3320 -800 {lab=drain_minus}
N 3320 -850 3380 -850 {lab=vss}
N 3320 -630 3320 -650 {lab=load_diode}
N 3280 -600 3260 -600 {lab=phase_two}
N 3320 -570 3320 -550 {lab=drain_plus}
N 3320 -600 3380 -600 {lab=vss}
N 3320 -380 3320 -400 {lab=integrator_input}
N 3280 -350 3260 -350 {lab=phase_two}
N 3320 -320 3320 -300 {lab=drain_minus}
N 3320 -350 3380 -350 {lab=vss}
N 4120 -1130 4120 -1150 {lab=drain_plus}
N 4080 -1100 4060 -1100 {lab=phase_one_b}
N 4120 -1070 4120 -1050 {lab=integrator_input}
N 4120 -1100 4180 -1100 {lab=vin}
N 4120 -880 4120 -900 {lab=drain_minus}
N 4080 -850 4060 -850 {lab=phase_one_b}
N 4120 -820 4120 -800 {lab=load_diode}
N 4120 -850 4180 -850 {lab=vin}
N 4120 -630 4120 -650 {lab=drain_plus}
N 4080 -600 4060 -600 {lab=phase_two_b}
N 4120 -570 4120 -550 {lab=load_diode}
N 4120 -600 4180 -600 {lab=vin}
N 4120 -380 4120 -400 {lab=drain_minus}
N 4080 -350 4060 -350 {lab=phase_two_b}
N 4120 -320 4120 -300 {lab=integrator_input}
N 4120 -350 4180 -350 {lab=vin}
N 4900 -1130 4900 -1150 {lab=vin}
N 4900 -1070 4900 -1050 {lab=load_source_diode}
N 4880 -1100 4860 -1100 {lab=vss}
N 5700 -1130 5700 -1150 {lab=vin}
N 5700 -1070 5700 -1050 {lab=load_source_output}
N 5680 -1100 5660 -1100 {lab=vss}
N 4920 -880 4920 -900 {lab=load_source_diode}
N 4880 -850 4860 -850 {lab=load_diode}
N 4920 -820 4920 -800 {lab=load_diode}
N 4920 -850 4980 -850 {lab=load_source_diode}
N 5720 -880 5720 -900 {lab=load_source_output}
N 5680 -850 5660 -850 {lab=load_diode}
N 5720 -820 5720 -800 {lab=integrator_input}
N 5720 -850 5780 -850 {lab=load_source_output}
N 6500 -1130 6500 -1150 {lab=vin}
N 6500 -1070 6500 -1050 {lab=stage_source}
N 6480 -1100 6460 -1100 {lab=vss}
N 6520 -880 6520 -900 {lab=stage_source}
N 6480 -850 6460 -850 {lab=integrator_input}
N 6520 -820 6520 -800 {lab=integrator_output}
N 6520 -850 6580 -850 {lab=stage_source}
N 6500 -630 6500 -650 {lab=integrator_output}
N 6500 -570 6500 -550 {lab=load_switch}
N 6480 -600 6460 -600 {lab=vss}
N 6520 -380 6520 -400 {lab=load_switch}
N 6480 -350 6460 -350 {lab=enable}
N 6520 -320 6520 -300 {lab=vss}
N 6520 -350 6580 -350 {lab=vss}
N 7300 -1130 7300 -1150 {lab=integrator_input}
N 7300 -1070 7300 -1050 {lab=miller_top}
N 7280 -1100 7260 -1100 {lab=vss}
N 7300 -880 7300 -900 {lab=miller_top}
N 7300 -820 7300 -800 {lab=integrator_output}
N 8120 -1130 8120 -1150 {lab=integrator_input}
N 8080 -1100 8060 -1100 {lab=enable_b}
N 8120 -1070 8120 -1050 {lab=integrator_output}
N 8120 -1100 8180 -1100 {lab=vss}
N 8120 -880 8120 -900 {lab=integrator_output}
N 8080 -850 8060 -850 {lab=enable}
N 8120 -820 8120 -800 {lab=integrator_input}
N 8120 -850 8180 -850 {lab=vin}
N 100 420 100 400 {lab=integrator_output}
N 100 480 100 500 {lab=filter_middle}
N 80 450 60 450 {lab=vss}
N 100 670 100 650 {lab=filter_middle}
N 100 730 100 750 {lab=vss}
N 100 920 100 900 {lab=filter_middle}
N 100 980 100 1000 {lab=nulling_gate}
N 80 950 60 950 {lab=vss}
N 100 1170 100 1150 {lab=nulling_gate}
N 100 1230 100 1250 {lab=vss}
N 900 420 900 400 {lab=load_diode}
N 900 480 900 500 {lab=reference_middle}
N 880 450 860 450 {lab=vss}
N 900 670 900 650 {lab=reference_middle}
N 900 730 900 750 {lab=vss}
N 900 920 900 900 {lab=reference_middle}
N 900 980 900 1000 {lab=nulling_reference}
N 880 950 860 950 {lab=vss}
N 900 1170 900 1150 {lab=nulling_reference}
N 900 1230 900 1250 {lab=vss}
N 1720 420 1720 400 {lab=fold}
N 1680 450 1660 450 {lab=nulling_gate}
N 1720 480 1720 500 {lab=nulling_source_fold}
N 1720 450 1780 450 {lab=vss}
N 2520 420 2520 400 {lab=mirror}
N 2480 450 2460 450 {lab=nulling_reference}
N 2520 480 2520 500 {lab=nulling_source_mirror}
N 2520 450 2580 450 {lab=vss}
N 3300 420 3300 400 {lab=nulling_source_fold}
N 3300 480 3300 500 {lab=nulling_source_mirror}
N 3280 450 3260 450 {lab=vss}
N 1720 670 1720 650 {lab=nulling_source_fold}
N 1680 700 1660 700 {lab=vbn}
N 1720 730 1720 750 {lab=sink_source_fold}
N 1720 700 1780 700 {lab=vss}
N 1700 920 1700 900 {lab=sink_source_fold}
N 1700 980 1700 1000 {lab=sink_switch_fold}
N 1680 950 1660 950 {lab=vss}
N 2520 670 2520 650 {lab=nulling_source_mirror}
N 2480 700 2460 700 {lab=vbn}
N 2520 730 2520 750 {lab=sink_source_mirror}
N 2520 700 2580 700 {lab=vss}
N 2500 920 2500 900 {lab=sink_source_mirror}
N 2500 980 2500 1000 {lab=sink_switch_mirror}
N 2480 950 2460 950 {lab=vss}
N 1720 1170 1720 1150 {lab=sink_switch_fold}
N 1680 1200 1660 1200 {lab=enable}
N 1720 1230 1720 1250 {lab=vss}
N 1720 1200 1780 1200 {lab=vss}
N 2520 1170 2520 1150 {lab=sink_switch_mirror}
N 2480 1200 2460 1200 {lab=enable}
N 2520 1230 2520 1250 {lab=vss}
N 2520 1200 2580 1200 {lab=vss}
N 8300 450 8360 450 {lab=phase_one}
N 8300 500 8360 500 {lab=phase_one_b}
N 8300 550 8360 550 {lab=phase_two}
N 8300 600 8360 600 {lab=phase_two_b}
N 8300 650 8360 650 {lab=enable}
N 8300 700 8360 700 {lab=enable_b}
C {devices/iopin.sym} -180 -1280 0 0 {name=p1 lab=vin}
C {devices/iopin.sym} -180 -1240 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -180 -1200 0 0 {name=p3 lab=vbn}
C {devices/iopin.sym} -180 -1160 0 0 {name=p4 lab=ref}
C {devices/iopin.sym} -180 -1120 0 0 {name=p5 lab=fb}
C {devices/iopin.sym} -180 -1080 0 0 {name=p6 lab=fold}
C {devices/iopin.sym} -180 -1040 0 0 {name=p7 lab=mirror}
C {devices/iopin.sym} -180 -1000 0 0 {name=p8 lab=chop}
C {devices/iopin.sym} -180 -960 0 0 {name=p9 lab=chop_clk}
C {sky130_fd_pr/pfet_01v8.sym} 100 -1100 0 0 {name=Mswitch_one_plus
L=0.15
W=4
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
C {devices/lab_pin.sym} 120 -1150 0 1 {name=l1 lab=ref}
C {devices/lab_pin.sym} 60 -1100 0 0 {name=l2 lab=phase_one_b}
C {devices/lab_pin.sym} 120 -1050 0 1 {name=l3 lab=gate_plus}
C {devices/lab_pin.sym} 180 -1100 0 1 {name=l4 lab=vin}
C {sky130_fd_pr/pfet_01v8.sym} 100 -850 0 0 {name=Mswitch_one_minus
L=0.15
W=4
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
C {devices/lab_pin.sym} 120 -900 0 1 {name=l5 lab=fb}
C {devices/lab_pin.sym} 60 -850 0 0 {name=l6 lab=phase_one_b}
C {devices/lab_pin.sym} 120 -800 0 1 {name=l7 lab=gate_minus}
C {devices/lab_pin.sym} 180 -850 0 1 {name=l8 lab=vin}
C {sky130_fd_pr/pfet_01v8.sym} 100 -600 0 0 {name=Mswitch_two_minus
L=0.15
W=4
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
C {devices/lab_pin.sym} 120 -650 0 1 {name=l9 lab=ref}
C {devices/lab_pin.sym} 60 -600 0 0 {name=l10 lab=phase_two_b}
C {devices/lab_pin.sym} 120 -550 0 1 {name=l11 lab=gate_minus}
C {devices/lab_pin.sym} 180 -600 0 1 {name=l12 lab=vin}
C {sky130_fd_pr/pfet_01v8.sym} 100 -350 0 0 {name=Mswitch_two_plus
L=0.15
W=4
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
C {devices/lab_pin.sym} 120 -400 0 1 {name=l13 lab=fb}
C {devices/lab_pin.sym} 60 -350 0 0 {name=l14 lab=phase_two_b}
C {devices/lab_pin.sym} 120 -300 0 1 {name=l15 lab=gate_plus}
C {devices/lab_pin.sym} 180 -350 0 1 {name=l16 lab=vin}
C {sky130_fd_pr/pfet_01v8.sym} 900 -1100 0 0 {name=Mdummy_one_plus
L=0.15
W=2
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
C {devices/lab_pin.sym} 920 -1150 0 1 {name=l17 lab=gate_plus}
C {devices/lab_pin.sym} 860 -1100 0 0 {name=l18 lab=phase_one}
C {devices/lab_pin.sym} 920 -1050 0 1 {name=l19 lab=gate_plus}
C {devices/lab_pin.sym} 980 -1100 0 1 {name=l20 lab=vin}
C {sky130_fd_pr/pfet_01v8.sym} 900 -850 0 0 {name=Mdummy_one_minus
L=0.15
W=2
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
C {devices/lab_pin.sym} 920 -900 0 1 {name=l21 lab=gate_minus}
C {devices/lab_pin.sym} 860 -850 0 0 {name=l22 lab=phase_one}
C {devices/lab_pin.sym} 920 -800 0 1 {name=l23 lab=gate_minus}
C {devices/lab_pin.sym} 980 -850 0 1 {name=l24 lab=vin}
C {sky130_fd_pr/pfet_01v8.sym} 900 -600 0 0 {name=Mdummy_two_minus
L=0.15
W=2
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
C {devices/lab_pin.sym} 920 -650 0 1 {name=l25 lab=gate_minus}
C {devices/lab_pin.sym} 860 -600 0 0 {name=l26 lab=phase_two}
C {devices/lab_pin.sym} 920 -550 0 1 {name=l27 lab=gate_minus}
C {devices/lab_pin.sym} 980 -600 0 1 {name=l28 lab=vin}
C {sky130_fd_pr/pfet_01v8.sym} 900 -350 0 0 {name=Mdummy_two_plus
L=0.15
W=2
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
C {devices/lab_pin.sym} 920 -400 0 1 {name=l29 lab=gate_plus}
C {devices/lab_pin.sym} 860 -350 0 0 {name=l30 lab=phase_two}
C {devices/lab_pin.sym} 920 -300 0 1 {name=l31 lab=gate_plus}
C {devices/lab_pin.sym} 980 -350 0 1 {name=l32 lab=vin}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -1100 0 0 {name=Mauxiliary_plus
L=1
W=24
nf=2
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
C {devices/lab_pin.sym} 1720 -1150 0 1 {name=l33 lab=drain_plus}
C {devices/lab_pin.sym} 1660 -1100 0 0 {name=l34 lab=gate_plus}
C {devices/lab_pin.sym} 1720 -1050 0 1 {name=l35 lab=tail}
C {devices/lab_pin.sym} 1780 -1100 0 1 {name=l36 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2500 -1100 0 0 {name=Mauxiliary_minus
L=1
W=24
nf=2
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
C {devices/lab_pin.sym} 2520 -1150 0 1 {name=l37 lab=drain_minus}
C {devices/lab_pin.sym} 2460 -1100 0 0 {name=l38 lab=gate_minus}
C {devices/lab_pin.sym} 2520 -1050 0 1 {name=l39 lab=tail}
C {devices/lab_pin.sym} 2580 -1100 0 1 {name=l40 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -600 0 0 {name=Mtail
L=1
W=160
nf=8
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
C {devices/lab_pin.sym} 1720 -650 0 1 {name=l41 lab=tail}
C {devices/lab_pin.sym} 1660 -600 0 0 {name=l42 lab=vbn}
C {devices/lab_pin.sym} 1720 -550 0 1 {name=l43 lab=tail_switch}
C {devices/lab_pin.sym} 1780 -600 0 1 {name=l44 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -350 0 0 {name=Mtail_switch
L=0.15
W=4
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
C {devices/lab_pin.sym} 1720 -400 0 1 {name=l45 lab=tail_switch}
C {devices/lab_pin.sym} 1660 -350 0 0 {name=l46 lab=enable}
C {devices/lab_pin.sym} 1720 -300 0 1 {name=l47 lab=vss}
C {devices/lab_pin.sym} 1780 -350 0 1 {name=l48 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3300 -1100 0 0 {name=Moutput_nfet_one_plus
L=0.15
W=4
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
C {devices/lab_pin.sym} 3320 -1150 0 1 {name=l49 lab=integrator_input}
C {devices/lab_pin.sym} 3260 -1100 0 0 {name=l50 lab=phase_one}
C {devices/lab_pin.sym} 3320 -1050 0 1 {name=l51 lab=drain_plus}
C {devices/lab_pin.sym} 3380 -1100 0 1 {name=l52 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3300 -850 0 0 {name=Moutput_nfet_one_minus
L=0.15
W=4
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
C {devices/lab_pin.sym} 3320 -900 0 1 {name=l53 lab=load_diode}
C {devices/lab_pin.sym} 3260 -850 0 0 {name=l54 lab=phase_one}
C {devices/lab_pin.sym} 3320 -800 0 1 {name=l55 lab=drain_minus}
C {devices/lab_pin.sym} 3380 -850 0 1 {name=l56 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3300 -600 0 0 {name=Moutput_nfet_two_plus
L=0.15
W=4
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
C {devices/lab_pin.sym} 3320 -650 0 1 {name=l57 lab=load_diode}
C {devices/lab_pin.sym} 3260 -600 0 0 {name=l58 lab=phase_two}
C {devices/lab_pin.sym} 3320 -550 0 1 {name=l59 lab=drain_plus}
C {devices/lab_pin.sym} 3380 -600 0 1 {name=l60 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3300 -350 0 0 {name=Moutput_nfet_two_minus
L=0.15
W=4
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
C {devices/lab_pin.sym} 3320 -400 0 1 {name=l61 lab=integrator_input}
C {devices/lab_pin.sym} 3260 -350 0 0 {name=l62 lab=phase_two}
C {devices/lab_pin.sym} 3320 -300 0 1 {name=l63 lab=drain_minus}
C {devices/lab_pin.sym} 3380 -350 0 1 {name=l64 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 4100 -1100 0 0 {name=Moutput_pfet_one_plus
L=0.15
W=4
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
C {devices/lab_pin.sym} 4120 -1150 0 1 {name=l65 lab=drain_plus}
C {devices/lab_pin.sym} 4060 -1100 0 0 {name=l66 lab=phase_one_b}
C {devices/lab_pin.sym} 4120 -1050 0 1 {name=l67 lab=integrator_input}
C {devices/lab_pin.sym} 4180 -1100 0 1 {name=l68 lab=vin}
C {sky130_fd_pr/pfet_01v8.sym} 4100 -850 0 0 {name=Moutput_pfet_one_minus
L=0.15
W=4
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
C {devices/lab_pin.sym} 4120 -900 0 1 {name=l69 lab=drain_minus}
C {devices/lab_pin.sym} 4060 -850 0 0 {name=l70 lab=phase_one_b}
C {devices/lab_pin.sym} 4120 -800 0 1 {name=l71 lab=load_diode}
C {devices/lab_pin.sym} 4180 -850 0 1 {name=l72 lab=vin}
C {sky130_fd_pr/pfet_01v8.sym} 4100 -600 0 0 {name=Moutput_pfet_two_plus
L=0.15
W=4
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
C {devices/lab_pin.sym} 4120 -650 0 1 {name=l73 lab=drain_plus}
C {devices/lab_pin.sym} 4060 -600 0 0 {name=l74 lab=phase_two_b}
C {devices/lab_pin.sym} 4120 -550 0 1 {name=l75 lab=load_diode}
C {devices/lab_pin.sym} 4180 -600 0 1 {name=l76 lab=vin}
C {sky130_fd_pr/pfet_01v8.sym} 4100 -350 0 0 {name=Moutput_pfet_two_minus
L=0.15
W=4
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
C {devices/lab_pin.sym} 4120 -400 0 1 {name=l77 lab=drain_minus}
C {devices/lab_pin.sym} 4060 -350 0 0 {name=l78 lab=phase_two_b}
C {devices/lab_pin.sym} 4120 -300 0 1 {name=l79 lab=integrator_input}
C {devices/lab_pin.sym} 4180 -350 0 1 {name=l80 lab=vin}
C {sky130_fd_pr/res_high_po_0p69.sym} 4900 -1100 2 1 {name=Rload_diode
L=15.5
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 4900 -1150 0 1 {name=l81 lab=vin}
C {devices/lab_pin.sym} 4900 -1050 0 1 {name=l82 lab=load_source_diode}
C {devices/lab_pin.sym} 4860 -1100 0 0 {name=l83 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 5700 -1100 2 1 {name=Rload_output
L=15.5
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 5700 -1150 0 1 {name=l84 lab=vin}
C {devices/lab_pin.sym} 5700 -1050 0 1 {name=l85 lab=load_source_output}
C {devices/lab_pin.sym} 5660 -1100 0 0 {name=l86 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4900 -850 0 0 {name=Mload_diode
L=4
W=80
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 4920 -900 0 1 {name=l87 lab=load_source_diode}
C {devices/lab_pin.sym} 4860 -850 0 0 {name=l88 lab=load_diode}
C {devices/lab_pin.sym} 4920 -800 0 1 {name=l89 lab=load_diode}
C {devices/lab_pin.sym} 4980 -850 0 1 {name=l90 lab=load_source_diode}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5700 -850 0 0 {name=Mload_output
L=4
W=80
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 5720 -900 0 1 {name=l91 lab=load_source_output}
C {devices/lab_pin.sym} 5660 -850 0 0 {name=l92 lab=load_diode}
C {devices/lab_pin.sym} 5720 -800 0 1 {name=l93 lab=integrator_input}
C {devices/lab_pin.sym} 5780 -850 0 1 {name=l94 lab=load_source_output}
C {sky130_fd_pr/res_high_po_0p69.sym} 6500 -1100 2 1 {name=Rstage
L=62
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 6500 -1150 0 1 {name=l95 lab=vin}
C {devices/lab_pin.sym} 6500 -1050 0 1 {name=l96 lab=stage_source}
C {devices/lab_pin.sym} 6460 -1100 0 0 {name=l97 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 6500 -850 0 0 {name=Mstage
L=4
W=20
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 6520 -900 0 1 {name=l98 lab=stage_source}
C {devices/lab_pin.sym} 6460 -850 0 0 {name=l99 lab=integrator_input}
C {devices/lab_pin.sym} 6520 -800 0 1 {name=l100 lab=integrator_output}
C {devices/lab_pin.sym} 6580 -850 0 1 {name=l101 lab=stage_source}
C {sky130_fd_pr/res_high_po_0p35.sym} 6500 -600 2 1 {name=Rstage_load
L=400
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 6500 -650 0 1 {name=l102 lab=integrator_output}
C {devices/lab_pin.sym} 6500 -550 0 1 {name=l103 lab=load_switch}
C {devices/lab_pin.sym} 6460 -600 0 0 {name=l104 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 6500 -350 0 0 {name=Mstage_switch
L=0.15
W=4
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
C {devices/lab_pin.sym} 6520 -400 0 1 {name=l105 lab=load_switch}
C {devices/lab_pin.sym} 6460 -350 0 0 {name=l106 lab=enable}
C {devices/lab_pin.sym} 6520 -300 0 1 {name=l107 lab=vss}
C {devices/lab_pin.sym} 6580 -350 0 1 {name=l108 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 7300 -1100 2 1 {name=Rzero
L=120
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 7300 -1150 0 1 {name=l109 lab=integrator_input}
C {devices/lab_pin.sym} 7300 -1050 0 1 {name=l110 lab=miller_top}
C {devices/lab_pin.sym} 7260 -1100 0 0 {name=l111 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 7300 -850 0 0 {name=Cmiller model=cap_mim_m3_1 W=30 L=30 MF=22 spiceprefix=X}
C {devices/lab_pin.sym} 7300 -900 0 1 {name=l112 lab=miller_top}
C {devices/lab_pin.sym} 7300 -800 0 1 {name=l113 lab=integrator_output}
C {sky130_fd_pr/nfet_01v8.sym} 8100 -1100 0 0 {name=Mreset_nfet
L=0.15
W=0.42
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
C {devices/lab_pin.sym} 8120 -1150 0 1 {name=l114 lab=integrator_input}
C {devices/lab_pin.sym} 8060 -1100 0 0 {name=l115 lab=enable_b}
C {devices/lab_pin.sym} 8120 -1050 0 1 {name=l116 lab=integrator_output}
C {devices/lab_pin.sym} 8180 -1100 0 1 {name=l117 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 8100 -850 0 0 {name=Mreset_pfet
L=0.15
W=0.42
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
C {devices/lab_pin.sym} 8120 -900 0 1 {name=l118 lab=integrator_output}
C {devices/lab_pin.sym} 8060 -850 0 0 {name=l119 lab=enable}
C {devices/lab_pin.sym} 8120 -800 0 1 {name=l120 lab=integrator_input}
C {devices/lab_pin.sym} 8180 -850 0 1 {name=l121 lab=vin}
C {sky130_fd_pr/res_high_po_0p35.sym} 100 450 2 1 {name=Rfilter_first
L=1000
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 100 400 0 1 {name=l122 lab=integrator_output}
C {devices/lab_pin.sym} 100 500 0 1 {name=l123 lab=filter_middle}
C {devices/lab_pin.sym} 60 450 0 0 {name=l124 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 700 0 0 {name=Cfilter_first model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 100 650 0 1 {name=l125 lab=filter_middle}
C {devices/lab_pin.sym} 100 750 0 1 {name=l126 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 100 950 2 1 {name=Rfilter_second
L=500
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 100 900 0 1 {name=l127 lab=filter_middle}
C {devices/lab_pin.sym} 100 1000 0 1 {name=l128 lab=nulling_gate}
C {devices/lab_pin.sym} 60 950 0 0 {name=l129 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 1200 0 0 {name=Cfilter_second model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 100 1150 0 1 {name=l130 lab=nulling_gate}
C {devices/lab_pin.sym} 100 1250 0 1 {name=l131 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 900 450 2 1 {name=Rreference_first
L=1000
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 900 400 0 1 {name=l132 lab=load_diode}
C {devices/lab_pin.sym} 900 500 0 1 {name=l133 lab=reference_middle}
C {devices/lab_pin.sym} 860 450 0 0 {name=l134 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 700 0 0 {name=Creference_first model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 650 0 1 {name=l135 lab=reference_middle}
C {devices/lab_pin.sym} 900 750 0 1 {name=l136 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 900 950 2 1 {name=Rreference_second
L=500
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 900 900 0 1 {name=l137 lab=reference_middle}
C {devices/lab_pin.sym} 900 1000 0 1 {name=l138 lab=nulling_reference}
C {devices/lab_pin.sym} 860 950 0 0 {name=l139 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 1200 0 0 {name=Creference_second model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 1150 0 1 {name=l140 lab=nulling_reference}
C {devices/lab_pin.sym} 900 1250 0 1 {name=l141 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1700 450 0 0 {name=Mnulling_fold
L=0.5
W=16
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1720 400 0 1 {name=l142 lab=fold}
C {devices/lab_pin.sym} 1660 450 0 0 {name=l143 lab=nulling_gate}
C {devices/lab_pin.sym} 1720 500 0 1 {name=l144 lab=nulling_source_fold}
C {devices/lab_pin.sym} 1780 450 0 1 {name=l145 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2500 450 0 0 {name=Mnulling_mirror
L=0.5
W=16
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2520 400 0 1 {name=l146 lab=mirror}
C {devices/lab_pin.sym} 2460 450 0 0 {name=l147 lab=nulling_reference}
C {devices/lab_pin.sym} 2520 500 0 1 {name=l148 lab=nulling_source_mirror}
C {devices/lab_pin.sym} 2580 450 0 1 {name=l149 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 3300 450 2 1 {name=Rnulling
L=400
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 3300 400 0 1 {name=l150 lab=nulling_source_fold}
C {devices/lab_pin.sym} 3300 500 0 1 {name=l151 lab=nulling_source_mirror}
C {devices/lab_pin.sym} 3260 450 0 0 {name=l152 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1700 700 0 0 {name=Msink_fold
L=1
W=8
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
C {devices/lab_pin.sym} 1720 650 0 1 {name=l153 lab=nulling_source_fold}
C {devices/lab_pin.sym} 1660 700 0 0 {name=l154 lab=vbn}
C {devices/lab_pin.sym} 1720 750 0 1 {name=l155 lab=sink_source_fold}
C {devices/lab_pin.sym} 1780 700 0 1 {name=l156 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1700 950 2 1 {name=Rsink_fold
L=50
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1700 900 0 1 {name=l157 lab=sink_source_fold}
C {devices/lab_pin.sym} 1700 1000 0 1 {name=l158 lab=sink_switch_fold}
C {devices/lab_pin.sym} 1660 950 0 0 {name=l159 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2500 700 0 0 {name=Msink_mirror
L=1
W=8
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
C {devices/lab_pin.sym} 2520 650 0 1 {name=l160 lab=nulling_source_mirror}
C {devices/lab_pin.sym} 2460 700 0 0 {name=l161 lab=vbn}
C {devices/lab_pin.sym} 2520 750 0 1 {name=l162 lab=sink_source_mirror}
C {devices/lab_pin.sym} 2580 700 0 1 {name=l163 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 2500 950 2 1 {name=Rsink_mirror
L=50
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2500 900 0 1 {name=l164 lab=sink_source_mirror}
C {devices/lab_pin.sym} 2500 1000 0 1 {name=l165 lab=sink_switch_mirror}
C {devices/lab_pin.sym} 2460 950 0 0 {name=l166 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1700 1200 0 0 {name=Msink_switch_fold
L=0.15
W=4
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
C {devices/lab_pin.sym} 1720 1150 0 1 {name=l167 lab=sink_switch_fold}
C {devices/lab_pin.sym} 1660 1200 0 0 {name=l168 lab=enable}
C {devices/lab_pin.sym} 1720 1250 0 1 {name=l169 lab=vss}
C {devices/lab_pin.sym} 1780 1200 0 1 {name=l170 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2500 1200 0 0 {name=Msink_switch_mirror
L=0.15
W=4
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
C {devices/lab_pin.sym} 2520 1150 0 1 {name=l171 lab=sink_switch_mirror}
C {devices/lab_pin.sym} 2460 1200 0 0 {name=l172 lab=enable}
C {devices/lab_pin.sym} 2520 1250 0 1 {name=l173 lab=vss}
C {devices/lab_pin.sym} 2580 1200 0 1 {name=l174 lab=vss}
C {devices/lab_pin.sym} 8300 450 0 0 {name=l175 lab=phase_one}
C {devices/noconn.sym} 8360 450 2 0 {name=n1}
C {devices/lab_pin.sym} 8300 500 0 0 {name=l176 lab=phase_one_b}
C {devices/noconn.sym} 8360 500 2 0 {name=n2}
C {devices/lab_pin.sym} 8300 550 0 0 {name=l177 lab=phase_two}
C {devices/noconn.sym} 8360 550 2 0 {name=n3}
C {devices/lab_pin.sym} 8300 600 0 0 {name=l178 lab=phase_two_b}
C {devices/noconn.sym} 8360 600 2 0 {name=n4}
C {devices/lab_pin.sym} 8300 650 0 0 {name=l179 lab=enable}
C {devices/noconn.sym} 8360 650 2 0 {name=n5}
C {devices/lab_pin.sym} 8300 700 0 0 {name=l180 lab=enable_b}
C {devices/noconn.sym} 8360 700 2 0 {name=n6}
