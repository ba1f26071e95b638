* ==============================================================================
* pins.inc     Bench drive of IREF, CLK, EN and SWING, and pin loads
* ==============================================================================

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
