* ==============================================================================
* muscat_gates.sp     MUSCAT slicer with its sequencer on standard cells
* ==============================================================================

.include spice/muscat_analog.sp
.include build/flow/sequencer.spice

.subckt muscat VDD VSS PD IREF CLK EN SWING1 SWING0 DATA READY

xanalog VDD VSS PD IREF CLK EN SWING1 SWING0 DATA READY
+       clk_core en_core dec_d bias_ok supply_ok preset_d coarse_d fine_d step_d ready_d
+       data_d
+       muscat_analog

* ------------------------------------------------------------------------------
* Sequencer
* ------------------------------------------------------------------------------

* The routed netlist of the stock flow, written by muscat.gates, draws its
* own supply current from VDD.
xsequencer clk_core en_core supply_ok bias_ok dec_d preset_d coarse_d fine_d step_d
+          ready_d data_d VDD VSS
+          sequencer

.ends muscat
