v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {==================================================================
tia.sch     Transimpedance stage with cascoded nfet gain device
==================================================================} -420 -420 0 0 0.3 0.3 {}
T {Enable inverter} -320 -240 0 0 0.15 0.15 {}
T {One vbp unit for the cascode bias} 320 -215 0 0 0.15 0.15 {}
T {Opens the bias branch while en is low} 320 -115 0 0 0.15 0.15 {}
T {Narrow long diode. It sits 0.35 to 0.45 V
above the trip point and keeps Mgain
saturated.} -180 140 0 0 0.15 0.15 {}
T {Holds the cascode off while en is low, so
the stage draws nothing from its load.} 450 175 0 0 0.15 0.15 {}
T {Gain device. Its width puts the trip point
near 0.76 V at ss_cold, so tia sits above
0.9 V unlit.} 1040 245 0 0 0.15 0.15 {}
T {Cascode. It lifts the loop gain to about 48
dB, which leaves gm*Rf to set the
transimpedance error.} 1040 55 0 0 0.15 0.15 {}
T {14 vbp units (70 uA at tt). With 12 units
the transimpedance is 5.2 % low at 8 uA of
background.} 1040 -70 0 0 0.15 0.15 {}
T {Ioff, 48 vrefn units (6 uA)} 650 420 0 0 0.15 0.15 {}
T {Input wire, estimate} 450 420 0 0 0.15 0.15 {}
T {Rf, four 25.91 um units in series, 24.4
kOhm at tt like one 107.35 um strip. The
heads add to each unit, so a unit is
shorter than a quarter. Drawn side by
side between dummy units.} 1380 165 0 0 0.15 0.15 {}
T {Cf 146 fF puts the bandwidth near 42 MHz at
tt with 85 deg of margin. Bottom plate on
out.} 1690 150 0 0 0.15 0.15 {}
T {Wire to the preamplifier, estimate} 1940 100 0 0 0.15 0.15 {}
N -220 -180 -220 -120 {lab=en}
N -220 -120 -220 -60 {lab=en}
N -400 -120 -220 -120 {lab=en}
N -180 -150 -180 -120 {lab=en_b}
N -180 -120 -180 -90 {lab=en_b}
N -180 -120 -60 -120 {lab=en_b}
N -180 -180 -180 -210 {lab=VDD}
N -180 -210 -180 -300 {lab=VDD}
N -180 -60 -180 -30 {lab=VSS}
N -180 -30 -180 0 {lab=VSS}
N 170 -200 170 -230 {lab=VDD}
N 170 -230 170 -300 {lab=VDD}
N 130 -200 90 -200 {lab=vbp}
N 170 -170 170 -150 {lab=cbias}
N 170 -150 170 -130 {lab=cbias}
N 130 -100 90 -100 {lab=en_b}
N 170 -100 270 -100 {lab=VDD}
N 170 -70 170 70 {lab=vcas}
N 170 70 170 110 {lab=vcas}
N 170 110 170 130 {lab=vcas}
N 130 160 130 110 {lab=vcas}
N 130 110 170 110 {lab=vcas}
N 170 160 170 190 {lab=VSS}
N 170 190 170 220 {lab=VSS}
N 350 160 350 190 {lab=VSS}
N 350 190 350 220 {lab=VSS}
N 390 160 430 160 {lab=en_b}
N 350 130 350 70 {lab=vcas}
N 170 70 350 70 {lab=vcas}
N 350 70 550 70 {lab=vcas}
N 550 70 830 70 {lab=vcas}
N 870 260 870 290 {lab=VSS}
N 870 290 870 400 {lab=VSS}
N 870 230 870 170 {lab=mid}
N 870 170 870 100 {lab=mid}
N 870 70 970 70 {lab=VSS}
N 870 40 870 15 {lab=out}
N 870 15 870 -20 {lab=out}
N 830 -50 790 -50 {lab=vbp}
N 870 -50 870 -80 {lab=VDD}
N 870 -80 870 -300 {lab=VDD}
N -400 260 510 260 {lab=pd}
N 510 260 730 260 {lab=pd}
N 730 260 830 260 {lab=pd}
N 730 310 730 260 {lab=pd}
N 690 340 650 340 {lab=vrefn}
N 730 340 730 370 {lab=VSS}
N 730 370 730 400 {lab=VSS}
N 510 300 510 260 {lab=pd}
N 510 360 510 400 {lab=VSS}
N 870 15 1350 15 {lab=out}
N 1350 15 1350 50 {lab=out}
N 1350 15 1650 15 {lab=out}
N 1650 15 1650 50 {lab=out}
N 1650 15 1910 15 {lab=out}
N 1910 15 2150 15 {lab=out}
N 1910 45 1910 15 {lab=out}
N 1910 105 1910 135 {lab=VSS}
N 1350 290 1650 290 {lab=fb}
N 1650 290 1650 110 {lab=fb}
N 1650 290 2150 290 {lab=fb}
N 1330 80 1290 80 {lab=VSS}
N 1330 140 1290 140 {lab=VSS}
N 1330 200 1290 200 {lab=VSS}
N 1330 260 1290 260 {lab=VSS}
N -400 -300 -180 -300 {lab=VDD}
N -180 -300 170 -300 {lab=VDD}
N 170 -300 870 -300 {lab=VDD}
N -400 400 510 400 {lab=VSS}
N 510 400 730 400 {lab=VSS}
N 730 400 870 400 {lab=VSS}
C {iopin.sym} -400 -300 0 1 {name=p1 lab=VDD}
C {iopin.sym} -400 400 0 1 {name=p2 lab=VSS}
C {iopin.sym} -400 260 0 1 {name=p3 lab=pd}
C {iopin.sym} 2150 290 0 0 {name=p4 lab=fb}
C {opin.sym} 2150 15 0 0 {name=p5 lab=out}
C {ipin.sym} -400 -120 0 0 {name=p6 lab=en}
C {ipin.sym} -400 -200 0 0 {name=p7 lab=vbp}
C {ipin.sym} -400 340 0 0 {name=p8 lab=vrefn}
C {sky130_fd_pr/pfet_01v8.sym} -200 -180 0 0 {name=Minvp W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -200 -60 0 0 {name=Minvn W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -60 -120 0 1 {name=l1 lab=en_b}
C {lab_pin.sym} -180 0 0 1 {name=l2 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 150 -200 0 0 {name=Mcbias W=2 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 150 -100 0 0 {name=Mcsw W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 150 160 0 0 {name=Mcdiode W=0.5 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 370 160 0 1 {name=Mcoff W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 90 -200 0 0 {name=l3 lab=vbp}
C {lab_wire.sym} 170 -150 0 0 {name=l4 lab=cbias}
C {lab_pin.sym} 90 -100 0 0 {name=l5 lab=en_b}
C {lab_pin.sym} 270 -100 0 1 {name=l6 lab=VDD}
C {lab_pin.sym} 170 220 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 350 220 0 1 {name=l8 lab=VSS}
C {lab_pin.sym} 430 160 0 1 {name=l9 lab=en_b}
C {sky130_fd_pr/nfet_01v8.sym} 850 260 0 0 {name=Mgain W=24 L=0.25 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 850 70 0 0 {name=Mcasc W=10 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 850 -50 0 0 {name=Mload W=28 L=1 nf=14 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_wire.sym} 550 70 0 0 {name=l10 lab=vcas}
C {lab_wire.sym} 870 170 0 0 {name=l11 lab=mid}
C {lab_pin.sym} 970 70 0 1 {name=l12 lab=VSS}
C {lab_pin.sym} 790 -50 0 0 {name=l13 lab=vbp}
C {sky130_fd_pr/nfet_01v8.sym} 710 340 0 0 {name=Moff W=96 L=4 nf=48 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {capa.sym} 510 330 0 0 {name=Cwpd m=1 value=5f lvs_ignore=open}
C {lab_pin.sym} 650 340 0 0 {name=l14 lab=vrefn}
C {sky130_fd_pr/res_high_po.sym} 1350 80 0 0 {name=Rf4 W=1.41 L=25.91 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1350 140 0 0 {name=Rf3 W=1.41 L=25.91 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1350 200 0 0 {name=Rf2 W=1.41 L=25.91 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1350 260 0 0 {name=Rf1 W=1.41 L=25.91 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1650 80 2 0 {name=Cf model=cap_mim_m3_1 W=8.4 L=8.4 MF=1 spiceprefix=X}
C {capa.sym} 1910 75 0 0 {name=Cwout m=1 value=10f lvs_ignore=open}
C {lab_pin.sym} 1910 135 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 1290 80 0 0 {name=l16 lab=VSS}
C {lab_pin.sym} 1290 140 0 0 {name=l17 lab=VSS}
C {lab_pin.sym} 1290 200 0 0 {name=l18 lab=VSS}
C {lab_pin.sym} 1290 260 0 0 {name=l19 lab=VSS}
