MUSCAT cpump: pump steps and preset resistance on the chain
* ==============================================================================
* cpump.sp     Pump steps and preset switch resistance
* ==============================================================================

* Hold leakage and the settling of hold, vtrip and vstep after a step are left
* out to keep the run near 1 us; the droop bench reads the leakage.

.param ibg=1u
.include spice/muscat_analog.sp

xanalog vdd 0 pd iref clk_pin en_pin swing1_pin swing0_pin data ready
+       clk_core en_core dec_d bias_ok supply_ok preset_d coarse_d fine_d step_d ready_d
+       data_d muscat_analog
vdd vdd 0 {vdd}

* ------------------------------------------------------------------------------
* Pins
* ------------------------------------------------------------------------------

iiref  0 iref 1u
riref  iref 0 100meg
ciref  iref 0 2p

* Rising clock edges at 10.5 + 40k ns. The clock stops low after the last
* pump cycle, because its ripple on vtrip and vstep would flow through the
* forced hold of the preset case.
vclkp  clk_raw 0 pulse(0 {vdd} 10n 1n 1n 19n 40n)
bclk   clk_src 0 v = time < 680n ? v(clk_raw) : 0
rclk   clk_src clk_pin 100
cclk   clk_pin 0 0.5p

ven    en_src 0 {vdd}
ren    en_src en_pin 1k
vsw1   swing1_src 0 {vdd}
rsw1   swing1_src swing1_pin 1k
vsw0   swing0_src 0 {vdd}
rsw0   swing0_src swing0_pin 1k
cdata  data 0 50f
cready ready 0 50f

* ------------------------------------------------------------------------------
* Sequence
* ------------------------------------------------------------------------------

* Controls change 0.5 ns after falling edges, as from the sequencer: preset
* for five cycles, three fine and two coarse cycles up (edges 6 to 10), the
* same down (edges 11 to 15), then preset again for the resistance.
vpre   preset_d 0 pwl(0 0 31n 0 31.2n {vdd} 231n {vdd} 231.2n 0 691n 0 691.2n {vdd})
vfin   fine_d   0 pwl(0 0 231n 0 231.2n {vdd} 351n {vdd} 351.2n 0
+                     431n 0 431.2n {vdd} 551n {vdd} 551.2n 0)
vcoa   coarse_d 0 pwl(0 0 351n 0 351.2n {vdd} 431n {vdd} 431.2n 0
+                     551n 0 551.2n {vdd} 631n {vdd} 631.2n 0)
vstp   step_d   0 0
vrdy   ready_d  0 0
vdat   data_d   0 0

* tia 30 mV above hold for the up cycles and 30 mV below it for the down
* cycles, then the backgrounds of the preset case, 40 ns each from 700 ns:
* 0 to 10 uA, 1 uA below and 2 uA above the background range
cpd    pd 0 1p
ipd    pd 0 pwl(0 {ibg} 232n {ibg} 233n {ibg+1.2u} 432n {ibg+1.2u} 433n {ibg-1.2u}
+               691n {ibg-1.2u} 692n 0 740n 0 741n 1u 780n 1u 781n 2u 820n 2u 821n 4u
+               860n 4u 861n 6u 900n 6u 901n 8u 940n 8u 941n 10u)

* Hold is forced 20 mV above tia while the preset switch is closed, and the
* current through the switch is read in vmeas.
eforce hforce 0 xanalog.tia 0 1
vofs   hofs hforce 20m
vmeas  hofs hsw 0
sforce hsw xanalog.hold force_ctl 0 force_switch
vforce force_ctl 0 pwl(0 0 692n 0 693n 1)
.model force_switch sw(vt=0.5 vh=0.1 ron=1 roff=1e12)

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------

.save v(vdd) v(xanalog.hold) v(xanalog.tia) v(xanalog.dec) i(vmeas)
* The latch decides on a few millivolts near balance, so the tolerance is
* tightened as in the chain decks.
.option reltol=1e-4 klu
.tran 0.5n 980n

.control
run
let failures = 0
let half = v(vdd)[0]/2

* ------------------------------------------------------------------------------
* Pump steps
* ------------------------------------------------------------------------------

* hold and tia 0.5 ns before each rising edge, dec 10 ns after it
let nedge = 17
let hk = vector(nedge)
let tk = vector(nedge)
let dk = vector(nedge)
let k = 5
while k < nedge
  let te = 10.5n + 40n*k - 0.5n
  let td = te + 10.5n
  let m1 = 1e99
  let m2 = 1e99
  let m3 = 1e99
  meas tran m1 find v(xanalog.hold) at=$&te > /dev/null
  meas tran m2 find v(xanalog.tia) at=$&te > /dev/null
  meas tran m3 find v(xanalog.dec) at=$&td > /dev/null
  if m1 > 1e98 | m2 > 1e98 | m3 > 1e98
    echo "error: no samples at edge $&k"
    let failures = failures + 1
  end
  let hk[k] = m1
  let tk[k] = m2
  let dk[k] = m3
  let k = k + 1
end

* every pumping cycle must go the intended way
let k = 6
while k <= 15
  if k <= 10 & (dk[k] < half | tk[k] < hk[k])
    echo "error: no up decision at edge $&k"
    let failures = failures + 1
  end
  if k >= 11 & (dk[k] > half | tk[k] > hk[k])
    echo "error: no down decision at edge $&k"
    let failures = failures + 1
  end
  let k = k + 1
end

* down steps as magnitudes
let fine_up = 1000*(hk[9] - hk[6])/3
let coarse_up = 1000*(hk[11] - hk[9])/2
let fine_down = 1000*(hk[11] - hk[14])/3
let coarse_down = 1000*(hk[14] - hk[16])/2
if failures = 0 & fine_up > 0 & coarse_up > 0 & fine_down > 0 & coarse_down > 0
  echo "step_fine_up_mv = $&fine_up"
  echo "step_fine_down_mv = $&fine_down"
  echo "step_coarse_up_mv = $&coarse_up"
  echo "step_coarse_down_mv = $&coarse_down"
else
  echo "error: pump steps not measured"
  let failures = failures + 1
end

* ------------------------------------------------------------------------------
* Preset resistance
* ------------------------------------------------------------------------------

* Backgrounds of 0 to 10 uA put tia 25 mV below its level at 1 uA and 50 mV
* above its level at 8 uA, and hold sits 20 mV above tia. Each level is read
* over the last 5 ns of its 40 ns.
set kohm = u_kohm
set volt = u_v
let r_max = 0
let j = 0
foreach level 0 1 2 4 6 8 10
  let tb = 735n + 40n*j
  let ta = tb - 5n
  let m1 = 1e99
  let m2 = 1e99
  let m3 = 1e99
  meas tran m1 avg v(xanalog.hold) from=$&ta to=$&tb > /dev/null
  meas tran m2 avg v(xanalog.tia) from=$&ta to=$&tb > /dev/null
  meas tran m3 avg i(vmeas) from=$&ta to=$&tb > /dev/null
  if m1 > 1e98 | m2 > 1e98 | m3 > 1e98 | abs(m1 - m2 - 20m) > 1m | m3 < 0.1u
    echo "error: preset level $level uA not measured (hold $&m1 V, tia $&m2 V, $&m3 A)"
    let failures = failures + 1
  else
    let r_kohm = (m1 - m2)/m3/1000
    echo "tia_preset_$level$volt = $&m2"
    echo "r_preset_$level$kohm = $&r_kohm"
    if r_kohm > r_max
      let r_max = r_kohm
    end
  end
  let j = j + 1
end
if failures = 0
  echo "r_preset_max_kohm = $&r_max"
end

echo "cpump bench: $&failures failures"
.endc
.end
