* MUSCAT restart on short EN pulses in COARSE and in READY
* ==============================================================================
* pulses.sp     30 ns EN pulses, then the threshold search
* ==============================================================================

* The search waits for the READY that follows the second pulse.
.param ibg=1u tfirst=2.2u tlast=4.4u

vdd vdd 0 {vdd}

* ------------------------------------------------------------------------------
* EN
* ------------------------------------------------------------------------------

* EN rises at 100 ns and drops for 30 ns twice: 25 ns into COARSE, which
* starts near 545 ns once the clock gate has passed the first whole CLK
* pulse after EN, and at 2.1 us, after READY.
ven   en_src 0 pwl(0 0 100n 0 101n {vdd} 570n {vdd} 571n 0 600n 0 601n {vdd}
+                  2100n {vdd} 2101n 0 2130n 0 2131n {vdd})
ren   en_src en_pin 1k

.include benches/drive.inc
.include benches/chain.inc
.tran 0.5n {tlast + 1u} 0 2n
.end
