* ==============================================================================
* bias_diodes.inc     Core bias lines from bench currents through diodes
* ==============================================================================

* ivbn, ivrefn and ivrefp are the currents of the bias block's vbn diode and
* of stepgen's reference diodes at the corner. The reference diodes keep
* stepgen's 2 um fingers, the width of the pump sources, because the kit bins
* its models by finger width, and single 16 um fingers set the up and down
* pump currents about a factor of two apart.
Ivbn    VDD     vbn     {ivbn}
Xdvbn   vbn vbn 0 0 sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1
+       ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
Ivrefn  VDD     vrefn   {ivrefn}
Xdvrefn vrefn vrefn 0 0 sky130_fd_pr__nfet_01v8 L=4 W=16 nf=8
+       ad=2.32 as=2.9 pd=18.32 ps=22.9 nrd=0.018 nrs=0.018 sa=0 sb=0 sd=0
Ivrefp  vrefp   0       {ivrefp}
Xdvrefp vrefp vrefp VDD VDD sky130_fd_pr__pfet_01v8 L=4 W=16 nf=8
+       ad=2.32 as=2.9 pd=18.32 ps=22.9 nrd=0.018 nrs=0.018 sa=0 sb=0 sd=0
