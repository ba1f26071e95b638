* MUSCAT threshold after a 50 mV supply step
* ==============================================================================
* supply_step.sp     Supply step after READY, then the threshold search
* ==============================================================================

* The search starts 0.4 us after the step, so the chain has settled on the
* new supply.
.param ibg=1u dvdd=50m tfirst=2u tlast=3.2u

* The supply steps at 1.6 us, 0.4 us after the latest READY of the corners,
* with a 10 ns edge. The pin drivers stay at the nominal supply.
vdd vdd 0 pwl(0 {vdd} 1.6u {vdd} 1.61u {vdd+dvdd})

.include benches/pins.inc
.include benches/chain.inc
.tran 0.5n {tlast + 1u} 0 2n
.end
