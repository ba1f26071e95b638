* ==============================================================================
* search.inc     Chain, photocurrent and threshold search after READY
* ==============================================================================

* The including deck drives VDD and the pins, and sets the search window:
* READY is polled once a period from tfirst, and a READY still low at tlast
* fails the run.

.include spice/muscat.sp

xchip vdd 0 pd iref clk_pin en_pin swing1_pin swing0_pin data ready muscat

* ------------------------------------------------------------------------------
* Photocurrent
* ------------------------------------------------------------------------------

* The search alters the DC value, so the source is plain DC at the background.
cpd   pd 0 1p
ipd   pd 0 dc {ibg}

* Successive approximation about the expected midpoint over 0.6 of the
* modulation either way, in 12 decisions. At 4 uA that is -/+2.4 uA, at least
* 50 mV either way on 21 kOhm, and 0.03 mV a code. The search never leaves
* the photocurrent range of the model's levels sweep (0 to 12.5 uA) at 1 and
* 8 uA of background. The measurement code holds the same rule and checks
* every code against it.
.param search_span=0.6 search_steps=12
.csparam search_centre={ibg + imod / 2}
.csparam search_lit={ibg + imod}
.csparam search_modulation={imod}
.csparam search_half={search_span * imod}
.csparam search_steps={search_steps}
.csparam search_first={tfirst}
.csparam search_last={tlast}
.csparam search_vdd={vdd}

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------

.save v(xchip.xanalog.tia) v(xchip.xanalog.hold) v(xchip.clk_core) v(xchip.xanalog.dec)
+     v(en_pin) v(ready) v(xchip.xanalog.preset) v(xchip.xanalog.coarse)
+     v(xchip.xanalog.fine)
* The default reltol of 1e-3 leaves the latch deciding wrongly on inputs of a
* few millivolts, so the tolerance is tightened for every run of the chain.
* KLU ran the acquire deck at tt about a sixth faster than the default
* sparse solver, with the same figures to five digits. A 2 ns maximum step
* saved a tenth of the time with the same threshold.
.option reltol=1e-4 klu
.tran 0.5n {tlast + 1u} 0 2n

.control
set wr_singlescale
set wr_vecnames

* Search timing
* Every stop falls 10.5 ns after a rising edge of the bench clock, where the
* latch has decided and the sequencer has not yet sampled dec. A new
* photocurrent set there has 30 ns to settle before the next decision. The
* lit level is read three periods after the last decision. The stops fall on
* whole nanoseconds because a stop time is passed as text of six digits.
let period = 40n
let phase = 16n
let level = search_vdd / 2
let stop_at = ceil((search_first - phase) / period) * period + phase
let polls = floor((search_last - stop_at) / period) + 1
let poll = 1
let code = 0
let step = 2^(search_steps - 2)
let decision = 1
let current = search_centre
let ready_now = -1
let dec_now = -1
let reached = 0
echo "search $&search_half $&search_modulation $&search_steps" > search.dat

* A failed analysis or a failed let leaves the old values in place, so each
* stop is checked to have been reached and each reading to have been taken.

* Wait for READY
stop when time = $&stop_at
run
let reached = abs(time[length(time) - 1] - stop_at) lt 1p
let ready_now = v(ready)[length(v(ready)) - 1]
while reached and (poll lt polls)
  if ready_now gt level
    break
  end
  let poll = poll + 1
  let stop_at = stop_at + period
  let reached = 0
  delete all
  stop when time = $&stop_at
  resume
  let reached = abs(time[length(time) - 1] - stop_at) lt 1p
  let ready_now = v(ready)[length(v(ready)) - 1]
end

if reached and (ready_now gt level)

* Background, one period on, then the search
  let stop_at = stop_at + period
  let reached = 0
  delete all
  stop when time = $&stop_at
  resume
  let reached = abs(time[length(time) - 1] - stop_at) lt 1p
  echo "background $&stop_at" >> search.dat
  while reached and (decision le search_steps)
    let current = search_centre + search_half * code / 2^(search_steps - 1)
    alter ipd dc = current
    let stop_at = stop_at + period
    let reached = 0
    let dec_now = -1
    delete all
    stop when time = $&stop_at
    resume
    let reached = abs(time[length(time) - 1] - stop_at) lt 1p
    let dec_now = v(xchip.xanalog.dec)[length(v(xchip.xanalog.dec)) - 1] gt level
    let reached = reached and (dec_now ge 0)
    echo "decision $&decision $&stop_at $&code $&dec_now" >> search.dat
    if dec_now
      let code = code - step
    else
      let code = code + step
    end
    let step = step / 2
    let decision = decision + 1
  end

* Lit level
  if reached
    alter ipd dc = search_lit
    let stop_at = stop_at + 3 * period
    let reached = 0
    delete all
    stop when time = $&stop_at
    resume
    let reached = abs(time[length(time) - 1] - stop_at) lt 1p
    echo "lit $&stop_at" >> search.dat
  end
end

* Record
let tia = v(xchip.xanalog.tia)
let hold = v(xchip.xanalog.hold)
let clk = v(xchip.clk_core)
let dec = v(xchip.xanalog.dec)
let en = v(en_pin)
let preset = v(xchip.xanalog.preset)
let coarse = v(xchip.xanalog.coarse)
let fine = v(xchip.xanalog.fine)
wrdata acquire.dat tia hold clk dec en ready preset coarse fine
if not reached
  echo "error: the analysis stopped short of $&stop_at s"
  quit 1
end
if ready_now lt level
  echo "error: READY is still low at $&stop_at s"
  quit 1
end
echo "search: done"
.endc
