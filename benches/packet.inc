* ==============================================================================
* packet.inc     Pins, PRBS-7 packet and run of the packet benches
* ==============================================================================

* The including deck defines the muscat subcircuit and the background ibg.

xchip vdd 0 pd iref clk_pin en_pin swing1_pin swing0_pin data ready muscat
vdd vdd 0 {vdd}

* ------------------------------------------------------------------------------
* Pins
* ------------------------------------------------------------------------------

* Unlit preamble, then the packet from 2.025 us, each bit centred on a rising
* clock edge.
cpd   pd 0 1p
.include benches/packet_pd.inc

.include benches/pins.inc

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------

.save v(xchip.clk_core) v(bits) v(data) v(ready) v(xchip.xanalog.tia) v(xchip.xanalog.hold)
* The default reltol of 1e-3 is kept. It can flip a FINE decision near
* balance and freeze hold one fine step elsewhere, which moves the threshold
* by about 0.5 mV, while the packet's bits lie about 50 mV either side of it.
* A flip that delayed READY past the packet's start would cost bits, so the
* row itself shows it.
* KLU ran the acquire deck at tt about a sixth faster than the default
* sparse solver, with the same figures to five digits.
.option klu
.tran 0.5n 7.2u

.control
run
let clk = v(xchip.clk_core)
set wr_singlescale
set wr_vecnames
wrdata packet.dat clk bits data
.endc
