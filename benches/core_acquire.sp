MUSCAT core_acquire: threshold error of the core alone
* ==============================================================================
* core_acquire.sp     Acquisition, step and threshold ramp on the core
* ==============================================================================

* The latch decides on a few millivolts near balance, so the tolerance is
* tightened as in the chain decks.
.option reltol=1e-4

* Levels of tia and vtrip at 1 uA of background in data mode, from tia_loop at
* tt, ss_cold and ff_hot (picked by supply); vstep sits 26 mV below tia with
* its step off. The step is 4 uA of modulation on 25 kOhm.
.param tia_bg = {vdd < 1.7 ? 0.952 : (vdd > 1.9 ? 0.848 : 0.895)}
.param trip   = {vdd < 1.7 ? 0.749 : (vdd > 1.9 ? 0.683 : 0.710)}
.param vstep0 = {tia_bg - 0.026}
.param swing  = 0.1
.param mid    = {tia_bg + swing/2}

* ------------------------------------------------------------------------------
* Supply and core
* ------------------------------------------------------------------------------

Vdd     VDD     0       {vdd}
Xcore   VDD 0 tia hold vtrip vstep clk preset coarse fine vbn vrefn vrefp dec
+       dump dump core

* ------------------------------------------------------------------------------
* Stage outputs through their impedances
* ------------------------------------------------------------------------------

* Output impedances from tia_loop at ss_cold and 1 uA, the highest of the
* three corners at the background the bench sits at: the TIA at 25 MHz, the
* replica and vtrip at DC.
* tia: background, then a ramp of 0.5 mV a cycle across 30 mV either side of
* the midpoint from 1.402 us, then the lit level. The marker steps 0, 1, 2,
* 1, 0: background sample, ramp start, ramp end, lit sample.
Vtia    tia_src 0       pwl(0 {tia_bg} 1.401u {tia_bg} 1.402u {mid-30m} 6.202u {mid+30m}
+                           6.203u {tia_bg+swing})
Rtia    tia_src tia     4.66k
Vmark   mark    0       pwl(0 0 1.4u 0 1.4001u 1 1.46u 1 1.4601u 2 6.202u 2 6.2021u 1
+                           6.3u 1 6.3001u 0)

Vtrip   trip_src 0      {trip}
Rtrip   trip_src vtrip  1.98k

* vstep rises by the swing during STEP, over the replica's 20 ns
Vstep   step_src 0      pwl(0 {vstep0} 1146n {vstep0} 1166n {vstep0+swing})
Rstep   step_src vstep  2.19k

* ------------------------------------------------------------------------------
* Bias lines from bench currents through diodes
* ------------------------------------------------------------------------------

* vbn: one bias unit of 5 uA (tt) into the bias block's diode size
Ivbn    VDD     vbn     5u
Xdvbn   vbn vbn 0 0 sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1
+       ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0

* vrefn and vrefp: 1 uA of reference into eight-unit diodes. The diodes
* have stepgen's 2 um fingers, because the kit bins its models by finger
* width and a single 16 um finger biased the pump sources off by up to 2:1.
Ivrefn  VDD     vrefn   1u
Xdvrefn vrefn vrefn 0 0 sky130_fd_pr__nfet_01v8 L=4 W=16 nf=8
+       ad=2.32 as=2.9 pd=18.32 ps=22.9 nrd=0.018 nrs=0.018 sa=0 sb=0 sd=0
Ivrefp  vrefp   0       1u
Xdvrefp vrefp vrefp VDD VDD sky130_fd_pr__pfet_01v8 L=4 W=16 nf=8
+       ad=2.32 as=2.9 pd=18.32 ps=22.9 nrd=0.018 nrs=0.018 sa=0 sb=0 sd=0

* ------------------------------------------------------------------------------
* Clock and sequencer controls
* ------------------------------------------------------------------------------

* The pin drive of CLK: 1 ns edges, 100 Ohm and 0.5 pF. Rising edges at
* 5.5 + 40k ns.
Vclk    clk_src 0       pulse(0 {vdd} 5n 1n 1n 19n 40n)
Rclk    clk_src clk     100
Cclk    clk     0       0.5p

* The sequencer's timings, 0.5 ns after falling edges: SETTLE with preset for
* 8 cycles, COARSE for 8, FINE for 12, then STEP for 4 and READY at 1.306 us.
* 1.5 kOhm stands for iobuf's output inverters (W = 1.68 and 0.84 um).
Vpre    pre_src 0       pwl(0 0 26n 0 26.3n {vdd} 346n {vdd} 346.3n 0)
Rpre    pre_src preset  1.5k
Vcoa    coa_src 0       pwl(0 0 346n 0 346.3n {vdd} 666n {vdd} 666.3n 0)
Rcoa    coa_src coarse  1.5k
Vfin    fin_src 0       pwl(0 0 666n 0 666.3n {vdd} 1146n {vdd} 1146.3n 0)
Rfin    fin_src fine    1.5k

* dec's load in the chain: iobuf's receiver (about 3 fF) and 5 fF of wire
Cdec    dec     0       8f

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------

.save v(tia) v(hold) v(clk) v(dec) v(preset) v(vstep) v(mark)
.tran 0.5n 6.35u

.control
run
let tia = v(tia)
let hold = v(hold)
let clk = v(clk)
let dec = v(dec)
let preset = v(preset)
let vstep = v(vstep)
let mark = v(mark)
set wr_singlescale
set wr_vecnames
wrdata core_acquire.dat tia hold clk dec preset vstep mark
.endc
.end
