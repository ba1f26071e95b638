* ==============================================================================
* chain.inc     Chain, photocurrent and threshold search after READY
* ==============================================================================

* The including deck drives VDD and the pins, sets the search window and
* gives the transient, .tran 0.5n {tlast + 1u} 0 2n, with uic where every
* node starts at 0 V. READY is polled once a period from tfirst, and a READY
* still low at tlast fails the run.

.include spice/muscat.sp

xchip vdd 0 pd iref clk_pin en_pin swing1_pin swing0_pin data ready muscat

* ------------------------------------------------------------------------------
* Photocurrent
* ------------------------------------------------------------------------------

* The search alters the DC value, so the source is plain DC at the background.
cpd   pd 0 1p
ipd   pd 0 dc {ibg}

* The search runs over 0.6 of the modulation either way. At 4 uA that is
* -/+2.4 uA, at least 50 mV either way on 21 kOhm, and 0.03 mV a code, and
* it never leaves the photocurrent range of the model's levels sweep (0 to
* 12.5 uA) at 1 and 8 uA of background.
.param search_centre={ibg + imod / 2} search_lit={ibg + imod} search_modulation={imod}
.param search_first={tfirst} search_last={tlast}

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------

.save v(xchip.xanalog.tia) v(xchip.xanalog.hold) v(xchip.clk_core) v(xchip.xanalog.dec)
+     v(en_pin) v(ready) v(xchip.xanalog.preset) v(xchip.xanalog.coarse)
+     v(xchip.xanalog.fine)
* The default reltol of 1e-3 leaves the latch deciding wrongly on inputs of a
* few millivolts, so the tolerance is tightened for every run of the chain.
* KLU ran the acquire deck at tt about a sixth faster than the default
* sparse solver, with the same figures to five digits. A 2 ns maximum step
* saved a tenth of the time with the same threshold.
.option reltol=1e-4 klu

.control
set search_source = ipd
set search_dec = xchip.xanalog.dec
set search_ready = ready
.endc

.include benches/search.inc

* ------------------------------------------------------------------------------
* Record
* ------------------------------------------------------------------------------

.control
let tia = v(xchip.xanalog.tia)
let hold = v(xchip.xanalog.hold)
let clk = v(xchip.clk_core)
let dec = v(xchip.xanalog.dec)
let en = v(en_pin)
let preset = v(xchip.xanalog.preset)
let coarse = v(xchip.xanalog.coarse)
let fine = v(xchip.xanalog.fine)
wrdata acquire.dat tia hold clk dec en ready preset coarse fine
.endc
