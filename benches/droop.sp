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

.include benches/pins.inc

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
