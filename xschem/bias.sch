v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {==================================================================
bias.sch     Constant-gm bias, start-up and supply monitor
==================================================================} -420 -620 0 0 0.3 0.3 {}
T {Enable} -250 -420 0 0 0.4 0.4 {}
T {minimum, drives four gates} -210 120 0 0 0.2 0.2 {}
T {Beta multiplier} 100 -420 0 0 0.4 0.4 {}
T {vbp unit itself, so Iu is the loop current} 340 -370 0 0 0.2 0.2 {}
T {unit copy into MN1} 650 -275 0 0 0.2 0.2 {}
T {K = 8 fingers of MN1} 60 -105 0 0 0.2 0.2 {}
T {gm/Id about 19/V at 5 uA, near weak inversion} 620 145 0 0 0.2 0.2 {}
T {15.7 kOhm for Iu = 5 uA at tt, gm R of MN1 about 1.5} 300 120 0 0 0.2 0.2 {}
T {drawn as two strips in series: 2 x 22.92 um gives the 15.65 kOhm
of one 47 um strip at tt within 0.02 %, heads included} 300 145 0 0 0.2 0.2 {}
T {vbp to VDD while off} 70 -280 0 0 0.2 0.2 {}
T {holds the core at zero current while off} 910 -50 0 0 0.2 0.2 {}
T {vbn diode} 1240 -420 0 0 0.4 0.4 {}
T {unit copy of Iu} 1360 -280 0 0 0.2 0.2 {}
T {vbn unit as a diode} 1260 120 0 0 0.2 0.2 {}
T {vbn to VSS while off} 1530 -50 0 0 0.2 0.2 {}
T {Start-up} 1740 -420 0 0 0.4 0.4 {}
T {long pull-up, 0.6 to 1.7 uA, released once the core passes it} 1860 -280 0 0 0.2 0.2 {}
T {copy of MN1, sinks Iu once the core runs} 1650 120 0 0 0.2 0.2 {}
T {no kick while off} 2030 -50 0 0 0.2 0.2 {}
T {L=2 limits the kick to tens of uA, so the overshoot stays near 3x} 2100 120 0 0 0.2 0.2 {}
T {The kick is a level, not an edge, so the core also leaves zero current on a supply ramp with en high.} 1650 150 0 0 0.2 0.2 {}
T {bias_ok timer} 2640 -420 0 0 0.4 0.4 {}
T {quarter unit, charges C1 with Iu/4} 2760 -280 0 0 0.2 0.2 {}
T {0.5 pF: bias_ok 100 to 230 ns after the current settles (180 to 360 ns after en),
within SETTLE's 8 cycles, and over 0.1 us after a pull-up of the IREF pin ends} 2680 120 0 0 0.2 0.2 {}
T {reset while kicking} 2880 145 0 0 0.2 0.2 {}
T {reset while off} 3100 145 0 0 0.2 0.2 {}
T {minimum} 3340 120 0 0 0.2 0.2 {}
T {drives the logic input. L = 0.18 um, because
at 0.15 um it leaks 50 nA/um at ff_hot while off} 3620 120 0 0 0.2 0.2 {}
T {Supply monitor} -400 230 0 0 0.4 0.4 {}
T {MN11 trips near the current where its Vgs is the same at tt, ss_cold and ff_hot (about 1.18 V).} -400 280 0 0 0.2 0.2 {}
T {The divider sets the trip near VDD = 1.39 V (1.24 to 1.52 V over the crossed corners), and MP7 shorts R20 once supply_ok is high.} -400 305 0 0 0.2 0.2 {}
T {hysteresis switch} -240 520 0 0 0.2 0.2 {}
T {hysteresis, about 50 mV} 280 500 0 0 0.2 0.2 {}
T {upper divider, ratio trim} -50 630 0 0 0.2 0.2 {}
T {lower divider, 47 kOhm units} 260 1160 0 0 0.2 0.2 {}
T {load, sets the trip current near 2 uA} 890 360 0 0 0.2 0.2 {}
T {W/L 0.05, so the common-Vgs current is small} 1200 1330 0 0 0.2 0.2 {}
T {long, so its threshold mismatch moves the trip by 5 mV rms, not 22} 1460 1520 0 0 0.2 0.2 {}
T {strong pfet, output high below 1 V} 1780 1545 0 0 0.2 0.2 {}
T {strong nfet, supply_ok low below 1 V} 2080 1520 0 0 0.2 0.2 {}
T {wire estimate} -60 1520 0 0 0.2 0.2 {}
T {bias.sch     Constant-gm bias, start-up, bias_ok and power-on reset} -400 -480 0 0 0.4 0.4 {}
T {MP8 opens the divider and the hysteresis switch while en is low, so the monitor draws nothing and supply_ok
stays low. L = 0.25 um keeps its leakage near 30 pA at ff_hot. Its 12 um adds about 0.6 kOhm to the 600 kOhm
divider, and R21 is 1 um shorter to make up for it.} -400 335 0 0 0.2 0.2 {}
N -170 -200 -170 -140 {lab=en}
N -170 -140 -170 -80 {lab=en}
N -400 -140 -170 -140 {lab=en}
N -130 -170 -130 -140 {lab=en_b}
N -130 -140 -130 -110 {lab=en_b}
N -130 -140 -10 -140 {lab=en_b}
N -130 -200 -130 -230 {lab=VDD}
N -130 -230 -130 -320 {lab=VDD}
N -130 -80 -130 -50 {lab=VSS}
N -130 -50 -130 100 {lab=VSS}
N 420 -230 460 -230 {lab=vbp}
N 460 -230 580 -230 {lab=vbp}
N 460 -230 460 -180 {lab=vbp}
N 460 -180 380 -180 {lab=vbp}
N 380 -200 380 -180 {lab=vbp}
N 380 -180 380 -150 {lab=vbp}
N 380 -150 380 -120 {lab=vbp}
N 420 -90 540 -90 {lab=core_gate}
N 540 -90 580 -90 {lab=core_gate}
N 540 -90 540 -140 {lab=core_gate}
N 540 -140 620 -140 {lab=core_gate}
N 620 -200 620 -140 {lab=core_gate}
N 620 -140 620 -120 {lab=core_gate}
N 380 -60 380 -40 {lab=core_source}
N 380 -40 380 -20 {lab=core_source}
N 360 70 320 70 {lab=VSS}
N 360 10 320 10 {lab=VSS}
N 380 -90 280 -90 {lab=VSS}
N 620 -90 620 -60 {lab=VSS}
N 620 -60 620 100 {lab=VSS}
N 380 -230 380 -260 {lab=VDD}
N 380 -260 380 -320 {lab=VDD}
N 620 -230 620 -260 {lab=VDD}
N 620 -260 620 -320 {lab=VDD}
N 200 -180 340 -180 {lab=vbp}
N 340 -180 380 -180 {lab=vbp}
N 200 -210 200 -240 {lab=VDD}
N 200 -240 200 -320 {lab=VDD}
N 160 -210 120 -210 {lab=en}
N 620 -140 700 -140 {lab=core_gate}
N 700 -140 860 -140 {lab=core_gate}
N 860 -140 860 -120 {lab=core_gate}
N 900 -90 940 -90 {lab=en_b}
N 860 -90 860 -60 {lab=VSS}
N 860 -60 860 100 {lab=VSS}
N 1280 -230 1240 -230 {lab=vbp}
N 1320 -200 1320 -160 {lab=vbn}
N 1320 -160 1320 -140 {lab=vbn}
N 1320 -140 1320 -120 {lab=vbn}
N 1280 -90 1280 -140 {lab=vbn}
N 1280 -140 1320 -140 {lab=vbn}
N 1320 -160 1420 -160 {lab=vbn}
N 1420 -160 1480 -160 {lab=vbn}
N 1480 -160 1480 -120 {lab=vbn}
N 1520 -90 1560 -90 {lab=en_b}
N 1320 -230 1320 -260 {lab=VDD}
N 1320 -260 1320 -320 {lab=VDD}
N 1320 -90 1320 -60 {lab=VSS}
N 1320 -60 1320 100 {lab=VSS}
N 1480 -90 1480 -60 {lab=VSS}
N 1480 -60 1480 100 {lab=VSS}
N 1780 -230 1740 -230 {lab=en_b}
N 1820 -200 1820 -150 {lab=kick}
N 1820 -150 1820 -120 {lab=kick}
N 1820 -150 1980 -150 {lab=kick}
N 1980 -150 1980 -120 {lab=kick}
N 1980 -150 2120 -150 {lab=kick}
N 2120 -150 2180 -150 {lab=kick}
N 2180 -150 2180 -90 {lab=kick}
N 2180 -90 2240 -90 {lab=kick}
N 1780 -90 1740 -90 {lab=core_gate}
N 2020 -90 2060 -90 {lab=en_b}
N 2280 -120 2280 -160 {lab=vbp}
N 1820 -230 1820 -260 {lab=VDD}
N 1820 -260 1820 -320 {lab=VDD}
N 1820 -90 1820 -60 {lab=VSS}
N 1820 -60 1820 100 {lab=VSS}
N 1980 -90 1980 -60 {lab=VSS}
N 1980 -60 1980 100 {lab=VSS}
N 2280 -90 2280 -60 {lab=VSS}
N 2280 -60 2280 100 {lab=VSS}
N 2680 -230 2640 -230 {lab=vbp}
N 2720 -200 2720 -150 {lab=timer}
N 2720 -150 2720 -60 {lab=timer}
N 2720 0 2720 100 {lab=VSS}
N 2720 -150 2820 -150 {lab=timer}
N 2820 -150 2920 -150 {lab=timer}
N 2920 -150 2920 -120 {lab=timer}
N 2920 -150 3120 -150 {lab=timer}
N 3120 -150 3120 -120 {lab=timer}
N 2880 -90 2840 -90 {lab=kick}
N 3080 -90 3040 -90 {lab=en_b}
N 2720 -230 2720 -260 {lab=VDD}
N 2720 -260 2720 -320 {lab=VDD}
N 2920 -90 2920 -60 {lab=VSS}
N 2920 -60 2920 100 {lab=VSS}
N 3120 -90 3120 -60 {lab=VSS}
N 3120 -60 3120 100 {lab=VSS}
N 3360 -210 3360 -150 {lab=timer}
N 3360 -150 3360 -90 {lab=timer}
N 3400 -180 3400 -150 {lab=timer_b}
N 3400 -150 3400 -120 {lab=timer_b}
N 3400 -210 3400 -240 {lab=VDD}
N 3400 -240 3400 -320 {lab=VDD}
N 3400 -90 3400 -60 {lab=VSS}
N 3400 -60 3400 100 {lab=VSS}
N 3640 -210 3640 -150 {lab=timer_b}
N 3640 -150 3640 -90 {lab=timer_b}
N 3680 -180 3680 -150 {lab=bias_ok}
N 3680 -150 3680 -120 {lab=bias_ok}
N 3680 -210 3680 -240 {lab=VDD}
N 3680 -240 3680 -320 {lab=VDD}
N 3680 -90 3680 -60 {lab=VSS}
N 3680 -60 3680 100 {lab=VSS}
N 3120 -150 3240 -150 {lab=timer}
N 3240 -150 3360 -150 {lab=timer}
N 3400 -150 3520 -150 {lab=timer_b}
N 3520 -150 3640 -150 {lab=timer_b}
N 3680 -150 3950 -150 {lab=bias_ok}
N -400 -320 -130 -320 {lab=VDD}
N -130 -320 200 -320 {lab=VDD}
N 200 -320 380 -320 {lab=VDD}
N 380 -320 620 -320 {lab=VDD}
N 620 -320 1320 -320 {lab=VDD}
N 1320 -320 1820 -320 {lab=VDD}
N 1820 -320 2720 -320 {lab=VDD}
N 2720 -320 3400 -320 {lab=VDD}
N 3400 -320 3680 -320 {lab=VDD}
N -400 100 -130 100 {lab=VSS}
N -130 100 380 100 {lab=VSS}
N 380 100 620 100 {lab=VSS}
N 620 100 860 100 {lab=VSS}
N 860 100 1320 100 {lab=VSS}
N 1320 100 1480 100 {lab=VSS}
N 1480 100 1820 100 {lab=VSS}
N 1820 100 1980 100 {lab=VSS}
N 1980 100 2280 100 {lab=VSS}
N 2280 100 2720 100 {lab=VSS}
N 2720 100 2920 100 {lab=VSS}
N 2920 100 3120 100 {lab=VSS}
N 3120 100 3240 100 {lab=VSS}
N 3240 100 3400 100 {lab=VSS}
N 3400 100 3680 100 {lab=VSS}
N -180 460 -80 460 {lab=monitor_supply}
N -80 460 -40 460 {lab=monitor_supply}
N -40 460 -40 440 {lab=monitor_supply}
N -40 440 200 440 {lab=monitor_supply}
N -180 430 -180 400 {lab=VDD}
N -220 430 -260 430 {lab=en_b}
N 200 500 200 520 {lab=monitor_top}
N 200 520 200 540 {lab=monitor_top}
N 200 600 200 620 {lab=divider_1}
N 200 620 200 640 {lab=divider_1}
N 200 700 200 720 {lab=monitor_tap}
N 200 720 200 740 {lab=monitor_tap}
N 200 800 200 820 {lab=divider_11}
N 200 820 200 840 {lab=divider_11}
N 200 900 200 920 {lab=divider_12}
N 200 920 200 940 {lab=divider_12}
N 200 1000 200 1020 {lab=divider_13}
N 200 1020 200 1040 {lab=divider_13}
N 220 470 220 570 {lab=VSS}
N 220 570 220 670 {lab=VSS}
N 220 670 220 770 {lab=VSS}
N 220 770 220 870 {lab=VSS}
N 220 870 220 970 {lab=VSS}
N 220 970 220 1070 {lab=VSS}
N 220 470 260 470 {lab=VSS}
N 200 1100 200 1140 {lab=divider_14}
N 200 1140 330 1140 {lab=divider_14}
N 330 1140 460 1140 {lab=divider_14}
N 460 1140 460 1100 {lab=divider_14}
N 460 1040 460 1020 {lab=divider_15}
N 460 1020 460 1000 {lab=divider_15}
N 460 940 460 920 {lab=divider_16}
N 460 920 460 900 {lab=divider_16}
N 460 840 460 820 {lab=divider_17}
N 460 820 460 800 {lab=divider_17}
N 480 1070 480 970 {lab=VSS}
N 480 970 480 870 {lab=VSS}
N 480 870 480 770 {lab=VSS}
N 480 1070 520 1070 {lab=VSS}
N 460 740 590 740 {lab=divider_18}
N 590 740 720 740 {lab=divider_18}
N 720 800 720 820 {lab=divider_19}
N 720 820 720 840 {lab=divider_19}
N 720 900 720 920 {lab=divider_20}
N 720 920 720 940 {lab=divider_20}
N 720 1000 720 1500 {lab=VSS}
N 740 770 740 870 {lab=VSS}
N 740 870 740 970 {lab=VSS}
N 740 970 740 1500 {lab=VSS}
N -80 520 60 520 {lab=monitor_top}
N 60 520 200 520 {lab=monitor_top}
N -120 490 -160 490 {lab=monitor_ok_b}
N 1120 440 1120 400 {lab=VDD}
N 1120 500 1120 520 {lab=load_1}
N 1120 520 1120 540 {lab=load_1}
N 1120 600 1120 620 {lab=load_2}
N 1120 620 1120 640 {lab=load_2}
N 1120 700 1120 720 {lab=load_3}
N 1120 720 1120 740 {lab=load_3}
N 1120 800 1120 820 {lab=load_4}
N 1120 820 1120 840 {lab=load_4}
N 1120 900 1120 920 {lab=load_5}
N 1120 920 1120 940 {lab=load_5}
N 1120 1000 1120 1020 {lab=load_6}
N 1120 1020 1120 1040 {lab=load_6}
N 1120 1100 1120 1120 {lab=load_7}
N 1120 1120 1120 1140 {lab=load_7}
N 1140 470 1140 570 {lab=VSS}
N 1140 570 1140 670 {lab=VSS}
N 1140 670 1140 770 {lab=VSS}
N 1140 770 1140 870 {lab=VSS}
N 1140 870 1140 970 {lab=VSS}
N 1140 970 1140 1070 {lab=VSS}
N 1140 1070 1140 1170 {lab=VSS}
N 1140 470 1180 470 {lab=VSS}
N 1120 1200 1120 1215 {lab=monitor_out}
N 1120 1215 1120 1260 {lab=monitor_out}
N 1080 1290 1040 1290 {lab=monitor_tap}
N 1120 1290 1120 1320 {lab=VSS}
N 1120 1320 1120 1500 {lab=VSS}
N 1500 1255 1500 1315 {lab=monitor_out}
N 1500 1315 1500 1375 {lab=monitor_out}
N 1540 1285 1540 1315 {lab=monitor_ok}
N 1540 1315 1540 1345 {lab=monitor_ok}
N 1540 1255 1540 1225 {lab=VDD}
N 1540 1225 1540 400 {lab=VDD}
N 1540 1375 1540 1405 {lab=VSS}
N 1540 1405 1540 1500 {lab=VSS}
N 1800 1255 1800 1315 {lab=monitor_ok}
N 1800 1315 1800 1375 {lab=monitor_ok}
N 1840 1285 1840 1315 {lab=monitor_ok_b}
N 1840 1315 1840 1345 {lab=monitor_ok_b}
N 1840 1255 1840 1225 {lab=VDD}
N 1840 1225 1840 400 {lab=VDD}
N 1840 1375 1840 1405 {lab=VSS}
N 1840 1405 1840 1500 {lab=VSS}
N 2100 1255 2100 1315 {lab=monitor_ok_b}
N 2100 1315 2100 1375 {lab=monitor_ok_b}
N 2140 1285 2140 1315 {lab=supply_ok}
N 2140 1315 2140 1345 {lab=supply_ok}
N 2140 1255 2140 1225 {lab=VDD}
N 2140 1225 2140 400 {lab=VDD}
N 2140 1375 2140 1405 {lab=VSS}
N 2140 1405 2140 1500 {lab=VSS}
N 1120 1215 1320 1215 {lab=monitor_out}
N 1320 1215 1320 1300 {lab=monitor_out}
N 1320 1300 1320 1315 {lab=monitor_out}
N 1320 1315 1500 1315 {lab=monitor_out}
N 1540 1315 1670 1315 {lab=monitor_ok}
N 1670 1315 1800 1315 {lab=monitor_ok}
N 1840 1315 1970 1315 {lab=monitor_ok_b}
N 1970 1315 2100 1315 {lab=monitor_ok_b}
N 2140 1315 3950 1315 {lab=supply_ok}
N -40 1370 -40 1340 {lab=vbp}
N -40 1430 -40 1500 {lab=VSS}
N 120 1370 120 1340 {lab=vbn}
N 120 1430 120 1500 {lab=VSS}
N 280 1370 280 1340 {lab=core_gate}
N 280 1430 280 1500 {lab=VSS}
N 440 1370 440 1340 {lab=monitor_tap}
N 440 1430 440 1500 {lab=VSS}
N 600 1370 600 1340 {lab=monitor_out}
N 600 1430 600 1500 {lab=VSS}
N -400 400 -180 400 {lab=VDD}
N -180 400 -80 400 {lab=VDD}
N -80 400 200 400 {lab=VDD}
N 200 400 1120 400 {lab=VDD}
N 1120 400 1540 400 {lab=VDD}
N 1540 400 1840 400 {lab=VDD}
N 1840 400 2140 400 {lab=VDD}
N -400 1500 -40 1500 {lab=VSS}
N -40 1500 120 1500 {lab=VSS}
N 120 1500 280 1500 {lab=VSS}
N 280 1500 440 1500 {lab=VSS}
N 440 1500 600 1500 {lab=VSS}
N 600 1500 720 1500 {lab=VSS}
N 720 1500 740 1500 {lab=VSS}
N 740 1500 1120 1500 {lab=VSS}
N 1120 1500 1540 1500 {lab=VSS}
N 1540 1500 1840 1500 {lab=VSS}
N 1840 1500 2140 1500 {lab=VSS}
N -80 490 -40 490 {lab=VDD}
C {iopin.sym} -400 -320 0 1 {name=p202 lab=VDD}
C {iopin.sym} -400 100 0 1 {name=p203 lab=VSS}
C {ipin.sym} -400 -140 0 0 {name=p204 lab=en}
C {opin.sym} 3950 -230 0 0 {name=p205 lab=vbp}
C {opin.sym} 3950 -190 0 0 {name=p206 lab=vbn}
C {opin.sym} 3950 -150 0 0 {name=p207 lab=bias_ok}
C {opin.sym} 3950 1315 0 0 {name=p208 lab=supply_ok}
C {sky130_fd_pr/pfet_01v8.sym} -150 -200 0 0 {name=MI0p W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -150 -80 0 0 {name=MI0n W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -10 -140 0 1 {name=l1 lab=en_b}
C {sky130_fd_pr/pfet_01v8.sym} 180 -210 0 0 {name=MP4 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 400 -230 0 1 {name=MP1 W=2 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 600 -230 0 0 {name=MP2 W=2 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 400 -90 0 1 {name=MN2 W=40 L=0.5 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 600 -90 0 0 {name=MN1 W=5 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 380 10 0 0 {name=R1a W=1 L=22.92 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 380 70 0 0 {name=R1b W=1 L=22.92 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 320 70 0 0 {name=l60 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 880 -90 0 1 {name=MN4 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_wire.sym} 700 -140 0 1 {name=l2 lab=core_gate}
C {lab_wire.sym} 340 -180 0 0 {name=l3 lab=vbp}
C {lab_wire.sym} 380 -40 0 0 {name=l4 lab=core_source}
C {lab_pin.sym} 320 10 0 0 {name=l5 lab=VSS}
C {lab_pin.sym} 280 -90 0 0 {name=l6 lab=VSS}
C {lab_pin.sym} 120 -210 0 0 {name=l7 lab=en}
C {lab_pin.sym} 940 -90 0 1 {name=l8 lab=en_b}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -230 0 0 {name=MP3 W=2 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -90 0 0 {name=MN3 W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -90 0 1 {name=MN5 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1240 -230 0 0 {name=l9 lab=vbp}
C {lab_wire.sym} 1420 -160 0 1 {name=l10 lab=vbn}
C {lab_pin.sym} 1560 -90 0 1 {name=l11 lab=en_b}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -230 0 0 {name=MP5 W=0.42 L=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -90 0 0 {name=MN6 W=5 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -90 0 1 {name=MN7 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2260 -90 0 0 {name=MN8 W=0.42 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1740 -230 0 0 {name=l12 lab=en_b}
C {lab_wire.sym} 2120 -150 0 1 {name=l13 lab=kick}
C {lab_pin.sym} 1740 -90 0 0 {name=l14 lab=core_gate}
C {lab_pin.sym} 2060 -90 0 1 {name=l15 lab=en_b}
C {lab_pin.sym} 2280 -160 0 1 {name=l16 lab=vbp}
C {sky130_fd_pr/pfet_01v8.sym} 2700 -230 0 0 {name=MP6 W=0.5 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2720 -30 0 0 {name=C1 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2900 -90 0 0 {name=MN9 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3100 -90 0 0 {name=MN10 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2640 -230 0 0 {name=l17 lab=vbp}
C {lab_wire.sym} 2820 -150 0 1 {name=l18 lab=timer}
C {lab_pin.sym} 2840 -90 0 0 {name=l19 lab=kick}
C {lab_pin.sym} 3040 -90 0 0 {name=l20 lab=en_b}
C {sky130_fd_pr/pfet_01v8.sym} 3380 -210 0 0 {name=MI1p W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3380 -90 0 0 {name=MI1n W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3660 -210 0 0 {name=MI2p W=1.1 L=0.18 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3660 -90 0 0 {name=MI2n W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_wire.sym} 3520 -150 0 1 {name=l21 lab=timer_b}
C {sky130_fd_pr/res_high_po.sym} 200 470 0 1 {name=R20 W=0.35 L=28 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 200 570 0 1 {name=R21 W=0.35 L=22 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 200 670 0 1 {name=R22 W=0.35 L=22 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 200 770 0 1 {name=R30 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 200 870 0 1 {name=R31 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 200 970 0 1 {name=R32 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 200 1070 0 1 {name=R33 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {lab_wire.sym} 200 620 0 0 {name=l22 lab=divider_1}
C {lab_wire.sym} 200 720 0 0 {name=l23 lab=monitor_tap}
C {lab_wire.sym} 200 820 0 0 {name=l24 lab=divider_11}
C {lab_wire.sym} 200 920 0 0 {name=l25 lab=divider_12}
C {lab_wire.sym} 200 1020 0 0 {name=l26 lab=divider_13}
C {lab_pin.sym} 260 470 0 1 {name=l27 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 460 1070 2 0 {name=R34 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 460 970 2 0 {name=R35 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 460 870 2 0 {name=R36 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 460 770 2 0 {name=R37 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {lab_wire.sym} 330 1140 0 1 {name=l28 lab=divider_14}
C {lab_wire.sym} 460 1020 0 0 {name=l29 lab=divider_15}
C {lab_wire.sym} 460 920 0 0 {name=l30 lab=divider_16}
C {lab_wire.sym} 460 820 0 0 {name=l31 lab=divider_17}
C {lab_pin.sym} 520 1070 0 1 {name=l32 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 720 770 0 1 {name=R38 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 720 870 0 1 {name=R39 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 720 970 0 1 {name=R40 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {lab_wire.sym} 590 740 0 1 {name=l33 lab=divider_18}
C {lab_wire.sym} 720 820 0 0 {name=l34 lab=divider_19}
C {lab_wire.sym} 720 920 0 0 {name=l35 lab=divider_20}
C {sky130_fd_pr/pfet_01v8.sym} -100 490 0 0 {name=MP7 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_wire.sym} 60 520 0 0 {name=l36 lab=monitor_top}
C {lab_pin.sym} -160 490 0 0 {name=l37 lab=monitor_ok_b}
C {sky130_fd_pr/res_high_po.sym} 1120 470 0 1 {name=R50 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1120 570 0 1 {name=R51 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1120 670 0 1 {name=R52 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1120 770 0 1 {name=R53 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1120 870 0 1 {name=R54 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1120 970 0 1 {name=R55 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1120 1070 0 1 {name=R56 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1120 1170 0 1 {name=R57 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {lab_wire.sym} 1120 520 0 0 {name=l38 lab=load_1}
C {lab_wire.sym} 1120 620 0 0 {name=l39 lab=load_2}
C {lab_wire.sym} 1120 720 0 0 {name=l40 lab=load_3}
C {lab_wire.sym} 1120 820 0 0 {name=l41 lab=load_4}
C {lab_wire.sym} 1120 920 0 0 {name=l42 lab=load_5}
C {lab_wire.sym} 1120 1020 0 0 {name=l43 lab=load_6}
C {lab_wire.sym} 1120 1120 0 0 {name=l44 lab=load_7}
C {lab_pin.sym} 1180 470 0 1 {name=l45 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1100 1290 0 0 {name=MN11 W=0.42 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1040 1290 0 0 {name=l46 lab=monitor_tap}
C {sky130_fd_pr/pfet_01v8.sym} 1520 1255 0 0 {name=MI3p W=4 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1520 1375 0 0 {name=MI3n W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1820 1255 0 0 {name=MI4p W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1820 1375 0 0 {name=MI4n W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2120 1255 0 0 {name=MI5p W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2120 1375 0 0 {name=MI5n W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_wire.sym} 1320 1300 0 1 {name=l47 lab=monitor_out}
C {lab_wire.sym} 1670 1315 0 1 {name=l48 lab=monitor_ok}
C {lab_wire.sym} 1970 1315 0 1 {name=l49 lab=monitor_ok_b}
C {capa.sym} -40 1400 0 0 {name=Cw1 value=10f lvs_ignore=open}
C {lab_pin.sym} -40 1340 0 1 {name=l50 lab=vbp}
C {capa.sym} 120 1400 0 0 {name=Cw2 value=5f lvs_ignore=open}
C {lab_pin.sym} 120 1340 0 1 {name=l51 lab=vbn}
C {capa.sym} 280 1400 0 0 {name=Cw3 value=5f lvs_ignore=open}
C {lab_pin.sym} 280 1340 0 1 {name=l52 lab=core_gate}
C {capa.sym} 440 1400 0 0 {name=Cw4 value=3f lvs_ignore=open}
C {lab_pin.sym} 440 1340 0 1 {name=l53 lab=monitor_tap}
C {capa.sym} 600 1400 0 0 {name=Cw5 value=3f lvs_ignore=open}
C {lab_pin.sym} 600 1340 0 1 {name=l54 lab=monitor_out}
C {lab_pin.sym} -400 400 0 0 {name=l55 lab=VDD}
C {lab_pin.sym} -400 1500 0 0 {name=l56 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -200 430 0 0 {name=MP8 W=12 L=0.25 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -260 430 0 0 {name=l57 lab=en_b}
C {lab_wire.sym} -40 440 0 0 {name=l58 lab=monitor_supply}
C {lab_pin.sym} -40 490 0 1 {name=l59 lab=VDD}
T {reset while the IREF pin
is pulled up} 3180 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3220 -90 0 0 {name=MN12 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 3240 -150 3240 -120 {lab=timer}
N 3240 -90 3240 -60 {lab=VSS}
N 3240 -60 3240 100 {lab=VSS}
N 3160 -90 3200 -90 {lab=iref_low}
C {ipin.sym} 3160 -90 0 0 {name=p209 lab=iref_low}
