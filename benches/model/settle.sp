MUSCAT model: tia and hold from EN through SETTLE, the logic replaced
* ==============================================================================
* settle.sp     tia settling and preset injection in the chain
* ==============================================================================

.param ibg=1u
.include spice/muscat_analog.sp

xanalog vdd 0 pd iref clk_pin en_pin swing1_pin swing0_pin data ready
+       clk_core en_core dec_d bias_ok supply_ok preset_d coarse_d fine_d step_d ready_d data_d
+       muscat_analog
vdd vdd 0 {vdd}

* ------------------------------------------------------------------------------
* Controls
* ------------------------------------------------------------------------------

* The logic is replaced by sources with bridge-like edges at the sequencer's
* timing for EN at 100 ns: SETTLE with preset from the falling edge at
* 185.5 ns for eight cycles, then hold floats with the pumps idle.
vpreset preset_d 0 pwl(0 0 185.6n 0 185.8n {vdd} 505.6n {vdd} 505.8n 0)
vcoarse coarse_d 0 0
vfine   fine_d   0 0
vstep   step_d   0 0
vready  ready_d  0 0
vdata   data_d   0 0

* ------------------------------------------------------------------------------
* Pins
* ------------------------------------------------------------------------------

cpd   pd 0 1p
ipd   pd 0 {ibg}

.include benches/pins.inc

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------

.save v(xanalog.tia) v(xanalog.hold) v(clk_core)
* The tolerance and solver of the chain decks
.option reltol=1e-4 klu
.tran 0.5n 1.25u

.control
run
let tia = v(xanalog.tia)
let hold = v(xanalog.hold)
let clk = v(clk_core)
set wr_singlescale
set wr_vecnames
wrdata model_settle.dat tia hold clk
echo "settle bench: done"
.endc
.end
