# ==============================================================================
# core_amp.tcl     Preamplifier and StrongARM latch of the core
# ==============================================================================

source layout/common.tcl
load core_amp -force

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

proc hwire {layer x1 x2 y width} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $h}] [expr {$y - $h}] \
        [expr {max($x1, $x2) + $h}] [expr {$y + $h}]
}

proc vwire {layer x y1 y2 width} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {$x - $h}] [expr {min($y1, $y2) - $h}] \
        [expr {$x + $h}] [expr {max($y1, $y2) + $h}]
}

# Via1 on a 0.23 um source or drain strip, narrow enough for the strip
# beside it at 0.44 um pitch
proc sd {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect via1   [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect metal2 [expr {$x - 0.13}] [expr {$y - 0.19}] [expr {$x + 0.13}] [expr {$y + 0.19}]
}

# Single-finger fet placed by the centre of its diffusion, with one gate
# contact (top or bot). The generator keeps 0.475 um from diffusion to ring
# on the side without a contact.
proc fet {name type cx cy w gate {extra {}}} {
    set far [expr {$type eq "n" ? 0.785 : 0.83}]
    if {$gate eq "top"} {
        set contacts {topc 1 botc 0}
        set below 0.475
    } else {
        set contacts {topc 0 botc 1}
        set below $far
    }
    set lly [expr {$cy - $w / 2.0 - $below - 0.265}]
    device sky130_fd_pr__${type}fet_01v8 $name [expr {$cx - 1.055}] $lly \
        [concat [list w $w l 0.15 nf 1] $contacts $extra]
}

# Metal1 from gate pad to gate pad, no wider or longer than the pads
proc gateline {x y1 y2} {
    rect metal1 [expr {$x - 0.145}] [expr {min($y1, $y2) - 0.115}] \
        [expr {$x + 0.145}] [expr {max($y1, $y2) + 0.115}]
}

# Centre of the gate contact pad
proc pad {type cy w gate} {
    set gap [expr {$type eq "n" ? 0.275 : 0.32}]
    if {$gate eq "top"} {
        return [expr {$cy + $w / 2.0 + $gap}]
    }
    return [expr {$cy - $w / 2.0 - $gap}]
}

# ------------------------------------------------------------------------------
# Frame
# ------------------------------------------------------------------------------

set width  46.2
set height 29.0

rect metal1 0 0 $width 1.0
rect metal1 0 [expr {$height - 1.0}] $width $height
pin VSS metal1 0 0 $width 1.0
pin VDD metal1 0 [expr {$height - 1.0}] $width $height

# ==============================================================================
# Preamplifier
# ==============================================================================

# ------------------------------------------------------------------------------
# Input pair, D A B B A D with A = XM1 (tia) and B = XM2 (hold)
# ------------------------------------------------------------------------------

set px 3.0
set py 9.2
set role {D A B B A D}
for {set i 0} {$i < 6} {incr i} {
    set cx($i) [expr {$px + 2.1 * $i}]
    set extra {}
    if {$i == 5} {set extra {viagr 100}}
    device sky130_fd_pr__nfet_01v8 pair$i [expr {$cx($i) - 1.315}] [expr {$py - 4.3}] \
        [concat {w 6.5 l 0.15 nf 2} $extra]
}
set top [expr {$py + 3.525}]
set bot [expr {$py - 3.525}]

# gate lines, tia on metal1 and hold on metal3
hwire metal1 1.4 [expr {$cx(4) + 0.24}] [expr {$py + 4.5}] 0.23
hwire metal1 1.4 [expr {$cx(4) - 0.24}] [expr {$py - 4.5}] 0.23
vwire metal1 1.4 [expr {$py - 4.5}] [expr {$py + 4.5}] 0.23
hwire metal3 0.6 [expr {$cx(3) + 0.24}] [expr {$py + 5.1}] 0.3
hwire metal3 0.6 [expr {$cx(3) - 0.24}] [expr {$py - 5.1}] 0.3
vwire metal3 0.6 [expr {$py - 5.1}] [expr {$py + 5.1}] 0.3

for {set i 0} {$i < 6} {incr i} {
    set xt [expr {$cx($i) + 0.24}]
    set xb [expr {$cx($i) - 0.24}]
    switch [lindex $role $i] {
        A {
            gateline $xt $top [expr {$py + 4.5}]
            gateline $xb $bot [expr {$py - 4.5}]
        }
        B {
            gateline $xt $top [expr {$py + 3.95}]
            stack 1 3 $xt [expr {$py + 3.95}]
            vwire metal3 $xt [expr {$py + 3.95}] [expr {$py + 5.1}] 0.3
            gateline $xb $bot [expr {$py - 3.95}]
            stack 1 3 $xb [expr {$py - 3.95}]
            vwire metal3 $xb [expr {$py - 3.95}] [expr {$py - 5.1}] 0.3
        }
        D {
            gateline $xt $top [expr {$py + 4.035}]
            via viali $xt [expr {$py + 4.035}]
            gateline $xb $bot [expr {$py - 4.035}]
            via viali $xb [expr {$py - 4.035}]
        }
    }
}

# dummies tied to their ring
hwire metal1 [expr {$cx(0) - 1.05}] [expr {$cx(0) + 0.48}] [expr {$py + 2.8}] 0.23
via viali [expr {$cx(0) - 1.05}] [expr {$py + 2.8}]
hwire metal1 [expr {$cx(5) - 0.48}] [expr {$cx(5) + 1.05}] [expr {$py + 2.8}] 0.23

# source and drain buses
set ytail [expr {$py - 2.4}]
set youtn [expr {$py + 0.2}]
set youtp [expr {$py + 2.2}]
foreach i {1 2 3 4} {
    sd [expr {$cx($i) - 0.48}] $ytail
    sd [expr {$cx($i) + 0.48}] $ytail
}
hwire metal2 [expr {$cx(1) - 0.48}] [expr {$cx(4) + 0.48}] $ytail 0.4
sd $cx(1) $youtn
sd $cx(4) $youtn
sd $cx(2) $youtp
sd $cx(3) $youtp

# ring to VSS
vwire metal1 [expr {$cx(5) + 1.05}] 0.5 [expr {$py - 3.0}] 0.23

# tia and hold
rect metal2 0 [expr {$py - 0.15}] 1.55 [expr {$py + 0.15}]
via via1 1.4 $py
pin tia metal2 0 [expr {$py - 0.15}] 0.3 [expr {$py + 0.15}]
rect metal2 0.45 0 0.75 [expr {$py - 5.1}]
via via2 0.6 [expr {$py - 5.1}]
pin hold metal2 0.45 0 0.75 0.3

# ------------------------------------------------------------------------------
# Tail XM3
# ------------------------------------------------------------------------------

set tx [expr {$px + 5.25}]
set ty 2.135
device sky130_fd_pr__nfet_01v8 tail [expr {$tx - 4.06}] [expr {$ty - 1.55}] \
    {w 1 l 1 nf 5 topc 0 botc 1 viagb 100}
for {set k 0} {$k <= 5} {incr k} {
    set x [expr {$tx + ($k - 2.5) * 1.29}]
    if {$k % 2 == 0} {
        vwire metal1 $x [expr {$ty + 0.5}] 3.11 0.23
        via viali $x 3.11
    } else {
        vwire metal1 $x [expr {$ty + 0.5}] 3.7 0.23
    }
}
hwire metal1 [expr {$tx - 1.935}] [expr {$tx + 3.225}] 3.7 0.3
via via1 $tx 3.7
vwire metal2 $tx 3.7 $ytail 0.26

# vbn
hwire metal1 [expr {$tx - 3.06}] [expr {$tx + 3.06}] 1.36 0.23
via via1 [expr {$tx + 2.58}] 1.36
rect metal2 [expr {$tx + 2.43}] 0 [expr {$tx + 2.73}] 1.36
pin vbn metal2 [expr {$tx + 2.43}] 0 [expr {$tx + 2.73}] 0.3

# ------------------------------------------------------------------------------
# Load resistors, strips D A B B A A B B A D with A = XR2 and B = XR1
# ------------------------------------------------------------------------------

# Each load is four strips in series. Both ends of each chain sit on the
# bottom heads, so only VDD needs a long strap.
set rx 21.6
set ry 13.87
device sky130_fd_pr__res_high_po_0p69 loads [expr {$rx - 6.44}] [expr {$ry - 13.285}] \
    {l 20.75 nx 10 viagb 100}
for {set k 0} {$k < 10} {incr k} {
    set sx($k) [expr {$rx + ($k - 4.5) * 1.17}]
}
set ht1 [expr {$ry + 10.32}]

# bottom heads
rect metal1 [expr {$sx(0) - 0.295}] 1.6 [expr {$sx(2) + 0.295}] 2.1
rect metal1 [expr {$sx(4) - 0.295}] 1.6 [expr {$sx(5) + 0.295}] 2.1
via via1 $sx(3) 2.9
via via1 $sx(6) 2.9
hwire metal2 $sx(3) $sx(6) 2.9 0.3

# top heads
rect metal1 [expr {$sx(2) - 0.295}] 24.6 [expr {$sx(3) + 0.295}] 25.1
rect metal1 [expr {$sx(6) - 0.295}] 24.6 [expr {$sx(7) + 0.295}] 25.1
foreach k {1 4 5 8} {via via1 $sx($k) 25.5}
hwire metal2 $sx(1) $sx(4) 25.5 0.3
hwire metal2 $sx(5) $sx(8) 25.5 0.3

# dummy strips, left on VDD and right on VSS
rect metal1 [expr {$sx(0) - 0.295}] $ht1 [expr {$sx(0) + 0.295}] 28.2
stack 1 3 $sx(0) 2.8
vwire metal3 $sx(0) 2.8 28.5 0.3
stack 1 3 $sx(0) 28.5
rect metal1 [expr {$sx(9) - 0.295}] 0.9 [expr {$sx(9) + 0.295}] 1.6
hwire metal1 $sx(9) [expr {$rx + 6.175}] 25.2 0.3
via viali [expr {$rx + 6.175}] 25.2

# outputs to the pair and the latch
sd $sx(7) 2.4
vwire metal2 $sx(7) 2.4 $youtn 0.26
hwire metal2 $cx(1) $sx(7) $youtn 0.4
hwire metal2 $sx(7) 28.5 2.85 0.3
sd $sx(8) 3.4
vwire metal2 $sx(8) 3.4 $youtp 0.26
hwire metal2 $cx(2) $sx(8) $youtp 0.4
hwire metal2 $sx(8) 29.1 3.62 0.3

# ==============================================================================
# Latch
# ==============================================================================

set ax 36.0

# ------------------------------------------------------------------------------
# StrongARM, mirrored about x = ax
# ------------------------------------------------------------------------------

# s = -1 draws the outa side
foreach s {-1 1} side {a b} {
    set c   [expr {$ax + $s * 0.79}]
    set in  [expr {$ax + $s * 0.57}]
    set out [expr {$ax + $s * 1.01}]

    # clock tail XM0, halves
    fet xm0$side n $c 2.135 1 bot {viagb 70}
    sd $in 2.135
    hwire metal1 $out [expr {$ax + $s * 1.58}] 2.135 0.27
    via viali [expr {$ax + $s * 1.58}] 2.135

    # input pair XM1, XM2
    fet xin$side n $c 4.895 2 bot
    sd $in 4.895
    vwire metal1 $out 5.895 6.845 0.23

    # cross-coupled nfets XM3, XM4
    fet xn$side n $c 7.345 1 top
    sd $in 7.345

    # cross-coupled pfets XM5, XM6, gate line
    fet xp$side p $c 10.75 1 bot {viagt 70}
    sd $in 10.75
    vwire metal1 $out 11.25 11.725 0.23
    gateline $c 8.12 9.93
    vwire metal2 $in 7.345 15.0 0.26

    # resets XM7, XM8 on outa, outb and XM9, XM10 on xa, xb
    set x7 [expr {$ax + $s * 2.9}]
    set x9 [expr {$ax + $s * 5.0}]
    fet xr$side p $x7 11.0 0.5 bot {viagt 100}
    fet xx$side p $x9 11.0 0.5 bot {viagt 100}
    vwire metal1 [expr {$x7 + $s * 0.22}] 11.25 11.725 0.23
    vwire metal1 [expr {$x9 - $s * 0.22}] 11.25 11.725 0.23
    sd [expr {$x7 - $s * 0.22}] 11.0
    hwire metal2 $in [expr {$x7 - $s * 0.22}] 11.0 0.26

    # xa, xb
    set xx [expr {$x9 + $s * 0.22}]
    sd $out 6.37
    hwire metal2 $out $xx 6.37 0.26
    vwire metal2 $xx 6.37 11.0 0.26
    sd $xx 11.0

    # clkl
    set xc [expr {$ax + $s * 5.97}]
    hwire metal1 $x7 $xc 10.43 0.23
    via via1 $xc 10.43
    via via1 $xc 1.36
}
hwire metal1 [expr {$ax - 5.97}] [expr {$ax + 5.97}] 1.36 0.23
vwire metal2 [expr {$ax - 5.97}] 1.36 10.43 0.26
vwire metal2 [expr {$ax + 5.97}] 1.36 17.54 0.26

# tail
hwire metal2 [expr {$ax - 0.57}] [expr {$ax + 0.57}] 2.135 0.26
hwire metal2 [expr {$ax - 0.57}] [expr {$ax + 0.57}] 4.895 0.26
vwire metal2 $ax 2.135 4.895 0.26

# Cross coupling on metal3. The two links run at different heights but have
# the same length.
foreach s {-1 1} y {8.75 9.55} {
    set xs [expr {$ax + $s * 1.6}]
    hwire metal1 [expr {$ax + $s * 0.79}] $xs $y 0.23
    stack 1 3 $xs $y
    hwire metal3 $xs [expr {$ax - $s * 0.57}] $y 0.3
    via via2 [expr {$ax - $s * 0.57}] $y
}

# inputs pop (XM1) and pon (XM2)
hwire metal1 29.1 [expr {$ax - 0.79}] 3.62 0.23
via via1 29.1 3.62
hwire metal1 28.5 [expr {$ax + 0.79}] 3.11 0.23
gateline [expr {$ax + 0.79}] 3.11 3.62
via via1 28.5 2.85

# ------------------------------------------------------------------------------
# Wells and supply straps
# ------------------------------------------------------------------------------

# One well for the reset row and the inverter pfets, another for the NAND
# pfets, so that no two wells sit closer than 1.27 um
rect nwell [expr {$ax - 6.055}] 9.155 [expr {$ax + 9.105}] 14.8
rect nwell [expr {$ax - 6.805}] 25.74 [expr {$ax + 6.805}] 28.6

rect metal1 [expr {$ax - 7.5}] 11.55 [expr {$ax + 9.2}] 12.35
rect metal1 [expr {$ax - 6.85}] 18.3 [expr {$ax + 9.2}] 19.2
vwire metal2 [expr {$ax - 7.3}] 11.95 28.5 0.3
via via1 [expr {$ax - 7.3}] 11.95
via via1 [expr {$ax - 7.3}] 28.5
stack 1 3 [expr {$ax - 6.6}] 18.75
vwire metal3 [expr {$ax - 6.6}] 0.5 18.75 0.3
stack 1 3 [expr {$ax - 6.6}] 0.5

# ------------------------------------------------------------------------------
# Output inverters and clock buffers, pfets below nfets
# ------------------------------------------------------------------------------

# Each column: name, offset, pfet and nfet widths, drain on the outer (o)
# or inner (i) strip
foreach {name offset wp wn drain} {
    xma2 -3.45 0.84 0.42 o
    xma1 -1.15 0.84 0.42 o
    xma3  1.15 0.84 0.42 o
    xma4  3.45 0.84 0.42 o
    xmb2  5.75 2    1    o
    xmb1  8.05 0.84 0.42 i
} {
    set c [expr {$ax + $offset}]
    set s [expr {$offset < 0 ? -1 : 1}]
    if {$drain eq "o"} {set sign 1} else {set sign -1}
    set xd [expr {$c + $s * $sign * 0.22}]
    set xs [expr {$c - $s * $sign * 0.22}]
    set cp [expr {12.675 + $wp / 2.0}]
    set cn [expr {18.04 - $wn / 2.0}]
    fet ${name}p p $c $cp $wp top {viagb 100}
    fet ${name}n n $c $cn $wn bot {viagt 100}
    gateline $c [pad p $cp $wp top] [pad n $cn $wn bot]
    vwire metal1 $xs 12.2 [expr {$cp - $wp / 2.0}] 0.23
    vwire metal1 $xs [expr {$cn + $wn / 2.0}] 18.515 0.23
    sd $xd $cp
    sd $xd $cn
    vwire metal2 $xd $cp $cn 0.26
    set gx($name) $c
    set dx($name) $xd
}

# outa, outb to the first inverters
foreach {name s} {xma1 -1 xma3 1} {
    hwire metal1 $gx($name) [expr {$ax + $s * 0.57}] 15.0 0.23
    via via1 [expr {$ax + $s * 0.57}] 15.0
}

# sa, ra to the second inverters
foreach {from to s} {xma1 xma2 -1 xma3 xma4 1} {
    set xv [expr {$ax + $s * 2.6}]
    hwire metal1 $gx($to) $xv 16.1 0.23
    via via1 $xv 16.1
    hwire metal2 $xv $dx($from) 16.1 0.26
}

# clkb
hwire metal1 $gx(xmb2) [expr {$ax + 6.6}] 15.8 0.23
via via1 [expr {$ax + 6.6}] 15.8
hwire metal2 [expr {$ax + 6.6}] $dx(xmb1) 15.8 0.26

# clk
hwire metal1 $gx(xmb1) [expr {$ax + 9.25}] 15.8 0.23
via via1 [expr {$ax + 9.25}] 15.8
rect metal2 [expr {$ax + 9.1}] 15.8 [expr {$ax + 9.4}] $height
pin clk metal2 [expr {$ax + 9.1}] [expr {$height - 0.3}] [expr {$ax + 9.4}] $height

# ------------------------------------------------------------------------------
# SR latch and completion gate, NAND2 gates
# ------------------------------------------------------------------------------

# Input A drives the nfet next to the output, input B the one next to VSS.
proc nand {name offa offb w} {
    global ax
    set ca [expr {$ax + $offa}]
    set cb [expr {$ax + $offb}]
    set s  [expr {$offb > $offa ? 1 : -1}]
    set cn [expr {19.475 + $w / 2.0}]
    set cp [expr {27.675 - $w / 2.0}]
    fet ${name}na n $ca $cn $w top {viagb 100}
    fet ${name}nb n $cb $cn $w top {viagb 100}
    fet ${name}pa p $ca $cp $w bot {viagt 100}
    fet ${name}pb p $cb $cp $w bot {viagt 100}

    # stack and supplies
    hwire metal1 [expr {$ca + $s * 0.22}] [expr {$cb - $s * 0.22}] $cn 0.23
    vwire metal1 [expr {$cb + $s * 0.22}] 19.0 $cn 0.23
    vwire metal1 [expr {$ca + $s * 0.22}] $cp 28.15 0.23
    vwire metal1 [expr {$cb - $s * 0.22}] $cp 28.15 0.23

    # output
    set ya [expr {$ca - $s * 0.22}]
    set yb [expr {$cb + $s * 0.22}]
    sd $ya $cn
    sd $ya $cp
    sd $yb $cp
    vwire metal2 $ya $cn $cp 0.26
    hwire metal2 $ya $yb $cp 0.26

    # gates
    gateline $ca [pad n $cn $w top] [pad p $cp $w bot]
    gateline $cb [pad n $cn $w top] [pad p $cp $w bot]
    return $ya
}

set ydec  [nand xs -5.75 -3.45 0.84]
set ydone [nand xd -1.15  1.15 0.6]
set ydecb [nand xr  5.75  3.45 0.84]

# Gate line to a metal3 track, offsets from the axis
proc tap {gate at y} {
    global ax
    hwire metal1 [expr {$ax + $gate}] [expr {$ax + $at}] $y 0.23
    stack 1 3 [expr {$ax + $at}] $y
}
set t1 21.4
set t2 22.5
set t3 23.6
set t4 24.7

# sn, rn
tap -5.75 -5.0 $t1
tap -1.15 -0.4 $t1
vwire metal2 $dx(xma2) 17.83 $t1 0.26
via via2 $dx(xma2) $t1
hwire metal3 [expr {$ax - 5.0}] [expr {$ax - 0.4}] $t1 0.3
tap 1.15 1.9 $t1
tap 5.75 5.0 $t1
vwire metal2 $dx(xma4) 17.83 $t1 0.26
via via2 $dx(xma4) $t1
hwire metal3 [expr {$ax + 1.9}] [expr {$ax + 5.0}] $t1 0.3

# dec, decb, done to the right edge
set xpin [expr {$width - 0.35}]
via via2 $ydec $t2
tap 3.45 2.7 $t2
hwire metal3 $ydec $xpin $t2 0.3
via via2 $ydecb $t3
tap -3.45 -2.7 $t3
hwire metal3 [expr {$ax - 2.7}] $xpin $t3 0.3
via via2 $ydone $t4
hwire metal3 $ydone $xpin $t4 0.3
foreach net {dec decb done} y [list $t2 $t3 $t4] {
    via via2 $xpin $y
    rect metal2 [expr {$width - 0.6}] [expr {$y - 0.15}] $width [expr {$y + 0.15}]
    pin $net metal2 [expr {$width - 0.3}] [expr {$y - 0.15}] $width [expr {$y + 0.15}]
}

finish core_amp
quit -noprompt
