* MUSCAT supply current with EN held low
* ==============================================================================
* powerdown.sp     Mean supply current in power-down
* ==============================================================================

.param ibg=1u
.include spice/muscat.sp

xchip vdd 0 pd iref clk_pin en_pin swing1_pin swing0_pin data ready muscat
vdd vdd 0 {vdd}

* ------------------------------------------------------------------------------
* Pins
* ------------------------------------------------------------------------------

* EN stays low for the whole run while CLK, IREF and the background run.
cpd   pd 0 1p
ipd   pd 0 {ibg}

.include benches/drive.inc

ven   en_src 0 0
ren   en_src en_pin 1k

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------

.save i(vdd) v(iref) v(xchip.clk_core)
.option reltol=1e-4 klu
.tran 0.5n 400n

.control
run
let idd = -1e6 * i(vdd)

* The operating point leaves the core's SR latch at mid-rail, where it draws
* tens of uA until the run resolves it, so the window starts at the rising
* edge at 205 ns and holds four whole clock periods. Its halves must agree,
* so a start-up still dying away is caught rather than averaged in.
let idd_window = -1e9
let idd_early = -1e9
let idd_late = -1e9
let clk_max = -1
meas tran idd_window avg idd from=205n to=365n
meas tran idd_early avg idd from=205n to=285n
meas tran idd_late avg idd from=285n to=365n
meas tran clk_max max v(xchip.clk_core) from=5n to=400n
let iref_v = -1
meas tran iref_v find v(iref) at=365n

let failed = 0
if idd_window < -1e8 | idd_early < -1e8 | idd_late < -1e8 | clk_max < 0 | iref_v < 0
  echo "error: a power-down measurement failed"
  let failed = 1
end
if failed = 0
  let drift = abs(idd_late - idd_early)
  if drift > 0.02 + 0.1 * abs(idd_late)
    echo "error: the supply current is still settling ($&idd_early uA, then $&idd_late uA)"
    let failed = 1
  end
end
if failed = 1
  quit 1
end

echo "idd_off_ua = $&idd_window"
echo "clk_core_max_v = $&clk_max"
echo "iref_off_v = $&iref_v"
.endc
.end
