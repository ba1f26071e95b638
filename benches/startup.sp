* MUSCAT bias start-up from enable and from a supply ramp
* ==============================================================================
* startup.sp     Bias start-up, bias_ok and power-on reset
* ==============================================================================

.param ibg=1u

* Two copies of the analog chain share the deck. Copy a sees EN rise at 100 ns
* on a steady supply. Copy b ramps VDD from 0 over 10 us with EN tied high,
* holds it for 1 us and ramps it down again at the same rate.

* ------------------------------------------------------------------------------
* Copy a, enable edge
* ------------------------------------------------------------------------------

* vba carries the bias cell's own supply current
vdda  vdd_a 0 {vdd}
vba   vdd_a vbias_a 0

* The logic's drive inputs sit at 0, the reset state of the sequencer.

xbias_a    vbias_a 0 en_a vbp_a vbn_a bias_ok_a supply_ok_a iref_low_a bias
xiobuf_a   vdd_a 0 clk_pin_a en_pin_a swing1_pin_a swing0_pin_a data_a ready_a
+          clk_a en_a swing1_a swing0_a dec_a dec_d_a
+          0 0 0 0 0 0 preset_a coarse_a fine_a step_a iobuf
xtia_a     vdd_a 0 pd_a pd_a tia_a en_a vbp_a vrefn_a tia
xstepgen_a vdd_a 0 iref_a swing1_a swing0_a step_a en_a vbp_a vrefn_a vrefp_a
+          vstep_a vtrip_a rin_a rin_a iref_a bias_ok_a iref_low_a stepgen
xcore_a    vdd_a 0 tia_a hold_a vtrip_a vstep_a clk_a preset_a coarse_a fine_a
+          vbn_a vrefn_a vrefp_a dec_a dump_a dump_a core

cw_vbp_a   vbp_a   0 20f
cw_vbn_a   vbn_a   0 15f
cw_vrefn_a vrefn_a 0 20f
cw_vrefp_a vrefp_a 0 10f
cw_clk_a   clk_a   0 20f

cpd_a   pd_a 0 1p
ipd_a   pd_a 0 {ibg}
iiref_a 0 iref_a 1u
riref_a iref_a 0 100meg
ciref_a iref_a 0 2p

* The clock is held low, so the latch stays in precharge and the run is short.
vclk_a  clk_src_a 0 0
rclk_a  clk_src_a clk_pin_a 100
cclk_a  clk_pin_a 0 0.5p

ven_a   en_src_a 0 pwl(0 0 100n 0 101n {vdd})
ren_a   en_src_a en_pin_a 1k
rsw1_a  vdd_a swing1_pin_a 1k
rsw0_a  vdd_a swing0_pin_a 1k

cdata_a  data_a  0 50f
cready_a ready_a 0 50f

xsense_a sense_a vbp_a vdd_a vdd_a sky130_fd_pr__pfet_01v8 L=1 W=2 nf=1
+        ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
vsense_a sense_a 0 0.9

* ------------------------------------------------------------------------------
* Copy b, supply ramp with EN high
* ------------------------------------------------------------------------------

vddb  vdd_b 0 pwl(0 0 10u {vdd} 11u {vdd} 21u 0)
vbb   vdd_b vbias_b 0

xbias_b    vbias_b 0 en_b vbp_b vbn_b bias_ok_b supply_ok_b iref_low_b bias
xiobuf_b   vdd_b 0 clk_pin_b en_pin_b swing1_pin_b swing0_pin_b data_b ready_b
+          clk_b en_b swing1_b swing0_b dec_b dec_d_b
+          0 0 0 0 0 0 preset_b coarse_b fine_b step_b iobuf
xtia_b     vdd_b 0 pd_b pd_b tia_b en_b vbp_b vrefn_b tia
xstepgen_b vdd_b 0 iref_b swing1_b swing0_b step_b en_b vbp_b vrefn_b vrefp_b
+          vstep_b vtrip_b rin_b rin_b iref_b bias_ok_b iref_low_b stepgen
xcore_b    vdd_b 0 tia_b hold_b vtrip_b vstep_b clk_b preset_b coarse_b fine_b
+          vbn_b vrefn_b vrefp_b dec_b dump_b dump_b core

cw_vbp_b   vbp_b   0 20f
cw_vbn_b   vbn_b   0 15f
cw_vrefn_b vrefn_b 0 20f
cw_vrefp_b vrefp_b 0 10f
cw_clk_b   clk_b   0 20f

cpd_b   pd_b 0 1p
ipd_b   pd_b 0 {ibg}
iiref_b 0 iref_b 1u
riref_b iref_b 0 100meg
ciref_b iref_b 0 2p

vclk_b  clk_src_b 0 0
rclk_b  clk_src_b clk_pin_b 100
cclk_b  clk_pin_b 0 0.5p

ren_b   vdd_b en_pin_b 1k
rsw1_b  vdd_b swing1_pin_b 1k
rsw0_b  vdd_b swing0_pin_b 1k

cdata_b  data_b  0 50f
cready_b ready_b 0 50f

xsense_b sense_b vbp_b vdd_b vdd_b sky130_fd_pr__pfet_01v8 L=1 W=2 nf=1
+        ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
vsense_b sense_b 0 0.9

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------

.save v(vdd_a) v(en_pin_a) v(bias_ok_a) i(vsense_a) i(vba) v(vdd_b) v(supply_ok_b) i(vsense_b)
.tran 0.1n 17u 0 2n

.control
run
let started = 1
meas tran vdd_final find v(vdd_a) at=50n
let half = vdd_final / 2

* Enable edge
let iu_a = 1e6 * i(vsense_a)
meas tran iu_final avg iu_a from=1.5u to=2u
meas tran iddb_a avg i(vba) from=1.5u to=2u
let t_en = -1
meas tran t_en when v(en_pin_a)=half rise=1
let band_lo = 0.9 * iu_final
let band_hi = 1.1 * iu_final
let t_lo = -1
let t_hi = 0
meas tran t_lo when iu_a=band_lo cross=last from=100n to=2u
meas tran iu_peak max iu_a from=100n to=2u
if iu_peak > band_hi
  meas tran t_hi when iu_a=band_hi cross=last from=100n to=2u
end
if t_en < 0 | t_lo < 0 | iu_final < 0.5
  echo "error: the bias did not start from the enable edge"
  let started = 0
end
let t_ok = -1
meas tran t_ok when v(bias_ok_a)=half rise=1

* Supply ramp
let iu_b = 1e6 * i(vsense_b)
meas tran iu_final_b avg iu_b from=10.8u to=11u
let band_lo_b = 0.9 * iu_final_b
let band_hi_b = 1.1 * iu_final_b
let tb_lo = -1
let tb_hi = 0
meas tran tb_lo when iu_b=band_lo_b cross=last from=0 to=11u
meas tran iu_peak_b max iu_b from=0 to=11u
if iu_peak_b > band_hi_b
  meas tran tb_hi when iu_b=band_hi_b cross=last from=0 to=11u
end
if tb_lo < 0 | iu_final_b < 0.5
  echo "error: the bias did not start on the supply ramp"
  let started = 0
end

* Power-on reset thresholds, taken once VDD is above 0.8 V, and the highest
* supply_ok level while VDD climbs from 0.8 to 1.2 V
let ok_margin = v(supply_ok_b) - v(vdd_b)/2
let t_rise = -1
let t_fall = -1
let ok_low_max = -1
meas tran t_low when v(vdd_b)=0.8 rise=1
meas tran t_mid when v(vdd_b)=1.2 rise=1
meas tran t_rise when ok_margin=0 rise=1 from=$&t_low to=11u
meas tran t_fall when ok_margin=0 fall=1 from=11u to=17u
meas tran ok_low_max max v(supply_ok_b) from=$&t_low to=$&t_mid

if started = 0
  quit 1
end

let t_settled = max(t_lo, t_hi)
let t_start_en = 1e9 * (t_settled - t_en)
let t_start_ramp = 1e9 * max(max(tb_lo, tb_hi) - 10u, 0)
let idd_bias = 1e6 * iddb_a
echo "t_start_en_ns = $&t_start_en"
echo "t_start_ramp_ns = $&t_start_ramp"
echo "iu_ua = $&iu_final"
echo "idd_bias_ua = $&idd_bias"
if t_ok > 0
  let bias_ok_ns = 1e9 * (t_ok - t_en)
  let bias_ok_margin = 1e9 * (t_ok - t_settled)
  echo "bias_ok_ns = $&bias_ok_ns"
  echo "bias_ok_margin_ns = $&bias_ok_margin"
else
  echo "error: bias_ok did not rise"
end
if t_rise > 0
  meas tran supply_ok_rise find v(vdd_b) at=t_rise
  echo "supply_ok_rise_v = $&supply_ok_rise"
else
  echo "error: supply_ok did not rise on the ramp"
end
if t_fall > 0
  meas tran supply_ok_fall find v(vdd_b) at=t_fall
  echo "supply_ok_fall_v = $&supply_ok_fall"
else
  echo "error: supply_ok did not fall on the ramp down"
end
if ok_low_max >= 0
  let ok_low_mv = 1e3 * ok_low_max
  echo "supply_ok_low_mv = $&ok_low_mv"
else
  echo "error: supply_ok was not measured below 1.2 V"
end
.endc
.end
