* MUSCAT slicer offset with the acquisition loop bypassed
* ==============================================================================
* offset.sp     Offset of the slicer with hold preset and frozen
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

* The logic is replaced by sources with bridge-like edges: hold is preset to
* tia at background and then frozen, with no pump and no step.
vpreset preset_d 0 pwl(0 0 200n 0 200.2n {vdd} 600n {vdd} 600.2n 0)
vcoarse coarse_d 0 0
vfine   fine_d   0 0
vstep   step_d   0 0
vready  ready_d  0 0
vdata   data_d   0 0

* ------------------------------------------------------------------------------
* Pins
* ------------------------------------------------------------------------------

* Ramp of 1.2 uA (about 1 mV a cycle on 25 kOhm) centred on the background.
cpd   pd 0 1p
ipd   pd 0 pwl(0 {ibg} 0.681u {ibg} 0.682u {ibg-0.6u} 1.94u {ibg+0.6u})
vmark mark 0 pwl(0 0 0.68u 0 0.6801u 1 0.74u 1 0.7401u 2 1.94u 2 1.9401u 1 1.95u 1 1.9501u 0)

.include benches/pins.inc

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------

.save v(xanalog.tia) v(xanalog.hold) v(clk_core) v(xanalog.dec) v(mark)
* The default reltol of 1e-3 leaves the latch deciding wrongly on inputs of a
* few millivolts, so the tolerance is tightened for every run of the chain.
* KLU ran the acquire deck at tt about a sixth faster than the default
* sparse solver, with the same figures to five digits.
.option reltol=1e-4 klu
.tran 0.5n 2.0u

.control
run
let tia = v(xanalog.tia)
let hold = v(xanalog.hold)
let dec = v(xanalog.dec)
let clk = v(clk_core)
set wr_singlescale
set wr_vecnames
wrdata offset.dat tia hold clk dec mark
.endc
.end
