* bohea_rail top level

.subckt bohea_rail vin vss vref vout vsense

* bias and reference filter
xbias vin vss vbn ldo_bias
xfilter vref ref_f vss ldo_filter

* error amplifier and pass device
* ea_fold and ea_mirror, the amplifier's summing nodes, go nowhere else yet.
xea vin vss vbn ref_f vsense gate ea_fold ea_mirror ldo_ea
xpass vin vss vbn gate vout ldo_pass

* estimated wire loads
* Plain capacitors, since they stand for wiring and not for kit devices.
Cwire_gate gate vss 0.2p
Cwire_ref ref_f vss 0.1p
Cwire_vbn vbn vss 0.3p
Cwire_vout vout vss 0.5p
.ends bohea_rail
