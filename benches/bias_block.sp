* MUSCAT bias_block: start-up of the drawn bias block in its loads
* ==============================================================================
* bias_block.sp     Extracted bias from EN and from a supply ramp
* ==============================================================================

* The drawn bias comes from its extraction. Its neighbours are the chain's
* schematics, so vbp carries the TIA load, stepgen's mirrors and the sense
* device, vbn the preamplifier tail and the dump follower, and bias_ok
* stepgen's gate. Copy a sees EN rise at 100 ns on a steady supply, copy b
* a ramp of VDD from 0 over 10 us with EN tied high.

.include build/netlist/tia.spice
.include build/netlist/stepgen.spice
.include build/netlist/core.spice

.param ibg=1u

* ------------------------------------------------------------------------------
* Copy a, enable edge
* ------------------------------------------------------------------------------

vdda  vdd_a 0 {vdd}

* 1.5 kOhm stands for iobuf's EN driver.
ven_a   en_src_a 0 pwl(0 0 100n 0 101n {vdd})
ren_a   en_src_a en_a 1.5k

xbias_a    vdd_a 0 en_a vbp_a vbn_a bias_ok_a supply_ok_a iref_low_a bias
xtia_a     vdd_a 0 pd_a pd_a tia_a en_a vbp_a vrefn_a tia
xstepgen_a vdd_a 0 iref_a vdd_a vdd_a 0 en_a vbp_a vrefn_a vrefp_a
+          vstep_a vtrip_a rin_a rin_a iref_a bias_ok_a iref_low_a stepgen
xcore_a    vdd_a 0 tia_a hold_a vtrip_a vstep_a 0 0 0 0
+          vbn_a vrefn_a vrefp_a dec_a dump_a dump_a core

cw_vbp_a   vbp_a   0 20f
cw_vbn_a   vbn_a   0 15f
cw_vrefn_a vrefn_a 0 20f
cw_vrefp_a vrefp_a 0 10f

cpd_a   pd_a 0 1p
ipd_a   pd_a 0 {ibg}
iiref_a 0 iref_a 1u
riref_a iref_a 0 100meg
ciref_a iref_a 0 2p

* The unit current, copied from vbp by a device of the unit's size
xsense_a sense_a vbp_a vdd_a vdd_a sky130_fd_pr__pfet_01v8 L=1 W=2 nf=1
+        ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
vsense_a sense_a 0 0.9

* ------------------------------------------------------------------------------
* Copy b, supply ramp with EN high
* ------------------------------------------------------------------------------

vddb  vdd_b 0 pwl(0 0 10u {vdd})
ren_b vdd_b en_b 1.5k

xbias_b    vdd_b 0 en_b vbp_b vbn_b bias_ok_b supply_ok_b iref_low_b bias
xtia_b     vdd_b 0 pd_b pd_b tia_b en_b vbp_b vrefn_b tia
xstepgen_b vdd_b 0 iref_b vdd_b vdd_b 0 en_b vbp_b vrefn_b vrefp_b
+          vstep_b vtrip_b rin_b rin_b iref_b bias_ok_b iref_low_b stepgen
xcore_b    vdd_b 0 tia_b hold_b vtrip_b vstep_b 0 0 0 0
+          vbn_b vrefn_b vrefp_b dec_b dump_b dump_b core

cw_vbp_b   vbp_b   0 20f
cw_vbn_b   vbn_b   0 15f
cw_vrefn_b vrefn_b 0 20f
cw_vrefp_b vrefp_b 0 10f

cpd_b   pd_b 0 1p
ipd_b   pd_b 0 {ibg}
iiref_b 0 iref_b 1u
riref_b iref_b 0 100meg
ciref_b iref_b 0 2p

xsense_b sense_b vbp_b vdd_b vdd_b sky130_fd_pr__pfet_01v8 L=1 W=2 nf=1
+        ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
vsense_b sense_b 0 0.9

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------

.save v(en_a) v(bias_ok_a) i(vsense_a) v(vdd_b) v(supply_ok_b) i(vsense_b)
.tran 0.1n 11u 0 2n

.control
run
set wr_singlescale
set wr_vecnames
let en = v(en_a)
let bias_ok = v(bias_ok_a)
let iu_en = i(vsense_a)
let vdd_ramp = v(vdd_b)
let supply_ok = v(supply_ok_b)
let iu_ramp = i(vsense_b)
wrdata bias_block.dat en bias_ok iu_en vdd_ramp supply_ok iu_ramp
.endc
.end
