MUSCAT tia_block: loop gain of the drawn TIA in its data-mode load
* ==============================================================================
* tia_block.sp     Stability of the transimpedance stage alone
* ==============================================================================

.param ipd=1u

* ------------------------------------------------------------------------------
* Supply and logic levels of data mode
* ------------------------------------------------------------------------------

* EN high, SWING 11, the step on, the pump idle and the clock stopped low
Vdd      VDD      0        {vdd}
Ven      en       0        {vdd}
Vswing1  swing1   0        {vdd}
Vswing0  swing0   0        {vdd}
Vstep    step     0        {vdd}
Vclk     clk      0        0
Vpreset  preset   0        0
Vcoarse  coarse   0        0
Vfine    fine     0        0

Iiref    0        iref     DC 1u
Ciref    iref     0        2p

* ------------------------------------------------------------------------------
* Stage and its neighbours
* ------------------------------------------------------------------------------

.include build/netlist/bias.spice
.include build/netlist/stepgen.spice
.include build/netlist/core.spice

Xtia     VDD 0 pd fb tia en vbp vrefn tia
Xbias    VDD 0 en vbp vbn bias_ok supply_ok iref_low bias
Xstepgen VDD 0 iref swing1 swing0 step en vbp vrefn vrefp vstep vtrip rin rin iref
+        bias_ok iref_low stepgen
Xcore    VDD 0 tia hold vtrip vstep clk preset coarse fine vbn vrefn vrefp dec
+        dump dump core

* The frozen hold node has no DC path, so it is held 50 mV from tia towards
* the other level through 1e12 H, which is open above 1 Hz.
.param hold_shift = {ipd < 6u ? 50m : -50m}
Ehold    hold_dc  0        tia 0 1
Vhshift  hold_ref hold_dc  {hold_shift}
Lhold    hold_ref hold     1e12

* photodiode
Ipd      pd       0        DC {ipd} AC 0
Cpd      pd       0        1p

* Loop break at pd and fb, closed at DC. One source at a time carries the
* ac injection.
Vbt      pd       fb       DC 0 AC 0
Ibt      0        fb       DC 0 AC 0

.control
save v(pd) v(fb) i(Vbt) v(tia)

* ------------------------------------------------------------------------------
* Operating point
* ------------------------------------------------------------------------------

op
let pd_v = v(pd)
let tia_v = v(tia)
echo "pd_v = $&pd_v"
echo "tia_v = $&tia_v"

* ------------------------------------------------------------------------------
* Closed-loop transimpedance
* ------------------------------------------------------------------------------

alter @Ipd[acmag] = 1
ac dec 20 1k 1g
let ztdb = db(v(tia))
let zt_kohm = vm(tia)[0] / 1k
echo "zt_kohm = $&zt_kohm"
let z3 = ztdb[0] - 3
let m_bw = -1
meas ac m_bw when ztdb=z3 fall=1
if m_bw > 0
  let bw_mhz = m_bw / 1meg
  echo "bw_mhz = $&bw_mhz"
end
alter @Ipd[acmag] = 0

* ------------------------------------------------------------------------------
* Loop gain by double injection
* ------------------------------------------------------------------------------

* The voltage run gives tv = -v(fb)/v(pd) and the current run the share of the
* injected current that enters pd. muscat.tia_block combines the two.
alter @Vbt[acmag] = 1
ac dec 40 10 10g
let tv = -v(fb) / v(pd)
set plot_v = $curplot
alter @Vbt[acmag] = 0
alter @Ibt[acmag] = 1
ac dec 40 10 10g
let tv = {$plot_v}.tv
let ix = -i(Vbt)
let tv_re = real(tv)
let tv_im = imag(tv)
let ix_re = real(ix)
let ix_im = imag(ix)
set wr_singlescale
set wr_vecnames
wrdata loop.dat tv_re tv_im ix_re ix_im

.endc
.end
