v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {==================================================================
stepgen.sch     Reference mirrors, code step, replica and trip copy
==================================================================} -420 -420 0 0 0.3 0.3 {}
T {0.5 pF on the reference node. A 0.3 pF pad
alone leaves the follower loop near 41 deg at ss_cold.} -150 -40 0 0 0.15 0.15 {}
T {Cascode diode. It sets the IREF device's
drain a little below vrefn, as the code mirror
cascode does for the code current.} 350 -45 0 0 0.15 0.15 {}
T {IREF device, 8 vrefn units, its gate driven
by Mfollow through vgate. While en is low
Mdiode ties its drain to vgate.} 350 120 0 0 0.15 0.15 {}
T {Follower driving the mirror gates. The
drains of about 10 pF of mirrors kick vrefn
when the stages start; the IREF device alone
would recover in 0.5 us.} 800 -200 0 0 0.15 0.15 {}
T {Follower load, about 10 uA} 720 160 0 0 0.15 0.15 {}
T {Opens the load while en is low.
Its 0.5 kOhm is 1 % of the load.} 720 225 0 0 0.15 0.15 {}
T {1 uA into the vrefp diode} 1480 110 0 0 0.15 0.15 {}
T {vrefp diode, 8 vrefp units} 1390 -110 0 0 0.15 0.15 {}
T {Enable inverter} -280 600 0 0 0.15 0.15 {}
T {Step inverter} -280 940 0 0 0.15 0.15 {}
T {Dump diode at the gain device density. It
holds icode near rin, so the step edge puts
little charge on rin.} 80 1340 0 0 0.15 0.15 {}
T {6 units, always on} 410 1340 0 0 0.15 0.15 {}
T {2 units for codes 01, 10 and 11} 780 1340 0 0 0.15 0.15 {}
T {4 units for codes 10 and 11} 1520 1340 0 0 0.15 0.15 {}
T {4 units for code 11} 1890 1340 0 0 0.15 0.15 {}
T {Parallel switches:
swing1 or swing0} 990 1098 0 0 0.15 0.15 {}
T {Code switch} 1360 1098 0 0 0.15 0.15 {}
T {Code switch} 1730 1098 0 0 0.15 0.15 {}
T {Series switches:
swing1 and swing0} 2100 1098 0 0 0.15 0.15 {}
T {Code switch} 2100 998 0 0 0.15 0.15 {}
T {Wire, estimate} 2260 990 0 0 0.15 0.15 {}
T {Code cascode, twice Mrcas for 16 units, so
the code mirrors see the IREF device's drain
voltage whatever rin does.} 1090 895 0 0 0.15 0.15 {}
T {Steers it to the dump otherwise} 590 850 0 0 0.15 0.15 {}
T {Steers Icode/2 into the replica input while
step is high} 1150 775 0 0 0.15 0.15 {}
T {Dump off while en is low} 920 690 0 0 0.15 0.15 {}
T {One vbp unit} 920 590 0 0 0.15 0.15 {}
T {Ioff/2, 24 vrefn units (3 uA)} 2370 1340 0 0 0.15 0.15 {}
T {Wire, estimate} 2600 1220 0 0 0.15 0.15 {}
T {Half of the tia gain device, same current
density} 2920 725 0 0 0.15 0.15 {}
T {Half of the tia cascode} 2920 625 0 0 0.15 0.15 {}
T {Half of the tia load, 7 vbp units} 2920 505 0 0 0.15 0.15 {}
T {First Rf, four units} 3250 605 0 0 0.15 0.15 {}
T {Each Rf is four series units of W = 1.41 um and
L = 25.91 um, the unit of the tia's own Rf, so the
transimpedance ratio rests on one drawn unit. Each
unit has its own heads, so four give 24.417 kOhm at
tt against 24.421 kOhm for a single 107.35 um strip.} 3250 1290 0 0 0.15 0.15 {}
T {Second Rf, four units} 3250 1030 0 0 0.15 0.15 {}
T {Half of Cf, so the feedback zero stays where
it is in tia} 3650 690 0 0 0.15 0.15 {}
T {Wire to Cs, estimate} 3970 660 0 0 0.15 0.15 {}
T {Cascode bias as in tia} 420 1585 0 0 0.15 0.15 {}
T {As in tia} 420 1685 0 0 0.15 0.15 {}
T {As in tia} 200 1910 0 0 0.15 0.15 {}
T {Replica off while en is low} 530 1875 0 0 0.15 0.15 {}
T {6 vbp units. 1/gm near 2 kOhm lets Ch settle
within 20 ns of a pump step.} 1220 1560 0 0 0.15 0.15 {}
T {Switch on the drain side, where its drop
leaves the load current alone} 1220 1685 0 0 0.15 0.15 {}
T {Diode copy of the gain device at the same
current density} 1220 1845 0 0 0.15 0.15 {}
T {Wire to Ch, estimate} 1480 1850 0 0 0.15 0.15 {}
T {Opens the follower's drain while en is
low. 3/0.25 um drops 15 mV at 10 uA.} 330 -290 0 0 0.15 0.15 {}
T {Joins the mirror gates to vgate
while en is high. About 0.5 kOhm
before 10 pF of gates.} 1090 115 0 0 0.15 0.15 {}
T {While en is low Mlevel joins the pin to vgate.
It carries most of the pin's 1 uA at a little
above the follower's current density, so the pin
stays within 20 mV of its level in use at every
corner and a restart needs no recharge.} 820 -110 0 0 0.15 0.15 {}
T {Holds the mirror gates at VSS
while en is low} 1690 255 0 0 0.15 0.15 {}
T {Holds the pump source gates at VDD while
en is low. L = 0.25 um keeps its leakage off
the 1 uA diode at ff_hot.} 1690 -50 0 0 0.15 0.15 {}
T {minimum} 800 45 0 0 0.15 0.15 {}
T {minimum} 470 -5 0 0 0.15 0.15 {}
N -400 -300 630 -300 {lab=VDD}
N 630 -300 1370 -300 {lab=VDD}
N -400 300 -250 300 {lab=VSS}
N -250 300 280 300 {lab=VSS}
N 280 300 630 300 {lab=VSS}
N -400 -80 -250 -80 {lab=iref}
N -250 -80 280 -80 {lab=iref}
N 280 -80 280 -50 {lab=iref}
N 280 -50 280 -30 {lab=iref}
N 320 0 320 -50 {lab=iref}
N 320 -50 280 -50 {lab=iref}
N -250 -40 -250 -80 {lab=iref}
N -250 20 -250 300 {lab=VSS}
N 280 30 280 50 {lab=xref}
N 280 50 280 70 {lab=xref}
N 280 0 160 0 {lab=VSS}
N 280 100 280 130 {lab=VSS}
N 280 130 280 300 {lab=VSS}
N -400 -160 590 -160 {lab=ifb}
N 630 -300 630 -280 {lab=VDD}
N 630 -250 630 -280 {lab=VDD}
N 630 -220 630 -190 {lab=fdrain}
N 590 -250 550 -250 {lab=en_b}
N 630 -160 750 -160 {lab=VSS}
N 630 -130 630 100 {lab=vgate}
N 630 100 630 140 {lab=vgate}
N 320 100 520 100 {lab=vgate}
N 520 100 630 100 {lab=vgate}
N 630 200 630 210 {lab=rfoot}
N 630 240 630 270 {lab=VSS}
N 630 270 630 300 {lab=VSS}
N 590 240 560 240 {lab=en}
N 610 170 530 170 {lab=VSS}
N 630 100 720 100 {lab=vgate}
N 720 100 1050 100 {lab=vgate}
N 1050 100 1050 140 {lab=vgate}
N 1370 100 1370 130 {lab=VSS}
N 1370 130 1370 160 {lab=VSS}
N 1370 0 1370 35 {lab=vrefp}
N 1370 35 1370 70 {lab=vrefp}
N 1330 -30 1330 35 {lab=vrefp}
N 1330 35 1370 35 {lab=vrefp}
N 1370 -30 1370 -60 {lab=VDD}
N 1370 -60 1370 -300 {lab=VDD}
N 1370 35 1600 35 {lab=vrefp}
N 1600 35 2100 35 {lab=vrefp}
N 1050 200 1050 240 {lab=vrefn}
N 1050 240 1330 240 {lab=vrefn}
N 1330 240 1600 240 {lab=vrefn}
N 1600 240 4050 240 {lab=vrefn}
N 1330 100 1330 240 {lab=vrefn}
N -170 660 -170 720 {lab=en}
N -170 720 -170 780 {lab=en}
N -400 720 -170 720 {lab=en}
N -130 690 -130 720 {lab=en_b}
N -130 720 -130 750 {lab=en_b}
N -130 720 -10 720 {lab=en_b}
N -130 660 -130 630 {lab=VDD}
N -130 630 -130 600 {lab=VDD}
N -130 780 -130 810 {lab=VSS}
N -130 810 -130 840 {lab=VSS}
N -170 1000 -170 1060 {lab=step}
N -170 1060 -170 1120 {lab=step}
N -400 1060 -170 1060 {lab=step}
N -130 1030 -130 1060 {lab=step_b}
N -130 1060 -130 1090 {lab=step_b}
N -130 1060 -10 1060 {lab=step_b}
N -130 1000 -130 970 {lab=VDD}
N -130 970 -130 940 {lab=VDD}
N -130 1120 -130 1150 {lab=VSS}
N -130 1150 -130 1180 {lab=VSS}
N 430 1240 390 1240 {lab=vrefn}
N 470 1240 470 1270 {lab=VSS}
N 470 1270 470 1300 {lab=VSS}
N 800 1240 760 1240 {lab=vrefn}
N 840 1240 840 1270 {lab=VSS}
N 840 1270 840 1300 {lab=VSS}
N 1540 1240 1500 1240 {lab=vrefn}
N 1580 1240 1580 1270 {lab=VSS}
N 1580 1270 1580 1300 {lab=VSS}
N 1910 1240 1870 1240 {lab=vrefn}
N 1950 1240 1950 1270 {lab=VSS}
N 1950 1270 1950 1300 {lab=VSS}
N 800 1110 760 1110 {lab=swing0}
N 840 1110 940 1110 {lab=VSS}
N 1170 1110 1130 1110 {lab=swing1}
N 1210 1110 1310 1110 {lab=VSS}
N 1540 1110 1500 1110 {lab=swing1}
N 1580 1110 1680 1110 {lab=VSS}
N 1910 1110 1870 1110 {lab=swing1}
N 1950 1110 2050 1110 {lab=VSS}
N 1910 1010 1870 1010 {lab=swing0}
N 1950 1010 2050 1010 {lab=VSS}
N 470 1210 470 940 {lab=icode}
N 840 1080 840 940 {lab=icode}
N 1210 1080 1210 940 {lab=icode}
N 1580 1080 1580 940 {lab=icode}
N 1950 980 1950 940 {lab=icode}
N 470 940 840 940 {lab=icode}
N 840 940 940 940 {lab=icode}
N 940 940 1210 940 {lab=icode}
N 1210 940 1500 940 {lab=icode}
N 1500 940 1580 940 {lab=icode}
N 1580 940 1950 940 {lab=icode}
N 1950 940 2230 940 {lab=icode}
N 840 1140 840 1180 {lab=code2}
N 840 1180 840 1210 {lab=code2}
N 840 1180 1000 1180 {lab=code2}
N 1000 1180 1210 1180 {lab=code2}
N 1210 1180 1210 1140 {lab=code2}
N 1580 1140 1580 1180 {lab=code4a}
N 1580 1180 1580 1210 {lab=code4a}
N 1950 1140 1950 1180 {lab=code4b}
N 1950 1180 1950 1210 {lab=code4b}
N 1950 1040 1950 1060 {lab=code4m}
N 1950 1060 1950 1080 {lab=code4m}
N 2230 1000 2230 1300 {lab=VSS}
N 900 910 860 910 {lab=iref}
N 940 910 1040 910 {lab=VSS}
N 800 840 940 840 {lab=icas}
N 940 840 1080 840 {lab=icas}
N 940 880 940 860 {lab=icas}
N 940 860 940 840 {lab=icas}
N 760 810 720 810 {lab=step_b}
N 1120 810 1160 810 {lab=step}
N 800 810 880 810 {lab=VSS}
N 1080 810 1000 810 {lab=VSS}
N 800 780 800 760 {lab=dump}
N 800 760 800 740 {lab=dump}
N 800 760 350 760 {lab=dump}
N 350 760 170 760 {lab=dump}
N 170 760 170 1190 {lab=dump}
N 170 1190 170 1210 {lab=dump}
N 130 1240 130 1190 {lab=dump}
N 130 1190 170 1190 {lab=dump}
N 170 1240 170 1270 {lab=VSS}
N 170 1270 170 1300 {lab=VSS}
N 800 680 800 660 {lab=dumpl}
N 800 660 800 640 {lab=dumpl}
N 760 710 720 710 {lab=en_b}
N 800 710 900 710 {lab=VDD}
N 760 610 720 610 {lab=vbp}
N 800 610 800 580 {lab=VDD}
N 800 580 800 420 {lab=VDD}
N 1080 780 1080 740 {lab=rin}
N 1080 740 2210 740 {lab=rin}
N 2210 740 2430 740 {lab=rin}
N 2430 740 2570 740 {lab=rin}
N 2570 740 2730 740 {lab=rin}
N 2430 1210 2430 740 {lab=rin}
N 2390 1240 2350 1240 {lab=vrefn}
N 2430 1240 2430 1270 {lab=VSS}
N 2430 1270 2430 1300 {lab=VSS}
N 2570 1170 2570 740 {lab=rin}
N 2570 1230 2570 1300 {lab=VSS}
N 2770 740 2770 770 {lab=VSS}
N 2770 770 2770 1300 {lab=VSS}
N 2770 710 2770 690 {lab=rmid}
N 2770 690 2770 670 {lab=rmid}
N 2730 640 2690 640 {lab=rvcas}
N 2770 640 2870 640 {lab=VSS}
N 2770 610 2770 580 {lab=vstep}
N 2770 580 2770 550 {lab=vstep}
N 2730 520 2690 520 {lab=vbp}
N 2770 520 2770 490 {lab=VDD}
N 2770 490 2770 420 {lab=VDD}
N 2770 580 3210 580 {lab=vstep}
N 3210 580 3210 610 {lab=vstep}
N 3210 580 3540 580 {lab=vstep}
N 3540 580 3540 670 {lab=vstep}
N 3190 640 3150 640 {lab=VSS}
N 3210 670 3210 690 {lab=rf1_1}
N 3190 720 3150 720 {lab=VSS}
N 3210 750 3210 770 {lab=rf1_2}
N 3190 800 3150 800 {lab=VSS}
N 3210 830 3210 850 {lab=rf1_3}
N 3190 880 3150 880 {lab=VSS}
N 3210 910 3210 920 {lab=rtap}
N 3210 920 3210 930 {lab=rtap}
N 3190 960 3150 960 {lab=VSS}
N 3210 990 3210 1010 {lab=rf2_1}
N 3190 1040 3150 1040 {lab=VSS}
N 3210 1070 3210 1090 {lab=rf2_2}
N 3190 1120 3150 1120 {lab=VSS}
N 3210 1150 3210 1170 {lab=rf2_3}
N 3190 1200 3150 1200 {lab=VSS}
N 3210 1230 3210 1260 {lab=rfb}
N 3210 1260 3540 1260 {lab=rfb}
N 3540 1260 3540 730 {lab=rfb}
N 3540 1260 4050 1260 {lab=rfb}
N 3540 580 3940 580 {lab=vstep}
N 3940 580 4050 580 {lab=vstep}
N 3940 610 3940 580 {lab=vstep}
N 3940 670 3940 700 {lab=VSS}
N -10 420 800 420 {lab=VDD}
N 800 420 2770 420 {lab=VDD}
N -10 1300 170 1300 {lab=VSS}
N 170 1300 470 1300 {lab=VSS}
N 470 1300 840 1300 {lab=VSS}
N 840 1300 1580 1300 {lab=VSS}
N 1580 1300 1950 1300 {lab=VSS}
N 1950 1300 2230 1300 {lab=VSS}
N 2230 1300 2430 1300 {lab=VSS}
N 2430 1300 2570 1300 {lab=VSS}
N 2570 1300 2770 1300 {lab=VSS}
N 270 1600 270 1570 {lab=VDD}
N 270 1570 270 1500 {lab=VDD}
N 270 1630 270 1650 {lab=rcbias}
N 270 1650 270 1670 {lab=rcbias}
N 230 1600 190 1600 {lab=vbp}
N 230 1700 190 1700 {lab=en_b}
N 270 1700 370 1700 {lab=VDD}
N 270 1730 270 1760 {lab=rvcas}
N 270 1760 270 1800 {lab=rvcas}
N 270 1800 270 1830 {lab=rvcas}
N 230 1860 230 1800 {lab=rvcas}
N 230 1800 270 1800 {lab=rvcas}
N 270 1760 360 1760 {lab=rvcas}
N 360 1760 450 1760 {lab=rvcas}
N 450 1760 450 1830 {lab=rvcas}
N 490 1860 530 1860 {lab=en_b}
N 270 1860 270 1890 {lab=VSS}
N 270 1890 270 2000 {lab=VSS}
N 450 1860 450 1890 {lab=VSS}
N 450 1890 450 2000 {lab=VSS}
N 1070 1600 1070 1570 {lab=VDD}
N 1070 1570 1070 1500 {lab=VDD}
N 1070 1630 1070 1650 {lab=vtload}
N 1070 1650 1070 1670 {lab=vtload}
N 1030 1600 990 1600 {lab=vbp}
N 1030 1700 990 1700 {lab=en_b}
N 1070 1700 1170 1700 {lab=VDD}
N 1070 1730 1070 1760 {lab=vtrip}
N 1070 1760 1070 1800 {lab=vtrip}
N 1070 1800 1070 1830 {lab=vtrip}
N 1030 1860 1030 1800 {lab=vtrip}
N 1030 1800 1070 1800 {lab=vtrip}
N 1070 1760 1450 1760 {lab=vtrip}
N 1450 1760 1450 1800 {lab=vtrip}
N 1450 1760 4050 1760 {lab=vtrip}
N 1070 1860 1070 1890 {lab=VSS}
N 1070 1890 1070 2000 {lab=VSS}
N 1450 1860 1450 2000 {lab=VSS}
N -10 1500 270 1500 {lab=VDD}
N 270 1500 1070 1500 {lab=VDD}
N -10 2000 270 2000 {lab=VSS}
N 270 2000 450 2000 {lab=VSS}
N 450 2000 1070 2000 {lab=VSS}
N 1070 2000 1450 2000 {lab=VSS}
N 1050 170 1090 170 {lab=VSS}
N 1010 170 980 170 {lab=en}
N 280 50 400 50 {lab=xref}
N 400 50 400 20 {lab=xref}
N 400 20 520 20 {lab=xref}
N 520 50 480 50 {lab=VSS}
N 520 80 520 100 {lab=vgate}
N 560 50 590 50 {lab=en_b}
N 1600 270 1600 300 {lab=VSS}
N 1600 300 1600 320 {lab=VSS}
N 1560 270 1530 270 {lab=en_b}
N 1600 -30 1600 -60 {lab=VDD}
N 1600 -60 1600 -300 {lab=VDD}
N 1370 -300 1600 -300 {lab=VDD}
N 1600 0 1600 35 {lab=vrefp}
N 1560 -30 1530 -30 {lab=en}
N 720 -90 720 -110 {lab=iref}
N 680 -110 720 -110 {lab=iref}
N 680 -110 680 -60 {lab=iref}
N 720 -110 760 -110 {lab=iref}
N 720 -60 760 -60 {lab=VSS}
N 720 -30 720 0 {lab=level}
N 720 30 680 30 {lab=VSS}
N 760 30 790 30 {lab=en_b}
N 720 60 720 100 {lab=vgate}
C {iopin.sym} -400 -300 0 1 {name=p1 lab=VDD}
C {iopin.sym} -400 300 0 1 {name=p2 lab=VSS}
C {iopin.sym} -400 -80 0 1 {name=p3 lab=iref}
C {ipin.sym} -400 1240 0 0 {name=p4 lab=swing1}
C {ipin.sym} -400 1280 0 0 {name=p5 lab=swing0}
C {ipin.sym} -400 1060 0 0 {name=p6 lab=step}
C {ipin.sym} -400 720 0 0 {name=p7 lab=en}
C {ipin.sym} -400 1200 0 0 {name=p8 lab=vbp}
C {opin.sym} 4050 240 0 0 {name=p9 lab=vrefn}
C {opin.sym} 4050 35 0 0 {name=p10 lab=vrefp}
C {opin.sym} 4050 580 0 0 {name=p11 lab=vstep}
C {opin.sym} 4050 1760 0 0 {name=p12 lab=vtrip}
C {iopin.sym} 4050 920 0 0 {name=p13 lab=rin}
C {iopin.sym} 4050 1260 0 0 {name=p14 lab=rfb}
C {iopin.sym} -400 -160 0 1 {name=p15 lab=ifb}
C {sky130_fd_pr/cap_mim_m3_1.sym} -250 -10 0 0 {name=Cpin model=cap_mim_m3_1 W=15.66 L=15.66 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 1 {name=Mrcas W=0.5 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 300 100 0 1 {name=Mref W=16 L=4 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 610 -160 0 0 {name=Mfollow W=8 L=0.5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 630 170 0 0 {name=Rfollow W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 1350 100 0 0 {name=Mprefn W=16 L=4 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1350 -30 0 0 {name=Mprefp W=16 L=4 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_wire.sym} 280 50 0 0 {name=l1 lab=xref}
C {lab_pin.sym} 160 0 0 0 {name=l2 lab=VSS}
C {lab_pin.sym} 750 -160 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 530 170 0 0 {name=l4 lab=VSS}
C {lab_pin.sym} 1370 160 0 1 {name=l5 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -150 660 0 0 {name=Meinvp W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -150 780 0 0 {name=Meinvn W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -150 1000 0 0 {name=Msinvp W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -150 1120 0 0 {name=Msinvn W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -10 720 0 1 {name=l6 lab=en_b}
C {lab_pin.sym} -130 600 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} -130 840 0 1 {name=l8 lab=VSS}
C {lab_pin.sym} -10 1060 0 1 {name=l9 lab=step_b}
C {lab_pin.sym} -130 940 0 1 {name=l10 lab=VDD}
C {lab_pin.sym} -130 1180 0 1 {name=l11 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 150 1240 0 0 {name=Mdumpd W=2 L=0.25 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 450 1240 0 0 {name=Mcode6 W=12 L=4 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 390 1240 0 0 {name=l12 lab=vrefn}
C {sky130_fd_pr/nfet_01v8.sym} 820 1240 0 0 {name=Mcode2 W=4 L=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 760 1240 0 0 {name=l13 lab=vrefn}
C {sky130_fd_pr/nfet_01v8.sym} 1560 1240 0 0 {name=Mcode4a W=8 L=4 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1500 1240 0 0 {name=l14 lab=vrefn}
C {sky130_fd_pr/nfet_01v8.sym} 1930 1240 0 0 {name=Mcode4b W=8 L=4 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1870 1240 0 0 {name=l15 lab=vrefn}
C {sky130_fd_pr/nfet_01v8.sym} 820 1110 0 0 {name=Msel2a W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1190 1110 0 0 {name=Msel2b W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1560 1110 0 0 {name=Msel4a W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1930 1110 0 0 {name=Msel4b1 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1930 1010 0 0 {name=Msel4b2 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 760 1110 0 0 {name=l16 lab=swing0}
C {lab_pin.sym} 940 1110 0 1 {name=l17 lab=VSS}
C {lab_pin.sym} 1130 1110 0 0 {name=l18 lab=swing1}
C {lab_pin.sym} 1310 1110 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 1500 1110 0 0 {name=l20 lab=swing1}
C {lab_pin.sym} 1680 1110 0 1 {name=l21 lab=VSS}
C {lab_pin.sym} 1870 1110 0 0 {name=l22 lab=swing1}
C {lab_pin.sym} 2050 1110 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 1870 1010 0 0 {name=l24 lab=swing0}
C {lab_pin.sym} 2050 1010 0 1 {name=l25 lab=VSS}
C {lab_wire.sym} 1500 940 0 0 {name=l26 lab=icode}
C {lab_wire.sym} 1000 1180 0 0 {name=l27 lab=code2}
C {lab_wire.sym} 1580 1180 0 0 {name=l28 lab=code4a}
C {lab_wire.sym} 1950 1180 0 0 {name=l29 lab=code4b}
C {lab_wire.sym} 1950 1060 0 0 {name=l30 lab=code4m}
C {capa.sym} 2230 970 0 0 {name=Cwicode m=1 value=3f lvs_ignore=open}
C {sky130_fd_pr/nfet_01v8.sym} 920 910 0 0 {name=Mccas W=1 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 780 810 0 0 {name=Mdump W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1100 810 0 1 {name=Mstep W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 910 0 0 {name=l31 lab=iref}
C {lab_pin.sym} 1040 910 0 1 {name=l32 lab=VSS}
C {lab_wire.sym} 940 860 0 0 {name=l33 lab=icas}
C {lab_pin.sym} 720 810 0 0 {name=l34 lab=step_b}
C {lab_pin.sym} 1160 810 0 1 {name=l35 lab=step}
C {lab_pin.sym} 880 810 0 1 {name=l36 lab=VSS}
C {lab_pin.sym} 1000 810 0 0 {name=l37 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 780 710 0 0 {name=Mdumpsw W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 780 610 0 0 {name=Mdumpl W=2 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_wire.sym} 350 760 0 0 {name=l38 lab=dump}
C {lab_wire.sym} 800 660 0 0 {name=l39 lab=dumpl}
C {lab_pin.sym} 720 710 0 0 {name=l40 lab=en_b}
C {lab_pin.sym} 900 710 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} 720 610 0 0 {name=l42 lab=vbp}
C {sky130_fd_pr/nfet_01v8.sym} 2410 1240 0 0 {name=Mroff W=48 L=4 nf=24 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {capa.sym} 2570 1200 0 0 {name=Cwrin m=1 value=5f lvs_ignore=open}
C {sky130_fd_pr/nfet_01v8.sym} 2750 740 0 0 {name=Mrgain W=12 L=0.25 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2750 640 0 0 {name=Mrcasc W=5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2750 520 0 0 {name=Mrload W=14 L=1 nf=7 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_wire.sym} 2210 740 0 0 {name=l43 lab=rin}
C {lab_pin.sym} 2350 1240 0 0 {name=l44 lab=vrefn}
C {lab_wire.sym} 2770 690 0 0 {name=l45 lab=rmid}
C {lab_pin.sym} 2690 640 0 0 {name=l46 lab=rvcas}
C {lab_pin.sym} 2870 640 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 2690 520 0 0 {name=l48 lab=vbp}
C {sky130_fd_pr/res_high_po.sym} 3210 640 0 0 {name=Rr1a W=1.41 L=25.91 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 3210 720 0 0 {name=Rr1b W=1.41 L=25.91 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 3210 800 0 0 {name=Rr1c W=1.41 L=25.91 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 3210 880 0 0 {name=Rr1d W=1.41 L=25.91 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 3210 960 0 0 {name=Rr2a W=1.41 L=25.91 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 3210 1040 0 0 {name=Rr2b W=1.41 L=25.91 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 3210 1120 0 0 {name=Rr2c W=1.41 L=25.91 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 3210 1200 0 0 {name=Rr2d W=1.41 L=25.91 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3540 700 2 0 {name=Cfr model=cap_mim_m3_1 W=8.4 L=4.125 MF=1 spiceprefix=X}
C {lab_wire.sym} 3210 920 0 0 {name=l49 lab=rtap}
C {lab_pin.sym} 3150 640 0 0 {name=l50 lab=VSS}
C {lab_pin.sym} 3150 720 0 0 {name=l51 lab=VSS}
C {lab_pin.sym} 3150 800 0 0 {name=l102 lab=VSS}
C {lab_pin.sym} 3150 880 0 0 {name=l103 lab=VSS}
C {lab_pin.sym} 3150 960 0 0 {name=l104 lab=VSS}
C {lab_pin.sym} 3150 1040 0 0 {name=l105 lab=VSS}
C {lab_pin.sym} 3150 1120 0 0 {name=l106 lab=VSS}
C {lab_pin.sym} 3150 1200 0 0 {name=l107 lab=VSS}
C {capa.sym} 3940 640 0 0 {name=Cwvstep m=1 value=15f lvs_ignore=open}
C {lab_pin.sym} 3940 700 0 1 {name=l52 lab=VSS}
C {lab_pin.sym} -10 420 0 0 {name=l53 lab=VDD}
C {lab_pin.sym} -10 1300 0 0 {name=l54 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 250 1600 0 0 {name=Mrcbias W=2 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 250 1700 0 0 {name=Mrcsw W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 250 1860 0 0 {name=Mrcdiode W=0.5 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 470 1860 0 1 {name=Mrcoff W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_wire.sym} 270 1650 0 0 {name=l55 lab=rcbias}
C {lab_pin.sym} 190 1600 0 0 {name=l56 lab=vbp}
C {lab_pin.sym} 190 1700 0 0 {name=l57 lab=en_b}
C {lab_pin.sym} 370 1700 0 1 {name=l58 lab=VDD}
C {lab_wire.sym} 360 1760 0 0 {name=l59 lab=rvcas}
C {lab_pin.sym} 530 1860 0 1 {name=l60 lab=en_b}
C {sky130_fd_pr/pfet_01v8.sym} 1050 1600 0 0 {name=Mtload W=12 L=1 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1050 1700 0 0 {name=Mtsw W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1050 1860 0 0 {name=Mtrip W=12 L=0.25 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {capa.sym} 1450 1830 0 0 {name=Cwvtrip m=1 value=15f lvs_ignore=open}
C {lab_wire.sym} 1070 1650 0 0 {name=l61 lab=vtload}
C {lab_pin.sym} 990 1600 0 0 {name=l62 lab=vbp}
C {lab_pin.sym} 990 1700 0 0 {name=l63 lab=en_b}
C {lab_pin.sym} 1170 1700 0 1 {name=l64 lab=VDD}
C {lab_pin.sym} -10 1500 0 0 {name=l65 lab=VDD}
C {lab_pin.sym} -10 2000 0 0 {name=l66 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 610 -250 0 0 {name=Mfsw W=3 L=0.25 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 550 -250 0 0 {name=l67 lab=en_b}
C {sky130_fd_pr/nfet_01v8.sym} 610 240 0 0 {name=Mrsw W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 560 240 0 0 {name=l68 lab=en}
C {sky130_fd_pr/nfet_01v8.sym} 1030 170 0 0 {name=Mpass W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1090 170 0 1 {name=l69 lab=VSS}
C {lab_pin.sym} 980 170 0 0 {name=l70 lab=en}
C {sky130_fd_pr/nfet_01v8.sym} 540 50 0 1 {name=Mdiode W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 50 0 0 {name=l71 lab=VSS}
C {lab_pin.sym} 590 50 0 1 {name=l72 lab=en_b}
C {sky130_fd_pr/nfet_01v8.sym} 1580 270 0 0 {name=Mvoff W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1600 320 0 1 {name=l73 lab=VSS}
C {lab_pin.sym} 1530 270 0 0 {name=l74 lab=en_b}
C {sky130_fd_pr/pfet_01v8.sym} 1580 -30 0 0 {name=Mpoff W=0.5 L=0.25 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1530 -30 0 0 {name=l75 lab=en}
C {lab_wire.sym} 630 -220 0 0 {name=l76 lab=fdrain}
C {lab_wire.sym} 630 210 0 0 {name=l77 lab=rfoot}
C {lab_wire.sym} 800 100 0 0 {name=l78 lab=vgate}
C {sky130_fd_pr/nfet_01v8.sym} 700 -60 0 0 {name=Mlevel W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 740 30 0 1 {name=Mlsw W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 760 -110 0 1 {name=l79 lab=iref}
C {lab_pin.sym} 760 -60 0 1 {name=l80 lab=VSS}
C {lab_pin.sym} 680 30 0 0 {name=l81 lab=VSS}
C {lab_pin.sym} 790 30 0 1 {name=l82 lab=en_b}
C {lab_wire.sym} 720 -30 0 0 {name=l83 lab=level}
T {Restart boost. Mprefn's 1 uA alone takes over
1 us to pull the 3 pF of pump source gates down
from VDD, so Rboost helps while en is high and
bias_ok is still low.} 2230 -40 0 0 0.15 0.15 {}
T {About 150 kOhm. At tt, ss_cold and ff_hot vrefp
reaches its level at 70 to 80 % of the time to
bias_ok and dips at most 100 mV below it. Mprefp
settles the rest with a time constant near 100 ns.} 2230 65 0 0 0.15 0.15 {}
T {Drops under 20 mV. L = 0.5 um keeps its
leakage with VDD on its drain to picoamperes
while en is low.} 2230 155 0 0 0.15 0.15 {}
T {Boost gate, en and not bias_ok. L = 0.25 um
keeps the off pfet's leakage to picoamperes at
ff_hot while en is low.} 2720 -330 0 0 0.15 0.15 {}
N 2100 35 4050 35 {lab=vrefp}
N 2100 35 2100 60 {lab=vrefp}
N 2080 90 2040 90 {lab=VSS}
N 2100 120 2100 140 {lab=sink}
N 2060 170 2020 170 {lab=boost}
N 2100 170 2140 170 {lab=VSS}
N 2100 200 2100 220 {lab=VSS}
N 2400 -400 2400 -370 {lab=VDD}
N 2400 -340 2440 -340 {lab=VDD}
N 2360 -340 2320 -340 {lab=bias_ok}
N 2400 -310 2400 -290 {lab=boost_mid}
N 2400 -260 2440 -260 {lab=VDD}
N 2360 -260 2320 -260 {lab=en_b}
N 2400 -230 2400 -200 {lab=boost}
N 2400 -200 2620 -200 {lab=boost}
N 2360 -170 2320 -170 {lab=bias_ok}
N 2400 -170 2440 -170 {lab=VSS}
N 2400 -140 2400 -110 {lab=VSS}
N 2580 -170 2540 -170 {lab=en_b}
N 2620 -170 2660 -170 {lab=VSS}
N 2620 -140 2620 -110 {lab=VSS}
C {ipin.sym} -400 1160 0 0 {name=p16 lab=bias_ok}
C {sky130_fd_pr/res_high_po.sym} 2100 90 0 0 {name=Rboost W=0.35 L=150 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2040 90 0 0 {name=l84 lab=VSS}
C {lab_wire.sym} 2100 140 0 0 {name=l85 lab=sink}
C {sky130_fd_pr/nfet_01v8.sym} 2080 170 0 0 {name=Mboost W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 170 0 0 {name=l86 lab=boost}
C {lab_pin.sym} 2140 170 0 1 {name=l87 lab=VSS}
C {lab_pin.sym} 2100 220 0 1 {name=l88 lab=VSS}
C {lab_pin.sym} 2400 -400 0 1 {name=l89 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2380 -340 0 0 {name=Mnorp1 W=0.84 L=0.25 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2440 -340 0 1 {name=l90 lab=VDD}
C {lab_pin.sym} 2320 -340 0 0 {name=l91 lab=bias_ok}
C {lab_wire.sym} 2400 -290 0 0 {name=l92 lab=boost_mid}
C {sky130_fd_pr/pfet_01v8.sym} 2380 -260 0 0 {name=Mnorp2 W=0.84 L=0.25 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2440 -260 0 1 {name=l93 lab=VDD}
C {lab_pin.sym} 2320 -260 0 0 {name=l94 lab=en_b}
C {lab_wire.sym} 2510 -200 0 0 {name=l95 lab=boost}
C {sky130_fd_pr/nfet_01v8.sym} 2380 -170 0 0 {name=Mnorn1 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 -170 0 0 {name=l96 lab=bias_ok}
C {lab_pin.sym} 2440 -170 0 1 {name=l97 lab=VSS}
C {lab_pin.sym} 2400 -110 0 1 {name=l98 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2600 -170 0 0 {name=Mnorn2 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2540 -170 0 0 {name=l99 lab=en_b}
C {lab_pin.sym} 2660 -170 0 1 {name=l100 lab=VSS}
C {lab_pin.sym} 2620 -110 0 1 {name=l101 lab=VSS}
T {Start-up pull-up of the IREF pin. After a cold start the pin charges
on its own 1 uA at 0.4 V/us. While Mdet, a copy of the IREF device,
carries less than Mdload, Mpu pulls the pin up, and iref_low holds
the bias_ok timer in reset, so the sequencer stays in SETTLE until
the pin is up.} 3000 -560 0 0 0.2 0.2 {}
T {Four IREF units: 0.5 uA at
the working level} 2780 -100 0 0 0.15 0.15 {}
T {W 0.42, L 8 on vbp: 0.20 to 0.26 uA,
so the trip lies at 0.41 to 0.51 of
IREF at every corner, and in use Mdet
sinks twice Mdload's current} 2680 -330 0 0 0.15 0.15 {}
T {Holds iref_low
low while en is low} 3230 -100 0 0 0.15 0.15 {}
T {minimum} 3440 -300 0 0 0.15 0.15 {}
T {Four vbp units as two fingers,
15 to 25 uA: the pin's 2.5 pF reach
their level in about 0.1 us} 3760 -400 0 0 0.15 0.15 {}
T {Off while iref_low is low. L = 0.5 um
keeps its leakage into the pin small} 3760 -250 0 0 0.15 0.15 {}
N 3000 -420 3680 -420 {lab=VDD}
C {lab_pin.sym} 3000 -420 0 0 {name=l108 lab=VDD}
N 3000 -40 3680 -40 {lab=VSS}
C {lab_pin.sym} 3000 -40 0 0 {name=l109 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3060 -360 0 0 {name=Mdload W=0.42 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 3080 -420 3080 -390 {lab=VDD}
N 3080 -360 3120 -360 {lab=VDD}
C {lab_pin.sym} 3120 -360 0 1 {name=l110 lab=VDD}
N 3040 -360 3000 -360 {lab=vbp}
C {lab_pin.sym} 3000 -360 0 0 {name=l111 lab=vbp}
N 3080 -330 3080 -240 {lab=iref_low}
C {sky130_fd_pr/nfet_01v8.sym} 3060 -150 0 0 {name=Mdet W=8 L=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 3080 -240 3080 -180 {lab=iref_low}
N 3040 -150 3000 -150 {lab=vgate}
C {lab_pin.sym} 3000 -150 0 0 {name=l112 lab=vgate}
N 3080 -150 3120 -150 {lab=VSS}
C {lab_pin.sym} 3120 -150 0 1 {name=l113 lab=VSS}
N 3080 -120 3080 -40 {lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3200 -150 0 0 {name=Mdrst W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 3080 -240 3220 -240 {lab=iref_low}
N 3220 -240 3220 -180 {lab=iref_low}
N 3180 -150 3150 -150 {lab=en_b}
C {lab_pin.sym} 3150 -150 0 0 {name=l114 lab=en_b}
N 3220 -150 3260 -150 {lab=VSS}
C {lab_pin.sym} 3260 -150 0 1 {name=l115 lab=VSS}
N 3220 -120 3220 -40 {lab=VSS}
C {lab_wire.sym} 3150 -240 0 0 {name=l116 lab=iref_low}
C {sky130_fd_pr/pfet_01v8.sym} 3380 -330 0 0 {name=Msip W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 3400 -420 3400 -360 {lab=VDD}
N 3400 -330 3440 -330 {lab=VDD}
C {lab_pin.sym} 3440 -330 0 1 {name=l117 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3380 -180 0 0 {name=Msin W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 3400 -180 3440 -180 {lab=VSS}
C {lab_pin.sym} 3440 -180 0 1 {name=l118 lab=VSS}
N 3400 -150 3400 -40 {lab=VSS}
N 3220 -240 3330 -240 {lab=iref_low}
N 3330 -330 3330 -240 {lab=iref_low}
N 3330 -240 3330 -180 {lab=iref_low}
N 3330 -330 3360 -330 {lab=iref_low}
N 3330 -180 3360 -180 {lab=iref_low}
N 3400 -300 3400 -240 {lab=pull_b}
N 3400 -240 3400 -210 {lab=pull_b}
N 3400 -240 3600 -240 {lab=pull_b}
C {lab_wire.sym} 3500 -240 0 0 {name=l119 lab=pull_b}
C {sky130_fd_pr/pfet_01v8.sym} 3620 -360 0 0 {name=Mpu W=8 L=1 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 3640 -420 3640 -390 {lab=VDD}
N 3640 -360 3680 -360 {lab=VDD}
C {lab_pin.sym} 3680 -360 0 1 {name=l120 lab=VDD}
N 3600 -360 3570 -360 {lab=vbp}
C {lab_pin.sym} 3570 -360 0 0 {name=l121 lab=vbp}
N 3640 -330 3640 -270 {lab=pusrc}
C {lab_wire.sym} 3640 -300 0 0 {name=l122 lab=pusrc}
C {sky130_fd_pr/pfet_01v8.sym} 3620 -240 0 0 {name=Mpsw W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 3640 -240 3680 -240 {lab=VDD}
C {lab_pin.sym} 3680 -240 0 1 {name=l123 lab=VDD}
N 3640 -210 3640 -150 {lab=iref}
N 3640 -150 3680 -150 {lab=iref}
C {lab_pin.sym} 3680 -150 0 1 {name=l124 lab=iref}
N 3960 -100 4050 -100 {lab=iref_low}
C {lab_pin.sym} 3960 -100 0 0 {name=l125 lab=iref_low}
C {opin.sym} 4050 -100 0 0 {name=p17 lab=iref_low}
