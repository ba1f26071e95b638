* MUSCAT droop of the frozen threshold
* ==============================================================================
* droop.sp     Frozen hold over 10 us after ready
* ==============================================================================

.param ibg=1u imod=4u
.include spice/muscat.sp

xchip vdd 0 pd iref clk_pin en_pin swing1_pin swing0_pin data ready muscat
vdd vdd 0 {vdd}

* ------------------------------------------------------------------------------
* Pins
* ------------------------------------------------------------------------------

cpd   pd 0 1p
ipd   pd 0 dc {ibg}

iiref 0 iref 1u
riref iref 0 100meg
ciref iref 0 2p

vclk  clk_src 0 pulse(0 {vdd} 5n 1n 1n 19n 40n)
rclk  clk_src clk_pin 100
cclk  clk_pin 0 0.5p

ven   en_src 0 pwl(0 0 100n 0 101n {vdd})
ren   en_src en_pin 1k
vsw1  swing1_src 0 {vdd}
rsw1  swing1_src swing1_pin 1k
vsw0  swing0_src 0 {vdd}
rsw0  swing0_src swing0_pin 1k

cdata  data 0 50f
cready ready 0 50f

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------

.save v(vdd) v(ready) v(xchip.xanalog.hold)
* The default reltol of 1e-3 can flip decisions on inputs of a few millivolts.
* This bench only reads decisions far from balance, so it keeps the default
* and runs in about 60 % of the time.
.tran 0.5n 12u

.control
run
let half = mean(v(vdd)) / 2
meas tran tready when v(ready)=$&half rise=1
let tstart = tready + 0.1u
let tend = tready + 10u
if tend < 11.99u
  meas tran hold_start find v(xchip.xanalog.hold) at=$&tstart
  meas tran hold_end find v(xchip.xanalog.hold) at=$&tend
  let droop = 1e3 * (hold_end - hold_start)
  echo "droop_mv = $&droop"
else
  echo "error: READY did not rise in time for the droop window"
end
.endc
.end
