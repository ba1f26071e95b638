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
C {iopin.sym} -400 -560 0 0 {name=pin1 lab=VDD}
C {iopin.sym} -400 -540 0 0 {name=pin2 lab=VSS}
C {ipin.sym} -400 -520 0 0 {name=pin3 lab=tia}
C {iopin.sym} -400 -500 0 0 {name=pin4 lab=hold}
C {iopin.sym} -400 -480 0 0 {name=pin5 lab=vtrip}
C {iopin.sym} -400 -460 0 0 {name=pin6 lab=vstep}
C {ipin.sym} -400 -440 0 0 {name=pin7 lab=clk}
C {ipin.sym} -400 -420 0 0 {name=pin8 lab=done}
C {ipin.sym} -400 -400 0 0 {name=pin9 lab=dec}
C {ipin.sym} -400 -380 0 0 {name=pin10 lab=decb}
C {ipin.sym} -400 -360 0 0 {name=pin11 lab=preset}
C {ipin.sym} -400 -340 0 0 {name=pin12 lab=coarse}
C {ipin.sym} -400 -320 0 0 {name=pin13 lab=fine}
C {ipin.sym} -400 -300 0 0 {name=pin14 lab=vbn}
C {ipin.sym} -400 -280 0 0 {name=pin15 lab=vrefn}
C {ipin.sym} -400 -260 0 0 {name=pin16 lab=vrefp}
C {ipin.sym} -400 -240 0 0 {name=pin17 lab=dfb}
C {opin.sym} -400 -220 0 0 {name=pin18 lab=dump}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=CH1 model=cap_mim_m3_1 W=15.66 L=15.66 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=hold}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=vtrip}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 0 0 0 {name=CH2 model=cap_mim_m3_1 W=15.66 L=15.66 MF=1 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l3 lab=hold}
C {lab_pin.sym} 420 30 0 1 {name=l4 lab=vtrip}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 0 0 0 {name=CH3 model=cap_mim_m3_1 W=15.66 L=15.66 MF=1 spiceprefix=X}
C {lab_pin.sym} 840 -30 0 1 {name=l5 lab=hold}
C {lab_pin.sym} 840 30 0 1 {name=l6 lab=vtrip}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1260 0 0 0 {name=CH4 model=cap_mim_m3_1 W=15.66 L=15.66 MF=1 spiceprefix=X}
C {lab_pin.sym} 1260 -30 0 1 {name=l7 lab=hold}
C {lab_pin.sym} 1260 30 0 1 {name=l8 lab=vtrip}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 200 0 0 {name=CS1 model=cap_mim_m3_1 W=15.66 L=15.66 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 170 0 1 {name=l9 lab=hold}
C {lab_pin.sym} 0 230 0 1 {name=l10 lab=vstep}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 200 0 0 {name=CS2 model=cap_mim_m3_1 W=15.66 L=15.66 MF=1 spiceprefix=X}
C {lab_pin.sym} 420 170 0 1 {name=l11 lab=hold}
C {lab_pin.sym} 420 230 0 1 {name=l12 lab=vstep}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 200 0 0 {name=CS3 model=cap_mim_m3_1 W=15.66 L=15.66 MF=1 spiceprefix=X}
C {lab_pin.sym} 840 170 0 1 {name=l13 lab=hold}
C {lab_pin.sym} 840 230 0 1 {name=l14 lab=vstep}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1260 200 0 0 {name=CS4 model=cap_mim_m3_1 W=15.66 L=15.66 MF=1 spiceprefix=X}
C {lab_pin.sym} 1260 170 0 1 {name=l15 lab=hold}
C {lab_pin.sym} 1260 230 0 1 {name=l16 lab=vstep}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=MUF W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 430 0 1 {name=l17 lab=uf}
C {lab_pin.sym} -20 400 0 0 {name=l18 lab=vrefp}
C {lab_pin.sym} 20 370 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} 20 400 0 1 {name=l20 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 420 400 0 0 {name=MUC W=12 L=4 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 430 0 1 {name=l21 lab=uc}
C {lab_pin.sym} 400 400 0 0 {name=l22 lab=vrefp}
C {lab_pin.sym} 440 370 0 1 {name=l23 lab=VDD}
C {lab_pin.sym} 440 400 0 1 {name=l24 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 840 400 0 0 {name=MDF W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 370 0 1 {name=l25 lab=df}
C {lab_pin.sym} 820 400 0 0 {name=l26 lab=vrefn}
C {lab_pin.sym} 860 430 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 860 400 0 1 {name=l28 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1260 400 0 0 {name=MDC W=12 L=4 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 370 0 1 {name=l29 lab=dc}
C {lab_pin.sym} 1240 400 0 0 {name=l30 lab=vrefn}
C {lab_pin.sym} 1280 430 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 1280 400 0 1 {name=l32 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=SUFH W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 630 0 1 {name=l33 lab=hold}
C {lab_pin.sym} -20 600 0 0 {name=l34 lab=ufh_b}
C {lab_pin.sym} 20 570 0 1 {name=l35 lab=uf}
C {lab_pin.sym} 20 600 0 1 {name=l36 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 420 600 0 0 {name=SUFD W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 630 0 1 {name=l37 lab=dump}
C {lab_pin.sym} 400 600 0 0 {name=l38 lab=ufh}
C {lab_pin.sym} 440 570 0 1 {name=l39 lab=uf}
C {lab_pin.sym} 440 600 0 1 {name=l40 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 840 600 0 0 {name=SUCH W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 630 0 1 {name=l41 lab=hold}
C {lab_pin.sym} 820 600 0 0 {name=l42 lab=uch_b}
C {lab_pin.sym} 860 570 0 1 {name=l43 lab=uc}
C {lab_pin.sym} 860 600 0 1 {name=l44 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1260 600 0 0 {name=SUCD W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 630 0 1 {name=l45 lab=dump}
C {lab_pin.sym} 1240 600 0 0 {name=l46 lab=uch}
C {lab_pin.sym} 1280 570 0 1 {name=l47 lab=uc}
C {lab_pin.sym} 1280 600 0 1 {name=l48 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=SDFH W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l49 lab=hold}
C {lab_pin.sym} -20 800 0 0 {name=l50 lab=dfh}
C {lab_pin.sym} 20 830 0 1 {name=l51 lab=df}
C {lab_pin.sym} 20 800 0 1 {name=l52 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 420 800 0 0 {name=SDFD W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 770 0 1 {name=l53 lab=dump}
C {lab_pin.sym} 400 800 0 0 {name=l54 lab=dfh_b}
C {lab_pin.sym} 440 830 0 1 {name=l55 lab=df}
C {lab_pin.sym} 440 800 0 1 {name=l56 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 840 800 0 0 {name=SDCH W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 770 0 1 {name=l57 lab=hold}
C {lab_pin.sym} 820 800 0 0 {name=l58 lab=dch}
C {lab_pin.sym} 860 830 0 1 {name=l59 lab=dc}
C {lab_pin.sym} 860 800 0 1 {name=l60 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1260 800 0 0 {name=SDCD W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 770 0 1 {name=l61 lab=dump}
C {lab_pin.sym} 1240 800 0 0 {name=l62 lab=dch_b}
C {lab_pin.sym} 1280 830 0 1 {name=l63 lab=dc}
C {lab_pin.sym} 1280 800 0 1 {name=l64 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 1000 0 0 {name=MK1p W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1030 0 1 {name=l65 lab=ckb}
C {lab_pin.sym} -20 1000 0 0 {name=l66 lab=clk}
C {lab_pin.sym} 20 970 0 1 {name=l67 lab=VDD}
C {lab_pin.sym} 20 1000 0 1 {name=l68 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 420 1000 0 0 {name=MK1n W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 970 0 1 {name=l69 lab=ckb}
C {lab_pin.sym} 400 1000 0 0 {name=l70 lab=clk}
C {lab_pin.sym} 440 1030 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 440 1000 0 1 {name=l72 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 840 1000 0 0 {name=MK2p W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 1030 0 1 {name=l73 lab=ckl}
C {lab_pin.sym} 820 1000 0 0 {name=l74 lab=ckb}
C {lab_pin.sym} 860 970 0 1 {name=l75 lab=VDD}
C {lab_pin.sym} 860 1000 0 1 {name=l76 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1260 1000 0 0 {name=MK2n W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 970 0 1 {name=l77 lab=ckl}
C {lab_pin.sym} 1240 1000 0 0 {name=l78 lab=ckb}
C {lab_pin.sym} 1280 1030 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 1280 1000 0 1 {name=l80 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1680 1000 0 0 {name=MR1 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 1030 0 1 {name=l81 lab=ramp}
C {lab_pin.sym} 1660 1000 0 0 {name=l82 lab=done}
C {lab_pin.sym} 1700 970 0 1 {name=l83 lab=VDD}
C {lab_pin.sym} 1700 1000 0 1 {name=l84 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1000 0 0 {name=MR2 W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 970 0 1 {name=l85 lab=ramp}
C {lab_pin.sym} 2080 1000 0 0 {name=l86 lab=vbn}
C {lab_pin.sym} 2120 1030 0 1 {name=l87 lab=rsrc}
C {lab_pin.sym} 2120 1000 0 1 {name=l88 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=MR3 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l89 lab=rsrc}
C {lab_pin.sym} -20 1200 0 0 {name=l90 lab=done}
C {lab_pin.sym} 20 1230 0 1 {name=l91 lab=VSS}
C {lab_pin.sym} 20 1200 0 1 {name=l92 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 420 1200 0 0 {name=MR5 W=1.35 L=1.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 1170 0 1 {name=l93 lab=VSS}
C {lab_pin.sym} 400 1200 0 0 {name=l94 lab=ramp}
C {lab_pin.sym} 440 1230 0 1 {name=l95 lab=VSS}
C {lab_pin.sym} 440 1200 0 1 {name=l96 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 840 1200 0 0 {name=MR4p W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 1230 0 1 {name=l97 lab=start}
C {lab_pin.sym} 820 1200 0 0 {name=l98 lab=ramp}
C {lab_pin.sym} 860 1170 0 1 {name=l99 lab=VDD}
C {lab_pin.sym} 860 1200 0 1 {name=l100 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1260 1200 0 0 {name=MR4n W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 1170 0 1 {name=l101 lab=start}
C {lab_pin.sym} 1240 1200 0 0 {name=l102 lab=ramp}
C {lab_pin.sym} 1280 1230 0 1 {name=l103 lab=VSS}
C {lab_pin.sym} 1280 1200 0 1 {name=l104 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 1400 0 0 {name=MWp0 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1430 0 1 {name=l105 lab=winb}
C {lab_pin.sym} -20 1400 0 0 {name=l106 lab=start}
C {lab_pin.sym} 20 1370 0 1 {name=l107 lab=VDD}
C {lab_pin.sym} 20 1400 0 1 {name=l108 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 420 1400 0 0 {name=MWp1 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 1430 0 1 {name=l109 lab=winb}
C {lab_pin.sym} 400 1400 0 0 {name=l110 lab=ckl}
C {lab_pin.sym} 440 1370 0 1 {name=l111 lab=VDD}
C {lab_pin.sym} 440 1400 0 1 {name=l112 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 840 1400 0 0 {name=MWn0 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 1370 0 1 {name=l113 lab=winb}
C {lab_pin.sym} 820 1400 0 0 {name=l114 lab=start}
C {lab_pin.sym} 860 1430 0 1 {name=l115 lab=mw_0}
C {lab_pin.sym} 860 1400 0 1 {name=l116 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1260 1400 0 0 {name=MWn1 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 1370 0 1 {name=l117 lab=mw_0}
C {lab_pin.sym} 1240 1400 0 0 {name=l118 lab=ckl}
C {lab_pin.sym} 1280 1430 0 1 {name=l119 lab=VSS}
C {lab_pin.sym} 1280 1400 0 1 {name=l120 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1680 1400 0 0 {name=MW2p W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 1430 0 1 {name=l121 lab=win}
C {lab_pin.sym} 1660 1400 0 0 {name=l122 lab=winb}
C {lab_pin.sym} 1700 1370 0 1 {name=l123 lab=VDD}
C {lab_pin.sym} 1700 1400 0 1 {name=l124 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1400 0 0 {name=MW2n W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 1370 0 1 {name=l125 lab=win}
C {lab_pin.sym} 2080 1400 0 0 {name=l126 lab=winb}
C {lab_pin.sym} 2120 1430 0 1 {name=l127 lab=VSS}
C {lab_pin.sym} 2120 1400 0 1 {name=l128 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 1600 0 0 {name=MGUFp0 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1630 0 1 {name=l129 lab=ufh_b}
C {lab_pin.sym} -20 1600 0 0 {name=l130 lab=win}
C {lab_pin.sym} 20 1570 0 1 {name=l131 lab=VDD}
C {lab_pin.sym} 20 1600 0 1 {name=l132 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 420 1600 0 0 {name=MGUFp1 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 1630 0 1 {name=l133 lab=ufh_b}
C {lab_pin.sym} 400 1600 0 0 {name=l134 lab=fine}
C {lab_pin.sym} 440 1570 0 1 {name=l135 lab=VDD}
C {lab_pin.sym} 440 1600 0 1 {name=l136 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 840 1600 0 0 {name=MGUFp2 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 1630 0 1 {name=l137 lab=ufh_b}
C {lab_pin.sym} 820 1600 0 0 {name=l138 lab=dec}
C {lab_pin.sym} 860 1570 0 1 {name=l139 lab=VDD}
C {lab_pin.sym} 860 1600 0 1 {name=l140 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1260 1600 0 0 {name=MGUFn0 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 1570 0 1 {name=l141 lab=ufh_b}
C {lab_pin.sym} 1240 1600 0 0 {name=l142 lab=win}
C {lab_pin.sym} 1280 1630 0 1 {name=l143 lab=mguf_0}
C {lab_pin.sym} 1280 1600 0 1 {name=l144 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1680 1600 0 0 {name=MGUFn1 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 1570 0 1 {name=l145 lab=mguf_0}
C {lab_pin.sym} 1660 1600 0 0 {name=l146 lab=fine}
C {lab_pin.sym} 1700 1630 0 1 {name=l147 lab=mguf_1}
C {lab_pin.sym} 1700 1600 0 1 {name=l148 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1600 0 0 {name=MGUFn2 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 1570 0 1 {name=l149 lab=mguf_1}
C {lab_pin.sym} 2080 1600 0 0 {name=l150 lab=dec}
C {lab_pin.sym} 2120 1630 0 1 {name=l151 lab=VSS}
C {lab_pin.sym} 2120 1600 0 1 {name=l152 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 1800 0 0 {name=MIUFp W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1830 0 1 {name=l153 lab=ufh}
C {lab_pin.sym} -20 1800 0 0 {name=l154 lab=ufh_b}
C {lab_pin.sym} 20 1770 0 1 {name=l155 lab=VDD}
C {lab_pin.sym} 20 1800 0 1 {name=l156 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 420 1800 0 0 {name=MIUFn W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 1770 0 1 {name=l157 lab=ufh}
C {lab_pin.sym} 400 1800 0 0 {name=l158 lab=ufh_b}
C {lab_pin.sym} 440 1830 0 1 {name=l159 lab=VSS}
C {lab_pin.sym} 440 1800 0 1 {name=l160 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 2000 0 0 {name=MGUCp0 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2030 0 1 {name=l161 lab=uch_b}
C {lab_pin.sym} -20 2000 0 0 {name=l162 lab=win}
C {lab_pin.sym} 20 1970 0 1 {name=l163 lab=VDD}
C {lab_pin.sym} 20 2000 0 1 {name=l164 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 420 2000 0 0 {name=MGUCp1 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 2030 0 1 {name=l165 lab=uch_b}
C {lab_pin.sym} 400 2000 0 0 {name=l166 lab=coarse}
C {lab_pin.sym} 440 1970 0 1 {name=l167 lab=VDD}
C {lab_pin.sym} 440 2000 0 1 {name=l168 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 840 2000 0 0 {name=MGUCp2 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 2030 0 1 {name=l169 lab=uch_b}
C {lab_pin.sym} 820 2000 0 0 {name=l170 lab=dec}
C {lab_pin.sym} 860 1970 0 1 {name=l171 lab=VDD}
C {lab_pin.sym} 860 2000 0 1 {name=l172 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1260 2000 0 0 {name=MGUCn0 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 1970 0 1 {name=l173 lab=uch_b}
C {lab_pin.sym} 1240 2000 0 0 {name=l174 lab=win}
C {lab_pin.sym} 1280 2030 0 1 {name=l175 lab=mguc_0}
C {lab_pin.sym} 1280 2000 0 1 {name=l176 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1680 2000 0 0 {name=MGUCn1 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 1970 0 1 {name=l177 lab=mguc_0}
C {lab_pin.sym} 1660 2000 0 0 {name=l178 lab=coarse}
C {lab_pin.sym} 1700 2030 0 1 {name=l179 lab=mguc_1}
C {lab_pin.sym} 1700 2000 0 1 {name=l180 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2100 2000 0 0 {name=MGUCn2 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 1970 0 1 {name=l181 lab=mguc_1}
C {lab_pin.sym} 2080 2000 0 0 {name=l182 lab=dec}
C {lab_pin.sym} 2120 2030 0 1 {name=l183 lab=VSS}
C {lab_pin.sym} 2120 2000 0 1 {name=l184 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 2200 0 0 {name=MIUCp W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2230 0 1 {name=l185 lab=uch}
C {lab_pin.sym} -20 2200 0 0 {name=l186 lab=uch_b}
C {lab_pin.sym} 20 2170 0 1 {name=l187 lab=VDD}
C {lab_pin.sym} 20 2200 0 1 {name=l188 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 420 2200 0 0 {name=MIUCn W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 2170 0 1 {name=l189 lab=uch}
C {lab_pin.sym} 400 2200 0 0 {name=l190 lab=uch_b}
C {lab_pin.sym} 440 2230 0 1 {name=l191 lab=VSS}
C {lab_pin.sym} 440 2200 0 1 {name=l192 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 2400 0 0 {name=MGDFp0 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2430 0 1 {name=l193 lab=dfh_b}
C {lab_pin.sym} -20 2400 0 0 {name=l194 lab=win}
C {lab_pin.sym} 20 2370 0 1 {name=l195 lab=VDD}
C {lab_pin.sym} 20 2400 0 1 {name=l196 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 420 2400 0 0 {name=MGDFp1 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 2430 0 1 {name=l197 lab=dfh_b}
C {lab_pin.sym} 400 2400 0 0 {name=l198 lab=fine}
C {lab_pin.sym} 440 2370 0 1 {name=l199 lab=VDD}
C {lab_pin.sym} 440 2400 0 1 {name=l200 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 840 2400 0 0 {name=MGDFp2 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 2430 0 1 {name=l201 lab=dfh_b}
C {lab_pin.sym} 820 2400 0 0 {name=l202 lab=decb}
C {lab_pin.sym} 860 2370 0 1 {name=l203 lab=VDD}
C {lab_pin.sym} 860 2400 0 1 {name=l204 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1260 2400 0 0 {name=MGDFn0 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 2370 0 1 {name=l205 lab=dfh_b}
C {lab_pin.sym} 1240 2400 0 0 {name=l206 lab=win}
C {lab_pin.sym} 1280 2430 0 1 {name=l207 lab=mgdf_0}
C {lab_pin.sym} 1280 2400 0 1 {name=l208 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1680 2400 0 0 {name=MGDFn1 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 2370 0 1 {name=l209 lab=mgdf_0}
C {lab_pin.sym} 1660 2400 0 0 {name=l210 lab=fine}
C {lab_pin.sym} 1700 2430 0 1 {name=l211 lab=mgdf_1}
C {lab_pin.sym} 1700 2400 0 1 {name=l212 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2100 2400 0 0 {name=MGDFn2 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 2370 0 1 {name=l213 lab=mgdf_1}
C {lab_pin.sym} 2080 2400 0 0 {name=l214 lab=decb}
C {lab_pin.sym} 2120 2430 0 1 {name=l215 lab=VSS}
C {lab_pin.sym} 2120 2400 0 1 {name=l216 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 2600 0 0 {name=MIDFp W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2630 0 1 {name=l217 lab=dfh}
C {lab_pin.sym} -20 2600 0 0 {name=l218 lab=dfh_b}
C {lab_pin.sym} 20 2570 0 1 {name=l219 lab=VDD}
C {lab_pin.sym} 20 2600 0 1 {name=l220 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 420 2600 0 0 {name=MIDFn W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 2570 0 1 {name=l221 lab=dfh}
C {lab_pin.sym} 400 2600 0 0 {name=l222 lab=dfh_b}
C {lab_pin.sym} 440 2630 0 1 {name=l223 lab=VSS}
C {lab_pin.sym} 440 2600 0 1 {name=l224 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 2800 0 0 {name=MGDCp0 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2830 0 1 {name=l225 lab=dch_b}
C {lab_pin.sym} -20 2800 0 0 {name=l226 lab=win}
C {lab_pin.sym} 20 2770 0 1 {name=l227 lab=VDD}
C {lab_pin.sym} 20 2800 0 1 {name=l228 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 420 2800 0 0 {name=MGDCp1 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 2830 0 1 {name=l229 lab=dch_b}
C {lab_pin.sym} 400 2800 0 0 {name=l230 lab=coarse}
C {lab_pin.sym} 440 2770 0 1 {name=l231 lab=VDD}
C {lab_pin.sym} 440 2800 0 1 {name=l232 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 840 2800 0 0 {name=MGDCp2 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 2830 0 1 {name=l233 lab=dch_b}
C {lab_pin.sym} 820 2800 0 0 {name=l234 lab=decb}
C {lab_pin.sym} 860 2770 0 1 {name=l235 lab=VDD}
C {lab_pin.sym} 860 2800 0 1 {name=l236 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1260 2800 0 0 {name=MGDCn0 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 2770 0 1 {name=l237 lab=dch_b}
C {lab_pin.sym} 1240 2800 0 0 {name=l238 lab=win}
C {lab_pin.sym} 1280 2830 0 1 {name=l239 lab=mgdc_0}
C {lab_pin.sym} 1280 2800 0 1 {name=l240 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1680 2800 0 0 {name=MGDCn1 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 2770 0 1 {name=l241 lab=mgdc_0}
C {lab_pin.sym} 1660 2800 0 0 {name=l242 lab=coarse}
C {lab_pin.sym} 1700 2830 0 1 {name=l243 lab=mgdc_1}
C {lab_pin.sym} 1700 2800 0 1 {name=l244 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2100 2800 0 0 {name=MGDCn2 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 2770 0 1 {name=l245 lab=mgdc_1}
C {lab_pin.sym} 2080 2800 0 0 {name=l246 lab=decb}
C {lab_pin.sym} 2120 2830 0 1 {name=l247 lab=VSS}
C {lab_pin.sym} 2120 2800 0 1 {name=l248 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 3000 0 0 {name=MIDCp W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 3030 0 1 {name=l249 lab=dch}
C {lab_pin.sym} -20 3000 0 0 {name=l250 lab=dch_b}
C {lab_pin.sym} 20 2970 0 1 {name=l251 lab=VDD}
C {lab_pin.sym} 20 3000 0 1 {name=l252 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 420 3000 0 0 {name=MIDCn W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 2970 0 1 {name=l253 lab=dch}
C {lab_pin.sym} 400 3000 0 0 {name=l254 lab=dch_b}
C {lab_pin.sym} 440 3030 0 1 {name=l255 lab=VSS}
C {lab_pin.sym} 440 3000 0 1 {name=l256 lab=VSS}
C {core_follower.sym} 0 3200 0 0 {name=xfol}
C {lab_pin.sym} -60 3160 0 0 {name=l257 lab=VDD}
C {lab_pin.sym} -60 3180 0 0 {name=l258 lab=VSS}
C {lab_pin.sym} -60 3200 0 0 {name=l259 lab=hold}
C {lab_pin.sym} -60 3220 0 0 {name=l260 lab=dfb}
C {lab_pin.sym} -60 3240 0 0 {name=l261 lab=vbn}
C {lab_pin.sym} 60 3160 0 1 {name=l262 lab=dump}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 3200 0 0 {name=CD model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 420 3170 0 1 {name=l263 lab=dump}
C {lab_pin.sym} 420 3230 0 1 {name=l264 lab=VSS}
C {core_boot.sym} 840 3200 0 0 {name=xpre}
C {lab_pin.sym} 780 3160 0 0 {name=l265 lab=VDD}
C {lab_pin.sym} 780 3180 0 0 {name=l266 lab=VSS}
C {lab_pin.sym} 780 3200 0 0 {name=l267 lab=tia}
C {lab_pin.sym} 780 3220 0 0 {name=l268 lab=hold}
C {lab_pin.sym} 780 3240 0 0 {name=l269 lab=preset}
C {capa.sym} 0 3400 0 0 {name=Cw1 value=5f m=1 lvs_ignore=open}
C {lab_pin.sym} 0 3370 0 1 {name=l270 lab=dump}
C {lab_pin.sym} 0 3430 0 1 {name=l271 lab=VSS}
C {capa.sym} 420 3400 0 0 {name=Cw6 value=15f m=1 lvs_ignore=open}
C {lab_pin.sym} 420 3370 0 1 {name=l272 lab=vtrip}
C {lab_pin.sym} 420 3430 0 1 {name=l273 lab=VSS}
C {capa.sym} 840 3400 0 0 {name=Cw7 value=15f m=1 lvs_ignore=open}
C {lab_pin.sym} 840 3370 0 1 {name=l274 lab=vstep}
C {lab_pin.sym} 840 3430 0 1 {name=l275 lab=VSS}
C {capa.sym} 1260 3400 0 0 {name=Cw2 value=1f m=1 lvs_ignore=open}
C {lab_pin.sym} 1260 3370 0 1 {name=l276 lab=uf}
C {lab_pin.sym} 1260 3430 0 1 {name=l277 lab=VSS}
C {capa.sym} 1680 3400 0 0 {name=Cw3 value=1f m=1 lvs_ignore=open}
C {lab_pin.sym} 1680 3370 0 1 {name=l278 lab=uc}
C {lab_pin.sym} 1680 3430 0 1 {name=l279 lab=VSS}
C {capa.sym} 2100 3400 0 0 {name=Cw4 value=1f m=1 lvs_ignore=open}
C {lab_pin.sym} 2100 3370 0 1 {name=l280 lab=df}
C {lab_pin.sym} 2100 3430 0 1 {name=l281 lab=VSS}
C {capa.sym} 0 3600 0 0 {name=Cw5 value=1f m=1 lvs_ignore=open}
C {lab_pin.sym} 0 3570 0 1 {name=l282 lab=dc}
C {lab_pin.sym} 0 3630 0 1 {name=l283 lab=VSS}
T {Ch unit, 0.5 pF, own instance for the array} 40 40 0 0 0.2 0.2 {}
T {Ch unit, 0.5 pF, own instance for the array} 460 40 0 0 0.2 0.2 {}
T {Ch unit, 0.5 pF, own instance for the array} 880 40 0 0 0.2 0.2 {}
T {Ch unit, 0.5 pF, own instance for the array} 1300 40 0 0 0.2 0.2 {}
T {Cs unit, 0.5 pF, own instance for the array} 40 240 0 0 0.2 0.2 {}
T {Cs unit, 0.5 pF, own instance for the array} 460 240 0 0 0.2 0.2 {}
T {Cs unit, 0.5 pF, own instance for the array} 880 240 0 0 0.2 0.2 {}
T {Cs unit, 0.5 pF, own instance for the array} 1300 240 0 0 0.2 0.2 {}
T {fine up, 1 vrefp unit} 40 440 0 0 0.2 0.2 {}
T {coarse up, 6 units} 460 440 0 0 0.2 0.2 {}
T {fine down, 1 vrefn unit} 880 440 0 0 0.2 0.2 {}
T {coarse down, 6 units} 1300 440 0 0 0.2 0.2 {}
T {steering, small for low injection} 40 640 0 0 0.2 0.2 {}
T {dump side, same size} 460 640 0 0 0.2 0.2 {}
T {steering, small for low injection} 880 640 0 0 0.2 0.2 {}
T {dump side, same size} 1300 640 0 0 0.2 0.2 {}
T {nfet steering cascodes the down source} 40 840 0 0 0.2 0.2 {}
T {dump side, same size} 460 840 0 0 0.2 0.2 {}
T {nfet steering cascodes the down source} 880 840 0 0 0.2 0.2 {}
T {dump side, same size} 1300 840 0 0 0.2 0.2 {}
T {clock buffer} 40 1040 0 0 0.2 0.2 {}
T {clock buffer} 460 1040 0 0 0.2 0.2 {}
T {clock buffer} 880 1040 0 0 0.2 0.2 {}
T {clock buffer} 1300 1040 0 0 0.2 0.2 {}
T {ramp held at VDD until completion} 1720 1040 0 0 0.2 0.2 {}
T {one vbn unit discharges the ramp capacitor} 2140 1040 0 0 0.2 0.2 {}
T {starts the ramp} 40 1240 0 0 0.2 0.2 {}
T {gate oxide ramp capacitor, so the delay scales with VDD and the window holds its length} 460 1240 0 0 0.2 0.2 {}
T {pump starts at half VDD on the ramp} 880 1240 0 0 0.2 0.2 {}
T {pump starts at half VDD on the ramp} 1300 1240 0 0 0.2 0.2 {}
T {window: completion and clk} 40 1440 0 0 0.2 0.2 {}
T {window: completion and clk} 460 1440 0 0 0.2 0.2 {}
T {window: completion and clk} 880 1440 0 0 0.2 0.2 {}
T {window: completion and clk} 1300 1440 0 0 0.2 0.2 {}
T {drives four gates} 1720 1440 0 0 0.2 0.2 {}
T {drives four gates} 2140 1440 0 0 0.2 0.2 {}
T {logic, near minimum} 40 1640 0 0 0.2 0.2 {}
T {logic, near minimum} 460 1640 0 0 0.2 0.2 {}
T {logic, near minimum} 880 1640 0 0 0.2 0.2 {}
T {series stack, wider} 1300 1640 0 0 0.2 0.2 {}
T {series stack, wider} 1720 1640 0 0 0.2 0.2 {}
T {series stack, wider} 2140 1640 0 0 0.2 0.2 {}
T {logic, near minimum} 40 1840 0 0 0.2 0.2 {}
T {logic, near minimum} 460 1840 0 0 0.2 0.2 {}
T {logic, near minimum} 40 2040 0 0 0.2 0.2 {}
T {logic, near minimum} 460 2040 0 0 0.2 0.2 {}
T {logic, near minimum} 880 2040 0 0 0.2 0.2 {}
T {series stack, wider} 1300 2040 0 0 0.2 0.2 {}
T {series stack, wider} 1720 2040 0 0 0.2 0.2 {}
T {series stack, wider} 2140 2040 0 0 0.2 0.2 {}
T {logic, near minimum} 40 2240 0 0 0.2 0.2 {}
T {logic, near minimum} 460 2240 0 0 0.2 0.2 {}
T {logic, near minimum} 40 2440 0 0 0.2 0.2 {}
T {logic, near minimum} 460 2440 0 0 0.2 0.2 {}
T {logic, near minimum} 880 2440 0 0 0.2 0.2 {}
T {series stack, wider} 1300 2440 0 0 0.2 0.2 {}
T {series stack, wider} 1720 2440 0 0 0.2 0.2 {}
T {series stack, wider} 2140 2440 0 0 0.2 0.2 {}
T {logic, near minimum} 40 2640 0 0 0.2 0.2 {}
T {logic, near minimum} 460 2640 0 0 0.2 0.2 {}
T {logic, near minimum} 40 2840 0 0 0.2 0.2 {}
T {logic, near minimum} 460 2840 0 0 0.2 0.2 {}
T {logic, near minimum} 880 2840 0 0 0.2 0.2 {}
T {series stack, wider} 1300 2840 0 0 0.2 0.2 {}
T {series stack, wider} 1720 2840 0 0 0.2 0.2 {}
T {series stack, wider} 2140 2840 0 0 0.2 0.2 {}
T {logic, near minimum} 40 3040 0 0 0.2 0.2 {}
T {logic, near minimum} 460 3040 0 0 0.2 0.2 {}
T {dump follows hold} 40 3240 0 0 0.2 0.2 {}
T {follower compensation} 460 3240 0 0 0.2 0.2 {}
T {preset switch, works at 0.8 V at ss_cold} 880 3240 0 0 0.2 0.2 {}
T {wire load estimate} 40 3440 0 0 0.2 0.2 {}
T {bottom plates and route, estimate} 460 3440 0 0 0.2 0.2 {}
T {wire load estimate} 880 3440 0 0 0.2 0.2 {}
T {wire load estimate} 1300 3440 0 0 0.2 0.2 {}
T {wire load estimate} 1720 3440 0 0 0.2 0.2 {}
T {wire load estimate} 2140 3440 0 0 0.2 0.2 {}
T {wire load estimate} 40 3640 0 0 0.2 0.2 {}
