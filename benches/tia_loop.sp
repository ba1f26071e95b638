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

* logic outputs, held in data mode (step on, pump idle)
Vpreset  preset_d 0        0
Vcoarse  coarse_d 0        0
Vfine    fine_d   0        0
Vstep    step_d   0        {vdd}
Vreadyd  ready_d  0        0
Vdatad   data_d   0        0

* ------------------------------------------------------------------------------
* Chain
* ------------------------------------------------------------------------------

Xbias    VDD 0 en vbp vbn bias_ok supply_ok bias
Xio      VDD 0 pin_clk pin_en pin_sw1 pin_sw0 pin_data pin_rdy clk en swing1 swing0 dec dec_d
+        preset_d coarse_d fine_d step_d ready_d data_d preset coarse fine step iobuf
Xtia     VDD 0 pd tfb tia en vbp vrefn tia
Xstepgen VDD 0 pin_iref swing1 swing0 step en vbp vrefn vrefp vstep vtrip rin rfb stepgen
Xcore    VDD 0 tia hold vtrip vstep clk preset coarse fine vbn vrefn vrefp dec dump dfb core

* The bootstrapped preset switch has no operating point of its own, because
* its boost capacitor floats at DC. It stays open here, and the preset case
* joins hold to tia through 4.7 kOhm of res_high_po, below the switch's lowest
* resistance at any corner. A bench conductance opens that path in the data
* case.
.param preset_g=0
Xpreset  tia preset_mid 0 sky130_fd_pr__res_high_po W=1.41 L=19.2
Bpreset  preset_mid hold I = {preset_g} * v(preset_mid, hold)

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

* replica test current, swept for its transimpedance
Irt      rin      0        DC 0

.control
save v(pd) v(tfb) i(Vbt) v(rin) v(rfb) i(Vbr) v(dfb) v(dump) i(Vbd) v(tia)
+ v(vstep) v(vtrip) v(VDD)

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

dc Irt -0.5u 0.5u 0.05u
let ztr = deriv(v(vstep))
let m_ztr = -1
meas dc m_ztr find ztr at=0
if m_ztr > 0
  let zt_replica_kohm = m_ztr / 1k
  echo "zt_replica_kohm = $&zt_replica_kohm"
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

* tia with its preset load, hold joined to tia
alterparam preset_g=1e3
reset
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
let pm_tia_preset_deg = -1000
let m_phase = -1000
if m_fc > 0
  meas ac m_phase find tph at=m_fc
end
if m_phase > -999
  let pm_tia_preset_deg = 180 + m_phase
  echo "pm_tia_preset_deg = $&pm_tia_preset_deg"
end
alter @Ibt[acmag] = 0

* replica with Cs on vstep, hold joined to tia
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
let pm_replica_preset_deg = -1000
let m_phase = -1000
if m_fc > 0
  meas ac m_phase find tph at=m_fc
end
if m_phase > -999
  let pm_replica_preset_deg = 180 + m_phase
  echo "pm_replica_preset_deg = $&pm_replica_preset_deg"
end
alter @Ibr[acmag] = 0

.endc
.end
