v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {==================================================================
core_boot.sch     Bootstrapped preset switch
==================================================================} -420 -620 0 0 0.3 0.3 {}
T {core_boot.sch   Bootstrapped nfet preset switch} -400 -400 0 0 0.4 0.4 {}
C {iopin.sym} -400 -300 0 0 {name=pin1 lab=VDD}
C {iopin.sym} -400 -280 0 0 {name=pin2 lab=VSS}
C {iopin.sym} -400 -260 0 0 {name=pin3 lab=a}
C {iopin.sym} -400 -240 0 0 {name=pin4 lab=b}
C {ipin.sym} -400 -220 0 0 {name=pin5 lab=on}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 W=0.42 L=0.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=a}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=gate}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=b}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 0 0 0 {name=C1 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l5 lab=top}
C {lab_pin.sym} 420 30 0 1 {name=l6 lab=bot}
C {sky130_fd_pr/pfet_01v8.sym} 840 0 0 0 {name=M2p W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 30 0 1 {name=l7 lab=onb}
C {lab_pin.sym} 820 0 0 0 {name=l8 lab=on}
C {lab_pin.sym} 860 -30 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 860 0 0 1 {name=l10 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1260 0 0 0 {name=M2n W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 -30 0 1 {name=l11 lab=onb}
C {lab_pin.sym} 1240 0 0 0 {name=l12 lab=on}
C {lab_pin.sym} 1280 30 0 1 {name=l13 lab=VSS}
C {lab_pin.sym} 1280 0 0 1 {name=l14 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M3 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l15 lab=bot}
C {lab_pin.sym} -20 200 0 0 {name=l16 lab=onb}
C {lab_pin.sym} 20 230 0 1 {name=l17 lab=VSS}
C {lab_pin.sym} 20 200 0 1 {name=l18 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 420 200 0 0 {name=M4 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 230 0 1 {name=l19 lab=top}
C {lab_pin.sym} 400 200 0 0 {name=l20 lab=gate}
C {lab_pin.sym} 440 170 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} 440 200 0 1 {name=l22 lab=top}
C {sky130_fd_pr/nfet_01v8.sym} 840 200 0 0 {name=M5 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 170 0 1 {name=l23 lab=a}
C {lab_pin.sym} 820 200 0 0 {name=l24 lab=gate}
C {lab_pin.sym} 860 230 0 1 {name=l25 lab=bot}
C {lab_pin.sym} 860 200 0 1 {name=l26 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1260 200 0 0 {name=M6 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 230 0 1 {name=l27 lab=gate}
C {lab_pin.sym} 1240 200 0 0 {name=l28 lab=ctl}
C {lab_pin.sym} 1280 170 0 1 {name=l29 lab=top}
C {lab_pin.sym} 1280 200 0 1 {name=l30 lab=top}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=M7 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 430 0 1 {name=l31 lab=ctl}
C {lab_pin.sym} -20 400 0 0 {name=l32 lab=on}
C {lab_pin.sym} 20 370 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} 20 400 0 1 {name=l34 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 420 400 0 0 {name=M8 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 370 0 1 {name=l35 lab=ctl}
C {lab_pin.sym} 400 400 0 0 {name=l36 lab=on}
C {lab_pin.sym} 440 430 0 1 {name=l37 lab=bot}
C {lab_pin.sym} 440 400 0 1 {name=l38 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 840 400 0 0 {name=M9 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 370 0 1 {name=l39 lab=gate}
C {lab_pin.sym} 820 400 0 0 {name=l40 lab=VDD}
C {lab_pin.sym} 860 430 0 1 {name=l41 lab=mid}
C {lab_pin.sym} 860 400 0 1 {name=l42 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1260 400 0 0 {name=M10 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 370 0 1 {name=l43 lab=mid}
C {lab_pin.sym} 1240 400 0 0 {name=l44 lab=onb}
C {lab_pin.sym} 1280 430 0 1 {name=l45 lab=VSS}
C {lab_pin.sym} 1280 400 0 1 {name=l46 lab=VSS}
C {capa.sym} 0 600 0 0 {name=Cw1 value=1f m=1 lvs_ignore=open}
C {lab_pin.sym} 0 570 0 1 {name=l47 lab=gate}
C {lab_pin.sym} 0 630 0 1 {name=l48 lab=VSS}
T {switch, a few kOhm keeps the TIA stable into 4 pF} 40 40 0 0 0.2 0.2 {}
T {boost capacitor, about ten times the gate node} 460 40 0 0 0.2 0.2 {}
T {logic, near minimum} 880 40 0 0 0.2 0.2 {}
T {logic, near minimum} 1300 40 0 0 0.2 0.2 {}
T {bottom plate to VSS while open} 40 240 0 0 0.2 0.2 {}
T {charges the top plate, well on top} 460 240 0 0 0.2 0.2 {}
T {bottom plate follows a while closed} 880 240 0 0 0.2 0.2 {}
T {top plate to the gate while closed} 1300 240 0 0 0.2 0.2 {}
T {holds M6 off while open} 40 440 0 0 0.2 0.2 {}
T {M6 gate follows the bottom plate, so no oxide sees more than VDD} 460 440 0 0 0.2 0.2 {}
T {cascode, gate rises above VDD} 880 440 0 0 0.2 0.2 {}
T {gate to VSS while open} 1300 440 0 0 0.2 0.2 {}
T {wire load estimate} 40 640 0 0 0.2 0.2 {}
