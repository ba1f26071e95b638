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

The datasheet, [doc/datasheet.rst](doc/datasheet.rst), gives every row of the
specification with its limit, figure, corner, source and the run that made it,
with the design, the layout, the SWING codes, noise and sensitivity, the
power-down and the recorded sweeps. The core (preamplifier, latch, charge pump,
hold and step capacitors, preset switch and dump follower) is drawn, and every
row of the chain simulates its C-only extraction. The transimpedance stage,
the step generator, the bias block and the interface buffers are drawn too,
tia, stepgen and bias are each signed off alone on their extractions
(`signoff/tia.toml`, `stepgen.toml`, `bias.toml`), and the five blocks are
placed and wired into one macro with its pins and LEF
(`layout/muscat_analog.tcl`), whose configuration `benches/macro.toml`
passes DRC, LVS and the LEF check and decodes the packet on the extraction
of the whole macro in `make drawn`. It stands outside `signoff/`, so CI
does not run it yet, because with it CI took 34.0 minutes (pending row
macro-ci). The chain's rows
still run tia, stepgen, bias and iobuf from their schematics with junction
areas and estimated wire loads. The sequencer runs in d_cosim, except in the
supply testbench, where its routed netlist runs on the kit's standard cells.

![Layout of the macro](doc/macro_layout.png)

The rows and their worst figures over the corners, backgrounds and mismatch
samples are listed below, from one `bash .ci/run` in a fresh clone of commit
2577232, whose specification runs passed on every configuration in
`signoff/`. Section 4 of the datasheet gives where each was worst.

| Row | Limit | Figure | Source |
|---|---|---|---|
| threshold_error | within 12 mV | 2.16 mV | extracted core, schematic chain |
| threshold_error_mismatch | within 12 mV | 2.08 mV (tt, 20 samples) | extracted core, schematic chain |
| ready_time | at most 2 us | 1.247 us | extracted core, schematic chain |
| ready_time_cold_start (project) | at most 2 us | 1.527 us (EN 0.5 us after a 0.2 us ramp from 0 V) | extracted core, schematic chain |
| hold_droop | within 3 mV over 10 us | -0.017 mV | extracted core, schematic chain |
| packet, packet_typical | 127 of 127 bits | 127 | extracted core, schematic chain |
| supply_current | at most 400 uA | 248.6 uA | extracted core, schematic chain, sequencer on standard cells |
| tia_phase_margin | at least 45 deg | 65.56 deg | extracted core, schematic chain |
| bias_startup | at most 300 ns | 126.2 ns | schematic |
| model_agreement | within 3 mV | 0.53 mV | model against the chain |
| sensitivity (stretch) | at most 1.5 uA | 0.98 uA | model |
| offset_bypassed (stretch) | baseline | 3.75 mV sigma | extracted core, schematic chain |
| sequencer_icarus, sequencer_verilator, sequencer_reset | 0 | 0 | logic |
| flow_route, flow setup and hold slack | 0 violations, slack at least 0 | 0; 0.137 ns least | stock flow |
| core_threshold_error | within 12 mV | 0.78 mV | extracted core alone |
| replica_match (project) | 0.97 to 1.03 | 0.997 | extracted core, schematic chain |
| model_threshold_error (project) | within 12 mV | 1.20 mV | model |
| pump fine steps (project, corners and mismatch) | 0.4 to 0.6 mV | 0.449 to 0.589 mV | extracted core, schematic chain |
| pump coarse steps (project, corners and mismatch) | 2.25 to 3.75 mV | 2.516 to 3.527 mV | extracted core, schematic chain |
| preset_resistance (project, corners and mismatch) | at most 10 kOhm | 6.29 kOhm | extracted core, schematic chain |
| powerdown_current (project) | at most 1 uA | 0.563 uA (ff_hot) | extracted core, schematic chain |

The drawn blocks' own rows, from `make drawn` (`results/drawn.txt`, each
configuration SIGNOFF PASS), are listed below.

| Block | Row | Limit | Figure | Area |
|---|---|---|---|---|
| tia | tia_block_phase_margin | at least 45 deg | 83.33 deg | 2,380 um² |
| stepgen | stepgen_block_phase_margin | at least 45 deg | 63.92 deg | 9,746.9 um² |
| bias | bias_block_startup | at most 300 ns | 168.6 ns | 6,121 um² |
| macro (all five blocks) | macro_packet_typical | 127 of 127 bits | 127 on both backgrounds | 72,079 um² |

The core measures 12,707 um² and iobuf 1,056 um². Items that are not built
yet stand in `signoff/pending`, which CI prints: the chain's rows on the
drawn blocks' extractions, the macro's configuration in CI, one crossed
corner that only `make crossed` can hold, and one of 20 mismatch samples of
the cold start (ff_hot) that raised READY 2.167 us after EN.

## 2. Getting started

With the tools of section 3 installed, `PDK_ROOT` pointing at the kit and
`FLOW_HOME` at the OpenROAD flow scripts:

```
make          # build, then the packet and acquire testbenches at tt
make test     # the checks that CI runs: pytest, then signoff run on signoff/*.toml
```

`make` builds the netlists, the sequencer for d_cosim and the layouts of the
drawn blocks (`build/layout/`), then prints the decoded packet bits and the
threshold error at tt. `make test` also runs the sequencer through the stock
flow (`build/flow/sequencer.spice`), which the supply testbench and the flow
bench need, and ends with the verdict of `signoff run` for each
configuration, the simulation time of each bench and the pending list.
`make test` first installs the Python packages into `build/venv`
(`make venv`), and `bash .ci/run` runs it with a scratch HOME and
`build/venv/bin` first on PATH.

CI ran `bash .ci/run` in a fresh clone of 88fddf2, with the chain's and the
core's configurations, on 8 cores in 27.6 minutes. The simulations took
165 CPU minutes, listed by bench below as `make test` prints them. Each
figure is the sum of the runs' wall times, and each run is one
single-threaded process, so the sum stands for its CPU time. The CI of
c20f3a3 ran six configurations side by side and took 34.0 minutes. The CI
of 2577232, with the cold start, ran five configurations and passed, but
took 67.8 minutes, on a machine that ran each simulation 2 to 4 times
slower than in those CIs, and for its last 27 minutes beside a second CI:
acquire at tt, 1 uA, took 263 s on the circuit of 5e4e4dd and 277 s on the
present one, run side by side there, against about 100 s a run in the CI
of 88fddf2. Its column is therefore no measure of the 30-minute budget.

| Bench | Runs | CPU minutes, 88fddf2 | c20f3a3 | 2577232 |
|---|---|---|---|---|
| acquire | 26 | 43.2 | 58.7 | 105.0 |
| model | 9 | 33.3 | 39.8 | 51.6 |
| droop | 3 | 19.7 | 23.6 | 27.4 |
| packet | 6 | 19.1 | 27.3 | 47.4 |
| supply | 1 | 14.2 | 17.5 | 18.9 |
| cpump | 23 | 8.9 | 12.9 | 35.3 |
| tia_loop | 6 | 8.4 | 8.6 | 17.0 |
| offset | 10 | 6.9 | 8.0 | 15.4 |
| startup | 3 | 4.5 | 6.0 | 8.1 |
| core_acquire | 3 | 3.6 | 6.1 | 4.0 |
| flow | 1 | 2.3 | 2.9 | 6.4 |
| logic | 1 | 0.4 | 0.4 | 0.7 |
| powerdown | 3 | 0.4 | 0.5 | 1.8 |
| coldstart | 6 | | | 49.4 |
| macro_packet | 2 | | 35.1 | |
| bias_block | 3 | | 4.9 | 3.7 |
| tia_block | 6 | | 1.1 | 0.7 |
| stepgen_block | 3 | | 1.0 | 0.6 |

The flow's figure is the wall time of its command, whose OpenROAD steps
may use more than one thread. The planted faults (4.1 and 3.0 minutes of
wall time for the two configurations of 88fddf2) and the sequencer's flow
in the build come on top. The macro's configuration now stands outside
`signoff/` and runs in `make drawn`, so CI runs the other five.

The worst threshold error and time to ready away from tt come from
`make mismatch_corners`: 10 fixed-seed samples at ss_cold and at ff_hot on
both backgrounds, 40 in all, all raised READY, the latest at 1.527 us, and
the worst threshold error was 3.04 mV (ss_cold, 1 uA, sample 3). `make
coldstart_mismatch` ran the cold start with 10 samples at ss_cold and at
ff_hot on 1 uA: 19 raised READY 1.33 to 1.69 us after EN, and ff_hot
sample 10 at 2.167 us (pending).

Longer sweeps are make targets whose results are kept in `results/`, failures
included. `JOBS=N` limits the runs at a time.

| Target | Content |
|---|---|
| `make mismatch_corners` | acquire with 10 fixed-seed mismatch samples at ss_cold and ff_hot on both backgrounds, beside the nominal runs |
| `make ramps` | supply ramps of 0.2 and 10 us from 0 V with EN high, through READY and the threshold error, at the three corners |
| `make ramps_100u` | the same with a 100 us ramp, ten times as long a run as the 10 us ramp |
| `make coldstart_mismatch` | the cold start (EN 0.5 us after a 0.2 us ramp from 0 V) with 10 fixed-seed mismatch samples at ss_cold and ff_hot on 1 uA, beside the nominal runs |
| `make pulses` | 30 ns EN pulses in COARSE and in READY, each through to READY again, at the three corners |
| `make supply_step` | a 50 mV supply step either way after READY, against none, at the three corners |
| `make swing` | the four SWING codes on the chain at tt (`swing_chain`) and on the model at the three corners (`swing_model`) |
| `make blocks` | the preamplifier's block testbench at the three corners, on the schematic |
| `make drawn` | `signoff run` of the configurations of tia, stepgen, bias and the macro, with their row tables |
| `make crossed` | startup, tia_loop, core_acquire and acquire at the six crossed corners of `benches/crossed.toml` |
| `make plots` | the datasheet's plots from the last `signoff run` and `make swing_model` |
| `make doc/core_layout.png`, `make doc/macro_layout.png` | the layout pictures from the built GDS |

## 3. Tools

The project needs the following tools.

| Tool | Use |
|---|---|
| sky130A under `$PDK_ROOT` | device models, xschem symbols, Magic's device generators, sky130_fd_sc_hd |
| xschem | netlists the cells from `xschem/*.sch` |
| ngspice 45 with XSPICE and the `ivlng` library | every testbench; d_cosim runs the sequencer |
| Icarus Verilog 13 | compiles `rtl/` for d_cosim; the cocotb testbench and the reset test |
| Verilator 5.046 (5.036 or later) | the cocotb testbench, with g++ and make |
| OpenROAD flow scripts under `$FLOW_HOME`, with OpenROAD and Yosys | `flow/run.sh`, the stock flow of the sequencer on sky130hd |
| Magic 8.3 | draws the blocks from `layout/*.tcl`; `signoff` extracts them |
| netgen | LVS inside `signoff` |
| KLayout's Python module | `layout/picture.py`, the layout picture (not used by CI) |
| Python 3.11 with numpy, scipy, cocotb 2.1, pytest and matplotlib | `muscat/`, the measurement code and the model; `logic/`, the cocotb testbench; the plots (matplotlib, not used by CI) |
| `signoff` | the project's sign-off |

`signoff run` ends with one verdict line. Only `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that every failing item stands in the pending list, which
CI accepts while the design is unfinished, and `SIGNOFF FAIL` or
`SIGNOFF ERROR` fails CI.

## 4. Repository

| Path | Content |
|---|---|
| `xschem/` | one schematic for each cell |
| `spice/` | the chain in hand-written SPICE, with the sequencer in d_cosim (`muscat_sequencer.sp`) or on standard cells |
| `rtl/` | the sequencer and its d_cosim wrapper |
| `logic/` | the cocotb testbench of the sequencer and its reset test |
| `flow/` | the stock OpenROAD flow of the sequencer: settings, constraints and `run.sh` |
| `layout/` | Magic scripts of the core and its three blocks, of tia, stepgen, bias and iobuf, of the macro, and the picture script |
| `benches/` | ngspice decks, the model's block decks, the packet stimulus and the crossed corners |
| `muscat/` | measurement code, the loop model and the command testbenches |
| `tests/` | tests of `muscat/`; `tests/cases/faults/` holds the planted faults |
| `signoff/` | sign-off configurations, locked limits, pending list |
| `doc/` | datasheet, design review, design failures and the plots |
| `results/` | recorded results of the long make targets |
