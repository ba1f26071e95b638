MUSCAT core: charge pump, preset switch and hold
* ==============================================================================
* cpump.sp     Pump steps, preset resistance, settling and hold leakage
* ==============================================================================

* The latch decides on a few millivolts, and the default tolerance of 1e-3
* lets integration error flip its decisions.
.option reltol=1e-5

.param ibg      = 1u
.param ipd_step = 1.2u
.param pump_on  = 1
.param pre_end  = 351n
.param rforce   = 1e12
.param iprobe   = 0

* ------------------------------------------------------------------------------
* Supplies and pins
* ------------------------------------------------------------------------------

* SPICE names ignore case, so pin nets carry a pin_ prefix to stay apart from
* iobuf's buffered copies (CLK and clk would be one node).

vdd     VDD     0       {vdd}
vddc    VDDC    0       {vdd}

iiref   0       IREF    1u
riref   IREF    0       100Meg
ciref   IREF    0       2p

vclk    clksrc  0       pulse(0 {vdd} 10n 1n 1n 19n 40n)
rclk    clksrc  pin_clk 100
cclk    pin_clk 0       0.5p

ven     ensrc   0       {vdd}
ren     ensrc   pin_en  1k
vsw1    sw1src  0       0
rsw1    sw1src  pin_sw1 1k
vsw0    sw0src  0       0
rsw0    sw0src  pin_sw0 1k
cdata   pin_data 0      50f
cready  pin_rdy 0       50f

* ------------------------------------------------------------------------------
* Sequence
* ------------------------------------------------------------------------------

* Controls change 0.5 ns after falling clock edges, as from the sequencer.
* Rising edges sit at 10.5 + 40k ns. Preset for eight cycles, three fine and
* two coarse steps up, three quiet cycles, the same down, then hold floats.
vpre    preset_d 0      pwl(0 0 31n 0 31.2n {vdd} {pre_end} {vdd} {pre_end+0.2n} 0)
vfin    fine_d   0      pwl(0 0 351n 0 351.2n {pump_on*vdd} 471n {pump_on*vdd} 471.2n 0
+                           751n 0 751.2n {pump_on*vdd} 871n {pump_on*vdd} 871.2n 0)
vcoa    coarse_d 0      pwl(0 0 471n 0 471.2n {pump_on*vdd} 551n {pump_on*vdd} 551.2n 0
+                           871n 0 871.2n {pump_on*vdd} 951n {pump_on*vdd} 951.2n 0)
vstp    step_d   0      0
vrdy    ready_d  0      0
vdat    data_d   0      0

* photodiode, tia 30 mV above hold for the up steps and below for the down steps
ipd     pd      0       pwl(0 {ibg} 352n {ibg} 353n {ibg+ipd_step} 711n {ibg+ipd_step} 712n {ibg-ipd_step})
cpd     pd      0       1p

* tia forced through rforce for the preset resistance
vforce  tiaf    0       pwl(0 0.9 271n 0.9 272n 1.0 511n 1.0 512n 1.1 751n 1.1 752n 1.2
+                           991n 1.2 992n 1.3 1231n 1.3 1232n 1.4 1471n 1.4 1472n 1.5)
rforce  tiaf    tia     {rforce}
iprobe  0       hold    {iprobe}

* calibration current into hold from 2171 ns
ical    0       hold    pwl(0 0 2171n 0 2172n 5n)

* ------------------------------------------------------------------------------
* Chain
* ------------------------------------------------------------------------------

xtia    VDD 0 pd pd tia en vbp vrefn tia
xstep   VDD 0 IREF swing1 swing0 step en vbp vrefn vrefp vstep vtrip rin rin IREF stepgen
xcore   VDDC 0 tia hold vtrip vstep clk preset coarse fine vbn vrefn vrefp dec dump dump core
xbias   VDD 0 en vbp vbn bias_ok supply_ok bias
xio     VDD 0 pin_clk pin_en pin_sw1 pin_sw0 pin_data pin_rdy clk en swing1 swing0 dec dec_d
+       preset_d coarse_d fine_d step_d ready_d data_d preset coarse fine step iobuf

.control
save v(VDD) v(tia) v(hold) v(vtrip) v(vstep) v(dec) i(vddc)
let failures = 0
let sign_failures = 0
let preset_failures = 0
let t_first = 10.5n
let period = 40n
let nedge = 81
let hk = vector(nedge)
let tk = vector(nedge)
let dk = vector(nedge)
let pk = vector(nedge)
let sk = vector(nedge)

* ------------------------------------------------------------------------------
* Pump sequence and leakage
* ------------------------------------------------------------------------------

tran 0.1n 3220n
let vh = v(VDD)[0]/2

* hold, tia, vtrip and vstep just before each rising edge, dec after it
let k = 0
while k < nedge
  let te = t_first + period*k - 0.5n
  let td = te + 10n
  let m1 = 1e99
  let m2 = 1e99
  let m3 = 1e99
  let m4 = 1e99
  let m5 = 1e99
  meas tran m1 find v(hold) at=$&te > /dev/null
  meas tran m2 find v(tia) at=$&te > /dev/null
  meas tran m3 find v(dec) at=$&td > /dev/null
  meas tran m4 find v(vtrip) at=$&te > /dev/null
  meas tran m5 find v(vstep) at=$&te > /dev/null
  if m1 > 1e98 | m2 > 1e98 | m3 > 1e98 | m4 > 1e98 | m5 > 1e98
    echo "error: no samples at edge $&k"
    let failures = failures + 1
  end
  let hk[k] = m1
  let tk[k] = m2
  let dk[k] = m3
  let pk[k] = m4
  let sk[k] = m5
  let k = k + 1
end

* direction of every pumping cycle
let k = 9
while k <= 13
  if dk[k] < vh | tk[k] < hk[k]
    echo "error: no up decision at edge $&k"
    let sign_failures = sign_failures + 1
  end
  let k = k + 1
end
let k = 19
while k <= 23
  if dk[k] > vh | tk[k] > hk[k]
    echo "error: no down decision at edge $&k"
    let sign_failures = sign_failures + 1
  end
  let k = k + 1
end

* steps at the decisions that follow them, down steps as magnitudes
let fine_up = 1000*(hk[12] - hk[9])/3
let coarse_up = 1000*(hk[14] - hk[12])/2
let fine_down = 1000*(hk[19] - hk[22])/3
let coarse_down = 1000*(hk[22] - hk[24])/2
if failures + sign_failures = 0 & fine_up > 0 & coarse_up > 0 & fine_down > 0 & coarse_down > 0
  echo "step_fine_up_mv = $&fine_up"
  echo "step_fine_down_mv = $&fine_down"
  echo "step_coarse_up_mv = $&coarse_up"
  echo "step_coarse_down_mv = $&coarse_down"
else
  echo "error: pump steps not measured"
  let sign_failures = sign_failures + 1
end

* settling at the decision after the last coarse step of each direction
let errs = vector(6)
let errs[0] = abs(hk[14] - hk[17])
let errs[1] = abs(pk[14] - pk[17])
let errs[2] = abs(sk[14] - sk[17])
let errs[3] = abs(hk[24] - hk[28])
let errs[4] = abs(pk[24] - pk[28])
let errs[5] = abs(sk[24] - sk[28])
if failures = 0
  let settle_err_mv = 1000*vecmax(errs)
  echo "settle_err_mv = $&settle_err_mv"
end

* leakage from the drift with all pumps steered to the dump node, scaled by
* the capacitance that the calibration current shows
let drift = (hk[54] - hk[29])/(25*period)
let cal = (hk[80] - hk[56])/(24*period)
let ta = t_first + period*29
let tb = t_first + period*54
let iavg = 1e99
meas tran iavg avg i(vddc) from=$&ta to=$&tb > /dev/null
if failures = 0 & cal - drift > 0 & dk[54] < vh & iavg < 1e98
  let c_hold = 5n/(cal - drift)
  let leak_na = 1e9*c_hold*drift
  let c_hold_pf = 1e12*c_hold
  let core_ua = -1e6*iavg
  echo "leak_na = $&leak_na"
  echo "c_hold_pf = $&c_hold_pf"
  echo "core_ua = $&core_ua"
else
  echo "error: leakage not measured"
  let failures = failures + 1
end

* ------------------------------------------------------------------------------
* Preset resistance
* ------------------------------------------------------------------------------

* tia is forced to 0.9 to 1.5 V in steps of 0.1 V with the preset switch
* closed, and 2 uA flows from hold through the switch.
alterparam pump_on = 0
alterparam pre_end = 2000n
alterparam rforce = 1
alterparam iprobe = 2u
reset
tran 0.1n 1720n
let r_max = 0
let r_min = 1e99
let j = 0
while j < 7
  let te = 250n + 240n*j
  let m1 = 1e99
  let m2 = 1e99
  meas tran m1 find v(hold) at=$&te > /dev/null
  meas tran m2 find v(tia) at=$&te > /dev/null
  if m1 > 1e98 | m2 > 1e98 | abs(m2 - 0.9 - 0.1*j) > 10m
    echo "error: preset level $&j not reached"
    let preset_failures = preset_failures + 1
  else
    let r = (m1 - m2)/2u
    if r > r_max
      let r_max = r
    end
    if r < r_min
      let r_min = r
    end
  end
  let j = j + 1
end
if preset_failures = 0 & r_min > 0
  let r_preset_max_kohm = r_max/1000
  let r_preset_min_kohm = r_min/1000
  echo "r_preset_max_kohm = $&r_preset_max_kohm"
  echo "r_preset_min_kohm = $&r_preset_min_kohm"
end

let failures = failures + sign_failures + preset_failures
echo "cpump bench: $&failures failures"
.endc

.end
