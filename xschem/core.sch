v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {==================================================================
core.sch     Slicer core: preamplifier, latch and charge pump
==================================================================} -420 -620 0 0 0.3 0.3 {}
T {core.sch   Preamplifier, latch and charge pump} -400 -540 0 0 0.4 0.4 {}
C {iopin.sym} -400 -320 0 1 {name=pin1 lab=VDD}
C {iopin.sym} -400 -300 0 1 {name=pin2 lab=VSS}
C {ipin.sym} -400 0 0 0 {name=pin3 lab=tia}
C {iopin.sym} -400 -280 0 1 {name=pin4 lab=hold}
C {iopin.sym} -400 -260 0 1 {name=pin5 lab=vtrip}
C {iopin.sym} -400 -240 0 1 {name=pin6 lab=vstep}
C {ipin.sym} -400 -220 0 0 {name=pin7 lab=clk}
C {ipin.sym} -400 -200 0 0 {name=pin8 lab=preset}
C {ipin.sym} -400 -180 0 0 {name=pin9 lab=coarse}
C {ipin.sym} -400 -160 0 0 {name=pin10 lab=fine}
C {ipin.sym} -400 -140 0 0 {name=pin11 lab=vbn}
C {ipin.sym} -400 -120 0 0 {name=pin12 lab=vrefn}
C {ipin.sym} -400 -100 0 0 {name=pin13 lab=vrefp}
C {opin.sym} 1280 -220 0 0 {name=pin14 lab=dec}
C {opin.sym} 1280 160 0 0 {name=pin15 lab=dump}
C {ipin.sym} -400 -80 0 0 {name=pin16 lab=dfb}
C {preamp.sym} 0 0 0 0 {name=xamp}
C {latch.sym} 560 -60 0 0 {name=xlatch}
C {cpump.sym} 1040 0 2 1 {name=xpump}
C {capa.sym} 360 50 2 1 {name=Cw1 value=20f m=1 lvs_ignore=open}
C {capa.sym} 360 170 0 0 {name=Cw2 value=15f m=1 lvs_ignore=open}
C {capa.sym} 250 -90 2 1 {name=Cw3 value=3f m=1 lvs_ignore=open}
C {capa.sym} 250 30 0 0 {name=Cw4 value=3f m=1 lvs_ignore=open}
C {capa.sym} 660 10 0 1 {name=Cw5 value=3f m=1 lvs_ignore=open}
C {lab_pin.sym} -60 -40 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -60 -20 0 0 {name=l2 lab=VSS}
C {lab_pin.sym} 500 -100 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 500 -80 0 0 {name=l4 lab=VSS}
C {lab_pin.sym} 980 160 0 0 {name=l5 lab=VDD}
C {lab_pin.sym} 980 140 0 0 {name=l6 lab=VSS}
C {lab_pin.sym} -60 40 0 0 {name=l7 lab=vbn}
C {lab_pin.sym} 500 -60 0 0 {name=l8 lab=clk}
C {lab_pin.sym} 980 40 0 0 {name=l9 lab=clk}
C {lab_pin.sym} 980 60 0 0 {name=l10 lab=vstep}
C {lab_pin.sym} 980 80 0 0 {name=l11 lab=vtrip}
C {lab_pin.sym} 980 -40 0 0 {name=l12 lab=preset}
C {lab_pin.sym} 980 -60 0 0 {name=l13 lab=coarse}
C {lab_pin.sym} 980 -80 0 0 {name=l14 lab=fine}
C {lab_pin.sym} 980 -100 0 0 {name=l15 lab=vbn}
C {lab_pin.sym} 980 -120 0 0 {name=l16 lab=vrefn}
C {lab_pin.sym} 980 -140 0 0 {name=l17 lab=vrefp}
C {lab_pin.sym} 980 -160 0 0 {name=l18 lab=dfb}
C {lab_pin.sym} 360 20 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 250 -120 0 1 {name=l20 lab=VSS}
C {lab_pin.sym} 360 200 0 1 {name=l21 lab=VSS}
C {lab_pin.sym} 250 60 0 1 {name=l22 lab=VSS}
C {lab_pin.sym} 660 40 0 0 {name=l23 lab=VSS}
C {lab_wire.sym} 100 100 0 0 {name=l24 lab=hold}
C {lab_wire.sym} 460 -40 0 0 {name=l25 lab=pop}
C {lab_wire.sym} 460 -20 0 0 {name=l26 lab=pon}
C {lab_wire.sym} 700 -60 0 0 {name=l27 lab=done}
C {lab_wire.sym} 700 -80 0 0 {name=l28 lab=decb}
T {wire load estimate,
route to the capacitor array} 420 42 0 0 0.2 0.2 {}
T {wire load estimate} 345 160 0 1 0.2 0.2 {}
T {wire load estimate} 235 -85 0 1 0.2 0.2 {}
T {wire load estimate} 235 25 0 1 0.2 0.2 {}
T {wire load estimate} 675 40 0 0 0.2 0.2 {}
N -400 0 -160 0 {lab=tia}
N -160 0 -60 0 {lab=tia}
N -160 0 -160 120 {lab=tia}
N -160 120 360 120 {lab=tia}
N 360 120 980 120 {lab=tia}
N 360 120 360 140 {lab=tia}
N -60 20 -120 20 {lab=hold}
N -120 20 -120 100 {lab=hold}
N -120 100 100 100 {lab=hold}
N 100 100 360 100 {lab=hold}
N 360 100 980 100 {lab=hold}
N 360 100 360 80 {lab=hold}
N 60 -40 250 -40 {lab=pop}
N 250 -40 460 -40 {lab=pop}
N 460 -40 500 -40 {lab=pop}
N 250 -40 250 -60 {lab=pop}
N 60 -20 250 -20 {lab=pon}
N 250 -20 460 -20 {lab=pon}
N 460 -20 500 -20 {lab=pon}
N 250 -20 250 0 {lab=pon}
N 620 -60 660 -60 {lab=done}
N 660 -60 700 -60 {lab=done}
N 700 -60 720 -60 {lab=done}
N 720 -60 720 20 {lab=done}
N 720 20 980 20 {lab=done}
N 660 -60 660 -20 {lab=done}
N 620 -80 700 -80 {lab=decb}
N 700 -80 740 -80 {lab=decb}
N 740 -80 740 -20 {lab=decb}
N 740 -20 980 -20 {lab=decb}
N 620 -100 760 -100 {lab=dec}
N 760 -100 760 0 {lab=dec}
N 760 0 980 0 {lab=dec}
N 760 -100 760 -220 {lab=dec}
N 760 -220 1280 -220 {lab=dec}
N 1100 160 1280 160 {lab=dump}
