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
C {iopin.sym} -260 -300 0 1 {name=pin1 lab=VDD}
C {iopin.sym} -260 220 0 1 {name=pin2 lab=VSS}
C {ipin.sym} -260 0 0 0 {name=pin3 lab=inp}
C {ipin.sym} -260 40 0 0 {name=pin4 lab=inn}
C {ipin.sym} -260 130 0 0 {name=pin5 lab=vbn}
C {opin.sym} 640 -140 0 0 {name=pin6 lab=out}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 W=2 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 420 0 0 1 {name=M2 W=2 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 190 130 0 0 {name=M3 W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 40 -210 0 1 {name=M4 W=2 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 380 -210 0 0 {name=M5 W=2 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {capa.sym} -80 -70 0 0 {name=Cw1 value=2f m=1 lvs_ignore=open}
C {capa.sym} 480 130 0 0 {name=Cw2 value=2f m=1 lvs_ignore=open}
C {lab_pin.sym} 480 0 0 1 {name=l1 lab=inn}
C {lab_wire.sym} 100 -140 0 0 {name=l4 lab=mir}
C {lab_wire.sym} 120 70 0 0 {name=l5 lab=tail}
C {lab_wire.sym} 210 0 0 0 {name=l2 lab=VSS}
C {lab_pin.sym} -80 -40 0 1 {name=l3 lab=VSS}
T {input on hold, 2 um2 for a few mV of offset} -20 40 0 1 0.2 0.2 {}
T {inverting input (dfb), matched half} 440 40 0 0 0.2 0.2 {}
T {one vbn unit, 5 uA} 230 170 0 0 0.2 0.2 {}
T {mirror load, sized as the pair} 0 -170 0 1 0.2 0.2 {}
T {mirror output, takes the dumped pump current} 420 -170 0 0 0.2 0.2 {}
T {wire estimates} 500 170 0 0 0.15 0.15 {}
T {wire estimate} -95 -75 0 1 0.15 0.15 {}
N -260 -300 20 -300 {lab=VDD}
N 20 -300 400 -300 {lab=VDD}
N 20 -240 20 -300 {lab=VDD}
N 400 -240 400 -300 {lab=VDD}
N 20 -210 20 -240 {lab=VDD}
N 400 -210 400 -240 {lab=VDD}
N -260 220 210 220 {lab=VSS}
N 210 220 480 220 {lab=VSS}
N 210 160 210 220 {lab=VSS}
N 480 160 480 220 {lab=VSS}
N 210 130 210 160 {lab=VSS}
N -260 0 -20 0 {lab=inp}
N 440 0 480 0 {lab=inn}
N -260 130 170 130 {lab=vbn}
N 20 -180 20 -140 {lab=mir}
N 20 -140 20 -30 {lab=mir}
N 400 -180 400 -140 {lab=out}
N 400 -140 400 -30 {lab=out}
N 60 -210 140 -210 {lab=mir}
N 140 -210 360 -210 {lab=mir}
N 20 -140 100 -140 {lab=mir}
N 100 -140 140 -140 {lab=mir}
N 140 -140 140 -210 {lab=mir}
N 400 -140 640 -140 {lab=out}
N 20 30 20 70 {lab=tail}
N 20 70 120 70 {lab=tail}
N 120 70 210 70 {lab=tail}
N 210 70 400 70 {lab=tail}
N 400 70 400 30 {lab=tail}
N 210 100 210 70 {lab=tail}
N 400 70 480 70 {lab=tail}
N 480 70 480 100 {lab=tail}
N 20 0 210 0 {lab=VSS}
N 210 0 400 0 {lab=VSS}
N 20 -100 -80 -100 {lab=mir}
