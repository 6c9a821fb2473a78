* bohea_rail top level

.subckt bohea_rail vin vss vref vout vsense chop chop_clk

* bias and reference filter
xbias vin vss vbn ldo_bias
xfilter vref ref_f vss ldo_filter

* error amplifier and pass device
xea vin vss vbn ref_f vsense gate ea_fold ea_mirror ldo_ea
xpass vin vss vbn gate vout ldo_pass

* chopper-stabilising path
* It adds its nulling current at the amplifier's summing nodes, and rests
* while chop is low or chop_clk has stopped.
xchop vin vss vbn ref_f vsense ea_fold ea_mirror chop chop_clk ldo_chop

* estimated wire loads
* Plain capacitors, since they stand for wiring and not for kit devices.
Cwire_gate gate vss 0.2p
Cwire_ref ref_f vss 0.1p
Cwire_vbn vbn vss 0.3p
Cwire_vout vout vss 0.5p
Cwire_fold ea_fold vss 20f
Cwire_mirror ea_mirror vss 20f
.ends bohea_rail
