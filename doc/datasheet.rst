.. =============================================================================
.. datasheet.rst     MUSCAT slicer datasheet
.. =============================================================================

MUSCAT optical-downlink data slicer
===================================

1. Description
--------------

MUSCAT is a 25 Mb/s data slicer for the optical downlink of a light-powered
transceiver, built from transistors on SKY130 (nfet_01v8, pfet_01v8,
res_high_po and cap_mim_m3_1). A transimpedance stage turns the photocurrent
into a voltage (tia), a resistively loaded preamplifier compares it with a
held threshold (hold), and a StrongARM latch with an SR output latch decides
on each rising clock edge.

During the unlit idle preamble a bang-bang charge pump moves hold until the
decisions alternate, so the threshold settles on the background level with
the latch and preamplifier offsets included. A switched-capacitor step then
lifts hold by half the set swing. The step is taken from a half-size replica
of the transimpedance stage driven with half the code current, so it carries
the same transimpedance error as the signal. Both capacitor bottom plates sit
on copies of the stage's trip point, so hold follows tia when the supply or
the temperature moves it.

The block diagram is shown below. Every block but the sequencer is
transistors. The sequencer is synthesisable SystemVerilog.

.. code-block:: text

    PD ─┬─[ tia: nfet stage, Rf 25k, Ioff ]── tia ─┬─────[ preamp ]─[ StrongARM + SR ]── dec ─┬─► sequencer ─► DATA, READY
        │ 1 pF                                    │ preset     │ hold                         │      │ preset, coarse,
      bench                                       └────┐       │                              │      │ fine, step
    IREF ─[ stepgen: mirrors, half replica, vtrip ]── vstep, vtrip ─►[ cpump: sources, Ch, Cs ]◄┘◄─────┘
    EN ───[ bias: beta multiplier, start-up, bias_ok, supply_ok ]──► stage loads, preamp tail, sequencer reset

2. Pins
-------

The pins are listed in the following table, with the drive or load that every
testbench gives them.

.. list-table::
   :header-rows: 1
   :widths: 12 10 40 38

   * - Pin
     - Direction
     - Function
     - Testbench drive or load
   * - VDD, VSS
     - supply
     - 1.62 to 1.98 V
     - ideal supply
   * - PD
     - analog in
     - photodiode cathode, at the stage's input; light draws current out of it
     - Ibg + Imod·bit with 1 ns edges, beside 1 pF
   * - IREF
     - analog in
     - reference current, 1.0 uA into the pin
     - 1.0 uA with 100 MOhm and 2 pF
   * - CLK
     - in
     - 25 MHz, 50 % duty
     - 0 to VDD, 1 ns edges, 100 Ohm, 0.5 pF
   * - EN
     - in
     - high enables; low powers down and restarts acquisition
     - 1 ns edges, 1 kOhm
   * - SWING[1:0]
     - in
     - 00, 01, 10, 11 for 1.5, 2, 3 and 4 uA of modulation; changed only
       while EN is low
     - as EN
   * - DATA
     - out
     - retimed decision, 1 when lit
     - 50 fF
   * - READY
     - out
     - high once the threshold is frozen
     - 50 fF

3. Operation
------------

The sequencer runs on CLK and samples the latch's decision (dec) on the
falling edge, so its controls change while the latch precharges. The pump
runs from the latch's completion to the falling edge, and hold, vstep and
vtrip settle during the low half of CLK. A reversal is a decision unlike the
one before it in the same phase. The phases are listed in the following
table.

.. list-table::
   :header-rows: 1
   :widths: 12 18 32 38

   * - Phase
     - Cycles
     - Leaves on
     - What acts
   * - OFF
     -
     - EN high through a two-flop synchroniser
     - bias and stages off, READY low
   * - SETTLE
     - 8, and until bias_ok
     - count
     - bias starts, preset switch joins hold to tia
   * - COARSE
     - 8 at most
     - 2 reversals
     - coarse pump (3 mV a step) in the direction of dec
   * - FINE
     - 12, once extended by 8
     - count; STEP after 4 reversals, else the extension, else COARSE again
     - fine pump (0.5 mV a step)
   * - STEP
     - 4
     - count
     - pumps off, Icode/2 into the replica's input
   * - READY
     -
     - EN low
     - READY high, DATA valid

bias_ok also waits for the IREF pin after a cold start (section 10), so
SETTLE then lasts longer than 8 cycles. EN low, or supply_ok low from the
bias block, clears the synchroniser and the
state at once and forces preset, pump, step and READY off, so a pulse shorter
than a clock period still restarts acquisition, and a supply ramp with EN
already high acquires only once the supply is near its final value. FINE
always runs its 12 cycles, so noise near balance cannot end it early. DATA is
dec sampled on the falling edge and again on the rising edge. The packet
testbench starts each bit at a falling edge of CLK, so the latch decides it
half a period later, the sequencer samples it one period after the start,
and DATA shows it from 1.5 to 2.5 bit periods after the start. The
testbench reads DATA 2 bit periods after the start of each bit, in the
middle of that window.

The acquisition of one corner is shown below (acquire testbench at tt,
1 uA of background, CI of 88fddf2, extracted core, schematic chain). After
READY the search alters the photocurrent once a clock period, and the last
level is the lit one.

.. image:: acquisition.png
   :alt: tia and hold through SETTLE, COARSE, FINE, STEP and the threshold ramp

4. Electrical characteristics
-----------------------------

The corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, high
resistance and capacitance) and ff_hot (ff, 1.98 V, 85 C, low resistance and
capacitance). Each row holds at every corner and on both backgrounds that it
names, and each figure below is the worst of them, or the range where the
limit has two sides. The pump and preset mismatch rows run 10 fixed-seed
samples at ss_cold and at ff_hot, and threshold_error_mismatch 10 at tt on
each background. Every figure comes from one ``bash .ci/run`` in a fresh clone of commit
2577232, which ended in SIGNOFF PASS on every configuration in ``signoff/``
(``muscat.toml``, ``core.toml``, ``tia.toml``, ``stepgen.toml`` and
``bias.toml``) with every planted fault caught; the macro's own rows are
those of ``make drawn`` in section 11. The figures of the rows and their
sources are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 22 14 14 18 22 10

   * - Row
     - Limit
     - Figure
     - Worst at
     - Source
     - Run
   * - supply_current
     - at most 400 uA
     - 248.6 uA
     - tt, 8 uA
     - extracted core, schematic chain, sequencer on standard cells
     - CI of 2577232
   * - hold_droop
     - within 3 mV over 10 us
     - -0.017 mV
     - ss_cold at 85 C
     - extracted core, schematic chain
     - CI of 2577232
   * - model_agreement
     - within 3 mV
     - 0.53 mV
     - tt, 1 uA
     - model against extracted core, schematic chain
     - CI of 2577232
   * - sensitivity (stretch)
     - at most 1.5 uA
     - 0.98 uA
     - ff_hot, 8 uA
     - model, noise from .noise
     - CI of 2577232
   * - packet_typical
     - 127 of 127 bits
     - 127
     - tt, 1 and 8 uA
     - extracted core, schematic chain
     - CI of 2577232
   * - packet
     - 127 of 127 bits
     - 127
     - every corner, 1 and 8 uA
     - extracted core, schematic chain
     - CI of 2577232
   * - threshold_error
     - within 12 mV
     - 2.16 mV
     - ss_cold, 1 uA
     - extracted core, schematic chain
     - CI of 2577232
   * - threshold_error_mismatch
     - within 12 mV
     - 2.08 mV
     - tt, 1 uA, sample 3 of 10
     - extracted core, schematic chain
     - CI of 2577232
   * - ready_time
     - at most 2 us
     - 1.247 us
     - ss_cold, 8 uA
     - extracted core, schematic chain
     - CI of 2577232
   * - ready_time_cold_start (project row)
     - at most 2 us
     - 1.527 us
     - ss_cold, 1 and 8 uA
     - extracted core, schematic chain
     - CI of 2577232
   * - tia_phase_margin
     - at least 45 deg
     - 65.56 deg
     - ff_hot, 12 uA
     - extracted core, schematic chain
     - CI of 2577232
   * - bias_startup
     - at most 300 ns
     - 126.2 ns
     - ss_cold
     - schematic
     - CI of 2577232
   * - offset_bypassed (stretch)
     - baseline, no limit
     - 3.82 mV sigma
     - tt, 10 samples
     - extracted core, schematic chain
     - CI of 2577232
   * - sequencer_icarus
     - 0 failed checks
     - 0
     - 
     - logic (cocotb, Icarus Verilog 13)
     - CI of 2577232
   * - sequencer_verilator
     - 0 failed checks
     - 0
     - 
     - logic (cocotb, Verilator 5.046)
     - CI of 2577232
   * - sequencer_reset
     - 0 unknown bits
     - 0
     - 
     - logic (Icarus Verilog 13)
     - CI of 2577232
   * - flow_route
     - 0 violations
     - 0
     - 
     - stock flow, sky130hd
     - CI of 2577232
   * - flow_setup_slow
     - at least 0 ns
     - 6.243 ns
     - ss_n40C_1v60, 5 % derate
     - stock flow, OpenSTA
     - CI of 2577232
   * - flow_hold_slow
     - at least 0 ns
     - 0.519 ns
     - ss_n40C_1v60, 5 % derate
     - stock flow, OpenSTA
     - CI of 2577232
   * - flow_setup_fast
     - at least 0 ns
     - 8.909 ns
     - ff_100C_1v95, 5 % derate
     - stock flow, OpenSTA
     - CI of 2577232
   * - flow_hold_fast
     - at least 0 ns
     - 0.137 ns
     - ff_100C_1v95, 5 % derate
     - stock flow, OpenSTA
     - CI of 2577232
   * - core_threshold_error
     - within 12 mV
     - 0.78 mV
     - ff_hot
     - extracted core alone
     - CI of 2577232
   * - replica_match (project row)
     - 0.97 to 1.03
     - 0.997
     - ss_cold, 1 uA
     - extracted core, schematic chain
     - CI of 2577232
   * - model_threshold_error (project row)
     - within 12 mV
     - 1.20 mV
     - ss_cold, 8 uA
     - model
     - CI of 2577232
   * - pump_fine_up (project row)
     - 0.4 to 0.6 mV
     - 0.511 to 0.541 mV
     - ff_hot
     - extracted core, schematic chain
     - CI of 2577232
   * - pump_fine_down (project row)
     - 0.4 to 0.6 mV
     - 0.476 to 0.527 mV
     - ss_cold
     - extracted core, schematic chain
     - CI of 2577232
   * - pump_coarse_up (project row)
     - 2.25 to 3.75 mV
     - 2.732 to 2.956 mV
     - ss_cold
     - extracted core, schematic chain
     - CI of 2577232
   * - pump_coarse_down (project row)
     - 2.25 to 3.75 mV
     - 3.099 to 3.359 mV
     - ss_cold
     - extracted core, schematic chain
     - CI of 2577232
   * - pump_fine_up_mismatch (project row)
     - 0.4 to 0.6 mV
     - 0.485 to 0.589 mV
     - ff_hot, sample 9 of 10
     - extracted core, schematic chain
     - CI of 2577232
   * - pump_fine_down_mismatch (project row)
     - 0.4 to 0.6 mV
     - 0.449 to 0.570 mV
     - ss_cold, sample 6 of 10
     - extracted core, schematic chain
     - CI of 2577232
   * - pump_coarse_up_mismatch (project row)
     - 2.25 to 3.75 mV
     - 2.516 to 3.120 mV
     - ss_cold, sample 10 of 10
     - extracted core, schematic chain
     - CI of 2577232
   * - pump_coarse_down_mismatch (project row)
     - 2.25 to 3.75 mV
     - 3.041 to 3.527 mV
     - ss_cold, sample 5 of 10
     - extracted core, schematic chain
     - CI of 2577232
   * - preset_resistance (project row)
     - at most 10 kOhm
     - 5.75 kOhm
     - ss_cold
     - extracted core, schematic chain
     - CI of 2577232
   * - preset_resistance_mismatch (project row)
     - at most 10 kOhm
     - 6.29 kOhm
     - ss_cold, sample 10 of 10
     - extracted core, schematic chain
     - CI of 2577232
   * - powerdown_current (project row)
     - at most 1 uA
     - 0.563 uA
     - ff_hot
     - extracted core, schematic chain
     - CI of 2577232

The project rows live in ``signoff/muscat.toml`` beside the specification's
locked rows. replica_match guards the replica's transimpedance ratio,
model_threshold_error puts the model's own threshold error under the
specification's limit so that a circuit fault on a model figure is caught,
and the pump, preset and power-down rows hold the drawn core's figures at
every corner and in mismatch away from tt.

5. Threshold error and offset
-----------------------------

With the loop bypassed, hold preset to tia and frozen, the slicer's offset
referred to tia is 3.75 mV rms over the 10 fixed-seed mismatch samples at tt,
from -6.73 to +5.80 mV (offset testbench, CI of 2577232, extracted core,
schematic chain). The acquired threshold error in the same kind of mismatch
run is 0.31 to 2.08 mV over 20 samples on both backgrounds, and 0.34 to
2.16 mV over the corners. At ss_cold and ff_hot, 40 more mismatch samples
gave -0.16 to 3.04 mV (``make mismatch_corners``, section 9). The acquisition
therefore removes the offset, and what is left is systematic: the replica
step falls short of half the swing by 1.2 to 2.1 mV, the bang-bang residue
at freeze is -0.41 to +0.30 mV, and the preamplifier's offset moves by -0.14
to -0.45 mV from the acquisition common mode to the data one (the model's
error terms, model testbench in the CI of c20f3a3, not read again since).
The plot below shows the threshold error at each corner and in each
mismatch sample of the CI of 88fddf2.

.. image:: threshold_error.png
   :alt: threshold error at each corner and in each mismatch sample, both backgrounds

6. SWING codes
--------------

The chain was run at tt with each SWING code and its modulation
(``make swing_chain``, ``results/swing.txt``, extracted core, schematic
chain), and the model at every corner with the parameters of each corner's
block testbenches (``make swing_model``, ``results/swing_model.txt``), both
on the circuit of 12764d1. The threshold error of each code is listed in the
following table. Time to ready does not depend on the code: 1.247 us for
the chain at tt, and 1.205 us for the model (1.245 us at ss_cold, 8 uA).

.. list-table::
   :header-rows: 1

   * - SWING, modulation
     - chain tt, 1 / 8 uA (mV)
     - model tt, 1 / 8 uA (mV)
     - model ss_cold, 1 / 8 uA (mV)
     - model ff_hot, 1 / 8 uA (mV)
   * - 00, 1.5 uA
     - 0.10 / 0.59
     - 0.58 / 0.06
     - 0.31 / -0.05
     - 0.26 / -0.04
   * - 01, 2 uA
     - 0.30 / 0.76
     - 0.79 / 0.24
     - 0.66 / 0.25
     - 0.38 / 0.06
   * - 10, 3 uA
     - 0.73 / 1.15
     - 1.24 / 0.62
     - 1.23 / 0.69
     - 0.75 / 0.39
   * - 11, 4 uA
     - 1.20 / 1.55
     - 1.73 / 1.04
     - 1.84 / 1.20
     - 1.17 / 0.76

The error grows with the code, as the model's step term, the replica step's
shortfall from half the swing, does. The chain's and the model's figures of one
code differ by up to 0.53 mV at tt, about one fine step: the model takes its
pump steps and offsets from block decks, and a single decision within 0.1 mV
of balance at the end of FINE can go either way.

7. Noise and sensitivity
------------------------

ngspice has no periodic noise analysis, and its devices are silent in
transient, so the noise is an estimate. The model testbench runs .noise at
the operating point of the data mode with the clock stopped and integrates
from 100 kHz up. The photodiode's shot noise is 2qI at the background, and at
the lit level the modulation's own shot noise is added. The latch's noise is
not simulated: it is taken as kT/C of two 10 fF nodes referred through the
preamplifier's gain of about 7.8. The noise at the decision point, referred
to tia, is listed in the following table (model testbench, CI of 88fddf2, at
1 uA of background).

.. list-table::
   :header-rows: 1

   * - Part (mV rms at tia)
     - tt
     - ss_cold
     - ff_hot
   * - tia output with the photodiode
     - 0.75
     - 0.65
     - 0.83
   * - hold, from the replica and vtrip
     - 0.37
     - 0.33
     - 0.39
   * - preamplifier, input referred
     - 0.21
     - 0.18
     - 0.23
   * - latch, estimate
     - 0.12
     - 0.10
     - 0.12
   * - total at the decision
     - 0.69
     - 0.60
     - 0.76
   * - random part of thr_err_mv (1 sigma)
     - 0.69
     - 0.58
     - 0.73

The random part is the spread of the model's threshold error over 200 seeded
acquisitions with that decision noise. On the lowest code (SWING 00, a half
swing of about 18 mV) the modulation for a bit-error ratio of 1e-9 is 0.88 to
0.98 uA over the corners and backgrounds, against the stretch goal of
1.5 uA. The plot below is the model's bit-error ratio against
modulation on SWING 00 at tt, 1 uA (``make swing_model``).

.. image:: bit_error_ratio.png
   :alt: bit-error ratio against modulation on the lowest code

8. Supply current
-----------------

The supply current while receiving is the mean VDD current over 25 clock
periods of PRBS data after READY, on 8 uA of background, with the sequencer
as the stock flow's routed netlist on the kit's sky130_fd_sc_hd SPICE. It is
248.6 uA at tt (CI of 2577232, extracted core, schematic chain). In the
datasheet's first edition (03deb14) the same testbench with the sequencer in
d_cosim, which draws nothing, gave 227.0 uA against 242.9 uA with the
standard cells, so the logic draws about 16 uA. The flow's own power report
gives 39.9 uW at the slow corner with its default activity.

With EN low, CLK running at 25 MHz, IREF at 1 uA and 1 uA of background,
the mean VDD current over four clock periods is 0.0042 uA at tt, 0.0007 uA
at ss_cold and 0.563 uA at ff_hot, 85 C, against the 1 uA of the
powerdown_current row (powerdown testbench, CI of 2577232). Only the IREF
device stays biased, by the pin's own current, and the clock stops behind
the CLK input buffer.

9. Enable, supply and corner cases
----------------------------------

The cold start after EN is a row of CI (coldstart testbench, section 4): every
node starts at 0 V, VDD, the clock's driver and SWING ramp from 0 V in 0.2 us
with the IREF source on from the start, and EN rises 0.5 us after the ramp.
The other cases below come from make targets too long for CI, whose results
are kept in ``results/``. All ran on the extracted core with the schematic
chain and the circuit of 12764d1, except the 100 us ramp, whose figures are
those of ``make ramps`` at 5e4e4dd, before the start-up pull-up of the IREF
pin; ``make ramps_100u`` was not run again, because each of its runs
simulates ten times as long as a 10 us ramp. The results are listed in the
following table.

.. list-table::
   :header-rows: 1

   * - Case
     - tt
     - ss_cold
     - ff_hot
   * - cold start: READY after EN, EN 0.5 us after a 0.2 us ramp from 0 V (us), 1 / 8 uA
     - 1.407 / 1.407
     - 1.527 / 1.527
     - 1.367 / 1.327
   * - cold start: thr_err_mv, 1 / 8 uA
     - 1.14 / 0.68
     - 1.33 / 1.88
     - 1.15 / 0.82
   * - EN high through a 0.2 us ramp from 0 V: READY after EN passes half the supply, 0.1 us into the ramp (us)
     - 1.487
     - 1.648
     - 1.447
   * - thr_err_mv after that ramp
     - 1.71
     - 1.94
     - 0.93
   * - 30 ns EN pulse in COARSE: coarse off after EN falls (ns)
     - 1.66
     - 1.88
     - 1.53
   * - 30 ns EN pulse in READY: READY low after EN falls (ns)
     - 1.77
     - 2.03
     - 1.62
   * - READY again after each pulse (us)
     - 1.187 / 1.217
     - 1.227 / 1.217
     - 1.187 / 1.217
   * - thr_err_mv after both pulses
     - 1.39
     - 1.97
     - 0.95
   * - threshold movement for a 50 mV supply step up / down after READY (mV)
     - -0.12 / +0.09
     - -0.10 / +0.19
     - -0.15 / +0.13
   * - thr_err_mv after a 10 us supply ramp from 0 V with EN high
     - 0.46
     - 1.69
     - -0.82
   * - VDD where supply_ok rises, 10 us ramp (V)
     - 1.415
     - 1.440
     - 1.432
   * - thr_err_mv after a 100 us supply ramp with EN high (5e4e4dd)
     - -0.02
     - 0.52
     - -0.78
   * - VDD where supply_ok rises, 100 us ramp (V, 5e4e4dd)
     - 1.394
     - 1.395
     - 1.419

The cold-start rows come from the CI of 2577232 (``coldstart``), the ramps
from ``make ramps`` (``results/ramps.txt``), the pulse rows from
``make pulses`` (``results/pulses.txt``) and the supply step from
``make supply_step`` (``results/supply_step.txt``; the movement is thr_err_mv
with the step minus thr_err_mv without it). On the 0.2 us ramp supply_ok
rises with the ramp's end, so that ramp gives no level of its own.

``make coldstart_mismatch`` ran the cold start with 10 fixed-seed mismatch
samples at ss_cold and at ff_hot on 1 uA (``results/coldstart_mismatch.txt``).
Nineteen of the 20 samples raised READY 1.33 to 1.69 us after EN with no
return to COARSE. ff_hot sample 10 returned to COARSE twice and raised
READY 2.167 us after EN, beyond the 2 us of the row: at ff_hot SETTLE ends
while the pin still settles from the pull-up's overshoot (failure note
10.3). That case stands in the pending list. The threshold error of the
20 samples lay between 0.53 and 3.10 mV.

``make mismatch_corners`` ran acquire with the 10 fixed-seed mismatch
samples at ss_cold and at ff_hot on both backgrounds
(``results/mismatch_corners.txt``, extracted core, schematic chain). All 40
samples raised READY, the latest at 1.527 us (ff_hot, 1 uA, sample 7, the
one sample whose FINE took its extension), and the worst threshold error was
3.04 mV (ss_cold, 1 uA, sample 3). ``make crossed`` ran startup,
tia_loop, core_acquire and acquire at six crossings of process, supply,
temperature and passives (``results/crossed.txt``). Every figure held its
limit there, and supply_ok rose between 1.26 and 1.56 V on the 10 us ramp.

10. Design
----------

The chain has five analog cells, each one xschem schematic in ``xschem/``
with the reason for every size beside its device. The devices are nfet_01v8,
pfet_01v8, res_high_po and cap_mim_m3_1 only. The cells are listed below.
Their currents at tt are those of the datasheet's first edition (03deb14)
and were not measured again after the pump's rework; the whole supply
current of the present design is the supply_current row of section 4.

.. list-table::
   :header-rows: 1

   * - Cell
     - Content
     - Current at tt
   * - tia
     - nfet common-source stage (W = 24 um, L = 0.25 um) with a cascode, a 14-unit pfet load from vbp, Rf = 25 kOhm of res_high_po, Cf = 146 fF, Ioff of 6 uA from IREF, power-down at the cascode gate
     - 75 uA
   * - stepgen
     - IREF device with a follower on the mirror gates and 0.5 pF on the reference node, vrefp with its restart boost (150 kOhm), the power-down switches and level diode, the start-up pull-up of the IREF pin with its detector (output iref_low), code mirrors with a cascode, the half-size replica with two Rf units (output vstep), vtrip
     - 86 uA
   * - core
     - preamplifier (nfet pair, 37 kOhm loads, 25 uA tail), StrongARM with SR latch and completion, charge pump with four steered sources mirrored from vrefp and vrefn (fine two units, coarse twelve) and a MIM-timed pump window, dump follower, bootstrapped preset switch, Ch and Cs of 4 x 0.5 pF each
     - 33 uA
   * - bias
     - weak-inversion beta multiplier (K = 8, 15.7 kOhm), start-up kick, bias_ok timer held in reset by iref_low, supply_ok detector with about 50 mV of hysteresis
     - 22 uA
   * - iobuf
     - input buffers, the dec receiver, drivers for the sequencer's controls and for DATA and READY
     - 7 uA


The transimpedance stage is an nfet common-source amplifier rather than a
self-biased CMOS inverter. At ss_cold Vthn + \|Vthp\| is close to the supply,
so an inverter sized for gm·Rf of 20 there would draw about 270 uA at tt. The
stage's load current comes from the constant-gm bias, whose gm follows the
same poly resistor as Rf, so gm·Rf holds at 22 to 30 over the corners. The
trip point is the nfet's gate voltage at its bias current, vtrip is a diode
copy of it, and the replica is the same stage at half width and half current
with two Rf units in series.

The bias nets and the reference lines that the cells share are listed below.

.. list-table::
   :header-rows: 1

   * - Net
     - From
     - Unit device
     - Unit current
   * - vbp
     - bias
     - pfet W = 2 um, L = 1 um
     - 5.0 uA at tt, 3.7 to 6.8 uA over the corners
   * - vbn
     - bias
     - nfet W = 1 um, L = 1 um
     - as vbp
   * - vrefn
     - stepgen
     - nfet W = 2 um, L = 4 um
     - IREF/8 = 125 nA
   * - vrefp
     - stepgen
     - pfet W = 2 um, L = 4 um
     - 125 nA


Ioff is 48 reference units, the replica's share 24, Icode/2 is 6, 8, 12 or 16
units for SWING 00 to 11, a fine pump source two units and a coarse source
twelve. The pump window opens two gate delays after the latch's completion
and closes when 24 vrefp units, through a cascode, have charged a
2.32 x 2.32 um MIM capacitor to an inverter's trip, or at the falling edge
of CLK if that comes first. Each step is then the ratio of two MIM
capacitances and two mirror currents times the trip voltage, so it keeps
its size over the corners, where hold's MIM capacitance moves by about 12 %.
The pump steers up when dec is 1.

EN low switches stepgen's follower off and pulls vrefn to VSS and vrefp to
VDD, which stops Ioff, the replica's share, the code mirrors and every pump
source, and the IREF device stays biased by the pin's own current through a
level diode. When EN rises, a 150 kOhm resistor pulls vrefp down until the
bias block's bias_ok rises, because the 1 uA of vrefp's diode alone would
need 1.3 to 1.6 us to slew the pump sources' gates (failure note 8.17).

After a cold start the IREF pin stands at 0 V, and its own 1 uA would take
about 3.5 us to charge the source's 2 pF and the pin's 0.5 pF to the
working level of 1.2 to 1.5 V. stepgen therefore compares a copy of the
IREF device (four units on vgate, 0.5 uA at the working level) with a vbp
pfet of W = 0.42 um, L = 8 um. While the copy carries less, that is while
the reference is below 0.41 to 0.51 of IREF, iref_low is high, four vbp
units pull the pin up through a switch, and iref_low holds the bias block's
bias_ok timer in reset. The vbp pfet carries 0.20 to 0.26 uA and the four
units 15 to 25 uA over the corners (operating point of the bias schematic
with each pfet into 0.5 V, run by hand while sizing), and the pin overshoots
by about 0.1 V when the pull-up ends (chain transient at the three corners,
run by hand while sizing). The timer charges its 0.5 pF with a quarter
unit, so bias_ok rises 180 to 356 ns after EN on a warm start (startup
testbench, CI of 2577232), inside SETTLE's 8 cycles, and more than 0.1 us
after a pull-up ends, while the pin settles. In use the copy carries about
twice the vbp pfet's current, so iref_low stays low (failure notes 10.1 and
10.2).

The sequencer (``rtl/sequencer.sv``) is placed and routed by the kit's stock
OpenROAD flow on sky130hd (``flow/run.sh``), and its routed netlist holds 131
logic cells besides tap and fill cells (CI of 88fddf2).

11. Layout
----------

The core (preamplifier, latch, charge pump, hold and step capacitors, preset
switch and dump follower) is drawn in Magic by ``layout/core.tcl``, which places
and wires three blocks, each drawn by its own script from the kit's device
generators. ``make layout`` builds it into ``build/layout/``. The picture below is
made by ``make doc/core_layout.png`` from the built GDS.

.. image:: core_layout.png
   :alt: layout of the core

The blocks and their matching are listed in the following table.

.. list-table::
   :header-rows: 1

   * - Block
     - Script
     - Size (um)
     - Matching
   * - preamplifier and latch
     - ``layout/core_amp.tcl``
     - 46.2 x 29.0
     - pair as D A B B A D with dummies on VSS; loads as four series strips each, interleaved B A A B B A A B between two dummy strips; StrongARM mirror-symmetric about its centre line
   * - pump sources, switches, window timer and logic
     - ``layout/core_pump.tcl``
     - 60.5 x 37.0
     - up and down sources each two rows of D F C C C C C C D unit fingers (L = 4 um), the second row on top of the first, so a fine source is two fingers and a coarse one twelve; every finger in its own guard ring, so all see the same edges; the steering switches' gate tracks in a channel above the source buses; the window timer's 24 vrefp fingers in two rows on the logic rail
   * - capacitor array, preset switch, follower
     - ``layout/core_caps.tcl``
     - 114.3 x 50.0
     - Ch and Cs as H S S H over S H H S, 0.5 pF units, with a ring of dummy MIM units on VSS; bottom plates on vtrip and vstep, hold on the top plates


The array lies at the bottom with the preamplifier above its left end, so hold
rises straight from the metal3 strap over the array to the preamplifier input
and to the pump switches, and the clock runs on metal4 above the top row. The
core measures 12,707 um² (131 x 97 um, signoff's ``core.area_um2``). The C-only
extraction of ``signoff run signoff/core.toml`` gives hold 39.9 fF of wiring
capacitance to nets other than the plates, 28.7 fF of it to VSS, and 93 fF
from each plate's own top metal to vtrip and to vstep, which adds equally to
Ch and Cs. The core passes signoff's DRC check and matches its netlist
in LVS with 142 devices and 16 ports (``signoff/core.toml``, CI of 88fddf2).
The antenna rules are not run.

The transimpedance stage, the step generator, the bias block and the
interface buffers are drawn as well, each by its own script in ``layout/``
from the kit's device generators. tia, stepgen and bias are each signed off
alone by a configuration of kind analog (``signoff/tia.toml``,
``stepgen.toml`` and ``bias.toml``) with DRC, LVS against the block's
netlist without wire loads, a C-only extraction and the row of its locked
limits, on a bench that loads the extraction with its neighbours as
schematics. iobuf has no configuration of its own, and its DRC and LVS are
those of the macro. The chain's rows in ``signoff/muscat.toml`` still
simulate tia, stepgen, bias and iobuf from their schematics, which stands in
the pending list. The drawn blocks and their matching are listed in
the following table.

.. list-table::
   :header-rows: 1
   :widths: 12 16 14 58

   * - Block
     - Script
     - Size (um)
     - Matching
   * - tia
     - ``layout/tia.tcl``
     - 70.0 x 34.0
     - Rf as four vertical res_high_po units (W = 1.41 um, L = 25.91 um) in series, in one array with a dummy unit at each end, at the block's right edge; the gain device as one eight-finger device with its drains symmetric about the centre and a dummy at each end; the 14 load fingers in one row with end dummies; Ioff's 48 fingers as an 8 x 6 array with a dummy at each row end; Cf beside Rf's heads
   * - stepgen
     - ``layout/stepgen.tcl``
     - 142.0 x 68.6
     - the replica's two Rf as eight units of the tia's geometry and orientation in one array with a dummy at each end, at the block's left edge, so that it can stand beside the tia's array; the IREF device and the code mirrors as 24 single fingers (W = 2 um, L = 4 um) in two rows of 12 reading B R S A R T S R A S R B and its reverse, with a dummy at each row end, so that every device's centroid is the array's centre; the start-up pull-up's detector, inverter, source and switch at the right ends of the rows, where no matching is needed, because the detector's trip only has to lie well below the working level
   * - bias
     - ``layout/bias.tcl``
     - 97.5 x 62.8
     - the beta multiplier's K = 8 pair as one row of W = 5 um, L = 0.5 um units, four of the eight-fold device on each side of the unit device, with a dummy at each end; its resistor as two series strips beside it; the supply monitor's divider and load chain as one array of 21 identical 0.35 x 50 um strips with a dummy at each end
   * - iobuf
     - ``layout/iobuf.tcl``
     - 59.1 x 17.9
     - one row of single-finger pfets under the VDD rail and one of nfets on the VSS rail, each buffer's devices together; the clock gate, its latch and the clock driver (four parallel 4 um pfet fingers and two 2.5 um nfet fingers) as one group at the right end, with clk_core on its own track and column

Each block's row was met on its extraction at the three corners, and the
macro's at tt, in the runs recorded by ``make drawn`` (``results/drawn.txt``),
which ended in SIGNOFF PASS for each configuration. The figures are listed in the
following table.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Figure
     - Worst at
     - Area (um²)
   * - tia_block_phase_margin
     - at least 45 deg
     - 83.33 deg (83.33 to 85.66)
     - ff_hot, 12 uA
     - 2,380
   * - stepgen_block_phase_margin
     - at least 45 deg
     - 63.92 deg (63.92 to 65.61)
     - tt, the reference follower with a 0.3 pF pin
     - 9,746.9
   * - bias_block_startup
     - at most 300 ns
     - 168.6 ns (99.5 to 168.6)
     - ss_cold, from EN
     - 6,121
   * - macro_packet_typical
     - 127 of 127 bits
     - 127 on both backgrounds
     - tt, 1 and 8 uA
     - 72,079 (the macro)

The replica's loop margin on the extraction is 80 to 84 deg, against about
100 deg on the schematic, because rin carries about 74 fF of wiring (mostly
the Ioff/2 mirror's drain bus) against the schematic's 5 fF estimate. The
bias block starts 28 ns later on its extraction than on its schematic at tt
(118 against 90 ns), from the wiring on its start-up node. These comparisons
come from the block benches run on each view while drawing, not from a
recorded target.

The five blocks are placed and wired into the macro by
``layout/muscat_analog.tcl``, which also draws the supply rings and the pins
and writes the macro's GDS and LEF into ``build/layout/``. The picture below
is made by ``make doc/macro_layout.png`` from the built GDS.

.. image:: macro_layout.png
   :alt: layout of the macro

The blocks' places in the macro are listed in the following table, as lower
left and upper right corners.

.. list-table::
   :header-rows: 1

   * - Block
     - Corners (um)
     - Orientation
   * - tia
     - (7.0, 17.6) to (77.0, 51.6)
     - upright
   * - stepgen
     - (77.2, 7.0) to (219.2, 75.6)
     - upright
   * - core
     - (55.8, 81.8) to (186.8, 178.8)
     - upright
   * - bias
     - (231.8, 8.5) to (329.4, 71.3)
     - upside down
   * - iobuf
     - (118.1, 190.2) to (177.2, 208.1)
     - turned by 180 degrees

tia's Rf array ends at its right edge and stepgen's replica array begins at
its left edge at the same height, so the ten replica strips continue tia's
row at the same pitch and orientation. The tia output runs on metal2
straight up the core's left edge and is crossed only at right angles, by
vbp, vrefn and preset. iref_low leaves stepgen into the last of the columns
between stepgen and bias and runs under the bias to its port. iobuf stands over the core, so clk_core is one
short vertical wire to the core's clock input and runs nowhere near tia or
hold. A VSS ring outside a VDD ring on metal4 taps every block's rails, and
the 21 pins of ``spice/muscat_analog.sp`` stand on the edge, VDD and VSS on
metal4. The macro measures 335.9 x 214.6 um (72,079 um²).

``benches/macro.toml`` lists the drawn top cell alone. It runs DRC, LVS
against ``spice/muscat_analog.sp`` with the blocks' netlists and without
the wire-load estimates (330 devices and 21 ports), the check of the LEF,
and macro_packet_typical: the 127-bit packet at tt on both backgrounds on the
extraction of the whole macro, with the sequencer in d_cosim. The figures
are those of ``make drawn`` (``results/drawn.txt``).

12. Verification
----------------

Every row of section 4 is judged by ``signoff run`` on ``signoff/muscat.toml``
and ``signoff/core.toml`` at every landing, and the drawn blocks' rows of
section 11 by ``signoff/tia.toml``, ``stepgen.toml`` and ``bias.toml``.
The macro's configuration, ``benches/macro.toml``, stands outside
``signoff/`` and runs in ``make drawn``, because with it CI took 34.0
minutes on 8 cores (CI of c20f3a3), over the 30-minute budget. Most testbenches are plain ngspice decks in ``benches/``.
The full chain is ``spice/muscat.sp``, which adds the sequencer in d_cosim
(``spice/muscat_sequencer.sp``) to the analog chain of
``spice/muscat_analog.sp``; the macro's bench puts the same sequencer around
the extracted macro. The
supply testbench uses ``spice/muscat_gates.sp`` instead, with the sequencer's
routed netlist on the kit's standard-cell SPICE. The testbenches are listed in
the following table.

.. list-table::
   :header-rows: 1

   * - Bench
     - Content
     - Figures
   * - acquire
     - EN, acquisition, then from the first clock period after READY the background level, a successive-approximation search of the photocurrent in 12 decisions over 0.6 of the modulation either way about the eye midpoint, and the lit level
     - thr_err_mv, ready_us, preset_mv, step_left_mv, retries
   * - coldstart
     - every node at 0 V, VDD, the clock's driver and SWING ramped from 0 V in 0.2 us with the IREF source on from the start, EN 0.5 us after the ramp, then as acquire (``make coldstart_mismatch`` for 10 mismatch samples at ss_cold and ff_hot)
     - as acquire, iref_at_en_v, iref_at_en_500ns_v, iref_at_ready_v
   * - packet
     - acquisition, then a 127-bit PRBS-7 packet at 4 uA
     - bits_ok
   * - droop
     - acquisition, then 10 us frozen, hold read 250 clock periods apart just before rising edges
     - droop_mv
   * - supply
     - acquisition, then 25 clock periods of PRBS data on 8 uA of background
     - idd_ua
   * - tia_loop
     - loop gain by double injection of the TIA, the replica, the dump follower and the IREF follower loop (2 pF and 0.3 pF pin), with hold at its frozen level; the preset cases by small steps on the real switch during SETTLE
     - pm_deg and each case's margin, hold_data_v, hold_preset_v, gmrf, t0_db, zt_tia_1u_kohm, zt_tia_8u_kohm, zt_replica_kohm, zout_tia_ohm, zout_vstep_ohm, zout_vtrip_ohm, tia_min_v, tia_max_v, trip_v, bw_mhz
   * - startup
     - bias from an EN edge and from a 10 us supply ramp with EN high
     - t_start_ns, supply_ok_rise_v, supply_ok_fall_v, bias_ok_ns
   * - offset
     - analog chain with hold preset and frozen, then the search of the photocurrent over 1.2 uA either way about the background
     - offset_mv
   * - core_acquire
     - the core alone (``signoff/core.toml``): tia, vtrip and vstep from bench sources through the stages' output impedances, bias lines from bench currents through diodes, all at the levels that an operating point of the chain's own tia, stepgen and bias gives at the corner of the run; controls at the sequencer's timings, a vstep step equal to the tia step, then the search of tia's source over 60 mV either way about the midpoint
     - tia_bg_v, trip_v, vstep_off_v, the bias currents, thr_err_mv, preset_mv, step_ratio
   * - cpump
     - the chain with the sequencer's controls from sources: three fine and two coarse pump cycles up and the same down, hold read just before each rising edge; then hold forced 20 mV above tia through the closed preset switch at backgrounds of 0 to 10 uA
     - step_fine_up_mv, step_fine_down_mv, step_coarse_up_mv, step_coarse_down_mv, r_preset_max_kohm and the resistance at each background
   * - powerdown
     - the chain with EN held low and CLK, IREF and 1 uA of background running, mean VDD current over four clock periods after the start
     - idd_off_ua
   * - preamp
     - block bench of the preamplifier on the schematic (``make blocks``)
     - gain, bandwidth, tail_vds_v, t_resolve_ns
   * - model
     - command ``python3 -m muscat.model_bench``: block decks in ``benches/model/`` (levels, transimpedance, replica steps, output impedances and .noise; the extracted core driven through those impedances for its offsets, four pump steps, injection, step ratio and droop; tia's settling in SETTLE), the loop model, and one acquire run of the chain
     - thr_err_model_mv, thr_err_chain_mv, thr_delta_mv, thr_random_mv, sens_ua, ready_model_us, thr_err_code0_mv to thr_err_code3_mv, the parameters and the error terms
   * - logic
     - command ``python3 -m muscat.logic_bench``: cocotb testbench of ``rtl/sequencer.sv`` against the loop model on Icarus Verilog and Verilator, and the reset test on Icarus
     - failures_icarus, failures_verilator, reset_unknowns
   * - flow
     - command ``python3 -m muscat.flow_bench``: ``flow/run.sh``, the kit's stock OpenROAD flow on sky130hd at 40 ns with CORNERS = slow fast, then OpenSTA on the routed design at each corner with a 5 % derate
     - route_violations, setup_slack_slow_ns, hold_slack_slow_ns, setup_slack_fast_ns, hold_slack_fast_ns
   * - ramp
     - supply ramp of 0.2, 10 or 100 us from 0 V with EN high, then the acquisition and the threshold search (``make ramps``)
     - as acquire, supply_ok_rise_v
   * - pulses
     - 30 ns EN pulses in COARSE and in READY, each through to READY again, then the threshold search (``make pulses``)
     - coarse_off_ns, ready_off_ns, ready_after_coarse_pulse_us, ready_after_ready_pulse_us, thr_err_mv
   * - supply_step
     - acquisition, a 50 mV supply step at 1.6 us, then the threshold search (``make supply_step``)
     - as acquire
   * - tia_block
     - the extracted tia alone (``signoff/tia.toml``) with the core, bias and stepgen schematics, the 1 pF photodiode and data-mode levels; loop gain by double injection at the pd and fb break
     - pm_deg, zt and the levels
   * - stepgen_block
     - the extracted stepgen alone (``signoff/stepgen.toml``) with the bias, tia and core schematics in data mode on code 11; the replica loop and the reference follower loop with the bench's IREF source and with a 0.3 pF pin, each by double injection
     - pm_deg and each loop's margin
   * - macro_packet
     - the extracted macro (``benches/macro.toml``, ``make drawn``) with the sequencer in d_cosim: acquisition, then the 127-bit PRBS-7 packet at 4 uA, from the same stimulus and measurement as packet (``benches/packet.inc``)
     - bits_ok
   * - bias_block
     - the extracted bias alone (``signoff/bias.toml``) with the tia, stepgen and core schematics on its outputs; EN rising, and a 10 us supply ramp with EN high
     - t_start_ns, supply_ok's rising level, bias_ok's time


The measurement code, the model and the readers of the logic and flow
results are the ``muscat`` package. Its tests in ``tests/`` use signals and
reports with known answers.

Six deliberate faults, each a slip that a designer could make, are applied
to copies of the project by ``signoff run``, which checks that a row or check
catches each one. They are listed in the following table. The figure in the
last column is the one that each fault gave in a ``signoff sim`` run at tt
on a patched copy, unless a CI run is named.

.. list-table::
   :header-rows: 1

   * - Fault
     - Slip
     - Caught by
   * - cs_unit_on_vtrip (``signoff/core.toml``)
     - one Cs unit's bottom plate drawn on vtrip in the layout
     - LVS (Cs and Ch areas differ)
   * - cs_units_on_vtrip (``signoff/core.toml``)
     - two Cs units on vtrip in schematic and layout
     - core_threshold_error (25.2 mV, step ratio 0.249)
   * - replica_one_unit (``signoff/muscat.toml``)
     - the replica's second feedback resistor (four units) drawn as a wire
     - replica_match (0.480)
   * - replica_unit_shorted (``signoff/stepgen.toml``)
     - one unit of the replica's second feedback resistor strapped from head to head in the layout
     - LVS (seven units in series where the netlist has eight)
   * - code_mirrors_half_width (``signoff/muscat.toml``)
     - the four code mirrors of stepgen drawn with 1 um fingers in place of 2 um
     - model_threshold_error (27.8 mV at 8 uA)
   * - ready_three_turns (``signoff/muscat.toml``)
     - READY after three reversals in FINE instead of four
     - sequencer_icarus (2 failed checks)

The code-mirror fault moves figures of the model: the levels deck gives a
code-11 replica step of 40.8 mV against 94.7 mV, so the model's step term
rises from +1.35 to +27.8 mV and its threshold error from 1.04 to 27.8 mV
at 8 uA, beyond the 12 mV limit. model_agreement does not move, because the
chain's acquire run finds the same threshold (28.0 mV at 1 uA), and the
threshold search reaches it instead of stopping.
