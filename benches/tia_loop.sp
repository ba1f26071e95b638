MUSCAT tia_loop: loop gain of the TIA, its replica and the dump follower
* ==============================================================================
* tia_loop.sp     Stability and transimpedance of the feedback amplifiers
* ==============================================================================

.param ipd=1u

* ------------------------------------------------------------------------------
* Supplies and pins
* ------------------------------------------------------------------------------

* SPICE is case-blind, so pin nets carry a pin_ prefix to stay apart from
* the buffered copies (EN and en would be one node).

Vdd      VDD      0        {vdd}

Iiref    0        pin_iref DC 1u
Riref    pin_iref 0        100meg
Ciref    pin_iref 0        2p

Ven      en_src   0        {vdd}
Ren      en_src   pin_en   1k
Vswing1  sw1_src  0        {vdd}
Rswing1  sw1_src  pin_sw1  1k
Vswing0  sw0_src  0        {vdd}
Rswing0  sw0_src  pin_sw0  1k
Vclk     clk_src  0        0
Rclk     clk_src  pin_clk  100
Cclk     pin_clk  0        0.5p
Cdata    pin_data 0        50f
Cready   pin_rdy  0        50f

* logic outputs, held in data mode (step on, pump idle) for the ac cases
Vpreset  preset_d 0        pwl(0 0 20n 0 21n {vdd})
Vcoarse  coarse_d 0        0
Vfine    fine_d   0        0
Vstep    step_d   0        {vdd}
Vreadyd  ready_d  0        0
Vdatad   data_d   0        0

* ------------------------------------------------------------------------------
* Chain
* ------------------------------------------------------------------------------

Xbias    VDD 0 en vbp vbn bias_ok supply_ok iref_low bias
Xio      VDD 0 pin_clk pin_en pin_sw1 pin_sw0 pin_data pin_rdy clk en swing1 swing0 dec dec_d
+        preset_d coarse_d fine_d step_d ready_d data_d preset coarse fine step iobuf
Xtia     VDD 0 pd tfb tia en vbp vrefn tia
Xstepgen VDD 0 pin_iref swing1 swing0 step en vbp vrefn vrefp vstep vtrip rin rfb ifb
+        bias_ok iref_low stepgen
Xcore    VDD 0 tia hold vtrip vstep clk preset coarse fine vbn vrefn vrefp dec dump dfb core

* Hold has no DC path of its own once frozen, so the operating point would
* put it anywhere. It is held at its frozen level, half the 4 uA swing from tia
* towards the other level, through 1e12 H, which is open above 1 Hz. In the
* preset case's transient the inductor is shrunk and the bench switch opens
* at 1 ns, once the operating point has set hold, because at the first time
* steps 1e12 H made the matrix singular at two of the crossed corners.
.param hold_shift = {ipd < 6u ? 50m : -50m}
Ehold    hold_dc  0        tia 0 1
Vhshift  hold_ref hold_dc  {hold_shift}
Lhold    hold_ref hold_sw  1e12
Shold    hold_sw  hold     hold_ctl 0 hold_switch
Vholdctl hold_ctl 0        pwl(0 1 1n 1 1.1n 0)
.model hold_switch sw(vt=0.5 vh=0.1 ron=1 roff=1e13)

* photodiode
Ipd      pd       0        DC {ipd} AC 0
Cpd      pd       0        1p

* Loop breaks. Each pair is closed at DC, and one source at a time carries
* the ac injection.
Vbt      pd       tfb      DC 0 AC 0
Ibt      0        tfb      DC 0 AC 0
Vbr      rin      rfb      DC 0 AC 0
Ibr      0        rfb      DC 0 AC 0
Vbd      dfb      dump     DC 0 AC 0
Ibd      0        dump     DC 0 AC 0

Vbi      ifb      pin_iref DC 0 AC 0
Ibi      0        pin_iref DC 0 AC 0

* output impedance probes
Izt      0        tia      DC 0 AC 0
Izs      0        vstep    DC 0 AC 0
Izv      0        vtrip    DC 0 AC 0

* replica test current, swept for its transimpedance
Irt      rin      0        DC 0

* Small steps into the TIA and the replica during SETTLE, with preset on and
* step off; the markers bound the windows that the overshoot is read in.
* The markers share the steps' 1 ns edges, because a 10 ps marker edge forced
* steps so short that the trapezoidal rule rang by 15 mV on vstep.
Ipstep   pd       0        pwl(0 0 400n 0 401n 0.2u)
Irstep   rin      0        pwl(0 0 700n 0 701n 0.1u)
Vmtia    mark_tia 0        pwl(0 0 400n 0 401n 1 650n 1 651n 0)
Vmrep    mark_rep 0        pwl(0 0 700n 0 701n 1 950n 1 951n 0)

.control
save v(pd) v(tfb) i(Vbt) v(rin) v(rfb) i(Vbr) v(dfb) v(dump) i(Vbd) v(tia)
+ v(vstep) v(vtrip) v(VDD) v(hold) v(ifb) v(pin_iref) i(Vbi) v(mark_tia) v(mark_rep)

* ------------------------------------------------------------------------------
* Operating point
* ------------------------------------------------------------------------------

op
let vddv         = v(VDD)
set vdd_op       = $&vddv
let trip_v       = v(vtrip)
let rf           = (v(tia) - v(tfb)) / (-i(Vbt))
let rf_rep       = (v(vstep) - v(rfb)) / (-i(Vbr))
let gmrf         = @m.xtia.xmgain.msky130_fd_pr__nfet_01v8[gm] * rf
let gmrf_replica = @m.xstepgen.xmrgain.msky130_fd_pr__nfet_01v8[gm] * rf_rep
if rf > 1k
  echo "gmrf = $&gmrf"
  let rf_kohm = rf / 1k
  echo "rf_kohm = $&rf_kohm"
end
if rf_rep > 1k
  echo "gmrf_replica = $&gmrf_replica"
end
if trip_v > 0.3
  echo "trip_v = $&trip_v"
end
let tia_data_v = v(tia)
let hold_data_v = v(hold)
echo "tia_data_v = $&tia_data_v"
echo "hold_data_v = $&hold_data_v"

* ------------------------------------------------------------------------------
* Transimpedance and range from DC sweeps
* ------------------------------------------------------------------------------

dc Ipd 0 12.5u 0.25u
let zt = deriv(v(tia))
let m_unlit = -1
let m_lit = -1
let m_zt1 = -1
let m_zt8 = -1
meas dc m_unlit find v(tia) at=0
meas dc m_lit find v(tia) at=12u
meas dc m_zt1 find zt at=1u
meas dc m_zt8 find zt at=8u
if m_unlit > 0
  let tia_min_v = m_unlit
  echo "tia_min_v = $&tia_min_v"
end
if m_lit > 0
  let tia_max_v = m_lit
  echo "tia_max_v = $&tia_max_v"
end
if m_zt1 > 0
  let zt_tia_1u_kohm = m_zt1 / 1k
  echo "zt_tia_1u_kohm = $&zt_tia_1u_kohm"
end
if m_zt8 > 0
  let zt_tia_8u_kohm = m_zt8 / 1k
  echo "zt_tia_8u_kohm = $&zt_tia_8u_kohm"
end

* The next sweep starts a new plot, so tia's figure goes on in a variable.
set zt_tia_1u = $&m_zt1

dc Irt -0.5u 0.5u 0.05u
let ztr = deriv(v(vstep))
let m_ztr = -1
meas dc m_ztr find ztr at=0
if m_ztr > 0
  let zt_replica_kohm = m_ztr / 1k
  echo "zt_replica_kohm = $&zt_replica_kohm"
  if $zt_tia_1u > 0
    let replica_match = m_ztr / (2 * $zt_tia_1u)
    echo "replica_match = $&replica_match"
  end
end

* ------------------------------------------------------------------------------
* Loop gain by double injection
* ------------------------------------------------------------------------------

* Each case takes two runs: voltage injection gives tv, current injection
* gives ti, and T = (tv*ti - 1)/(tv + ti + 2). Phase margin is 180 deg plus
* the phase of T where |T| first falls through 0 dB.

* tia with its data load
alter @Vbt[acmag] = 1
ac dec 40 10 10g
set plot_v = $curplot
let tv = -v(tfb) / v(pd)
alter @Vbt[acmag] = 0
alter @Ibt[acmag] = 1
ac dec 40 10 10g
let ix = -i(Vbt)
let ti = (1 - ix) / ix
let tl = ({$plot_v}.tv * ti - 1) / ({$plot_v}.tv + ti + 2)
let tdb = db(tl)
let tph = 180 / pi * cph(tl)
let m_fc = -1
meas ac m_fc when tdb=0 fall=1
let pm_tia_data_deg = -1000
let m_phase = -1000
if m_fc > 0
  meas ac m_phase find tph at=m_fc
end
if m_phase > -999
  let pm_tia_data_deg = 180 + m_phase
  echo "pm_tia_data_deg = $&pm_tia_data_deg"
end
if m_fc > 0
  let fc_tia_mhz = m_fc / 1meg
  echo "fc_tia_mhz = $&fc_tia_mhz"
end
let t0_db = tdb[0]
echo "t0_db = $&t0_db"
alter @Ibt[acmag] = 0
set plot_tia = $curplot

* replica with Cs on vstep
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
let pm_replica_deg = -1000
let m_phase = -1000
if m_fc > 0
  meas ac m_phase find tph at=m_fc
end
if m_phase > -999
  let pm_replica_deg = 180 + m_phase
  echo "pm_replica_deg = $&pm_replica_deg"
end
let t0_replica_db = tdb[0]
echo "t0_replica_db = $&t0_replica_db"
alter @Ibr[acmag] = 0
set plot_replica = $curplot

* dump follower
alter @Vbd[acmag] = 1
ac dec 40 10 10g
set plot_v = $curplot
let tv = -v(dump) / v(dfb)
alter @Vbd[acmag] = 0
alter @Ibd[acmag] = 1
ac dec 40 10 10g
let ix = -i(Vbd)
let ti = (1 - ix) / ix
let tl = ({$plot_v}.tv * ti - 1) / ({$plot_v}.tv + ti + 2)
let tdb = db(tl)
let tph = 180 / pi * cph(tl)
let m_fc = -1
meas ac m_fc when tdb=0 fall=1
let pm_dump_deg = -1000
let m_phase = -1000
if m_fc > 0
  meas ac m_phase find tph at=m_fc
end
if m_phase > -999
  let pm_dump_deg = 180 + m_phase
  echo "pm_dump_deg = $&pm_dump_deg"
end
alter @Ibd[acmag] = 0
set plot_dump = $curplot

* Output impedances that drive the core, in data mode: the TIA at the clock
* rate, where its loop gain has fallen, and the replica and vtrip at DC,
* because Ch and Cs load them above a few MHz.
alter @Izt[acmag] = 1
ac dec 40 100k 100meg
meas ac zout_tia_ohm find vm(tia) at=25meg
echo "zout_tia_ohm = $&zout_tia_ohm"
alter @Izt[acmag] = 0
dc Izs -1u 1u 0.25u
let zs = deriv(v(vstep))
meas dc zout_vstep_ohm find zs at=0
echo "zout_vstep_ohm = $&zout_vstep_ohm"
dc Izv -1u 1u 0.25u
let zv = deriv(v(vtrip))
meas dc zout_vtrip_ohm find zv at=0
echo "zout_vtrip_ohm = $&zout_vtrip_ohm"

* closed-loop transimpedance bandwidth with the data load
alter @Ipd[acmag] = 1
ac dec 40 10 10g
let ztdb = db(v(tia))
let z3 = ztdb[0] - 3
let m_bw = -1
meas ac m_bw when ztdb=z3 fall=1
let m_peak = -1
meas ac m_peak max ztdb
if m_bw > 0
  let bw_mhz = m_bw / 1meg
  echo "bw_mhz = $&bw_mhz"
end
if m_peak > 0
  let peak_db = m_peak - ztdb[0]
  echo "peak_db = $&peak_db"
end
alter @Ipd[acmag] = 0

* IREF follower loop: the pin, XMfollow, vrefn, XMrcas and XMref, with the
* bench's 2 pF and with a 0.3 pF pad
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
  let pm_iref = -1000
  let m_phase = -1000
  if m_fc > 0
    meas ac m_phase find tph at=m_fc
  end
  if m_phase > -999
    let pm_iref = 180 + m_phase
    let cpin = $pin_cap
    if cpin > 1p
      echo "pm_iref_deg = $&pm_iref"
    else
      echo "pm_iref_pad_deg = $&pm_iref"
    end
  end
  alter @Ibi[acmag] = 0
end
alter Ciref = 2p

* ------------------------------------------------------------------------------
* Preset load by small steps, on the real switch
* ------------------------------------------------------------------------------

* The bootstrapped switch has no operating point with its boost capacitor
* charged, so this case runs in a transient: preset turns on at 20 ns, step
* stays low as in SETTLE, and the overshoot of each step gives the margin.
alter Vstep = 0
alter Lhold = 1n
tran 0.1n 960n
meas tran hold_preset_v find v(hold) at=399n
meas tran tia_preset_v find v(tia) at=399n
echo "tia_preset_v = $&tia_preset_v"
echo "hold_preset_v = $&hold_preset_v"
let mark_tia = v(mark_tia)
let mark_replica = v(mark_rep)
set wr_singlescale
set wr_vecnames
wrdata preset.dat tia vstep mark_tia mark_replica

.endc
.end
