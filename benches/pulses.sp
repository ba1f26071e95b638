* MUSCAT restart on short EN pulses in COARSE and in READY
* ==============================================================================
* pulses.sp     30 ns EN pulses, then the threshold error
* ==============================================================================

.param ibg=1u
.include spice/muscat.sp

xchip vdd 0 pd iref clk_pin en_pin swing1_pin swing0_pin data ready muscat
vdd vdd 0 {vdd}

* ------------------------------------------------------------------------------
* Pins
* ------------------------------------------------------------------------------

* EN rises at 100 ns and drops for 30 ns twice: 25 ns into COARSE, which
* starts near 505 ns, and at 2.1 us, after READY. The acquire sequence's
* ramp and lit level follow, moved on by 2 us.
ven   en_src 0 pwl(0 0 100n 0 101n {vdd} 530n {vdd} 531n 0 560n 0 561n {vdd}
+                  2100n {vdd} 2101n 0 2130n 0 2131n {vdd})
ren   en_src en_pin 1k

cpd   pd 0 1p
ipd   pd 0 pwl(0 {ibg} 4.001u {ibg} 4.002u {ibg+imod/2-0.6u} 6.46u {ibg+imod/2+0.6u}
+              6.461u {ibg+imod})
vmark mark 0 pwl(0 0 4.0u 0 4.0001u 1 4.06u 1 4.0601u 2 6.46u 2 6.4601u 1 6.56u 1 6.5601u 0)

.include benches/drive.inc

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------

.save v(xchip.xanalog.tia) v(xchip.xanalog.hold) v(xchip.clk_core) v(xchip.xanalog.dec)
+     v(en_pin) v(ready) v(xchip.xanalog.coarse) v(mark)
.option reltol=1e-4 klu
.tran 0.5n 6.6u

.control
run
let tia = v(xchip.xanalog.tia)
let hold = v(xchip.xanalog.hold)
let clk = v(xchip.clk_core)
let dec = v(xchip.xanalog.dec)
let en = v(en_pin)
let coarse = v(xchip.xanalog.coarse)
set wr_singlescale
set wr_vecnames
wrdata pulses.dat tia hold clk dec en ready coarse mark
.endc
.end
