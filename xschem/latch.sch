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
T {local clock buffer, light load on clk} -240 -66 0 0 0.2 0.2 {}
T {drives tail and four precharge gates} 0 -66 0 0 0.2 0.2 {}
T {precharge on clk low} 390 -234 0 1 0.2 0.2 {}
T {precharge on clk low} 550 -234 0 0 0.2 0.2 {}
T {precharge on clk low} 1330 -234 0 1 0.2 0.2 {}
T {precharge on clk low} 1490 -234 0 0 0.2 0.2 {}
T {cross-coupled pfet} 894 -240 0 0 0.2 0.2 {}
T {cross-coupled nfet} 894 -118 0 0 0.2 0.2 {}
T {input pair, high CM from the preamp} 350 70 0 0 0.2 0.2 {}
T {matched half, own instance} 1220 70 0 0 0.2 0.2 {}
T {evaluates on clk high} 1050 274 0 0 0.2 0.2 {}
T {wire load estimate} 1240 374 0 0 0.2 0.2 {}
T {equal loads on both outputs,
whatever the SR state} 1800 -66 0 0 0.2 0.2 {}
T {buffer to the SR latch} 2040 -66 0 0 0.2 0.2 {}
T {equal loads on both outputs,
whatever the SR state} 1800 424 0 0 0.2 0.2 {}
T {buffer to the SR latch} 2040 424 0 0 0.2 0.2 {}
T {NAND SR latch, dec set when outa falls} 2240 86 0 0 0.2 0.2 {}
T {NAND SR latch, holds through precharge} 2240 576 0 0 0.2 0.2 {}
T {completion, either side resolved} 2240 1066 0 0 0.2 0.2 {}
N -220 -270 -220 -210 {lab=clk}
N -220 -210 -220 -150 {lab=clk}
N -180 -240 -180 -210 {lab=clkb}
N -180 -210 -180 -180 {lab=clkb}
N -180 -270 -180 -300 {lab=VDD}
N -180 -150 -180 -120 {lab=VSS}
N -180 -120 -180 -80 {lab=VSS}
N 20 -270 20 -210 {lab=clkb}
N 20 -210 20 -150 {lab=clkb}
N 60 -240 60 -210 {lab=clkl}
N 60 -210 60 -180 {lab=clkl}
N 60 -270 60 -300 {lab=VDD}
N 60 -150 60 -120 {lab=VSS}
N 60 -120 60 -80 {lab=VSS}
N -400 -210 -220 -210 {lab=clk}
N -180 -210 -60 -210 {lab=clkb}
N -60 -210 20 -210 {lab=clkb}
N 60 -210 180 -210 {lab=clkl}
N -260 -80 -180 -80 {lab=VSS}
N -180 -80 60 -80 {lab=VSS}
N 760 -270 760 -300 {lab=VDD}
N 1120 -270 1120 -300 {lab=VDD}
N 540 -270 540 -300 {lab=VDD}
N 1340 -270 1340 -300 {lab=VDD}
N 400 -270 400 -300 {lab=VDD}
N 1480 -270 1480 -300 {lab=VDD}
N 760 -240 760 -190 {lab=outa}
N 760 -190 760 -90 {lab=outa}
N 1120 -240 1120 -150 {lab=outb}
N 1120 -150 1120 -90 {lab=outb}
N 800 -270 800 -150 {lab=outb}
N 800 -150 800 -60 {lab=outb}
N 1080 -270 1080 -190 {lab=outa}
N 1080 -190 1080 -60 {lab=outa}
N 540 -240 540 -190 {lab=outa}
N 540 -190 650 -190 {lab=outa}
N 650 -190 760 -190 {lab=outa}
N 760 -190 1080 -190 {lab=outa}
N 1340 -240 1340 -150 {lab=outb}
N 1340 -150 1260 -150 {lab=outb}
N 1260 -150 1120 -150 {lab=outb}
N 1120 -150 800 -150 {lab=outb}
N 760 -30 760 10 {lab=xa}
N 760 10 760 70 {lab=xa}
N 1120 -30 1120 10 {lab=xb}
N 1120 10 1120 70 {lab=xb}
N 400 -240 400 10 {lab=xa}
N 400 10 650 10 {lab=xa}
N 650 10 760 10 {lab=xa}
N 1480 -240 1480 10 {lab=xb}
N 1480 10 1260 10 {lab=xb}
N 1260 10 1120 10 {lab=xb}
N 440 -270 470 -270 {lab=clkl}
N 470 -270 500 -270 {lab=clkl}
N 470 -270 470 -230 {lab=clkl}
N 1380 -270 1410 -270 {lab=clkl}
N 1410 -270 1440 -270 {lab=clkl}
N 1410 -270 1410 -230 {lab=clkl}
N 760 -60 650 -60 {lab=VSS}
N 1120 -60 1230 -60 {lab=VSS}
N 760 100 870 100 {lab=VSS}
N 1120 100 1010 100 {lab=VSS}
N 760 130 760 170 {lab=tail}
N 760 170 880 170 {lab=tail}
N 880 170 940 170 {lab=tail}
N 940 170 1120 170 {lab=tail}
N 1120 170 1120 130 {lab=tail}
N 940 170 940 250 {lab=tail}
N 940 280 940 310 {lab=VSS}
N 940 310 940 360 {lab=VSS}
N -400 100 720 100 {lab=inp}
N -400 210 1200 210 {lab=inn}
N 1200 210 1200 100 {lab=inn}
N 1200 100 1160 100 {lab=inn}
N 1820 -270 1820 -210 {lab=outa}
N 1820 -210 1820 -150 {lab=outa}
N 1860 -240 1860 -210 {lab=sa}
N 1860 -210 1860 -180 {lab=sa}
N 1860 -270 1860 -300 {lab=VDD}
N 1860 -150 1860 -120 {lab=VSS}
N 1860 -120 1860 -80 {lab=VSS}
N 2060 -270 2060 -210 {lab=sa}
N 2060 -210 2060 -150 {lab=sa}
N 2100 -240 2100 -210 {lab=sn}
N 2100 -210 2100 -180 {lab=sn}
N 2100 -270 2100 -300 {lab=VDD}
N 2100 -150 2100 -120 {lab=VSS}
N 2100 -120 2100 -80 {lab=VSS}
N 1820 220 1820 280 {lab=outb}
N 1820 280 1820 340 {lab=outb}
N 1860 250 1860 280 {lab=ra}
N 1860 280 1860 310 {lab=ra}
N 1860 220 1860 190 {lab=VDD}
N 1860 340 1860 370 {lab=VSS}
N 1860 370 1860 410 {lab=VSS}
N 2060 220 2060 280 {lab=ra}
N 2060 280 2060 340 {lab=ra}
N 2100 250 2100 280 {lab=rn}
N 2100 280 2100 310 {lab=rn}
N 2100 220 2100 190 {lab=VDD}
N 2100 340 2100 370 {lab=VSS}
N 2100 370 2100 410 {lab=VSS}
N 1760 -210 1820 -210 {lab=outa}
N 1760 280 1820 280 {lab=outb}
N 1860 -210 1980 -210 {lab=sa}
N 1980 -210 2060 -210 {lab=sa}
N 1860 280 1980 280 {lab=ra}
N 1980 280 2060 280 {lab=ra}
N 1800 -80 1860 -80 {lab=VSS}
N 1860 -80 2100 -80 {lab=VSS}
N 1800 410 1860 410 {lab=VSS}
N 1860 410 2100 410 {lab=VSS}
N 2260 -240 2260 -170 {lab=dec}
N 2260 -170 2400 -170 {lab=dec}
N 2400 -170 2540 -170 {lab=dec}
N 2540 -170 2540 -240 {lab=dec}
N 2400 -170 2400 -130 {lab=dec}
N 2400 -70 2400 -50 {lab=ms_0}
N 2400 -50 2400 -30 {lab=ms_0}
N 2260 -270 2260 -300 {lab=VDD}
N 2540 -270 2540 -300 {lab=VDD}
N 2400 0 2400 30 {lab=VSS}
N 2400 -100 2510 -100 {lab=VSS}
N 2400 30 2400 70 {lab=VSS}
N 2220 -270 2220 -210 {lab=sn}
N 2220 -210 2220 -100 {lab=sn}
N 2220 -100 2360 -100 {lab=sn}
N 2580 -270 2580 0 {lab=decb}
N 2580 0 2440 0 {lab=decb}
N 2260 250 2260 320 {lab=decb}
N 2260 320 2400 320 {lab=decb}
N 2400 320 2540 320 {lab=decb}
N 2540 320 2540 250 {lab=decb}
N 2400 320 2400 360 {lab=decb}
N 2400 420 2400 440 {lab=mr_0}
N 2400 440 2400 460 {lab=mr_0}
N 2260 220 2260 190 {lab=VDD}
N 2540 220 2540 190 {lab=VDD}
N 2400 490 2400 520 {lab=VSS}
N 2400 390 2510 390 {lab=VSS}
N 2400 520 2400 560 {lab=VSS}
N 2220 220 2220 280 {lab=rn}
N 2220 280 2220 390 {lab=rn}
N 2220 390 2360 390 {lab=rn}
N 2580 220 2580 490 {lab=dec}
N 2580 490 2440 490 {lab=dec}
N 2260 740 2260 810 {lab=done}
N 2260 810 2400 810 {lab=done}
N 2400 810 2540 810 {lab=done}
N 2540 810 2540 740 {lab=done}
N 2400 810 2400 850 {lab=done}
N 2400 910 2400 930 {lab=md_0}
N 2400 930 2400 950 {lab=md_0}
N 2260 710 2260 680 {lab=VDD}
N 2540 710 2540 680 {lab=VDD}
N 2400 980 2400 1010 {lab=VSS}
N 2400 880 2510 880 {lab=VSS}
N 2400 1010 2400 1050 {lab=VSS}
N 2220 710 2220 770 {lab=sn}
N 2220 770 2220 880 {lab=sn}
N 2220 880 2360 880 {lab=sn}
N 2580 710 2580 980 {lab=rn}
N 2580 980 2440 980 {lab=rn}
N 2100 -210 2180 -210 {lab=sn}
N 2180 -210 2220 -210 {lab=sn}
N 2100 280 2180 280 {lab=rn}
N 2180 280 2220 280 {lab=rn}
N 2540 -170 2640 -170 {lab=dec}
N 2640 -170 2820 -170 {lab=dec}
N 2640 -170 2640 220 {lab=dec}
N 2640 220 2580 220 {lab=dec}
N 2540 320 2700 320 {lab=decb}
N 2700 320 2820 320 {lab=decb}
N 2700 320 2700 0 {lab=decb}
N 2700 0 2580 0 {lab=decb}
N 2160 770 2220 770 {lab=sn}
N 2580 980 2620 980 {lab=rn}
N 2540 810 2820 810 {lab=done}
N -180 -300 -180 -340 {lab=VDD}
N 60 -300 60 -340 {lab=VDD}
N 400 -300 400 -340 {lab=VDD}
N 540 -300 540 -340 {lab=VDD}
N 760 -300 760 -340 {lab=VDD}
N 1120 -300 1120 -340 {lab=VDD}
N 1340 -300 1340 -340 {lab=VDD}
N 1480 -300 1480 -340 {lab=VDD}
N 1860 -300 1860 -340 {lab=VDD}
N 2100 -300 2100 -340 {lab=VDD}
N 2260 -300 2260 -340 {lab=VDD}
N 2540 -300 2540 -340 {lab=VDD}
N -400 -340 -180 -340 {lab=VDD}
N -180 -340 60 -340 {lab=VDD}
N 60 -340 400 -340 {lab=VDD}
N 400 -340 540 -340 {lab=VDD}
N 540 -340 760 -340 {lab=VDD}
N 760 -340 1120 -340 {lab=VDD}
N 1120 -340 1340 -340 {lab=VDD}
N 1340 -340 1480 -340 {lab=VDD}
N 1480 -340 1860 -340 {lab=VDD}
N 1860 -340 2100 -340 {lab=VDD}
N 2100 -340 2260 -340 {lab=VDD}
N 2260 -340 2540 -340 {lab=VDD}
N 1860 190 1860 150 {lab=VDD}
N 2100 190 2100 150 {lab=VDD}
N 2260 190 2260 150 {lab=VDD}
N 2540 190 2540 150 {lab=VDD}
N 1800 150 1860 150 {lab=VDD}
N 1860 150 2100 150 {lab=VDD}
N 2100 150 2260 150 {lab=VDD}
N 2260 150 2540 150 {lab=VDD}
N 2260 680 2260 640 {lab=VDD}
N 2540 680 2540 640 {lab=VDD}
N 2180 640 2260 640 {lab=VDD}
N 2260 640 2540 640 {lab=VDD}
N 1240 300 1240 280 {lab=outa}
N 1320 300 1320 280 {lab=outb}
N 1400 300 1400 280 {lab=xa}
N 1480 300 1480 280 {lab=xb}
N 1560 300 1560 280 {lab=dec}
N 1640 300 1640 280 {lab=decb}
N -400 360 940 360 {lab=VSS}
N 940 360 1240 360 {lab=VSS}
N 1240 360 1320 360 {lab=VSS}
N 1320 360 1400 360 {lab=VSS}
N 1400 360 1480 360 {lab=VSS}
N 1480 360 1560 360 {lab=VSS}
N 1560 360 1640 360 {lab=VSS}
C {iopin.sym} -400 -340 0 1 {name=pin1 lab=VDD}
C {iopin.sym} -400 360 0 1 {name=pin2 lab=VSS}
C {ipin.sym} -400 -210 0 0 {name=pin3 lab=clk}
C {ipin.sym} -400 100 0 0 {name=pin4 lab=inp}
C {ipin.sym} -400 210 0 0 {name=pin5 lab=inn}
C {opin.sym} 2820 -170 0 0 {name=pin6 lab=dec}
C {opin.sym} 2820 320 0 0 {name=pin7 lab=decb}
C {opin.sym} 2820 810 0 0 {name=pin8 lab=done}
C {sky130_fd_pr/pfet_01v8.sym} -200 -270 0 0 {name=MB1p W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_wire.sym} -60 -210 0 0 {name=l1 lab=clkb}
C {lab_pin.sym} 180 -210 0 1 {name=l2 lab=clkl}
C {lab_pin.sym} -260 -80 0 0 {name=l3 lab=VSS}
C {lab_wire.sym} 650 -190 0 0 {name=l4 lab=outa}
C {sky130_fd_pr/nfet_01v8.sym} -200 -150 0 0 {name=MB1n W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_wire.sym} 1260 -150 0 0 {name=l5 lab=outb}
C {lab_wire.sym} 650 10 0 0 {name=l6 lab=xa}
C {lab_wire.sym} 1260 10 0 0 {name=l7 lab=xb}
C {lab_pin.sym} 470 -230 0 0 {name=l8 lab=clkl}
C {sky130_fd_pr/pfet_01v8.sym} 40 -270 0 0 {name=MB2p W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1410 -230 0 1 {name=l9 lab=clkl}
C {lab_pin.sym} 650 -60 0 0 {name=l10 lab=VSS}
C {lab_pin.sym} 1230 -60 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 870 100 0 1 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 40 -150 0 0 {name=MB2n W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1010 100 0 0 {name=l13 lab=VSS}
C {lab_wire.sym} 880 170 0 0 {name=l14 lab=tail}
C {lab_pin.sym} 900 280 0 0 {name=l15 lab=clkl}
C {lab_pin.sym} 1760 -210 0 0 {name=l16 lab=outa}
C {sky130_fd_pr/nfet_01v8.sym} 740 100 0 0 {name=M1 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1760 280 0 0 {name=l17 lab=outb}
C {lab_wire.sym} 1980 -210 0 0 {name=l18 lab=sa}
C {lab_wire.sym} 1980 280 0 0 {name=l19 lab=ra}
C {lab_pin.sym} 1800 -80 0 0 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1140 100 0 1 {name=M2 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1800 410 0 0 {name=l21 lab=VSS}
C {lab_wire.sym} 2400 -50 0 0 {name=l22 lab=ms_0}
C {lab_pin.sym} 2510 -100 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 2400 70 0 1 {name=l24 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 920 280 0 0 {name=M0 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_wire.sym} 2400 440 0 0 {name=l25 lab=mr_0}
C {lab_pin.sym} 2510 390 0 1 {name=l26 lab=VSS}
C {lab_pin.sym} 2400 560 0 1 {name=l27 lab=VSS}
C {lab_wire.sym} 2400 930 0 0 {name=l28 lab=md_0}
C {sky130_fd_pr/nfet_01v8.sym} 780 -60 0 1 {name=M3 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2510 880 0 1 {name=l29 lab=VSS}
C {lab_pin.sym} 2400 1050 0 1 {name=l30 lab=VSS}
C {lab_wire.sym} 2180 -210 0 0 {name=l31 lab=sn}
C {lab_wire.sym} 2180 280 0 0 {name=l32 lab=rn}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -60 0 0 {name=M4 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2160 770 0 0 {name=l33 lab=sn}
C {lab_pin.sym} 2620 980 0 1 {name=l34 lab=rn}
C {lab_pin.sym} 1800 150 0 0 {name=l35 lab=VDD}
C {lab_pin.sym} 2180 640 0 0 {name=l36 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 780 -270 0 1 {name=M5 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1240 280 0 1 {name=l37 lab=outa}
C {lab_pin.sym} 1320 280 0 1 {name=l38 lab=outb}
C {lab_pin.sym} 1400 280 0 1 {name=l39 lab=xa}
C {lab_pin.sym} 1480 280 0 1 {name=l40 lab=xb}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -270 0 0 {name=M6 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1560 280 0 1 {name=l41 lab=dec}
C {lab_pin.sym} 1640 280 0 1 {name=l42 lab=decb}
C {sky130_fd_pr/pfet_01v8.sym} 520 -270 0 0 {name=M7 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1360 -270 0 1 {name=M8 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 420 -270 0 1 {name=M9 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1460 -270 0 0 {name=M10 W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1840 -270 0 0 {name=MA1p W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1840 -150 0 0 {name=MA1n W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2080 -270 0 0 {name=MA2p W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2080 -150 0 0 {name=MA2n W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1840 220 0 0 {name=MA3p W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1840 340 0 0 {name=MA3n W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2080 220 0 0 {name=MA4p W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2080 340 0 0 {name=MA4n W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2240 -270 0 0 {name=MSp0 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2560 -270 0 1 {name=MSp1 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2380 -100 0 0 {name=MSn0 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2420 0 0 1 {name=MSn1 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2240 220 0 0 {name=MRp0 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2560 220 0 1 {name=MRp1 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2380 390 0 0 {name=MRn0 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2420 490 0 1 {name=MRn1 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2240 710 0 0 {name=MDp0 W=0.6 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2560 710 0 1 {name=MDp1 W=0.6 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2380 880 0 0 {name=MDn0 W=0.6 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2420 980 0 1 {name=MDn1 W=0.6 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {capa.sym} 1240 330 0 0 {name=Cw1 value=1f m=1 lvs_ignore=open}
C {capa.sym} 1320 330 0 0 {name=Cw2 value=1f m=1 lvs_ignore=open}
C {capa.sym} 1400 330 0 0 {name=Cw3 value=1f m=1 lvs_ignore=open}
C {capa.sym} 1480 330 0 0 {name=Cw4 value=1f m=1 lvs_ignore=open}
C {capa.sym} 1560 330 0 0 {name=Cw5 value=3f m=1 lvs_ignore=open}
C {capa.sym} 1640 330 0 0 {name=Cw6 value=3f m=1 lvs_ignore=open}
