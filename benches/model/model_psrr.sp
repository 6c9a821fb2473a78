Model supply rejection at 10 kHz and 5 mA

* Runs from scripts/model_psrr.tcl, which puts the corner's header and the
* .model card bohea_rail_model ahead of the deck. Sources and load are those
* of the transistor psrr deck.

.param iload=5m

* Supply through its source impedance
Vsupply supply 0 dc {vdd} ac 1
Lsource supply source_mid 1n
Rsource source_mid vin 1

* Reference through 10 kOhm
Vreference reference 0 dc {vref}
Rreference reference vref 10k

* Regulator model with vsense tied at the load
Nrail vin 0 vref vout vout bohea_rail_model
Iload vout 0 dc {iload}

.control
set num_threads=1

* Operating point guard
echo "model_psrr: model operating point at 5 mA"
op
let offset_mv = 1e3 * (v(vout) - v(vref))
print offset_mv
if abs(offset_mv) > 50
  echo "model_psrr: error, model output more than 50 mV from the reference"
  quit 1
end

* Input to output at 10 kHz
echo "model_psrr: model AC run at 10 kHz"
ac lin 1 10k 10k
let psrr_db = -db(v(vout) / v(vin))
print psrr_db
.endc

.end
