* ==============================================================================
* muscat_sequencer.sp     MUSCAT slicer around its chain, sequencer in d_cosim
* ==============================================================================

.subckt muscat VDD VSS PD IREF CLK EN SWING1 SWING0 DATA READY

xanalog VDD VSS PD IREF CLK EN SWING1 SWING0 DATA READY
+       clk_core en_core dec_d bias_ok supply_ok preset_d coarse_d fine_d step_d ready_d
+       data_d
+       muscat_analog

* ------------------------------------------------------------------------------
* Sequencer
* ------------------------------------------------------------------------------

* d_cosim takes the first node of a vector as its most significant bit, so
* both vectors are listed from bit 4 or 5 down to bit 0.
aread  [dec_d bias_ok supply_ok en_core clk_core] [dec_l bias_l supply_l en_l clk_l]
+      muscat_read
aseq   [dec_l bias_l supply_l en_l clk_l] [data_l ready_l step_l fine_l coarse_l preset_l]
+      muscat_sequencer
adrive [data_l ready_l step_l fine_l coarse_l preset_l]
+      [data_d ready_d step_d fine_d coarse_d preset_d] muscat_drive

.model muscat_read      adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=0.1n fall_delay=0.1n)
.model muscat_drive     dac_bridge(out_low=0 out_high={vdd} t_rise=0.2n t_fall=0.2n)
.model muscat_sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer.vvp"]

.ends muscat
