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
T {wire estimate} 435 1095 0 0 0.2 0.2 {}
T {minimum pin load} -120 1155 0 0 0.2 0.2 {}
T {about 20 fF of enable gates} 200 1155 0 0 0.2 0.2 {}
T {minimum pin load} -120 1455 0 0 0.2 0.2 {}
T {code switches, static} 200 1455 0 0 0.2 0.2 {}
T {minimum pin load} -120 1755 0 0 0.2 0.2 {}
T {code switches, static} 200 1755 0 0 0.2 0.2 {}
T {Decision receiver} -400 1820 0 0 0.4 0.4 {}
T {one small gate on dec} -120 2135 0 0 0.2 0.2 {}
T {logic input only} 200 2135 0 0 0.2 0.2 {}
T {The buffered copies end in _core because SPICE names ignore case, and clk would otherwise be the same node as CLK.} -400 2240 0 0 0.2 0.2 {}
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
T {wire estimate} -195 -105 0 0 0.2 0.2 {}
T {wire estimate} 445 -105 0 0 0.2 0.2 {}
T {NAND of CLK and en_clk. With en_clk low the
pin moves no node behind its gates, where a
plain inverter would draw 0.6 uA at tt and
1.8 uA at ff_hot from the running clock.} 20 -80 0 0 0.2 0.2 {}
T {holds clk_b high while off} 180 -275 0 0 0.2 0.2 {}
T {80 fF of clock gates and wire, edges 130 ps at tt} 470 -30 0 0 0.2 0.2 {}
T {Clock enable} -400 80 0 0 0.4 0.4 {}
T {en_core is sampled while CLK is low and held while it is high, so en_clk changes only between pulses
and every clk_core pulse is a whole high phase of CLK, whichever phase EN rises in.} -400 650 0 0 0.2 0.2 {}
T {The feedback closes while CLK is high, so a sample caught on the rising edge resolves within a
nanosecond and the first pulse starts at most that late. No node toggles while en_core is steady.} -400 700 0 0 0.2 0.2 {}
T {minimum} -280 470 0 0 0.2 0.2 {}
T {Every pfet of this block that can sit off with the whole supply across it while EN is low is drawn at L = 0.18 um
and 1.3 times the width it had at 0.15 um, which keeps its drive at ss_cold. At 85 C the ff model leaks about
50 nA/um at L = 0.15 um and 2.5 nA/um at 0.18 um.} -400 750 0 0 0.2 0.2 {}
T {pull-up twice minimum,
stronger than the feedback
pfet at ss_cold} 60 470 0 0 0.2 0.2 {}
T {minimum} 240 470 0 0 0.2 0.2 {}
T {minimum} 460 540 0 0 0.2 0.2 {}
T {minimum, drives
the NAND} 680 450 0 0 0.2 0.2 {}
N -100 960 -100 1020 {lab=EN}
N -100 1020 -100 1080 {lab=EN}
N -60 990 -60 1020 {lab=en_b}
N -60 1020 -60 1050 {lab=en_b}
N -60 960 -60 930 {lab=VDD}
N -60 930 -60 900 {lab=VDD}
N -60 1080 -60 1110 {lab=VSS}
N -60 1110 -60 1140 {lab=VSS}
N 220 960 220 1020 {lab=en_b}
N 220 1020 220 1080 {lab=en_b}
N 260 990 260 1020 {lab=en_core}
N 260 1020 260 1050 {lab=en_core}
N 260 960 260 930 {lab=VDD}
N 260 930 260 900 {lab=VDD}
N 260 1080 260 1110 {lab=VSS}
N 260 1110 260 1140 {lab=VSS}
N -400 1020 -100 1020 {lab=EN}
N -60 1020 10 1020 {lab=en_b}
N 10 1020 220 1020 {lab=en_b}
N 260 1020 390 1020 {lab=en_core}
N 390 1020 560 1020 {lab=en_core}
N -340 900 -60 900 {lab=VDD}
N -60 900 260 900 {lab=VDD}
N -340 1140 -60 1140 {lab=VSS}
N -60 1140 260 1140 {lab=VSS}
N 390 1050 390 1020 {lab=en_core}
N 390 1110 390 1140 {lab=VSS}
N 260 1140 390 1140 {lab=VSS}
N -100 1260 -100 1320 {lab=SWING1}
N -100 1320 -100 1380 {lab=SWING1}
N -60 1290 -60 1320 {lab=swing1_b}
N -60 1320 -60 1350 {lab=swing1_b}
N -60 1260 -60 1230 {lab=VDD}
N -60 1230 -60 1200 {lab=VDD}
N -60 1380 -60 1410 {lab=VSS}
N -60 1410 -60 1440 {lab=VSS}
N 220 1260 220 1320 {lab=swing1_b}
N 220 1320 220 1380 {lab=swing1_b}
N 260 1290 260 1320 {lab=swing1_core}
N 260 1320 260 1350 {lab=swing1_core}
N 260 1260 260 1230 {lab=VDD}
N 260 1230 260 1200 {lab=VDD}
N 260 1380 260 1410 {lab=VSS}
N 260 1410 260 1440 {lab=VSS}
N -400 1320 -100 1320 {lab=SWING1}
N -60 1320 10 1320 {lab=swing1_b}
N 10 1320 220 1320 {lab=swing1_b}
N 260 1320 560 1320 {lab=swing1_core}
N -340 1200 -60 1200 {lab=VDD}
N -60 1200 260 1200 {lab=VDD}
N -340 1440 -60 1440 {lab=VSS}
N -60 1440 260 1440 {lab=VSS}
N -100 1560 -100 1620 {lab=SWING0}
N -100 1620 -100 1680 {lab=SWING0}
N -60 1590 -60 1620 {lab=swing0_b}
N -60 1620 -60 1650 {lab=swing0_b}
N -60 1560 -60 1530 {lab=VDD}
N -60 1530 -60 1500 {lab=VDD}
N -60 1680 -60 1710 {lab=VSS}
N -60 1710 -60 1740 {lab=VSS}
N 220 1560 220 1620 {lab=swing0_b}
N 220 1620 220 1680 {lab=swing0_b}
N 260 1590 260 1620 {lab=swing0_core}
N 260 1620 260 1650 {lab=swing0_core}
N 260 1560 260 1530 {lab=VDD}
N 260 1530 260 1500 {lab=VDD}
N 260 1680 260 1710 {lab=VSS}
N 260 1710 260 1740 {lab=VSS}
N -400 1620 -100 1620 {lab=SWING0}
N -60 1620 10 1620 {lab=swing0_b}
N 10 1620 220 1620 {lab=swing0_b}
N 260 1620 560 1620 {lab=swing0_core}
N -340 1500 -60 1500 {lab=VDD}
N -60 1500 260 1500 {lab=VDD}
N -340 1740 -60 1740 {lab=VSS}
N -60 1740 260 1740 {lab=VSS}
N -100 1940 -100 2000 {lab=dec}
N -100 2000 -100 2060 {lab=dec}
N -60 1970 -60 2000 {lab=dec_d_b}
N -60 2000 -60 2030 {lab=dec_d_b}
N -60 1940 -60 1910 {lab=VDD}
N -60 1910 -60 1880 {lab=VDD}
N -60 2060 -60 2090 {lab=VSS}
N -60 2090 -60 2120 {lab=VSS}
N 220 1940 220 2000 {lab=dec_d_b}
N 220 2000 220 2060 {lab=dec_d_b}
N 260 1970 260 2000 {lab=dec_d}
N 260 2000 260 2030 {lab=dec_d}
N 260 1940 260 1910 {lab=VDD}
N 260 1910 260 1880 {lab=VDD}
N 260 2060 260 2090 {lab=VSS}
N 260 2090 260 2120 {lab=VSS}
N -400 2000 -100 2000 {lab=dec}
N -60 2000 10 2000 {lab=dec_d_b}
N 10 2000 220 2000 {lab=dec_d_b}
N 260 2000 560 2000 {lab=dec_d}
N -340 1880 -60 1880 {lab=VDD}
N -60 1880 260 1880 {lab=VDD}
N -340 2120 -60 2120 {lab=VSS}
N -60 2120 260 2120 {lab=VSS}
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
N -400 -300 -60 -300 {lab=VDD}
N -60 -300 160 -300 {lab=VDD}
N 160 -300 560 -300 {lab=VDD}
N -60 -270 -60 -300 {lab=VDD}
N -60 -240 -60 -270 {lab=VDD}
N -60 -210 -60 -180 {lab=clk_b}
N 160 -270 160 -300 {lab=VDD}
N 160 -240 160 -270 {lab=VDD}
N 160 -210 160 -180 {lab=clk_b}
N 120 -240 90 -240 {lab=en_clk}
N -60 -180 160 -180 {lab=clk_b}
N 160 -180 400 -180 {lab=clk_b}
N 400 -180 520 -180 {lab=clk_b}
N -60 -180 -60 -150 {lab=clk_b}
N -60 -120 -20 -120 {lab=VSS}
N -60 -90 -60 -70 {lab=clk_stack}
N -60 -70 -60 -50 {lab=clk_stack}
N -60 -20 -60 10 {lab=VSS}
N -60 10 -60 40 {lab=VSS}
N -100 -20 -130 -20 {lab=en_clk}
N -400 -180 -240 -180 {lab=CLK}
N -240 -180 -100 -180 {lab=CLK}
N -100 -240 -100 -180 {lab=CLK}
N -100 -180 -100 -120 {lab=CLK}
N -240 -150 -240 -180 {lab=CLK}
N -240 -90 -240 40 {lab=VSS}
N 400 -150 400 -180 {lab=clk_b}
N 400 -90 400 40 {lab=VSS}
N 520 -240 520 -180 {lab=clk_b}
N 520 -180 520 -120 {lab=clk_b}
N 560 -210 560 -180 {lab=clk_core}
N 560 -180 560 -150 {lab=clk_core}
N 560 -240 560 -270 {lab=VDD}
N 560 -270 560 -300 {lab=VDD}
N 560 -120 560 -90 {lab=VSS}
N 560 -90 560 40 {lab=VSS}
N 560 -180 660 -180 {lab=clk_core}
N -400 40 -240 40 {lab=VSS}
N -240 40 -60 40 {lab=VSS}
N -60 40 400 40 {lab=VSS}
N 400 40 560 40 {lab=VSS}
N -340 160 -180 160 {lab=VDD}
N -180 160 40 160 {lab=VDD}
N 40 160 220 160 {lab=VDD}
N 220 160 400 160 {lab=VDD}
N 400 160 660 160 {lab=VDD}
N -340 620 -180 620 {lab=VSS}
N -180 620 40 620 {lab=VSS}
N 40 620 220 620 {lab=VSS}
N 220 620 400 620 {lab=VSS}
N 400 620 660 620 {lab=VSS}
N -180 160 -180 190 {lab=VDD}
N -180 220 -180 190 {lab=VDD}
N -180 250 -180 280 {lab=en_stack_1}
N -180 310 -140 310 {lab=VDD}
N -180 340 -180 370 {lab=en_sample_b}
N -180 370 -180 400 {lab=en_sample_b}
N -180 430 -180 460 {lab=VSS}
N -180 460 -180 620 {lab=VSS}
N -220 220 -260 220 {lab=CLK}
N -220 310 -220 370 {lab=en_core}
N -220 370 -220 430 {lab=en_core}
N -320 370 -220 370 {lab=en_core}
N -180 370 0 370 {lab=en_sample_b}
N 40 160 40 190 {lab=VDD}
N 40 220 40 190 {lab=VDD}
N 40 250 40 280 {lab=en_stack_2}
N 40 310 80 310 {lab=VDD}
N 40 340 40 370 {lab=en_held}
N 40 370 40 400 {lab=en_held}
N 40 430 40 460 {lab=VSS}
N 40 460 40 620 {lab=VSS}
N 0 220 -40 220 {lab=CLK}
N 0 310 0 370 {lab=en_sample_b}
N 0 370 0 430 {lab=en_sample_b}
N 40 370 180 370 {lab=en_held}
N 220 280 220 160 {lab=VDD}
N 220 310 220 280 {lab=VDD}
N 220 340 220 370 {lab=en_held_b}
N 220 370 220 400 {lab=en_held_b}
N 220 430 220 460 {lab=VSS}
N 220 460 220 620 {lab=VSS}
N 180 310 180 370 {lab=en_held}
N 180 370 180 430 {lab=en_held}
N 220 370 360 370 {lab=en_held_b}
N 360 370 620 370 {lab=en_held_b}
N 400 220 400 160 {lab=VDD}
N 400 250 400 220 {lab=VDD}
N 400 280 440 280 {lab=en_held}
N 400 430 440 430 {lab=en_held}
N 400 460 440 460 {lab=VSS}
N 400 490 400 520 {lab=en_keep}
N 400 550 400 580 {lab=VSS}
N 400 580 400 620 {lab=VSS}
N 360 250 360 370 {lab=en_held_b}
N 360 370 360 460 {lab=en_held_b}
N 360 550 320 550 {lab=CLK}
N 660 280 660 160 {lab=VDD}
N 660 310 660 280 {lab=VDD}
N 660 340 660 370 {lab=en_clk}
N 660 370 660 400 {lab=en_clk}
N 660 430 660 460 {lab=VSS}
N 660 460 660 620 {lab=VSS}
N 620 310 620 370 {lab=en_held_b}
N 620 370 620 430 {lab=en_held_b}
N 660 370 700 370 {lab=en_clk}
C {iopin.sym} -400 -300 0 1 {name=p187 lab=VDD}
C {iopin.sym} -400 40 0 1 {name=p188 lab=VSS}
C {ipin.sym} -400 -180 0 0 {name=p189 lab=CLK}
C {ipin.sym} -400 1020 0 0 {name=p190 lab=EN}
C {ipin.sym} -400 1320 0 0 {name=p191 lab=SWING1}
C {ipin.sym} -400 1620 0 0 {name=p192 lab=SWING0}
C {opin.sym} 1860 1400 0 0 {name=p193 lab=DATA}
C {opin.sym} 1860 1100 0 0 {name=p194 lab=READY}
C {opin.sym} 660 -180 0 0 {name=p195 lab=clk_core}
C {opin.sym} 560 1020 0 0 {name=p196 lab=en_core}
C {opin.sym} 560 1320 0 0 {name=p197 lab=swing1_core}
C {opin.sym} 560 1620 0 0 {name=p198 lab=swing0_core}
C {ipin.sym} -400 2000 0 0 {name=p199 lab=dec}
C {opin.sym} 560 2000 0 0 {name=p200 lab=dec_d}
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
C {sky130_fd_pr/pfet_01v8.sym} -80 960 0 0 {name=M11p W=1.1 L=0.18 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -80 1080 0 0 {name=M11n W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 240 960 0 0 {name=M12p W=2.2 L=0.18 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 240 1080 0 0 {name=M12n W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_wire.sym} 10 1020 0 0 {name=l2 lab=en_b}
C {lab_pin.sym} -340 900 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} -340 1140 0 0 {name=l4 lab=VSS}
C {capa.sym} 390 1080 0 0 {name=Cw3 value=5f lvs_ignore=open}
C {sky130_fd_pr/pfet_01v8.sym} -80 1260 0 0 {name=M21p W=1.1 L=0.18 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -80 1380 0 0 {name=M21n W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 240 1260 0 0 {name=M22p W=2.2 L=0.18 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 240 1380 0 0 {name=M22n W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_wire.sym} 10 1320 0 0 {name=l5 lab=swing1_b}
C {lab_pin.sym} -340 1200 0 0 {name=l6 lab=VDD}
C {lab_pin.sym} -340 1440 0 0 {name=l7 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -80 1560 0 0 {name=M31p W=1.1 L=0.18 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -80 1680 0 0 {name=M31n W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 240 1560 0 0 {name=M32p W=2.2 L=0.18 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 240 1680 0 0 {name=M32n W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_wire.sym} 10 1620 0 0 {name=l8 lab=swing0_b}
C {lab_pin.sym} -340 1500 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} -340 1740 0 0 {name=l10 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -80 1940 0 0 {name=M41p W=1.1 L=0.18 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -80 2060 0 0 {name=M41n W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 240 1940 0 0 {name=M42p W=1.1 L=0.18 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 240 2060 0 0 {name=M42n W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_wire.sym} 10 2000 0 0 {name=l11 lab=dec_d_b}
C {lab_pin.sym} -340 1880 0 0 {name=l12 lab=VDD}
C {lab_pin.sym} -340 2120 0 0 {name=l13 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1220 -240 0 0 {name=M51p W=1.1 L=0.18 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1220 -120 0 0 {name=M51n W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1540 -240 0 0 {name=M52p W=2.2 L=0.18 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1540 -120 0 0 {name=M52n W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_wire.sym} 1310 -180 0 0 {name=l14 lab=preset_b}
C {lab_pin.sym} 960 -300 0 0 {name=l15 lab=VDD}
C {lab_pin.sym} 960 -60 0 0 {name=l16 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1220 60 0 0 {name=M61p W=1.1 L=0.18 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1220 180 0 0 {name=M61n W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1540 60 0 0 {name=M62p W=2.2 L=0.18 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1540 180 0 0 {name=M62n W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_wire.sym} 1310 120 0 0 {name=l17 lab=coarse_b}
C {lab_pin.sym} 960 0 0 0 {name=l18 lab=VDD}
C {lab_pin.sym} 960 240 0 0 {name=l19 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1220 360 0 0 {name=M71p W=1.1 L=0.18 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1220 480 0 0 {name=M71n W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1540 360 0 0 {name=M72p W=2.2 L=0.18 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1540 480 0 0 {name=M72n W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_wire.sym} 1310 420 0 0 {name=l20 lab=fine_b}
C {lab_pin.sym} 960 300 0 0 {name=l21 lab=VDD}
C {lab_pin.sym} 960 540 0 0 {name=l22 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1220 660 0 0 {name=M81p W=1.1 L=0.18 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1220 780 0 0 {name=M81n W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1540 660 0 0 {name=M82p W=2.2 L=0.18 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1540 780 0 0 {name=M82n W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_wire.sym} 1310 720 0 0 {name=l23 lab=step_b}
C {lab_pin.sym} 960 600 0 0 {name=l24 lab=VDD}
C {lab_pin.sym} 960 840 0 0 {name=l25 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1220 1040 0 0 {name=M91p W=1.1 L=0.18 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1220 1160 0 0 {name=M91n W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1540 1040 0 0 {name=M92p W=3.3 L=0.18 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1540 1160 0 0 {name=M92n W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_wire.sym} 1310 1100 0 0 {name=l26 lab=ready_b}
C {lab_pin.sym} 960 980 0 0 {name=l27 lab=VDD}
C {lab_pin.sym} 960 1220 0 0 {name=l28 lab=VSS}
C {capa.sym} 1690 1160 0 0 {name=Cw4 value=5f lvs_ignore=open}
C {sky130_fd_pr/pfet_01v8.sym} 1220 1340 0 0 {name=M101p W=1.1 L=0.18 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1220 1460 0 0 {name=M101n W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1540 1340 0 0 {name=M102p W=3.3 L=0.18 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1540 1460 0 0 {name=M102n W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_wire.sym} 1310 1400 0 0 {name=l29 lab=data_b}
C {lab_pin.sym} 960 1280 0 0 {name=l30 lab=VDD}
C {lab_pin.sym} 960 1520 0 0 {name=l31 lab=VSS}
C {capa.sym} 1690 1460 0 0 {name=Cw5 value=5f lvs_ignore=open}
C {sky130_fd_pr/pfet_01v8.sym} -80 -240 0 0 {name=M01p W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 140 -240 0 0 {name=M03p W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -80 -120 0 0 {name=M01n W=3.2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -80 -20 0 0 {name=M03n W=3.2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 540 -240 0 0 {name=M02p W=16 L=0.18 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 540 -120 0 0 {name=M02n W=5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {capa.sym} -240 -120 0 0 {name=Cw2 value=5f lvs_ignore=open}
C {capa.sym} 400 -120 0 0 {name=Cw1 value=3f lvs_ignore=open}
C {lab_pin.sym} 90 -240 0 0 {name=l32 lab=en_clk}
C {lab_pin.sym} -20 -120 0 1 {name=l33 lab=VSS}
C {lab_pin.sym} -130 -20 0 0 {name=l34 lab=en_clk}
C {lab_wire.sym} -60 -70 0 0 {name=l35 lab=clk_stack}
C {lab_wire.sym} 400 -180 0 0 {name=l36 lab=clk_b}
C {sky130_fd_pr/pfet_01v8.sym} -200 220 0 0 {name=ML1p W=1.1 L=0.18 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -200 310 0 0 {name=ML2p W=1.1 L=0.18 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -200 430 0 0 {name=ML2n W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 20 220 0 0 {name=ML3p W=2.2 L=0.18 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 20 310 0 0 {name=ML4p W=2.2 L=0.18 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 20 430 0 0 {name=ML4n W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 200 310 0 0 {name=ML5p W=1.1 L=0.18 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 200 430 0 0 {name=ML5n W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 380 250 0 0 {name=ML6p W=0.55 L=0.18 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 380 460 0 0 {name=ML6n W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 380 550 0 0 {name=ML7n W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 640 310 0 0 {name=ML8p W=1.1 L=0.18 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 640 430 0 0 {name=ML8n W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -340 160 0 0 {name=l37 lab=VDD}
C {lab_pin.sym} -340 620 0 0 {name=l38 lab=VSS}
C {lab_pin.sym} -260 220 0 0 {name=l39 lab=CLK}
C {lab_pin.sym} -140 310 0 1 {name=l40 lab=VDD}
C {lab_pin.sym} -320 370 0 0 {name=l41 lab=en_core}
C {lab_wire.sym} -180 370 0 0 {name=l42 lab=en_sample_b}
C {lab_pin.sym} -40 220 0 0 {name=l43 lab=CLK}
C {lab_pin.sym} 80 310 0 1 {name=l44 lab=VDD}
C {lab_wire.sym} 40 370 0 0 {name=l45 lab=en_held}
C {lab_wire.sym} 220 370 0 0 {name=l46 lab=en_held_b}
C {lab_pin.sym} 440 280 0 1 {name=l47 lab=en_held}
C {lab_pin.sym} 440 430 0 1 {name=l48 lab=en_held}
C {lab_pin.sym} 440 460 0 1 {name=l49 lab=VSS}
C {lab_pin.sym} 320 550 0 0 {name=l50 lab=CLK}
C {lab_wire.sym} 400 490 0 0 {name=l51 lab=en_keep}
C {lab_pin.sym} 700 370 0 1 {name=l52 lab=en_clk}
C {lab_wire.sym} -180 250 0 0 {name=l53 lab=en_stack_1}
C {lab_wire.sym} 40 250 0 0 {name=l54 lab=en_stack_2}
