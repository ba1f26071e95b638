* MUSCAT droop of the frozen threshold
* ==============================================================================
* droop.sp     Frozen hold over 10 us after ready
* ==============================================================================

.param ibg=1u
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

.save v(vdd) v(ready) v(xchip.xanalog.hold) v(xchip.clk_core)
* The default reltol of 1e-3 is kept although FINE decides near balance,
* where it can flip a decision and freeze hold one fine step elsewhere.
* droop_mv is a difference of hold over the frozen window, and at ff_hot,
* 85 C it read 0.0102 mV at 1e-3 and 0.0034 mV at 1e-4, the latter run
* taking 1.8 times as long (signoff sim, extracted core, one run each).
* KLU ran the acquire deck at tt about a sixth faster than the default
* sparse solver, with the same figures to five digits.
.option klu
.tran 0.5n 12u

.control
run
let half = mean(v(vdd)) / 2
meas tran tready when v(ready)=$&half rise=1

* Hold carries a ripple at the clock rate, so both ends are read at the same
* phase, 0.5 ns before a rising edge of the core's clock, 250 periods apart.
let tfrom = tready + 0.1u
meas tran tedge when v(xchip.clk_core)=$&half rise=1 td=$&tfrom
let tstart = tedge - 0.5n
let tend = tstart + 10u
if tend < 11.99u
  meas tran hold_start find v(xchip.xanalog.hold) at=$&tstart
  meas tran hold_end find v(xchip.xanalog.hold) at=$&tend
  meas tran clk_start find v(xchip.clk_core) at=$&tstart
  meas tran clk_end find v(xchip.clk_core) at=$&tend
  if clk_start < half & clk_end < half
    let droop = 1e3 * (hold_end - hold_start)
    echo "droop_mv = $&droop"
  else
    echo "error: the droop window does not end before a rising clock edge"
  end
else
  echo "error: READY did not rise in time for the droop window"
end
.endc
.end
