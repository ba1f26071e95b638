* ==============================================================================
* drive.inc     Bench drive of IREF, CLK and SWING, and pin loads
* ==============================================================================

* SWING code and the bench modulation that goes with it (1.5, 2, 3, 4 uA)
.param code=3
.param imod={code == 0 ? 1.5u : code == 1 ? 2u : code == 2 ? 3u : 4u}

iiref 0 iref 1u
riref iref 0 100meg
ciref iref 0 2p

vclk  clk_src 0 pulse(0 {vdd} 5n 1n 1n 19n 40n)
rclk  clk_src clk_pin 100
cclk  clk_pin 0 0.5p

vsw1  swing1_src 0 {vdd * floor(code / 2)}
rsw1  swing1_src swing1_pin 1k
vsw0  swing0_src 0 {vdd * (code - 2 * floor(code / 2))}
rsw0  swing0_src swing0_pin 1k

cdata  data 0 50f
cready ready 0 50f
