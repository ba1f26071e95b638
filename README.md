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
with the design, the layout, the SWING codes, noise and sensitivity, and the
recorded sweeps. The core (preamplifier, latch, charge pump, hold and step
capacitors, preset switch and dump follower) is drawn, and every row simulates
its C-only extraction. The other blocks are schematics with junction areas and
estimated wire loads. The sequencer runs in d_cosim, except in the supply
testbench, where its routed netlist runs on the kit's standard cells.

The rows of the specification and their worst figures over the corners and
backgrounds are listed below, from the CI run of commit 67f4394
(`bash .ci/run` in a fresh clone) unless marked. Section 4 of the datasheet
gives where each was worst and its source.

| Row | Limit | Figure | Source |
|---|---|---|---|
| threshold_error | within 12 mV | 2.17 mV | extracted core, schematic chain |
| threshold_error_mismatch | within 12 mV | 2.41 mV | extracted core, schematic chain |
| ready_time | at most 2 us | 1.167 us | extracted core, schematic chain |
| hold_droop | within 3 mV over 10 us at 85 C | 0.010 mV | extracted core, schematic chain |
| packet_typical, packet | 127 of 127 bits | 127 at every corner | extracted core, schematic chain |
| supply_current | at most 400 uA | 242.9 uA | extracted core, schematic chain, sequencer on standard cells |
| tia_phase_margin | at least 45 deg | 66.88 deg (`signoff sim` at each corner, after failure note 7.5) | extracted core, schematic chain |
| bias_startup | at most 300 ns | 116.7 ns | schematic |
| model_agreement | within 3 mV | -1.12 mV | model against the chain |
| sensitivity (stretch) | at most 1.5 uA | 1.00 uA | model, noise estimated from .noise |
| offset_bypassed (stretch) | baseline | 4.42 mV sigma | extracted core, schematic chain |
| sequencer_icarus, sequencer_verilator, sequencer_reset | 0 | 0, 0, 0 | cocotb testbench, reset test |
| flow_route | 0 violations | 0 | stock OpenROAD flow, sky130hd |
| flow setup and hold slack, slow and fast | at least 0 ns | 6.243, 0.519, 8.909, 0.137 ns | stock OpenROAD flow, OpenSTA |
| core_threshold_error | within 12 mV | 0.87 mV | extracted core alone (`signoff/core.toml`) |

Items that are not met or not built stand in `signoff/pending`, which CI
prints.

## 2. Getting started

With the tools of section 3 installed, `PDK_ROOT` pointing at the kit and
`FLOW_HOME` at the OpenROAD flow scripts:

```
make          # build, then the packet and acquire testbenches at tt
make test     # the checks that CI runs: pytest, then signoff run on signoff/*.toml
```

Both build the netlists, the sequencer for d_cosim, the core's layout
(`build/layout/core.gds`) and the sequencer's routed netlist
(`build/flow/sequencer.spice`) first. `make` prints the decoded packet bits
and the threshold error at tt. `make test` ends with the verdict of
`signoff run` for each configuration and the pending list. `bash .ci/run`
installs the Python packages into `build/venv` and runs `make test` with a
scratch HOME.

Longer sweeps are make targets whose results are kept in `results/`, failures
included.

| Target | Content |
|---|---|
| `make ramps` | supply ramps of 10 and 100 us with EN high, through READY and the threshold error, at the three corners |
| `make pulses` | 30 ns EN pulses in COARSE and in READY, each through to READY again, at the three corners |
| `make supply_step` | a 50 mV supply step either way after READY, against none, at the three corners |
| `make swing` | the four SWING codes on the chain at tt (`swing_chain`) and on the model at the three corners (`swing_model`) |
| `make blocks` | the preamplifier and charge-pump block testbenches at the three corners, on the schematic |
| `make crossed` | startup, tia_loop, core_acquire and acquire at the six crossed corners of `benches/crossed.toml` |
| `make plots` | the datasheet's plots from the last `signoff run` and `make swing_model` |
| `make doc/core_layout.png` | the layout picture from the built GDS |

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
| Magic 8.3 | draws the core from `layout/*.tcl`; `signoff` extracts it |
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
| `spice/` | the chain in hand-written SPICE, with the sequencer in d_cosim or on standard cells |
| `rtl/` | the sequencer and its d_cosim wrapper |
| `logic/` | the cocotb testbench of the sequencer and its reset test |
| `flow/` | the stock OpenROAD flow of the sequencer: settings, constraints and `run.sh` |
| `layout/` | Magic scripts of the core and its three blocks, and the picture script |
| `benches/` | ngspice decks, the model's block decks, the packet stimulus and the crossed corners |
| `muscat/` | measurement code, the loop model and the command testbenches |
| `tests/` | tests of `muscat/`; `tests/cases/faults/` holds the planted faults |
| `signoff/` | sign-off configurations, locked limits, pending list |
| `doc/` | datasheet, design review, design failures and the plots |
| `results/` | recorded results of the long make targets |
