MUSCAT model: offsets, pump steps, injection and step ratio of the core
* ==============================================================================
* core.sp     Core driven through the stages' impedances at the corner
* ==============================================================================

* The latch decides on a few millivolts near balance, so the tolerance is
* tightened as in the chain decks.
.option reltol=1e-4

* Levels, impedances and bias currents of the chain at this corner and
* background, from levels.sp. The defaults are those of tt at 1 uA.
.param tia_bg = 0.8948
.param trip   = 0.7098
.param vstep0 = 0.8707
.param step   = 0.0947
.param rtia   = 3.93k
.param rstep  = 1.77k
.param rtrip  = 1.77k
.param ivbn   = 5.05u
.param ivrefn = 0.987u
.param ivrefp = 1.011u

* middle of the data ramp: half the replica step on Cs of a 4.05 pF hold
.param mid = {tia_bg + 0.49*step}

* ------------------------------------------------------------------------------
* Supply and core
* ------------------------------------------------------------------------------

Vdd     VDD     0       {vdd}
Xcore   VDD 0 tia hold vtrip vstep clk preset coarse fine vbn vrefn vrefp dec
+       dump dump core

* ------------------------------------------------------------------------------
* Stage outputs through their impedances
* ------------------------------------------------------------------------------

* Each output drives the core through the impedance that levels.sp measures
* for it: tia at 25 MHz, the replica and vtrip at 1 kHz.
* Rising clock edges at 5.5 + 40k ns, controls 0.5 ns after falling edges.
* tia sits at the background while preset is on. It ramps 0.25 mV a cycle
* over 4 mV either side of it (edges 8 to 40), sits 30 mV above hold for
* the up sequences (42 to 49) and 25 mV below for the down sequences (52 to
* 59), returns to the background for the replica step and droop (64 to 72),
* then ramps over 4 mV either side of the stepped hold (edges 73 to 105).
Vtia    tia_src 0       pwl(0n {tia_bg} 306n {tia_bg} 306.3n {tia_bg-4.12m} 1605.5n {tia_bg+4m}
+                           1626n {tia_bg+4m} 1626.3n {tia_bg} 1666n {tia_bg}
+                           1666.3n {tia_bg+30m} 2026n {tia_bg+30m} 2026.3n {tia_bg-25m}
+                           2426n {tia_bg-25m} 2426.3n {tia_bg} 2906n {tia_bg}
+                           2906.3n {mid-4.12m} 4205.5n {mid+4m} 4220n {mid+4.0906m})
Rtia    tia_src tia     {rtia}

Vtrip   trip_src 0      {trip}
Rtrip   trip_src vtrip  {rtrip}

* the replica step at the code over 20 ns, from the falling edge before 65
Vstep   step_src 0      pwl(0 {vstep0} 2586n {vstep0} 2606n {vstep0+step})
Rstep   step_src vstep  {rstep}

* ------------------------------------------------------------------------------
* Bias lines from bench currents through diodes
* ------------------------------------------------------------------------------

.include benches/bias_diodes.inc

* ------------------------------------------------------------------------------
* Clock and sequencer controls
* ------------------------------------------------------------------------------

Vclk    clk_src 0       pulse(0 {vdd} 5n 1n 1n 19n 40n)
Rclk    clk_src clk     100
Cclk    clk     0       0.5p

* Preset for six cycles, and for three before the replica step. Fine and
* coarse pump up, then down, as in the cpump bench, each followed by an idle
* cycle. 1.5 kOhm stands for iobuf's output inverters.
Vpre    pre_src 0       pwl(0n 0 26n 0 26.3n {vdd} 266n {vdd} 266.3n 0 2426n 0 2426.3n {vdd}
+                           2546n {vdd} 2546.3n 0)
Rpre    pre_src preset  1.5k
Vfin    fin_src 0       pwl(0n 0 1666n 0 1666.3n {vdd} 1826n {vdd} 1826.3n 0 2066n 0
+                           2066.3n {vdd} 2226n {vdd} 2226.3n 0)
Rfin    fin_src fine    1.5k
Vcoa    coa_src 0       pwl(0n 0 1866n 0 1866.3n {vdd} 1986n {vdd} 1986.3n 0 2266n 0
+                           2266.3n {vdd} 2386n {vdd} 2386.3n 0)
Rcoa    coa_src coarse  1.5k

* dec's load in the chain: iobuf's receiver (about 3 fF) and 5 fF of wire
Cdec    dec     0       8f

* hold starts at tia's level, as the preset leaves it
.ic v(hold)={tia_bg}

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------

.save v(tia) v(hold) v(clk) v(dec) v(vstep)
.tran 0.5n 4.22u

.control
run
let tia = v(tia)
let hold = v(hold)
let clk = v(clk)
let dec = v(dec)
let vstep = v(vstep)
set wr_singlescale
set wr_vecnames
wrdata model_core.dat tia hold clk dec vstep
echo "core bench: done"
.endc
.end
