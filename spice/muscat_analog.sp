* ==============================================================================
* muscat_analog.sp     MUSCAT analog chain, every block as transistors
* ==============================================================================

.subckt muscat_analog VDD VSS PD IREF CLK EN SWING1 SWING0 DATA READY
+ clk_core en_core dec_d bias_ok supply_ok preset_d coarse_d fine_d step_d ready_d data_d

* ------------------------------------------------------------------------------
* Blocks
* ------------------------------------------------------------------------------

* The loop-break ports are tied here: fb to pd, rfb to rin, ifb to IREF, dfb
* to dump.
* Buffered copies of the pins carry a suffix because SPICE names ignore case.
xtia     VDD VSS PD PD tia en_core vbp vrefn tia
xstepgen VDD VSS IREF swing1_core swing0_core step en_core vbp vrefn vrefp vstep vtrip
+        rin rin IREF bias_ok iref_low stepgen
xcore    VDD VSS tia hold vtrip vstep clk_core preset coarse fine vbn vrefn vrefp dec
+        dump dump core
xbias    VDD VSS en_core vbp vbn bias_ok supply_ok iref_low bias
xiobuf   VDD VSS CLK EN SWING1 SWING0 DATA READY clk_core en_core swing1_core swing0_core
+        dec dec_d preset_d coarse_d fine_d step_d ready_d data_d preset coarse fine step
+        iobuf

* ------------------------------------------------------------------------------
* Wire loads between blocks (estimates, dropped once the core is drawn)
* ------------------------------------------------------------------------------

cw_tia    tia    VSS 15f
cw_vstep  vstep  VSS 10f
cw_vtrip  vtrip  VSS 10f
cw_vbp    vbp    VSS 20f
cw_vbn    vbn    VSS 15f
cw_vrefn  vrefn  VSS 20f
cw_vrefp  vrefp  VSS 10f
cw_clk    clk_core VSS 20f
cw_dec    dec    VSS 5f

.ends muscat_analog
