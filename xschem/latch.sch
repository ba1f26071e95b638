v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {==================================================================
latch.sch     StrongARM latch with SR output and completion
==================================================================} -420 -620 0 0 0.3 0.3 {}
T {latch.sch   StrongARM latch, SR latch, completion} -400 -460 0 0 0.4 0.4 {}
C {iopin.sym} -400 -360 0 0 {name=pin1 lab=VDD}
C {iopin.sym} -400 -340 0 0 {name=pin2 lab=VSS}
C {ipin.sym} -400 -320 0 0 {name=pin3 lab=clk}
C {ipin.sym} -400 -300 0 0 {name=pin4 lab=inp}
C {ipin.sym} -400 -280 0 0 {name=pin5 lab=inn}
C {opin.sym} -400 -260 0 0 {name=pin6 lab=dec}
C {opin.sym} -400 -240 0 0 {name=pin7 lab=decb}
C {opin.sym} -400 -220 0 0 {name=pin8 lab=done}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MB1p W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=clkb}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=clk}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 420 0 0 0 {name=MB1n W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 -30 0 1 {name=l5 lab=clkb}
C {lab_pin.sym} 400 0 0 0 {name=l6 lab=clk}
C {lab_pin.sym} 440 30 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 440 0 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 840 0 0 0 {name=MB2p W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 30 0 1 {name=l9 lab=clkl}
C {lab_pin.sym} 820 0 0 0 {name=l10 lab=clkb}
C {lab_pin.sym} 860 -30 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 860 0 0 1 {name=l12 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1260 0 0 0 {name=MB2n W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 -30 0 1 {name=l13 lab=clkl}
C {lab_pin.sym} 1240 0 0 0 {name=l14 lab=clkb}
C {lab_pin.sym} 1280 30 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 1280 0 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M1 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l17 lab=xa}
C {lab_pin.sym} -20 200 0 0 {name=l18 lab=inp}
C {lab_pin.sym} 20 230 0 1 {name=l19 lab=tail}
C {lab_pin.sym} 20 200 0 1 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 420 200 0 0 {name=M2 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 170 0 1 {name=l21 lab=xb}
C {lab_pin.sym} 400 200 0 0 {name=l22 lab=inn}
C {lab_pin.sym} 440 230 0 1 {name=l23 lab=tail}
C {lab_pin.sym} 440 200 0 1 {name=l24 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 840 200 0 0 {name=M0 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 170 0 1 {name=l25 lab=tail}
C {lab_pin.sym} 820 200 0 0 {name=l26 lab=clkl}
C {lab_pin.sym} 860 230 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 860 200 0 1 {name=l28 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=M3 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l29 lab=outa}
C {lab_pin.sym} -20 400 0 0 {name=l30 lab=outb}
C {lab_pin.sym} 20 430 0 1 {name=l31 lab=xa}
C {lab_pin.sym} 20 400 0 1 {name=l32 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 420 400 0 0 {name=M4 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 370 0 1 {name=l33 lab=outb}
C {lab_pin.sym} 400 400 0 0 {name=l34 lab=outa}
C {lab_pin.sym} 440 430 0 1 {name=l35 lab=xb}
C {lab_pin.sym} 440 400 0 1 {name=l36 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 840 400 0 0 {name=M5 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 430 0 1 {name=l37 lab=outa}
C {lab_pin.sym} 820 400 0 0 {name=l38 lab=outb}
C {lab_pin.sym} 860 370 0 1 {name=l39 lab=VDD}
C {lab_pin.sym} 860 400 0 1 {name=l40 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1260 400 0 0 {name=M6 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 430 0 1 {name=l41 lab=outb}
C {lab_pin.sym} 1240 400 0 0 {name=l42 lab=outa}
C {lab_pin.sym} 1280 370 0 1 {name=l43 lab=VDD}
C {lab_pin.sym} 1280 400 0 1 {name=l44 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=M7 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 630 0 1 {name=l45 lab=outa}
C {lab_pin.sym} -20 600 0 0 {name=l46 lab=clkl}
C {lab_pin.sym} 20 570 0 1 {name=l47 lab=VDD}
C {lab_pin.sym} 20 600 0 1 {name=l48 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 420 600 0 0 {name=M8 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 630 0 1 {name=l49 lab=outb}
C {lab_pin.sym} 400 600 0 0 {name=l50 lab=clkl}
C {lab_pin.sym} 440 570 0 1 {name=l51 lab=VDD}
C {lab_pin.sym} 440 600 0 1 {name=l52 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 840 600 0 0 {name=M9 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 630 0 1 {name=l53 lab=xa}
C {lab_pin.sym} 820 600 0 0 {name=l54 lab=clkl}
C {lab_pin.sym} 860 570 0 1 {name=l55 lab=VDD}
C {lab_pin.sym} 860 600 0 1 {name=l56 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1260 600 0 0 {name=M10 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 630 0 1 {name=l57 lab=xb}
C {lab_pin.sym} 1240 600 0 0 {name=l58 lab=clkl}
C {lab_pin.sym} 1280 570 0 1 {name=l59 lab=VDD}
C {lab_pin.sym} 1280 600 0 1 {name=l60 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=MA1p W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 830 0 1 {name=l61 lab=sa}
C {lab_pin.sym} -20 800 0 0 {name=l62 lab=outa}
C {lab_pin.sym} 20 770 0 1 {name=l63 lab=VDD}
C {lab_pin.sym} 20 800 0 1 {name=l64 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 420 800 0 0 {name=MA1n W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 770 0 1 {name=l65 lab=sa}
C {lab_pin.sym} 400 800 0 0 {name=l66 lab=outa}
C {lab_pin.sym} 440 830 0 1 {name=l67 lab=VSS}
C {lab_pin.sym} 440 800 0 1 {name=l68 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 840 800 0 0 {name=MA2p W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 830 0 1 {name=l69 lab=sn}
C {lab_pin.sym} 820 800 0 0 {name=l70 lab=sa}
C {lab_pin.sym} 860 770 0 1 {name=l71 lab=VDD}
C {lab_pin.sym} 860 800 0 1 {name=l72 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1260 800 0 0 {name=MA2n W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 770 0 1 {name=l73 lab=sn}
C {lab_pin.sym} 1240 800 0 0 {name=l74 lab=sa}
C {lab_pin.sym} 1280 830 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 1280 800 0 1 {name=l76 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1680 800 0 0 {name=MA3p W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 830 0 1 {name=l77 lab=ra}
C {lab_pin.sym} 1660 800 0 0 {name=l78 lab=outb}
C {lab_pin.sym} 1700 770 0 1 {name=l79 lab=VDD}
C {lab_pin.sym} 1700 800 0 1 {name=l80 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2100 800 0 0 {name=MA3n W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 770 0 1 {name=l81 lab=ra}
C {lab_pin.sym} 2080 800 0 0 {name=l82 lab=outb}
C {lab_pin.sym} 2120 830 0 1 {name=l83 lab=VSS}
C {lab_pin.sym} 2120 800 0 1 {name=l84 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 1000 0 0 {name=MA4p W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1030 0 1 {name=l85 lab=rn}
C {lab_pin.sym} -20 1000 0 0 {name=l86 lab=ra}
C {lab_pin.sym} 20 970 0 1 {name=l87 lab=VDD}
C {lab_pin.sym} 20 1000 0 1 {name=l88 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 420 1000 0 0 {name=MA4n W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 970 0 1 {name=l89 lab=rn}
C {lab_pin.sym} 400 1000 0 0 {name=l90 lab=ra}
C {lab_pin.sym} 440 1030 0 1 {name=l91 lab=VSS}
C {lab_pin.sym} 440 1000 0 1 {name=l92 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=MSp0 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1230 0 1 {name=l93 lab=dec}
C {lab_pin.sym} -20 1200 0 0 {name=l94 lab=sn}
C {lab_pin.sym} 20 1170 0 1 {name=l95 lab=VDD}
C {lab_pin.sym} 20 1200 0 1 {name=l96 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 420 1200 0 0 {name=MSp1 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 1230 0 1 {name=l97 lab=dec}
C {lab_pin.sym} 400 1200 0 0 {name=l98 lab=decb}
C {lab_pin.sym} 440 1170 0 1 {name=l99 lab=VDD}
C {lab_pin.sym} 440 1200 0 1 {name=l100 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 840 1200 0 0 {name=MSn0 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 1170 0 1 {name=l101 lab=dec}
C {lab_pin.sym} 820 1200 0 0 {name=l102 lab=sn}
C {lab_pin.sym} 860 1230 0 1 {name=l103 lab=ms_0}
C {lab_pin.sym} 860 1200 0 1 {name=l104 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1260 1200 0 0 {name=MSn1 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 1170 0 1 {name=l105 lab=ms_0}
C {lab_pin.sym} 1240 1200 0 0 {name=l106 lab=decb}
C {lab_pin.sym} 1280 1230 0 1 {name=l107 lab=VSS}
C {lab_pin.sym} 1280 1200 0 1 {name=l108 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1680 1200 0 0 {name=MRp0 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 1230 0 1 {name=l109 lab=decb}
C {lab_pin.sym} 1660 1200 0 0 {name=l110 lab=rn}
C {lab_pin.sym} 1700 1170 0 1 {name=l111 lab=VDD}
C {lab_pin.sym} 1700 1200 0 1 {name=l112 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2100 1200 0 0 {name=MRp1 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 1230 0 1 {name=l113 lab=decb}
C {lab_pin.sym} 2080 1200 0 0 {name=l114 lab=dec}
C {lab_pin.sym} 2120 1170 0 1 {name=l115 lab=VDD}
C {lab_pin.sym} 2120 1200 0 1 {name=l116 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 1400 0 0 {name=MRn0 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1370 0 1 {name=l117 lab=decb}
C {lab_pin.sym} -20 1400 0 0 {name=l118 lab=rn}
C {lab_pin.sym} 20 1430 0 1 {name=l119 lab=mr_0}
C {lab_pin.sym} 20 1400 0 1 {name=l120 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 420 1400 0 0 {name=MRn1 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 1370 0 1 {name=l121 lab=mr_0}
C {lab_pin.sym} 400 1400 0 0 {name=l122 lab=dec}
C {lab_pin.sym} 440 1430 0 1 {name=l123 lab=VSS}
C {lab_pin.sym} 440 1400 0 1 {name=l124 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 1600 0 0 {name=MDp0 W=0.6 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1630 0 1 {name=l125 lab=done}
C {lab_pin.sym} -20 1600 0 0 {name=l126 lab=sn}
C {lab_pin.sym} 20 1570 0 1 {name=l127 lab=VDD}
C {lab_pin.sym} 20 1600 0 1 {name=l128 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 420 1600 0 0 {name=MDp1 W=0.6 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 1630 0 1 {name=l129 lab=done}
C {lab_pin.sym} 400 1600 0 0 {name=l130 lab=rn}
C {lab_pin.sym} 440 1570 0 1 {name=l131 lab=VDD}
C {lab_pin.sym} 440 1600 0 1 {name=l132 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 840 1600 0 0 {name=MDn0 W=0.6 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 1570 0 1 {name=l133 lab=done}
C {lab_pin.sym} 820 1600 0 0 {name=l134 lab=sn}
C {lab_pin.sym} 860 1630 0 1 {name=l135 lab=md_0}
C {lab_pin.sym} 860 1600 0 1 {name=l136 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1260 1600 0 0 {name=MDn1 W=0.6 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 1570 0 1 {name=l137 lab=md_0}
C {lab_pin.sym} 1240 1600 0 0 {name=l138 lab=rn}
C {lab_pin.sym} 1280 1630 0 1 {name=l139 lab=VSS}
C {lab_pin.sym} 1280 1600 0 1 {name=l140 lab=VSS}
C {capa.sym} 0 1800 0 0 {name=Cw1 value=1f m=1 lvs_ignore=open}
C {lab_pin.sym} 0 1770 0 1 {name=l141 lab=outa}
C {lab_pin.sym} 0 1830 0 1 {name=l142 lab=VSS}
C {capa.sym} 420 1800 0 0 {name=Cw2 value=1f m=1 lvs_ignore=open}
C {lab_pin.sym} 420 1770 0 1 {name=l143 lab=outb}
C {lab_pin.sym} 420 1830 0 1 {name=l144 lab=VSS}
C {capa.sym} 840 1800 0 0 {name=Cw3 value=1f m=1 lvs_ignore=open}
C {lab_pin.sym} 840 1770 0 1 {name=l145 lab=xa}
C {lab_pin.sym} 840 1830 0 1 {name=l146 lab=VSS}
C {capa.sym} 1260 1800 0 0 {name=Cw4 value=1f m=1 lvs_ignore=open}
C {lab_pin.sym} 1260 1770 0 1 {name=l147 lab=xb}
C {lab_pin.sym} 1260 1830 0 1 {name=l148 lab=VSS}
C {capa.sym} 1680 1800 0 0 {name=Cw5 value=3f m=1 lvs_ignore=open}
C {lab_pin.sym} 1680 1770 0 1 {name=l149 lab=dec}
C {lab_pin.sym} 1680 1830 0 1 {name=l150 lab=VSS}
C {capa.sym} 2100 1800 0 0 {name=Cw6 value=3f m=1 lvs_ignore=open}
C {lab_pin.sym} 2100 1770 0 1 {name=l151 lab=decb}
C {lab_pin.sym} 2100 1830 0 1 {name=l152 lab=VSS}
T {local clock buffer, light load on clk} 40 40 0 0 0.2 0.2 {}
T {local clock buffer, light load on clk} 460 40 0 0 0.2 0.2 {}
T {drives tail and four precharge gates} 880 40 0 0 0.2 0.2 {}
T {drives tail and four precharge gates} 1300 40 0 0 0.2 0.2 {}
T {input pair, high CM from the preamp} 40 240 0 0 0.2 0.2 {}
T {matched half, own instance} 460 240 0 0 0.2 0.2 {}
T {evaluates on clk high} 880 240 0 0 0.2 0.2 {}
T {cross-coupled nfet} 40 440 0 0 0.2 0.2 {}
T {cross-coupled nfet} 460 440 0 0 0.2 0.2 {}
T {cross-coupled pfet} 880 440 0 0 0.2 0.2 {}
T {cross-coupled pfet} 1300 440 0 0 0.2 0.2 {}
T {precharge on clk low} 40 640 0 0 0.2 0.2 {}
T {precharge on clk low} 460 640 0 0 0.2 0.2 {}
T {precharge on clk low} 880 640 0 0 0.2 0.2 {}
T {precharge on clk low} 1300 640 0 0 0.2 0.2 {}
T {equal loads on both outputs, whatever the SR state} 40 840 0 0 0.2 0.2 {}
T {equal loads on both outputs, whatever the SR state} 460 840 0 0 0.2 0.2 {}
T {buffer to the SR latch} 880 840 0 0 0.2 0.2 {}
T {buffer to the SR latch} 1300 840 0 0 0.2 0.2 {}
T {equal loads on both outputs, whatever the SR state} 1720 840 0 0 0.2 0.2 {}
T {equal loads on both outputs, whatever the SR state} 2140 840 0 0 0.2 0.2 {}
T {buffer to the SR latch} 40 1040 0 0 0.2 0.2 {}
T {buffer to the SR latch} 460 1040 0 0 0.2 0.2 {}
T {NAND SR latch, dec set when outa falls} 40 1240 0 0 0.2 0.2 {}
T {NAND SR latch, dec set when outa falls} 460 1240 0 0 0.2 0.2 {}
T {NAND SR latch, dec set when outa falls} 880 1240 0 0 0.2 0.2 {}
T {NAND SR latch, dec set when outa falls} 1300 1240 0 0 0.2 0.2 {}
T {NAND SR latch, holds through precharge} 1720 1240 0 0 0.2 0.2 {}
T {NAND SR latch, holds through precharge} 2140 1240 0 0 0.2 0.2 {}
T {NAND SR latch, holds through precharge} 40 1440 0 0 0.2 0.2 {}
T {NAND SR latch, holds through precharge} 460 1440 0 0 0.2 0.2 {}
T {completion, either side resolved} 40 1640 0 0 0.2 0.2 {}
T {completion, either side resolved} 460 1640 0 0 0.2 0.2 {}
T {completion, either side resolved} 880 1640 0 0 0.2 0.2 {}
T {completion, either side resolved} 1300 1640 0 0 0.2 0.2 {}
T {wire load estimate} 40 1840 0 0 0.2 0.2 {}
T {wire load estimate} 460 1840 0 0 0.2 0.2 {}
T {wire load estimate} 880 1840 0 0 0.2 0.2 {}
T {wire load estimate} 1300 1840 0 0 0.2 0.2 {}
T {wire load estimate} 1720 1840 0 0 0.2 0.2 {}
T {wire load estimate} 2140 1840 0 0 0.2 0.2 {}
