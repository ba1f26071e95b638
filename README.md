# MUSCAT

MUSCAT is a 25 Mb/s data slicer for the optical downlink of a light-powered
transceiver, built from transistors on SKY130. During the unlit preamble a
bang-bang charge pump moves the slicer's threshold until its decisions
alternate, and a switched-capacitor step then lifts it by half the set swing.
The latch and preamplifier offsets and the background light therefore drop out
of the decision.

```
 PD ─┬─[ tia: nfet stage, Rf 25k, Ioff ]── tia ─┬─────[ preamp ]─[ StrongARM + SR ]── dec ─┬─► sequencer ─► DATA, READY
     │ 1 pF                                    │ preset     │ hold                         │      │ preset, coarse,
   bench                                       └────┐       │                              │      │ fine, step
 IREF ─[ stepgen: mirrors, half replica, vtrip ]── vstep, vtrip ─►[ cpump: sources, Ch, Cs ]◄┘◄─────┘
 EN ───[ bias: beta multiplier, start-up, bias_ok, supply_ok ]──► stage loads, preamp tail, sequencer reset
```

## 1. Results

The core (preamplifier, latch, charge pump, hold and step capacitors, preset
switch and dump follower) is drawn, and every row below simulates its C-only
extraction. The other blocks (tia, stepgen, bias, iobuf) are schematics with
junction areas and estimated wire loads, and the sequencer runs in d_cosim.
None of the figures comes from the model yet. The corners are tt (1.8 V,
27 C), ss_cold (ss, 1.62 V, -40 C, high resistance and capacitance) and
ff_hot (ff, 1.98 V, 85 C, low resistance and capacitance).

The rows of the specification and their figures are listed in the following
table. Each figure is the worst over the corners and backgrounds that its row
names, from the CI run of commit f15be70 by `bash .ci/run` in a fresh clone
(SIGNOFF PASS for `signoff/core.toml`, SIGNOFF OPEN for `signoff/muscat.toml`,
22.7 minutes on 8 cores).

| Row | Limit | Figure | Worst at | Source |
|---|---|---|---|---|
| threshold_error | within 12 mV | 2.17 mV | ss_cold, 1 uA | extracted core, schematic chain |
| threshold_error_mismatch | within 12 mV | 1.95 mV | tt, 1 uA, sample 6 of 10 | extracted core, schematic chain |
| ready_time | at most 2 us | 1.17 us | ss_cold, 1 uA | extracted core, schematic chain |
| hold_droop | within 3 mV over 10 us at 85 C | 0.010 mV | ff_hot at 85 C | extracted core, schematic chain |
| packet_typical | 127 of 127 bits | 127 | tt, 1 and 8 uA | extracted core, schematic chain |
| packet | 127 of 127 bits | 127 | every corner, 1 and 8 uA | extracted core, schematic chain |
| supply_current | at most 400 uA | 227 uA | tt, 8 uA, without the logic | extracted core, schematic chain |
| tia_phase_margin | at least 45 deg | 62.9 deg | tt, 1 uA, replica with the preset load | extracted core, schematic chain |
| bias_startup | at most 300 ns | 117 ns | ss_cold | schematic of bias (the core is in the bench) |
| offset_bypassed (stretch) | baseline, no limit | 4.29 mV sigma | tt, 10 samples | extracted core, schematic chain |
| core_threshold_error | within 12 mV | 0.87 mV | tt | extracted core alone (`signoff/core.toml`) |
| model_agreement | within 3 mV | not built | | model |
| sensitivity (stretch) | at most 1.5 uA | not built | | model |
| sequencer and flow rows | 0 failures, no negative slack | not built | | logic |

The drawn core passes Magic's and KLayout's DRC with no error and matches
its netlist in LVS (126 devices, 16 ports). core_threshold_error spans -0.13
to 0.87 mV over the three corners, with the step ratio at 0.488 (tt), 0.500
(ss_cold) and 0.486 (ff_hot). The offset with the loop bypassed was 3.19 mV
sigma on the schematic core; the extracted core has other device instances,
so the fixed seeds draw other samples.

The recorded sweeps give the following figures. `make ramps` and
`make blocks` ran on the schematic core before it was drawn, `make crossed`
on the extracted core (`results/`).

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| thr_err_mv after a 10 us supply ramp with EN high | 1.00 | 1.63 | 0.05 |
| thr_err_mv after a 100 us supply ramp with EN high | 0.07 | 1.12 | 0.05 |
| VDD where supply_ok rises, 100 us ramp (V) | 1.412 | 1.422 | 1.417 |
| preamplifier gain | 7.6 | 7.7 | 7.8 |
| preamplifier tail Vds at 0.9 V input (V) | 0.295 | 0.215 | 0.366 |
| fine pump step up / down (mV) | 0.51 / 0.50 | 0.39 / 0.39 | 0.62 / 0.59 |
| coarse pump step up / down (mV) | 2.97 / 3.02 | 2.27 / 2.37 | 3.63 / 3.56 |
| preset switch, highest resistance from 0.9 to 1.5 V (kOhm) | 5.7 | 11.0 | 5.4 |

The supply monitor was changed after `make ramps` ran: supply_ok now rises at
1.416, 1.440 and 1.432 V on the 10 us ramp of the startup bench at tt,
ss_cold and ff_hot (the CI run above), and the ramps have not been rerun.

`make crossed` ran startup, tia_loop, core_acquire and acquire at six
crossings of the specification's ranges, on the design of commit 47a11db
(before the chain decks moved to KLU and core_acquire's dec load from 5 to
8 fF). Every figure held its limit, as the following table shows. The
lowest tia_phase_margin over the crossings was 59.4 deg, at ss, 85 C, 1.62 V
and 12 uA.

| Crossing | threshold_error (mV) | ready_time (us) | core_threshold_error (mV) | supply_ok rises at (V) |
|---|---|---|---|---|
| ss, -40 C, 1.98 V | 1.65 | 1.167 | 0.35 | 1.445 |
| ff, 85 C, 1.62 V | 0.85 | 1.167 | -0.12 | 1.431 |
| ss, 85 C, 1.62 V | 1.79 | 1.207 | -0.19 | 1.486 |
| ff, -40 C, 1.62 V | 1.18 | 1.167 | 0.44 | 1.373 |
| ss, -40 C, 1.62 V, low res and cap | 1.54 | 1.167 | 0.38 | 1.561 |
| ff, 85 C, 1.98 V, high res and cap | 0.71 | 1.207 | 0.35 | 1.264 |

Rows that are not met or not built yet stand in `signoff/pending`, which CI
prints. The supply figure leaves out the logic: the sequencer runs in d_cosim,
which draws nothing from VDD, until it runs on the kit's standard-cell
transistors.

## 2. Getting started

With the tools of section 3 installed and `PDK_ROOT` pointing at the kit:

```
make          # netlists, sequencer, then the packet and acquire benches at tt
make test     # the checks that CI runs: pytest, then signoff run on signoff/*.toml
```

Both build the netlists, the sequencer and the core's layout
(`build/layout/core.gds`) first. `make` prints the decoded packet bits and
the threshold error at tt.
`make test` ends with the verdict of `signoff run` and the pending list.
`bash .ci/run` installs the Python packages into `build/venv` and runs
`make test` with a scratch HOME.

Longer sweeps are make targets whose results are kept in `results/`:

| Target | Content |
|---|---|
| `make ramps` | supply ramps of 10 and 100 us with EN high, through READY and the threshold error, at the three corners |
| `make blocks` | the preamplifier and charge-pump block benches at the three corners, on the schematic |
| `make crossed` | startup, tia_loop, core_acquire and acquire at the six crossed corners of `benches/crossed.toml` |

## 3. Tools

The project needs the following tools.

| Tool | Use |
|---|---|
| sky130A under `$PDK_ROOT` | device models and xschem symbols |
| xschem | netlists the cells from `xschem/*.sch` |
| ngspice 45 with XSPICE and the `ivlng` library | every bench; d_cosim runs the sequencer |
| Icarus Verilog | compiles `rtl/` for d_cosim |
| Magic 8.3 | draws the core from `layout/*.tcl`; `signoff` extracts it |
| netgen | LVS inside `signoff` |
| KLayout's Python module | `layout/picture.py`, the layout picture (not used by CI) |
| Python 3 with numpy and pytest | `muscat/`, the measurement package, and its tests |
| `signoff` | the project's sign-off |

`signoff run` ends with one verdict line. Only `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that every failing item stands in the pending list, which
CI accepts while the design is unfinished, and `SIGNOFF FAIL` or
`SIGNOFF ERROR` fails CI.

## 4. Pins

The pins and the drive that every bench gives them are listed below.

| Pin | Direction | Function | Bench drive or load |
|---|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V | ideal supply |
| PD | analog in | photodiode cathode; light draws current out of it | Ibg + Imod·bit, 1 ns edges, beside 1 pF |
| IREF | analog in | reference current, 1.0 uA into the pin | 1.0 uA with 100 MOhm and 2 pF |
| CLK | in | 25 MHz, 50 % duty | 0 to VDD, 1 ns edges, 100 Ohm, 0.5 pF |
| EN | in | high enables; low powers down and restarts acquisition | 1 ns edges, 1 kOhm |
| SWING[1:0] | in | 00, 01, 10, 11 for 1.5, 2, 3, 4 uA of modulation; changed only while EN is low | as EN |
| DATA | out | retimed decision, 1 when lit | 50 fF |
| READY | out | asserted once the threshold is frozen | 50 fF |

DATA carries the decision of a bit one clock period after the rising edge that
took it. The packet bench reads bit k two bit periods after the bit begins.

## 5. Design

The chain has five analog cells, each one xschem schematic in `xschem/`
with the reason for every size beside its device. The devices are nfet_01v8,
pfet_01v8, res_high_po and cap_mim_m3_1 only. The cells and their currents at
tt, from the supply bench and the block figures, are listed below.

| Cell | Content | Current at tt |
|---|---|---|
| tia | nfet common-source stage (W = 24 um, L = 0.25 um) with a cascode, a 14-unit pfet load from vbp, Rf = 25 kOhm of res_high_po, Cf = 146 fF, Ioff of 6 uA from IREF, power-down at the cascode gate | 75 uA |
| stepgen | IREF device with a follower on the mirror gates and 0.5 pF on the reference node, vrefp, code mirrors with a cascode, the half-size replica with two Rf units (output vstep), vtrip | 86 uA |
| core | preamplifier (nfet pair, 37 kOhm loads, 25 uA tail), StrongARM with SR latch and completion, charge pump with four steered sources from IREF, dump follower, bootstrapped preset switch, Ch and Cs of 4 x 0.5 pF each | 33 uA |
| bias | weak-inversion beta multiplier (K = 8, 15.7 kOhm), start-up kick, bias_ok timer, supply_ok detector with about 50 mV of hysteresis | 22 uA |
| iobuf | input buffers, the dec receiver, drivers for the sequencer's controls and for DATA and READY | 7 uA |

The transimpedance stage is an nfet common-source amplifier rather than a
self-biased CMOS inverter. At ss_cold Vthn + |Vthp| is close to the supply,
so an inverter sized for gm·Rf of 20 there would draw about 270 uA at tt. The
stage's load current comes from the constant-gm bias, whose gm follows the
same poly resistor as Rf, so gm·Rf holds at 22 to 30 over the corners. The
trip point is the nfet's gate voltage at its bias current, vtrip is a diode
copy of it, and the replica is the same stage at half width and half current
with two Rf units in series.

The bias nets and the reference lines that the cells share are listed below.

| Net | From | Unit device | Unit current |
|---|---|---|---|
| vbp | bias | pfet W = 2 um, L = 1 um | 5.0 uA at tt, 3.7 to 6.8 uA over the corners |
| vbn | bias | nfet W = 1 um, L = 1 um | as vbp |
| vrefn | stepgen | nfet W = 2 um, L = 4 um | IREF/8 = 125 nA |
| vrefp | stepgen | pfet W = 2 um, L = 4 um | 125 nA |

Ioff is 48 reference units, the replica's share 24, Icode/2 is 6, 8, 12 or 16
units for SWING 00 to 11, a fine pump step one unit and a coarse step six.
The pump runs from the latch's completion, delayed so the window is about
15.7 ns, to the falling edge of CLK, and steers up when dec is 1.

### Layout of the core

The core (preamplifier, latch, charge pump, hold and step capacitors, preset
switch and dump follower) is drawn in Magic by `layout/core.tcl`, which places
and wires three blocks, each drawn by its own script from the kit's device
generators. `make layout` builds it into `build/layout/`. The picture below is
made by `make doc/core_layout.png` from the built GDS.

![Layout of the core](doc/core_layout.png)

The blocks and their matching are listed in the following table.

| Block | Script | Size (um) | Matching |
|---|---|---|---|
| preamplifier and latch | `layout/core_amp.tcl` | 46.2 x 29.0 | pair as D A B B A D with dummies on VSS; loads as four series strips each, interleaved B A A B B A A B between two dummy strips; StrongARM mirror-symmetric about its centre line |
| pump sources, switches and logic | `layout/core_pump.tcl` | 57.5 x 21.75 | up and down sources each a row of D C C C F C C C D unit fingers, the fine finger at the centre; each switch pair beside its source |
| capacitor array, preset switch, follower | `layout/core_caps.tcl` | 114.3 x 50.0 | Ch and Cs as H S S H over S H H S, 0.5 pF units, with a ring of dummy MIM units on VSS; bottom plates on vtrip and vstep, hold on the top plates |

The array lies at the bottom with the preamplifier above its left end, so hold
rises straight from the metal3 strap over the array to the preamplifier input
and to the pump switches, and the clock runs on metal4 above the top row. The
core measures 11,570 um² (130 x 89 um, signoff's `core.area_um2`). The C-only
extraction of `signoff run signoff/core.toml` gives hold 38.9 fF of wiring
capacitance to nets other than the plates, 28.3 fF of it to VSS, and 93 fF
from each plate's own top metal to vtrip and to vstep, which adds equally to
Ch and Cs.

## 6. Acquisition sequence

The sequencer (`rtl/sequencer.sv`) runs on the falling edge of CLK, where it
samples dec, so its controls change while the latch precharges. EN low or
supply_ok low clears it at once.

| Phase | Cycles | Leaves on | What acts |
|---|---|---|---|
| OFF | | EN synchronised by two flops | bias and stages off, READY low |
| SETTLE | 8, and until bias_ok | count | preset joins hold to tia |
| COARSE | 8 at most | 2 reversals | coarse pump in the direction of dec |
| FINE | 12, once extended by 8 | count; STEP after 4 reversals, else the extension, else COARSE | fine pump |
| STEP | 4 | count | pumps off, Icode/2 into the replica input |
| READY | | EN low | READY high, DATA valid |

## 7. Benches

Each bench is a plain ngspice deck in `benches/`. The full chain is
`spice/muscat.sp`, which adds the sequencer in d_cosim to the analog chain of
`spice/muscat_analog.sp`.

| Bench | Content | Figures |
|---|---|---|
| acquire | EN, acquisition, a 0.5 mV a cycle ramp about the eye midpoint, the lit level | thr_err_mv, ready_us, preset_mv, step_left_mv, retries |
| packet | acquisition, then a 127-bit PRBS-7 packet at 4 uA | bits_ok |
| droop | acquisition, then 10 us frozen, hold read 250 clock periods apart just before rising edges | droop_mv |
| supply | acquisition, then 25 clock periods of PRBS data on 8 uA of background | idd_ua |
| tia_loop | loop gain by double injection of the TIA, the replica, the dump follower and the IREF follower loop (2 pF and 0.3 pF pin), with hold at its frozen level; the preset cases by small steps on the real switch during SETTLE | pm_deg and each case's margin, hold_data_v, hold_preset_v, gmrf, t0_db, zt_tia_1u_kohm, zt_tia_8u_kohm, zt_replica_kohm, zout_tia_ohm, zout_vstep_ohm, zout_vtrip_ohm, tia_min_v, tia_max_v, trip_v, bw_mhz |
| startup | bias from an EN edge and from a 10 us supply ramp with EN high | t_start_ns, supply_ok_rise_v, supply_ok_fall_v, bias_ok_ns |
| offset | analog chain with hold preset and frozen, threshold ramp | offset_mv |
| core_acquire | the core alone (`signoff/core.toml`): tia, vtrip and vstep from bench sources through the stages' output impedances, bias lines from bench currents through diodes, controls at the sequencer's timings, a vstep step equal to the tia step, a 0.5 mV a cycle ramp of 30 mV either side of the midpoint | thr_err_mv, preset_mv, step_ratio |
| preamp, cpump | block benches of the core (`make blocks`) | gain, bandwidth, tail_vds_v, t_resolve_ns, the four pump steps, r_preset_max_kohm, settle_err_mv, leak_na |
| ramp | supply ramp with EN high, then the acquire sequence (`make ramps`) | as acquire, supply_ok_rise_v |

The measurement code for the acquire, core_acquire, packet and offset
benches, the preset margins of tia_loop and the worst case of tia_loop and
startup is the `muscat` package, run after each simulation. Its tests in `tests/` use signals with known answers.

## 8. Repository

| Path | Content |
|---|---|
| `xschem/` | one schematic for each cell |
| `spice/` | the chain in hand-written SPICE |
| `rtl/` | the sequencer and its d_cosim wrapper |
| `layout/` | Magic scripts of the core and its three blocks, and the picture script |
| `benches/` | ngspice decks, the packet stimulus and the crossed corners |
| `muscat/` | measurement and stimulus code |
| `tests/` | tests of the measurement code; `tests/cases/faults/` holds the planted faults |
| `signoff/` | sign-off configurations, locked limits, pending list |
| `doc/` | design review, design failures and the layout picture |
| `results/` | recorded results of the long make targets |
