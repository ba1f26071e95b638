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
C {iopin.sym} -400 -340 0 0 {name=pin1 lab=VDD}
C {iopin.sym} -400 -320 0 0 {name=pin2 lab=VSS}
C {ipin.sym} -400 -300 0 0 {name=pin3 lab=inp}
C {ipin.sym} -400 -280 0 0 {name=pin4 lab=inn}
C {ipin.sym} -400 -260 0 0 {name=pin5 lab=vbn}
C {opin.sym} -400 -240 0 0 {name=pin6 lab=outp}
C {opin.sym} -400 -220 0 0 {name=pin7 lab=outn}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 W=26 L=0.15 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=outn}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=inp}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=tail}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 420 0 0 0 {name=M2 W=26 L=0.15 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 -30 0 1 {name=l5 lab=outp}
C {lab_pin.sym} 400 0 0 0 {name=l6 lab=inn}
C {lab_pin.sym} 440 30 0 1 {name=l7 lab=tail}
C {lab_pin.sym} 440 0 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 840 0 0 0 {name=M3 W=5 L=1 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 -30 0 1 {name=l9 lab=tail}
C {lab_pin.sym} 820 0 0 0 {name=l10 lab=vbn}
C {lab_pin.sym} 860 30 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 860 0 0 1 {name=l12 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 200 0 0 {name=R1 W=0.69 L=83 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 170 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} 0 230 0 1 {name=l14 lab=outn}
C {lab_pin.sym} -20 200 0 0 {name=l15 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 420 200 0 0 {name=R2 W=0.69 L=83 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 420 170 0 1 {name=l16 lab=VDD}
C {lab_pin.sym} 420 230 0 1 {name=l17 lab=outp}
C {lab_pin.sym} 400 200 0 0 {name=l18 lab=VSS}
C {capa.sym} 0 400 0 0 {name=Cw1 value=4f m=1 lvs_ignore=open}
C {lab_pin.sym} 0 370 0 1 {name=l19 lab=outp}
C {lab_pin.sym} 0 430 0 1 {name=l20 lab=VSS}
C {capa.sym} 420 400 0 0 {name=Cw2 value=4f m=1 lvs_ignore=open}
C {lab_pin.sym} 420 370 0 1 {name=l21 lab=outn}
C {lab_pin.sym} 420 430 0 1 {name=l22 lab=VSS}
C {capa.sym} 840 400 0 0 {name=Cw3 value=3f m=1 lvs_ignore=open}
C {lab_pin.sym} 840 370 0 1 {name=l23 lab=tail}
C {lab_pin.sym} 840 430 0 1 {name=l24 lab=VSS}
T {weak inversion, so the tail stays saturated at 0.9 V input at ss_cold} 40 40 0 0 0.2 0.2 {}
T {matched half, own instance} 460 40 0 0 0.2 0.2 {}
T {5 vbn units, 25 uA} 880 40 0 0 0.2 0.2 {}
T {about 37 kOhm, gain 6 to 9 with out CM above 1.1 V at ss_cold} 40 240 0 0 0.2 0.2 {}
T {matched load, own instance} 460 240 0 0 0.2 0.2 {}
T {wire load estimate} 40 440 0 0 0.2 0.2 {}
T {wire load estimate} 460 440 0 0 0.2 0.2 {}
T {wire load estimate} 880 440 0 0 0.2 0.2 {}
