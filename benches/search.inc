* ==============================================================================
* search.inc     Threshold search after READY, one decision a period
* ==============================================================================

* The including deck sets the .param values search_centre, search_lit,
* search_modulation, search_first and search_last, and search_source (the DC
* source that the search alters), search_dec and search_ready (the nodes read
* at each stop) in a control block before this one. READY is polled once a
* period from search_first, and a READY still low at search_last fails the
* run. The search table goes to search.dat, and the deck writes its own
* record after this block.

* Successive approximation about the expected midpoint over 0.6 of the
* modulation either way, in 12 decisions. The measurement code holds the
* same rule and checks every code against it.
.param search_span=0.6 search_steps=12
.csparam search_centre={search_centre}
.csparam search_lit={search_lit}
.csparam search_modulation={search_modulation}
.csparam search_half={search_span * search_modulation}
.csparam search_steps={search_steps}
.csparam search_first={search_first}
.csparam search_last={search_last}
.csparam search_vdd={vdd}

.control
set wr_singlescale
set wr_vecnames

* Search timing
* Every stop falls 11 ns after a rising edge of the bench clock (rising at
* 5 ns + 40k ns), where the latch has decided and the sequencer has not yet
* sampled dec. A new level set there has 30 ns to settle before the next
* decision. The lit level is read three periods after the last decision.
* The stops fall on whole nanoseconds because a stop time is passed as text
* of six digits.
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

* With KLU, ngspice reports the first stop of a run as a failed iteration and
* lowers trtol of the XSPICE devices. A resume from that state during the
* acquisition stalled in one mismatch sample at tt, so the first stop is
* taken at 2 ns, before anything switches.
stop when time = 2n
run
let reached = abs(time[length(time) - 1] - 2n) lt 1p
if reached
  delete all
  stop when time = $&stop_at
  resume
end

* Wait for READY
let reached = reached and (abs(time[length(time) - 1] - stop_at) lt 1p)
let ready_now = v($search_ready)[length(v($search_ready)) - 1]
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
  let ready_now = v($search_ready)[length(v($search_ready)) - 1]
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
    alter $search_source dc = current
    let stop_at = stop_at + period
    let reached = 0
    let dec_now = -1
    delete all
    stop when time = $&stop_at
    resume
    let reached = abs(time[length(time) - 1] - stop_at) lt 1p
    let dec_now = v($search_dec)[length(v($search_dec)) - 1] gt level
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
    alter $search_source dc = search_lit
    let stop_at = stop_at + 3 * period
    let reached = 0
    delete all
    stop when time = $&stop_at
    resume
    let reached = abs(time[length(time) - 1] - stop_at) lt 1p
    echo "lit $&stop_at" >> search.dat
  end
end

* A failed search leaves the saved vectors in failed.raw for inspection. A
* condition on a vector that a failed let never made is false, so only a
* search that reached its last stop with READY high is done.
if reached
  if ready_now gt level
    echo "search: done"
  else
    write failed.raw
    echo "error: READY is not high at $&stop_at s"
    quit 1
  end
else
  write failed.raw
  echo "error: the analysis stopped short of $&stop_at s"
  quit 1
end
.endc
