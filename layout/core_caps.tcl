# ==============================================================================
# core_caps.tcl     Hold and step capacitors, preset switch, dump follower
# ==============================================================================

source layout/common.tcl
load core_caps -force

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

array set width {locali 0.17 metal1 0.23 metal2 0.3 metal3 0.5 metal4 1.0}

# Wire through a list of points, each leg horizontal or vertical
proc path {layer args} {
    set h [expr {$::width($layer) / 2.0}]
    foreach p [lrange $args 0 end-1] q [lrange $args 1 end] {
        lassign $p x1 y1
        lassign $q x2 y2
        rect $layer [expr {min($x1, $x2) - $h}] [expr {min($y1, $y2) - $h}] \
                    [expr {max($x1, $x2) + $h}] [expr {max($y1, $y2) + $h}]
    }
}

# Transistor with its guard ring centred on (x, y)
proc fet {name type w l x y} {
    set rx [expr {$l / 2.0 + 0.8}]
    set ry [expr {$w / 2.0 + ($type eq "n" ? 0.87 : 0.915)}]
    device sky130_fd_pr__${type}fet_01v8 $name \
        [expr {$x - $rx - 0.18}] [expr {$y - $ry - 0.18}] [list w $w l $l]
    set ::fet($name) [list $x $y [expr {$l / 2.0 + 0.145}] $rx $ry]

    # A short gate's contact pad is under the metal1 minimum area, so both
    # pads are lengthened towards the ring.
    if {$l < 0.5} {
        set gy [expr {$ry - 0.595}]
        rect metal1 [expr {$x - 0.145}] [expr {$y + $gy - 0.115}] [expr {$x + 0.145}] [expr {$y + $gy + 0.215}]
        rect metal1 [expr {$x - 0.145}] [expr {$y - $gy - 0.215}] [expr {$x + 0.145}] [expr {$y - $gy + 0.115}]
    }
}

# Point of a transistor: contact bars s and d, gate pads gt and gb, ring
# sides ls and rs level with the bars, ring corners bl, br, tl and tr
proc at {name pin} {
    lassign $::fet($name) x y sx rx ry
    set ex [expr {$rx - 0.085}]
    set ey [expr {$ry - 0.085}]
    set gy [expr {$ry - 0.595}]
    switch $pin {
        s  {return [list [expr {$x - $sx}] $y]}
        d  {return [list [expr {$x + $sx}] $y]}
        gt {return [list $x [expr {$y + $gy}]]}
        gb {return [list $x [expr {$y - $gy}]]}
        ls {return [list [expr {$x - $ex}] $y]}
        rs {return [list [expr {$x + $ex}] $y]}
        bl {return [list [expr {$x - $ex}] [expr {$y - $ey}]]}
        br {return [list [expr {$x + $ex}] [expr {$y - $ey}]]}
        tl {return [list [expr {$x - $ex}] [expr {$y + $ey}]]}
        tr {return [list [expr {$x + $ex}] [expr {$y + $ey}]]}
    }
}

proc xof {p} {lindex $p 0}
proc yof {p} {lindex $p 1}

# Ring tie: a contact from the guard ring up to metal1
proc tie {name corner} {via viali {*}[at $name $corner]}

proc mim {name w l x y} {
    device sky130_fd_pr__cap_mim_m3_1 $name $x $y [list w $w l $l]
}

# Dummy MIM, top plate shorted to its own bottom plate contact
proc dummy {name w l x y} {
    mim $name $w $l $x $y
    set ym [expr {$y + $l / 2.0 + 0.2}]
    rect metal4 [expr {$x + $w - 0.2}] [expr {$ym - 0.4}] \
                [expr {$x + $w + 1.6}] [expr {$ym + 0.4}]
}

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------

set cellw 114.3
set cellh 50.0
set x0    27.0                      ;# dummy ring, lower left
set y0    5.5
set ringw 86.8
set unit  15.66
set span  17.52                     ;# unit with its plate contact
set cols  {6.06 24.78 44.50 63.22}  ;# units, from the ring's left edge
set drops {4.51 42.95 81.39}        ;# top-row plates, down the gaps
set rowb  [expr {$y0 + 3.9}]
set rowt  [expr {$y0 + 21.16}]
set strap {47.8 48.4}

rect metal1 0 0 $cellw 1.4
rect metal1 0 [expr {$cellh - 1.4}] $cellw $cellh
set vdd  [expr {$cellh - 1.4}]
set edge [expr {$cellh - 0.15}]

# ------------------------------------------------------------------------------
# Preset switch (core_boot)
# ------------------------------------------------------------------------------

set yt 44.8
set yb 38.3
set tgate 42.6
set tctl  41.9
set ton   41.2
set tonb  40.5
set tbot  39.8

# top row: inverter pfets, boosted-well pfets, switch
fet boot_m7  p 0.42 0.15  1.5  $yt
fet boot_m2p p 0.84 0.15  3.6  $yt
fet boot_m4  p 0.42 0.15  7.1  $yt
fet boot_m6  p 0.42 0.15  9.2  $yt
fet boot_m5  n 0.42 0.15 12.2  $yt
fet boot_m1  n 0.42 0.3  14.4  $yt

# bottom row
fet boot_m3  n 0.42 0.15  1.91 $yb
fet boot_m10 n 0.42 0.15  4.11 $yb
fet boot_m9  n 0.42 0.15  6.31 $yb
fet boot_m8  n 0.42 0.15  9.2  $yb
fet boot_m2n n 0.42 0.15 12.2  $yb

mim boot_c1 7 7 3.5 26.6

# wells: VDD pair and the pair on the boosted node, kept apart
rect nwell 1.5 43.6 3.6 46.0
rect nwell 7.1 43.6 9.2 46.0

# VDD
foreach dev {boot_m7 boot_m2p} {
    path metal1 [at $dev s] [at $dev ls] [list [xof [at $dev ls]] $vdd]
    tie $dev tl
}
path metal1 [at boot_m4 s] [at boot_m4 ls] [list [xof [at boot_m4 ls]] $vdd]
path metal1 [at boot_m9 gt] [list [xof [at boot_m9 gt]] $yt]

# top: boosted wells, XC1 top plate
path metal1 [at boot_m4 d] [at boot_m6 s]
tie boot_m4 rs
tie boot_m6 ls
path metal1 [at boot_m4 rs] {7.89 37.0}
via via1 7.89 37.0
path metal2 {7.89 37.0} {7.89 35.6}
stack 2 4 7.89 35.6
path metal4 {7.89 35.6} {7.89 33.2}

# on
foreach {dev pad} {boot_m7 gb boot_m2p gb boot_m8 gt boot_m2n gt} {
    set p [at $dev $pad]
    path metal1 $p [list [xof $p] $ton]
    via via1 [xof $p] $ton
}
path metal2 [list 0.15 $ton] [list 12.2 $ton]

# ctl
path metal1 [at boot_m7 d] [at boot_m7 rs] [list [xof [at boot_m7 rs]] $tctl]
path metal1 [at boot_m6 gb] [list 9.2 $tctl]
path metal1 [at boot_m8 d] [at boot_m8 rs] [list [xof [at boot_m8 rs]] $tctl]
foreach x {2.29 9.2 9.99} {via via1 $x $tctl}
path metal2 [list 2.29 $tctl] [list 9.99 $tctl]

# onb
path metal1 [at boot_m2p d] [at boot_m2p rs] [list 4.39 $tonb]
path metal1 [at boot_m10 gt] [list 4.11 $tonb]
path metal1 [at boot_m3 gt] [list 1.91 $tonb]
path metal1 [at boot_m2n d] [at boot_m2n rs] [list 12.99 $tonb]
foreach x {1.91 4.25 12.99} {via via1 $x $tonb}
path metal2 [list 1.91 $tonb] [list 12.99 $tonb]

# gate
path metal1 [at boot_m9 d] [at boot_m9 rs] [list 7.1 [yof [at boot_m4 gb]]]
path metal1 [at boot_m6 d] [at boot_m6 rs] [list 9.99 $tgate]
path metal1 [at boot_m5 gb] [list 12.2 $tgate]
path metal1 [at boot_m1 gb] [list 14.4 $tgate]
foreach x {7.1 9.99 12.2 14.4} {via via1 $x $tgate}
path metal2 [list 7.1 $tgate] [list 14.4 $tgate]

# bot: XC1 bottom plate through its contact strip
path metal1 [at boot_m5 s] [at boot_m5 ls] [list 11.41 $tbot]
path metal1 [at boot_m3 d] [at boot_m3 rs] [list 2.7 $tbot]
path metal1 [at boot_m8 s] [at boot_m8 ls] [list 8.41 $tbot]
foreach x {2.7 8.41 11.41} {via via1 $x $tbot}
via via2 11.25 31.3
path metal2 {11.25 31.3} [list 11.25 $tbot]
path metal2 [list 2.7 $tbot] [list 11.41 $tbot]

# mid
path metal1 [at boot_m10 d] [at boot_m9 s]

# tia, brought in above the top row
path metal1 [at boot_m5 d] [at boot_m1 s]
path metal1 [list 13.26 $yt] {13.26 46.3}
via via1 13.26 46.3
path metal2 {13.26 46.3} {13.26 47.2} {0.15 47.2}

# hold
path metal1 [at boot_m1 d] [list 15.9 $yt]
stack 1 3 15.9 $yt
path metal3 [list 15.9 $yt] {15.9 48.1}

# VSS: switch rings joined in local interconnect, the rest to one line
rect locali 12.95 [expr {$yt - 1.08}] 13.6 [expr {$yt - 0.91}]
tie boot_m1 bl
path metal1 [at boot_m1 bl] {13.535 36.35}
foreach dev {boot_m3 boot_m10 boot_m2n} {
    path metal1 [at $dev s] [at $dev ls] [list [xof [at $dev ls]] 36.35]
}
foreach dev {boot_m3 boot_m10 boot_m9 boot_m8 boot_m2n} {
    tie $dev bl
    path metal1 [at $dev bl] [list [xof [at $dev bl]] 36.35]
}
rect metal1 0.6 36.2 21.33 36.5
rect metal1 0.6 0 1.0 36.5

# ------------------------------------------------------------------------------
# Dump follower (core_follower) and XCD
# ------------------------------------------------------------------------------

set ym 45.75
set yp 41.1
set yx 37.55

# The pair and the mirror are 2 by 1 um for a few millivolts of offset
# between dump and hold. The tail sits below the left column.
fet fol_m4 p 2 1 17.6 $ym
fet fol_m5 p 2 1 20.9 $ym
fet fol_m1 n 2 1 17.6 $yp
fet fol_m2 n 2 1 20.9 $yp
fet fol_m3 n 1 1 16.6 $yx
rect nwell 17.6 43.655 20.9 47.845

mim xcd 10 10 13.9 24.0

# mirror, diode on the left
path metal1 [at fol_m4 s] [at fol_m4 ls] [at fol_m1 ls] [at fol_m1 s]
path metal1 [list [xof [at fol_m4 ls]] [yof [at fol_m4 gb]]] [at fol_m5 gb]

# VDD
path metal1 [at fol_m4 d] [at fol_m5 s]
path metal1 [list 19.25 $ym] [list 19.25 $vdd]
tie fol_m4 tr
tie fol_m5 tl
rect metal1 [xof [at fol_m4 tr]] 47.45 [xof [at fol_m5 tl]] 47.71

# tail
path metal1 [at fol_m1 d] [at fol_m2 s]
path metal1 [at fol_m3 d] [list 18.0 $yx] {18.0 39.03} {19.25 39.03} [list 19.25 $yp]

# out: up to the port, down to XCD
path metal1 [at fol_m5 d] [at fol_m5 rs] [list 22.6 $ym]
path metal1 [at fol_m2 d] [list 22.6 $yp]
path metal1 {22.6 35.85} {22.6 47.0}
via via1 22.6 47.0
path metal2 {22.6 47.0} [list 22.6 $edge]
stack 1 4 22.6 35.85
path metal4 {22.6 35.85} {22.6 33.5}

# hold to the pair
rect metal1 17.12 [yof [at fol_m1 gt]] 18.08 42.89
stack 1 3 17.6 42.7
path metal3 {17.6 42.7} {17.6 48.1}

# dfb and vbn
rect metal1 20.42 [yof [at fol_m2 gt]] 21.38 42.89
via via1 20.9 42.7
path metal2 {20.9 42.7} [list 20.9 $edge]
rect metal1 16.12 [yof [at fol_m3 gt]] 17.08 38.64
via via1 16.6 38.45
path metal2 {16.6 38.45} {19.25 38.45} [list 19.25 $edge]

# VSS: tail source to the line, pair rings through the tail ring
path metal1 [at fol_m3 s] [at fol_m3 ls] [list [xof [at fol_m3 ls]] 36.35]
tie fol_m3 bl
rect locali 16.5 38.7 16.8 39.35
rect locali 18.8 39.6 19.7 39.9

# XCD bottom plate
via via2 24.65 24.5
path metal2 {24.65 24.5} {24.65 0.7}
via via1 24.65 0.7

# ------------------------------------------------------------------------------
# Capacitor array
# ------------------------------------------------------------------------------

# common centroid: H S S H over S H H S
foreach {name col row} {xch1 0 t xcs1 1 t xcs2 2 t xch2 3 t
                        xcs3 0 b xch3 1 b xch4 2 b xcs4 3 b} {
    mim $name $unit $unit [expr {$x0 + [lindex $cols $col]}] [set row$row]
}

# dummy ring on VSS
set right [expr {$x0 + $ringw - 3.86}]
set top   [expr {$y0 + 38.72}]
set n 0
foreach {x y} [list $x0 $y0 $right $y0 $x0 $top $right $top] {
    dummy dummy[incr n] 2 2 $x $y
}
foreach y [list $rowb $rowt] {
    dummy dummy[incr n] 2 $unit $x0 $y
    dummy dummy[incr n] 2 $unit $right $y
}
foreach col $cols {
    dummy dummy[incr n] $unit 2 [expr {$x0 + $col}] $y0
    dummy dummy[incr n] $unit 2 [expr {$x0 + $col}] $top
}
set edges [list [expr {$x0 + 3.86}]]
foreach col $cols {
    lappend edges [expr {$x0 + $col}] [expr {$x0 + $col + $span}]
}
lappend edges $right
foreach {a b} $edges {
    rect metal3 $a $y0 $b [expr {$y0 + 2.4}]
    rect metal3 $a $top $b [expr {$top + 2.4}]
}
foreach {a b} {2.4 3.9 19.96 21.16 37.22 38.72} {
    rect metal3 $x0 [expr {$y0 + $a}] [expr {$x0 + 3.86}] [expr {$y0 + $b}]
    rect metal3 $right [expr {$y0 + $a}] [expr {$right + 3.86}] [expr {$y0 + $b}]
}
foreach x [list $x0 [expr {$right + 1.86}]] {
    rect metal3 $x 0.45 [expr {$x + 2.0}] $y0
    stack 1 3 [expr {$x + 1.0}] 0.7
}

# hold: a strap down each column, a bar above the top row, two risers
# through the dummy row
lassign [list [expr {$y0 + 37.5}] [expr {$y0 + 38.45}]] bar0 bar1
foreach col $cols {
    set cx [expr {$x0 + $col + 8.03}]
    rect metal4 [expr {$cx - 0.5}] [expr {$rowb + 15.0}] [expr {$cx + 0.5}] [expr {$rowt + 1.0}]
    rect metal4 [expr {$cx - 0.5}] [expr {$rowt + 15.0}] [expr {$cx + 0.5}] $bar1
}
rect metal4 [expr {$x0 + [lindex $cols 0] + 7.53}] $bar0 \
            [expr {$x0 + [lindex $cols 3] + 8.53}] $bar1
foreach col [list [lindex $cols 0] [lindex $cols 2]] {
    set x [expr {$x0 + $col + $span + 0.3}]
    rect metal4 $x $bar0 [expr {$x + 0.98}] 48.35
    via via3 [expr {$x + 0.49}] 48.1
}
rect metal3 15.65 [lindex $strap 0] [expr {$x0 + $ringw - 2.0}] [lindex $strap 1]

# bottom plates: the top row reaches down the gaps
set tab [expr {$rowt + 8.84}]
foreach x $drops {
    path metal3 [list [expr {$x0 + $x}] [expr {$y0 + 4.2}]] [list [expr {$x0 + $x}] $tab]
}
lassign [lmap c $cols {expr {$x0 + $c}}] c0 c1 c2 c3
lassign [lmap d $drops {expr {$x0 + $d}}] d0 d1 d2
rect metal3 [expr {$d0 - 0.25}] $rowt $c0 $tab
rect metal3 [expr {$c1 + $span}] $rowt $c2 $tab
rect metal3 [expr {$c3 + $span}] $rowt [expr {$d2 + 0.25}] $tab

set trip [list $d0 [expr {$y0 + 4.2}] $d2 [expr {$y0 + 4.2}]]
set step [list $d1 [expr {$y0 + 4.2}]]
foreach c [list $c0 $c1 $c2 $c3] kind {step trip trip step} {
    lappend $kind [expr {$c + 16.4}] [expr {$rowb + 0.5}]
}

# vtrip on metal3 below, vstep on metal2 above it
foreach {x y} $trip {
    via via2 $x $y
    path metal2 [list $x $y] [list $x 4.05]
    via via2 $x 4.05
    path metal3 [list $x 4.05] [list $x 2.1]
}
foreach {x y} $step {
    via via2 $x $y
    path metal2 [list $x $y] [list $x 3.3]
}
rect metal3 [expr {$d0 - 0.25}] 1.8 [expr {$d2 + 0.25}] 2.4
rect metal2 [expr {$c0 + 16.25}] 3.0 [expr {$c3 + 16.55}] 3.6
set vtrip [expr {$c1 + 16.4}]
set vstep $d1
path metal3 [list $vtrip 2.1] [list $vtrip 0.25]
path metal2 [list $vstep 3.3] [list $vstep 0.15]

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

pin tia    metal2 0 47.05 0.5 47.35
pin preset metal2 0 41.05 0.5 41.35
pin hold   metal3 60.0 47.8 62.0 48.4
pin vbn    metal2 19.85 49.5 20.15 50.0
pin dfb    metal2 20.55 49.5 20.85 50.0
pin dump   metal2 21.515 49.5 21.815 50.0
pin vtrip  metal3 [expr {$vtrip - 0.25}] 0 [expr {$vtrip + 0.25}] 0.5
pin vstep  metal2 [expr {$vstep - 0.15}] 0 [expr {$vstep + 0.15}] 0.5
pin VDD    metal1 0 [expr {$cellh - 1.4}] $cellw $cellh
pin VSS    metal1 0 0 $cellw 1.4

finish core_caps
quit -noprompt
