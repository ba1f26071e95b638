v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {==================================================================
bias.sch     Constant-gm bias, start-up and supply monitor
==================================================================} -420 -620 0 0 0.3 0.3 {}
T {Beta multiplier} 0 -480 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=MP1 W=2 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -330 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -300 0 0 {name=l2 lab=vbp}
C {lab_pin.sym} 20 -270 0 1 {name=l3 lab=vbp}
C {lab_pin.sym} 20 -300 0 1 {name=l4 lab=VDD}
T {vbp unit itself, so Iu is the loop current} -20 -255 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -300 0 0 {name=MP2 W=2 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -330 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 380 -300 0 0 {name=l6 lab=vbp}
C {lab_pin.sym} 420 -270 0 1 {name=l7 lab=core_gate}
C {lab_pin.sym} 420 -300 0 1 {name=l8 lab=VDD}
T {unit copy into MN1} 380 -255 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -100 0 0 {name=MN2 W=40 L=0.5 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -130 0 1 {name=l9 lab=vbp}
C {lab_pin.sym} -20 -100 0 0 {name=l10 lab=core_gate}
C {lab_pin.sym} 20 -70 0 1 {name=l11 lab=core_source}
C {lab_pin.sym} 20 -100 0 1 {name=l12 lab=VSS}
T {K = 8 fingers of MN1} -20 -55 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -100 0 0 {name=MN1 W=5 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -130 0 1 {name=l13 lab=core_gate}
C {lab_pin.sym} 380 -100 0 0 {name=l14 lab=core_gate}
C {lab_pin.sym} 420 -70 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 420 -100 0 1 {name=l16 lab=VSS}
T {gm/Id about 19/V at 5 uA, near weak inversion} 380 -55 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 100 0 0 {name=R1 W=1 L=47 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 70 0 1 {name=l17 lab=core_source}
C {lab_pin.sym} 0 130 0 1 {name=l18 lab=VSS}
C {lab_pin.sym} -20 100 0 0 {name=l19 lab=VSS}
T {15.7 kOhm for Iu = 5 uA at tt, gm R of MN1 about 1.5} -20 145 0 0 0.2 0.2 {}
T {vbn diode} 800 -480 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -300 0 0 {name=MP3 W=2 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -330 0 1 {name=l20 lab=VDD}
C {lab_pin.sym} 780 -300 0 0 {name=l21 lab=vbp}
C {lab_pin.sym} 820 -270 0 1 {name=l22 lab=vbn}
C {lab_pin.sym} 820 -300 0 1 {name=l23 lab=VDD}
T {unit copy of Iu} 780 -255 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -100 0 0 {name=MN3 W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -130 0 1 {name=l24 lab=vbn}
C {lab_pin.sym} 780 -100 0 0 {name=l25 lab=vbn}
C {lab_pin.sym} 820 -70 0 1 {name=l26 lab=VSS}
C {lab_pin.sym} 820 -100 0 1 {name=l27 lab=VSS}
T {vbn unit as a diode} 780 -55 0 0 0.2 0.2 {}
T {Enable} 1200 -480 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -370 0 0 {name=MI0p W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -400 0 1 {name=l28 lab=VDD}
C {lab_pin.sym} 1180 -370 0 0 {name=l29 lab=en}
C {lab_pin.sym} 1220 -340 0 1 {name=l30 lab=en_b}
C {lab_pin.sym} 1220 -370 0 1 {name=l31 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -230 0 0 {name=MI0n W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -260 0 1 {name=l32 lab=en_b}
C {lab_pin.sym} 1180 -230 0 0 {name=l33 lab=en}
C {lab_pin.sym} 1220 -200 0 1 {name=l34 lab=VSS}
C {lab_pin.sym} 1220 -230 0 1 {name=l35 lab=VSS}
T {minimum, drives four gates} 1180 -185 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1550 -370 0 0 {name=MP4 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1570 -400 0 1 {name=l36 lab=VDD}
C {lab_pin.sym} 1530 -370 0 0 {name=l37 lab=en}
C {lab_pin.sym} 1570 -340 0 1 {name=l38 lab=vbp}
C {lab_pin.sym} 1570 -370 0 1 {name=l39 lab=VDD}
T {vbp to VDD while off} 1530 -325 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1550 -230 0 0 {name=MN4 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1570 -260 0 1 {name=l40 lab=core_gate}
C {lab_pin.sym} 1530 -230 0 0 {name=l41 lab=en_b}
C {lab_pin.sym} 1570 -200 0 1 {name=l42 lab=VSS}
C {lab_pin.sym} 1570 -230 0 1 {name=l43 lab=VSS}
T {holds the core at zero current while off} 1530 -185 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1550 -90 0 0 {name=MN5 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1570 -120 0 1 {name=l44 lab=vbn}
C {lab_pin.sym} 1530 -90 0 0 {name=l45 lab=en_b}
C {lab_pin.sym} 1570 -60 0 1 {name=l46 lab=VSS}
C {lab_pin.sym} 1570 -90 0 1 {name=l47 lab=VSS}
T {vbn to VSS while off} 1530 -45 0 0 0.2 0.2 {}
T {Start-up} 2000 -480 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -370 0 0 {name=MP5 W=0.42 L=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -400 0 1 {name=l48 lab=VDD}
C {lab_pin.sym} 1980 -370 0 0 {name=l49 lab=en_b}
C {lab_pin.sym} 2020 -340 0 1 {name=l50 lab=kick}
C {lab_pin.sym} 2020 -370 0 1 {name=l51 lab=VDD}
T {long pull-up, 0.6 to 1.7 uA, released once the core passes it} 1980 -325 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -230 0 0 {name=MN6 W=5 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -260 0 1 {name=l52 lab=kick}
C {lab_pin.sym} 1980 -230 0 0 {name=l53 lab=core_gate}
C {lab_pin.sym} 2020 -200 0 1 {name=l54 lab=VSS}
C {lab_pin.sym} 2020 -230 0 1 {name=l55 lab=VSS}
T {copy of MN1, sinks Iu once the core runs} 1980 -185 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -90 0 0 {name=MN7 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -120 0 1 {name=l56 lab=kick}
C {lab_pin.sym} 1980 -90 0 0 {name=l57 lab=en_b}
C {lab_pin.sym} 2020 -60 0 1 {name=l58 lab=VSS}
C {lab_pin.sym} 2020 -90 0 1 {name=l59 lab=VSS}
T {no kick while off} 1980 -45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -230 0 0 {name=MN8 W=0.42 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 -260 0 1 {name=l60 lab=vbp}
C {lab_pin.sym} 2380 -230 0 0 {name=l61 lab=kick}
C {lab_pin.sym} 2420 -200 0 1 {name=l62 lab=VSS}
C {lab_pin.sym} 2420 -230 0 1 {name=l63 lab=VSS}
T {L=2 limits the kick to tens of uA, so the overshoot stays near 3x} 2380 -185 0 0 0.2 0.2 {}
T {The kick is a level, not an edge, so the core also leaves zero current on a supply ramp with en high.} 2000 -20 0 0 0.2 0.2 {}
T {bias_ok timer} 2900 -480 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 2900 -370 0 0 {name=MP6 W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2920 -400 0 1 {name=l64 lab=VDD}
C {lab_pin.sym} 2880 -370 0 0 {name=l65 lab=vbp}
C {lab_pin.sym} 2920 -340 0 1 {name=l66 lab=timer}
C {lab_pin.sym} 2920 -370 0 1 {name=l67 lab=VDD}
T {half unit, charges C1 with Iu/2} 2880 -325 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2900 -200 0 0 {name=C1 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {lab_pin.sym} 2900 -230 0 1 {name=l68 lab=timer}
C {lab_pin.sym} 2900 -170 0 1 {name=l69 lab=VSS}
T {0.5 pF, bias_ok 50 to 120 ns after the current settles} 2880 -155 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3250 -230 0 0 {name=MN9 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3270 -260 0 1 {name=l70 lab=timer}
C {lab_pin.sym} 3230 -230 0 0 {name=l71 lab=kick}
C {lab_pin.sym} 3270 -200 0 1 {name=l72 lab=VSS}
C {lab_pin.sym} 3270 -230 0 1 {name=l73 lab=VSS}
T {reset while kicking} 3230 -185 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3250 -90 0 0 {name=MN10 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3270 -120 0 1 {name=l74 lab=timer}
C {lab_pin.sym} 3230 -90 0 0 {name=l75 lab=en_b}
C {lab_pin.sym} 3270 -60 0 1 {name=l76 lab=VSS}
C {lab_pin.sym} 3270 -90 0 1 {name=l77 lab=VSS}
T {reset while off} 3230 -45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3600 -370 0 0 {name=MI1p W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 -400 0 1 {name=l78 lab=VDD}
C {lab_pin.sym} 3580 -370 0 0 {name=l79 lab=timer}
C {lab_pin.sym} 3620 -340 0 1 {name=l80 lab=timer_b}
C {lab_pin.sym} 3620 -370 0 1 {name=l81 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3600 -230 0 0 {name=MI1n W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 -260 0 1 {name=l82 lab=timer_b}
C {lab_pin.sym} 3580 -230 0 0 {name=l83 lab=timer}
C {lab_pin.sym} 3620 -200 0 1 {name=l84 lab=VSS}
C {lab_pin.sym} 3620 -230 0 1 {name=l85 lab=VSS}
T {minimum} 3580 -185 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3850 -370 0 0 {name=MI2p W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3870 -400 0 1 {name=l86 lab=VDD}
C {lab_pin.sym} 3830 -370 0 0 {name=l87 lab=timer_b}
C {lab_pin.sym} 3870 -340 0 1 {name=l88 lab=bias_ok}
C {lab_pin.sym} 3870 -370 0 1 {name=l89 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3850 -230 0 0 {name=MI2n W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3870 -260 0 1 {name=l90 lab=bias_ok}
C {lab_pin.sym} 3830 -230 0 0 {name=l91 lab=timer_b}
C {lab_pin.sym} 3870 -200 0 1 {name=l92 lab=VSS}
C {lab_pin.sym} 3870 -230 0 1 {name=l93 lab=VSS}
T {minimum, drives the logic input} 3830 -185 0 0 0.2 0.2 {}
T {Supply monitor} 0 300 0 0 0.4 0.4 {}
T {MN11 trips near the current where its Vgs is the same at tt, ss_cold and ff_hot (about 1.18 V).} 0 340 0 0 0.2 0.2 {}
T {The divider sets the trip near VDD = 1.39 V (1.24 to 1.52 V over the crossed corners), and MP7 shorts R20 once supply_ok is high.} 0 365 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 500 0 0 {name=R20 W=0.35 L=28 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 470 0 1 {name=l94 lab=VDD}
C {lab_pin.sym} 0 530 0 1 {name=l95 lab=monitor_top}
C {lab_pin.sym} -20 500 0 0 {name=l96 lab=VSS}
T {hysteresis, about 50 mV} -20 545 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 500 0 0 {name=R21 W=0.35 L=23 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 470 0 1 {name=l97 lab=monitor_top}
C {lab_pin.sym} 200 530 0 1 {name=l98 lab=divider_1}
C {lab_pin.sym} 180 500 0 0 {name=l99 lab=VSS}
T {upper divider, ratio trim} 180 545 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 500 0 0 {name=R22 W=0.35 L=22 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 470 0 1 {name=l100 lab=divider_1}
C {lab_pin.sym} 400 530 0 1 {name=l101 lab=monitor_tap}
C {lab_pin.sym} 380 500 0 0 {name=l102 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 750 0 0 {name=R30 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 720 0 1 {name=l103 lab=monitor_tap}
C {lab_pin.sym} 0 780 0 1 {name=l104 lab=divider_11}
C {lab_pin.sym} -20 750 0 0 {name=l105 lab=VSS}
T {lower divider, 47 kOhm units} -20 795 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 750 0 0 {name=R31 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 720 0 1 {name=l106 lab=divider_11}
C {lab_pin.sym} 200 780 0 1 {name=l107 lab=divider_12}
C {lab_pin.sym} 180 750 0 0 {name=l108 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 400 750 0 0 {name=R32 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 720 0 1 {name=l109 lab=divider_12}
C {lab_pin.sym} 400 780 0 1 {name=l110 lab=divider_13}
C {lab_pin.sym} 380 750 0 0 {name=l111 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 600 750 0 0 {name=R33 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 720 0 1 {name=l112 lab=divider_13}
C {lab_pin.sym} 600 780 0 1 {name=l113 lab=divider_14}
C {lab_pin.sym} 580 750 0 0 {name=l114 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 800 750 0 0 {name=R34 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 720 0 1 {name=l115 lab=divider_14}
C {lab_pin.sym} 800 780 0 1 {name=l116 lab=divider_15}
C {lab_pin.sym} 780 750 0 0 {name=l117 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1000 750 0 0 {name=R35 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000 720 0 1 {name=l118 lab=divider_15}
C {lab_pin.sym} 1000 780 0 1 {name=l119 lab=divider_16}
C {lab_pin.sym} 980 750 0 0 {name=l120 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1200 750 0 0 {name=R36 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 720 0 1 {name=l121 lab=divider_16}
C {lab_pin.sym} 1200 780 0 1 {name=l122 lab=divider_17}
C {lab_pin.sym} 1180 750 0 0 {name=l123 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1400 750 0 0 {name=R37 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1400 720 0 1 {name=l124 lab=divider_17}
C {lab_pin.sym} 1400 780 0 1 {name=l125 lab=divider_18}
C {lab_pin.sym} 1380 750 0 0 {name=l126 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1600 750 0 0 {name=R38 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 720 0 1 {name=l127 lab=divider_18}
C {lab_pin.sym} 1600 780 0 1 {name=l128 lab=divider_19}
C {lab_pin.sym} 1580 750 0 0 {name=l129 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1800 750 0 0 {name=R39 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1800 720 0 1 {name=l130 lab=divider_19}
C {lab_pin.sym} 1800 780 0 1 {name=l131 lab=divider_20}
C {lab_pin.sym} 1780 750 0 0 {name=l132 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2000 750 0 0 {name=R40 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2000 720 0 1 {name=l133 lab=divider_20}
C {lab_pin.sym} 2000 780 0 1 {name=l134 lab=VSS}
C {lab_pin.sym} 1980 750 0 0 {name=l135 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 1000 0 0 {name=R50 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 970 0 1 {name=l136 lab=VDD}
C {lab_pin.sym} 0 1030 0 1 {name=l137 lab=load_1}
C {lab_pin.sym} -20 1000 0 0 {name=l138 lab=VSS}
T {load, sets the trip current near 2 uA} -20 1045 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 1000 0 0 {name=R51 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 970 0 1 {name=l139 lab=load_1}
C {lab_pin.sym} 200 1030 0 1 {name=l140 lab=load_2}
C {lab_pin.sym} 180 1000 0 0 {name=l141 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 400 1000 0 0 {name=R52 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 970 0 1 {name=l142 lab=load_2}
C {lab_pin.sym} 400 1030 0 1 {name=l143 lab=load_3}
C {lab_pin.sym} 380 1000 0 0 {name=l144 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 600 1000 0 0 {name=R53 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 970 0 1 {name=l145 lab=load_3}
C {lab_pin.sym} 600 1030 0 1 {name=l146 lab=load_4}
C {lab_pin.sym} 580 1000 0 0 {name=l147 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 800 1000 0 0 {name=R54 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 970 0 1 {name=l148 lab=load_4}
C {lab_pin.sym} 800 1030 0 1 {name=l149 lab=load_5}
C {lab_pin.sym} 780 1000 0 0 {name=l150 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1000 1000 0 0 {name=R55 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000 970 0 1 {name=l151 lab=load_5}
C {lab_pin.sym} 1000 1030 0 1 {name=l152 lab=load_6}
C {lab_pin.sym} 980 1000 0 0 {name=l153 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1200 1000 0 0 {name=R56 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 970 0 1 {name=l154 lab=load_6}
C {lab_pin.sym} 1200 1030 0 1 {name=l155 lab=load_7}
C {lab_pin.sym} 1180 1000 0 0 {name=l156 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1400 1000 0 0 {name=R57 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1400 970 0 1 {name=l157 lab=load_7}
C {lab_pin.sym} 1400 1030 0 1 {name=l158 lab=monitor_out}
C {lab_pin.sym} 1380 1000 0 0 {name=l159 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 470 0 0 {name=MP7 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 440 0 1 {name=l160 lab=VDD}
C {lab_pin.sym} 780 470 0 0 {name=l161 lab=monitor_ok_b}
C {lab_pin.sym} 820 500 0 1 {name=l162 lab=monitor_top}
C {lab_pin.sym} 820 470 0 1 {name=l163 lab=VDD}
T {hysteresis switch} 780 515 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 500 0 0 {name=MN11 W=0.42 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 470 0 1 {name=l164 lab=monitor_out}
C {lab_pin.sym} 1380 500 0 0 {name=l165 lab=monitor_tap}
C {lab_pin.sym} 1420 530 0 1 {name=l166 lab=VSS}
C {lab_pin.sym} 1420 500 0 1 {name=l167 lab=VSS}
T {W/L 0.05, so the common-Vgs current is small} 1380 545 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 430 0 0 {name=MI3p W=4 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 400 0 1 {name=l168 lab=VDD}
C {lab_pin.sym} 1780 430 0 0 {name=l169 lab=monitor_out}
C {lab_pin.sym} 1820 460 0 1 {name=l170 lab=monitor_ok}
C {lab_pin.sym} 1820 430 0 1 {name=l171 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1800 570 0 0 {name=MI3n W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 540 0 1 {name=l172 lab=monitor_ok}
C {lab_pin.sym} 1780 570 0 0 {name=l173 lab=monitor_out}
C {lab_pin.sym} 1820 600 0 1 {name=l174 lab=VSS}
C {lab_pin.sym} 1820 570 0 1 {name=l175 lab=VSS}
T {long, so its threshold mismatch moves the trip by 5 mV rms, not 22} 1780 615 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 430 0 0 {name=MI4p W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 400 0 1 {name=l176 lab=VDD}
C {lab_pin.sym} 2080 430 0 0 {name=l177 lab=monitor_ok}
C {lab_pin.sym} 2120 460 0 1 {name=l178 lab=monitor_ok_b}
C {lab_pin.sym} 2120 430 0 1 {name=l179 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2100 570 0 0 {name=MI4n W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 540 0 1 {name=l180 lab=monitor_ok_b}
C {lab_pin.sym} 2080 570 0 0 {name=l181 lab=monitor_ok}
C {lab_pin.sym} 2120 600 0 1 {name=l182 lab=VSS}
C {lab_pin.sym} 2120 570 0 1 {name=l183 lab=VSS}
T {strong pfet, output high below 1 V} 2080 615 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 430 0 0 {name=MI5p W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 400 0 1 {name=l184 lab=VDD}
C {lab_pin.sym} 2380 430 0 0 {name=l185 lab=monitor_ok_b}
C {lab_pin.sym} 2420 460 0 1 {name=l186 lab=supply_ok}
C {lab_pin.sym} 2420 430 0 1 {name=l187 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2400 570 0 0 {name=MI5n W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 540 0 1 {name=l188 lab=supply_ok}
C {lab_pin.sym} 2380 570 0 0 {name=l189 lab=monitor_ok_b}
C {lab_pin.sym} 2420 600 0 1 {name=l190 lab=VSS}
C {lab_pin.sym} 2420 570 0 1 {name=l191 lab=VSS}
T {strong nfet, supply_ok low below 1 V} 2380 615 0 0 0.2 0.2 {}
C {capa.sym} 2900 300 0 0 {name=Cw1 value=10f lvs_ignore=open}
C {lab_pin.sym} 2900 270 0 1 {name=l192 lab=vbp}
C {lab_pin.sym} 2900 330 0 1 {name=l193 lab=VSS}
T {wire estimate} 2880 345 0 0 0.2 0.2 {}
C {capa.sym} 3100 300 0 0 {name=Cw2 value=5f lvs_ignore=open}
C {lab_pin.sym} 3100 270 0 1 {name=l194 lab=vbn}
C {lab_pin.sym} 3100 330 0 1 {name=l195 lab=VSS}
T {wire estimate} 3080 345 0 0 0.2 0.2 {}
C {capa.sym} 3300 300 0 0 {name=Cw3 value=5f lvs_ignore=open}
C {lab_pin.sym} 3300 270 0 1 {name=l196 lab=core_gate}
C {lab_pin.sym} 3300 330 0 1 {name=l197 lab=VSS}
T {wire estimate} 3280 345 0 0 0.2 0.2 {}
C {capa.sym} 3500 300 0 0 {name=Cw4 value=3f lvs_ignore=open}
C {lab_pin.sym} 3500 270 0 1 {name=l198 lab=monitor_tap}
C {lab_pin.sym} 3500 330 0 1 {name=l199 lab=VSS}
T {wire estimate} 3480 345 0 0 0.2 0.2 {}
C {capa.sym} 3700 300 0 0 {name=Cw5 value=3f lvs_ignore=open}
C {lab_pin.sym} 3700 270 0 1 {name=l200 lab=monitor_out}
C {lab_pin.sym} 3700 330 0 1 {name=l201 lab=VSS}
T {wire estimate} 3680 345 0 0 0.2 0.2 {}
C {iopin.sym} -400 -400 0 0 {name=p202 lab=VDD}
C {iopin.sym} -400 -380 0 0 {name=p203 lab=VSS}
C {ipin.sym} -400 -360 0 0 {name=p204 lab=en}
C {opin.sym} -400 -340 0 0 {name=p205 lab=vbp}
C {opin.sym} -400 -320 0 0 {name=p206 lab=vbn}
C {opin.sym} -400 -300 0 0 {name=p207 lab=bias_ok}
C {opin.sym} -400 -280 0 0 {name=p208 lab=supply_ok}
T {bias.sch     Constant-gm bias, start-up, bias_ok and power-on reset} -400 -480 0 0 0.4 0.4 {}
