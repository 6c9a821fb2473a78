v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {Error amplifier} -200 -1500 0 0 0.5 0.5 {}
T {Single stage: the ref device's drain is the folding node, and a pfet cascode folds
the difference current plus a standing current down to gate, where a degenerated
sink loads it. A clamp holds gate at vin until the replica shows that the fb half
can balance and a timer has run. A weak pull-up holds fb high if vsense is left open.} -200 -1420 0 0 0.25 0.25 {}
T {Input pair and mirror} 100 -1270 0 0 0.3 0.3 {}
T {R3, R4: res_high_po 0.69 x 62 um, about 30 kOhm:
holds the mirror's share of the load gm near
0.18 of the pair's} 250 -1190 0 0 0.2 0.2 {}
T {M3, M4: lvt 25/0.6, 15 um^2; W/L 42 keeps Vsg low,
so the fb device keeps 0.19 V at sf_cold,
and the mirror node small} 250 -960 0 0 0.2 0.2 {}
T {Mc3: five cascode units: holds M3's drain at the
folding level, so M3 and M4 see the same Vds} 250 -690 0 0 0.2 0.2 {}
T {M1, M2: pair 200/10 per side, 2000 um^2 each for a
flicker corner under 10 kHz; the ref device drives the
folding node. Weak to moderate inversion, gm1 about
126 uS at tt} 250 -460 0 0 0.2 0.2 {}
T {Mt: tail of five bias units (W 100, L 1),
12.5 uA at tt} 250 -190 0 0 0.2 0.2 {}
T {Standing source, folding cascode and sink} 1300 -1270 0 0 0.3 0.3 {}
T {R5, M5: standing source, two units of lvt 8/4 over
about 80 kOhm, 2.5 uA at tt; 0.2 V of degeneration
keeps its gm near 0.035 of the pair's} 1450 -1010 0 0 0.2 0.2 {}
T {M6: folding cascode, two units of lvt 4/0.5: carries
the mirror output less the ref current, plus the
standing current, to gate} 1450 -690 0 0 0.2 0.2 {}
T {R7, M7: sink, two units of nfet 8/4 over about
80 kOhm, a copy of Mnb; gate floor about 0.25 V
at sf_cold} 1450 -260 0 0 0.2 0.2 {}
T {Standing and sink bias} 1900 -1270 0 0 0.3 0.3 {}
T {One reference branch, so the ripple of vbn moves both alike and cancels at gate} 1900 -1230 0 0 0.2 0.2 {}
T {Mpa, R8: diode of the standing bias, one unit of M5
over 160 kOhm; Mpac holds its drain at the folding
level, as M5's is} 2050 -1010 0 0 0.2 0.2 {}
T {Mna: half a bias unit, 1.25 uA at tt} 2050 -440 0 0 0.2 0.2 {}
T {Mpb, Mpbc, R9: copy of Mpa that feeds
the sink's diode} 2650 -1010 0 0 0.2 0.2 {}
T {Mnb, R10: diode of the sink bias, one unit
of M7 over 160 kOhm} 2650 -260 0 0 0.2 0.2 {}
T {Cascode bias} 3100 -1270 0 0 0.3 0.3 {}
T {Rc: 320 kOhm at 1.25 uA puts the folding level
0.43 V below vin at tt and 0.32 V at sf_cold} 3250 -1190 0 0 0.2 0.2 {}
T {Mcb: one cascode unit as a diode,
Mnc half a bias unit} 3250 -760 0 0 0.2 0.2 {}
T {Pull-down on the folding current's deficit} 3700 -1270 0 0 0.3 0.3 {}
T {Its current grows smoothly as the cascode current falls below a third of
its rest value, through a pole near 300 kHz, and it is off at rest} 3700 -1230 0 0 0.2 0.2 {}
T {Msense: lvt 1/1 beside M6, a replica of about 1/14
of the cascode current at tt; Mref: nfet 1/3 from vbn,
about 60 nA at tt, sets the threshold at about a third
of the rest current; at rest Msense is in triode and
carries only Mref's current} 3850 -760 0 0 0.2 0.2 {}
T {Mcg: nfet 1/0.5 from cascode, off at rest (sense
near fold); when Msense falls short of Mref it supplies
the deficit, so sense never falls further} 4450 -510 0 0 0.2 0.2 {}
T {Mdp, Mdo: pfet diode 1/1 and copy 8/1, about 2.3 times
the deficit at tt, since the narrow diode carries more per um;
standard threshold, since an lvt copy leaked about 0.1 uA at
125 C with no deficit} 4450 -1010 0 0 0.2 0.2 {}
T {Mdef: nfet diode 1/1, carries Mdo's copy} 5050 -510 0 0 0.2 0.2 {}
T {Rf, Cf: 480 kOhm of res_high_po and 20 x 20 um of MIM,
the pole near 300 kHz; near 1 MHz the pull-down rang
with the loop after start-up} 5650 -1190 0 0 0.2 0.2 {}
T {Mpull, Rs: nfet 30/1 in three fingers over about 6 kOhm,
about 21 times Mdef's current, 2.9 uA at most at tt,
2.1 uA at the cold corners; pulldown_source reads its
current} 5650 -260 0 0 0.2 0.2 {}
T {Start-up clamp and its release replica} 100 280 0 0 0.3 0.3 {}
T {Replica of the pair at 1/12.5: Mr and Mrr 16/10,
Mrt 8/1, Rrd 380 kOhm and Mrd lvt 2/0.6 as R3 and M3} 250 360 0 0 0.2 0.2 {}
T {Release comparator: Mrm copies the replica diode's
current against Mrs, 35 % of the replica tail} 1450 360 0 0 0.2 0.2 {}
T {Crel, 0.45 pF: holds the clamp on while
the bias starts} 1450 880 0 0 0.2 0.2 {}
T {Mc: clamp 2/0.5, pulls gate to vin
while rel is low} 2050 610 0 0 0.2 0.2 {}
T {Start-up timer} 2500 280 0 0 0.3 0.3 {}
T {Mh, Ch, Mc2: 3 to 17 nA into 2.5 pF holds gate at
vin for 130 to 290 us after the ramp starts, so the
ref device's channel charge, kicked onto the filter
when vin ramps with ref already up, decays before
vout rises} 2650 790 0 0 0.2 0.2 {}
T {fb pull-up} 3700 280 0 0 0.3 0.3 {}
T {fb pull-up, about 0.2 uA at tt, so an open vsense
turns the pass device off: Mps 2/4 sinks 0.12 uA
from vbn, Mpd lvt diode 1/4, Mpu lvt mirror 2/4} 3850 790 0 0 0.2 0.2 {}
N 120 -1130 120 -1150 {lab=vin}
N 120 -1070 120 -1050 {lab=diode_source}
N 100 -1100 80 -1100 {lab=vss}
N 120 -820 120 -800 {lab=diode_drain}
N 80 -850 60 -850 {lab=mirror}
N 120 -880 120 -900 {lab=diode_source}
N 120 -850 180 -850 {lab=diode_source}
N 120 -570 120 -550 {lab=mirror}
N 80 -600 60 -600 {lab=cascode}
N 120 -630 120 -650 {lab=diode_drain}
N 120 -600 180 -600 {lab=diode_drain}
N 120 -380 120 -400 {lab=mirror}
N 80 -350 60 -350 {lab=fb}
N 120 -320 120 -300 {lab=tail}
N 120 -350 180 -350 {lab=vss}
N 120 -130 120 -150 {lab=tail}
N 80 -100 60 -100 {lab=vbn}
N 120 -70 120 -50 {lab=vss}
N 120 -100 180 -100 {lab=vss}
N 720 -1130 720 -1150 {lab=vin}
N 720 -1070 720 -1050 {lab=output_source}
N 700 -1100 680 -1100 {lab=vss}
N 720 -820 720 -800 {lab=fold}
N 680 -850 660 -850 {lab=mirror}
N 720 -880 720 -900 {lab=output_source}
N 720 -850 780 -850 {lab=output_source}
N 720 -380 720 -400 {lab=fold}
N 680 -350 660 -350 {lab=ref}
N 720 -320 720 -300 {lab=tail}
N 720 -350 780 -350 {lab=vss}
N 1320 -1130 1320 -1150 {lab=vin}
N 1320 -1070 1320 -1050 {lab=standing_source}
N 1300 -1100 1280 -1100 {lab=vss}
N 1320 -820 1320 -800 {lab=fold}
N 1280 -850 1260 -850 {lab=standing_bias}
N 1320 -880 1320 -900 {lab=standing_source}
N 1320 -850 1380 -850 {lab=standing_source}
N 1320 -570 1320 -550 {lab=gate}
N 1280 -600 1260 -600 {lab=cascode}
N 1320 -630 1320 -650 {lab=fold}
N 1320 -600 1380 -600 {lab=fold}
N 1320 -380 1320 -400 {lab=gate}
N 1280 -350 1260 -350 {lab=sink_bias}
N 1320 -320 1320 -300 {lab=sink_source}
N 1320 -350 1380 -350 {lab=vss}
N 1320 -130 1320 -150 {lab=sink_source}
N 1320 -70 1320 -50 {lab=vss}
N 1300 -100 1280 -100 {lab=vss}
N 1920 -1130 1920 -1150 {lab=vin}
N 1920 -1070 1920 -1050 {lab=standing_reference_source}
N 1900 -1100 1880 -1100 {lab=vss}
N 1920 -820 1920 -800 {lab=standing_reference_drain}
N 1880 -850 1860 -850 {lab=standing_bias}
N 1920 -880 1920 -900 {lab=standing_reference_source}
N 1920 -850 1980 -850 {lab=standing_reference_source}
N 1920 -570 1920 -550 {lab=standing_bias}
N 1880 -600 1860 -600 {lab=cascode}
N 1920 -630 1920 -650 {lab=standing_reference_drain}
N 1920 -600 1980 -600 {lab=standing_reference_drain}
N 1920 -380 1920 -400 {lab=standing_bias}
N 1880 -350 1860 -350 {lab=vbn}
N 1920 -320 1920 -300 {lab=vss}
N 1920 -350 1980 -350 {lab=vss}
N 2520 -1130 2520 -1150 {lab=vin}
N 2520 -1070 2520 -1050 {lab=sink_copy_source}
N 2500 -1100 2480 -1100 {lab=vss}
N 2520 -820 2520 -800 {lab=sink_copy_drain}
N 2480 -850 2460 -850 {lab=standing_bias}
N 2520 -880 2520 -900 {lab=sink_copy_source}
N 2520 -850 2580 -850 {lab=sink_copy_source}
N 2520 -570 2520 -550 {lab=sink_bias}
N 2480 -600 2460 -600 {lab=cascode}
N 2520 -630 2520 -650 {lab=sink_copy_drain}
N 2520 -600 2580 -600 {lab=sink_copy_drain}
N 2520 -380 2520 -400 {lab=sink_bias}
N 2480 -350 2460 -350 {lab=sink_bias}
N 2520 -320 2520 -300 {lab=sink_reference_source}
N 2520 -350 2580 -350 {lab=vss}
N 2520 -130 2520 -150 {lab=sink_reference_source}
N 2520 -70 2520 -50 {lab=vss}
N 2500 -100 2480 -100 {lab=vss}
N 3120 -1130 3120 -1150 {lab=vin}
N 3120 -1070 3120 -1050 {lab=fold_level}
N 3100 -1100 3080 -1100 {lab=vss}
N 3120 -820 3120 -800 {lab=cascode}
N 3080 -850 3060 -850 {lab=cascode}
N 3120 -880 3120 -900 {lab=fold_level}
N 3120 -850 3180 -850 {lab=fold_level}
N 3120 -630 3120 -650 {lab=cascode}
N 3080 -600 3060 -600 {lab=vbn}
N 3120 -570 3120 -550 {lab=vss}
N 3120 -600 3180 -600 {lab=vss}
N 3720 -820 3720 -800 {lab=sense}
N 3680 -850 3660 -850 {lab=cascode}
N 3720 -880 3720 -900 {lab=fold}
N 3720 -850 3780 -850 {lab=fold}
N 120 420 120 400 {lab=vin}
N 120 480 120 500 {lab=srd}
N 100 450 80 450 {lab=vss}
N 120 730 120 750 {lab=rd}
N 80 700 60 700 {lab=rd}
N 120 670 120 650 {lab=srd}
N 120 700 180 700 {lab=srd}
N 120 920 120 900 {lab=rd}
N 80 950 60 950 {lab=ref}
N 120 980 120 1000 {lab=rtail}
N 120 950 180 950 {lab=vss}
N 120 1170 120 1150 {lab=rtail}
N 80 1200 60 1200 {lab=vbn}
N 120 1230 120 1250 {lab=vss}
N 120 1200 180 1200 {lab=vss}
N 720 920 720 900 {lab=vin}
N 680 950 660 950 {lab=ref}
N 720 980 720 1000 {lab=rtail}
N 720 950 780 950 {lab=vss}
N 1320 420 1320 400 {lab=vin}
N 1320 480 1320 500 {lab=srm}
N 1300 450 1280 450 {lab=vss}
N 1320 730 1320 750 {lab=rel}
N 1280 700 1260 700 {lab=rd}
N 1320 670 1320 650 {lab=srm}
N 1320 700 1380 700 {lab=srm}
N 1320 920 1320 900 {lab=rel}
N 1320 980 1320 1000 {lab=vss}
N 1320 1170 1320 1150 {lab=rel}
N 1280 1200 1260 1200 {lab=vbn}
N 1320 1230 1320 1250 {lab=vss}
N 1320 1200 1380 1200 {lab=vss}
N 1920 730 1920 750 {lab=gate}
N 1880 700 1860 700 {lab=rel}
N 1920 670 1920 650 {lab=vin}
N 1920 700 1980 700 {lab=vin}
N 2520 730 2520 750 {lab=hold}
N 2480 700 2460 700 {lab=pb}
N 2520 670 2520 650 {lab=vin}
N 2520 700 2580 700 {lab=vin}
N 2520 920 2520 900 {lab=hold}
N 2520 980 2520 1000 {lab=vss}
N 3120 730 3120 750 {lab=gate}
N 3080 700 3060 700 {lab=hold}
N 3120 670 3120 650 {lab=vin}
N 3120 700 3180 700 {lab=vin}
N 3720 730 3720 750 {lab=pb}
N 3680 700 3660 700 {lab=pb}
N 3720 670 3720 650 {lab=vin}
N 3720 700 3780 700 {lab=vin}
N 3720 920 3720 900 {lab=pb}
N 3680 950 3660 950 {lab=vbn}
N 3720 980 3720 1000 {lab=vss}
N 3720 950 3780 950 {lab=vss}
N 4320 730 4320 750 {lab=fb}
N 4280 700 4260 700 {lab=pb}
N 4320 670 4320 650 {lab=vin}
N 4320 700 4380 700 {lab=vin}
N 3720 -630 3720 -650 {lab=sense}
N 3680 -600 3660 -600 {lab=vbn}
N 3720 -570 3720 -550 {lab=vss}
N 3720 -600 3780 -600 {lab=vss}
N 4320 -820 4320 -800 {lab=deficit_p}
N 4280 -850 4260 -850 {lab=deficit_p}
N 4320 -880 4320 -900 {lab=vin}
N 4320 -850 4380 -850 {lab=vin}
N 4320 -380 4320 -400 {lab=deficit_p}
N 4280 -350 4260 -350 {lab=cascode}
N 4320 -320 4320 -300 {lab=sense}
N 4320 -350 4380 -350 {lab=vss}
N 4920 -820 4920 -800 {lab=deficit}
N 4880 -850 4860 -850 {lab=deficit_p}
N 4920 -880 4920 -900 {lab=vin}
N 4920 -850 4980 -850 {lab=vin}
N 4920 -380 4920 -400 {lab=deficit}
N 4880 -350 4860 -350 {lab=deficit}
N 4920 -320 4920 -300 {lab=vss}
N 4920 -350 4980 -350 {lab=vss}
N 5520 -1130 5520 -1150 {lab=deficit}
N 5520 -1070 5520 -1050 {lab=pulldown}
N 5500 -1100 5480 -1100 {lab=vss}
N 5520 -630 5520 -650 {lab=pulldown}
N 5520 -570 5520 -550 {lab=vss}
N 5520 -380 5520 -400 {lab=gate}
N 5480 -350 5460 -350 {lab=pulldown}
N 5520 -320 5520 -300 {lab=pulldown_source}
N 5520 -350 5580 -350 {lab=vss}
N 5520 -130 5520 -150 {lab=pulldown_source}
N 5520 -70 5520 -50 {lab=vss}
N 5500 -100 5480 -100 {lab=vss}
C {devices/iopin.sym} -180 -1280 0 0 {name=p1 lab=vin}
C {devices/iopin.sym} -180 -1240 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -180 -1200 0 0 {name=p3 lab=vbn}
C {devices/iopin.sym} -180 -1160 0 0 {name=p4 lab=ref}
C {devices/iopin.sym} -180 -1120 0 0 {name=p5 lab=fb}
C {devices/iopin.sym} -180 -1080 0 0 {name=p6 lab=gate}
C {devices/iopin.sym} -180 -1040 0 0 {name=p7 lab=fold}
C {devices/iopin.sym} -180 -1000 0 0 {name=p8 lab=mirror}
C {sky130_fd_pr/res_high_po_0p69.sym} 120 -1100 2 1 {name=R3
L=62
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 120 -1150 0 1 {name=l1 lab=vin}
C {devices/lab_pin.sym} 120 -1050 0 1 {name=l2 lab=diode_source}
C {devices/lab_pin.sym} 80 -1100 0 0 {name=l3 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 -850 0 0 {name=M3
L=0.6
W=25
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
C {devices/lab_pin.sym} 120 -800 0 1 {name=l4 lab=diode_drain}
C {devices/lab_pin.sym} 60 -850 0 0 {name=l5 lab=mirror}
C {devices/lab_pin.sym} 120 -900 0 1 {name=l6 lab=diode_source}
C {devices/lab_pin.sym} 180 -850 0 1 {name=l7 lab=diode_source}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 -600 0 0 {name=Mc3
L=0.5
W=20
nf=5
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
C {devices/lab_pin.sym} 120 -550 0 1 {name=l8 lab=mirror}
C {devices/lab_pin.sym} 60 -600 0 0 {name=l9 lab=cascode}
C {devices/lab_pin.sym} 120 -650 0 1 {name=l10 lab=diode_drain}
C {devices/lab_pin.sym} 180 -600 0 1 {name=l11 lab=diode_drain}
C {sky130_fd_pr/nfet_01v8.sym} 100 -350 0 0 {name=M2
L=10
W=200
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
C {devices/lab_pin.sym} 120 -400 0 1 {name=l12 lab=mirror}
C {devices/lab_pin.sym} 60 -350 0 0 {name=l13 lab=fb}
C {devices/lab_pin.sym} 120 -300 0 1 {name=l14 lab=tail}
C {devices/lab_pin.sym} 180 -350 0 1 {name=l15 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 100 -100 0 0 {name=Mt
L=1
W=100
nf=5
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
C {devices/lab_pin.sym} 120 -150 0 1 {name=l16 lab=tail}
C {devices/lab_pin.sym} 60 -100 0 0 {name=l17 lab=vbn}
C {devices/lab_pin.sym} 120 -50 0 1 {name=l18 lab=vss}
C {devices/lab_pin.sym} 180 -100 0 1 {name=l19 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 720 -1100 2 1 {name=R4
L=62
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 720 -1150 0 1 {name=l20 lab=vin}
C {devices/lab_pin.sym} 720 -1050 0 1 {name=l21 lab=output_source}
C {devices/lab_pin.sym} 680 -1100 0 0 {name=l22 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 -850 0 0 {name=M4
L=0.6
W=25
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
C {devices/lab_pin.sym} 720 -800 0 1 {name=l23 lab=fold}
C {devices/lab_pin.sym} 660 -850 0 0 {name=l24 lab=mirror}
C {devices/lab_pin.sym} 720 -900 0 1 {name=l25 lab=output_source}
C {devices/lab_pin.sym} 780 -850 0 1 {name=l26 lab=output_source}
C {sky130_fd_pr/nfet_01v8.sym} 700 -350 0 0 {name=M1
L=10
W=200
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
C {devices/lab_pin.sym} 720 -400 0 1 {name=l27 lab=fold}
C {devices/lab_pin.sym} 660 -350 0 0 {name=l28 lab=ref}
C {devices/lab_pin.sym} 720 -300 0 1 {name=l29 lab=tail}
C {devices/lab_pin.sym} 780 -350 0 1 {name=l30 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1320 -1100 2 1 {name=R5
L=80
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1320 -1150 0 1 {name=l31 lab=vin}
C {devices/lab_pin.sym} 1320 -1050 0 1 {name=l32 lab=standing_source}
C {devices/lab_pin.sym} 1280 -1100 0 0 {name=l33 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 -850 0 0 {name=M5
L=4
W=16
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
C {devices/lab_pin.sym} 1320 -800 0 1 {name=l34 lab=fold}
C {devices/lab_pin.sym} 1260 -850 0 0 {name=l35 lab=standing_bias}
C {devices/lab_pin.sym} 1320 -900 0 1 {name=l36 lab=standing_source}
C {devices/lab_pin.sym} 1380 -850 0 1 {name=l37 lab=standing_source}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 -600 0 0 {name=M6
L=0.5
W=8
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
C {devices/lab_pin.sym} 1320 -550 0 1 {name=l38 lab=gate}
C {devices/lab_pin.sym} 1260 -600 0 0 {name=l39 lab=cascode}
C {devices/lab_pin.sym} 1320 -650 0 1 {name=l40 lab=fold}
C {devices/lab_pin.sym} 1380 -600 0 1 {name=l41 lab=fold}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -350 0 0 {name=M7
L=4
W=16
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
C {devices/lab_pin.sym} 1320 -400 0 1 {name=l42 lab=gate}
C {devices/lab_pin.sym} 1260 -350 0 0 {name=l43 lab=sink_bias}
C {devices/lab_pin.sym} 1320 -300 0 1 {name=l44 lab=sink_source}
C {devices/lab_pin.sym} 1380 -350 0 1 {name=l45 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1320 -100 2 1 {name=R7
L=80
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1320 -150 0 1 {name=l46 lab=sink_source}
C {devices/lab_pin.sym} 1320 -50 0 1 {name=l47 lab=vss}
C {devices/lab_pin.sym} 1280 -100 0 0 {name=l48 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1920 -1100 2 1 {name=R8
L=160
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1920 -1150 0 1 {name=l49 lab=vin}
C {devices/lab_pin.sym} 1920 -1050 0 1 {name=l50 lab=standing_reference_source}
C {devices/lab_pin.sym} 1880 -1100 0 0 {name=l51 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1900 -850 0 0 {name=Mpa
L=4
W=8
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
C {devices/lab_pin.sym} 1920 -800 0 1 {name=l52 lab=standing_reference_drain}
C {devices/lab_pin.sym} 1860 -850 0 0 {name=l53 lab=standing_bias}
C {devices/lab_pin.sym} 1920 -900 0 1 {name=l54 lab=standing_reference_source}
C {devices/lab_pin.sym} 1980 -850 0 1 {name=l55 lab=standing_reference_source}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1900 -600 0 0 {name=Mpac
L=0.5
W=4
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
C {devices/lab_pin.sym} 1920 -550 0 1 {name=l56 lab=standing_bias}
C {devices/lab_pin.sym} 1860 -600 0 0 {name=l57 lab=cascode}
C {devices/lab_pin.sym} 1920 -650 0 1 {name=l58 lab=standing_reference_drain}
C {devices/lab_pin.sym} 1980 -600 0 1 {name=l59 lab=standing_reference_drain}
C {sky130_fd_pr/nfet_01v8.sym} 1900 -350 0 0 {name=Mna
L=1
W=10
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
C {devices/lab_pin.sym} 1920 -400 0 1 {name=l60 lab=standing_bias}
C {devices/lab_pin.sym} 1860 -350 0 0 {name=l61 lab=vbn}
C {devices/lab_pin.sym} 1920 -300 0 1 {name=l62 lab=vss}
C {devices/lab_pin.sym} 1980 -350 0 1 {name=l63 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 2520 -1100 2 1 {name=R9
L=160
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2520 -1150 0 1 {name=l64 lab=vin}
C {devices/lab_pin.sym} 2520 -1050 0 1 {name=l65 lab=sink_copy_source}
C {devices/lab_pin.sym} 2480 -1100 0 0 {name=l66 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2500 -850 0 0 {name=Mpb
L=4
W=8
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
C {devices/lab_pin.sym} 2520 -800 0 1 {name=l67 lab=sink_copy_drain}
C {devices/lab_pin.sym} 2460 -850 0 0 {name=l68 lab=standing_bias}
C {devices/lab_pin.sym} 2520 -900 0 1 {name=l69 lab=sink_copy_source}
C {devices/lab_pin.sym} 2580 -850 0 1 {name=l70 lab=sink_copy_source}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2500 -600 0 0 {name=Mpbc
L=0.5
W=4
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
C {devices/lab_pin.sym} 2520 -550 0 1 {name=l71 lab=sink_bias}
C {devices/lab_pin.sym} 2460 -600 0 0 {name=l72 lab=cascode}
C {devices/lab_pin.sym} 2520 -650 0 1 {name=l73 lab=sink_copy_drain}
C {devices/lab_pin.sym} 2580 -600 0 1 {name=l74 lab=sink_copy_drain}
C {sky130_fd_pr/nfet_01v8.sym} 2500 -350 0 0 {name=Mnb
L=4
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
C {devices/lab_pin.sym} 2520 -400 0 1 {name=l75 lab=sink_bias}
C {devices/lab_pin.sym} 2460 -350 0 0 {name=l76 lab=sink_bias}
C {devices/lab_pin.sym} 2520 -300 0 1 {name=l77 lab=sink_reference_source}
C {devices/lab_pin.sym} 2580 -350 0 1 {name=l78 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 2520 -100 2 1 {name=R10
L=160
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2520 -150 0 1 {name=l79 lab=sink_reference_source}
C {devices/lab_pin.sym} 2520 -50 0 1 {name=l80 lab=vss}
C {devices/lab_pin.sym} 2480 -100 0 0 {name=l81 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 3120 -1100 2 1 {name=Rc
L=320
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 3120 -1150 0 1 {name=l82 lab=vin}
C {devices/lab_pin.sym} 3120 -1050 0 1 {name=l83 lab=fold_level}
C {devices/lab_pin.sym} 3080 -1100 0 0 {name=l84 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3100 -850 0 0 {name=Mcb
L=0.5
W=4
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
C {devices/lab_pin.sym} 3120 -800 0 1 {name=l85 lab=cascode}
C {devices/lab_pin.sym} 3060 -850 0 0 {name=l86 lab=cascode}
C {devices/lab_pin.sym} 3120 -900 0 1 {name=l87 lab=fold_level}
C {devices/lab_pin.sym} 3180 -850 0 1 {name=l88 lab=fold_level}
C {sky130_fd_pr/nfet_01v8.sym} 3100 -600 0 0 {name=Mnc
L=1
W=10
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
C {devices/lab_pin.sym} 3120 -650 0 1 {name=l89 lab=cascode}
C {devices/lab_pin.sym} 3060 -600 0 0 {name=l90 lab=vbn}
C {devices/lab_pin.sym} 3120 -550 0 1 {name=l91 lab=vss}
C {devices/lab_pin.sym} 3180 -600 0 1 {name=l92 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3700 -850 0 0 {name=Msense
L=1
W=1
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
C {devices/lab_pin.sym} 3720 -800 0 1 {name=l93 lab=sense}
C {devices/lab_pin.sym} 3660 -850 0 0 {name=l94 lab=cascode}
C {devices/lab_pin.sym} 3720 -900 0 1 {name=l95 lab=fold}
C {devices/lab_pin.sym} 3780 -850 0 1 {name=l96 lab=fold}
}
}
}
}
}
C {sky130_fd_pr/res_high_po_0p35.sym} 120 450 2 1 {name=Rrd
L=380
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 120 400 0 1 {name=l117 lab=vin}
C {devices/lab_pin.sym} 120 500 0 1 {name=l118 lab=srd}
C {devices/lab_pin.sym} 80 450 0 0 {name=l119 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 700 0 0 {name=Mrd
L=0.6
W=2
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
C {devices/lab_pin.sym} 120 750 0 1 {name=l120 lab=rd}
C {devices/lab_pin.sym} 60 700 0 0 {name=l121 lab=rd}
C {devices/lab_pin.sym} 120 650 0 1 {name=l122 lab=srd}
C {devices/lab_pin.sym} 180 700 0 1 {name=l123 lab=srd}
C {sky130_fd_pr/nfet_01v8.sym} 100 950 0 0 {name=Mr
L=10
W=16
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
C {devices/lab_pin.sym} 120 900 0 1 {name=l124 lab=rd}
C {devices/lab_pin.sym} 60 950 0 0 {name=l125 lab=ref}
C {devices/lab_pin.sym} 120 1000 0 1 {name=l126 lab=rtail}
C {devices/lab_pin.sym} 180 950 0 1 {name=l127 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 100 1200 0 0 {name=Mrt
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
C {devices/lab_pin.sym} 120 1150 0 1 {name=l128 lab=rtail}
C {devices/lab_pin.sym} 60 1200 0 0 {name=l129 lab=vbn}
C {devices/lab_pin.sym} 120 1250 0 1 {name=l130 lab=vss}
C {devices/lab_pin.sym} 180 1200 0 1 {name=l131 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 700 950 0 0 {name=Mrr
L=10
W=16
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
C {devices/lab_pin.sym} 720 900 0 1 {name=l132 lab=vin}
C {devices/lab_pin.sym} 660 950 0 0 {name=l133 lab=ref}
C {devices/lab_pin.sym} 720 1000 0 1 {name=l134 lab=rtail}
C {devices/lab_pin.sym} 780 950 0 1 {name=l135 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1320 450 2 1 {name=Rrm
L=380
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1320 400 0 1 {name=l136 lab=vin}
C {devices/lab_pin.sym} 1320 500 0 1 {name=l137 lab=srm}
C {devices/lab_pin.sym} 1280 450 0 0 {name=l138 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 700 0 0 {name=Mrm
L=0.6
W=2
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
C {devices/lab_pin.sym} 1320 750 0 1 {name=l139 lab=rel}
C {devices/lab_pin.sym} 1260 700 0 0 {name=l140 lab=rd}
C {devices/lab_pin.sym} 1320 650 0 1 {name=l141 lab=srm}
C {devices/lab_pin.sym} 1380 700 0 1 {name=l142 lab=srm}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1320 950 0 0 {name=Crel model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1320 900 0 1 {name=l143 lab=rel}
C {devices/lab_pin.sym} 1320 1000 0 1 {name=l144 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1300 1200 0 0 {name=Mrs
L=1
W=2.8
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
C {devices/lab_pin.sym} 1320 1150 0 1 {name=l145 lab=rel}
C {devices/lab_pin.sym} 1260 1200 0 0 {name=l146 lab=vbn}
C {devices/lab_pin.sym} 1320 1250 0 1 {name=l147 lab=vss}
C {devices/lab_pin.sym} 1380 1200 0 1 {name=l148 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1900 700 0 0 {name=Mc
L=0.5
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
C {devices/lab_pin.sym} 1920 750 0 1 {name=l149 lab=gate}
C {devices/lab_pin.sym} 1860 700 0 0 {name=l150 lab=rel}
C {devices/lab_pin.sym} 1920 650 0 1 {name=l151 lab=vin}
C {devices/lab_pin.sym} 1980 700 0 1 {name=l152 lab=vin}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2500 700 0 0 {name=Mh
L=20
W=0.42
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
C {devices/lab_pin.sym} 2520 750 0 1 {name=l153 lab=hold}
C {devices/lab_pin.sym} 2460 700 0 0 {name=l154 lab=pb}
C {devices/lab_pin.sym} 2520 650 0 1 {name=l155 lab=vin}
C {devices/lab_pin.sym} 2580 700 0 1 {name=l156 lab=vin}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2520 950 0 0 {name=Ch model=cap_mim_m3_1 W=35 L=35 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2520 900 0 1 {name=l157 lab=hold}
C {devices/lab_pin.sym} 2520 1000 0 1 {name=l158 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3100 700 0 0 {name=Mc2
L=0.5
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
C {devices/lab_pin.sym} 3120 750 0 1 {name=l159 lab=gate}
C {devices/lab_pin.sym} 3060 700 0 0 {name=l160 lab=hold}
C {devices/lab_pin.sym} 3120 650 0 1 {name=l161 lab=vin}
C {devices/lab_pin.sym} 3180 700 0 1 {name=l162 lab=vin}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3700 700 0 0 {name=Mpd
L=4
W=1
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
C {devices/lab_pin.sym} 3720 750 0 1 {name=l163 lab=pb}
C {devices/lab_pin.sym} 3660 700 0 0 {name=l164 lab=pb}
C {devices/lab_pin.sym} 3720 650 0 1 {name=l165 lab=vin}
C {devices/lab_pin.sym} 3780 700 0 1 {name=l166 lab=vin}
C {sky130_fd_pr/nfet_01v8.sym} 3700 950 0 0 {name=Mps
L=4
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
C {devices/lab_pin.sym} 3720 900 0 1 {name=l167 lab=pb}
C {devices/lab_pin.sym} 3660 950 0 0 {name=l168 lab=vbn}
C {devices/lab_pin.sym} 3720 1000 0 1 {name=l169 lab=vss}
C {devices/lab_pin.sym} 3780 950 0 1 {name=l170 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4300 700 0 0 {name=Mpu
L=4
W=2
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
C {devices/lab_pin.sym} 4320 750 0 1 {name=l171 lab=fb}
C {devices/lab_pin.sym} 4260 700 0 0 {name=l172 lab=pb}
C {devices/lab_pin.sym} 4320 650 0 1 {name=l173 lab=vin}
C {devices/lab_pin.sym} 4380 700 0 1 {name=l174 lab=vin}
C {sky130_fd_pr/nfet_01v8.sym} 3700 -600 0 0 {name=Mref
L=3
W=1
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
C {devices/lab_pin.sym} 3720 -650 0 1 {name=l201 lab=sense}
C {devices/lab_pin.sym} 3660 -600 0 0 {name=l202 lab=vbn}
C {devices/lab_pin.sym} 3720 -550 0 1 {name=l203 lab=vss}
C {devices/lab_pin.sym} 3780 -600 0 1 {name=l204 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 4300 -850 0 0 {name=Mdp
L=1
W=1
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
C {devices/lab_pin.sym} 4320 -800 0 1 {name=l205 lab=deficit_p}
C {devices/lab_pin.sym} 4260 -850 0 0 {name=l206 lab=deficit_p}
C {devices/lab_pin.sym} 4320 -900 0 1 {name=l207 lab=vin}
C {devices/lab_pin.sym} 4380 -850 0 1 {name=l208 lab=vin}
C {sky130_fd_pr/nfet_01v8.sym} 4300 -350 0 0 {name=Mcg
L=0.5
W=1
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
C {devices/lab_pin.sym} 4320 -400 0 1 {name=l209 lab=deficit_p}
C {devices/lab_pin.sym} 4260 -350 0 0 {name=l210 lab=cascode}
C {devices/lab_pin.sym} 4320 -300 0 1 {name=l211 lab=sense}
C {devices/lab_pin.sym} 4380 -350 0 1 {name=l212 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 4900 -850 0 0 {name=Mdo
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 4920 -800 0 1 {name=l213 lab=deficit}
C {devices/lab_pin.sym} 4860 -850 0 0 {name=l214 lab=deficit_p}
C {devices/lab_pin.sym} 4920 -900 0 1 {name=l215 lab=vin}
C {devices/lab_pin.sym} 4980 -850 0 1 {name=l216 lab=vin}
C {sky130_fd_pr/nfet_01v8.sym} 4900 -350 0 0 {name=Mdef
L=1
W=1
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
C {devices/lab_pin.sym} 4920 -400 0 1 {name=l217 lab=deficit}
C {devices/lab_pin.sym} 4860 -350 0 0 {name=l218 lab=deficit}
C {devices/lab_pin.sym} 4920 -300 0 1 {name=l219 lab=vss}
C {devices/lab_pin.sym} 4980 -350 0 1 {name=l220 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 5520 -1100 2 1 {name=Rf
L=480
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 5520 -1150 0 1 {name=l221 lab=deficit}
C {devices/lab_pin.sym} 5520 -1050 0 1 {name=l222 lab=pulldown}
C {devices/lab_pin.sym} 5480 -1100 0 0 {name=l223 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5520 -600 0 0 {name=Cf model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 5520 -650 0 1 {name=l224 lab=pulldown}
C {devices/lab_pin.sym} 5520 -550 0 1 {name=l225 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 5500 -350 0 0 {name=Mpull
L=1
W=30
nf=3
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
C {devices/lab_pin.sym} 5520 -400 0 1 {name=l226 lab=gate}
C {devices/lab_pin.sym} 5460 -350 0 0 {name=l227 lab=pulldown}
C {devices/lab_pin.sym} 5520 -300 0 1 {name=l228 lab=pulldown_source}
C {devices/lab_pin.sym} 5580 -350 0 1 {name=l229 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 5520 -100 2 1 {name=Rs
L=5
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 5520 -150 0 1 {name=l230 lab=pulldown_source}
C {devices/lab_pin.sym} 5520 -50 0 1 {name=l231 lab=vss}
C {devices/lab_pin.sym} 5480 -100 0 0 {name=l232 lab=vss}
