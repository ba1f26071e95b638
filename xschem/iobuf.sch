v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {==================================================================
iobuf.sch     Pin buffers and logic drivers
==================================================================} -420 -620 0 0 0.3 0.3 {}
T {Pin receivers} 0 -320 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -170 0 0 {name=M01p W=3 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -200 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -170 0 0 {name=l2 lab=CLK}
C {lab_pin.sym} 20 -140 0 1 {name=l3 lab=clk_b}
C {lab_pin.sym} 20 -170 0 1 {name=l4 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 -30 0 0 {name=M01n W=1.2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -60 0 1 {name=l5 lab=clk_b}
C {lab_pin.sym} -20 -30 0 0 {name=l6 lab=CLK}
C {lab_pin.sym} 20 0 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 20 -30 0 1 {name=l8 lab=VSS}
T {light on the pin, drives the 17 um stage} -20 15 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -170 0 0 {name=M02p W=12 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -200 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 180 -170 0 0 {name=l10 lab=clk_b}
C {lab_pin.sym} 220 -140 0 1 {name=l11 lab=clk_core}
C {lab_pin.sym} 220 -170 0 1 {name=l12 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 -30 0 0 {name=M02n W=5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -60 0 1 {name=l13 lab=clk_core}
C {lab_pin.sym} 180 -30 0 0 {name=l14 lab=clk_b}
C {lab_pin.sym} 220 0 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 220 -30 0 1 {name=l16 lab=VSS}
T {80 fF of clock gates and wire, edges 130 ps at tt} 180 15 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -170 0 0 {name=M11p W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -200 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 380 -170 0 0 {name=l18 lab=EN}
C {lab_pin.sym} 420 -140 0 1 {name=l19 lab=en_b}
C {lab_pin.sym} 420 -170 0 1 {name=l20 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 -30 0 0 {name=M11n W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -60 0 1 {name=l21 lab=en_b}
C {lab_pin.sym} 380 -30 0 0 {name=l22 lab=EN}
C {lab_pin.sym} 420 0 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 420 -30 0 1 {name=l24 lab=VSS}
T {minimum pin load} 380 15 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -170 0 0 {name=M12p W=1.68 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -200 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} 580 -170 0 0 {name=l26 lab=en_b}
C {lab_pin.sym} 620 -140 0 1 {name=l27 lab=en_core}
C {lab_pin.sym} 620 -170 0 1 {name=l28 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 -30 0 0 {name=M12n W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -60 0 1 {name=l29 lab=en_core}
C {lab_pin.sym} 580 -30 0 0 {name=l30 lab=en_b}
C {lab_pin.sym} 620 0 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 620 -30 0 1 {name=l32 lab=VSS}
T {about 20 fF of enable gates} 580 15 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -170 0 0 {name=M21p W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -200 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} 780 -170 0 0 {name=l34 lab=SWING1}
C {lab_pin.sym} 820 -140 0 1 {name=l35 lab=swing1_b}
C {lab_pin.sym} 820 -170 0 1 {name=l36 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 -30 0 0 {name=M21n W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -60 0 1 {name=l37 lab=swing1_b}
C {lab_pin.sym} 780 -30 0 0 {name=l38 lab=SWING1}
C {lab_pin.sym} 820 0 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 820 -30 0 1 {name=l40 lab=VSS}
T {minimum pin load} 780 15 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -170 0 0 {name=M22p W=1.68 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -200 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} 980 -170 0 0 {name=l42 lab=swing1_b}
C {lab_pin.sym} 1020 -140 0 1 {name=l43 lab=swing1_core}
C {lab_pin.sym} 1020 -170 0 1 {name=l44 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -30 0 0 {name=M22n W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -60 0 1 {name=l45 lab=swing1_core}
C {lab_pin.sym} 980 -30 0 0 {name=l46 lab=swing1_b}
C {lab_pin.sym} 1020 0 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 1020 -30 0 1 {name=l48 lab=VSS}
T {code switches, static} 980 15 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -170 0 0 {name=M31p W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -200 0 1 {name=l49 lab=VDD}
C {lab_pin.sym} 1180 -170 0 0 {name=l50 lab=SWING0}
C {lab_pin.sym} 1220 -140 0 1 {name=l51 lab=swing0_b}
C {lab_pin.sym} 1220 -170 0 1 {name=l52 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -30 0 0 {name=M31n W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -60 0 1 {name=l53 lab=swing0_b}
C {lab_pin.sym} 1180 -30 0 0 {name=l54 lab=SWING0}
C {lab_pin.sym} 1220 0 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 1220 -30 0 1 {name=l56 lab=VSS}
T {minimum pin load} 1180 15 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -170 0 0 {name=M32p W=1.68 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -200 0 1 {name=l57 lab=VDD}
C {lab_pin.sym} 1380 -170 0 0 {name=l58 lab=swing0_b}
C {lab_pin.sym} 1420 -140 0 1 {name=l59 lab=swing0_core}
C {lab_pin.sym} 1420 -170 0 1 {name=l60 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -30 0 0 {name=M32n W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -60 0 1 {name=l61 lab=swing0_core}
C {lab_pin.sym} 1380 -30 0 0 {name=l62 lab=swing0_b}
C {lab_pin.sym} 1420 0 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 1420 -30 0 1 {name=l64 lab=VSS}
T {code switches, static} 1380 15 0 0 0.2 0.2 {}
T {Decision receiver} 1600 -320 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -170 0 0 {name=M41p W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -200 0 1 {name=l65 lab=VDD}
C {lab_pin.sym} 1580 -170 0 0 {name=l66 lab=dec}
C {lab_pin.sym} 1620 -140 0 1 {name=l67 lab=dec_d_b}
C {lab_pin.sym} 1620 -170 0 1 {name=l68 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -30 0 0 {name=M41n W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -60 0 1 {name=l69 lab=dec_d_b}
C {lab_pin.sym} 1580 -30 0 0 {name=l70 lab=dec}
C {lab_pin.sym} 1620 0 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 1620 -30 0 1 {name=l72 lab=VSS}
T {one small gate on dec} 1580 15 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -170 0 0 {name=M42p W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -200 0 1 {name=l73 lab=VDD}
C {lab_pin.sym} 1780 -170 0 0 {name=l74 lab=dec_d_b}
C {lab_pin.sym} 1820 -140 0 1 {name=l75 lab=dec_d}
C {lab_pin.sym} 1820 -170 0 1 {name=l76 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -30 0 0 {name=M42n W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -60 0 1 {name=l77 lab=dec_d}
C {lab_pin.sym} 1780 -30 0 0 {name=l78 lab=dec_d_b}
C {lab_pin.sym} 1820 0 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 1820 -30 0 1 {name=l80 lab=VSS}
T {logic input only} 1780 15 0 0 0.2 0.2 {}
T {Control drivers} 2000 -320 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -170 0 0 {name=M51p W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -200 0 1 {name=l81 lab=VDD}
C {lab_pin.sym} 1980 -170 0 0 {name=l82 lab=preset_d}
C {lab_pin.sym} 2020 -140 0 1 {name=l83 lab=preset_b}
C {lab_pin.sym} 2020 -170 0 1 {name=l84 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -30 0 0 {name=M51n W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -60 0 1 {name=l85 lab=preset_b}
C {lab_pin.sym} 1980 -30 0 0 {name=l86 lab=preset_d}
C {lab_pin.sym} 2020 0 0 1 {name=l87 lab=VSS}
C {lab_pin.sym} 2020 -30 0 1 {name=l88 lab=VSS}
T {minimum} 1980 15 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -170 0 0 {name=M52p W=1.68 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 -200 0 1 {name=l89 lab=VDD}
C {lab_pin.sym} 2180 -170 0 0 {name=l90 lab=preset_b}
C {lab_pin.sym} 2220 -140 0 1 {name=l91 lab=preset}
C {lab_pin.sym} 2220 -170 0 1 {name=l92 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2200 -30 0 0 {name=M52n W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 -60 0 1 {name=l93 lab=preset}
C {lab_pin.sym} 2180 -30 0 0 {name=l94 lab=preset_b}
C {lab_pin.sym} 2220 0 0 1 {name=l95 lab=VSS}
C {lab_pin.sym} 2220 -30 0 1 {name=l96 lab=VSS}
T {about 20 fF of switch gates} 2180 15 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -170 0 0 {name=M61p W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 -200 0 1 {name=l97 lab=VDD}
C {lab_pin.sym} 2380 -170 0 0 {name=l98 lab=coarse_d}
C {lab_pin.sym} 2420 -140 0 1 {name=l99 lab=coarse_b}
C {lab_pin.sym} 2420 -170 0 1 {name=l100 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -30 0 0 {name=M61n W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 -60 0 1 {name=l101 lab=coarse_b}
C {lab_pin.sym} 2380 -30 0 0 {name=l102 lab=coarse_d}
C {lab_pin.sym} 2420 0 0 1 {name=l103 lab=VSS}
C {lab_pin.sym} 2420 -30 0 1 {name=l104 lab=VSS}
T {minimum} 2380 15 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 -170 0 0 {name=M62p W=1.68 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 -200 0 1 {name=l105 lab=VDD}
C {lab_pin.sym} 2580 -170 0 0 {name=l106 lab=coarse_b}
C {lab_pin.sym} 2620 -140 0 1 {name=l107 lab=coarse}
C {lab_pin.sym} 2620 -170 0 1 {name=l108 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2600 -30 0 0 {name=M62n W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 -60 0 1 {name=l109 lab=coarse}
C {lab_pin.sym} 2580 -30 0 0 {name=l110 lab=coarse_b}
C {lab_pin.sym} 2620 0 0 1 {name=l111 lab=VSS}
C {lab_pin.sym} 2620 -30 0 1 {name=l112 lab=VSS}
T {about 20 fF of switch gates} 2580 15 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 -170 0 0 {name=M71p W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 -200 0 1 {name=l113 lab=VDD}
C {lab_pin.sym} 2780 -170 0 0 {name=l114 lab=fine_d}
C {lab_pin.sym} 2820 -140 0 1 {name=l115 lab=fine_b}
C {lab_pin.sym} 2820 -170 0 1 {name=l116 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2800 -30 0 0 {name=M71n W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 -60 0 1 {name=l117 lab=fine_b}
C {lab_pin.sym} 2780 -30 0 0 {name=l118 lab=fine_d}
C {lab_pin.sym} 2820 0 0 1 {name=l119 lab=VSS}
C {lab_pin.sym} 2820 -30 0 1 {name=l120 lab=VSS}
T {minimum} 2780 15 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 -170 0 0 {name=M72p W=1.68 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 -200 0 1 {name=l121 lab=VDD}
C {lab_pin.sym} 2980 -170 0 0 {name=l122 lab=fine_b}
C {lab_pin.sym} 3020 -140 0 1 {name=l123 lab=fine}
C {lab_pin.sym} 3020 -170 0 1 {name=l124 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3000 -30 0 0 {name=M72n W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 -60 0 1 {name=l125 lab=fine}
C {lab_pin.sym} 2980 -30 0 0 {name=l126 lab=fine_b}
C {lab_pin.sym} 3020 0 0 1 {name=l127 lab=VSS}
C {lab_pin.sym} 3020 -30 0 1 {name=l128 lab=VSS}
T {about 20 fF of switch gates} 2980 15 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3200 -170 0 0 {name=M81p W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 -200 0 1 {name=l129 lab=VDD}
C {lab_pin.sym} 3180 -170 0 0 {name=l130 lab=step_d}
C {lab_pin.sym} 3220 -140 0 1 {name=l131 lab=step_b}
C {lab_pin.sym} 3220 -170 0 1 {name=l132 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3200 -30 0 0 {name=M81n W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 -60 0 1 {name=l133 lab=step_b}
C {lab_pin.sym} 3180 -30 0 0 {name=l134 lab=step_d}
C {lab_pin.sym} 3220 0 0 1 {name=l135 lab=VSS}
C {lab_pin.sym} 3220 -30 0 1 {name=l136 lab=VSS}
T {minimum} 3180 15 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3400 -170 0 0 {name=M82p W=1.68 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3420 -200 0 1 {name=l137 lab=VDD}
C {lab_pin.sym} 3380 -170 0 0 {name=l138 lab=step_b}
C {lab_pin.sym} 3420 -140 0 1 {name=l139 lab=step}
C {lab_pin.sym} 3420 -170 0 1 {name=l140 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3400 -30 0 0 {name=M82n W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3420 -60 0 1 {name=l141 lab=step}
C {lab_pin.sym} 3380 -30 0 0 {name=l142 lab=step_b}
C {lab_pin.sym} 3420 0 0 1 {name=l143 lab=VSS}
C {lab_pin.sym} 3420 -30 0 1 {name=l144 lab=VSS}
T {about 20 fF of switch gates} 3380 15 0 0 0.2 0.2 {}
T {Pin drivers} 3600 -320 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 3600 -170 0 0 {name=M91p W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 -200 0 1 {name=l145 lab=VDD}
C {lab_pin.sym} 3580 -170 0 0 {name=l146 lab=ready_d}
C {lab_pin.sym} 3620 -140 0 1 {name=l147 lab=ready_b}
C {lab_pin.sym} 3620 -170 0 1 {name=l148 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3600 -30 0 0 {name=M91n W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 -60 0 1 {name=l149 lab=ready_b}
C {lab_pin.sym} 3580 -30 0 0 {name=l150 lab=ready_d}
C {lab_pin.sym} 3620 0 0 1 {name=l151 lab=VSS}
C {lab_pin.sym} 3620 -30 0 1 {name=l152 lab=VSS}
T {minimum} 3580 15 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3800 -170 0 0 {name=M92p W=2.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3820 -200 0 1 {name=l153 lab=VDD}
C {lab_pin.sym} 3780 -170 0 0 {name=l154 lab=ready_b}
C {lab_pin.sym} 3820 -140 0 1 {name=l155 lab=READY}
C {lab_pin.sym} 3820 -170 0 1 {name=l156 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3800 -30 0 0 {name=M92n W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3820 -60 0 1 {name=l157 lab=READY}
C {lab_pin.sym} 3780 -30 0 0 {name=l158 lab=ready_b}
C {lab_pin.sym} 3820 0 0 1 {name=l159 lab=VSS}
C {lab_pin.sym} 3820 -30 0 1 {name=l160 lab=VSS}
T {50 fF pin} 3780 15 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4000 -170 0 0 {name=M101p W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4020 -200 0 1 {name=l161 lab=VDD}
C {lab_pin.sym} 3980 -170 0 0 {name=l162 lab=data_d}
C {lab_pin.sym} 4020 -140 0 1 {name=l163 lab=data_b}
C {lab_pin.sym} 4020 -170 0 1 {name=l164 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 4000 -30 0 0 {name=M101n W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4020 -60 0 1 {name=l165 lab=data_b}
C {lab_pin.sym} 3980 -30 0 0 {name=l166 lab=data_d}
C {lab_pin.sym} 4020 0 0 1 {name=l167 lab=VSS}
C {lab_pin.sym} 4020 -30 0 1 {name=l168 lab=VSS}
T {minimum} 3980 15 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4200 -170 0 0 {name=M102p W=2.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4220 -200 0 1 {name=l169 lab=VDD}
C {lab_pin.sym} 4180 -170 0 0 {name=l170 lab=data_b}
C {lab_pin.sym} 4220 -140 0 1 {name=l171 lab=DATA}
C {lab_pin.sym} 4220 -170 0 1 {name=l172 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 4200 -30 0 0 {name=M102n W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4220 -60 0 1 {name=l173 lab=DATA}
C {lab_pin.sym} 4180 -30 0 0 {name=l174 lab=data_b}
C {lab_pin.sym} 4220 0 0 1 {name=l175 lab=VSS}
C {lab_pin.sym} 4220 -30 0 1 {name=l176 lab=VSS}
T {50 fF pin} 4180 15 0 0 0.2 0.2 {}
T {The buffered copies end in _core because SPICE names ignore case, and clk would otherwise be the same node as CLK.} 0 150 0 0 0.2 0.2 {}
C {capa.sym} 0 280 0 0 {name=Cw1 value=3f lvs_ignore=open}
C {lab_pin.sym} 0 250 0 1 {name=l177 lab=clk_b}
C {lab_pin.sym} 0 310 0 1 {name=l178 lab=VSS}
T {wire estimate} -20 325 0 0 0.2 0.2 {}
C {capa.sym} 200 280 0 0 {name=Cw2 value=5f lvs_ignore=open}
C {lab_pin.sym} 200 250 0 1 {name=l179 lab=CLK}
C {lab_pin.sym} 200 310 0 1 {name=l180 lab=VSS}
T {wire estimate} 180 325 0 0 0.2 0.2 {}
C {capa.sym} 400 280 0 0 {name=Cw3 value=5f lvs_ignore=open}
C {lab_pin.sym} 400 250 0 1 {name=l181 lab=en_core}
C {lab_pin.sym} 400 310 0 1 {name=l182 lab=VSS}
T {wire estimate} 380 325 0 0 0.2 0.2 {}
C {capa.sym} 600 280 0 0 {name=Cw4 value=5f lvs_ignore=open}
C {lab_pin.sym} 600 250 0 1 {name=l183 lab=READY}
C {lab_pin.sym} 600 310 0 1 {name=l184 lab=VSS}
T {wire estimate} 580 325 0 0 0.2 0.2 {}
C {capa.sym} 800 280 0 0 {name=Cw5 value=5f lvs_ignore=open}
C {lab_pin.sym} 800 250 0 1 {name=l185 lab=DATA}
C {lab_pin.sym} 800 310 0 1 {name=l186 lab=VSS}
T {wire estimate} 780 325 0 0 0.2 0.2 {}
C {iopin.sym} -400 -400 0 0 {name=p187 lab=VDD}
C {iopin.sym} -400 -380 0 0 {name=p188 lab=VSS}
C {ipin.sym} -400 -360 0 0 {name=p189 lab=CLK}
C {ipin.sym} -400 -340 0 0 {name=p190 lab=EN}
C {ipin.sym} -400 -320 0 0 {name=p191 lab=SWING1}
C {ipin.sym} -400 -300 0 0 {name=p192 lab=SWING0}
C {opin.sym} -400 -280 0 0 {name=p193 lab=DATA}
C {opin.sym} -400 -260 0 0 {name=p194 lab=READY}
C {opin.sym} -400 -240 0 0 {name=p195 lab=clk_core}
C {opin.sym} -400 -220 0 0 {name=p196 lab=en_core}
C {opin.sym} -400 -200 0 0 {name=p197 lab=swing1_core}
C {opin.sym} -400 -180 0 0 {name=p198 lab=swing0_core}
C {ipin.sym} -400 -160 0 0 {name=p199 lab=dec}
C {opin.sym} -400 -140 0 0 {name=p200 lab=dec_d}
C {ipin.sym} -400 -120 0 0 {name=p201 lab=preset_d}
C {ipin.sym} -400 -100 0 0 {name=p202 lab=coarse_d}
C {ipin.sym} -400 -80 0 0 {name=p203 lab=fine_d}
C {ipin.sym} -400 -60 0 0 {name=p204 lab=step_d}
C {ipin.sym} -400 -40 0 0 {name=p205 lab=ready_d}
C {ipin.sym} -400 -20 0 0 {name=p206 lab=data_d}
C {opin.sym} -400 0 0 0 {name=p207 lab=preset}
C {opin.sym} -400 20 0 0 {name=p208 lab=coarse}
C {opin.sym} -400 40 0 0 {name=p209 lab=fine}
C {opin.sym} -400 60 0 0 {name=p210 lab=step}
T {iobuf.sch     Pin buffers and control drivers} -400 -480 0 0 0.4 0.4 {}
