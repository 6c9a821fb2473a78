Model supply rejection from 10 Hz to 10 MHz

* Runs from scripts/model_sweeps.tcl, which puts the corner's header, the
* .model card bohea_rail_model and iload ahead of the deck. Sources and load
* are those of the model_psrr deck.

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
echo "psrr_sweep: model operating point"
op
let offset_mv = 1e3 * (v(vout) - v(vref))
print offset_mv
if abs(offset_mv) > 50
  echo "psrr_sweep: error, model output more than 50 mV from the reference"
  quit 1
end

* Input to output at 10 kHz
echo "psrr_sweep: AC run at 10 kHz"
ac lin 1 10k 10k
let psrr_db = -db(v(vout) / v(vin))
print psrr_db

* Rejection from 10 Hz to 10 MHz
echo "psrr_sweep: AC run from 10 Hz to 10 MHz"
ac dec 20 10 10meg
let rejection_db = -db(v(vout) / v(vin))
set wr_singlescale
set wr_vecnames
wrdata supply_rejection.txt rejection_db
echo "psrr_sweep: wrote supply_rejection.txt"
.endc

.end
