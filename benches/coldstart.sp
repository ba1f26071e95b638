* MUSCAT acquisition when EN rises soon after a cold power-up
* ==============================================================================
* coldstart.sp     Cold start: supply ramp from 0 V, then EN, then the search
* ==============================================================================

* Every node starts at 0 V (uic, no operating point). VDD, the clock's driver
* and SWING rise over 0.2 us, the reference current flows from the start,
* and EN rises 0.5 us after the ramp's end. READY is polled from 1 us after
* EN up to 7.5 us after it, so a late READY still gives its time.
.param ibg=1u imod=4u tramp=0.2u ten={tramp+0.5u} tfirst={ten+1u} tlast={ten+7.5u}

* ------------------------------------------------------------------------------
* Pins
* ------------------------------------------------------------------------------

.include benches/ramp_pins.inc

ven   en_src 0 pwl(0 0 {ten} 0 {ten+1n} {vdd})
ren   en_src en_pin 1k

.include benches/chain.inc
.tran 0.5n {tlast + 1u} 0 2n uic

* ------------------------------------------------------------------------------
* Reference pin
* ------------------------------------------------------------------------------

* The IREF pin's level when EN rises, 0.5 us later and when READY rises.
.save v(iref)
.csparam ten={ten}

.control
let half = search_vdd / 2
let later = ten + 0.5u
meas tran iref_at_en_v find v(iref) at=$&ten
meas tran iref_at_en_500ns_v find v(iref) at=$&later
meas tran ready_at_s when v(ready)=$&half rise=1
meas tran iref_at_ready_v find v(iref) at=$&ready_at_s
.endc
.end
