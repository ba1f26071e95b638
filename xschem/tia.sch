v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {==================================================================
tia.sch     Transimpedance stage with cascoded nfet gain device
==================================================================} -420 -420 0 0 0.3 0.3 {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -280 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 -260 0 0 {name=p3 lab=pd}
C {iopin.sym} -400 -240 0 0 {name=p4 lab=fb}
C {opin.sym} -400 -220 0 0 {name=p5 lab=out}
C {ipin.sym} -400 -200 0 0 {name=p6 lab=en}
C {ipin.sym} -400 -180 0 0 {name=p7 lab=vbp}
C {ipin.sym} -400 -160 0 0 {name=p8 lab=vrefn}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=Mgain W=24 L=0.25 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l9 lab=mid}
C {lab_pin.sym} -20 0 0 0 {name=l10 lab=pd}
C {lab_pin.sym} 20 30 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l12 lab=VSS}
T {Gain device. Its width puts the trip point
near 0.76 V at ss_cold, so tia sits above
0.9 V unlit.} -40 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 340 0 0 0 {name=Mcasc W=10 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 360 -30 0 1 {name=l13 lab=out}
C {lab_pin.sym} 320 0 0 0 {name=l14 lab=vcas}
C {lab_pin.sym} 360 30 0 1 {name=l15 lab=mid}
C {lab_pin.sym} 360 0 0 1 {name=l16 lab=VSS}
T {Cascode. It lifts the loop gain to about 48
dB, which leaves gm*Rf to set the
transimpedance error.} 300 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 680 0 0 0 {name=Mload W=28 L=1 nf=14 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 700 30 0 1 {name=l17 lab=out}
C {lab_pin.sym} 660 0 0 0 {name=l18 lab=vbp}
C {lab_pin.sym} 700 -30 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} 700 0 0 1 {name=l20 lab=VDD}
T {14 vbp units (70 uA at tt). With 12 units
the transimpedance is 5.2 % low at 8 uA of
background.} 640 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1020 0 0 0 {name=Mcbias W=2 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1040 30 0 1 {name=l21 lab=cbias}
C {lab_pin.sym} 1000 0 0 0 {name=l22 lab=vbp}
C {lab_pin.sym} 1040 -30 0 1 {name=l23 lab=VDD}
C {lab_pin.sym} 1040 0 0 1 {name=l24 lab=VDD}
T {One vbp unit for the cascode bias} 980 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1360 0 0 0 {name=Mcsw W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 30 0 1 {name=l25 lab=vcas}
C {lab_pin.sym} 1340 0 0 0 {name=l26 lab=en_b}
C {lab_pin.sym} 1380 -30 0 1 {name=l27 lab=cbias}
C {lab_pin.sym} 1380 0 0 1 {name=l28 lab=VDD}
T {Opens the bias branch while en is low} 1320 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 260 0 0 {name=Mcdiode W=0.5 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l29 lab=vcas}
C {lab_pin.sym} -20 260 0 0 {name=l30 lab=vcas}
C {lab_pin.sym} 20 290 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 20 260 0 1 {name=l32 lab=VSS}
T {Narrow long diode. It sits 0.35 to 0.45 V
above the trip point and keeps Mgain
saturated.} -40 310 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 340 260 0 0 {name=Mcoff W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 360 230 0 1 {name=l33 lab=vcas}
C {lab_pin.sym} 320 260 0 0 {name=l34 lab=en_b}
C {lab_pin.sym} 360 290 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 360 260 0 1 {name=l36 lab=VSS}
T {Holds the cascode off while en is low, so
the stage draws nothing from its load.} 300 310 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 680 260 0 0 {name=Minvp W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 700 290 0 1 {name=l37 lab=en_b}
C {lab_pin.sym} 660 260 0 0 {name=l38 lab=en}
C {lab_pin.sym} 700 230 0 1 {name=l39 lab=VDD}
C {lab_pin.sym} 700 260 0 1 {name=l40 lab=VDD}
T {Enable inverter} 640 310 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1020 260 0 0 {name=Minvn W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1040 230 0 1 {name=l41 lab=en_b}
C {lab_pin.sym} 1000 260 0 0 {name=l42 lab=en}
C {lab_pin.sym} 1040 290 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 1040 260 0 1 {name=l44 lab=VSS}
T {Enable inverter} 980 310 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1360 260 0 0 {name=Rf W=1.41 L=107.35 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1360 230 0 0 {name=l45 lab=out}
C {lab_pin.sym} 1360 290 0 0 {name=l46 lab=fb}
C {lab_pin.sym} 1340 260 0 0 {name=l47 lab=VSS}
T {Rf 25.0 kOhm. The body gives 230 Ohm/um at
this width and the heads add about 280 Ohm.} 1320 310 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 520 0 0 {name=Cf model=cap_mim_m3_1 W=8.4 L=8.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 490 0 0 {name=l48 lab=fb}
C {lab_pin.sym} 0 550 0 0 {name=l49 lab=out}
T {Cf 146 fF puts the bandwidth near 42 MHz at
tt with 85 deg of margin. Bottom plate on
out.} -40 570 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 340 520 0 0 {name=Moff W=96 L=4 nf=48 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 360 490 0 1 {name=l50 lab=pd}
C {lab_pin.sym} 320 520 0 0 {name=l51 lab=vrefn}
C {lab_pin.sym} 360 550 0 1 {name=l52 lab=VSS}
C {lab_pin.sym} 360 520 0 1 {name=l53 lab=VSS}
T {Ioff, 48 vrefn units (6 uA)} 300 570 0 0 0.15 0.15 {}
C {capa.sym} 680 520 0 0 {name=Cwout m=1 value=10f lvs_ignore=open}
C {lab_pin.sym} 680 490 0 0 {name=l54 lab=out}
C {lab_pin.sym} 680 550 0 0 {name=l55 lab=VSS}
T {Wire to the preamplifier, estimate} 640 570 0 0 0.15 0.15 {}
C {capa.sym} 1020 520 0 0 {name=Cwpd m=1 value=5f lvs_ignore=open}
C {lab_pin.sym} 1020 490 0 0 {name=l56 lab=pd}
C {lab_pin.sym} 1020 550 0 0 {name=l57 lab=VSS}
T {Input wire, estimate} 980 570 0 0 0.15 0.15 {}
