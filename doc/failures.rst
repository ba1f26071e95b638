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
   270 uA at tt, because Vthn + |Vthp| is near the supply at ss_cold. The stage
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
