v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {==================================================================
stepgen.sch     Reference mirrors, code step, replica and trip copy
==================================================================} -420 -420 0 0 0.3 0.3 {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -280 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 -260 0 0 {name=p3 lab=iref}
C {ipin.sym} -400 -240 0 0 {name=p4 lab=swing1}
C {ipin.sym} -400 -220 0 0 {name=p5 lab=swing0}
C {ipin.sym} -400 -200 0 0 {name=p6 lab=step}
C {ipin.sym} -400 -180 0 0 {name=p7 lab=en}
C {ipin.sym} -400 -160 0 0 {name=p8 lab=vbp}
C {opin.sym} -400 -140 0 0 {name=p9 lab=vrefn}
C {opin.sym} -400 -120 0 0 {name=p10 lab=vrefp}
C {opin.sym} -400 -100 0 0 {name=p11 lab=vstep}
C {opin.sym} -400 -80 0 0 {name=p12 lab=vtrip}
C {iopin.sym} -400 -60 0 0 {name=p13 lab=rin}
C {iopin.sym} -400 -40 0 0 {name=p14 lab=rfb}
C {iopin.sym} -400 -20 0 0 {name=p15 lab=ifb}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=Mref W=16 L=4 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l15 lab=xref}
C {lab_pin.sym} -20 0 0 0 {name=l16 lab=vrefn}
C {lab_pin.sym} 20 30 0 1 {name=l17 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l18 lab=VSS}
T {IREF device, 8 vrefn units, its gate driven
by Mfollow. It stays biased while en is low.} -40 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 340 0 0 0 {name=Mfollow W=8 L=0.5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 360 -30 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} 320 0 0 0 {name=l20 lab=ifb}
C {lab_pin.sym} 360 30 0 1 {name=l21 lab=vrefn}
C {lab_pin.sym} 360 0 0 1 {name=l211 lab=VSS}
T {Follower driving the mirror gates. The
drains of about 10 pF of mirrors kick vrefn
when the stages start; the IREF device alone
would recover in 0.5 us.} 300 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2040 0 0 0 {name=Mrcas W=0.5 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2060 -30 0 1 {name=l215 lab=iref}
C {lab_pin.sym} 2020 0 0 0 {name=l216 lab=iref}
C {lab_pin.sym} 2060 30 0 1 {name=l217 lab=xref}
C {lab_pin.sym} 2060 0 0 1 {name=l218 lab=VSS}
T {Cascode diode. It sets the IREF device's
drain a little below vrefn, as the code mirror
cascode does for the code current.} 2000 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2040 260 0 0 {name=Mccas W=1 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2060 230 0 1 {name=l219 lab=icas}
C {lab_pin.sym} 2020 260 0 0 {name=l220 lab=iref}
C {lab_pin.sym} 2060 290 0 1 {name=l221 lab=icode}
C {lab_pin.sym} 2060 260 0 1 {name=l222 lab=VSS}
T {Code cascode, twice Mrcas for 16 units, so
the code mirrors see the IREF device's drain
voltage whatever rin does.} 2000 310 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1700 0 0 0 {name=Rfollow W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1700 -30 0 0 {name=l212 lab=vrefn}
C {lab_pin.sym} 1700 30 0 0 {name=l213 lab=VSS}
C {lab_pin.sym} 1680 0 0 0 {name=l214 lab=VSS}
T {Follower load, about 10 uA, kept
on while en is low} 1660 50 0 0 0.15 0.15 {} 300 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 680 0 0 0 {name=Mprefn W=16 L=4 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 700 -30 0 1 {name=l22 lab=vrefp}
C {lab_pin.sym} 660 0 0 0 {name=l23 lab=vrefn}
C {lab_pin.sym} 700 30 0 1 {name=l24 lab=VSS}
C {lab_pin.sym} 700 0 0 1 {name=l25 lab=VSS}
T {1 uA into the vrefp diode} 640 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1020 0 0 0 {name=Mprefp W=16 L=4 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1040 30 0 1 {name=l26 lab=vrefp}
C {lab_pin.sym} 1000 0 0 0 {name=l27 lab=vrefp}
C {lab_pin.sym} 1040 -30 0 1 {name=l28 lab=VDD}
C {lab_pin.sym} 1040 0 0 1 {name=l29 lab=VDD}
T {vrefp diode, 8 vrefp units} 980 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1360 0 0 0 {name=Meinvp W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 30 0 1 {name=l30 lab=en_b}
C {lab_pin.sym} 1340 0 0 0 {name=l31 lab=en}
C {lab_pin.sym} 1380 -30 0 1 {name=l32 lab=VDD}
C {lab_pin.sym} 1380 0 0 1 {name=l33 lab=VDD}
T {Enable inverter} 1320 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 260 0 0 {name=Meinvn W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l34 lab=en_b}
C {lab_pin.sym} -20 260 0 0 {name=l35 lab=en}
C {lab_pin.sym} 20 290 0 1 {name=l36 lab=VSS}
C {lab_pin.sym} 20 260 0 1 {name=l37 lab=VSS}
T {Enable inverter} -40 310 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 340 260 0 0 {name=Mcode6 W=12 L=4 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 360 230 0 1 {name=l38 lab=icode}
C {lab_pin.sym} 320 260 0 0 {name=l39 lab=vrefn}
C {lab_pin.sym} 360 290 0 1 {name=l40 lab=VSS}
C {lab_pin.sym} 360 260 0 1 {name=l41 lab=VSS}
T {6 units, always on} 300 310 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 680 260 0 0 {name=Mcode2 W=4 L=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 700 230 0 1 {name=l42 lab=code2}
C {lab_pin.sym} 660 260 0 0 {name=l43 lab=vrefn}
C {lab_pin.sym} 700 290 0 1 {name=l44 lab=VSS}
C {lab_pin.sym} 700 260 0 1 {name=l45 lab=VSS}
T {2 units for codes 01, 10 and 11} 640 310 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1020 260 0 0 {name=Mcode4a W=8 L=4 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1040 230 0 1 {name=l46 lab=code4a}
C {lab_pin.sym} 1000 260 0 0 {name=l47 lab=vrefn}
C {lab_pin.sym} 1040 290 0 1 {name=l48 lab=VSS}
C {lab_pin.sym} 1040 260 0 1 {name=l49 lab=VSS}
T {4 units for codes 10 and 11} 980 310 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1360 260 0 0 {name=Mcode4b W=8 L=4 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 230 0 1 {name=l50 lab=code4b}
C {lab_pin.sym} 1340 260 0 0 {name=l51 lab=vrefn}
C {lab_pin.sym} 1380 290 0 1 {name=l52 lab=VSS}
C {lab_pin.sym} 1380 260 0 1 {name=l53 lab=VSS}
T {4 units for code 11} 1320 310 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 520 0 0 {name=Msel2a W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 490 0 1 {name=l54 lab=icode}
C {lab_pin.sym} -20 520 0 0 {name=l55 lab=swing0}
C {lab_pin.sym} 20 550 0 1 {name=l56 lab=code2}
C {lab_pin.sym} 20 520 0 1 {name=l57 lab=VSS}
T {Parallel switches: swing1 or swing0} -40 570 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 340 520 0 0 {name=Msel2b W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 360 490 0 1 {name=l58 lab=icode}
C {lab_pin.sym} 320 520 0 0 {name=l59 lab=swing1}
C {lab_pin.sym} 360 550 0 1 {name=l60 lab=code2}
C {lab_pin.sym} 360 520 0 1 {name=l61 lab=VSS}
T {Code switch} 300 570 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 680 520 0 0 {name=Msel4a W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 700 490 0 1 {name=l62 lab=icode}
C {lab_pin.sym} 660 520 0 0 {name=l63 lab=swing1}
C {lab_pin.sym} 700 550 0 1 {name=l64 lab=code4a}
C {lab_pin.sym} 700 520 0 1 {name=l65 lab=VSS}
T {Code switch} 640 570 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1020 520 0 0 {name=Msel4b1 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1040 490 0 1 {name=l66 lab=code4m}
C {lab_pin.sym} 1000 520 0 0 {name=l67 lab=swing1}
C {lab_pin.sym} 1040 550 0 1 {name=l68 lab=code4b}
C {lab_pin.sym} 1040 520 0 1 {name=l69 lab=VSS}
T {Series switches: swing1 and swing0} 980 570 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1360 520 0 0 {name=Msel4b2 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 490 0 1 {name=l70 lab=icode}
C {lab_pin.sym} 1340 520 0 0 {name=l71 lab=swing0}
C {lab_pin.sym} 1380 550 0 1 {name=l72 lab=code4m}
C {lab_pin.sym} 1380 520 0 1 {name=l73 lab=VSS}
T {Code switch} 1320 570 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 780 0 0 {name=Mstep W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 750 0 1 {name=l74 lab=rin}
C {lab_pin.sym} -20 780 0 0 {name=l75 lab=step}
C {lab_pin.sym} 20 810 0 1 {name=l76 lab=icas}
C {lab_pin.sym} 20 780 0 1 {name=l77 lab=VSS}
T {Steers Icode/2 into the replica input while
step is high} -40 830 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 340 780 0 0 {name=Mdump W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 360 750 0 1 {name=l78 lab=dump}
C {lab_pin.sym} 320 780 0 0 {name=l79 lab=step_b}
C {lab_pin.sym} 360 810 0 1 {name=l80 lab=icas}
C {lab_pin.sym} 360 780 0 1 {name=l81 lab=VSS}
T {Steers it to the dump otherwise} 300 830 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 680 780 0 0 {name=Msinvp W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 700 810 0 1 {name=l82 lab=step_b}
C {lab_pin.sym} 660 780 0 0 {name=l83 lab=step}
C {lab_pin.sym} 700 750 0 1 {name=l84 lab=VDD}
C {lab_pin.sym} 700 780 0 1 {name=l85 lab=VDD}
T {Step inverter} 640 830 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1020 780 0 0 {name=Msinvn W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1040 750 0 1 {name=l86 lab=step_b}
C {lab_pin.sym} 1000 780 0 0 {name=l87 lab=step}
C {lab_pin.sym} 1040 810 0 1 {name=l88 lab=VSS}
C {lab_pin.sym} 1040 780 0 1 {name=l89 lab=VSS}
T {Step inverter} 980 830 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1360 780 0 0 {name=Mdumpd W=2 L=0.25 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 750 0 1 {name=l90 lab=dump}
C {lab_pin.sym} 1340 780 0 0 {name=l91 lab=dump}
C {lab_pin.sym} 1380 810 0 1 {name=l92 lab=VSS}
C {lab_pin.sym} 1380 780 0 1 {name=l93 lab=VSS}
T {Dump diode at the gain device density. It
holds icode near rin, so the step edge puts
little charge on rin.} 1320 830 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1040 0 0 {name=Mdumpl W=2 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1070 0 1 {name=l94 lab=dumpl}
C {lab_pin.sym} -20 1040 0 0 {name=l95 lab=vbp}
C {lab_pin.sym} 20 1010 0 1 {name=l96 lab=VDD}
C {lab_pin.sym} 20 1040 0 1 {name=l97 lab=VDD}
T {One vbp unit} -40 1090 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 340 1040 0 0 {name=Mdumpsw W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 360 1070 0 1 {name=l98 lab=dump}
C {lab_pin.sym} 320 1040 0 0 {name=l99 lab=en_b}
C {lab_pin.sym} 360 1010 0 1 {name=l100 lab=dumpl}
C {lab_pin.sym} 360 1040 0 1 {name=l101 lab=VDD}
T {Dump off while en is low} 300 1090 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 680 1040 0 0 {name=Mrgain W=12 L=0.25 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 700 1010 0 1 {name=l102 lab=rmid}
C {lab_pin.sym} 660 1040 0 0 {name=l103 lab=rin}
C {lab_pin.sym} 700 1070 0 1 {name=l104 lab=VSS}
C {lab_pin.sym} 700 1040 0 1 {name=l105 lab=VSS}
T {Half of the tia gain device, same current
density} 640 1090 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1020 1040 0 0 {name=Mrcasc W=5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1040 1010 0 1 {name=l106 lab=vstep}
C {lab_pin.sym} 1000 1040 0 0 {name=l107 lab=rvcas}
C {lab_pin.sym} 1040 1070 0 1 {name=l108 lab=rmid}
C {lab_pin.sym} 1040 1040 0 1 {name=l109 lab=VSS}
T {Half of the tia cascode} 980 1090 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1360 1040 0 0 {name=Mrload W=14 L=1 nf=7 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 1070 0 1 {name=l110 lab=vstep}
C {lab_pin.sym} 1340 1040 0 0 {name=l111 lab=vbp}
C {lab_pin.sym} 1380 1010 0 1 {name=l112 lab=VDD}
C {lab_pin.sym} 1380 1040 0 1 {name=l113 lab=VDD}
T {Half of the tia load, 7 vbp units} 1320 1090 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1300 0 0 {name=Mrcbias W=2 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1330 0 1 {name=l114 lab=rcbias}
C {lab_pin.sym} -20 1300 0 0 {name=l115 lab=vbp}
C {lab_pin.sym} 20 1270 0 1 {name=l116 lab=VDD}
C {lab_pin.sym} 20 1300 0 1 {name=l117 lab=VDD}
T {Cascode bias as in tia} -40 1350 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 340 1300 0 0 {name=Mrcsw W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 360 1330 0 1 {name=l118 lab=rvcas}
C {lab_pin.sym} 320 1300 0 0 {name=l119 lab=en_b}
C {lab_pin.sym} 360 1270 0 1 {name=l120 lab=rcbias}
C {lab_pin.sym} 360 1300 0 1 {name=l121 lab=VDD}
T {As in tia} 300 1350 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 680 1300 0 0 {name=Mrcdiode W=0.5 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 700 1270 0 1 {name=l122 lab=rvcas}
C {lab_pin.sym} 660 1300 0 0 {name=l123 lab=rvcas}
C {lab_pin.sym} 700 1330 0 1 {name=l124 lab=VSS}
C {lab_pin.sym} 700 1300 0 1 {name=l125 lab=VSS}
T {As in tia} 640 1350 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1020 1300 0 0 {name=Mrcoff W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1040 1270 0 1 {name=l126 lab=rvcas}
C {lab_pin.sym} 1000 1300 0 0 {name=l127 lab=en_b}
C {lab_pin.sym} 1040 1330 0 1 {name=l128 lab=VSS}
C {lab_pin.sym} 1040 1300 0 1 {name=l129 lab=VSS}
T {Replica off while en is low} 980 1350 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1360 1300 0 0 {name=Rr1 W=1.41 L=107.35 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1360 1270 0 0 {name=l130 lab=vstep}
C {lab_pin.sym} 1360 1330 0 0 {name=l131 lab=rtap}
C {lab_pin.sym} 1340 1300 0 0 {name=l132 lab=VSS}
T {First unit of Rf, identical to the one in
tia} 1320 1350 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 0 1560 0 0 {name=Rr2 W=1.41 L=107.35 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 1530 0 0 {name=l133 lab=rtap}
C {lab_pin.sym} 0 1590 0 0 {name=l134 lab=rfb}
C {lab_pin.sym} -20 1560 0 0 {name=l135 lab=VSS}
T {Second unit of Rf} -40 1610 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 340 1560 0 0 {name=Cfr model=cap_mim_m3_1 W=8.4 L=4.125 MF=1 spiceprefix=X}
C {lab_pin.sym} 340 1530 0 0 {name=l136 lab=rfb}
C {lab_pin.sym} 340 1590 0 0 {name=l137 lab=vstep}
T {Half of Cf, so the feedback zero stays where
it is in tia} 300 1610 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 680 1560 0 0 {name=Mroff W=48 L=4 nf=24 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 700 1530 0 1 {name=l138 lab=rin}
C {lab_pin.sym} 660 1560 0 0 {name=l139 lab=vrefn}
C {lab_pin.sym} 700 1590 0 1 {name=l140 lab=VSS}
C {lab_pin.sym} 700 1560 0 1 {name=l141 lab=VSS}
T {Ioff/2, 24 vrefn units (3 uA)} 640 1610 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1020 1560 0 0 {name=Mtrip W=12 L=0.25 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1040 1530 0 1 {name=l142 lab=vtrip}
C {lab_pin.sym} 1000 1560 0 0 {name=l143 lab=vtrip}
C {lab_pin.sym} 1040 1590 0 1 {name=l144 lab=VSS}
C {lab_pin.sym} 1040 1560 0 1 {name=l145 lab=VSS}
T {Diode copy of the gain device at the same
current density} 980 1610 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1360 1560 0 0 {name=Mtload W=12 L=1 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 1590 0 1 {name=l146 lab=vtload}
C {lab_pin.sym} 1340 1560 0 0 {name=l147 lab=vbp}
C {lab_pin.sym} 1380 1530 0 1 {name=l148 lab=VDD}
C {lab_pin.sym} 1380 1560 0 1 {name=l149 lab=VDD}
T {6 vbp units. 1/gm near 2 kOhm lets Ch settle
within 20 ns of a pump step.} 1320 1610 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1820 0 0 {name=Mtsw W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1850 0 1 {name=l150 lab=vtrip}
C {lab_pin.sym} -20 1820 0 0 {name=l151 lab=en_b}
C {lab_pin.sym} 20 1790 0 1 {name=l152 lab=vtload}
C {lab_pin.sym} 20 1820 0 1 {name=l153 lab=VDD}
T {Switch on the drain side, where its drop
leaves the load current alone} -40 1870 0 0 0.15 0.15 {}
C {capa.sym} 340 1820 0 0 {name=Cwrin m=1 value=5f lvs_ignore=open}
C {lab_pin.sym} 340 1790 0 0 {name=l154 lab=rin}
C {lab_pin.sym} 340 1850 0 0 {name=l155 lab=VSS}
T {Wire, estimate} 300 1870 0 0 0.15 0.15 {}
C {capa.sym} 680 1820 0 0 {name=Cwvstep m=1 value=15f lvs_ignore=open}
C {lab_pin.sym} 680 1790 0 0 {name=l156 lab=vstep}
C {lab_pin.sym} 680 1850 0 0 {name=l157 lab=VSS}
T {Wire to Cs, estimate} 640 1870 0 0 0.15 0.15 {}
C {capa.sym} 1020 1820 0 0 {name=Cwvtrip m=1 value=15f lvs_ignore=open}
C {lab_pin.sym} 1020 1790 0 0 {name=l158 lab=vtrip}
C {lab_pin.sym} 1020 1850 0 0 {name=l159 lab=VSS}
T {Wire to Ch, estimate} 980 1870 0 0 0.15 0.15 {}
C {capa.sym} 1360 1820 0 0 {name=Cwicode m=1 value=3f lvs_ignore=open}
C {lab_pin.sym} 1360 1790 0 0 {name=l160 lab=icode}
C {lab_pin.sym} 1360 1850 0 0 {name=l161 lab=VSS}
T {Wire, estimate} 1320 1870 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 1820 0 0 {name=Cpin model=cap_mim_m3_1 W=15.66 L=15.66 MF=1 spiceprefix=X}
C {lab_pin.sym} 1700 1790 0 1 {name=l162 lab=iref}
C {lab_pin.sym} 1700 1850 0 1 {name=l163 lab=VSS}
T {0.5 pF on the reference node. A 0.3 pF pad
alone leaves the follower loop near 41 deg at ss_cold.} 1660 1870 0 0 0.15 0.15 {}
