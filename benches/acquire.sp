* MUSCAT acquisition, threshold error and time to ready
* ==============================================================================
* acquire.sp     Acquisition, threshold search and lit level
* ==============================================================================

* READY is polled from 1.0 us, before the earliest it can rise, up to 3.2 us,
* which leaves room for one return to COARSE.
.param ibg=1u tfirst=1u tlast=3.2u

vdd vdd 0 {vdd}

.include benches/pins.inc
.include benches/chain.inc
.tran 0.5n {tlast + 1u} 0 2n
.end
