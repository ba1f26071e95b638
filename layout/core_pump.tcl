# ==============================================================================
# core_pump.tcl     Charge pump sources, steering switches and pump logic
# ==============================================================================

source layout/common.tcl
load core_pump -force

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------

set width    60.5

set pitch    1.58       ;# ring pitch of the L = 0.15 devices
set finger   5.43       ;# ring pitch of the L = 4 source fingers
set xswitch  1.2        ;# left ring side of the switch groups
set xlogic   7.52       ;# left ring side of the logic columns
set ydown    0.8        ;# ring bottom of the first down row and n switches
set xvrefp   57.6
set xvrefn   58.4

# Two rows of sources for each direction, the second row sitting on the
# first. The up rows keep 1 um of nwell clearance from the down rows.
set ndown2   4.06
set yup      8.32
set nup2     11.63

# Channel B carries the switch gates well above the source buses, channel A
# runs between the logic rows, and the timer row sits on the logic VDD rail.
for {set i 0} {$i < 8} {incr i} { set B($i) [expr {15.6 + 0.6 * $i}] }
set ylogic   20.4
for {set i 0} {$i < 7} {incr i} { set A($i) [expr {$ylogic + 2.4 + 0.6 * $i}] }
set ytop     [expr {$ylogic + 8.55}]
set ytimer   [expr {$ytop + 0.6}]
set height   [expr {$ytimer + 7.45}]

# ------------------------------------------------------------------------------
# Device helpers
# ------------------------------------------------------------------------------

# Single-finger fet in its own guard ring, centred on x, standing on the ring
# edge y or hanging from it, with the gate contact above (up) or below (down)
# the diffusion. The offsets mirror the kit's MOS generator for a one-sided
# gate contact. Abutting rings share a side, whose contacts must come from
# one device only, so the right-hand or upper device leaves them out.
proc fet {name kind pad x edge y w l {extra {}}} {
    global dev
    set gap  [expr {$kind eq "n" ? 0.275 : 0.32}]
    set off  [expr {$kind eq "n" ? 0.155 : 0.18}]
    set sign [expr {$pad eq "up" ? 1 : -1}]
    set hx   [expr {($l + 1.43) / 2.0}]
    set hy   [expr {ceil(($w + $gap + 0.985) * 100 - 1e-6) / 200.0}]
    set cy   [expr {$edge eq "bottom" ? $y + $hy : $y - $hy}]
    set contacts [expr {$pad eq "up" ? "topc 1 botc 0" : "topc 0 botc 1"}]
    device sky130_fd_pr__${kind}fet_01v8 $name [expr {$x - $hx - 0.265}] \
        [expr {$cy - $hy - 0.265}] [concat [list w $w l $l] $contacts $extra]
    set yd [expr {$cy - $sign * $off}]
    set dev($name,x)    $x
    set dev($name,y)    $yd
    set dev($name,l)    $l
    set dev($name,hx)   $hx
    set dev($name,pad)  [expr {$yd + $sign * ($w / 2.0 + $gap)}]
    set dev($name,rail) [expr {$cy - $sign * $hy}]
    set dev($name,far)  [expr {$cy + $sign * $hy}]
}

proc strip {name side} {
    global dev
    set d [expr {$dev($name,l) / 2.0 + 0.145}]
    expr {$side eq "left" ? $dev($name,x) - $d : $dev($name,x) + $d}
}

proc vrect {layer x1 x2 y1 y2} {
    rect $layer $x1 [expr {min($y1, $y2)}] $x2 [expr {max($y1, $y2)}]
}

# Gate out to y, returning the via x
proc gate {name y} {
    global dev
    set x $dev($name,x)
    vrect metal1 [expr {$x - 0.13}] [expr {$x + 0.13}] $dev($name,pad) $y
    return $x
}

# Left diffusion out to y, returning the via x. The column runs beside the
# strip to clear the gate contact.
proc drain {name y} {
    global dev
    set s [strip $name left]
    vrect metal1 [expr {$s - 0.38}] [expr {$s - 0.115}] $dev($name,y) $y
    return [expr {$s - 0.33}]
}

# Diffusion to the rail side of its ring
proc tie {name side} {
    global dev
    set s [strip $name $side]
    vrect metal1 [expr {$s - 0.115}] [expr {$s + 0.115}] $dev($name,y) $dev($name,rail)
}

# Right diffusion of a to left diffusion of b
proc bridge {a b y} {
    rect metal1 [expr {[strip $a right] - 0.115}] [expr {$y - 0.1}] \
        [expr {[strip $b left] + 0.115}] [expr {$y + 0.1}]
}

proc track {y x1 x2} {
    rect metal2 [expr {min($x1, $x2) - 0.19}] [expr {$y - 0.15}] \
        [expr {max($x1, $x2) + 0.19}] [expr {$y + 0.15}]
}

# Metal2 run with a via1 at each end
proc riser {x y1 y2} {
    vrect metal2 [expr {$x - 0.15}] [expr {$x + 0.15}] $y1 $y2
    via via1 $x $y1
    via via1 $x $y2
}

# Metal3 run with a via2 at each end
proc drop {x y1 y2} {
    vrect metal3 [expr {$x - 0.15}] [expr {$x + 0.15}] $y1 $y2
    via via2 $x $y1
    via via2 $x $y2
}

proc column {i} {
    global xlogic pitch
    expr {$xlogic + ($i + 0.5) * $pitch}
}

# Logic p device hangs from the VDD rail, n device stands on the VSS line.
# Ring vias cover 90 % of a side, which keeps the mcon rows of abutting rings
# 0.19 um apart at their shared corners.
proc pair {p n x wn {first 0}} {
    global ytop ylogic
    fet $p p down $x top $ytop 0.84 0.15 [list glc $first viagt 90]
    fet $n n up $x bottom $ylogic $wn 0.15 [list glc $first viagb 90]
}

# ------------------------------------------------------------------------------
# Steering switches
# ------------------------------------------------------------------------------

# Each group reads dump | fine source | hold | coarse source | dump from left
# to right. The fine switches are long for a small threshold mismatch, the
# coarse ones short and wide for six times the current, so the rings differ
# in width and the joints are listed.
set joint [list $xswitch]
foreach l {1 1 0.5 0.5} {
    lappend joint [expr {[lindex $joint end] + $l + 1.43}]
}
lassign $joint j0 j1 j2 j3 j4
set xsource $j4

set groups [list n $ydown {XSDFD XSDFH XSDCH XSDCD} {viagb 90} \
                 p $yup   {XSUFD XSUFH XSUCH XSUCD} {}]
foreach {kind edge names extra} $groups {
    set i 0
    foreach name $names w {0.42 0.42 0.84 0.84} l {1 1 0.5 0.5} {
        set x [expr {([lindex $joint $i] + [lindex $joint [expr {$i + 1}]]) / 2.0}]
        fet $name $kind up $x bottom $edge $w $l [concat glc [expr {$i == 0}] $extra]
        incr i
    }
    lassign $names fd fh ch cd
    set y $dev($fd,y)
    bridge $fd $fh $y
    bridge $fh $ch $y
    bridge $ch $cd $y
    rect metal1 $j0 [expr {$y - 0.1}] [expr {[strip $fd left] + 0.115}] [expr {$y + 0.1}]
    rect metal1 [expr {[strip $cd right] - 0.115}] [expr {$y - 0.1}] $j4 [expr {$y + 0.1}]
    foreach x $joint { via via1 $x $y }
    foreach x [list $j0 $j2 $j4] { via via2 $x $y }
}

set yn $dev(XSDFD,y)
set yp $dev(XSUFD,y)

# Hold
vrect metal3 [expr {$j2 - 0.15}] [expr {$j2 + 0.15}] $yn $yp
vrect metal2 [expr {$j2 - 0.2}] [expr {$j2 + 0.2}] 0 $yn
pin hold metal2 [expr {$j2 - 0.2}] 0 [expr {$j2 + 0.2}] 0.4

# Dump, joined under the n group
set xdump [expr {$j0 + 1.4}]
foreach x [list $j0 $j4] {
    vrect metal3 [expr {$x - 0.15}] [expr {$x + 0.15}] 0.55 $yp
}
rect metal3 [expr {$j0 - 0.15}] 0.55 [expr {$j4 + 0.15}] 0.85
via via2 $xdump 0.7
vrect metal2 [expr {$xdump - 0.2}] [expr {$xdump + 0.2}] 0 0.7
pin dump metal2 [expr {$xdump - 0.2}] 0 [expr {$xdump + 0.2}] 0.4

# Source buses: the fine bus sits above the coarse one, both below the gate
# line of their row. Channel B starts 2 um above the top up row.
set bus(df) [expr {$yn + 1.4}]
set bus(dc) [expr {$yn + 0.6}]
set bus(uf) [expr {$yp + 1.4}]
set bus(uc) [expr {$yp + 0.6}]
vrect metal2 [expr {$j1 - 0.15}] [expr {$j1 + 0.15}] $yn $bus(df)
vrect metal2 [expr {$j3 - 0.15}] [expr {$j3 + 0.15}] $yn $bus(dc)
vrect metal2 [expr {$j1 - 0.15}] [expr {$j1 + 0.15}] $yp $bus(uf)
vrect metal2 [expr {$j3 - 0.15}] [expr {$j3 + 0.15}] $yp $bus(uc)

# n gates leave on metal3 over the p group, clear of the fine bus
set yngate [expr {$bus(df) + 0.6}]
foreach name {XSDFD XSDFH XSDCH XSDCD} {
    via via1 [gate $name $yngate] $yngate
    via via2 $dev($name,x) $yngate
}

# ------------------------------------------------------------------------------
# Pump sources
# ------------------------------------------------------------------------------

# Seven equal fingers per row, a fine one beside the left dummy and six
# coarse, with a dummy at each end; the second row of each direction repeats
# the first on top of it. Every finger has a ring of its own, so all see the
# same edges.
set rows [list n1 n $ydown  XMD {glc 0 viagb 90} \
               n2 n $ndown2 XME {glc 0 gbc 0} \
               p1 p $yup    XMU {glc 0} \
               p2 p $nup2   XMV {glc 0 gbc 0 viagt 90}]
foreach {row kind edge prefix extra} $rows {
    set k 0
    set unit 0
    set gates {}
    foreach role {D F C C C C C C D} {
        set x [expr {$xsource + ($k + 0.5) * $finger}]
        switch $role {
            D { set name ${prefix}D$k }
            F { set name ${prefix}F }
            C { set name ${prefix}C[incr unit] }
        }
        fet $name $kind up $x bottom $edge 2 4 $extra
        set y $dev($name,y)
        if {$role eq "D"} {
            # Dummy: every terminal onto the ring
            rect locali [expr {$x - $finger / 2}] $dev($name,rail) \
                [expr {$x + $finger / 2}] $dev($name,far)
        } else {
            rect locali [expr {[strip $name right] - 0.085}] [expr {$y - 1}] \
                [expr {$x + $finger / 2}] [expr {$y + 1}]
            set drainx($row,$role,$unit) [strip $name left]
            lappend gates $x
        }
        incr k
    }
    set pad $dev(${prefix}F,pad)
    rect metal1 [expr {[lindex $gates 0] - 1.98}] [expr {$pad - 0.115}] \
        [expr {[lindex $gates end] + 1.98}] [expr {$pad + 0.115}]
    set gateline($row) [list [expr {[lindex $gates end] + 1}] $pad]
    set rowy($row) $y
}

# Fine fingers: the bus runs to the first row's finger, and the second row's
# finger sits straight above it on a metal2 riser. The coarse bus runs under
# every coarse finger of the first row, and one riser joins the second row's
# bus, so the joint has no long parallel run beside a gate line.
foreach {r1 r2 f c} {n1 n2 df dc p1 p2 uf uc} {
    set xf $drainx($r1,F,0)
    track $bus($f) $j1 $xf
    via via1 $xf $bus($f)
    set yf2 [expr {$rowy($r2) - 0.3}]
    riser $xf $bus($f) $yf2
    set xc1 $drainx($r1,C,1)
    set xc6 $drainx($r1,C,6)
    track $bus($c) $j3 $xc6
    set yc2 [expr {$rowy($r2) + 0.4}]
    track $yc2 $xc1 $xc6
    for {set u 1} {$u <= 6} {incr u} {
        via via1 $drainx($r1,C,$u) $bus($c)
        via via1 $drainx($r2,C,$u) $yc2
    }
    vrect metal2 [expr {$xc1 - 0.15}] [expr {$xc1 + 0.15}] $bus($c) $yc2
}

# Up rows to VDD along the top of the second row
set y $dev(XMVD0,far)
rect metal1 $xsource [expr {$y - 0.12}] [expr {$width - 0.2}] [expr {$y + 0.12}]
rect metal1 [expr {$width - 1.2}] [expr {$y - 0.12}] [expr {$width - 0.2}] [expr {$ytop + 0.8}]

# ------------------------------------------------------------------------------
# Gate logic
# ------------------------------------------------------------------------------

# NAND3 of win, fine or coarse, dec or decb, then an inverter. The table
# gives the channel A row of dec or decb and the channel B rows of the outputs.
set ybridge [expr {$ylogic + 0.575}]
set gates {
    UF 1 ufh 1 0
    DF 2 dfh 3 2
    UC 1 uch 5 4
    DC 2 dch 7 6
}
set g 0
foreach {tag decrow out barrow outrow} $gates {
    for {set i 0} {$i < 4} {incr i} { set x$i [column [expr {4 * $g + $i}]] }
    pair XMG${tag}p0 XMG${tag}n0 $x0 0.84 [expr {$g == 0}]
    pair XMG${tag}p1 XMG${tag}n1 $x1 0.84
    pair XMG${tag}p2 XMG${tag}n2 $x2 0.84
    pair XMI${tag}p  XMI${tag}n  $x3 0.42

    foreach {index y} [list 0 $A(4) 1 $A(3) 2 $A($decrow)] {
        foreach side {p n} { via via1 [gate XMG${tag}${side}$index $y] $y }
    }
    foreach name [list XMG${tag}p0 XMG${tag}n0 XMG${tag}p1 XMG${tag}p2] {
        via via1 [drain $name $A(5)] $A(5)
    }
    foreach name [list XMI${tag}p XMI${tag}n] {
        via via1 [gate $name $A(5)] $A(5)
        set xout [drain $name $A(6)]
    }
    via via1 $xout $A(6)
    foreach name [list XMG${tag}p0 XMG${tag}p1 XMG${tag}p2 XMI${tag}p XMG${tag}n2 XMI${tag}n] {
        tie $name right
    }
    bridge XMG${tag}n0 XMG${tag}n1 $ybridge
    bridge XMG${tag}n1 XMG${tag}n2 $ybridge
    track $A(5) [expr {$x0 - 0.55}] $x3

    drop [expr {$x1 + 0.4}] $A(5) $B($barrow)
    drop $xout $A(6) $B($outrow)
    set target(${out}_b) [list [expr {$x1 + 0.4}] $B($barrow)]
    set target($out)     [list $xout $B($outrow)]
    incr g
}

# Switch gates: p gates rise on metal1, n gates on metal3
set i 0
foreach {p n} {ufh dfh_b ufh_b dfh uch_b dch uch dch_b} {
    set x $dev([lindex {XSDFD XSDFH XSDCH XSDCD} $i],x)
    lassign $target($p) xp yrow
    via via1 [gate [lindex {XSUFD XSUFH XSUCH XSUCD} $i] $yrow] $yrow
    track $yrow $x $xp
    lassign $target($n) xn yrow
    drop $x $yngate $yrow
    track $yrow $x $xn
    incr i
}

# ------------------------------------------------------------------------------
# Window, timer comparator and clock buffers
# ------------------------------------------------------------------------------

# Columns 16 to 20: the window NAND3 with its inverter and the start buffer,
# then the completion inverter, the timer reset, the comparator and the clock
# buffers. Channel A rows here: done 0, ckl 1, start 2, winb 3, win 4,
# ramp 5 and tmrb 6; tmr takes row 3 beyond the NAND3.
for {set i 16} {$i < 24} {incr i} { set x$i [column $i] }
pair XMW2p XMW2n $x16 0.42
pair XMWp0 XMWn0 $x17 0.84
pair XMWp1 XMWn1 $x18 0.84
pair XMWp2 XMWn2 $x19 0.84
pair XMR4p XMR4n $x20 0.42
fet XMR1 p down $x21 top $ytop 0.42 0.15 {glc 0 viagt 90}
fet XMR3 n up $x21 bottom $ylogic 0.84 0.15 {glc 0 viagb 90}
fet XMTR n up $x22 bottom $ylogic 0.42 0.15 {glc 0 viagb 90}
fet XMTIp p down $x23 top $ytop 0.42 0.15 {glc 0 viagt 90}
for {set k 0} {$k < 4} {incr k} {
    set xti($k) [column [expr {23 + $k}]]
    fet XMTIn$k n up $xti($k) bottom $ylogic 1 0.15 {glc 0 viagb 90}
}

foreach name {XMW2p XMW2n XMWp0 XMWp1 XMWp2 XMWn2 XMR4p XMR4n XMR1 XMR3 XMTR XMTIp} {
    tie $name right
}
for {set k 0} {$k < 4} {incr k} { tie XMTIn$k right }
bridge XMWn0 XMWn1 $ybridge
bridge XMWn1 XMWn2 $ybridge

foreach {name r} {XMW2p 3 XMW2n 3 XMWp0 2 XMWn0 2 XMWp1 1 XMWn1 1 XMWp2 6 XMWn2 6
                  XMR4p 5 XMR4n 5 XMR1 0 XMR3 0 XMTR 5 XMTIp 3} {
    via via1 [gate $name $A($r)] $A($r)
}
foreach {name r} {XMW2p 4 XMW2n 4 XMWp0 3 XMWn0 3 XMWp1 3 XMWp2 3 XMR4p 2 XMR4n 2
                  XMR1 5 XMR3 5 XMTR 3 XMTIp 6} {
    via via1 [drain $name $A($r)] $A($r)
}
for {set k 0} {$k < 4} {incr k} {
    via via1 [gate XMTIn$k $A(3)] $A(3)
    via via1 [drain XMTIn$k $A(6)] $A(6)
}

# Clock buffers
set xk2 [column 27]
set xk1 [column 28]
pair XMK2p XMK2n $xk2 0.42
pair XMK1p XMK1n $xk1 0.42
foreach name {XMK2p XMK2n XMK1p XMK1n} { tie $name right }
foreach name {XMK2p XMK2n} { via via1 [drain $name $A(1)] $A(1) ; gate $name $A(3) }
foreach name {XMK1p XMK1n} { gate $name $A(6) ; drain $name $A(3) }
rect metal1 [expr {$xk2 - 0.13}] [expr {$A(3) - 0.1}] [expr {$xk1 - 0.4}] [expr {$A(3) + 0.1}]
via via1 $xk1 $A(6)

# Channel A tracks
track $A(0) 0.19       $x21
track $A(1) 0.19       [column 10]
track $A(2) 0.19       [column 14]
track $A(3) [column 1] [column 5]
track $A(3) [column 9] [column 13]
track $A(4) [column 0] [expr {$x16 - 0.55}]
track $A(1) $x18       [expr {$xk2 - 0.55}]
track $A(2) $x17       [expr {$x20 - 0.55}]
track $A(3) $x16       [expr {$x19 - 0.55}]
track $A(5) $x20       $x22
track $A(6) $x19       [expr {$xti(3) - 0.55}]
track $A(3) [expr {$x22 - 0.55}] $xti(3)

# ------------------------------------------------------------------------------
# Timer
# ------------------------------------------------------------------------------

# Twenty-four vrefp fingers in four six-finger devices, two rows sitting on
# the logic VDD rail with their gate lines side by side, and the cascode at
# the end of the first row. The cascode's gate is on VSS, brought up beside
# tmr.
set tpitch 4.29
set ttop [expr {$ytimer + 3.31}]
foreach {name left first} {XMTa 1.0 1 XMTb 27.88 0} {
    set cy [expr {$ytimer + 1.655}]
    device sky130_fd_pr__pfet_01v8 $name [expr {$left - 0.265}] [expr {$ytimer - 0.265}] \
        [list w 2 l 4 nf 6 topc 1 botc 0 glc $first viagb 90]
    set dev($name,x)    [expr {$left + 13.44}]
    set dev($name,y)    [expr {$cy - 0.18}]
    set dev($name,pad)  [expr {$cy - 0.18 + 1.32}]
    set dev($name,rail) $ytimer
}
foreach {name left first} {XMTc 1.0 1 XMTd 27.88 0} {
    set cy [expr {$ttop + 1.655}]
    device sky130_fd_pr__pfet_01v8 $name [expr {$left - 0.265}] [expr {$ttop - 0.265}] \
        [list w 2 l 4 nf 6 topc 0 botc 1 glc $first gbc 0 viagt 90]
    set dev($name,x)    [expr {$left + 13.44}]
    set dev($name,y)    [expr {$cy + 0.18}]
    set dev($name,pad)  [expr {$cy + 0.18 - 1.32}]
    set dev($name,rail) [expr {$ttop + 3.31}]
}
set xtc [expr {27.88 + 26.88 + 0.965}]
fet XMTC p up $xtc bottom $ytimer 2 0.5 {glc 0 viagb 90}

# Sources to the rail, drains to tsrc on metal2 along the row
set ytsrc [expr {$dev(XMTa,y) + 0.4}]
set ytsrc2 [expr {$dev(XMTc,y) - 0.4}]
foreach name {XMTa XMTb XMTc XMTd} yt [list $ytsrc $ytsrc $ytsrc2 $ytsrc2] {
    for {set k 0} {$k <= 6} {incr k} {
        set xs [expr {$dev($name,x) + ($k - 3) * $tpitch}]
        if {$k % 2 == 0} {
            vrect metal1 [expr {$xs - 0.115}] [expr {$xs + 0.115}] $dev($name,y) $dev($name,rail)
        } else {
            via via1 $xs $yt
        }
    }
}
track $ytsrc [expr {$dev(XMTa,x) - 2 * $tpitch}] [strip XMTC left]
via via1 [strip XMTC left] $ytsrc
track $ytsrc2 [expr {$dev(XMTc,x) - 2 * $tpitch}] [expr {$dev(XMTd,x) + 2 * $tpitch}]
set xr [expr {$dev(XMTd,x) - 2 * $tpitch}]
vrect metal2 [expr {$xr - 0.15}] [expr {$xr + 0.15}] $ytsrc $ytsrc2

# Second row's sources to VDD along its top, down the right edge
set yt2 $dev(XMTc,rail)
rect metal1 1.0 [expr {$yt2 - 0.12}] [expr {$width - 0.2}] [expr {$yt2 + 0.12}]
rect metal1 [expr {$width - 1.2}] [expr {$ytop - 0.2}] [expr {$width - 0.2}] [expr {$yt2 + 0.12}]

# Gates of both timer devices to vrefp
set ytg $dev(XMTa,pad)
rect metal1 [expr {$dev(XMTa,x) - 3 * $tpitch}] [expr {$ytg - 0.115}] \
    [expr {$dev(XMTb,x) + 3 * $tpitch}] [expr {$ytg + 0.115}]
rect metal1 [expr {$dev(XMTc,x) - 3 * $tpitch}] [expr {$dev(XMTc,pad) - 0.115}] \
    [expr {$dev(XMTd,x) + 3 * $tpitch}] [expr {$dev(XMTc,pad) + 0.115}]
foreach name {XMTa XMTb} {
    foreach j {0 5} {
        set xg [expr {$dev($name,x) + ($j - 2.5) * $tpitch}]
        vrect metal1 [expr {$xg - 0.13}] [expr {$xg + 0.13}] $ytg $dev(XMTc,pad)
    }
}
via via1 [expr {$dev(XMTb,x) + 2.5 * $tpitch}] $ytg
track $ytg [expr {$dev(XMTb,x) + 2.5 * $tpitch}] $xvrefp
via via2 $xvrefp $ytg

# tmr: cascode drain over to a metal3 drop through channel A to the ramp
# capacitor
set xtmr [expr {$x22 - 0.55}]
set ytmr [expr {$dev(XMTC,y) - 0.5}]
via via1 [strip XMTC right] $ytmr
track $ytmr $xtmr [strip XMTC right]

# Cascode gate on VSS: a metal3 column from the logic VSS line
set xvss [expr {$xtmr - 1.0}]
set yvss [expr {$ytg + 0.75}]
vrect metal1 [expr {$xtc - 0.13}] [expr {$xtc + 0.13}] $dev(XMTC,pad) $yvss
via via1 $xtc $yvss
track $yvss $xvss $xtc
stack 1 3 $xvss $ylogic
vrect metal3 [expr {$xvss - 0.15}] [expr {$xvss + 0.15}] $ylogic $yvss
via via2 $xvss $yvss

# Ramp capacitor over the comparator, its bottom plate on the VSS column and
# its top plate to tmr on metal4. The metal4 comes in from above, because the
# bottom plate's contact strip on the right also reaches metal4.
set ctx [expr {$xvss - 3.92}]
set cty [expr {$ylogic + 0.8}]
set ytop4 [expr {$cty + 3.3}]
device sky130_fd_pr__cap_mim_m3_1 XCT $ctx $cty {w 2.32 l 2.32}
rect metal3 [expr {$ctx + 0.3}] [expr {$cty + 0.3}] [expr {$xvss + 0.15}] [expr {$cty + 0.8}]
stack 3 4 $xtmr $ytop4
rect metal4 [expr {$ctx + 0.9}] [expr {$ytop4 - 0.3}] [expr {$xtmr + 0.25}] [expr {$ytop4 + 0.3}]
rect metal4 [expr {$ctx + 0.9}] [expr {$cty + 1.0}] [expr {$ctx + 1.5}] [expr {$ytop4 + 0.3}]
vrect metal3 [expr {$xtmr - 0.15}] [expr {$xtmr + 0.15}] $ytop4 $ytmr
via via2 $xtmr $A(3)
via via2 $xtmr $ytmr

# ------------------------------------------------------------------------------
# Supplies and wells
# ------------------------------------------------------------------------------

set xend [expr {$xk1 + 0.79}]
rect metal1 0 0 $width 1
rect metal1 0 [expr {$ytop - 0.2}] $width [expr {$ytop + 0.8}]
rect metal1 0.2 [expr {$ylogic - 0.15}] $xend [expr {$ylogic + 0.15}]
rect metal1 0.2 0 0.7 [expr {$ylogic + 0.15}]
rect nwell [expr {$xswitch - 0.265}] [expr {$yup - 0.265}] \
    [expr {$xsource + 9 * $finger + 0.265}] [expr {$dev(XMVD0,far) + 0.265}]
rect nwell 0.735 [expr {$ytop - 2.415}] [expr {$xtc + 1.23}] [expr {$ttop + 3.575}]

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

# Reference gate lines out to the right of the logic, each column joining
# the two rows of its direction
foreach {r1 r2 x} [list n1 n2 $xvrefn p1 p2 $xvrefp] {
    foreach row [list $r1 $r2] {
        lassign $gateline($row) x0 y
        via via1 $x0 $y
        rect metal2 $x0 [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    }
    drop $x [lindex $gateline($r1) 1] [lindex $gateline($r2) 1]
}

# Top pins drop on metal3
set top [expr {$height - 0.25}]
set pins [list fine   [expr {[column 3] + 0.4}]  $A(3) \
               coarse [expr {[column 11] + 0.4}] $A(3) \
               clk    $xk1                       $A(6) \
               vrefp  $xvrefp                    [lindex $gateline(p2) 1] \
               vrefn  $xvrefn                    [lindex $gateline(n2) 1]]
foreach {name x y} $pins {
    drop $x $y $top
    pin $name metal2 [expr {$x - 0.25}] [expr {$height - 0.5}] [expr {$x + 0.25}] $height
}
foreach {name r} {done 0 dec 1 decb 2} {
    pin $name metal2 0 [expr {$A($r) - 0.15}] 0.4 [expr {$A($r) + 0.15}]
}
pin VDD metal1 0 [expr {$ytop - 0.2}] 1 [expr {$ytop + 0.8}]
pin VSS metal1 0 0 1 1

finish core_pump
quit -noprompt
