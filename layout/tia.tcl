# ==============================================================================
# tia.tcl     Layout of the transimpedance stage
# ==============================================================================

source layout/common.tcl
load tia -force

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

proc hwire {layer y x1 x2 {width 0.3}} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $h}] [expr {$y - $h}] \
        [expr {max($x1, $x2) + $h}] [expr {$y + $h}]
}

proc vwire {layer x y1 y2 {width 0.3}} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {$x - $h}] [expr {min($y1, $y2) - $h}] \
        [expr {$x + $h}] [expr {max($y1, $y2) + $h}]
}

# Device placed by the lower-left corner of its box, returning its centre
proc put {generator name x y overrides} {
    lassign [device $generator $name $x $y $overrides] x1 y1 x2 y2
    list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]
}

# Via1 on a 0.23 um source or drain strip, narrow enough for a strip 0.44 um
# away
proc sd {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect via1   [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect metal2 [expr {$x - 0.13}] [expr {$y - 0.19}] [expr {$x + 0.13}] [expr {$y + 0.19}]
}

# Via1 and via2 on a gate pad whose metal1 may only grow away from the
# diffusion (side +1 above the pad, -1 below), for pads between strips
proc padstack {x edge side} {
    set far [expr {$edge + $side * 0.32}]
    set y [expr {$edge + $side * 0.16}]
    rect metal1 [expr {$x - 0.13}] [expr {min($edge, $far)}] [expr {$x + 0.13}] [expr {max($edge, $far)}]
    rect via1   [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    via via2 $x $y
    return $y
}

# Strip extended to a ring's metal1
proc tie {x y1 y2} {
    rect metal1 [expr {$x - 0.115}] [expr {min($y1, $y2)}] [expr {$x + 0.115}] [expr {max($y1, $y2)}]
}

# ------------------------------------------------------------------------------
# Frame
# ------------------------------------------------------------------------------

set width  70.0
set height 34.0

rect metal1 0 0 $width 1.0
rect metal1 0 [expr {$height - 1.0}] $width $height
set top [expr {$height - 0.15}]

# ==============================================================================
# Ioff sink XMoff
# ==============================================================================

# 48 fingers of 2 by 4 um in eight rows of six, each row between two dummy
# fingers tied to VSS. Drains run right on metal2 to the pd comb, sources
# left to the VSS comb, and the gates of every row rise on one metal3 strap.
lassign [put sky130_fd_pr__nfet_01v8 xmoff 2.0 0.8 \
    {w 2 l 4 nf 8 m 8 topc 1 botc 0 viagb 100}] ox oy

set pitch 4.29
set xvss  1.5
set xpd   38.5
for {set k 0} {$k <= 8} {incr k} {
    set sx($k) [expr {$ox + ($k - 4) * $pitch}]
}
for {set j 0} {$j < 8} {incr j} {
    set gx($j) [expr {$ox + ($j - 3.5) * $pitch}]
}
set xref $gx(1)

for {set r 0} {$r < 8} {incr r} {
    set yr [expr {$oy - 9.885 + 2.78 * $r}]
    set ys [expr {$yr - 0.45}]
    set yd [expr {$yr + 0.45}]
    set yg [expr {$yr + 1.275}]
    set row($r) $yr

    # sources and drains
    foreach k {0 1 3 5 7 8} { via via1 $sx($k) $ys }
    foreach k {2 4 6} { via via1 $sx($k) $yd }
    hwire metal2 $ys $xvss $sx(8)
    hwire metal2 $yd $sx(2) $xpd

    # gates, dummies to their outer strips
    rect metal1 [expr {$gx(1) - 1.98}] [expr {$yg - 0.115}] [expr {$gx(6) + 1.98}] [expr {$yg + 0.115}]
    rect metal1 [expr {$sx(0) - 0.115}] [expr {$yr + 0.9}] [expr {$sx(0) + 0.115}] [expr {$yg + 0.115}]
    rect metal1 [expr {$sx(0) - 0.115}] [expr {$yg - 0.115}] [expr {$gx(0) - 1.9}] [expr {$yg + 0.115}]
    rect metal1 [expr {$sx(8) - 0.115}] [expr {$yr + 0.9}] [expr {$sx(8) + 0.115}] [expr {$yg + 0.115}]
    rect metal1 [expr {$gx(7) + 1.9}] [expr {$yg - 0.115}] [expr {$sx(8) + 0.115}] [expr {$yg + 0.115}]
    stack 1 3 $xref $yg
}
set yref0 [expr {$row(0) + 1.275}]
set ypd0  [expr {$row(0) + 0.45}]
set ypd7  [expr {$row(7) + 0.45}]

# combs
set yband 24.565
vwire metal2 $xvss 0.5 $yband
via via1 $xvss 0.5
vwire metal2 $xpd $ypd0 $ypd7

# vrefn to the top edge
vwire metal3 $xref $yref0 $top
pin vrefn metal3 [expr {$xref - 0.15}] [expr {$height - 0.3}] [expr {$xref + 0.15}] $height

# ==============================================================================
# Gain device XMgain and cascode XMcasc
# ==============================================================================

# ------------------------------------------------------------------------------
# XMgain, six fingers between two dummies
# ------------------------------------------------------------------------------

# The generator alternates the gate contacts at this length, odd fingers on
# top and even ones below.
lassign [put sky130_fd_pr__nfet_01v8 xmgain 39.0 1.0 {w 4 l 0.25 nf 8 viagr 100}] mx my
for {set k 0} {$k <= 8} {incr k} {
    set mstrip($k) [expr {$mx + ($k - 4) * 0.54}]
}
set ysrc [expr {$my - 1.0}]
set ymid [expr {$my + 1.0}]
set ytop [expr {$my + 2.275}]
set ybot [expr {$my - 2.275}]

foreach k {0 1 3 5 7 8} { via via1 $mstrip($k) $ysrc }
foreach k {2 4 6} { via via1 $mstrip($k) $ymid }
set xdrop [expr {$mx + 3.4}]
hwire metal2 $ysrc $mstrip(0) $xdrop
via via1 [expr {$mx + 2.785}] $ysrc
vwire metal2 $xdrop 0.5 $ysrc
via via1 $xdrop 0.5
hwire metal2 $ymid $mstrip(2) $mstrip(6)

# gate bars and dummies
rect metal1 [expr {$mx - 1.495}] [expr {$ytop - 0.115}] [expr {$mx + 0.955}] [expr {$ytop + 0.115}]
rect metal1 [expr {$mx - 0.955}] [expr {$ybot - 0.115}] [expr {$mx + 1.495}] [expr {$ybot + 0.115}]
tie $mstrip(0) [expr {$ybot - 0.115}] [expr {$my - 1.9}]
rect metal1 [expr {$mstrip(0) - 0.115}] [expr {$ybot - 0.115}] [expr {$mx - 1.745}] [expr {$ybot + 0.115}]
tie $mstrip(8) [expr {$ytop + 0.115}] [expr {$my + 1.9}]
rect metal1 [expr {$mx + 1.745}] [expr {$ytop - 0.115}] [expr {$mstrip(8) + 0.115}] [expr {$ytop + 0.115}]

# pd joins both gate bars on one metal3 strap, which the comb reaches from
# above and the pin leaves below
set xpt [expr {$mx - 0.27}]
set xpb [expr {$mx + 0.27}]
set ypt [padstack $xpt [expr {$ytop + 0.115}] 1]
set ypb [padstack $xpb [expr {$ybot - 0.115}] -1]
vwire metal3 $xpt $ypt $ypb
rect metal3 [expr {$xpt - 0.15}] [expr {$ypb - 0.25}] [expr {$xpb + 0.25}] [expr {$ypb + 0.25}]
via via2 $xpd $ypt
hwire metal3 $ypt $xpd $xpt
vwire metal3 $xpb 0.15 $ypb
pin pd metal3 [expr {$xpb - 0.15}] 0 [expr {$xpb + 0.15}] 0.3

# ------------------------------------------------------------------------------
# XMcasc, two single fingers
# ------------------------------------------------------------------------------

set cy 10.595
set cx(0) [expr {$mx - 1.055}]
set cx(1) [expr {$mx + 1.055}]
foreach i {0 1} {
    device sky130_fd_pr__nfet_01v8 xmcasc$i [expr {$cx($i) - 1.055}] [expr {$cy - 3.395}] \
        {w 5 l 0.15 nf 1 topc 1 botc 0}
    sd [expr {$cx($i) - 0.22}] [expr {$cy - 1.0}]
    sd [expr {$cx($i) + 0.22}] [expr {$cy + 1.0}]
}
set xmid [expr {$mx + 1.08}]
vwire metal2 $xmid $ymid [expr {$cy - 1.0}]
hwire metal2 [expr {$cy - 1.0}] [expr {$cx(0) - 0.22}] $xmid
set yvcas [expr {$cy + 2.62}]
rect metal1 [expr {$cx(0) - 0.145}] [expr {$yvcas - 0.115}] [expr {$cx(1) + 0.145}] [expr {$yvcas + 0.115}]

# ==============================================================================
# Feedback network
# ==============================================================================

# ------------------------------------------------------------------------------
# Rf, four units between dummies at the right edge
# ------------------------------------------------------------------------------

# Strips stand vertical, side by side, so that the replica's units can sit
# beside them in the same orientation. fb and out both leave at the bottom.
lassign [put sky130_fd_pr__res_high_po_1p41 xrf 57.0 0.8 \
    {l 25.91 nx 6 viagb 100 viagt 100}] rx ry
for {set k 0} {$k < 6} {incr k} {
    set rs($k) [expr {$rx + ($k - 2.5) * 1.89}]
}
set hb1 [expr {$ry - 15.005}]
set hb2 [expr {$ry - 12.9}]
set ht1 [expr {$ry + 12.9}]
set ht2 [expr {$ry + 15.005}]

foreach {a b} {1 2 3 4} {
    rect metal1 [expr {$rs($a) - 0.655}] $ht1 [expr {$rs($b) + 0.655}] $ht2
}
rect metal1 [expr {$rs(2) - 0.655}] $hb1 [expr {$rs(3) + 0.655}] $hb2
foreach k {0 5} {
    rect metal1 [expr {$rs($k) - 0.655}] [expr {$ry - 15.6}] [expr {$rs($k) + 0.655}] $hb2
    rect metal1 [expr {$rs($k) - 0.655}] $ht1 [expr {$rs($k) + 0.655}] [expr {$ry + 15.6}]
}

# ------------------------------------------------------------------------------
# Cf, flipped so that its bottom plate contact faces away from Rf
# ------------------------------------------------------------------------------

lassign [put sky130_fd_pr__cap_mim_m3_1 xcf 46.0 1.2 {w 8.4 l 8.4}] fx fy
select cell xcf
sideways
select clear

# fb from the first unit onto the top plate, and down to the pin
set yfb 3.2
stack 1 4 $rs(1) $yfb
hwire metal4 $yfb [expr {$fx + 4.0}] $rs(1) 0.6
set xfb 45.2
vwire metal4 $fx [expr {$fy - 3.8}] 0.6 0.6
hwire metal4 0.6 $xfb $fx 0.6
via via3 $xfb 0.6
vwire metal3 $xfb 0.15 0.6
pin fb metal3 [expr {$xfb - 0.15}] 0 [expr {$xfb + 0.15}] 0.3

# out from the last unit onto the bottom plate
set yout 2.0
stack 1 3 $rs(4) $yout
hwire metal3 $yout [expr {$fx + 4.5}] $rs(4)

# ==============================================================================
# Load, cascode bias and enable
# ==============================================================================

# ------------------------------------------------------------------------------
# Top row of pfets in one well
# ------------------------------------------------------------------------------

set xa 15.055
set xb 17.165
set xc 19.7
set yp1 31.98
set yp2 31.48
device sky130_fd_pr__pfet_01v8 xminvp 14.0 30.56 {w 1 l 0.15 topc 0 botc 1 viagt 100}
device sky130_fd_pr__pfet_01v8 xmcsw 16.11 30.56 {w 1 l 0.15 topc 0 botc 1 viagt 100}
device sky130_fd_pr__pfet_01v8 xmcbias 18.22 29.56 {w 2 l 1 topc 0 botc 1 viagt 100}
lassign [put sky130_fd_pr__pfet_01v8 xmload 21.18 29.56 \
    {w 2 l 1 nf 16 topc 0 botc 1 viagt 100}] lx ly
rect nwell 14.0 29.56 [expr {$lx + 11.155}] [expr {$height - 0.6}]

# XMload sources up to the ring, drains on metal2 to the out trunk
for {set k 0} {$k <= 16} {incr k} {
    set ls($k) [expr {$lx + ($k - 8) * 1.29}]
}
foreach k {0 1 3 5 7 9 11 13 15 16} {
    tie $ls($k) [expr {$ly + 1.1}] [expr {$ly + 1.6}]
}
set yload [expr {$ly + 0.18}]
foreach k {2 4 6 8 10 12 14} { via via1 $ls($k) $yload }
set xout 46.3
hwire metal2 $yload $ls(2) $xout
via via2 $xout $yload

# vbp bar under the fourteen units, dummy gates to their outer strips
set yvbp [expr {$ly - 1.14}]
set lg1 [expr {$lx - 6.5 * 1.29}]
rect metal1 [expr {$lg1 - 0.48}] [expr {$yvbp - 0.115}] [expr {$lx + 6.5 * 1.29 + 0.48}] [expr {$yvbp + 0.115}]
tie $ls(0) [expr {$yvbp - 0.115}] [expr {$ly - 0.7}]
rect metal1 [expr {$ls(0) - 0.115}] [expr {$yvbp - 0.115}] [expr {$ls(0) + 0.3}] [expr {$yvbp + 0.115}]
tie $ls(16) [expr {$yvbp - 0.115}] [expr {$ly - 0.7}]
rect metal1 [expr {$ls(16) - 0.3}] [expr {$yvbp - 0.115}] [expr {$ls(16) + 0.115}] [expr {$yvbp + 0.115}]

# vbp from XMcbias's gate to the bar and the top edge
via via1 $lg1 $yvbp
via via1 $xc $yvbp
hwire metal2 $yvbp $xc $lg1
via via2 $xc $yvbp
vwire metal3 $xc $yvbp $top
pin vbp metal3 [expr {$xc - 0.15}] [expr {$height - 0.3}] [expr {$xc + 0.15}] $height

# XMcbias source to VDD, cbias on metal2 to XMcsw
tie [expr {$xc + 0.645}] [expr {$yp2 + 1.1}] [expr {$yp2 + 1.6}]
set ycb [expr {$yp1 + 0.45}]
sd [expr {$xc - 0.645}] $ycb
sd [expr {$xb - 0.22}] $ycb
hwire metal2 $ycb [expr {$xb - 0.22}] [expr {$xc - 0.645}]

# XMinvp source to VDD
tie [expr {$xa - 0.22}] [expr {$yp1 + 0.6}] [expr {$yp1 + 1.1}]

# ------------------------------------------------------------------------------
# nfets under the top row
# ------------------------------------------------------------------------------

set yn 25.445
device sky130_fd_pr__nfet_01v8 xminvn 14.0 24.3 {w 0.5 l 0.15 topc 1 botc 0 viagb 100}
device sky130_fd_pr__nfet_01v8 xmcoff 16.11 24.3 {w 0.5 l 0.15 topc 1 botc 0 viagb 100}
device sky130_fd_pr__nfet_01v8 xmcdiode 18.22 24.3 {w 0.5 l 4 topc 1 botc 0 viagb 100}
set xd 21.2

# sources to the rings, rings to the VSS comb
tie [expr {$xa - 0.22}] [expr {$yn - 0.3}] [expr {$yn - 0.8}]
tie [expr {$xb - 0.22}] [expr {$yn - 0.3}] [expr {$yn - 0.8}]
tie [expr {$xd + 2.145}] [expr {$yn - 0.3}] [expr {$yn - 0.8}]
foreach x [list [expr {$xa - 0.5}] [expr {$xb - 0.5}] [expr {$xd + 1.0}]] {
    via via1 $x $yband
}
hwire metal2 $yband $xvss [expr {$xd + 1.0}]

# XMcdiode gate to its drain
set ypad [expr {$yn + 0.37}]
tie [expr {$xd - 2.145}] [expr {$yn}] [expr {$ypad + 0.115}]
rect metal1 [expr {$xd - 2.26}] [expr {$ypad - 0.115}] [expr {$xd - 1.9}] [expr {$ypad + 0.115}]

# en on the inverter's gate line, fed from the top edge on metal3
set yen 28.0
rect metal1 [expr {$xa - 0.145}] [expr {$ypad - 0.115}] [expr {$xa + 0.145}] [expr {$yp1 - 0.525}]
hwire metal1 $yen [expr {$xa - 0.8}] $xa 0.23
stack 1 3 [expr {$xa - 0.8}] $yen
vwire metal3 [expr {$xa - 0.8}] $yen $top
pin en metal3 [expr {$xa - 0.95}] [expr {$height - 0.3}] [expr {$xa - 0.65}] $height

# en_b from the inverter's drains to the gates of XMcsw and XMcoff
set yenb 28.6
set ylo [expr {$yn - 0.155}]
set yhi [expr {$yp1 + 0.12}]
sd [expr {$xa + 0.22}] $ylo
sd [expr {$xa + 0.22}] $yhi
vwire metal2 [expr {$xa + 0.22}] $ylo $yhi 0.26
rect metal1 [expr {$xb - 0.145}] [expr {$ypad - 0.115}] [expr {$xb + 0.145}] [expr {$yp1 - 0.525}]
hwire metal2 $yenb [expr {$xa + 0.22}] [expr {$xb - 0.8}]
via via1 [expr {$xb - 0.8}] $yenb
hwire metal1 $yenb [expr {$xb - 0.8}] $xb 0.23

# vcas from the switch and diode drains over to the cascode gates
set yvc [expr {$yn - 0.155}]
set yvc_top [expr {$yp1 - 0.1}]
sd [expr {$xb + 0.22}] $yvc
sd [expr {$xb + 0.22}] $yvc_top
vwire metal2 [expr {$xb + 0.22}] $yvc $yvc_top 0.26
sd [expr {$xd - 2.145}] $yvc
set xvc $mx
hwire metal2 $yvc [expr {$xb + 0.22}] $xvc
vwire metal2 $xvc $yvc $yvcas
via via1 $xvc $yvcas

# ------------------------------------------------------------------------------
# out trunk
# ------------------------------------------------------------------------------

# From the load down past the cascode to Cf's bottom plate, and up to the pin
set ycd [expr {$cy + 1.0}]
hwire metal2 $ycd [expr {$cx(0) + 0.22}] $xout
via via2 $xout $ycd
vwire metal3 $xout [expr {$fy + 3.8}] $top
pin out metal3 [expr {$xout - 0.15}] [expr {$height - 0.3}] [expr {$xout + 0.15}] $height

# ------------------------------------------------------------------------------
# Supplies
# ------------------------------------------------------------------------------

pin VSS metal1 0 0 $width 1.0
pin VDD metal1 0 [expr {$height - 1.0}] $width $height

finish tia
quit -noprompt
