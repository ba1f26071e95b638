v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {==================================================================
cpump.sch     Charge pump, preset switch and hold capacitors
==================================================================} -420 -620 0 0 0.3 0.3 {}
T {cpump.sch   Steered charge pump, hold and step capacitors} -400 -660 0 0 0.4 0.4 {}
N -130 -50 -130 -80 {}
N -130 150 -130 180 {}
N -130 -80 -130 -100 {}
N -130 -20 -130 0 {}
N -130 180 -130 200 {}
N -300 -50 -210 -50 {}
N -210 -50 -170 -50 {}
N -210 -50 -210 150 {}
N -210 150 -170 150 {}
N -130 0 300 0 {}
N 300 0 480 0 {}
N 540 -50 540 -80 {}
N 540 50 540 80 {}
N 500 -50 480 -50 {}
N 480 -50 480 0 {}
N 480 0 480 50 {}
N 480 50 500 50 {}
N 540 -20 540 0 {}
N 540 0 540 20 {}
N 540 -80 540 -100 {}
N 540 80 540 200 {}
N -160 -100 540 -100 {}
N -160 200 540 200 {}
N -130 350 -130 320 {}
N -130 450 -130 480 {}
N -170 350 -190 350 {}
N -190 350 -190 400 {}
N -190 400 -190 450 {}
N -190 450 -170 450 {}
N -130 380 -130 400 {}
N -130 400 -130 420 {}
N -130 320 -130 300 {}
N -130 480 -130 500 {}
N 70 350 70 320 {}
N 70 450 70 480 {}
N 30 350 10 350 {}
N 10 350 10 400 {}
N 10 400 10 450 {}
N 10 450 30 450 {}
N 70 380 70 400 {}
N 70 400 70 420 {}
N 70 320 70 300 {}
N 70 480 70 500 {}
N -300 400 -190 400 {}
N -130 400 10 400 {}
N -160 300 70 300 {}
N 920 170 920 140 {}
N 1140 170 1140 140 {}
N 920 140 920 120 {}
N 1140 140 1140 120 {}
N 920 200 920 230 {}
N 1140 200 1140 230 {}
N 920 230 1140 230 {}
N 540 0 850 0 {}
N 850 0 850 170 {}
N 850 170 880 170 {}
N 1380 180 1380 150 {}
N 1380 280 1380 310 {}
N 1340 180 1320 180 {}
N 1320 180 1320 230 {}
N 1320 230 1320 280 {}
N 1320 280 1340 280 {}
N 1380 210 1380 230 {}
N 1380 230 1380 250 {}
N 1380 150 1380 120 {}
N 1380 310 1380 500 {}
N 920 120 1410 120 {}
N -160 500 1380 500 {}
N 1670 -400 1670 -430 {}
N 1670 -430 1670 -450 {}
N 1670 -370 1670 -350 {}
N 1850 -400 1850 -430 {}
N 1850 -430 1850 -450 {}
N 1850 -370 1850 -350 {}
N 2030 -400 2030 -430 {}
N 2030 -430 2030 -450 {}
N 2030 -370 2030 -350 {}
N 1670 -350 1850 -350 {}
N 1850 -350 2030 -350 {}
N 1670 -350 1670 -320 {}
N 1670 -260 1670 -220 {}
N 1670 -160 1670 -120 {}
N 1670 -60 1670 -40 {}
N 1670 -290 1820 -290 {}
N 1670 -190 1820 -190 {}
N 1670 -90 1820 -90 {}
N 1820 -290 1820 -190 {}
N 1820 -190 1820 -90 {}
N 1820 -90 1820 -40 {}
N 1630 -400 1600 -400 {}
N 1600 -400 1600 -345 {}
N 1600 -345 1600 -290 {}
N 1600 -290 1630 -290 {}
N 1550 -345 1600 -345 {}
N 2030 -350 2170 -350 {}
N 2230 -400 2230 -430 {}
N 2230 -300 2230 -270 {}
N 2190 -400 2170 -400 {}
N 2170 -400 2170 -350 {}
N 2170 -350 2170 -300 {}
N 2170 -300 2190 -300 {}
N 2230 -370 2230 -350 {}
N 2230 -350 2230 -330 {}
N 2230 -430 2230 -450 {}
N 2230 -270 2230 -40 {}
N 2230 -350 2330 -350 {}
N 1650 -450 2230 -450 {}
N 1650 -40 2230 -40 {}
N 1670 100 1670 70 {}
N 1670 70 1670 50 {}
N 1670 130 1670 150 {}
N 1850 100 1850 70 {}
N 1850 70 1850 50 {}
N 1850 130 1850 150 {}
N 2030 100 2030 70 {}
N 2030 70 2030 50 {}
N 2030 130 2030 150 {}
N 1670 150 1850 150 {}
N 1850 150 2030 150 {}
N 1670 150 1670 180 {}
N 1670 240 1670 280 {}
N 1670 340 1670 380 {}
N 1670 440 1670 460 {}
N 1670 210 1820 210 {}
N 1670 310 1820 310 {}
N 1670 410 1820 410 {}
N 1820 210 1820 310 {}
N 1820 310 1820 410 {}
N 1820 410 1820 460 {}
N 1630 100 1600 100 {}
N 1600 100 1600 155 {}
N 1600 155 1600 210 {}
N 1600 210 1630 210 {}
N 1550 155 1600 155 {}
N 2030 150 2170 150 {}
N 2230 100 2230 70 {}
N 2230 200 2230 230 {}
N 2190 100 2170 100 {}
N 2170 100 2170 150 {}
N 2170 150 2170 200 {}
N 2170 200 2190 200 {}
N 2230 130 2230 150 {}
N 2230 150 2230 170 {}
N 2230 70 2230 50 {}
N 2230 230 2230 460 {}
N 2230 150 2330 150 {}
N 1650 50 2230 50 {}
N 1650 460 2230 460 {}
N 1670 600 1670 570 {}
N 1670 570 1670 550 {}
N 1670 630 1670 650 {}
N 1850 600 1850 570 {}
N 1850 570 1850 550 {}
N 1850 630 1850 650 {}
N 2030 600 2030 570 {}
N 2030 570 2030 550 {}
N 2030 630 2030 650 {}
N 1670 650 1850 650 {}
N 1850 650 2030 650 {}
N 1670 650 1670 680 {}
N 1670 740 1670 780 {}
N 1670 840 1670 880 {}
N 1670 940 1670 960 {}
N 1670 710 1820 710 {}
N 1670 810 1820 810 {}
N 1670 910 1820 910 {}
N 1820 710 1820 810 {}
N 1820 810 1820 910 {}
N 1820 910 1820 960 {}
N 1630 600 1600 600 {}
N 1600 600 1600 655 {}
N 1600 655 1600 710 {}
N 1600 710 1630 710 {}
N 1550 655 1600 655 {}
N 2030 650 2170 650 {}
N 2230 600 2230 570 {}
N 2230 700 2230 730 {}
N 2190 600 2170 600 {}
N 2170 600 2170 650 {}
N 2170 650 2170 700 {}
N 2170 700 2190 700 {}
N 2230 630 2230 650 {}
N 2230 650 2230 670 {}
N 2230 570 2230 550 {}
N 2230 730 2230 960 {}
N 2230 650 2330 650 {}
N 1650 550 2230 550 {}
N 1650 960 2230 960 {}
N 1670 1100 1670 1070 {}
N 1670 1070 1670 1050 {}
N 1670 1130 1670 1150 {}
N 1850 1100 1850 1070 {}
N 1850 1070 1850 1050 {}
N 1850 1130 1850 1150 {}
N 2030 1100 2030 1070 {}
N 2030 1070 2030 1050 {}
N 2030 1130 2030 1150 {}
N 1670 1150 1850 1150 {}
N 1850 1150 2030 1150 {}
N 1670 1150 1670 1180 {}
N 1670 1240 1670 1280 {}
N 1670 1340 1670 1380 {}
N 1670 1440 1670 1460 {}
N 1670 1210 1820 1210 {}
N 1670 1310 1820 1310 {}
N 1670 1410 1820 1410 {}
N 1820 1210 1820 1310 {}
N 1820 1310 1820 1410 {}
N 1820 1410 1820 1460 {}
N 1630 1100 1600 1100 {}
N 1600 1100 1600 1155 {}
N 1600 1155 1600 1210 {}
N 1600 1210 1630 1210 {}
N 1550 1155 1600 1155 {}
N 2030 1150 2170 1150 {}
N 2230 1100 2230 1070 {}
N 2230 1200 2230 1230 {}
N 2190 1100 2170 1100 {}
N 2170 1100 2170 1150 {}
N 2170 1150 2170 1200 {}
N 2170 1200 2190 1200 {}
N 2230 1130 2230 1150 {}
N 2230 1150 2230 1170 {}
N 2230 1070 2230 1050 {}
N 2230 1230 2230 1460 {}
N 2230 1150 2330 1150 {}
N 1650 1050 2230 1050 {}
N 1650 1460 2230 1460 {}
N 1380 230 1550 230 {}
N 1550 -345 1550 155 {}
N 1550 155 1550 230 {}
N 1550 230 1550 655 {}
N 1550 655 1550 1155 {}
N 3230 -100 3230 -130 {}
N 3230 -130 3230 -150 {}
N 3890 -100 3890 -130 {}
N 3890 -130 3890 -150 {}
N 3130 -150 3890 -150 {}
N 3030 -50 3230 -50 {}
N 3230 -50 3430 -50 {}
N 3230 -70 3230 -50 {}
N 3030 -50 3030 -30 {}
N 3430 -50 3430 -30 {}
N 3690 -50 3890 -50 {}
N 3890 -50 4090 -50 {}
N 3890 -70 3890 -50 {}
N 3690 -50 3690 -30 {}
N 4090 -50 4090 -30 {}
N 3230 280 3230 310 {}
N 3230 310 3230 330 {}
N 3890 280 3890 310 {}
N 3890 310 3890 330 {}
N 3030 230 3230 230 {}
N 3230 230 3430 230 {}
N 3230 250 3230 230 {}
N 3030 230 3030 210 {}
N 3430 230 3430 210 {}
N 3690 230 3890 230 {}
N 3890 230 4090 230 {}
N 3890 250 3890 230 {}
N 3690 230 3690 210 {}
N 4090 230 4090 210 {}
N 3030 0 3230 0 {}
N 3230 0 3430 0 {}
N 3690 0 3890 0 {}
N 3890 0 4090 0 {}
N 3030 180 3230 180 {}
N 3230 180 3430 180 {}
N 3690 180 3890 180 {}
N 3890 180 4090 180 {}
N 3430 30 3560 30 {}
N 3560 30 3690 30 {}
N 3430 150 3430 130 {}
N 3430 130 3560 130 {}
N 3560 130 3690 130 {}
N 3690 130 3690 150 {}
N 3560 30 3560 130 {}
N 3030 30 3030 70 {}
N 3030 70 3030 150 {}
N 4090 30 4090 70 {}
N 4090 70 4090 100 {}
N 4090 100 4090 150 {}
N 3030 70 4090 70 {}
N 2830 330 3230 330 {}
N 3890 330 4290 330 {}
N 2910 -50 3030 -50 {}
N 2910 10 2910 30 {}
N 4090 -50 4210 -50 {}
N 4210 10 4210 30 {}
N 2910 230 3030 230 {}
N 2910 290 2910 330 {}
N 4090 230 4210 230 {}
N 4210 290 4210 330 {}
N 4090 100 4410 100 {}
N 4410 100 5010 100 {}
N 4410 100 4410 400 {}
N 3870 400 4410 400 {}
N 3560 130 3560 440 {}
N 3560 440 3750 440 {}
N 4410 400 4410 440 {}
N 4410 440 4410 470 {}
N 4410 440 4590 440 {}
N 4590 440 4590 470 {}
N 4410 530 4410 570 {}
N 4590 530 4590 570 {}
N 4350 570 4590 570 {}
N 3560 440 3560 660 {}
N 3560 660 3750 660 {}
N 3560 660 3560 770 {}
N 2510 770 2810 770 {}
N 2810 770 3110 770 {}
N 3110 770 3410 770 {}
N 3410 770 3560 770 {}
N 3560 770 3710 770 {}
N 3710 770 4010 770 {}
N 4010 770 4310 770 {}
N 4310 770 4610 770 {}
N 4610 770 5010 770 {}
N 2510 770 2510 800 {}
N 2810 770 2810 800 {}
N 3110 770 3110 800 {}
N 3410 770 3410 800 {}
N 3710 770 3710 800 {}
N 4010 770 4010 800 {}
N 4310 770 4310 800 {}
N 4610 770 4610 800 {}
N 2510 860 2510 940 {}
N 2810 860 2810 940 {}
N 3110 860 3110 940 {}
N 3410 860 3410 940 {}
N 3710 860 3710 910 {}
N 4010 860 4010 910 {}
N 4310 860 4310 910 {}
N 4610 860 4610 910 {}
N 2510 940 2810 940 {}
N 2810 940 3110 940 {}
N 3110 940 3410 940 {}
N 3410 940 4710 940 {}
N 3710 910 4010 910 {}
N 4010 910 4310 910 {}
N 4310 910 4610 910 {}
N 4610 910 4860 910 {}
N 4860 910 5010 910 {}
N 4860 970 4860 990 {}
N 4710 940 4710 1080 {}
N 4710 1080 4860 1080 {}
N 4860 1080 5010 1080 {}
N 4860 1140 4860 1160 {}
C {iopin.sym} -300 -180 0 1 {name=pin1 lab=VDD}
C {iopin.sym} -300 -150 0 1 {name=pin2 lab=VSS}
C {ipin.sym} -300 880 0 0 {name=pin3 lab=tia}
C {iopin.sym} 5010 770 0 0 {name=pin4 lab=hold}
C {iopin.sym} 5010 1080 0 0 {name=pin5 lab=vtrip}
C {iopin.sym} 5010 910 0 0 {name=pin6 lab=vstep}
C {ipin.sym} -300 400 0 0 {name=pin7 lab=clk}
C {ipin.sym} -300 -50 0 0 {name=pin8 lab=done}
C {ipin.sym} -300 640 0 0 {name=pin9 lab=dec}
C {ipin.sym} -300 680 0 0 {name=pin10 lab=decb}
C {ipin.sym} -300 920 0 0 {name=pin11 lab=preset}
C {ipin.sym} -300 760 0 0 {name=pin12 lab=coarse}
C {ipin.sym} -300 720 0 0 {name=pin13 lab=fine}
C {ipin.sym} -300 600 0 0 {name=pin14 lab=vbn}
C {ipin.sym} -300 840 0 0 {name=pin15 lab=vrefn}
C {ipin.sym} -300 800 0 0 {name=pin16 lab=vrefp}
C {ipin.sym} -300 960 0 0 {name=pin17 lab=dfb}
C {opin.sym} 5010 100 0 0 {name=pin18 lab=dump}
C {sky130_fd_pr/pfet_01v8.sym} -150 -50 0 0 {name=MR1 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -150 150 0 0 {name=MR3 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_wire.sym} -90 0 2 0 {name=l3 lab=ramp}
C {sky130_fd_pr/pfet_01v8.sym} 520 -50 0 0 {name=MR4p W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 520 50 0 0 {name=MR4n W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -160 -100 0 0 {name=l4 lab=VDD}
C {lab_pin.sym} -160 200 0 0 {name=l5 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -150 350 0 0 {name=MK1p W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -150 450 0 0 {name=MK1n W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 50 350 0 0 {name=MK2p W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 50 450 0 0 {name=MK2n W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_wire.sym} -90 400 2 0 {name=l6 lab=ckb}
C {lab_pin.sym} -160 300 0 0 {name=l7 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 900 170 0 0 {name=MWp0 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1120 170 0 0 {name=MWp1 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 900 280 0 0 {name=MWn0 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 900 360 0 0 {name=MWn1 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_wire.sym} 920 320 0 0 {name=l8 lab=mw_0}
C {lab_wire.sym} 580 0 2 0 {name=l9 lab=start}
C {lab_wire.sym} 110 400 2 0 {name=l10 lab=ckl}
C {lab_pin.sym} 1100 170 0 0 {name=l11 lab=ckl}
C {lab_wire.sym} 1180 230 2 0 {name=l12 lab=winb}
C {sky130_fd_pr/pfet_01v8.sym} 1360 180 0 0 {name=MW2p W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1360 280 0 0 {name=MW2n W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1410 120 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} -160 500 0 0 {name=l14 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1650 -400 0 0 {name=MGUFp0 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1830 -400 0 0 {name=MGUFp1 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2010 -400 0 0 {name=MGUFp2 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1650 -290 0 0 {name=MGUFn0 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1650 -190 0 0 {name=MGUFn1 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1650 -90 0 0 {name=MGUFn2 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_wire.sym} 1670 -240 0 0 {name=l15 lab=mguf_0}
C {lab_wire.sym} 1670 -140 0 0 {name=l16 lab=mguf_1}
C {lab_pin.sym} 1810 -400 0 0 {name=l17 lab=fine}
C {lab_pin.sym} 1630 -190 0 0 {name=l18 lab=fine}
C {lab_pin.sym} 1990 -400 0 0 {name=l19 lab=dec}
C {lab_pin.sym} 1630 -90 0 0 {name=l20 lab=dec}
C {lab_wire.sym} 2070 -350 2 0 {name=l21 lab=ufh_b}
C {sky130_fd_pr/pfet_01v8.sym} 2210 -400 0 0 {name=MIUFp W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2210 -300 0 0 {name=MIUFn W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2330 -350 0 1 {name=l22 lab=ufh}
C {lab_pin.sym} 1650 -450 0 0 {name=l23 lab=VDD}
C {lab_pin.sym} 1650 -40 0 0 {name=l24 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1650 100 0 0 {name=MGUCp0 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1830 100 0 0 {name=MGUCp1 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2010 100 0 0 {name=MGUCp2 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1650 210 0 0 {name=MGUCn0 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1650 310 0 0 {name=MGUCn1 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1650 410 0 0 {name=MGUCn2 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_wire.sym} 1670 260 0 0 {name=l25 lab=mguc_0}
C {lab_wire.sym} 1670 360 0 0 {name=l26 lab=mguc_1}
C {lab_pin.sym} 1810 100 0 0 {name=l27 lab=coarse}
C {lab_pin.sym} 1630 310 0 0 {name=l28 lab=coarse}
C {lab_pin.sym} 1990 100 0 0 {name=l29 lab=dec}
C {lab_pin.sym} 1630 410 0 0 {name=l30 lab=dec}
C {lab_wire.sym} 2070 150 2 0 {name=l31 lab=uch_b}
C {sky130_fd_pr/pfet_01v8.sym} 2210 100 0 0 {name=MIUCp W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2210 200 0 0 {name=MIUCn W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2330 150 0 1 {name=l32 lab=uch}
C {lab_pin.sym} 1650 50 0 0 {name=l33 lab=VDD}
C {lab_pin.sym} 1650 460 0 0 {name=l34 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1650 600 0 0 {name=MGDFp0 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1830 600 0 0 {name=MGDFp1 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2010 600 0 0 {name=MGDFp2 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1650 710 0 0 {name=MGDFn0 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1650 810 0 0 {name=MGDFn1 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1650 910 0 0 {name=MGDFn2 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_wire.sym} 1670 760 0 0 {name=l35 lab=mgdf_0}
C {lab_wire.sym} 1670 860 0 0 {name=l36 lab=mgdf_1}
C {lab_pin.sym} 1810 600 0 0 {name=l37 lab=fine}
C {lab_pin.sym} 1630 810 0 0 {name=l38 lab=fine}
C {lab_pin.sym} 1990 600 0 0 {name=l39 lab=decb}
C {lab_pin.sym} 1630 910 0 0 {name=l40 lab=decb}
C {lab_wire.sym} 2070 650 2 0 {name=l41 lab=dfh_b}
C {sky130_fd_pr/pfet_01v8.sym} 2210 600 0 0 {name=MIDFp W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2210 700 0 0 {name=MIDFn W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2330 650 0 1 {name=l42 lab=dfh}
C {lab_pin.sym} 1650 550 0 0 {name=l43 lab=VDD}
C {lab_pin.sym} 1650 960 0 0 {name=l44 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1650 1100 0 0 {name=MGDCp0 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1830 1100 0 0 {name=MGDCp1 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2010 1100 0 0 {name=MGDCp2 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1650 1210 0 0 {name=MGDCn0 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1650 1310 0 0 {name=MGDCn1 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1650 1410 0 0 {name=MGDCn2 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_wire.sym} 1670 1260 0 0 {name=l45 lab=mgdc_0}
C {lab_wire.sym} 1670 1360 0 0 {name=l46 lab=mgdc_1}
C {lab_pin.sym} 1810 1100 0 0 {name=l47 lab=coarse}
C {lab_pin.sym} 1630 1310 0 0 {name=l48 lab=coarse}
C {lab_pin.sym} 1990 1100 0 0 {name=l49 lab=decb}
C {lab_pin.sym} 1630 1410 0 0 {name=l50 lab=decb}
C {lab_wire.sym} 2070 1150 2 0 {name=l51 lab=dch_b}
C {sky130_fd_pr/pfet_01v8.sym} 2210 1100 0 0 {name=MIDCp W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2210 1200 0 0 {name=MIDCn W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2330 1150 0 1 {name=l52 lab=dch}
C {lab_pin.sym} 1650 1050 0 0 {name=l53 lab=VDD}
C {lab_pin.sym} 1650 1460 0 0 {name=l54 lab=VSS}
C {lab_wire.sym} 1440 230 2 0 {name=l55 lab=win}
C {sky130_fd_pr/pfet_01v8.sym} 3210 -100 0 0 {name=MUF W=4 L=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3910 -100 0 1 {name=MUC W=24 L=4 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3130 -150 0 0 {name=l56 lab=VDD}
C {lab_pin.sym} 3190 -100 0 0 {name=l57 lab=vrefp}
C {lab_pin.sym} 3930 -100 0 1 {name=l58 lab=vrefp}
C {sky130_fd_pr/pfet_01v8.sym} 3010 0 0 0 {name=SUFD W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3450 0 0 1 {name=SUFH W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3670 0 0 0 {name=SUCH W=0.84 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 4110 0 0 1 {name=SUCD W=0.84 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3010 180 0 0 {name=SDFD W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3450 180 0 1 {name=SDFH W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3670 180 0 0 {name=SDCH W=0.84 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4110 180 0 1 {name=SDCD W=0.84 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_wire.sym} 3090 -50 2 0 {name=l59 lab=uf}
C {lab_wire.sym} 4030 -50 2 1 {name=l60 lab=uc}
C {sky130_fd_pr/nfet_01v8.sym} 3210 280 0 0 {name=MDF W=4 L=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3910 280 0 1 {name=MDC W=24 L=4 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_wire.sym} 3090 230 2 0 {name=l61 lab=df}
C {lab_wire.sym} 4030 230 2 1 {name=l62 lab=dc}
C {lab_pin.sym} 3190 280 0 0 {name=l63 lab=vrefn}
C {lab_pin.sym} 3930 280 0 1 {name=l64 lab=vrefn}
C {lab_wire.sym} 3230 0 0 1 {name=l65 lab=VDD}
C {lab_wire.sym} 3890 0 0 1 {name=l66 lab=VDD}
C {lab_wire.sym} 3230 180 0 1 {name=l67 lab=VSS}
C {lab_wire.sym} 3890 180 0 1 {name=l68 lab=VSS}
C {lab_pin.sym} 2990 0 0 0 {name=l69 lab=ufh}
C {lab_pin.sym} 3470 0 0 1 {name=l70 lab=ufh_b}
C {lab_pin.sym} 3650 0 0 0 {name=l71 lab=uch_b}
C {lab_pin.sym} 4130 0 0 1 {name=l72 lab=uch}
C {lab_pin.sym} 2990 180 0 0 {name=l73 lab=dfh_b}
C {lab_pin.sym} 3470 180 0 1 {name=l74 lab=dfh}
C {lab_pin.sym} 3650 180 0 0 {name=l75 lab=dch}
C {lab_pin.sym} 4130 180 0 1 {name=l76 lab=dch_b}
C {lab_pin.sym} 2830 330 0 0 {name=l77 lab=VSS}
C {lab_pin.sym} 4290 330 0 1 {name=l78 lab=VSS}
C {capa.sym} 2910 -20 0 0 {name=Cw2 value=4f m=1 lvs_ignore=open}
C {lab_pin.sym} 2910 30 0 0 {name=l79 lab=VSS}
C {capa.sym} 4210 -20 0 0 {name=Cw3 value=15f m=1 lvs_ignore=open}
C {lab_pin.sym} 4210 30 0 1 {name=l80 lab=VSS}
C {capa.sym} 2910 260 0 0 {name=Cw4 value=4f m=1 lvs_ignore=open}
C {capa.sym} 4210 260 0 0 {name=Cw5 value=15f m=1 lvs_ignore=open}
C {core_follower.sym} 3810 440 0 0 {name=xfol}
C {lab_pin.sym} 3750 400 0 0 {name=l81 lab=VDD}
C {lab_pin.sym} 3750 420 0 0 {name=l82 lab=VSS}
C {lab_pin.sym} 3750 460 0 0 {name=l83 lab=dfb}
C {lab_pin.sym} 3750 480 0 0 {name=l84 lab=vbn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4410 500 0 0 {name=CD model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {capa.sym} 4590 500 0 0 {name=Cw1 value=5f m=1 lvs_ignore=open}
C {lab_pin.sym} 4350 570 0 0 {name=l85 lab=VSS}
C {core_boot.sym} 3810 640 0 0 {name=xpre}
C {lab_pin.sym} 3750 600 0 0 {name=l86 lab=VDD}
C {lab_pin.sym} 3750 620 0 0 {name=l87 lab=VSS}
C {lab_pin.sym} 3750 640 0 0 {name=l88 lab=tia}
C {lab_pin.sym} 3750 680 0 0 {name=l89 lab=preset}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2510 830 0 0 {name=CH1 model=cap_mim_m3_1 W=15.66 L=15.66 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2810 830 0 0 {name=CH2 model=cap_mim_m3_1 W=15.66 L=15.66 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3110 830 0 0 {name=CH3 model=cap_mim_m3_1 W=15.66 L=15.66 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3410 830 0 0 {name=CH4 model=cap_mim_m3_1 W=15.66 L=15.66 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3710 830 0 0 {name=CS1 model=cap_mim_m3_1 W=15.66 L=15.66 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4010 830 0 0 {name=CS2 model=cap_mim_m3_1 W=15.66 L=15.66 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4310 830 0 0 {name=CS3 model=cap_mim_m3_1 W=15.66 L=15.66 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4610 830 0 0 {name=CS4 model=cap_mim_m3_1 W=15.66 L=15.66 MF=1 spiceprefix=X}
C {capa.sym} 4860 940 0 0 {name=Cw7 value=15f m=1 lvs_ignore=open}
C {lab_pin.sym} 4860 990 0 1 {name=l90 lab=VSS}
C {capa.sym} 4860 1110 0 0 {name=Cw6 value=15f m=1 lvs_ignore=open}
C {lab_pin.sym} 4860 1160 0 1 {name=l91 lab=VSS}
T {Ch unit, 0.5 pF, own instance for the array} 2525 870 0 0 0.2 0.2 {}
T {Ch unit, 0.5 pF, own instance for the array} 2825 870 0 0 0.2 0.2 {}
T {Ch unit, 0.5 pF, own instance for the array} 3125 870 0 0 0.2 0.2 {}
T {Ch unit, 0.5 pF, own instance for the array} 3425 870 0 0 0.2 0.2 {}
T {Cs unit, 0.5 pF, own instance for the array} 3725 870 0 0 0.2 0.2 {}
T {Cs unit, 0.5 pF, own instance for the array} 4025 870 0 0 0.2 0.2 {}
T {Cs unit, 0.5 pF, own instance for the array} 4325 870 0 0 0.2 0.2 {}
T {Cs unit, 0.5 pF, own instance for the array} 4625 870 0 0 0.2 0.2 {}
T {fine up, 2 vrefp units} 3240 -72 0 0 0.2 0.2 {}
T {coarse up, 12 units} 3880 -72 0 1 0.2 0.2 {}
T {fine down, 2 vrefn units} 3240 308 0 0 0.2 0.2 {}
T {coarse down, 12 units} 3880 308 0 1 0.2 0.2 {}
T {clock buffer} -120 380 0 0 0.2 0.2 {}
T {clock buffer} -120 480 0 0 0.2 0.2 {}
T {clock buffer} 80 380 0 0 0.2 0.2 {}
T {clock buffer} 80 480 0 0 0.2 0.2 {}
T {drives four gates} 1390 210 0 0 0.2 0.2 {}
T {drives four gates} 1390 310 0 0 0.2 0.2 {}
T {logic, near minimum} 1680 -370 0 0 0.2 0.2 {}
T {logic, near minimum} 1860 -370 0 0 0.2 0.2 {}
T {logic, near minimum} 2040 -370 0 0 0.2 0.2 {}
T {series stack, wider} 1680 -260 0 0 0.2 0.2 {}
T {series stack, wider} 1680 -160 0 0 0.2 0.2 {}
T {series stack, wider} 1680 -60 0 0 0.2 0.2 {}
T {logic, near minimum} 2240 -370 0 0 0.2 0.2 {}
T {logic, near minimum} 2240 -270 0 0 0.2 0.2 {}
T {logic, near minimum} 1680 130 0 0 0.2 0.2 {}
T {logic, near minimum} 1860 130 0 0 0.2 0.2 {}
T {logic, near minimum} 2040 130 0 0 0.2 0.2 {}
T {series stack, wider} 1680 240 0 0 0.2 0.2 {}
T {series stack, wider} 1680 340 0 0 0.2 0.2 {}
T {series stack, wider} 1680 440 0 0 0.2 0.2 {}
T {logic, near minimum} 2240 130 0 0 0.2 0.2 {}
T {logic, near minimum} 2240 230 0 0 0.2 0.2 {}
T {logic, near minimum} 1680 630 0 0 0.2 0.2 {}
T {logic, near minimum} 1860 630 0 0 0.2 0.2 {}
T {logic, near minimum} 2040 630 0 0 0.2 0.2 {}
T {series stack, wider} 1680 740 0 0 0.2 0.2 {}
T {series stack, wider} 1680 840 0 0 0.2 0.2 {}
T {series stack, wider} 1680 940 0 0 0.2 0.2 {}
T {logic, near minimum} 2240 630 0 0 0.2 0.2 {}
T {logic, near minimum} 2240 730 0 0 0.2 0.2 {}
T {logic, near minimum} 1680 1130 0 0 0.2 0.2 {}
T {logic, near minimum} 1860 1130 0 0 0.2 0.2 {}
T {logic, near minimum} 2040 1130 0 0 0.2 0.2 {}
T {series stack, wider} 1680 1240 0 0 0.2 0.2 {}
T {series stack, wider} 1680 1340 0 0 0.2 0.2 {}
T {series stack, wider} 1680 1440 0 0 0.2 0.2 {}
T {logic, near minimum} 2240 1130 0 0 0.2 0.2 {}
T {logic, near minimum} 2240 1230 0 0 0.2 0.2 {}
T {dump follows hold} 3880 470 0 0 0.2 0.2 {}
T {follower compensation} 4425 532 0 0 0.2 0.2 {}
T {preset switch, works at 0.8 V at ss_cold} 3880 670 0 0 0.2 0.2 {}
T {wire load estimate} 4640 494 0 0 0.2 0.2 {}
T {bottom plates and route, estimate} 4910 1104 0 0 0.2 0.2 {}
T {wire load estimate} 4910 934 0 0 0.2 0.2 {}
T {wire load estimate} 2890 -26 0 1 0.2 0.2 {}
T {wire load estimate} 4260 -26 0 0 0.2 0.2 {}
T {wire load estimate} 2890 254 0 1 0.2 0.2 {}
T {wire load estimate} 4260 254 0 0 0.2 0.2 {}
N -130 0 -130 120 {}
T {completion inverter, ramp is done inverted} -120 -20 0 0 0.2 0.2 {}
T {completion inverter} -120 180 0 0 0.2 0.2 {}
T {window starts two gates after completion,} 550 -20 0 0 0.2 0.2 {}
T {once dec and decb have settled} 550 0 0 0 0.2 0.2 {}
T {start buffer} 550 80 0 0 0.2 0.2 {}
N 920 230 920 250 {}
N 920 310 920 330 {}
N 920 390 920 410 {}
N 920 470 920 500 {}
N 920 280 1100 280 {}
N 1100 280 1100 500 {}
N 920 360 1100 360 {}
N 920 440 1100 440 {}
N 850 170 850 280 {}
N 850 280 880 280 {}
N 70 400 830 400 {}
N 830 400 830 360 {}
N 830 360 880 360 {}
N 1140 230 1250 230 {}
N 1250 230 1320 230 {}
N 1250 200 1250 230 {}
N 1250 170 1250 140 {}
N 1250 140 1250 120 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 440 0 0 {name=MWn2 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1230 170 0 0 {name=MWp2 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_wire.sym} 920 400 0 0 {name=l92 lab=mw_1}
C {lab_pin.sym} 880 440 0 0 {name=l93 lab=tmrb}
C {lab_pin.sym} 1210 170 0 0 {name=l94 lab=tmrb}
T {window gate} 930 200 0 0 0.2 0.2 {}
T {window gate} 1150 200 0 0 0.2 0.2 {}
T {window gate} 930 310 0 0 0.2 0.2 {}
T {window gate} 930 390 0 0 0.2 0.2 {}
T {window gate} 930 470 0 0 0.2 0.2 {}
N 0 -470 840 -470 {}
N 0 -150 840 -150 {}
N 220 -450 220 -470 {}
N 220 -420 220 -450 {}
N 220 -390 220 -360 {}
N 220 -330 260 -330 {}
N 220 -300 220 -230 {}
N 220 -260 700 -260 {}
N 360 -260 360 -230 {}
N 220 -170 220 -150 {}
N 220 -200 220 -170 {}
N 360 -170 360 -150 {}
N 760 -360 760 -470 {}
N 760 -330 760 -360 {}
N 760 -300 760 -260 {}
N 760 -230 760 -200 {}
N 720 -330 700 -330 {}
N 700 -330 700 -230 {}
N 700 -230 720 -230 {}
N 760 -200 760 -170 {}
N 760 -170 760 -150 {}
N 760 -260 840 -260 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -420 0 0 {name=MT W=48 L=4 nf=24 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 200 -330 0 0 {name=MTC W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 200 -200 0 0 {name=MTR W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 -200 0 0 {name=CT model=cap_mim_m3_1 W=2.32 L=2.32 MF=1 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 740 -330 0 0 {name=MTIp W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 740 -230 0 0 {name=MTIn W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 0 -470 0 0 {name=l95 lab=VDD}
C {lab_pin.sym} 0 -150 0 0 {name=l96 lab=VSS}
C {lab_pin.sym} 180 -420 0 0 {name=l97 lab=vrefp}
C {lab_pin.sym} 180 -330 0 0 {name=l98 lab=VSS}
C {lab_pin.sym} 260 -330 0 1 {name=l99 lab=VDD}
C {lab_pin.sym} 180 -200 0 0 {name=l100 lab=ramp}
C {lab_wire.sym} 220 -370 0 1 {name=l101 lab=tsrc}
C {lab_wire.sym} 300 -260 0 0 {name=l102 lab=tmr}
C {lab_pin.sym} 840 -260 0 1 {name=l103 lab=tmrb}
C {capa.sym} 430 -200 0 0 {name=Cw8 value=11f m=1 lvs_ignore=open}
N 430 -230 430 -260 {}
N 430 -170 430 -150 {}
T {24 vrefp units: the window is C V / I,} 230 -393 0 0 0.2 0.2 {}
T {so the step keeps the hold ratio} 230 -381 0 0 0.2 0.2 {}
T {cascode, gate on VSS, hides the} 230 -298 0 0 0.2 0.2 {}
T {drain capacitance of the units} 230 -286 0 0 0.2 0.2 {}
T {resets the ramp until completion} 90 -170 0 0 0.2 0.2 {}
T {ramp capacitor, MIM as Ch and Cs} 300 -244 0 0 0.2 0.2 {}
T {wire load from the extraction} 440 -180 0 0 0.2 0.2 {}
T {weak pfet and wide nfet: trip near 0.65 V,} 770 -298 0 0 0.2 0.2 {}
T {flat over the corners} 770 -286 0 0 0.2 0.2 {}
T {ends the window} 770 -172 0 0 0.2 0.2 {}
T {fine steering: long, so the Vth mismatch} 3420 30 0 1 0.2 0.2 {}
T {that moves uf stays small} 3420 50 0 1 0.2 0.2 {}
T {matched to its hold switch} 3040 30 0 0 0.2 0.2 {}
T {coarse steering: six times the} 3700 30 0 0 0.2 0.2 {}
T {current at a short length} 3700 50 0 0 0.2 0.2 {}
T {matched to its hold switch} 4080 30 0 1 0.2 0.2 {}
T {fine steering: saturated at ss_cold,} 3420 210 0 1 0.2 0.2 {}
T {long for a small df shift} 3420 230 0 1 0.2 0.2 {}
T {matched to its hold switch} 3040 210 0 0 0.2 0.2 {}
T {coarse steering, as coarse up} 3700 210 0 0 0.2 0.2 {}
T {matched to its hold switch} 4080 210 0 1 0.2 0.2 {}
T {window gate} 1260 200 0 0 0.2 0.2 {}
