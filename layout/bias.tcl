# ==============================================================================
# bias.tcl     Beta multiplier, start-up, bias_ok timer and supply monitor
# ==============================================================================

source layout/common.tcl
load bias -force

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------

# The divider and load units stand on the left, the split beta-multiplier
# resistor beside them, then two tiers of devices. Each tier has a VSS rail
# below, an nfet row, a channel for the gates, a pfet row and a VDD rail.
# Drains run in the channel below the nfets and above the pfets, metal2
# tracks carry each net along a channel and metal3 columns join the channels
# at the right, where the ports leave. The timer capacitor closes the top
# tier on the right.
set pitch   0.7         ;# metal2 track pitch
set margin  0.6         ;# channel edge to the first track centre
set xarray  0.5
set xtier   30.5
set xstrap  29.0        ;# VDD strap from the lower tier's rail to the top

# A stage's input and output never run on neighbouring tracks or columns,
# because their coupling slows the supply monitor and the timer by Miller
# feedback. kick keeps away from en_b, whose fall would hold it down.
set channels {
    L1  {en_b core_source vbp timer core_gate vbn kick}
    M1N {en_b core_gate vbn kick en}
    M1P {en vbp en_b}
    U1  {en_b vbp core_gate vbn kick}
    L2  {bias_ok monitor_out monitor_ok_b timer monitor_ok supply_ok timer_b}
    M2N {monitor_tap monitor_ok en_b monitor_out timer monitor_ok_b timer_b iref_low}
    M2P {vbp timer en_b monitor_ok_b monitor_out timer_b monitor_ok}
    U2  {monitor_ok_b timer monitor_ok bias_ok monitor_top supply_ok monitor_supply timer_b}
}

# Rows: device, kind, w, l, fingers, nets of the source and drain strips from
# left to right, gate net. A dummy's gate is tied to its ring.
set rows(N1) {
    dummy_left  n 5    0.5  1 {VSS VSS}                                       dummy
    mn2_left    n 5    0.5  4 {core_source vbp core_source vbp core_source}   core_gate
    mn1         n 5    0.5  1 {VSS core_gate}                                 core_gate
    mn2_right   n 5    0.5  4 {core_source vbp core_source vbp core_source}   core_gate
    dummy_right n 5    0.5  1 {VSS VSS}                                       dummy
    mn4         n 0.42 0.15 1 {VSS core_gate}                                 en_b
    mn3         n 1    1    1 {VSS vbn}                                       vbn
    mn5         n 0.42 0.15 1 {VSS vbn}                                       en_b
    mi0n        n 0.42 0.15 1 {VSS en_b}                                      en
    mn6         n 5    0.5  1 {VSS kick}                                      core_gate
    mn7         n 0.42 0.15 1 {VSS kick}                                      en_b
    mn9         n 0.42 0.15 1 {VSS timer}                                     kick
    mn8         n 0.42 2    1 {VSS vbp}                                       kick
}
set rows(P1) {
    mp2         p 2    1    1 {VDD core_gate}                                 vbp
    mp1         p 2    1    1 {VDD vbp}                                       vbp
    mp3         p 2    1    1 {VDD vbn}                                       vbp
    mp4         p 0.42 0.15 1 {VDD vbp}                                       en
    mi0p        p 0.84 0.15 1 {VDD en_b}                                      en
    mp5         p 0.42 10   1 {VDD kick}                                      en_b
}
set rows(N2) {
    mn11        n 0.42 8    1 {VSS monitor_out}                               monitor_tap
    mi3n        n 1    1    1 {VSS monitor_ok}                                monitor_out
    mi4n        n 0.42 1    1 {VSS monitor_ok_b}                              monitor_ok
    mi5n        n 2    0.15 1 {VSS supply_ok}                                 monitor_ok_b
    mn10        n 0.42 0.15 1 {VSS timer}                                     en_b
    mn12        n 0.42 0.15 1 {VSS timer}                                     iref_low
    mi1n        n 0.42 0.15 1 {VSS timer_b}                                   timer
    mi2n        n 0.42 0.15 1 {VSS bias_ok}                                   timer_b
}

# MP8 is drawn as three units of 4 um, because the generator puts the gate
# contacts of short multi-finger devices on both sides.
set rows(P2) {
    mp8a        p 4    0.25 1 {VDD monitor_supply}                            en_b
    mp8b        p 4    0.25 1 {VDD monitor_supply}                            en_b
    mp8c        p 4    0.25 1 {VDD monitor_supply}                            en_b
    mp7         p 0.42 0.15 1 {monitor_supply monitor_top}                    monitor_ok_b
    mi3p        p 4    1    1 {VDD monitor_ok}                                monitor_out
    mi4p        p 2    0.15 1 {VDD monitor_ok_b}                              monitor_ok
    mi5p        p 1    0.5  1 {VDD supply_ok}                                 monitor_ok_b
    mp6         p 0.5  1    1 {VDD timer}                                     vbp
    mi1p        p 0.84 0.15 1 {VDD timer_b}                                   timer
    mi2p        p 1.1  0.18 1 {VDD bias_ok}                                   timer_b
}

# Columns at the right, each a net joining its channels, bottom to top. The
# lower tier's columns end where the upper tier's start, so they share x.
# A column with stops on neighbouring tracks is as wide as its via pads,
# which would otherwise notch it. kick's column has no neighbour in the lower
# tier, and the timer reset that kick drives sits there too, because kick's
# wiring adds to the start-up time.
set columns {
    0 vbp          {bottom L1 M1P U1 M2P}
    1 en_b         {L1 M1N M1P U1 M2N M2P}
    2 timer        {L1 L2 M2N M2P U2}
    3 core_gate    {L1 M1N U1}
    3 monitor_out  {L2 M2N M2P}
    4 vbn          {bottom L1 M1N U1}
    4 monitor_ok_b {L2 M2N M2P U2}
    5 en           {bottom M1N M1P}
    5 timer_b      {L2 M2N M2P U2}
    6 kick         {L1 M1N U1}
    6 monitor_ok   {L2 M2N M2P U2}
    7 bias_ok      {L2 U2 top}
    8 supply_ok    {L2 U2 top}
    9 iref_low     {M2N top}
}

# ------------------------------------------------------------------------------
# Shapes
# ------------------------------------------------------------------------------

proc hwire {layer y x1 x2 {width 0.3}} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $h}] [expr {$y - $h}] [expr {max($x1, $x2) + $h}] [expr {$y + $h}]
}

proc vwire {layer x y1 y2 {width 0.3}} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {$x - $h}] [expr {min($y1, $y2) - $h}] [expr {$x + $h}] [expr {max($y1, $y2) + $h}]
}

# Via1 narrow enough for a strip beside it at 0.44 um pitch
proc narrow {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect via1   [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect metal2 [expr {$x - 0.13}] [expr {$y - 0.19}] [expr {$x + 0.13}] [expr {$y + 0.19}]
}

# ------------------------------------------------------------------------------
# Tracks
# ------------------------------------------------------------------------------

# Each net's track is drawn at the end from its leftmost to its rightmost
# contact.
proc tracks {name base} {
    global channels track
    set k 0
    foreach net [dict get $channels $name] {
        set track($name,$net) [expr {$base + $::margin + $k * $::pitch}]
        incr k
    }
    return [expr {$base + 2 * $::margin + ($k - 1) * $::pitch}]
}

proc reach {name net x} {
    global track reached
    if {![info exists track($name,$net)]} {
        error "no track for $net in channel $name"
    }
    lappend reached($name,$net) $x
    return $track($name,$net)
}

proc draw_tracks {} {
    global track reached
    foreach key [lsort [array names track]] {
        if {![info exists reached($key)] || [llength $reached($key)] < 2} {
            error "track $key has fewer than two contacts"
        }
        set xs [lsort -real $reached($key)]
        hwire metal2 $track($key) [lindex $xs 0] [lindex $xs end]
    }
}

# ------------------------------------------------------------------------------
# Transistors
# ------------------------------------------------------------------------------

# The generator centres the ring on the device and moves the diffusion away
# from a one-sided gate contact, by 0.155 um for an nfet and 0.18 um for a
# pfet. nfets take their gate contacts on top and pfets below, towards the
# channel between the rows.
proc mos {name kind w l fingers x y} {
    global dev
    if {$kind eq "n"} {
        set contacts {topc 1 botc 0}
        set shift -0.155
    } else {
        set contacts {topc 0 botc 1}
        set shift 0.18
    }
    lassign [device sky130_fd_pr__${kind}fet_01v8 $name $x $y \
        [concat [list w $w l $l nf $fingers] $contacts]] x1 y1 x2 y2
    set cx [expr {($x1 + $x2) / 2.0}]
    set cy [expr {($y1 + $y2) / 2.0 + $shift}]
    set dev($name) [dict create kind $kind w $w l $l nf $fingers cx $cx \
        low [expr {$cy - $w / 2.0}] high [expr {$cy + $w / 2.0}] box [list $x1 $y1 $x2 $y2]]
    if {$kind eq "n"} {
        dict set dev($name) pad [expr {$cy + $w / 2.0 + 0.275}]
    } else {
        dict set dev($name) pad [expr {$cy - $w / 2.0 - 0.32}]
    }
    return [expr {$x2 - $x1}]
}

proc field {name key} {dict get $::dev($name) $key}

proc strip_x {name i} {
    expr {[field $name cx] + ($i - [field $name nf] / 2.0) * ([field $name l] + 0.29)}
}

# A source or drain strip down (nfet) or up (pfet) to its rail or track
proc strip {name i net tier} {
    global rail
    set x [strip_x $name $i]
    if {[field $name kind] eq "n"} {
        set end [field $name low]
        set supply VSS
        set channel L$tier
    } else {
        set end [field $name high]
        set supply VDD
        set channel U$tier
    }
    if {$net eq $supply} {
        vwire metal1 $x $end $rail($supply$tier) 0.23
        return
    }
    set y [reach $channel $net $x]
    vwire metal1 $x $end $y 0.23
    narrow $x $y
}

# Gate pads joined along the fingers, then a riser to the gate's track. A
# dummy's riser ends on its own ring.
proc gate {name net tier} {
    set x    [field $name cx]
    set pad  [field $name pad]
    set span [expr {([field $name nf] - 1) / 2.0 * ([field $name l] + 0.29)}]
    hwire metal1 $pad [expr {$x - $span}] [expr {$x + $span}] 0.23
    lassign [field $name box] x1 y1 x2 y2
    if {$net eq "dummy"} {
        set y [expr {$y2 - 0.265}]
        vwire metal1 $x $pad $y 0.23
        via viali $x $y
        return
    }
    if {[field $name kind] eq "n"} {
        set y [reach M${tier}N $net $x]
    } else {
        set y [reach M${tier}P $net $x]
    }
    vwire metal1 $x $pad $y 0.23
    narrow $x $y
}

# Ring to its rail from the corner on the rail's side
proc tie {name tier} {
    global rail
    lassign [field $name box] x1 y1 x2 y2
    set x [expr {$x1 + 0.265}]
    if {[field $name kind] eq "n"} {
        set y [expr {$y1 + 0.265}]
        set end $rail(VSS$tier)
    } else {
        set y [expr {$y2 - 0.265}]
        set end $rail(VDD$tier)
    }
    via viali $x $y
    vwire metal1 $x $y $end 0.29
}

# Places a row from x, standing on y (nfets) or hanging from it (pfets), and
# returns the right end.
proc row {name x y} {
    global rows dev
    set tier [string index $name 1]
    foreach {device kind w l fingers nets gatenet} $rows($name) {
        if {$kind eq "p"} {
            set h [expr {$w + 1.48 + 0.36}]
            set width [mos $device $kind $w $l $fingers $x [expr {$y - $h}]]
        } else {
            set width [mos $device $kind $w $l $fingers $x $y]
        }
        set i 0
        foreach net $nets {
            strip $device $i $net $tier
            incr i
        }
        gate $device $gatenet $tier
        tie $device $tier
        set x [expr {$x + $width}]
    }
    return $x
}

proc tallest {name} {
    set h 0
    foreach {device kind w l fingers nets gatenet} $::rows($name) {
        set margin [expr {$kind eq "n" ? 1.79 : 1.84}]
        set h [expr {max($h, $w + $margin)}]
    }
    return $h
}

# ------------------------------------------------------------------------------
# Vertical plan
# ------------------------------------------------------------------------------

set rail(VSS1) 1.0
set y [tracks L1 $rail(VSS1)]
set ynrow1 $y
set y [tracks M1N [expr {$y + [tallest N1]}]]
set y [tracks M1P [expr {$y - 2 * $margin + $pitch}]]
set yprow1 [expr {$y + [tallest P1]}]
set y [tracks U1 $yprow1]
set rail(VDD1) $y

set rail(VSS2) [expr {$y + 2.5}]
set y [tracks L2 $rail(VSS2)]
set ynrow2 $y
set y [tracks M2N [expr {$y + [tallest N2]}]]
set y [tracks M2P [expr {$y - 2 * $margin + $pitch}]]
set yprow2 [expr {$y + [tallest P2]}]
set y [tracks U2 $yprow2]
set rail(VDD2) $y
set height [expr {$y + 1.0}]

# ------------------------------------------------------------------------------
# Device rows
# ------------------------------------------------------------------------------

set xend [row N1 $xtier $ynrow1]
set xend [expr {max($xend, [row P1 $xtier $yprow1])}]
set xend [expr {max($xend, [row N2 $xtier $ynrow2])}]
set xend [expr {max($xend, [row P2 $xtier $yprow2])}]

# ------------------------------------------------------------------------------
# Columns
# ------------------------------------------------------------------------------

set xcolumn [expr {$xend + 0.8}]
proc column_x {k} {expr {$::xcolumn + 0.9 * $k}}

foreach {k net stops} $columns {
    set x [column_x $k]
    set ys {}
    foreach stop $stops {
        switch $stop {
            bottom  {lappend ys 0.25}
            top     {lappend ys [expr {$height - 0.25}]}
            default {
                set y [reach $stop $net $x]
                via via2 $x $y
                lappend ys $y
            }
        }
    }
    set ys [lsort -real $ys]
    set width 0.3
    foreach a [lrange $ys 0 end-1] b [lrange $ys 1 end] {
        if {$b - $a < 1.0} {set width 0.5}
    }
    vwire metal3 $x [lindex $ys 0] [lindex $ys end] $width
    if {"bottom" in $stops} {
        pin $net metal3 [expr {$x - 0.15}] 0 [expr {$x + 0.15}] 0.3
    }
    if {"top" in $stops} {
        pin $net metal3 [expr {$x - 0.15}] [expr {$height - 0.3}] [expr {$x + 0.15}] $height
    }
}

# ------------------------------------------------------------------------------
# Timer capacitor
# ------------------------------------------------------------------------------

# Top plate (timer) on metal4 over to the timer column, bottom plate (VSS)
# down to the upper tier's VSS rail beside its own plate contacts.
set xcap [expr {[column_x 9] + 1.8}]
set ycap [expr {$rail(VSS2) + 0.6}]
device sky130_fd_pr__cap_mim_m3_1 xc1 $xcap $ycap {w 16 l 16}
set y [expr {$ycap + 8.2}]
rect metal4 [column_x 2] [expr {$y - 0.4}] [expr {$xcap + 1.0}] [expr {$y + 0.4}]
stack 3 4 [column_x 2] $y
set x [expr {$xcap + 16.9}]
stack 1 3 $x [expr {$ycap + 1.0}]
vwire metal1 $x [expr {$ycap + 1.0}] [expr {$rail(VSS2) - 0.5}] 0.29
set width [expr {$xcap + 17.86 + 1.5}]

# ------------------------------------------------------------------------------
# Divider and load units
# ------------------------------------------------------------------------------

# One array of 50 um strips: a dummy, the load chain R57 to R50, the lower
# divider R40 to R30 and a dummy. The trims of the upper divider stand beside
# it at the same height, R22 and R21 in one ring, R20 in its own.
set top [expr {$height - 1.5}]
set unit 0.83
proc strip_centre {box count k pitch} {
    lassign $box x1 y1 x2 y2
    expr {($x1 + $x2) / 2.0 + ($k - ($count - 1) / 2.0) * $pitch}
}

set box [device sky130_fd_pr__res_high_po_0p35 units $xarray [expr {$top - 55.82}] {l 50 nx 21}]
lassign $box ax1 ay1 ax2 ay2
for {set k 0} {$k < 21} {incr k} {set sx($k) [strip_centre $box 21 $k $unit]}
set low  [expr {$ay1 + 1.91}]
set high [expr {$ay2 - 1.91}]

set box [device sky130_fd_pr__res_high_po_0p35 trims $ax2 [expr {$top - 27.82}] {l 22 nx 2}]
lassign $box tx1 ty1 tx2 ty2
set r22 [strip_centre $box 2 0 $unit]
set r21 [strip_centre $box 2 1 $unit]
set box [device sky130_fd_pr__res_high_po_0p35 trim $tx2 [expr {$top - 33.82}] {l 28 nx 1}]
lassign $box ux1 uy1 ux2 uy2
set r20 [expr {($ux1 + $ux2) / 2.0}]

proc join_heads {x1 x2 y} {hwire metal1 $y $x1 $x2 0.3}

# load chain, R50 from VDD at strip 8 to R57 at strip 1 (monitor_out)
foreach {a b} {8 7 6 5 4 3 2 1} {join_heads $sx($a) $sx($b) $low}
foreach {a b} {7 6 5 4 3 2} {join_heads $sx($a) $sx($b) $high}
vwire metal1 $sx(8) $high $rail(VDD2) 0.25

# lower divider, R30 at strip 19 (monitor_tap) to R40 at strip 9 (VSS)
for {set k 19} {$k > 9} {incr k -1} {
    join_heads $sx($k) $sx([expr {$k - 1}]) [expr {(19 - $k) % 2 == 0 ? $low : $high}]
}
vwire metal1 $sx(9) $low $rail(VSS1) 0.25

# dummies and ring to VSS
foreach k {0 20} {
    vwire metal1 $sx($k) $low $rail(VSS1) 0.25
    vwire metal1 $sx($k) $high [expr {$ay2 - 0.265}] 0.25
    via viali $sx($k) [expr {$ay2 - 0.265}]
}
via viali [expr {$ax1 + 0.265}] [expr {$ay1 + 0.265}]
vwire metal1 [expr {$ax1 + 0.265}] [expr {$ay1 + 0.265}] $rail(VSS1) 0.29

# The trim rings reach VSS through the array's ring.
rect locali [expr {$ax2 - 0.35}] 45.0 [expr {$tx1 + 0.35}] 45.5
rect locali [expr {$tx2 - 0.35}] 45.0 [expr {$ux1 + 0.35}] 45.5

# upper divider: R20 from monitor_supply, monitor_top at the tops of R20 and
# R21, R21 and R22 joined below, monitor_tap over the dummy on metal2
join_heads $r20 $r21 $high
join_heads $r21 $r22 [expr {$ty1 + 1.91}]
narrow $sx(19) $high
hwire metal2 $high $sx(19) $r22
stack 1 3 $r22 $high

# monitor_tap down to its gate track
set y [reach M2N monitor_tap $r22]
vwire metal3 $r22 $high $y
via via2 $r22 $y

# monitor_top straight from the R21 head to its track, which must cross it
set y [reach U2 monitor_top $r21]
if {$y < $high - 0.85 || $y > $high + 0.85} {
    error "monitor_top track at $y misses the trim heads at $high"
}
narrow $r21 $y

# monitor_supply up from the foot of R20
set foot [expr {$uy1 + 1.91}]
stack 1 3 $r20 $foot
set y [reach U2 monitor_supply $r20]
vwire metal3 $r20 $foot $y
via via2 $r20 $y

# monitor_out down from the head of R57
stack 1 3 $sx(1) $high
set y [reach M2P monitor_out $sx(1)]
vwire metal3 $sx(1) $high $y
via via2 $sx(1) $y

# ------------------------------------------------------------------------------
# Beta-multiplier resistor
# ------------------------------------------------------------------------------

# R1a and R1b, 1 um wide, beside the K = 8 array, both feet on the lower
# channel: core_source on the left, VSS on the right.
set box [device sky130_fd_pr__res_high_po_0p69 r1 [expr {$ux2 + 0.34}] 0.4 \
    {w 1.0 wmin 1.0 wmax 1.0 l 22.92 nx 2}]
lassign $box rx1 ry1 rx2 ry2
set r1a [strip_centre $box 2 0 1.48]
set r1b [strip_centre $box 2 1 1.48]
join_heads $r1a $r1b [expr {$ry2 - 1.91}]
narrow $r1a [reach L1 core_source $r1a]
vwire metal1 $r1b [expr {$ry1 + 1.91}] $rail(VSS1) 0.5
via viali [expr {$rx1 + 0.265}] [expr {$ry1 + 0.265}]

# ------------------------------------------------------------------------------
# Tracks, rails and supply ports
# ------------------------------------------------------------------------------

draw_tracks

set right [expr {$width - 1.0}]
rect metal1 0 0 $width $rail(VSS1)
rect metal1 $xstrap $rail(VDD1) [expr {$right - 0.5}] [expr {$rail(VDD1) + 1.0}]
rect metal1 [expr {$xtier - 0.2}] [expr {$rail(VSS2) - 1.0}] $width $rail(VSS2)
rect metal1 0 $rail(VDD2) $width $height
rect metal1 $xstrap $rail(VDD1) [expr {$xstrap + 1.0}] $height
rect metal1 $right 0 $width $rail(VSS2)

pin VSS metal1 0 0 $width $rail(VSS1)
pin VDD metal1 0 $rail(VDD2) $width $height

puts "bias: [format %.2f $width] x [format %.2f $height] um"
finish bias
quit -noprompt
