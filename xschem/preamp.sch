v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {==================================================================
preamp.sch     Resistively loaded preamplifier
==================================================================} -420 -620 0 0 0.3 0.3 {}
T {preamp.sch   Resistively loaded nfet preamplifier} -400 -440 0 0 0.4 0.4 {}
T {weak inversion, so the tail stays
saturated at 0.9 V input at ss_cold} 40 -66 0 0 0.2 0.2 {}
T {matched half, own instance} 310 -66 0 0 0.2 0.2 {}
T {5 vbn units, 25 uA} 320 92 0 0 0.2 0.2 {}
T {about 37 kOhm, gain 6 to 9
with out CM above 1.1 V at ss_cold} -230 -252 0 0 0.2 0.2 {}
T {matched load, own instance} 530 -236 0 0 0.2 0.2 {}
T {wire load estimate} 600 204 0 0 0.2 0.2 {}
N -360 -320 20 -320 {lab=VDD}
N 20 -320 460 -320 {lab=VDD}
N 20 -260 20 -320 {lab=VDD}
N 460 -260 460 -320 {lab=VDD}
N -360 190 240 190 {lab=VSS}
N 20 -200 20 -180 {lab=outn}
N 20 -180 20 -130 {lab=outn}
N 460 -200 460 -150 {lab=outp}
N 460 -150 460 -130 {lab=outp}
N 20 -180 720 -180 {lab=outn}
N 460 -150 720 -150 {lab=outp}
N 20 -100 130 -100 {lab=VSS}
N 460 -100 350 -100 {lab=VSS}
N 20 -70 20 -20 {lab=tail}
N 20 -20 240 -20 {lab=tail}
N 240 -20 370 -20 {lab=tail}
N 370 -20 460 -20 {lab=tail}
N 460 -20 460 -70 {lab=tail}
N 240 -20 240 70 {lab=tail}
N 240 100 240 130 {lab=VSS}
N 240 130 240 190 {lab=VSS}
N -360 -100 -20 -100 {lab=inp}
N -360 30 540 30 {lab=inn}
N 540 30 540 -100 {lab=inn}
N 540 -100 500 -100 {lab=inn}
N -360 100 200 100 {lab=vbn}
N 600 130 600 110 {lab=outp}
N 700 130 700 110 {lab=outn}
N 800 130 800 110 {lab=tail}
N 240 190 600 190 {lab=VSS}
N 600 190 700 190 {lab=VSS}
N 700 190 800 190 {lab=VSS}
C {iopin.sym} -360 -320 0 1 {name=pin1 lab=VDD}
C {iopin.sym} -360 190 0 1 {name=pin2 lab=VSS}
C {ipin.sym} -360 -100 0 0 {name=pin3 lab=inp}
C {ipin.sym} -360 30 0 0 {name=pin4 lab=inn}
C {ipin.sym} -360 100 0 0 {name=pin5 lab=vbn}
C {opin.sym} 720 -150 0 0 {name=pin6 lab=outp}
C {opin.sym} 720 -180 0 0 {name=pin7 lab=outn}
C {sky130_fd_pr/nfet_01v8.sym} 0 -100 0 0 {name=M1 W=26 L=0.15 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 480 -100 0 1 {name=M2 W=26 L=0.15 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 220 100 0 0 {name=M3 W=5 L=1 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 20 -230 0 0 {name=R1 W=0.69 L=83 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 460 -230 0 1 {name=R2 W=0.69 L=83 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -230 0 0 {name=l1 lab=VSS}
C {lab_pin.sym} 480 -230 0 1 {name=l2 lab=VSS}
C {lab_pin.sym} 130 -100 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 350 -100 0 0 {name=l4 lab=VSS}
C {lab_wire.sym} 370 -20 0 0 {name=l5 lab=tail}
C {capa.sym} 600 160 0 0 {name=Cw1 value=4f m=1 lvs_ignore=open}
C {lab_pin.sym} 600 110 0 1 {name=l6 lab=outp}
C {capa.sym} 700 160 0 0 {name=Cw2 value=4f m=1 lvs_ignore=open}
C {lab_pin.sym} 700 110 0 1 {name=l7 lab=outn}
C {capa.sym} 800 160 0 0 {name=Cw3 value=3f m=1 lvs_ignore=open}
C {lab_pin.sym} 800 110 0 1 {name=l8 lab=tail}
