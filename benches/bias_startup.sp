Bias start-up on a 10 us input ramp

* input ramp and its impedance
Vramp supply 0 pwl(0 0 10u {vdd})
Rsource supply vin 10

* bias under test
Xbias vin 0 vbn ldo_bias

* unit mirror for the reference current
XMunit unit_drain vbn 0 0 sky130_fd_pr__nfet_01v8 L=1 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
+ nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 mult=1 m=1
Vunit unit_drain 0 0.6

* amplifier tail replica
XMtail tail_drain vbn 0 0 sky130_fd_pr__nfet_01v8 L=1 W=100 nf=1 ad=29 as=29 pd=200.58 ps=200.58
+ nrd=0.0029 nrs=0.0029 sa=0 sb=0 sd=0 mult=1 m=1
Vtail tail_drain 0 0.5

* bleed replica at 1.2 V
XMbleed bleed_drain vbn 0 0 sky130_fd_pr__nfet_01v8 L=1 W=720 nf=1 ad=208.8 as=208.8 pd=1440.58 ps=1440.58
+ nrd=0.00036 nrs=0.00036 sa=0 sb=0 sd=0 mult=1 m=1
Vbleed bleed_drain 0 1.2

* rest of the vbn load
* 4.8 pF, 49 um square: with the saturated replicas' 4.4 pF it makes about
* 9.2 pF of mirror gates, reference branches, small sinks and wiring on vbn in
* the regulator.
XCgate vbn 0 sky130_fd_pr__cap_mim_m3_1 W=49 L=49 MF=1 m=1

.control
set num_threads=1
save i(vunit)
echo "bias_startup: 60 us transient on a 10 us ramp"
tran 20n 60u

* final reference current
let iref = -i(vunit)
let last = length(iref) - 1
let ifinal = iref[last]
if ifinal <= 1n
  echo "bias_startup: error, no reference current at the end of the run"
  quit 1
end

* last time the current leaves the 10 % band
let error = abs(iref / ifinal - 1)
let settle = -1
meas tran settle when error=0.1 cross=last
if settle < 0
  echo "bias_startup: error, the current never entered the 10 % band"
  quit 1
end

let settle_us = settle * 1e6
let current_ua = ifinal * 1e6
print settle_us current_ua
.endc

.end
