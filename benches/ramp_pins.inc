* ==============================================================================
* ramp_pins.inc     Pin drive that follows a supply ramp from 0 V
* ==============================================================================

* The including deck sets tramp, the ramp's length, and drives EN. VDD, the
* clock's driver and SWING rise from 0 V to the corner's supply over tramp,
* SWING at code 3. The reference current flows from the start.

vdd vdd 0 pwl(0 0 {tramp} {vdd})

iiref 0 iref 1u
riref iref 0 100meg
ciref iref 0 2p

bclk  clk_src 0 v = v(vdd) * v(clk_unit)
vclku clk_unit 0 pulse(0 1 5n 1n 1n 19n 40n)
rclk  clk_src clk_pin 100
cclk  clk_pin 0 0.5p

vsw1  swing1_src 0 pwl(0 0 {tramp} {vdd})
rsw1  swing1_src swing1_pin 1k
vsw0  swing0_src 0 pwl(0 0 {tramp} {vdd})
rsw0  swing0_src swing0_pin 1k

cdata  data 0 50f
cready ready 0 50f
