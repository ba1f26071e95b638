MUSCAT core: preamplifier and latch
* ==============================================================================
* preamp.sp     Preamplifier gain, latch resolve time, offset, kickback
* ==============================================================================

* The latch decides on a few millivolts, and the default tolerance of 1e-3
* lets integration error flip its decisions.
.option reltol=1e-5

.param ibg   = 1u
.param hbase = 1.0
.param rh    = 1k
.param pre_on = 0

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

* logic drivers, 0.2 ns edges
vpre    preset_d 0      pwl(0 0 31n 0 31.2n {pre_on*vdd} 351n {pre_on*vdd} 351.2n 0)
vcoa    coarse_d 0      0
vfin    fine_d   0      0
vstp    step_d   0      0
vrdy    ready_d  0      0
vdat    data_d   0      0

* photodiode
ipd     pd      0       {ibg}
cpd     pd      0       1p

* ------------------------------------------------------------------------------
* Threshold drive
* ------------------------------------------------------------------------------

* The stimulus is relative to tia's own level, set into hbase from an
* operating point. A 1 mV difference every two cycles, then a 6 mV ramp at
* 0.1 mV a cycle.
vbase   hb      0       dc {hbase}
vstim   hs      hb      dc 0 ac 1 pwl(
+ 0       0
+ 110.5n  0      111.5n -1m
+ 190.5n  -1m    191.5n  1m
+ 270.5n  1m     271.5n -1m
+ 350.5n  -1m    351.5n -3m
+ 430.5n  -3m    2830.5n 3m )
rhold   hs      hold    {rh}

* ------------------------------------------------------------------------------
* Chain
* ------------------------------------------------------------------------------

xtia    VDD 0 pd pd tia en vbp vrefn tia
xstep   VDD 0 IREF swing1 swing0 step en vbp vrefn vrefp vstep vtrip rin rin IREF bias_ok
+       iref_low stepgen
xcore   VDDC 0 tia hold vtrip vstep clk preset coarse fine vbn vrefn vrefp dec dump dump core
xbias   VDD 0 en vbp vbn bias_ok supply_ok iref_low bias
xio     VDD 0 pin_clk pin_en pin_sw1 pin_sw0 pin_data pin_rdy clk en swing1 swing0 dec dec_d
+       preset_d coarse_d fine_d step_d ready_d data_d preset coarse fine step iobuf

.control
save v(VDD) v(tia) v(hold) v(clk) v(dec) v(xcore.done) v(xcore.pop) v(xcore.pon) v(xcore.xamp.tail)
let failures = 0
let vh = 0
let tia_level = 0
let ta0 = 0
let slope = 0
let ineed = 0
let t_first = 10.5n
let period = 40n

* ------------------------------------------------------------------------------
* Operating point at the bench level
* ------------------------------------------------------------------------------

op
let vh = v(VDD)/2
let tia_level = v(tia)
set tval = $&tia_level
alterparam hbase = $tval
reset
op
let out_cm = (v(xcore.pop) + v(xcore.pon))/2
if abs(v(hold) - v(tia)) < 0.2m
  echo "tia_v = $&tia_level"
  echo "out_cm_v = $&out_cm"
else
  echo "error: hold does not follow tia at the operating point"
  let failures = failures + 1
end

* ------------------------------------------------------------------------------
* Gain and bandwidth
* ------------------------------------------------------------------------------

ac dec 40 100k 3g
let gain_ac = mag((v(xcore.pop) - v(xcore.pon))/(v(tia) - v(hold)))
let gain = 1e99
meas ac gain find gain_ac at=1meg > /dev/null
let glim = gain/sqrt(2)
let bw = 1e99
meas ac bw when gain_ac=glim fall=1 > /dev/null
if gain < 1e98 & bw < 1e98
  let bw_mhz = bw/1e6
  echo "gain = $&gain"
  echo "bw_mhz = $&bw_mhz"
else
  echo "error: gain or bandwidth not measured"
  let failures = failures + 1
end

* ------------------------------------------------------------------------------
* Resolve time and offset
* ------------------------------------------------------------------------------

tran 0.1n 2900n
let t_worst = 0
let k = 3
while k <= 8
  let te = t_first + period*k
  let ta = te - 5n
  let tb = te - 0.2n
  let tr = 1e99
  meas tran tr trig v(clk) val=$&vh td=$&ta rise=1 targ v(xcore.done) val=$&vh td=$&ta rise=1 > /dev/null
  let vin = 1e99
  meas tran vin find v(tia) at=$&tb > /dev/null
  let vhold = 1e99
  meas tran vhold find v(hold) at=$&tb > /dev/null
  let td = te + 10n
  let dv = 1e99
  meas tran dv find v(dec) at=$&td > /dev/null
  let din = (vin - vhold)*1000
  if tr > 1e98 | dv > 1e98
    echo "error: no decision at edge $&k"
    let failures = failures + 1
  else
    if abs(abs(din) - 1) > 0.2
      echo "error: input $&din mV at edge $&k, not 1 mV"
      let failures = failures + 1
    end
    if (din > 0 & dv < vh) | (din < 0 & dv > vh)
      echo "error: wrong decision at edge $&k"
      let failures = failures + 1
    end
    if tr > t_worst
      let t_worst = tr
    end
  end
  let k = k + 1
end
if failures = 0
  let t_resolve_ns = t_worst*1e9
  echo "t_resolve_ns = $&t_resolve_ns"
end

* offset from the first 1 to 0 change of dec on the ramp
let tflip = 1e99
meas tran tflip when v(dec)=$&vh fall=1 td=420n > /dev/null
if tflip < 1e98
  let kf = floor((tflip - t_first)/period)
  let te = t_first + period*kf - 0.2n
  let tp = te - period
  let h1 = 1e99
  let t1 = 1e99
  let h0 = 1e99
  let t0 = 1e99
  meas tran h1 find v(hold) at=$&te > /dev/null
  meas tran t1 find v(tia) at=$&te > /dev/null
  meas tran h0 find v(hold) at=$&tp > /dev/null
  meas tran t0 find v(tia) at=$&tp > /dev/null
  let offset_mv = 1000*((t0 - h0) + (t1 - h1))/2
  if h0 < 1e98 & h1 < 1e98 & abs(offset_mv) < 2.9
    echo "offset_mv = $&offset_mv"
  else
    echo "error: offset out of the ramp"
    let failures = failures + 1
  end
else
  echo "error: dec never changed on the ramp"
  let failures = failures + 1
end

* ------------------------------------------------------------------------------
* Kickback on a floating hold
* ------------------------------------------------------------------------------

* The preset switch joins hold to tia for eight cycles, then hold floats and
* the decisions go on.
alterparam rh = 1e12
alterparam pre_on = 1
reset
tran 0.1n 650n
let ta = t_first + period*10 - 0.5n
let tb = t_first + period*14 - 0.5n
let tc = t_first + period*13 + 15n
let ha = 1e99
let hb = 1e99
let hc = 1e99
let hmax = 1e99
let hmin = 1e99
meas tran ha find v(hold) at=$&ta > /dev/null
meas tran hb find v(hold) at=$&tb > /dev/null
meas tran hc find v(hold) at=$&tc > /dev/null
let tx = tb - period
meas tran hmax max v(hold) from=$&tx to=$&tb > /dev/null
meas tran hmin min v(hold) from=$&tx to=$&tb > /dev/null
if ha < 1e98 & hb < 1e98 & hmax < 1e98 & hmin < 1e98
  let kick_net_uv = 1e6*(hb - ha)/4
  let kick_uv = 1e6*max(abs(hmax - hb), abs(hmin - hb))
  echo "kick_uv = $&kick_uv"
  echo "kick_net_uv = $&kick_net_uv"
else
  echo "error: kickback not measured"
  let failures = failures + 1
end

* ------------------------------------------------------------------------------
* Tail at 0.9 V of input common mode
* ------------------------------------------------------------------------------

* tia is brought to 0.9 V through the photodiode current, with the slope of
* tia against that current taken from two operating points.
alterparam rh = 1k
alterparam pre_on = 0
alterparam ibg = 0
reset
op
let ta0 = v(tia)
alterparam ibg = 1u
reset
op
let slope = (v(tia) - ta0)/1u
let ineed = (0.9 - ta0)/slope
set ival = $&ineed
alterparam ibg = $ival
alterparam hbase = 0.9
reset
op
if abs(v(tia) - 0.9) < 5m
  let tail_vds_v = v(xcore.xamp.tail)
  let tail_vdsat_v = @m.xcore.xamp.xm3.msky130_fd_pr__nfet_01v8[vdsat]
  echo "tail_vds_v = $&tail_vds_v"
  echo "tail_vdsat_v = $&tail_vdsat_v"
else
  echo "error: tia not brought to 0.9 V"
  let failures = failures + 1
end

echo "preamp bench: $&failures failures"
.endc

.end
