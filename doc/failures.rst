.. =============================================================================
.. failures.rst     Design failures met while building MUSCAT
.. =============================================================================

MUSCAT design failures
======================

Each note gives what failed, its cause and the fix. The figures are from
schematic simulations at the named corner.

1. Transimpedance stage
-----------------------

1.1 Self-biased inverter too weak at ss_cold
   A self-biased CMOS inverter sized for gm·Rf of 20 at ss_cold draws about
   270 uA at tt, because Vthn + \|Vthp\| is near the supply at ss_cold. The stage
   became an nfet common-source amplifier with a pfet current-source load
   from the constant-gm bias.

1.2 Loop gain of a plain common-source stage
   Without a cascode and with a 12-unit load, the loop gain was 35 dB and the
   transimpedance 7 to 8 % below Rf. A cascode nfet and a 14-unit load raised
   the loop gain to about 48 dB and kept the loss under 5 % at 8 uA.

1.3 Series enable switch in the load
   A pfet switch in series with the load source dropped 28 mV and cut the
   load current by about 25 %. The stage is now powered down at the cascode
   gate instead.

2. Step generator and reference
-------------------------------

2.1 Two ports on one net
   The IREF pin and vrefn were one net with two port symbols, and xschem
   left the second port unconnected. The buffered reference of note 2.2
   makes them separate nets.

2.2 Reference kicked when the stages start
   With EN rising, the drains of about 10 pF of mirrors on vrefn moved from
   0 V to their operating points and kicked vrefn by 23 to 45 mV. The IREF
   device alone, at 1 uA, recovered in about 0.5 us, so tia drifted 45 mV
   during acquisition at ff_hot and FINE needed its extension. A source
   follower with a 10 uA resistor load now drives the mirror gates, and tia
   is within 0.2 mV of its final value 600 ns after EN at tt.

2.3 Code current lost to drain voltage
   The follower of note 2.2 raised the IREF device's drain to about 1.05 V
   while the code mirrors sat near 0.7 V. In weak inversion that cut Icode by
   6.6 % at tt and 10 % at ss_cold, and the threshold error rose to 3.8 and
   5.7 mV. A cascode diode above the IREF device and a matching cascode on
   the summed code current now hold both drains at the same voltage, and the
   error fell to 1.6 mV or less at the three corners.

3. Core
-------

3.1 Latch decisions at the default tolerance
   With ngspice's default reltol of 1e-3 the latch gave the opposite of its
   previous decision for inputs of plus or minus 1 mV, and on the offset
   bench it decided wrongly at up to 4 mV. The block benches run at reltol
   1e-5, and the chain decks that judge decisions near balance (acquire,
   offset, ramp) at 1e-4, which gave the same thresholds as 1e-5.

3.2 Unequal load on the StrongARM outputs
   The SR latch and the completion gate loaded the two StrongARM outputs
   differently, depending on their state, and decisions were wrong even with
   an ideal hold. Equal inverters now buffer both outputs.

3.3 Pump window too long
   From completion to the falling edge the window was about 19.5 ns, and fine
   steps were 0.60 to 0.63 mV at tt. A start delay after completion shortens
   the window to about 15.7 ns.

3.4 Start delay that did not fire
   A delay discharged by reference units took 17 ns or never fired, because
   125 nA cannot move its own parasitic capacitance in time. One bias unit
   discharges the ramp now.

3.5 Start delay against the supply
   With a MIM ramp capacitor the window was 14.4 ns at ss_cold and 16.4 ns at
   ff_hot, giving fine steps of 0.40 and 0.62 mV. A gate-oxide ramp capacitor
   makes the delay follow the supply, and the window is 15.5 to 15.9 ns.

3.6 Preamplifier gain at ff_hot
   The gain was 5.5 at ff_hot. A wider pair and 37 kOhm loads raised it to
   6.1, with the output common mode kept at 1.115 V at ss_cold.

4. Bias
-------

4.1 supply_ok trip spread
   The trip spread from 1.57 to 1.67 V, and lagged by 75 mV on 1 us ramps at
   ss_cold, because the trip current depended on a slow first inverter. A
   balanced first inverter and a retuned load put the trip near 1.42 V.

4.2 supply_ok at low supply
   Below 0.6 V at ss_cold the output inverters sat in subthreshold and
   supply_ok floated near 0.6 VDD. Output inverters with one strong device
   each hold it low from 0.7 V upward.

4.3 bias_ok before the current settled
   bias_ok rose 36 ns after EN while the current took 57 ns at tt. A larger
   timing capacitor and a half-unit charging source delay it.

4.4 bias_ok margin at ff_hot
   With the real stages on vbp (about 31 units), the start-up kick
   overshot 3.3 times and bias_ok led the settled current by only 13 ns at
   ff_hot. A longer kick device (L = 2 um) restores 44 ns.

5. Chain and build
------------------

5.1 Pins and buffered copies on one node
   SPICE names ignore case, so CLK and clk, EN and en were one node, and the
   EN pin sat at 0.16 V. The buffered copies are named clk_core, en_core,
   swing1_core and swing0_core in the chain, and the pin nets of the block
   benches carry a pin\_ prefix. The preamp and cpump benches had the same
   fault until their rerun, which moved the latch resolve time from 0.48 to
   0.39 ns at tt and the pump steps by less than 0.02 mV.

5.2 Commented port continuation
   xschem writes a long top-level port list on a second line that starts
   with ``*+``, and the netlist rule restored only the first line, so iobuf
   had too few ports. The rule now restores the continuation lines too.

6. Review repairs and crossed corners
-------------------------------------

6.1 Droop read at opposite clock phases
   hold_droop read hold at READY + 0.1 us and READY + 10 us, 247.5 clock
   periods apart, and reported -1.15 mV at tt, 85 C. That figure was the
   clock-rate ripple on hold, not droop. Both ends are now read 0.5 ns before
   a rising edge of the core's clock, 250 periods apart, and the same corner
   gives +0.0025 mV (droop at tt, 85 C, extracted core).

6.2 Reference follower loop with a small pad
   With the bench's 2 pF on IREF the follower loop had 79.5 deg of margin at
   ss_cold, but with a 0.3 pF pad only 40.9 deg (tia_loop at ss_cold, 1 uA,
   schematic). A 0.5 pF MIM capacitor on the reference node raises it to
   67.0 deg.

6.3 supply_ok at the crossed corners
   At ss, -40 C with low resistors supply_ok rose at 1.58 V on the 10 us
   ramp, 40 mV below the lowest supply, and a 10-sample mismatch run of the
   monitor alone (DC sweep, fixed seeds) gave 22 mV rms. Most of the spread
   came from the minimum-size output inverter, whose threshold sets the trip
   current. The inverter is now L = 1 um (5 mV rms), and the divider trips
   about 30 mV lower. The DC trip spans 1.24 to 1.52 V over the locked and
   crossed corners, and 1.37 to 1.42 V at the locked ones.

6.4 Ramp-down window past the end of the run
   At ff, 85 C with high resistors supply_ok fell below 1.19 V, after the
   startup deck's window and run had ended at 15 us, so the deck reported
   that supply_ok never fell. The run and the window now end at 17 us.

6.5 Operating point lost between ac analyses
   Three further ac analyses for the output impedances made the operating
   point of tia_loop fail at tt (gmin and source stepping both failed, with
   the READY driver's node singular). The replica's and vtrip's impedances
   come from DC sweeps now, and only the TIA's needs an ac run.

6.6 Figures lost with the next analysis
   A meas result belongs to the plot of its analysis, so an echo placed
   after the next analysis found no such variable and the run was void.
   Each figure is printed right after its measurement.

6.7 Generated device cells not saved
   The first layout scripts saved only their own cell, so a .mag that placed
   kit devices could not be read again from build/layout. The shared finish
   procedure writes every cell in memory.

7. Model, logic and flow
------------------------

7.1 Bias diodes of the core's testbench
   core_acquire fed vrefn and vrefp through diodes of one 16 um finger,
   while stepgen's reference devices have eight 2 um fingers. The kit bins
   its models by finger width, so the pump sources were biased off: the
   model bench's core deck measured coarse steps of 4.5 mV up and 2.0 mV
   down at tt with that geometry, against 2.5 and 2.6 mV with 2 um fingers.
   The testbench diodes now have eight 2 um fingers.

7.2 Solver tolerance with the logic on transistors
   With the sequencer on standard cells, the supply testbench at the default
   reltol of 1e-3 stepped over the latch's decisions, because the cells set
   no breakpoints at the clock edges as the d_cosim bridges do. COARSE
   pumped hold 13 mV past tia, a second COARSE followed and READY came at
   2.39 us, too late for the supply window. At 1e-4, the tolerance of the
   other chain testbenches, the decisions match those of d_cosim cycle by
   cycle and READY rises at 1.267 us at tt.

7.3 tia still settling in COARSE
   The first model took tia as settled once SETTLE ended, and its loop did
   not follow the chain's. In the chain, tia is 2.1 mV below its final level
   at the first COARSE decision and about 0.85 mV below it when FINE starts
   (tt, 1 uA), and hold's bottom plates follow at about half of that. The
   model now takes tia's trajectory from a chain run with the controls from
   sources (the model bench's settle deck).

7.4 Fine steps of the drawn core
   The model bench's core deck, on the extracted core, measures fine steps
   of 0.73 mV up and 0.38 mV down at tt, 0.54 and 0.31 mV at ss_cold and
   0.92 and 0.45 mV at ff_hot, outside the 0.4 to 0.6 mV of each direction
   that the plan allows. The bang-bang residue that this leaves at freeze is
   -0.60 to +0.31 mV in the model over the three corners and both
   backgrounds (``make swing_model``, ``results/swing_model.txt``), at the
   0.6 mV budget line, and no retry was seen. The steps stood in the
   pending list until note 8.1.

7.5 Marker edges that made the solver ring
   After the four remaining schematics were redrawn, with their netlists
   unchanged but their devices in another order, tia_loop read the replica's
   preset margin as -24.9 deg at tt, 12 uA and -17.3 deg at ss_cold, 1 uA
   (CI of 67f4394). The window markers switched in 10 ps, which forced time
   steps so short that the trapezoidal rule rang by 15 mV on vstep for 20 ps
   at the step, and the overshoot reading took that spike as the peak. The
   markers now have the 1 ns edges of the steps they bound, and the margins
   read 70.9 to 73.5 deg at the three corners.

7.6 Planted fault with two labels on one net
   The first patch of the replica fault wired across Rr2 and left the tap's
   label in place, so the net carried two labels and xschem stopped with
   exit status 10. signoff counted the failed build as no catch. The patch
   now removes the tap's label with the resistor.

8. Drawn pump, power-down and threshold search
----------------------------------------------

The figures of this section come from ``signoff sim`` on the extracted core
with the schematic chain, one bench at one corner, unless a note says
otherwise.

8.1 Fine down step lost to the steering switches' mismatch
   At ss_cold the fine-down steering nfets have their gates at 1.62 V and
   their drains near 0.95 V, so they are saturated and the source node df
   sits a threshold below the gate. The minimum-size pair differed by about
   44 mV in threshold, and with about 9.6 fF on df the one-unit fine current
   slewed it at 13 mV/ns, so in sample 10 of the mismatch run df was still
   moving when the 12 ns window closed and hold received almost nothing
   (0.078 mV). The switches are longer and matched, the source wiring is
   shorter, and the fine sources have two units.

8.2 Pump window set by the start delay
   The window opened after a delay from a ramp starved by vbn and closed at
   the falling clock edge, so it lasted 10.8 to 13.4 ns over mismatch at
   ss_cold, and each step also moved with the MIM capacitance of hold by
   about 12 % over the corners. The window now closes when 24 vrefp units
   have charged a MIM ramp to an inverter's trip, so each step is a ratio of
   MIM capacitors and mirror currents. The nominal steps stay within 6 % over
   the corners.

8.3 Pump window too long on the extraction
   The first MIM timer gave 15 ns windows and 0.9 mV fine steps on the
   extraction, because the comparator's gate and Miller capacitance and the
   wiring put about 11 fF on the ramp node beside the MIM capacitor. The
   timer current was doubled to 24 units and the capacitor sized on the
   extraction, so the MIM share of the ramp stays high.

8.4 Timer shorted to VSS in LVS
   The ramp capacitor's bottom-plate contact strip reaches metal4, so the
   timer's metal4 link shorted its ramp node to VSS. The link now enters the
   top plate from above.

8.5 Stale core cell in the layout build
   layout/core.tcl added build/layout to Magic's search path before it
   loaded the core cell, so a core.mag left by an earlier build was loaded
   and the new wiring drawn over the old. The cell is now loaded first.

8.6 Supply monitor that held itself on
   Switching only the divider resistor left the hysteresis pfet feeding the
   divider from VDD, so once supply_ok was high the monitor kept itself on
   and drew 6.4 uA with EN low at tt. The hysteresis pfet is now fed from
   the switched node.

8.7 Leakage of short pfets at ff_hot
   With every branch gated, ff_hot still drew 2.10 uA with EN low, because
   the ff model's 0.15 um pfet leaks about 52 nA/um at 85 C and 1.98 V,
   against 2.5 nA/um at 0.18 um and 2.6 pA/um at 0.25 um. iobuf's pfets that
   sit off at full supply are drawn at 0.18 um and the power-down switches at
   0.25 um, which gives 0.56 uA. The core's 0.15 um pfets give 0.53 uA of
   that.

8.8 Clock gate's latch too strong, then too weak
   A keeper of L = 1 um held the enable latch at 0.45 V at ss_cold, so the
   clock never started (scratch run of iobuf). With an L = 4 um keeper, an
   EN edge within about 10 ps of a rising CLK edge left the latch half way
   for 10 ns and made clock pulses of 5 to 9 ns. The latch now has clocked
   feedback that closes while CLK is high and resolves within 1 ns.

8.9 IREF pin parked too high in power-down
   With the IREF device alone carrying the pin's current while EN was low,
   the pin sat 74 to 82 mV above its level in use, and vrefn was still
   3.8 mV high 300 ns after EN at ss_cold. A level diode near the follower's
   current density now holds the pin within 20 mV of its level in use.

8.10 Monitor thresholds moved by its switch
   The first supply switch of the monitor (6 um, L = 0.25 um) raised
   supply_ok's thresholds by 3.7 and 5.6 mV. A 12 um switch and a divider
   resistor 1 um shorter bring them back within 0.6 mV.

8.11 Comparisons that wrote files
   In ngspice's control language ``<`` and ``>`` redirect output, so
   ``let d = x > level`` wrote a file named level and set nothing. The
   search uses ``gt``, ``lt``, ``ge``, ``and`` and ``not``.

8.12 A failed step that left old values
   A failed analysis or a failed ``let`` keeps the old vectors and the
   control block goes on, so a broken trial run wrote a plausible table of
   12 decisions. Every stop is checked to have been reached and every
   reading to have been taken, the block declares the search done only on a
   condition that a missing vector makes false, and the measurement code
   checks every decision against the waveform.

8.13 Stop times rounded to six digits
   A stop time reaches ngspice as text of six significant digits, so a stop
   at 15.5 ns past an edge would round by 0.5 ns at 100 us. The stops fall
   on whole nanoseconds, 11 ns after the bench clock's rising edge.

8.14 Search below zero photocurrent
   A fixed range of 2.4 uA either way reached -0.65 uA on SWING 00 at 1 uA,
   outside the model's levels sweep, and the first model run failed. The
   range is 0.6 of the modulation either way, which keeps every code
   between 0.85 and 12.4 uA at 1 and 8 uA of background.

8.15 A comment that opened a control block
   A comment line in the shared search file that read "in a .control block"
   was taken by the deck reader for the start of a control section, and
   every chain run stopped with a nesting error. The comment was reworded.

8.16 Vectors lost with the operating point's plot
   The core testbench runs an operating point before the transient, so the
   search's vectors were made in the operating point's plot and could not be
   seen once the transient's plot became current. The testbench returns to
   the constant plot before the search starts.

8.17 vrefp too slow after EN
   With the pump's sources and timer at 38 pfet units of L = 4 um on vrefp,
   about 3 pF of gate, the 1 uA of vrefp's diode needed 1.3 to 1.6 us after
   EN to bring vrefp down from VDD, where the power-down leaves it. COARSE
   and FINE ran with the up sources and the timer off, and acquire at
   ss_cold, 1 uA gave READY at 2.33 us after two retries
   (``make mismatch_corners`` on the merged design, not kept). A 150 kOhm
   res_high_po strip, switched on while EN is high and bias_ok still low,
   now pulls vrefp down, and the diode settles the rest before COARSE.

8.18 Bench inductor that stalled a transient
   tia_loop holds the frozen hold at its level through 1e12 H for the ac
   cases. In the preset case's transient that inductor made the first time
   steps singular at ss, 85 C, 1.62 V and at ff, 85 C with high passives
   (``make crossed``: timestep too small at 0.3 fs), so tia_loop gave no
   figure there. The preset case now shrinks the inductor to 1 nH and opens
   a bench switch in series with it 1 ns into the run, after the operating
   point has set hold. At 1 uA the two crossings then give pm_deg of 67.5
   and 65.5 deg (``signoff sim`` of ``benches/crossed.toml``), and at
   ss_cold the data, replica, dump and IREF margins are unchanged.
   The replica's preset step read 72.3 deg with the inductor and shows no
   overshoot without it (76.35 deg, the bound at critical damping).

9. Drawn tia, stepgen and bias
------------------------------

The figures of this section come from each block's bench on its own
extraction at tt, run while the block was drawn.

9.1 Start-up slowed by the bias block's tracks
   The first track order of the drawn bias block ran each stage's input
   beside its output and the start-up kick beside en_b, and the block
   started 137 ns after EN at tt against 90 ns on the schematic, because
   the kick node charges from about 1 uA. The tracks were reordered and the
   timer's reset device moved beside the kick devices, which gave 118 ns.
   The rest is the kick node's own wiring, and every corner meets 300 ns
   (159 ns at ss_cold, ``make drawn``).

9.2 Replica margin lost to the Ioff/2 drain bus
   On the extraction, rin carries about 74 fF, mostly the 104 um drain bus
   of the replica's Ioff/2 mirror, against the schematic's 5 fF estimate,
   and the replica loop's margin fell from about 100 to 80 to 84 deg. The
   row holds with margin, so the bus was left as drawn. The chain still uses
   the schematic's estimate until it simulates the drawn blocks.

9.3 A resume that stalled after the first stop
   Once Rf was split into units, the new device instances drew other
   mismatch, and in CI of 5e72050 acquire at tt, 1 uA, sample 3 and offset
   at tt, sample 7 stopped short of their second stop with no figure. With
   KLU, ngspice reports the first stop of every run as a failed iteration
   and lowers the XSPICE devices' trtol, and in these two samples the resume
   from that first stop, taken during the acquisition, could not go on.
   Without KLU the same deck ran through. The threshold search now takes
   its first stop at 2 ns, before anything switches, and both samples run
   (acquire at tt with 3 samples and offset at tt with 7, ``signoff sim``
   at 8f42b5a), with the nominal figures and the offsets of the other
   samples unchanged within 0.03 mV.

10. Cold start
--------------

The figures of this section come from the coldstart testbench (EN 0.5 us
after a 0.2 us supply ramp from 0 V, extracted core, schematic chain), run
with ``signoff sim`` at tt, ss_cold and ff_hot on 1 and 8 uA. The runs
before 12764d1 used netlists of stepgen and bias patched by hand before the
schematics were drawn.

10.1 READY late after a cold start
   With every node at 0 V the IREF pin charged on its own 1 uA into the
   source's 2 pF and the pin's 0.5 pF, about 0.4 V/us, and reached its
   working level of 1.2 to 1.5 V some 3.5 us after the supply. The
   sequencer waited for supply_ok and bias_ok alone, which rose within
   0.5 us, so SETTLE, COARSE and FINE ran with Ioff, the replica's share,
   the code current and the pump sources near zero, and COARSE chased tia
   when the reference arrived: READY came 5.77 us (1 uA) and 5.81 us (8 uA)
   after EN at tt (0d2bc75). No testbench had raised EN soon after a cold
   start: acquire, packet and pulses start from an operating point with
   the pin already at its level, and the ramps of ``make ramps`` were 10 and
   100 us long. stepgen now pulls the pin up while a copy of the IREF device
   carries less than about half of IREF, and the same signal, iref_low,
   holds the bias_ok timer in reset.

10.2 A pull-up that overshoots into SETTLE
   The first pull-up, four vbp units switched off by the detector, ended
   0.2 to 0.3 us after EN, but the detector sees vgate, which lags the pin
   through the follower, and its drain falls slowly, so the pin overshot
   by about 0.1 V and tia by several hundred millivolts. The sequencer
   left SETTLE at its eighth cycle while tia was still settling (preset_mv
   18.7 mV at tt), and READY came 2.53 us after EN at tt and 3.61 us at
   ss_cold with 2 and 4 returns to COARSE. With iref_low holding the timer,
   which charged C1 with half a unit, tt gave 1.45 to 1.73 us, the latter
   with one return, depending on the detector's load. The timer now charges
   C1 with a quarter unit, so bias_ok comes 180 to 360 ns after EN on a
   warm start, inside SETTLE's 8 cycles, and more than 0.1 us after the
   pull-up ends: 1.41 us at tt, 1.53 us at ss_cold and 1.33 to 1.37 us at
   ff_hot, no return to COARSE (12764d1).

10.3 One mismatch sample late at ff_hot (open)
   ``make coldstart_mismatch`` ran the cold start with 10 fixed-seed
   samples at ss_cold and at ff_hot on 1 uA. Nineteen samples raised READY
   1.33 to 1.69 us after EN with no return to COARSE, but ff_hot sample 10
   needed two and came at 2.167 us. At ff_hot SETTLE ends about 0.1 us after
   the pull-up, the shortest wait of the timer over the corners, while the
   pin still settles from its overshoot at the largest nVt: tia is 12 to
   14 mV above its final level in every ff_hot sample and within 0.6 mV only
   0.4 us later, and in this sample FINE did not find its four reversals
   while tia drifted. A wait after the pull-up that does not shorten at
   ff_hot is not built yet; the case stands in the pending list.
