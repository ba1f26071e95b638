MUSCAT stepgen_block: loop margins of the step generator
* ==============================================================================
* stepgen_block.sp     Replica and reference follower loops of stepgen
* ==============================================================================

* ------------------------------------------------------------------------------
* Supply, IREF pin and logic levels
* ------------------------------------------------------------------------------

Vdd      VDD      0        {vdd}

Iiref    0        pin_iref DC 1u
Riref    pin_iref 0        100meg
Ciref    pin_iref 0        2p

* data mode: code 11, step on, pump idle, clock stopped low
Ven      en       0        {vdd}
Vswing1  swing1   0        {vdd}
Vswing0  swing0   0        {vdd}
Vstep    step     0        {vdd}
Vclk     clk      0        0
Vpreset  preset   0        0
Vcoarse  coarse   0        0
Vfine    fine     0        0
Cdec     dec      0        5f

* ------------------------------------------------------------------------------
* Step generator and its neighbours
* ------------------------------------------------------------------------------

.include build/netlist/bias.spice
.include build/netlist/tia.spice
.include build/netlist/core.spice

Xbias    VDD 0 en vbp vbn bias_ok supply_ok iref_low bias
Xtia     VDD 0 pd pd tia en vbp vrefn tia
Xstepgen VDD 0 pin_iref swing1 swing0 step en vbp vrefn vrefp vstep vtrip rin rfb ifb
+        bias_ok iref_low stepgen
Xcore    VDD 0 tia hold vtrip vstep clk preset coarse fine vbn vrefn vrefp dec dump
+        dump core

Ipd      pd       0        DC 1u
Cpd      pd       0        1p

* Hold has no DC path of its own once frozen. It is held half the swing
* above tia through 1e12 H, which is open above 1 Hz, so Cs and Ch load vstep
* and vtrip in series as in the chain.
Ehold    hold_dc  0        tia 0 1
Vhshift  hold_ref hold_dc  50m
Lhold    hold_ref hold     1e12

* Loop breaks, closed at DC. One source at a time carries the injection.
Vbr      rin      rfb      DC 0 AC 0
Ibr      0        rfb      DC 0 AC 0
Vbi      ifb      pin_iref DC 0 AC 0
Ibi      0        pin_iref DC 0 AC 0

.control
save v(rin) v(rfb) i(Vbr) v(ifb) v(pin_iref) i(Vbi)

* Each case takes two runs: voltage injection gives tv, current injection
* gives ti, and T = (tv*ti - 1)/(tv + ti + 2). The margin is 180 deg plus the
* phase of T where |T| first falls through 0 dB.

* ------------------------------------------------------------------------------
* Replica stage with Cs on vstep
* ------------------------------------------------------------------------------

alter @Vbr[acmag] = 1
ac dec 40 10 10g
set plot_v = $curplot
let tv = -v(rfb) / v(rin)
alter @Vbr[acmag] = 0
alter @Ibr[acmag] = 1
ac dec 40 10 10g
let ix = -i(Vbr)
let ti = (1 - ix) / ix
let tl = ({$plot_v}.tv * ti - 1) / ({$plot_v}.tv + ti + 2)
let tdb = db(tl)
let tph = 180 / pi * cph(tl)
let m_fc = -1
meas ac m_fc when tdb=0 fall=1
let m_phase = -1000
if m_fc > 0
  meas ac m_phase find tph at=m_fc
end
if m_phase > -999
  let pm_replica_deg = 180 + m_phase
  let fc_replica_mhz = m_fc / 1meg
  echo "pm_replica_deg = $&pm_replica_deg"
  echo "fc_replica_mhz = $&fc_replica_mhz"
end
alter @Ibr[acmag] = 0

* ------------------------------------------------------------------------------
* Reference follower with the bench source and with a 0.3 pF pin
* ------------------------------------------------------------------------------

foreach pin_cap 2p 0.3p
  alter Ciref = $pin_cap
  alter @Vbi[acmag] = 1
  ac dec 40 10 10g
  set plot_v = $curplot
  let tv = -v(pin_iref) / v(ifb)
  alter @Vbi[acmag] = 0
  alter @Ibi[acmag] = 1
  ac dec 40 10 10g
  let ix = -i(Vbi)
  let ti = (1 - ix) / ix
  let tl = ({$plot_v}.tv * ti - 1) / ({$plot_v}.tv + ti + 2)
  let tdb = db(tl)
  let tph = 180 / pi * cph(tl)
  let m_fc = -1
  meas ac m_fc when tdb=0 fall=1
  let m_phase = -1000
  if m_fc > 0
    meas ac m_phase find tph at=m_fc
  end
  if m_phase > -999
    let pm_iref = 180 + m_phase
    let fc_iref = m_fc / 1meg
    let cpin = $pin_cap
    if cpin > 1p
      echo "pm_iref_deg = $&pm_iref"
      echo "fc_iref_mhz = $&fc_iref"
    else
      echo "pm_iref_pad_deg = $&pm_iref"
      echo "fc_iref_pad_mhz = $&fc_iref"
    end
  end
  alter @Ibi[acmag] = 0
end

.endc
.end
