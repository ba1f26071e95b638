MUSCAT core_acquire: threshold error of the core alone
* ==============================================================================
* core_acquire.sp     Acquisition, step and threshold search on the core
* ==============================================================================

* The latch decides on a few millivolts near balance, so the tolerance is
* tightened as in the chain decks.
.option reltol=1e-4 klu

* Levels of tia, vtrip and vstep at 1 uA of background and the bias currents
* of the core. The values here are tt's, and the control block below replaces
* them with those of the chain's own blocks at the corner of the run. The
* step is 4 uA of modulation on 25 kOhm.
.param tia_bg = 0.895
.param trip   = 0.710
.param vstep0 = 0.869
.param ivbn   = 5u
.param ivrefn = 1u
.param ivrefp = 1u
.param swing  = 0.1

* The eye runs from tia_bg to tia_bg + swing, and the search starts at the
* first poll after the bench's READY.
.param search_centre={tia_bg + swing / 2} search_lit={tia_bg + swing}
.param search_modulation={swing} search_first=1.3u search_last=1.4u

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
* replica and vtrip at DC. tia sits at the background, and the search alters
* its source.
Vtia    tia_src 0       dc {tia_bg}
Rtia    tia_src tia     4.66k

Vtrip   trip_src 0      {trip}
Rtrip   trip_src vtrip  1.98k

* vstep rises by the swing during STEP, over the replica's 20 ns
Vstep   step_src 0      pwl(0 {vstep0} 1146n {vstep0} 1166n {vstep0+swing})
Rstep   step_src vstep  2.19k

* ------------------------------------------------------------------------------
* Bias lines from bench currents through diodes
* ------------------------------------------------------------------------------

.include benches/bias_diodes.inc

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
Vready  ready   0       pwl(0 0 1306n 0 1306.3n {vdd})

* dec's load in the chain: iobuf's receiver (about 3 fF) and 5 fF of wire
Cdec    dec     0       8f

* ------------------------------------------------------------------------------
* Levels of the chain's blocks
* ------------------------------------------------------------------------------

* tia, stepgen and bias on a supply of their own, with EN high, SWING 11, the
* step off and 1 uA of photocurrent, joined to nothing in the core's circuit.
* Each probe device has the geometry of a bench diode and sits at the gate
* voltage of its bias line, so it carries the current that the diode needs.
.include build/netlist/tia.spice
.include build/netlist/stepgen.spice
.include build/netlist/bias.spice

Vdda    vdda    0       {vdd}
Iirefa  0       irefa   1u
Ipda    pda     0       1u
Xtiaa   vdda 0 pda pda tiaa vdda vbpa vrefna tia
Xstepa  vdda 0 irefa vdda vdda 0 vdda vbpa vrefna vrefpa vstepa vtripa rina rina irefa
+       bias_oka iref_lowa stepgen
Xbiasa  vdda 0 vdda vbpa vbna bias_oka supply_oka iref_lowa bias

Xpvbn   pvbn vbna 0 0 sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1
+       ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
Epvbn   pvbn    0       vbna 0 1
Xpvrefn pvrefn vrefna 0 0 sky130_fd_pr__nfet_01v8 L=4 W=16 nf=8
+       ad=2.32 as=2.9 pd=18.32 ps=22.9 nrd=0.018 nrs=0.018 sa=0 sb=0 sd=0
Epvrefn pvrefn  0       vrefna 0 1
Xpvrefp pvrefp vrefpa vdda vdda sky130_fd_pr__pfet_01v8 L=4 W=16 nf=8
+       ad=2.32 as=2.9 pd=18.32 ps=22.9 nrd=0.018 nrs=0.018 sa=0 sb=0 sd=0
Epvrefp pvrefp  0       vrefpa 0 1

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------

.save v(tia) v(hold) v(clk) v(dec) v(preset) v(vstep) v(ready)
+     v(tiaa) v(vtripa) v(vstepa) i(epvbn) i(epvrefn) i(epvrefp)
.tran 0.5n {search_last + 1u} 0 2n

.control
op
let level_tia = v(tiaa)
let level_trip = v(vtripa)
let level_vstep = v(vstepa)
let level_vbn = -i(epvbn)
let level_vrefn = -i(epvrefn)
let level_vrefp = i(epvrefp)
echo "tia_bg_v = $&level_tia"
echo "trip_v = $&level_trip"
echo "vstep_off_v = $&level_vstep"
echo "i_vbn_a = $&level_vbn"
echo "i_vrefn_a = $&level_vrefn"
echo "i_vrefp_a = $&level_vrefp"

* A failed operating point keeps the old vectors, so each level must lie
* where the blocks can put it.
let wrong = (level_tia lt 0.6) or (level_tia gt 1.5) or (level_trip lt 0.5)
let wrong = wrong or (level_trip gt 1.2) or (level_vstep lt 0.5) or (level_vstep gt 1.5)
let wrong = wrong or (level_vbn lt 1u) or (level_vbn gt 20u)
let wrong = wrong or (level_vrefn lt 0.5u) or (level_vrefn gt 2u)
let wrong = wrong or (level_vrefp lt 0.5u) or (level_vrefp gt 2u)
if wrong
  echo "error: the chain's levels lie outside their ranges"
  quit 1
end
alterparam tia_bg = $&level_tia
alterparam trip = $&level_trip
alterparam vstep0 = $&level_vstep
alterparam ivbn = $&level_vbn
alterparam ivrefn = $&level_vrefn
alterparam ivrefp = $&level_vrefp
reset

* The search's vectors must outlive the operating point's plot.
setplot const
set search_source = vtia
set search_dec = dec
set search_ready = ready
.endc

.include benches/search.inc

.control
let tia = v(tia)
let hold = v(hold)
let clk = v(clk)
let dec = v(dec)
let preset = v(preset)
let vstep = v(vstep)
wrdata core_acquire.dat tia hold clk dec preset vstep
.endc
.end
