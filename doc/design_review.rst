.. =============================================================================
.. design_review.rst     Review findings of the MUSCAT plan
.. =============================================================================

MUSCAT design review
====================

1. Plan review
--------------

The plan was reviewed before any circuit existed, by reading and hand
calculation only. Every finding below was fixed in the plan, and each names the
bench or run that covers it. A run marked *CI* is part of every landing, and a
run marked *recorded* is a make target whose result is kept in ``results/``.

The findings of the first pass are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 10 8 34 26 22

   * - Name
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR-1 preset dead zone
     - serious
     - ss_cold, 1 uA background: a transmission gate between tia and hold
       does not conduct near 0.8 to 0.9 V, so SETTLE ends far from balance.
     - Bootstrapped nfet preset switch, below 10 kOhm from 0.9 to 1.5 V.
     - cpump bench prints ``r_preset_max_kohm`` (recorded, ``make blocks``);
       acquire prints ``preset_mv`` (CI); threshold_error at ss_cold (CI).
   * - DR-2 TIA transimpedance error
     - serious
     - ss_cold: a weak-inversion inverter has gm·Rf near 10, so an IR-drop
       step misses the swing by 3 to 7 mV.
     - The step comes from a half-size replica of the TIA, so it carries the
       same error.
     - tia_loop prints ``gmrf``, ``t0_db``, ``zt_tia_1u_kohm``,
       ``zt_tia_8u_kohm`` and ``zt_replica_kohm`` at every corner (CI);
       threshold_error at every corner (CI).
   * - DR-3 preamplifier input floor
     - serious
     - ss_cold, 1 uA: tia below the floor of the nfet pair and its tail.
     - Ioff of 6 uA lifts tia 150 to 450 mV above the trip point.
     - tia_loop prints ``tia_min_v`` and ``trip_v`` (CI); preamp bench prints
       ``tail_vds_v`` at 0.9 V (recorded, ``make blocks``).
   * - DR-4 no power-on reset
     - serious
     - Supply ramp with EN high: the state register keeps its power-up value.
     - supply_ok from the bias block clears the sequencer with EN.
     - startup ramps VDD with EN high (CI); ``make ramps`` runs 10 and 100 us
       ramps to READY at three corners (recorded); the reset test of the
       logic bench fails on any unknown output (CI, sequencer_reset).
   * - DR-5 model agreement against resolution
     - serious
     - A 2 mV ramp quantises the threshold to 1 mV and spends the 3 mV
       agreement.
     - Ramp of 0.5 mV a cycle, interpolated with the edge before.
     - acquire (CI); model_agreement (CI), with the model's offset taken
       after a half-swing step of hold on the extracted core.
   * - DR-6 READY without convergence
     - serious
     - Pump currents from the beta multiplier spread 0.63 to 1.52, so COARSE
       can end 17 mV away and READY still rises.
     - Pump currents mirrored from IREF; READY only after 4 reversals in FINE.
     - acquire prints ``retries`` at every corner (CI); the logic bench's
       cases for a late reversal, a FINE that needs its extension and one
       that never converges, with READY checked against the model's
       threshold (CI, sequencer_icarus and sequencer_verilator).
   * - DR-7 EN only through the synchroniser
     - moderate
     - EN falling leaves READY high for up to 120 ns; a short EN pulse is
       missed.
     - EN low clears the synchroniser and the state at once.
     - the logic bench's EN-pulse and supply_ok cases (CI); ``make pulses``
       runs 30 ns EN pulses in COARSE and in READY through to READY again
       at three corners (recorded).
   * - DR-8 fine step set by charge sharing
     - moderate
     - A switched-off source's drain dumps 0.8 to 1.8 fC on hold at each step.
     - Sources stay on and are steered to a dump node.
     - cpump bench prints the four steps with the real sequence (recorded,
       ``make blocks``).
   * - DR-9 noise ends FINE early
     - moderate
     - Near balance the decisions are coin tosses, so 4 reversals can come
       1 to 1.5 mV away.
     - FINE always runs 12 cycles.
     - Sequencer (rtl); the model testbench prints ``thr_random_mv``, the
       random part from .noise, 0.65 to 0.90 mV (CI).
   * - DR-10 step not ready at STEP
     - moderate
     - The IREF mirror gates collapse with EN low and take 1.2 us to recover.
     - IREF device stays biased while EN is low.
     - acquire prints ``step_left_mv`` (CI).
   * - DR-11 supply current without the logic
     - moderate
     - d_cosim draws nothing from VDD.
     - The supply bench runs the stock flow's routed netlist of the
       sequencer on the kit's sky130_fd_sc_hd SPICE in place of d_cosim.
     - supply_current (CI): 242.9 uA at tt with the logic against 227.0 uA
       without it, at the same tolerance (supply at tt, extracted core).
   * - DR-12 drawn core not checked
     - moderate
     - One configuration of kind models never runs DRC and LVS on the core.
     - The core's layout key and a configuration of kind analog.
     - ``signoff run signoff/core.toml``: DRC, LVS and core_threshold_error
       on the extracted core (CI); every row of ``signoff/muscat.toml`` on
       the extracted core (CI).

A second pass checked the fixes themselves and found the findings in the
following table.

.. list-table::
   :header-rows: 1
   :widths: 10 8 34 26 22

   * - Name
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR-13 Ioff follows the bias
     - serious
     - Ioff from the beta multiplier gives only 105 to 117 mV of lift at
       ss_cold.
     - Ioff and the replica's share mirrored from IREF.
     - tia_loop prints the tia range at every corner (CI); acquire at
       ss_cold (CI).
   * - DR-14 READY partway up a slow ramp
     - serious
     - ff_hot, 100 us ramp with EN high: FINE converges while the supply
       still rises.
     - supply_ok as power-on reset; Ch on vtrip, so hold follows tia.
     - startup prints ``supply_ok_rise_v`` (CI); ``make ramps`` (recorded);
       ``make supply_step`` steps the supply by 50 mV either way after READY
       at three corners (recorded).
   * - DR-15 READY late after a retry
     - moderate
     - Bias start and retries push READY past 2 us.
     - Bias start inside SETTLE, one FINE extension before a retry, dump
       node held at hold.
     - acquire prints ``retries`` and ``ready_us`` (CI); cpump bench prints
       the four steps (recorded).
   * - DR-16 replica matches only near zero background
     - moderate
     - At 8 uA the stage and its replica lose different shares of Rf.
     - Stage sized for gm·Rf of at least 20 at ss_cold.
     - tia_loop prints the transimpedance at both backgrounds (CI);
       threshold_error at 8 uA (CI).
   * - DR-17 pump ends on the decision edge
     - moderate
     - Pump current in the replica output leaves hold 1.35 mV off at the
       next decision.
     - Pump runs from completion to the falling edge; half-size replica.
     - cpump bench prints ``settle_err_mv`` (recorded); acquire at every
       corner (CI).

2. Second review of the plan
----------------------------

A later reading of the plan and the specification, with no simulation, raised
three more cases. Each was checked by simulation of the built blocks.

.. list-table::
   :header-rows: 1
   :widths: 10 8 34 26 22

   * - Name
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR-18 TIA gain against its current
     - serious
     - A self-biased inverter sized for gm·Rf of 20 at ss_cold draws about
       270 uA at tt, and the chain then exceeds 400 uA.
     - The stage is an nfet common-source amplifier with a cascode and a pfet
       current-source load from the constant-gm bias (section 3 of the
       datasheet), so its gm follows 1/R of the same poly as Rf.
     - tia_loop prints ``gmrf`` at every corner (CI); supply_current (CI).
   * - DR-19 supply_ok window too narrow
     - serious
     - A threshold of 1.45 to 1.6 V from MOS devices can sit above 1.62 V on
       a slow die and hold it in reset.
     - supply_ok rises near 1.42 V at the three corners with about 60 mV of
       hysteresis, a safe reset rather than a supply check.
     - startup prints ``supply_ok_rise_v`` and ``supply_ok_fall_v`` (CI);
       ``make crossed`` runs startup at six crossings (recorded). The trip
       was lowered and its mismatch cut after ss, -40 C with low resistors
       gave 1.58 V (failure note 6.3).
   * - DR-20 start-up from a ramp not judged
     - moderate
     - A bias kicked only by the EN edge can stay off on a supply ramp with
       EN high while bias_startup still passes.
     - ``t_start_ns`` is the worse of the start from EN and from the end of a
       10 us ramp with EN high, and the deck fails if either never starts.
     - startup (CI).

3. Review of the built chain
----------------------------

Once the whole chain ran at the three corners, its netlists, benches and
waveforms were read again, by reading and hand calculation, and each finding
was checked by rerunning the bench it names. The findings and their repairs
are listed in the following table. Figures marked *schematic* come from
tia_loop with the core's schematic, figures marked *extracted* from runs with
the extracted core.

.. list-table::
   :header-rows: 1
   :widths: 10 8 30 30 22

   * - Name
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR-21 hold floating in the loop-gain bench
     - moderate
     - tia_loop's data and dump-follower cases left hold with no DC path, so
       the operating point put it at 0.648 V against tia at 0.952 V at
       ss_cold.
     - Hold is held at its frozen level, half the 4 uA swing from tia
       towards the other level, through 1e12 H, which is open above 1 Hz.
       The deck prints ``hold_data_v`` beside ``tia_data_v`` (1.002 V
       against 0.952 V at ss_cold, 1 uA, schematic) and ``hold_preset_v``
       beside ``tia_preset_v``.
     - tia_phase_margin (CI).
   * - DR-22 behavioural switch in the preset case
     - moderate
     - Bpreset, a 4.7 kOhm B-source, stood in for the bootstrapped switch,
       with step in its READY state.
     - Bpreset is gone. The preset cases run on the real switch in a
       transient of SETTLE (preset on, step off), with small steps into PD
       and into the replica. The margin is read from the overshoot of a
       two-pole loop, or is the 76.3 deg of critical damping where there is
       none (72.1 and 72.3 deg at ss_cold, 1 uA, schematic).
     - tia_phase_margin (CI); the overshoot reading has its own tests.
   * - DR-23 droop read at opposite clock phases
     - serious
     - The window's ends were 247.5 periods apart, so ``droop_mv`` of
       -1.15 mV at tt, 85 C was the clock-rate ripple on hold.
     - Both ends are read 0.5 ns before a rising edge of the core's clock,
       250 periods (10 us) apart, and the deck fails if either is not
       before a rising edge. The figure at tt, 85 C is now +0.0025 mV
       (extracted).
     - hold_droop (CI).
   * - DR-24 reference follower loop not shown stable
     - moderate
     - The loop of the IREF pin, XMfollow, vrefn, XMrcas and XMref had no
       loop-gain case; with a 0.3 pF pad it has 40.9 deg at ss_cold
       (schematic).
     - stepgen has a loop-break port (ifb) at the follower's gate, and
       tia_loop measures the loop by double injection with the bench's 2 pF
       and with a 0.3 pF pad. A 0.5 pF MIM capacitor on the reference node
       gives 81.8 and 67.0 deg at ss_cold (schematic).
     - tia_phase_margin (CI).
   * - DR-25 supply window before the data
     - moderate
     - ``idd_ua`` averaged READY + 0.1 us to READY + 1.1 us, of which only
       0.35 us held PRBS data.
     - The window starts at the first rising edge of the core's clock after
       both READY and the start of the data, and spans 25 periods.
     - supply_current (CI).
   * - DR-26 schematics that do not read as circuits
     - moderate
     - Every leaf schematic placed its devices on a grid joined only by
       labels.
     - core, preamp, latch, cpump, core_boot and core_follower are redrawn
       with wires. netgen matched each new netlist uniquely with the netlist
       of its former schematic (8, 41, 72, 13, 7 and 8 devices), and the
       sorted device lines of the whole core are identical. tia, stepgen,
       bias and iobuf followed: netgen matched each uniquely with its former
       netlist (14, 43, 41 and 49 devices; iobuf with 7 symmetries of its
       equal inverters), and the sorted device lines of each are identical,
       net names included.
     - netgen, run once for each cell (not in CI).

The crossed corners that the specification's ranges allow (slow and cold at
1.98 V, fast and hot at 1.62 V, slow at 85 C and 1.62 V, fast at -40 C and
1.62 V, and slow or fast process against fast or slow passives) are run by
``make crossed`` and recorded in ``results/crossed.txt``. Their one failure,
supply_ok rising at 1.58 V at ss, -40 C with low resistors and capacitors,
was mended (failure note 6.3).

4. Review of the drawn core, the model and the logic
----------------------------------------------------

Once the core was drawn and the model, the sequencer's testbench and the flow
had landed, the layout scripts, the extraction, the model, the logic and the
records were read again, and the pump testbench and a 10-sample mismatch run
of acquire at ss_cold were run on the extracted core. The findings and their
repairs are listed in the following table. Every figure in it comes from
``signoff sim`` on the extracted core with the schematic chain, one bench at
one corner, unless the table says otherwise. CI in the last column is the
whole ``bash .ci/run`` of commit 88fddf2, which ended in SIGNOFF PASS on
both configurations, and its figures are in the datasheet, section 4.

.. list-table::
   :header-rows: 1
   :widths: 10 8 30 30 22

   * - Name
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR-27 drawn pump steps
     - serious
     - acquire at ss_cold, 1 uA, sample 10 of a 10-sample mismatch run never
       raised READY: its fine down step was about 0.04 mV against 0.5 mV up,
       so FINE never saw four reversals. The pump bench gave fine down steps
       of 0.078 and 0.165 mV in samples 10 and 9 at ss_cold, and on the
       nominal extraction 0.744 / 0.414 mV fine at tt. CI ran mismatch at tt
       only.
     - The down steering switches sat in saturation at ss_cold with their
       source node a threshold below the gate, so a few tens of millivolts
       of switch mismatch made that node slew at 13 mV/ns while the window
       was open (failure note 8.1). The switches are longer and matched, the
       source wiring shorter, the switch gates run in a channel 2 um above
       the source buses (ufh to uf fell from 0.825 to 0.13 fF), and the
       window now closes when a vrefp mirror has charged a MIM ramp, so each
       step is a ratio of MIM capacitors and mirror currents over the
       corners. With the new layout the same mismatch run gives fine down
       steps of 0.491 to 0.552 mV and READY by 1.21 us in every sample.
     - Ten project rows on the pump testbench at every corner and in
       10-sample mismatch runs at ss_cold and ff_hot (CI);
       ``make mismatch_corners``, acquire with 10 samples at ss_cold and
       ff_hot on both backgrounds (recorded).
   * - DR-28 drawn preset switch
     - moderate
     - The pump testbench on the extraction gave r_preset_max_kohm 34.45 at
       ss_cold, 21.8 to 62.1 kOhm in mismatch, while the pending list quoted
       the schematic's 10.99 kOhm.
     - The 34 kOhm came from forcing tia to 1.5 V, above the hold range in
       use (0.93 to 1.19 V at ss_cold). The boost capacitor grew from 5 x 5
       to 7 x 7 um against the bootstrap node's wiring, and the testbench
       reads the resistance at backgrounds of 0 to 10 uA, 1 uA beyond the
       range at each end, at every corner.
     - preset_resistance and preset_resistance_mismatch (CI).
   * - DR-29 figures from a failed run
     - moderate
     - README and datasheet cited the CI of 67f4394, which ended in
       SIGNOFF FAIL, and named no verdict.
     - Every figure names a whole ``bash .ci/run`` of the commit that made
       it, with its verdict, or a recorded make target.
     - README and datasheet.
   * - DR-30 no fault on a model figure
     - moderate
     - With the replica fault the model's step fell from 94.7 to 45.6 mV,
       but the model's threshold ramp and the chain's covered about 15 mV,
       so the model testbench stopped with an error and no model figure was
       judged.
     - Every threshold is now found by a successive-approximation search of
       12 decisions over 0.6 of the modulation either way (about 50 mV at
       SWING 11), in the chain decks and in the model alike, so a threshold
       far beyond the limit is printed. A new project row holds the model's
       own threshold error to 12 mV, and a planted fault draws the code
       mirrors with 1 um fingers: the model's step falls from 94.7 to
       40.8 mV and its threshold error rises from 1.04 to 27.8 mV at tt
       (model testbench on a patched copy, 8 uA).
     - model_threshold_error with the fault code_mirrors_half_width (CI).
   * - DR-31 EN low is no power-down
     - serious
     - The chain with EN low drew 28 uA with CLK running at tt.
     - EN low turns off the reference follower and pulls vrefn and vrefp to
       their rails, which stops Ioff, the replica's share, the code mirrors
       and every pump source, opens the supply monitor's divider, and stops
       the clock at the CLK receiver with a NAND whose enable a latch passes
       only while CLK is low, so every clock pulse after EN is whole. The
       IREF device stays biased by the pin's own current through a level
       diode. The pfets held off at full supply are drawn at 0.18 or
       0.25 um, because at ff_hot an 0.15 um pfet leaks about 52 nA/um.
     - powerdown_current at every corner (CI); acquire, pulses and startup
       after EN rises (CI, ``make pulses``).
   * - DR-32 step_left_mv reads the ripple
     - moderate
     - acquire read hold 5.5 ns before a rising edge and just after a
       falling one, so the recorded 0.24 to 1.47 mV were the clock ripple.
     - hold is read 0.5 ns before the rising edge after READY and before the
       edge of the background sample, on successive periods.
     - acquire (CI).
   * - DR-33 core_acquire's levels chosen by supply
     - moderate
     - The core testbench picked tia's and vtrip's levels by supply alone and
       fixed vbn's current at 5 uA, so ss_hot_lv ran on ss_cold's levels.
     - The testbench takes tia, vtrip and vstep and the three bias currents
       from an operating point of the chain's own tia, stepgen and bias,
       joined to nothing in the core's circuit, at the corner of the run,
       before the transient.
     - core_threshold_error (CI); ``make crossed`` (recorded).

5. Review of the cold start
---------------------------

A testbench that raises EN 0.5 us after a 0.2 us supply ramp from 0 V found
the finding below once the macro was drawn. CI in the last column is the
whole ``bash .ci/run`` of each landing since the row was added.

.. list-table::
   :header-rows: 1
   :widths: 10 8 34 26 22

   * - Name
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR-34 cold-start reference
     - serious
     - EN 0.5 us after a 0.2 us ramp from 0 V: the IREF pin, on its own
       1 uA, settles 3.5 us late.
     - Start-up pull-up of the pin; its detector holds bias_ok.
     - ready_time_cold_start (CI).
