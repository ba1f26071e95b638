v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {==================================================================
core_follower.sch     Dump node follower
==================================================================} -420 -620 0 0 0.3 0.3 {}
T {core_follower.sch   Dump node follower} -400 -420 0 0 0.4 0.4 {}
C {iopin.sym} -400 -320 0 0 {name=pin1 lab=VDD}
C {iopin.sym} -400 -300 0 0 {name=pin2 lab=VSS}
C {ipin.sym} -400 -280 0 0 {name=pin3 lab=inp}
C {ipin.sym} -400 -260 0 0 {name=pin4 lab=inn}
C {ipin.sym} -400 -240 0 0 {name=pin5 lab=vbn}
C {opin.sym} -400 -220 0 0 {name=pin6 lab=out}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=mir}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=inp}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=tail}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 420 0 0 0 {name=M2 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 -30 0 1 {name=l5 lab=out}
C {lab_pin.sym} 400 0 0 0 {name=l6 lab=inn}
C {lab_pin.sym} 440 30 0 1 {name=l7 lab=tail}
C {lab_pin.sym} 440 0 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 840 0 0 0 {name=M3 W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 -30 0 1 {name=l9 lab=tail}
C {lab_pin.sym} 820 0 0 0 {name=l10 lab=vbn}
C {lab_pin.sym} 860 30 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 860 0 0 1 {name=l12 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=M4 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l13 lab=mir}
C {lab_pin.sym} -20 200 0 0 {name=l14 lab=mir}
C {lab_pin.sym} 20 170 0 1 {name=l15 lab=VDD}
C {lab_pin.sym} 20 200 0 1 {name=l16 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 420 200 0 0 {name=M5 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 230 0 1 {name=l17 lab=out}
C {lab_pin.sym} 400 200 0 0 {name=l18 lab=mir}
C {lab_pin.sym} 440 170 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} 440 200 0 1 {name=l20 lab=VDD}
T {non-inverting input on hold} 40 40 0 0 0.2 0.2 {}
T {inverting input (dfb), matched half} 460 40 0 0 0.2 0.2 {}
T {one vbn unit, 5 uA} 880 40 0 0 0.2 0.2 {}
T {mirror load} 40 240 0 0 0.2 0.2 {}
T {mirror output, sources or sinks 0.75 uA} 460 240 0 0 0.2 0.2 {}
C {capa.sym} 0 400 0 0 {name=Cw1 value=2f m=1 lvs_ignore=open}
C {lab_pin.sym} 0 370 0 1 {name=lw1 lab=mir}
C {lab_pin.sym} 0 430 0 1 {name=lw2 lab=VSS}
C {capa.sym} 420 400 0 0 {name=Cw2 value=2f m=1 lvs_ignore=open}
C {lab_pin.sym} 420 370 0 1 {name=lw3 lab=tail}
C {lab_pin.sym} 420 430 0 1 {name=lw4 lab=VSS}
T {wire estimates} 380 440 0 0 0.15 0.15 {}
