MUSCAT model: levels, replica steps, output impedances and noise of the chain
* ==============================================================================
* levels.sp     Operating points, steps and noise for the loop model
* ==============================================================================

.param ibg=1u

.include spice/muscat_analog.sp

* ------------------------------------------------------------------------------
* Supplies and pins
* ------------------------------------------------------------------------------

* SPICE names ignore case, so pin nets carry a pin_ prefix to stay apart from
* iobuf's buffered copies.
Vdd      VDD      0        {vdd}

Iiref    0        pin_iref DC 1u
Riref    pin_iref 0        100meg
Ciref    pin_iref 0        2p

Ven      en_src   0        {vdd}
Ren      en_src   pin_en   1k
Vswing1  sw1_src  0        {vdd}
Rswing1  sw1_src  pin_sw1  1k
Vswing0  sw0_src  0        {vdd}
Rswing0  sw0_src  pin_sw0  1k
Vclk     clk_src  0        0
Rclk     clk_src  pin_clk  100
Cclk     pin_clk  0        0.5p
Cdata    pin_data 0        50f
Cready   pin_rdy  0        50f

* logic outputs: frozen, pumps idle, step off until the step cases
Vpreset  preset_d 0        0
Vcoarse  coarse_d 0        0
Vfine    fine_d   0        0
Vstepd   step_d   0        0
Vreadyd  ready_d  0        0
Vdatad   data_d   0        0

* ------------------------------------------------------------------------------
* Chain
* ------------------------------------------------------------------------------

Xanalog  VDD 0 pd pin_iref pin_clk pin_en pin_sw1 pin_sw0 pin_data pin_rdy
+        clk_core en_core dec_d bias_ok supply_ok preset_d coarse_d fine_d step_d ready_d
+        data_d muscat_analog

* Frozen hold has no DC path, so the operating point would put it anywhere.
* It is held at tia's level, the balance the noise is referred to, through
* 1e12 H, which is open above 1 Hz.
Ehold    hold_dc  0        xanalog.tia 0 1
Lhold    hold_dc  xanalog.hold 1e12

* photodiode
Ipd      pd       0        DC {ibg} AC 1
Cpd      pd       0        1p

* output impedance probes
Izt      0        xanalog.tia   DC 0 AC 0
Izs      0        xanalog.vstep DC 0 AC 0
Izv      0        xanalog.vtrip DC 0 AC 0

.control
save all @m.xanalog.xbias.xmn3.msky130_fd_pr__nfet_01v8[id]
+ @m.xanalog.xstepgen.xmref.msky130_fd_pr__nfet_01v8[id]
+ @m.xanalog.xstepgen.xmprefp.msky130_fd_pr__pfet_01v8[id]

* ------------------------------------------------------------------------------
* Operating point at the background, step off
* ------------------------------------------------------------------------------

op
let vdd_v = v(VDD)
set vdd_text = $&vdd_v
let tia_bg = v(xanalog.tia)
let trip = v(xanalog.vtrip)
let vstep_off = v(xanalog.vstep)
let vbn = v(xanalog.vbn)
let i_vbn = @m.xanalog.xbias.xmn3.msky130_fd_pr__nfet_01v8[id]
let i_vrefn = @m.xanalog.xstepgen.xmref.msky130_fd_pr__nfet_01v8[id]
let i_vrefp = -@m.xanalog.xstepgen.xmprefp.msky130_fd_pr__pfet_01v8[id]
echo "tia_bg_v = $&tia_bg"
echo "trip_v = $&trip"
echo "vstep_off_v = $&vstep_off"
echo "vbn_v = $&vbn"
echo "i_vbn_a = $&i_vbn"
echo "i_vrefn_a = $&i_vrefn"
echo "i_vrefp_a = $&i_vrefp"

* ------------------------------------------------------------------------------
* Replica step at each SWING code
* ------------------------------------------------------------------------------

alter Vstepd dc = $vdd_text
alter Vswing1 dc = 0
alter Vswing0 dc = 0
op
let vs = v(xanalog.vstep)
echo "vstep_code0_v = $&vs"
alter Vswing0 dc = $vdd_text
op
let vs = v(xanalog.vstep)
echo "vstep_code1_v = $&vs"
alter Vswing1 dc = $vdd_text
alter Vswing0 dc = 0
op
let vs = v(xanalog.vstep)
echo "vstep_code2_v = $&vs"
alter Vswing0 dc = $vdd_text
op
let vs = v(xanalog.vstep)
let vt = v(xanalog.vtrip)
echo "vstep_code3_v = $&vs"
echo "trip_step_v = $&vt"
alter Vstepd dc = 0

* ------------------------------------------------------------------------------
* tia against the photocurrent
* ------------------------------------------------------------------------------

dc Ipd 0 12.5u 0.25u
set wr_singlescale
set wr_vecnames
let tia = v(xanalog.tia)
wrdata model_tia.dat tia

* ------------------------------------------------------------------------------
* Output impedances: tia at 25 MHz, the replica and vtrip at 1 kHz
* ------------------------------------------------------------------------------

alter Ipd acmag = 0
alter Izt acmag = 1
ac lin 1 25meg 25meg
let z = mag(v(xanalog.tia))
echo "z_tia_ohm = $&z"
alter Izt acmag = 0
alter Izs acmag = 1
ac lin 1 1k 1k
let z = mag(v(xanalog.vstep))
echo "z_vstep_ohm = $&z"
alter Izs acmag = 0
alter Izv acmag = 1
ac lin 1 1k 1k
let z = mag(v(xanalog.vtrip))
echo "z_vtrip_ohm = $&z"
alter Izv acmag = 0
alter Ipd acmag = 1

* ------------------------------------------------------------------------------
* Noise spectra, referred to the photocurrent
* ------------------------------------------------------------------------------

* The photodiode's shot noise is added from the transfer of each spectrum.
* tia minus hold is the preamplifier's input, where the noise that tia and
* hold share through the bias lines cancels.
noise v(xanalog.tia) Ipd dec 20 10k 10g
setplot previous
let f = frequency
let onoise = onoise_spectrum
let inoise = inoise_spectrum
wrdata model_noise_tia.dat onoise inoise
noise v(xanalog.hold) Ipd dec 20 10k 10g
setplot previous
let onoise = onoise_spectrum
let inoise = inoise_spectrum
wrdata model_noise_hold.dat onoise inoise
noise v(xanalog.tia, xanalog.hold) Ipd dec 20 10k 10g
setplot previous
let onoise = onoise_spectrum
let inoise = inoise_spectrum
wrdata model_noise_input.dat onoise inoise
noise v(xanalog.xcore.pon, xanalog.xcore.pop) Ipd dec 20 10k 10g
setplot previous
let onoise = onoise_spectrum
let inoise = inoise_spectrum
wrdata model_noise_preamp.dat onoise inoise
echo "levels bench: done"
.endc
.end
