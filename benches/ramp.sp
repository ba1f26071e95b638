* MUSCAT acquisition after a supply ramp with EN high
* ==============================================================================
* ramp.sp     Supply ramp with EN high, then the threshold search
* ==============================================================================

* READY is polled from 1 us after the ramp's end.
.param ibg=1u imod=4u tramp=10u tfirst={tramp+1u} tlast={tramp+3.2u}

vdd vdd 0 pwl(0 0 {tramp} {vdd})

* ------------------------------------------------------------------------------
* Pins
* ------------------------------------------------------------------------------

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

.include benches/chain.inc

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
