* MUSCAT acquisition, threshold error and time to ready
* ==============================================================================
* acquire.sp     Acquisition, threshold ramp and lit level
* ==============================================================================

.param ibg=1u
.include spice/muscat.sp

xchip vdd 0 pd iref clk_pin en_pin swing1_pin swing0_pin data ready muscat
vdd vdd 0 {vdd}

* ------------------------------------------------------------------------------
* Pins
* ------------------------------------------------------------------------------

* Unlit preamble, background sample at 2.0 us, then a ramp of 1.2 uA (about
* 0.5 mV a cycle on 25 kOhm) centred on half the modulation, then the lit level.
cpd   pd 0 1p
ipd   pd 0 pwl(0 {ibg} 2.001u {ibg} 2.002u {ibg+imod/2-0.6u} 4.46u {ibg+imod/2+0.6u}
+              4.461u {ibg+imod})
vmark mark 0 pwl(0 0 2.0u 0 2.0001u 1 2.06u 1 2.0601u 2 4.46u 2 4.4601u 1 4.56u 1 4.5601u 0)

.include benches/pins.inc

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------

.save v(xchip.xanalog.tia) v(xchip.xanalog.hold) v(xchip.clk_core) v(xchip.xanalog.dec)
+     v(en_pin) v(ready) v(xchip.xanalog.preset) v(xchip.xanalog.coarse)
+     v(xchip.xanalog.fine) v(mark)
* The default reltol of 1e-3 leaves the latch deciding wrongly on inputs of a
* few millivolts, so the tolerance is tightened for every run of the chain.
* KLU ran the acquire deck at tt about a sixth faster than the default
* sparse solver, with the same figures to five digits.
.option reltol=1e-4 klu
.tran 0.5n 4.6u

.control
run
let tia = v(xchip.xanalog.tia)
let hold = v(xchip.xanalog.hold)
let clk = v(xchip.clk_core)
let dec = v(xchip.xanalog.dec)
let en = v(en_pin)
let preset = v(xchip.xanalog.preset)
let coarse = v(xchip.xanalog.coarse)
let fine = v(xchip.xanalog.fine)
set wr_singlescale
set wr_vecnames
wrdata acquire.dat tia hold clk dec en ready preset coarse fine mark
.endc
.end
