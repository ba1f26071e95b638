v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {==================================================================
core_boot.sch     Bootstrapped preset switch
==================================================================} -420 -620 0 0 0.3 0.3 {}
T {core_boot.sch   Bootstrapped nfet preset switch} -400 -540 0 0 0.4 0.4 {}
C {iopin.sym} -300 -400 0 1 {name=pin1 lab=VDD}
C {iopin.sym} -300 440 0 1 {name=pin2 lab=VSS}
C {iopin.sym} -300 100 0 1 {name=pin3 lab=a}
C {iopin.sym} 1580 40 0 0 {name=pin4 lab=b}
C {ipin.sym} -300 -250 0 0 {name=pin5 lab=on}
C {sky130_fd_pr/nfet_01v8.sym} 1220 -60 0 0 {name=M1 W=0.42 L=0.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 -130 0 0 {name=C1 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -100 -320 0 0 {name=M2p W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -100 -180 0 0 {name=M2n W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 760 100 0 0 {name=M3 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 760 -320 0 0 {name=M4 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -60 0 1 {name=M5 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 400 -120 0 1 {name=M6 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 520 -170 0 0 {name=M7 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 520 -60 0 0 {name=M8 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 360 260 0 0 {name=M9 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 360 370 0 0 {name=M10 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {capa.sym} 660 300 0 0 {name=Cw1 value=4f m=1 lvs_ignore=open}
C {lab_pin.sym} 540 -220 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 340 260 0 0 {name=l2 lab=VDD}
C {lab_pin.sym} 780 150 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 1330 -60 0 1 {name=l4 lab=VSS}
C {lab_pin.sym} 990 -60 0 0 {name=l5 lab=VSS}
C {lab_pin.sym} 630 -60 0 1 {name=l6 lab=VSS}
C {lab_pin.sym} 470 260 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 0 -250 0 1 {name=l8 lab=onb}
C {lab_wire.sym} 700 -250 0 0 {name=l9 lab=top}
C {lab_wire.sym} 480 -120 0 0 {name=l10 lab=ctl}
C {lab_pin.sym} 500 -170 0 0 {name=l11 lab=on}
C {lab_pin.sym} 500 -60 0 0 {name=l12 lab=on}
C {lab_wire.sym} 740 40 0 0 {name=l13 lab=bot}
C {lab_pin.sym} 740 100 0 0 {name=l14 lab=onb}
C {lab_wire.sym} 560 200 0 0 {name=l15 lab=gate}
C {lab_pin.sym} 380 315 0 0 {name=l16 lab=mid}
C {lab_pin.sym} 340 370 0 0 {name=l17 lab=onb}
C {lab_wire.sym} 1180 -130 0 0 {name=l18 lab=a}
T {switch, a few kOhm keeps the TIA stable into 4 pF} 1260 -20 0 0 0.2 0.2 {}
T {boost capacitor, about ten times the gate and top nodes} 800 -95 0 0 0.2 0.2 {}
T {logic, near minimum} -60 -280 0 0 0.2 0.2 {}
T {logic, near minimum} -60 -140 0 0 0.2 0.2 {}
T {bottom plate to VSS while open} 800 140 0 0 0.2 0.2 {}
T {charges the top plate, well on top} 920 -300 0 0 0.2 0.2 {}
T {bottom plate follows a while closed} 1060 -20 0 1 0.2 0.2 {}
T {top plate to the gate while closed} 360 -85 0 1 0.2 0.2 {}
T {holds M6 off while open} 560 -140 0 0 0.2 0.2 {}
T {M6 gate follows the bottom plate,
so no oxide sees more than VDD} 560 -20 0 0 0.2 0.2 {}
T {cascode, gate rises above VDD} 400 300 0 0 0.2 0.2 {}
T {gate to VSS while open} 400 410 0 0 0.2 0.2 {}
T {wire load estimate} 680 340 0 0 0.2 0.2 {}
N -300 -400 -80 -400 {lab=VDD}
N -80 -400 780 -400 {lab=VDD}
N -80 -350 -80 -400 {lab=VDD}
N 780 -350 780 -400 {lab=VDD}
N -80 -320 -80 -350 {lab=VDD}
N 540 -200 540 -220 {lab=VDD}
N 540 -170 540 -200 {lab=VDD}
N -300 440 -80 440 {lab=VSS}
N -80 440 380 440 {lab=VSS}
N 380 440 660 440 {lab=VSS}
N -80 -150 -80 440 {lab=VSS}
N 380 400 380 440 {lab=VSS}
N 660 330 660 440 {lab=VSS}
N -80 -180 -80 -150 {lab=VSS}
N 380 370 380 400 {lab=VSS}
N 780 100 780 130 {lab=VSS}
N 780 130 780 150 {lab=VSS}
N 1240 -60 1330 -60 {lab=VSS}
N 1080 -60 990 -60 {lab=VSS}
N 540 -60 630 -60 {lab=VSS}
N 380 260 470 260 {lab=VSS}
N -120 -320 -120 -250 {lab=on}
N -120 -250 -120 -180 {lab=on}
N -300 -250 -120 -250 {lab=on}
N -80 -290 -80 -250 {lab=onb}
N -80 -250 -80 -210 {lab=onb}
N -80 -250 0 -250 {lab=onb}
N 780 -290 780 -250 {lab=top}
N 780 -250 780 -200 {lab=top}
N 780 -200 780 -160 {lab=top}
N 780 -320 900 -320 {lab=top}
N 900 -320 900 -200 {lab=top}
N 900 -200 780 -200 {lab=top}
N 780 -250 700 -250 {lab=top}
N 700 -250 380 -250 {lab=top}
N 380 -250 380 -150 {lab=top}
N 380 -120 380 -150 {lab=top}
N 540 -140 540 -120 {lab=ctl}
N 540 -120 540 -90 {lab=ctl}
N 540 -120 480 -120 {lab=ctl}
N 480 -120 420 -120 {lab=ctl}
N 780 -100 780 40 {lab=bot}
N 780 40 780 70 {lab=bot}
N 540 -30 540 40 {lab=bot}
N 540 40 740 40 {lab=bot}
N 740 40 780 40 {lab=bot}
N 780 40 1080 40 {lab=bot}
N 1080 40 1080 -30 {lab=bot}
N 380 -90 380 -60 {lab=gate}
N 380 -60 380 200 {lab=gate}
N 380 200 380 230 {lab=gate}
N 380 -60 160 -60 {lab=gate}
N 160 -60 160 -320 {lab=gate}
N 160 -320 740 -320 {lab=gate}
N 380 200 560 200 {lab=gate}
N 560 200 660 200 {lab=gate}
N 660 200 1160 200 {lab=gate}
N 1160 200 1160 -60 {lab=gate}
N 660 270 660 200 {lab=gate}
N 1120 -60 1160 -60 {lab=gate}
N 1160 -60 1200 -60 {lab=gate}
N 380 290 380 315 {lab=mid}
N 380 315 380 340 {lab=mid}
N 1080 -90 1080 -130 {lab=a}
N 1080 -130 1180 -130 {lab=a}
N 1180 -130 1240 -130 {lab=a}
N 1240 -130 1240 -90 {lab=a}
N 1240 -30 1240 40 {lab=b}
N 1240 40 1580 40 {lab=b}
