* MUSCAT supply current while receiving
* ==============================================================================
* supply.sp     Mean supply current over PRBS data after ready
* ==============================================================================

.param ibg=8u

* The sequencer runs on the kit's standard cells here, so its current is in
* idd_ua. The other benches keep it in d_cosim, which draws nothing.
.include spice/muscat_gates.sp

xchip vdd 0 pd iref clk_pin en_pin swing1_pin swing0_pin data ready muscat
vdd vdd 0 {vdd}

* ------------------------------------------------------------------------------
* Pins
* ------------------------------------------------------------------------------

* PRBS data from 1.425 us, after READY at every corner, so the run ends at
* 2.5 us. The sequencer on standard cells makes this the slowest testbench.
cpd   pd 0 1p
.include benches/supply_pd.inc

.include benches/pins.inc

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------

.save v(vdd) v(ready) i(vdd) v(xchip.clk_core)
* The default reltol of 1e-3 can flip decisions on inputs of a few millivolts.
* The standard cells set no breakpoints at the clock edges, as the d_cosim
* bridges did, and at 1e-3 the solver stepped over the latch's decisions, so
* COARSE pumped hold 13 mV past tia and a second COARSE followed. At 1e-4, as
* in the acquire bench, the decisions are those of d_cosim.
* KLU ran the acquire deck at tt about a sixth faster than the default
* sparse solver, with the same figures to five digits.
.option reltol=1e-4 klu
.tran 0.5n 2.5u

.control
run
let half = mean(v(vdd)) / 2
meas tran tready when v(ready)=$&half rise=1

* The window holds 25 clock periods of PRBS data, which starts at 1.425 us,
* from the first rising edge of the core's clock after both it and READY.
let tfrom = 1.425u
if tready > tfrom
  let tfrom = tready
end
meas tran tstart when v(xchip.clk_core)=$&half rise=1 td=$&tfrom
let tend = tstart + 1u
if tend < 2.49u
  meas tran iavg avg i(vdd) from=$&tstart to=$&tend
  let idd = -1e6 * iavg
  echo "idd_ua = $&idd"
else
  echo "error: READY did not rise in time for the supply window"
end
.endc
.end
