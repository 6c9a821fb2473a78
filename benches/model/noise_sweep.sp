Model output noise from 10 Hz to 10 MHz

* Runs from scripts/model_sweeps.tcl, which puts the corner's header, the
* .model card bohea_rail_model and iload ahead of the deck. Sources and load
* are those of the transistor noise deck.

* Keep the sparse solver, because KLU breaks .noise.
.options sparse

* Supply through its source impedance
Vsupply supply 0 dc {vdd}
Lsource supply source_mid 1n
Rsource source_mid vin 1

* Reference through 10 kOhm
* ac 1 makes it the noise analysis's input source, which .noise requires.
Vreference reference 0 dc {vref} ac 1
Rreference reference vref 10k

* Regulator model with vsense tied at the load
Nrail vin 0 vref vout vout bohea_rail_model
Iload vout 0 dc {iload}

.control
set num_threads=1

* Operating point guard
echo "noise_sweep: model operating point"
op
let offset_mv = 1e3 * (v(vout) - v(vref))
print offset_mv
if abs(offset_mv) > 50
  echo "noise_sweep: error, model output more than 50 mV from the reference"
  quit 1
end

* Output noise density
* No save list here: ngspice runs no noise analysis under one.
echo "noise_sweep: output noise from 10 Hz to 10 MHz"
noise v(vout) vreference dec 50 10 10meg
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata output_psd.txt onoise_spectrum
echo "noise_sweep: wrote output_psd.txt"
.endc

.end
