v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {==================================================================
core.sch     Slicer core: preamplifier, latch and charge pump
==================================================================} -420 -620 0 0 0.3 0.3 {}
T {core.sch   Preamplifier, latch and charge pump} -400 -620 0 0 0.4 0.4 {}
C {iopin.sym} -400 -520 0 0 {name=pin1 lab=VDD}
C {iopin.sym} -400 -500 0 0 {name=pin2 lab=VSS}
C {ipin.sym} -400 -480 0 0 {name=pin3 lab=tia}
C {iopin.sym} -400 -460 0 0 {name=pin4 lab=hold}
C {iopin.sym} -400 -440 0 0 {name=pin5 lab=vtrip}
C {iopin.sym} -400 -420 0 0 {name=pin6 lab=vstep}
C {ipin.sym} -400 -400 0 0 {name=pin7 lab=clk}
C {ipin.sym} -400 -380 0 0 {name=pin8 lab=preset}
C {ipin.sym} -400 -360 0 0 {name=pin9 lab=coarse}
C {ipin.sym} -400 -340 0 0 {name=pin10 lab=fine}
C {ipin.sym} -400 -320 0 0 {name=pin11 lab=vbn}
C {ipin.sym} -400 -300 0 0 {name=pin12 lab=vrefn}
C {ipin.sym} -400 -280 0 0 {name=pin13 lab=vrefp}
C {opin.sym} -400 -260 0 0 {name=pin14 lab=dec}
C {opin.sym} -400 -240 0 0 {name=pin15 lab=dump}
C {ipin.sym} -400 -220 0 0 {name=pin16 lab=dfb}
C {preamp.sym} 0 0 0 0 {name=xamp}
C {lab_pin.sym} -60 -40 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -60 -20 0 0 {name=l2 lab=VSS}
C {lab_pin.sym} -60 0 0 0 {name=l3 lab=tia}
C {lab_pin.sym} -60 20 0 0 {name=l4 lab=hold}
C {lab_pin.sym} -60 40 0 0 {name=l5 lab=vbn}
C {lab_pin.sym} 60 -40 0 1 {name=l6 lab=pop}
C {lab_pin.sym} 60 -20 0 1 {name=l7 lab=pon}
C {latch.sym} 600 0 0 0 {name=xlatch}
C {lab_pin.sym} 540 -40 0 0 {name=l8 lab=VDD}
C {lab_pin.sym} 540 -20 0 0 {name=l9 lab=VSS}
C {lab_pin.sym} 540 0 0 0 {name=l10 lab=clk}
C {lab_pin.sym} 540 20 0 0 {name=l11 lab=pop}
C {lab_pin.sym} 540 40 0 0 {name=l12 lab=pon}
C {lab_pin.sym} 660 -40 0 1 {name=l13 lab=dec}
C {lab_pin.sym} 660 -20 0 1 {name=l14 lab=decb}
C {lab_pin.sym} 660 0 0 1 {name=l15 lab=done}
C {cpump.sym} 1200 0 0 0 {name=xpump}
C {lab_pin.sym} 1140 -160 0 0 {name=l16 lab=VDD}
C {lab_pin.sym} 1140 -140 0 0 {name=l17 lab=VSS}
C {lab_pin.sym} 1140 -120 0 0 {name=l18 lab=tia}
C {lab_pin.sym} 1140 -100 0 0 {name=l19 lab=hold}
C {lab_pin.sym} 1140 -80 0 0 {name=l20 lab=vtrip}
C {lab_pin.sym} 1140 -60 0 0 {name=l21 lab=vstep}
C {lab_pin.sym} 1140 -40 0 0 {name=l22 lab=clk}
C {lab_pin.sym} 1140 -20 0 0 {name=l23 lab=done}
C {lab_pin.sym} 1140 0 0 0 {name=l24 lab=dec}
C {lab_pin.sym} 1140 20 0 0 {name=l25 lab=decb}
C {lab_pin.sym} 1140 40 0 0 {name=l26 lab=preset}
C {lab_pin.sym} 1140 60 0 0 {name=l27 lab=coarse}
C {lab_pin.sym} 1140 80 0 0 {name=l28 lab=fine}
C {lab_pin.sym} 1140 100 0 0 {name=l29 lab=vbn}
C {lab_pin.sym} 1140 120 0 0 {name=l30 lab=vrefn}
C {lab_pin.sym} 1140 140 0 0 {name=l31 lab=vrefp}
C {lab_pin.sym} 1140 160 0 0 {name=l32 lab=dfb}
C {lab_pin.sym} 1260 -160 0 1 {name=l33 lab=dump}
C {capa.sym} 0 400 0 0 {name=Cw1 value=20f m=1 lvs_ignore=open}
C {lab_pin.sym} 0 370 0 1 {name=l34 lab=hold}
C {lab_pin.sym} 0 430 0 1 {name=l35 lab=VSS}
C {capa.sym} 600 400 0 0 {name=Cw2 value=15f m=1 lvs_ignore=open}
C {lab_pin.sym} 600 370 0 1 {name=l36 lab=tia}
C {lab_pin.sym} 600 430 0 1 {name=l37 lab=VSS}
C {capa.sym} 1200 400 0 0 {name=Cw3 value=3f m=1 lvs_ignore=open}
C {lab_pin.sym} 1200 370 0 1 {name=l38 lab=pop}
C {lab_pin.sym} 1200 430 0 1 {name=l39 lab=VSS}
C {capa.sym} 0 500 0 0 {name=Cw4 value=3f m=1 lvs_ignore=open}
C {lab_pin.sym} 0 470 0 1 {name=l40 lab=pon}
C {lab_pin.sym} 0 530 0 1 {name=l41 lab=VSS}
C {capa.sym} 600 500 0 0 {name=Cw5 value=3f m=1 lvs_ignore=open}
C {lab_pin.sym} 600 470 0 1 {name=l42 lab=done}
C {lab_pin.sym} 600 530 0 1 {name=l43 lab=VSS}
T {wire load estimate, route to the capacitor array} 40 440 0 0 0.2 0.2 {}
T {wire load estimate} 640 440 0 0 0.2 0.2 {}
T {wire load estimate} 1240 440 0 0 0.2 0.2 {}
T {wire load estimate} 40 540 0 0 0.2 0.2 {}
T {wire load estimate} 640 540 0 0 0.2 0.2 {}
