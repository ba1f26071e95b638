* MUSCAT acquisition after a supply ramp with EN high
* ==============================================================================
* ramp.sp     Supply ramp with EN high, then the threshold search
* ==============================================================================

* Every node starts at 0 V (uic, no operating point). READY is polled from
* 1 us after the ramp's end.
.param ibg=1u imod=4u tramp=10u tfirst={tramp+1u} tlast={tramp+3.2u}

* ------------------------------------------------------------------------------
* Pins
* ------------------------------------------------------------------------------

.include benches/ramp_pins.inc

* EN is held high throughout: its driver follows the supply.
ven   en_src 0 pwl(0 0 {tramp} {vdd})
ren   en_src en_pin 1k

.include benches/chain.inc
.tran 0.5n {tlast + 1u} 0 2n uic

* ------------------------------------------------------------------------------
* Supply monitor
* ------------------------------------------------------------------------------

.save v(vdd) v(xchip.supply_ok)

.control
let vdd_at_supply_ok = 0
meas tran supply_ok_rise when v(xchip.supply_ok)=0.9 rise=1
meas tran vdd_at_supply_ok find v(vdd) at=$&supply_ok_rise
if vdd_at_supply_ok gt 0
  echo "supply_ok_rise_v = $&vdd_at_supply_ok"
else
  echo "error: supply_ok never rises"
end
.endc
.end
