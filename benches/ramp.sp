* MUSCAT acquisition after a supply ramp with EN high
* ==============================================================================
* ramp.sp     Supply ramp with EN high, then the acquire sequence
* ==============================================================================

.param ibg=1u imod=4u tramp=10u
.include spice/muscat.sp

xchip vdd 0 pd iref clk_pin en_pin swing1_pin swing0_pin data ready muscat
vdd vdd 0 pwl(0 0 {tramp} {vdd})

* ------------------------------------------------------------------------------
* Pins
* ------------------------------------------------------------------------------

* The acquire sequence, moved on by the ramp time.
cpd   pd 0 1p
ipd   pd 0 pwl(0 {ibg} {tramp+2.001u} {ibg} {tramp+2.002u} {ibg+imod/2-0.6u}
+              {tramp+4.46u} {ibg+imod/2+0.6u} {tramp+4.461u} {ibg+imod})
vmark mark 0 pwl(0 0 {tramp+2.0u} 0 {tramp+2.0001u} 1 {tramp+2.06u} 1 {tramp+2.0601u} 2
+                {tramp+4.46u} 2 {tramp+4.4601u} 1 {tramp+4.76u} 1 {tramp+4.7601u} 0)

iiref 0 iref 1u
riref iref 0 100meg
ciref iref 0 2p

* The clock and EN pin drivers follow the supply, EN held high throughout.
bclk  clk_src 0 v = v(vdd) * v(clk_unit)
vclku clk_unit 0 pulse(0 1 5n 1n 1n 19n 40n)
rclk  clk_src clk_pin 100
cclk  clk_pin 0 0.5p

ven   en_src 0 pwl(0 0 {tramp} {vdd})
ren   en_src en_pin 1k
vsw1  swing1_src 0 pwl(0 0 {tramp} {vdd})
rsw1  swing1_src swing1_pin 1k
vsw0  swing0_src 0 pwl(0 0 {tramp} {vdd})
rsw0  swing0_src swing0_pin 1k

cdata  data 0 50f
cready ready 0 50f

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------

.save v(xchip.xanalog.tia) v(xchip.xanalog.hold) v(xchip.clk_core) v(xchip.xanalog.dec)
+     v(en_pin) v(ready) v(xchip.xanalog.preset) v(xchip.xanalog.coarse)
+     v(xchip.xanalog.fine) v(mark) v(vdd) v(xchip.supply_ok)
* The default reltol of 1e-3 leaves the latch deciding wrongly on inputs of a
* few millivolts, so the tolerance is tightened for every run of the chain.
* KLU ran the acquire deck at tt about a sixth faster than the default
* sparse solver, with the same figures to five digits.
.option reltol=1e-4 klu
.tran 0.5n {tramp+4.8u}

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
wrdata ramp.dat tia hold clk dec en ready preset coarse fine mark vdd
meas tran supply_ok_rise when v(xchip.supply_ok)=0.9 rise=1
meas tran vdd_at_supply_ok find v(vdd) at=$&supply_ok_rise
echo "supply_ok_rise_v = $&vdd_at_supply_ok"
.endc
.end
