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

* The search alters the photocurrent about the background, 0.6 of 2 uA
* either way (about 30 mV on 25 kOhm), from the first poll after the bench's
* go marker, 100 ns after the preset opens.
cpd   pd 0 1p
ipd   pd 0 dc {ibg}
vgo   go 0 pwl(0 0 700n 0 700.2n {vdd})
.param search_centre={ibg} search_lit={ibg} search_modulation=2u
.param search_first=0.7u search_last=0.8u

.include benches/pins.inc

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------

.save v(xanalog.tia) v(xanalog.hold) v(clk_core) v(xanalog.dec) v(go)
* The default reltol of 1e-3 leaves the latch deciding wrongly on inputs of a
* few millivolts, so the tolerance is tightened for every run of the chain.
* KLU ran the acquire deck at tt about a sixth faster than the default
* sparse solver, with the same figures to five digits.
.option reltol=1e-4 klu
.tran 0.5n {search_last + 1u} 0 2n

.control
set search_source = ipd
set search_dec = xanalog.dec
set search_ready = go
.endc

.include benches/search.inc

.control
let tia = v(xanalog.tia)
let hold = v(xanalog.hold)
let dec = v(xanalog.dec)
let clk = v(clk_core)
wrdata offset.dat tia hold clk dec
.endc
.end
