# ==============================================================================
# core_pump.tcl     Charge pump sources, steering switches and pump logic
# ==============================================================================

source layout/common.tcl
load core_pump -force

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------

set width    57.5
set height   21.75

set pitch    1.58       ;# ring pitch of the L = 0.15 devices
set finger   5.43       ;# ring pitch of the L = 4 source fingers
set xswitch  1.2        ;# left ring side of the switch groups
set xsource  7.52       ;# left ring side of the source rows and the logic
set ydown    0.8        ;# ring bottom of the down sources and n switches
set yup      5.06       ;# ring bottom of the up sources and p switches
set ylogic   12.4       ;# ring bottom of the logic n row
set ytop     20.95      ;# ring top of the logic p row
set xvrefp   52.0
set xvrefn   53.0

# Channel A runs between the logic rows, channel B under the logic
for {set i 0} {$i < 7} {incr i} { set A($i) [expr {14.8 + 0.6 * $i}] }
for {set i 0} {$i < 8} {incr i} { set B($i) [expr {7.6 + 0.6 * $i}] }

# ------------------------------------------------------------------------------
# Device helpers
# ------------------------------------------------------------------------------

# Single-finger fet in its own guard ring, centred on x, standing on the ring
# edge y or hanging from it, with the gate contact above (up) or below (down)
# the diffusion. The offsets mirror the kit's MOS generator for a one-sided
# gate contact. Abutting rings share a side, whose contacts must come from
# one device only, so the right-hand device is given glc 0.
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

# Metal3 run with a via2 at each end
proc drop {x y1 y2} {
    vrect metal3 [expr {$x - 0.15}] [expr {$x + 0.15}] $y1 $y2
    via via2 $x $y1
    via via2 $x $y2
}

proc column {i} {
    global xsource pitch
    expr {$xsource + ($i + 0.5) * $pitch}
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

# Each group reads dump | source | hold | source | dump from left to right,
# so the two hold drains meet across one ring side.
set groups [list n $ydown {XSDFD XSDFH XSDCH XSDCD} {viagb 90} \
                 p $yup   {XSUFD XSUFH XSUCH XSUCD} {}]
foreach {kind edge names extra} $groups {
    set i 0
    foreach name $names {
        set x [expr {$xswitch + ($i + 0.5) * $pitch}]
        fet $name $kind up $x bottom $edge 0.42 0.15 [concat glc [expr {$i == 0}] $extra]
        incr i
    }
    lassign $names fd fh ch cd
    set y $dev($fd,y)
    bridge $fd $fh $y
    bridge $fh $ch $y
    bridge $ch $cd $y
    rect metal1 $xswitch [expr {$y - 0.1}] [expr {[strip $fd left] + 0.115}] [expr {$y + 0.1}]
    rect metal1 [expr {[strip $cd right] - 0.115}] [expr {$y - 0.1}] $xsource [expr {$y + 0.1}]
    for {set i 0} {$i <= 4} {incr i} {
        via via1 [expr {$xswitch + $i * $pitch}] $y
    }
    foreach i {0 2 4} { via via2 [expr {$xswitch + $i * $pitch}] $y }
}

set yn $dev(XSDFD,y)
set yp $dev(XSUFD,y)
set xhold [expr {$xswitch + 2 * $pitch}]

# Hold
vrect metal3 [expr {$xhold - 0.15}] [expr {$xhold + 0.15}] $yn $yp
vrect metal2 [expr {$xhold - 0.2}] [expr {$xhold + 0.2}] 0 $yn
pin hold metal2 [expr {$xhold - 0.2}] 0 [expr {$xhold + 0.2}] 0.4

# Dump, joined under the n group
set xdump [expr {$xswitch + 1.4}]
foreach x [list $xswitch $xsource] {
    vrect metal3 [expr {$x - 0.15}] [expr {$x + 0.15}] 0.55 $yp
}
rect metal3 [expr {$xswitch - 0.15}] 0.55 [expr {$xsource + 0.15}] 0.85
via via2 $xdump 0.7
vrect metal2 [expr {$xdump - 0.2}] [expr {$xdump + 0.2}] 0 0.7
pin dump metal2 [expr {$xdump - 0.2}] 0 [expr {$xdump + 0.2}] 0.4

# Source nodes up to their buses
set bus(df) [list [expr {$yn + 1.2}] [expr {$xswitch + $pitch}]     $yn]
set bus(dc) [list [expr {$yn + 0.6}] [expr {$xswitch + 3 * $pitch}] $yn]
set bus(uf) [list [expr {$yp + 1.2}] [expr {$xswitch + $pitch}]     $yp]
set bus(uc) [list [expr {$yp + 0.6}] [expr {$xswitch + 3 * $pitch}] $yp]
foreach net {df dc uf uc} {
    lassign $bus($net) y x ybridge
    vrect metal2 [expr {$x - 0.15}] [expr {$x + 0.15}] $ybridge $y
}

# n gates leave on metal3 over the p group
foreach name {XSDFD XSDFH XSDCH XSDCD} {
    set y [expr {$yn + 1.8}]
    via via1 [gate $name $y] $y
    via via2 $dev($name,x) $y
}

# ------------------------------------------------------------------------------
# Pump sources
# ------------------------------------------------------------------------------

# Seven equal fingers per row, coarse around the fine one, with a dummy at
# each end. Every finger has a ring of its own, so all see the same edges.
set rows [list down n $ydown XMD {glc 0 viagb 90} dc df \
               up   p $yup   XMU {glc 0 viagt 90} uc uf]
foreach {row kind edge prefix extra coarse fine} $rows {
    set k 0
    set unit 0
    set gates {}
    foreach role {D C C C F C C C D} {
        set x [expr {$xsource + ($k + 0.5) * $finger}]
        switch $role {
            D { set name ${prefix}D$k }
            F { set name ${prefix}F ; set net $fine }
            C { set name ${prefix}C[incr unit] ; set net $coarse }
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
            set busend($net) [strip $name left]
            via via1 $busend($net) [lindex $bus($net) 0]
            lappend gates $x
        }
        incr k
    }
    set pad $dev(${prefix}F,pad)
    rect metal1 [expr {[lindex $gates 0] - 1.98}] [expr {$pad - 0.115}] \
        [expr {[lindex $gates end] + 1.98}] [expr {$pad + 0.115}]
    set gateline($row) [list [expr {[lindex $gates end] + 1}] $pad]
}
foreach net {df dc uf uc} {
    lassign $bus($net) y x
    track $y $x $busend($net)
}

# Up row to VDD along its ring tops
set y $dev(XMUD0,far)
rect metal1 $xsource [expr {$y - 0.12}] [expr {$width - 0.2}] [expr {$y + 0.12}]
rect metal1 [expr {$width - 1.2}] [expr {$y - 0.12}] [expr {$width - 0.2}] $height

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
    set x [expr {$xswitch + ($i + 0.5) * $pitch}]
    lassign $target($p) xp yrow
    via via1 [gate [lindex {XSUFD XSUFH XSUCH XSUCD} $i] $yrow] $yrow
    track $yrow $x $xp
    lassign $target($n) xn yrow
    drop $x [expr {$yn + 1.8}] $yrow
    track $yrow $x $xn
    incr i
}

# ------------------------------------------------------------------------------
# Window timer and clock buffers
# ------------------------------------------------------------------------------

for {set i 16} {$i < 20} {incr i} { set x$i [column $i] }
pair XMW2p XMW2n $x16 0.42
pair XMWp0 XMWn0 $x17 0.84
pair XMWp1 XMWn1 $x18 0.84
pair XMR4p XMR4n $x19 0.42
foreach name {XMW2p XMW2n XMWp0 XMWp1 XMWn1 XMR4p XMR4n} { tie $name right }
bridge XMWn0 XMWn1 $ybridge
foreach {name r} {XMW2p 3 XMW2n 3 XMWp0 2 XMWn0 2 XMWp1 1 XMWn1 1 XMR4p 5 XMR4n 5} {
    via via1 [gate $name $A($r)] $A($r)
}
foreach {name r} {XMW2p 4 XMW2n 4 XMWp0 3 XMWn0 3 XMWp1 3 XMR4p 2 XMR4n 2} {
    via via1 [drain $name $A($r)] $A($r)
}

# Start delay
set xr5 [expr {[column 19] + 0.79 + 1.39}]
set xr2 [expr {$xr5 + 1.39 + 1.215}]
set xr3 [expr {$xr2 + 1.215 + 0.79}]
fet XMR5 n up   $xr5 bottom $ylogic 1.35 1.35 {glc 0 viagb 90}
fet XMR2 n up   $xr2 bottom $ylogic 1    1    {glc 0 viagb 90}
fet XMR3 n up   $xr3 bottom $ylogic 0.84 0.15 {glc 0 viagb 90}
fet XMR1 p down $xr3 top    $ytop   0.42 0.15 {glc 1 viagt 90}
foreach {name side} {XMR5 left XMR5 right XMR3 right XMR1 right} { tie $name $side }
bridge XMR2 XMR3 $ybridge
via via1 [gate XMR5 $A(5)] $A(5)
via via1 [drain XMR2 $A(5)] $A(5)
via via1 [drain XMR1 $A(5)] $A(5)
gate XMR1 $A(0)
via via1 [gate XMR3 $A(0)] $A(0)
via via1 [gate XMR2 $A(6)] $A(6)

# Clock buffers
set xk2 [expr {$xr3 + $pitch}]
set xk1 [expr {$xk2 + $pitch}]
pair XMK2p XMK2n $xk2 0.42
pair XMK1p XMK1n $xk1 0.42
foreach name {XMK2p XMK2n XMK1p XMK1n} { tie $name right }
foreach name {XMK2p XMK2n} { via via1 [drain $name $A(1)] $A(1) ; gate $name $A(3) }
foreach name {XMK1p XMK1n} { gate $name $A(6) ; drain $name $A(3) }
rect metal1 [expr {$xk2 - 0.13}] [expr {$A(3) - 0.1}] [expr {$xk1 - 0.4}] [expr {$A(3) + 0.1}]
via via1 $xk1 $A(6)

# Channel A tracks
track $A(0) 0.19       $xr3
track $A(1) 0.19       [column 10]
track $A(2) 0.19       [column 14]
track $A(3) [column 1] [column 5]
track $A(3) [column 9] [column 13]
track $A(4) [column 0] [expr {$x16 - 0.55}]
track $A(1) $x18       [expr {$xk2 - 0.55}]
track $A(2) $x17       [expr {$x19 - 0.55}]
track $A(3) $x16       [expr {$x18 - 0.55}]
track $A(5) $x19       [expr {$xr3 - 0.55}]

# ------------------------------------------------------------------------------
# Supplies and wells
# ------------------------------------------------------------------------------

set xend [expr {$xk1 + 0.79}]
rect metal1 0 0 $width 1
rect metal1 0 [expr {$height - 1}] $width $height
rect metal1 0.2 [expr {$ylogic - 0.15}] $xend [expr {$ylogic + 0.15}]
rect metal1 0.2 0 0.7 [expr {$ylogic + 0.15}]
rect nwell [expr {$xswitch - 0.265}] [expr {$yup - 0.265}] \
    [expr {$xsource + 9 * $finger + 0.265}] [expr {$dev(XMUD0,far) + 0.265}]
rect nwell [expr {$xsource - 0.265}] [expr {$ytop - 2.415}] [expr {$xend + 0.265}] \
    [expr {$ytop + 0.265}]

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

# Reference gate lines out to the right of the logic
foreach {row x} [list down $xvrefn up $xvrefp] {
    lassign $gateline($row) x0 y
    via via1 $x0 $y
    rect metal2 $x0 [expr {$y - 0.15}] $x [expr {$y + 0.15}]
}

# Top pins drop on metal3
set top [expr {$height - 0.25}]
set pins [list fine   [expr {[column 3] + 0.4}]  $A(3) \
               coarse [expr {[column 11] + 0.4}] $A(3) \
               vbn    $xr2                       $A(6) \
               clk    $xk1                       $A(6) \
               vrefp  $xvrefp                    [lindex $gateline(up) 1] \
               vrefn  $xvrefn                    [lindex $gateline(down) 1]]
foreach {name x y} $pins {
    drop $x $y $top
    pin $name metal2 [expr {$x - 0.25}] [expr {$height - 0.5}] [expr {$x + 0.25}] $height
}
foreach {name r} {done 0 dec 1 decb 2} {
    pin $name metal2 0 [expr {$A($r) - 0.15}] 0.4 [expr {$A($r) + 0.15}]
}
pin VDD metal1 0 [expr {$height - 1}] 1 $height
pin VSS metal1 0 0 1 1

finish core_pump
quit -noprompt
