v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {==================================================================
iobuf.sch     Pin buffers and logic drivers
==================================================================} -420 -620 0 0 0.3 0.3 {}
T {Pin receivers} -400 -360 0 0 0.4 0.4 {}
T {wire estimate} -195 -105 0 0 0.2 0.2 {}
T {wire estimate} 135 -105 0 0 0.2 0.2 {}
T {light on the pin, drives the 17 um stage} -120 -45 0 0 0.2 0.2 {}
T {80 fF of clock gates and wire, edges 130 ps at tt} 200 -45 0 0 0.2 0.2 {}
T {wire estimate} 435 195 0 0 0.2 0.2 {}
T {minimum pin load} -120 255 0 0 0.2 0.2 {}
T {about 20 fF of enable gates} 200 255 0 0 0.2 0.2 {}
T {minimum pin load} -120 555 0 0 0.2 0.2 {}
T {code switches, static} 200 555 0 0 0.2 0.2 {}
T {minimum pin load} -120 855 0 0 0.2 0.2 {}
T {code switches, static} 200 855 0 0 0.2 0.2 {}
T {Decision receiver} -400 920 0 0 0.4 0.4 {}
T {one small gate on dec} -120 1235 0 0 0.2 0.2 {}
T {logic input only} 200 1235 0 0 0.2 0.2 {}
T {The buffered copies end in _core because SPICE names ignore case, and clk would otherwise be the same node as CLK.} -400 1340 0 0 0.2 0.2 {}
T {Control drivers} 900 -360 0 0 0.4 0.4 {}
T {minimum} 1180 -45 0 0 0.2 0.2 {}
T {about 20 fF of switch gates} 1500 -45 0 0 0.2 0.2 {}
T {minimum} 1180 255 0 0 0.2 0.2 {}
T {about 20 fF of switch gates} 1500 255 0 0 0.2 0.2 {}
T {minimum} 1180 555 0 0 0.2 0.2 {}
T {about 20 fF of switch gates} 1500 555 0 0 0.2 0.2 {}
T {minimum} 1180 855 0 0 0.2 0.2 {}
T {about 20 fF of switch gates} 1500 855 0 0 0.2 0.2 {}
T {Pin drivers} 900 920 0 0 0.4 0.4 {}
T {wire estimate} 1735 1175 0 0 0.2 0.2 {}
T {minimum} 1180 1235 0 0 0.2 0.2 {}
T {50 fF pin} 1500 1235 0 0 0.2 0.2 {}
T {wire estimate} 1735 1475 0 0 0.2 0.2 {}
T {minimum} 1180 1535 0 0 0.2 0.2 {}
T {50 fF pin} 1500 1535 0 0 0.2 0.2 {}
T {iobuf.sch     Pin buffers and control drivers} -400 -480 0 0 0.4 0.4 {}
N -100 -240 -100 -180 {lab=CLK}
N -100 -180 -100 -120 {lab=CLK}
N -60 -210 -60 -180 {lab=clk_b}
N -60 -180 -60 -150 {lab=clk_b}
N -60 -240 -60 -270 {lab=VDD}
N -60 -270 -60 -300 {lab=VDD}
N -60 -120 -60 -90 {lab=VSS}
N -60 -90 -60 -60 {lab=VSS}
N 220 -240 220 -180 {lab=clk_b}
N 220 -180 220 -120 {lab=clk_b}
N 260 -210 260 -180 {lab=clk_core}
N 260 -180 260 -150 {lab=clk_core}
N 260 -240 260 -270 {lab=VDD}
N 260 -270 260 -300 {lab=VDD}
N 260 -120 260 -90 {lab=VSS}
N 260 -90 260 -60 {lab=VSS}
N -400 -180 -240 -180 {lab=CLK}
N -240 -180 -100 -180 {lab=CLK}
N -60 -180 10 -180 {lab=clk_b}
N 10 -180 90 -180 {lab=clk_b}
N 90 -180 220 -180 {lab=clk_b}
N 260 -180 560 -180 {lab=clk_core}
N -400 -300 -60 -300 {lab=VDD}
N -60 -300 260 -300 {lab=VDD}
N -400 -60 -240 -60 {lab=VSS}
N -240 -60 -60 -60 {lab=VSS}
N -60 -60 90 -60 {lab=VSS}
N 90 -60 260 -60 {lab=VSS}
N -240 -150 -240 -180 {lab=CLK}
N -240 -90 -240 -60 {lab=VSS}
N 90 -150 90 -180 {lab=clk_b}
N 90 -90 90 -60 {lab=VSS}
N -100 60 -100 120 {lab=EN}
N -100 120 -100 180 {lab=EN}
N -60 90 -60 120 {lab=en_b}
N -60 120 -60 150 {lab=en_b}
N -60 60 -60 30 {lab=VDD}
N -60 30 -60 0 {lab=VDD}
N -60 180 -60 210 {lab=VSS}
N -60 210 -60 240 {lab=VSS}
N 220 60 220 120 {lab=en_b}
N 220 120 220 180 {lab=en_b}
N 260 90 260 120 {lab=en_core}
N 260 120 260 150 {lab=en_core}
N 260 60 260 30 {lab=VDD}
N 260 30 260 0 {lab=VDD}
N 260 180 260 210 {lab=VSS}
N 260 210 260 240 {lab=VSS}
N -400 120 -100 120 {lab=EN}
N -60 120 10 120 {lab=en_b}
N 10 120 220 120 {lab=en_b}
N 260 120 390 120 {lab=en_core}
N 390 120 560 120 {lab=en_core}
N -340 0 -60 0 {lab=VDD}
N -60 0 260 0 {lab=VDD}
N -340 240 -60 240 {lab=VSS}
N -60 240 260 240 {lab=VSS}
N 390 150 390 120 {lab=en_core}
N 390 210 390 240 {lab=VSS}
N 260 240 390 240 {lab=VSS}
N -100 360 -100 420 {lab=SWING1}
N -100 420 -100 480 {lab=SWING1}
N -60 390 -60 420 {lab=swing1_b}
N -60 420 -60 450 {lab=swing1_b}
N -60 360 -60 330 {lab=VDD}
N -60 330 -60 300 {lab=VDD}
N -60 480 -60 510 {lab=VSS}
N -60 510 -60 540 {lab=VSS}
N 220 360 220 420 {lab=swing1_b}
N 220 420 220 480 {lab=swing1_b}
N 260 390 260 420 {lab=swing1_core}
N 260 420 260 450 {lab=swing1_core}
N 260 360 260 330 {lab=VDD}
N 260 330 260 300 {lab=VDD}
N 260 480 260 510 {lab=VSS}
N 260 510 260 540 {lab=VSS}
N -400 420 -100 420 {lab=SWING1}
N -60 420 10 420 {lab=swing1_b}
N 10 420 220 420 {lab=swing1_b}
N 260 420 560 420 {lab=swing1_core}
N -340 300 -60 300 {lab=VDD}
N -60 300 260 300 {lab=VDD}
N -340 540 -60 540 {lab=VSS}
N -60 540 260 540 {lab=VSS}
N -100 660 -100 720 {lab=SWING0}
N -100 720 -100 780 {lab=SWING0}
N -60 690 -60 720 {lab=swing0_b}
N -60 720 -60 750 {lab=swing0_b}
N -60 660 -60 630 {lab=VDD}
N -60 630 -60 600 {lab=VDD}
N -60 780 -60 810 {lab=VSS}
N -60 810 -60 840 {lab=VSS}
N 220 660 220 720 {lab=swing0_b}
N 220 720 220 780 {lab=swing0_b}
N 260 690 260 720 {lab=swing0_core}
N 260 720 260 750 {lab=swing0_core}
N 260 660 260 630 {lab=VDD}
N 260 630 260 600 {lab=VDD}
N 260 780 260 810 {lab=VSS}
N 260 810 260 840 {lab=VSS}
N -400 720 -100 720 {lab=SWING0}
N -60 720 10 720 {lab=swing0_b}
N 10 720 220 720 {lab=swing0_b}
N 260 720 560 720 {lab=swing0_core}
N -340 600 -60 600 {lab=VDD}
N -60 600 260 600 {lab=VDD}
N -340 840 -60 840 {lab=VSS}
N -60 840 260 840 {lab=VSS}
N -100 1040 -100 1100 {lab=dec}
N -100 1100 -100 1160 {lab=dec}
N -60 1070 -60 1100 {lab=dec_d_b}
N -60 1100 -60 1130 {lab=dec_d_b}
N -60 1040 -60 1010 {lab=VDD}
N -60 1010 -60 980 {lab=VDD}
N -60 1160 -60 1190 {lab=VSS}
N -60 1190 -60 1220 {lab=VSS}
N 220 1040 220 1100 {lab=dec_d_b}
N 220 1100 220 1160 {lab=dec_d_b}
N 260 1070 260 1100 {lab=dec_d}
N 260 1100 260 1130 {lab=dec_d}
N 260 1040 260 1010 {lab=VDD}
N 260 1010 260 980 {lab=VDD}
N 260 1160 260 1190 {lab=VSS}
N 260 1190 260 1220 {lab=VSS}
N -400 1100 -100 1100 {lab=dec}
N -60 1100 10 1100 {lab=dec_d_b}
N 10 1100 220 1100 {lab=dec_d_b}
N 260 1100 560 1100 {lab=dec_d}
N -340 980 -60 980 {lab=VDD}
N -60 980 260 980 {lab=VDD}
N -340 1220 -60 1220 {lab=VSS}
N -60 1220 260 1220 {lab=VSS}
N 1200 -240 1200 -180 {lab=preset_d}
N 1200 -180 1200 -120 {lab=preset_d}
N 1240 -210 1240 -180 {lab=preset_b}
N 1240 -180 1240 -150 {lab=preset_b}
N 1240 -240 1240 -270 {lab=VDD}
N 1240 -270 1240 -300 {lab=VDD}
N 1240 -120 1240 -90 {lab=VSS}
N 1240 -90 1240 -60 {lab=VSS}
N 1520 -240 1520 -180 {lab=preset_b}
N 1520 -180 1520 -120 {lab=preset_b}
N 1560 -210 1560 -180 {lab=preset}
N 1560 -180 1560 -150 {lab=preset}
N 1560 -240 1560 -270 {lab=VDD}
N 1560 -270 1560 -300 {lab=VDD}
N 1560 -120 1560 -90 {lab=VSS}
N 1560 -90 1560 -60 {lab=VSS}
N 900 -180 1200 -180 {lab=preset_d}
N 1240 -180 1310 -180 {lab=preset_b}
N 1310 -180 1520 -180 {lab=preset_b}
N 1560 -180 1860 -180 {lab=preset}
N 960 -300 1240 -300 {lab=VDD}
N 1240 -300 1560 -300 {lab=VDD}
N 960 -60 1240 -60 {lab=VSS}
N 1240 -60 1560 -60 {lab=VSS}
N 1200 60 1200 120 {lab=coarse_d}
N 1200 120 1200 180 {lab=coarse_d}
N 1240 90 1240 120 {lab=coarse_b}
N 1240 120 1240 150 {lab=coarse_b}
N 1240 60 1240 30 {lab=VDD}
N 1240 30 1240 0 {lab=VDD}
N 1240 180 1240 210 {lab=VSS}
N 1240 210 1240 240 {lab=VSS}
N 1520 60 1520 120 {lab=coarse_b}
N 1520 120 1520 180 {lab=coarse_b}
N 1560 90 1560 120 {lab=coarse}
N 1560 120 1560 150 {lab=coarse}
N 1560 60 1560 30 {lab=VDD}
N 1560 30 1560 0 {lab=VDD}
N 1560 180 1560 210 {lab=VSS}
N 1560 210 1560 240 {lab=VSS}
N 900 120 1200 120 {lab=coarse_d}
N 1240 120 1310 120 {lab=coarse_b}
N 1310 120 1520 120 {lab=coarse_b}
N 1560 120 1860 120 {lab=coarse}
N 960 0 1240 0 {lab=VDD}
N 1240 0 1560 0 {lab=VDD}
N 960 240 1240 240 {lab=VSS}
N 1240 240 1560 240 {lab=VSS}
N 1200 360 1200 420 {lab=fine_d}
N 1200 420 1200 480 {lab=fine_d}
N 1240 390 1240 420 {lab=fine_b}
N 1240 420 1240 450 {lab=fine_b}
N 1240 360 1240 330 {lab=VDD}
N 1240 330 1240 300 {lab=VDD}
N 1240 480 1240 510 {lab=VSS}
N 1240 510 1240 540 {lab=VSS}
N 1520 360 1520 420 {lab=fine_b}
N 1520 420 1520 480 {lab=fine_b}
N 1560 390 1560 420 {lab=fine}
N 1560 420 1560 450 {lab=fine}
N 1560 360 1560 330 {lab=VDD}
N 1560 330 1560 300 {lab=VDD}
N 1560 480 1560 510 {lab=VSS}
N 1560 510 1560 540 {lab=VSS}
N 900 420 1200 420 {lab=fine_d}
N 1240 420 1310 420 {lab=fine_b}
N 1310 420 1520 420 {lab=fine_b}
N 1560 420 1860 420 {lab=fine}
N 960 300 1240 300 {lab=VDD}
N 1240 300 1560 300 {lab=VDD}
N 960 540 1240 540 {lab=VSS}
N 1240 540 1560 540 {lab=VSS}
N 1200 660 1200 720 {lab=step_d}
N 1200 720 1200 780 {lab=step_d}
N 1240 690 1240 720 {lab=step_b}
N 1240 720 1240 750 {lab=step_b}
N 1240 660 1240 630 {lab=VDD}
N 1240 630 1240 600 {lab=VDD}
N 1240 780 1240 810 {lab=VSS}
N 1240 810 1240 840 {lab=VSS}
N 1520 660 1520 720 {lab=step_b}
N 1520 720 1520 780 {lab=step_b}
N 1560 690 1560 720 {lab=step}
N 1560 720 1560 750 {lab=step}
N 1560 660 1560 630 {lab=VDD}
N 1560 630 1560 600 {lab=VDD}
N 1560 780 1560 810 {lab=VSS}
N 1560 810 1560 840 {lab=VSS}
N 900 720 1200 720 {lab=step_d}
N 1240 720 1310 720 {lab=step_b}
N 1310 720 1520 720 {lab=step_b}
N 1560 720 1860 720 {lab=step}
N 960 600 1240 600 {lab=VDD}
N 1240 600 1560 600 {lab=VDD}
N 960 840 1240 840 {lab=VSS}
N 1240 840 1560 840 {lab=VSS}
N 1200 1040 1200 1100 {lab=ready_d}
N 1200 1100 1200 1160 {lab=ready_d}
N 1240 1070 1240 1100 {lab=ready_b}
N 1240 1100 1240 1130 {lab=ready_b}
N 1240 1040 1240 1010 {lab=VDD}
N 1240 1010 1240 980 {lab=VDD}
N 1240 1160 1240 1190 {lab=VSS}
N 1240 1190 1240 1220 {lab=VSS}
N 1520 1040 1520 1100 {lab=ready_b}
N 1520 1100 1520 1160 {lab=ready_b}
N 1560 1070 1560 1100 {lab=READY}
N 1560 1100 1560 1130 {lab=READY}
N 1560 1040 1560 1010 {lab=VDD}
N 1560 1010 1560 980 {lab=VDD}
N 1560 1160 1560 1190 {lab=VSS}
N 1560 1190 1560 1220 {lab=VSS}
N 900 1100 1200 1100 {lab=ready_d}
N 1240 1100 1310 1100 {lab=ready_b}
N 1310 1100 1520 1100 {lab=ready_b}
N 1560 1100 1690 1100 {lab=READY}
N 1690 1100 1860 1100 {lab=READY}
N 960 980 1240 980 {lab=VDD}
N 1240 980 1560 980 {lab=VDD}
N 960 1220 1240 1220 {lab=VSS}
N 1240 1220 1560 1220 {lab=VSS}
N 1690 1130 1690 1100 {lab=READY}
N 1690 1190 1690 1220 {lab=VSS}
N 1560 1220 1690 1220 {lab=VSS}
N 1200 1340 1200 1400 {lab=data_d}
N 1200 1400 1200 1460 {lab=data_d}
N 1240 1370 1240 1400 {lab=data_b}
N 1240 1400 1240 1430 {lab=data_b}
N 1240 1340 1240 1310 {lab=VDD}
N 1240 1310 1240 1280 {lab=VDD}
N 1240 1460 1240 1490 {lab=VSS}
N 1240 1490 1240 1520 {lab=VSS}
N 1520 1340 1520 1400 {lab=data_b}
N 1520 1400 1520 1460 {lab=data_b}
N 1560 1370 1560 1400 {lab=DATA}
N 1560 1400 1560 1430 {lab=DATA}
N 1560 1340 1560 1310 {lab=VDD}
N 1560 1310 1560 1280 {lab=VDD}
N 1560 1460 1560 1490 {lab=VSS}
N 1560 1490 1560 1520 {lab=VSS}
N 900 1400 1200 1400 {lab=data_d}
N 1240 1400 1310 1400 {lab=data_b}
N 1310 1400 1520 1400 {lab=data_b}
N 1560 1400 1690 1400 {lab=DATA}
N 1690 1400 1860 1400 {lab=DATA}
N 960 1280 1240 1280 {lab=VDD}
N 1240 1280 1560 1280 {lab=VDD}
N 960 1520 1240 1520 {lab=VSS}
N 1240 1520 1560 1520 {lab=VSS}
N 1690 1430 1690 1400 {lab=DATA}
N 1690 1490 1690 1520 {lab=VSS}
N 1560 1520 1690 1520 {lab=VSS}
C {iopin.sym} -400 -300 0 1 {name=p187 lab=VDD}
C {iopin.sym} -400 -60 0 1 {name=p188 lab=VSS}
C {ipin.sym} -400 -180 0 0 {name=p189 lab=CLK}
C {ipin.sym} -400 120 0 0 {name=p190 lab=EN}
C {ipin.sym} -400 420 0 0 {name=p191 lab=SWING1}
C {ipin.sym} -400 720 0 0 {name=p192 lab=SWING0}
C {opin.sym} 1860 1400 0 0 {name=p193 lab=DATA}
C {opin.sym} 1860 1100 0 0 {name=p194 lab=READY}
C {opin.sym} 560 -180 0 0 {name=p195 lab=clk_core}
C {opin.sym} 560 120 0 0 {name=p196 lab=en_core}
C {opin.sym} 560 420 0 0 {name=p197 lab=swing1_core}
C {opin.sym} 560 720 0 0 {name=p198 lab=swing0_core}
C {ipin.sym} -400 1100 0 0 {name=p199 lab=dec}
C {opin.sym} 560 1100 0 0 {name=p200 lab=dec_d}
C {ipin.sym} 900 -180 0 0 {name=p201 lab=preset_d}
C {ipin.sym} 900 120 0 0 {name=p202 lab=coarse_d}
C {ipin.sym} 900 420 0 0 {name=p203 lab=fine_d}
C {ipin.sym} 900 720 0 0 {name=p204 lab=step_d}
C {ipin.sym} 900 1100 0 0 {name=p205 lab=ready_d}
C {ipin.sym} 900 1400 0 0 {name=p206 lab=data_d}
C {opin.sym} 1860 -180 0 0 {name=p207 lab=preset}
C {opin.sym} 1860 120 0 0 {name=p208 lab=coarse}
C {opin.sym} 1860 420 0 0 {name=p209 lab=fine}
C {opin.sym} 1860 720 0 0 {name=p210 lab=step}
C {sky130_fd_pr/pfet_01v8.sym} -80 -240 0 0 {name=M01p W=3 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -80 -120 0 0 {name=M01n W=1.2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 240 -240 0 0 {name=M02p W=12 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 240 -120 0 0 {name=M02n W=5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_wire.sym} 10 -180 0 0 {name=l1 lab=clk_b}
C {capa.sym} -240 -120 0 0 {name=Cw2 value=5f lvs_ignore=open}
C {capa.sym} 90 -120 0 0 {name=Cw1 value=3f lvs_ignore=open}
C {sky130_fd_pr/pfet_01v8.sym} -80 60 0 0 {name=M11p W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -80 180 0 0 {name=M11n W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 240 60 0 0 {name=M12p W=1.68 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 240 180 0 0 {name=M12n W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_wire.sym} 10 120 0 0 {name=l2 lab=en_b}
C {lab_pin.sym} -340 0 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} -340 240 0 0 {name=l4 lab=VSS}
C {capa.sym} 390 180 0 0 {name=Cw3 value=5f lvs_ignore=open}
C {sky130_fd_pr/pfet_01v8.sym} -80 360 0 0 {name=M21p W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -80 480 0 0 {name=M21n W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 240 360 0 0 {name=M22p W=1.68 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 240 480 0 0 {name=M22n W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_wire.sym} 10 420 0 0 {name=l5 lab=swing1_b}
C {lab_pin.sym} -340 300 0 0 {name=l6 lab=VDD}
C {lab_pin.sym} -340 540 0 0 {name=l7 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -80 660 0 0 {name=M31p W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -80 780 0 0 {name=M31n W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 240 660 0 0 {name=M32p W=1.68 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 240 780 0 0 {name=M32n W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_wire.sym} 10 720 0 0 {name=l8 lab=swing0_b}
C {lab_pin.sym} -340 600 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} -340 840 0 0 {name=l10 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -80 1040 0 0 {name=M41p W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -80 1160 0 0 {name=M41n W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 240 1040 0 0 {name=M42p W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 240 1160 0 0 {name=M42n W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_wire.sym} 10 1100 0 0 {name=l11 lab=dec_d_b}
C {lab_pin.sym} -340 980 0 0 {name=l12 lab=VDD}
C {lab_pin.sym} -340 1220 0 0 {name=l13 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1220 -240 0 0 {name=M51p W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1220 -120 0 0 {name=M51n W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1540 -240 0 0 {name=M52p W=1.68 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1540 -120 0 0 {name=M52n W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_wire.sym} 1310 -180 0 0 {name=l14 lab=preset_b}
C {lab_pin.sym} 960 -300 0 0 {name=l15 lab=VDD}
C {lab_pin.sym} 960 -60 0 0 {name=l16 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1220 60 0 0 {name=M61p W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1220 180 0 0 {name=M61n W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1540 60 0 0 {name=M62p W=1.68 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1540 180 0 0 {name=M62n W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_wire.sym} 1310 120 0 0 {name=l17 lab=coarse_b}
C {lab_pin.sym} 960 0 0 0 {name=l18 lab=VDD}
C {lab_pin.sym} 960 240 0 0 {name=l19 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1220 360 0 0 {name=M71p W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1220 480 0 0 {name=M71n W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1540 360 0 0 {name=M72p W=1.68 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1540 480 0 0 {name=M72n W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_wire.sym} 1310 420 0 0 {name=l20 lab=fine_b}
C {lab_pin.sym} 960 300 0 0 {name=l21 lab=VDD}
C {lab_pin.sym} 960 540 0 0 {name=l22 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1220 660 0 0 {name=M81p W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1220 780 0 0 {name=M81n W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1540 660 0 0 {name=M82p W=1.68 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1540 780 0 0 {name=M82n W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_wire.sym} 1310 720 0 0 {name=l23 lab=step_b}
C {lab_pin.sym} 960 600 0 0 {name=l24 lab=VDD}
C {lab_pin.sym} 960 840 0 0 {name=l25 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1220 1040 0 0 {name=M91p W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1220 1160 0 0 {name=M91n W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1540 1040 0 0 {name=M92p W=2.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1540 1160 0 0 {name=M92n W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_wire.sym} 1310 1100 0 0 {name=l26 lab=ready_b}
C {lab_pin.sym} 960 980 0 0 {name=l27 lab=VDD}
C {lab_pin.sym} 960 1220 0 0 {name=l28 lab=VSS}
C {capa.sym} 1690 1160 0 0 {name=Cw4 value=5f lvs_ignore=open}
C {sky130_fd_pr/pfet_01v8.sym} 1220 1340 0 0 {name=M101p W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1220 1460 0 0 {name=M101n W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1540 1340 0 0 {name=M102p W=2.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1540 1460 0 0 {name=M102n W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_wire.sym} 1310 1400 0 0 {name=l29 lab=data_b}
C {lab_pin.sym} 960 1280 0 0 {name=l30 lab=VDD}
C {lab_pin.sym} 960 1520 0 0 {name=l31 lab=VSS}
C {capa.sym} 1690 1460 0 0 {name=Cw5 value=5f lvs_ignore=open}
