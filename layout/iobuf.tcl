# ==============================================================================
# iobuf.tcl     Pin buffers, control drivers and the gated clock
# ==============================================================================

source layout/common.tcl
load iobuf -force

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------

# One tier of single-finger fets, each in its own ring: pfets hang from the
# VDD rail at the top, nfets stand on the VSS rail at the bottom, and every
# gate and drain meets its net on a metal2 track in the channel between the
# rows. The buffers run from the left edge, where the sequencer's nets leave,
# and the clock path sits apart at the right end. Chip pins leave at the
# bottom edge and the core's nets at the top, both on metal3.
set pitch    1.61       ;# ring pitch, L = 0.18 rings share their sides
set xfirst   1.4        ;# first column centre
set ydown    0.8        ;# ring bottom of the n row
set tpitch   0.7        ;# channel track pitch
set clear    0.45       ;# ring edge to the nearest track centre
set apart    3.2        ;# extra space before the clock path

# The L = 0.15 rings are 0.03 um narrower than the pitch. Their shared sides
# overlap by that much instead of meeting on one centre line, which keeps
# every device at its own ring spacing and leaves no gap between the taps.

# Columns from left to right: p device, its w and l, the nets of its left and
# right strips, the same for the n device, then the gate net. A rail net on
# the right strip is tied to the ring, any other right strip is bridged to
# the left strip of the next device in its row, and the left strip goes down
# or up to the channel unless a bridge reaches it.
set buffers {
    XM41p  1.1  0.18 {dec_d_b     VDD}        XM41n  0.42 0.15 {dec_d_b     VSS}       dec
    XM42p  1.1  0.18 {dec_d       VDD}        XM42n  0.42 0.15 {dec_d       VSS}       dec_d_b
    XM51p  1.1  0.18 {preset_b    VDD}        XM51n  0.42 0.15 {preset_b    VSS}       preset_d
    XM52p  2.2  0.18 {preset      VDD}        XM52n  0.84 0.15 {preset      VSS}       preset_b
    XM61p  1.1  0.18 {coarse_b    VDD}        XM61n  0.42 0.15 {coarse_b    VSS}       coarse_d
    XM62p  2.2  0.18 {coarse      VDD}        XM62n  0.84 0.15 {coarse      VSS}       coarse_b
    XM71p  1.1  0.18 {fine_b      VDD}        XM71n  0.42 0.15 {fine_b      VSS}       fine_d
    XM72p  2.2  0.18 {fine        VDD}        XM72n  0.84 0.15 {fine        VSS}       fine_b
    XM81p  1.1  0.18 {step_b      VDD}        XM81n  0.42 0.15 {step_b      VSS}       step_d
    XM82p  2.2  0.18 {step        VDD}        XM82n  0.84 0.15 {step        VSS}       step_b
    XM91p  1.1  0.18 {ready_b     VDD}        XM91n  0.42 0.15 {ready_b     VSS}       ready_d
    XM92p  3.3  0.18 {READY       VDD}        XM92n  1.0  0.15 {READY       VSS}       ready_b
    XM101p 1.1  0.18 {data_b      VDD}        XM101n 0.42 0.15 {data_b      VSS}       data_d
    XM102p 3.3  0.18 {DATA        VDD}        XM102n 1.0  0.15 {DATA        VSS}       data_b
    XM21p  1.1  0.18 {swing1_b    VDD}        XM21n  0.42 0.15 {swing1_b    VSS}       SWING1
    XM22p  2.2  0.18 {swing1_core VDD}        XM22n  0.84 0.15 {swing1_core VSS}       swing1_b
    XM31p  1.1  0.18 {swing0_b    VDD}        XM31n  0.42 0.15 {swing0_b    VSS}       SWING0
    XM32p  2.2  0.18 {swing0_core VDD}        XM32n  0.84 0.15 {swing0_core VSS}       swing0_b
    XM11p  1.1  0.18 {en_b        VDD}        XM11n  0.42 0.15 {en_b        VSS}       EN
    XM12p  2.2  0.18 {en_core     VDD}        XM12n  0.84 0.15 {en_core     VSS}       en_b
}

# Latch, NAND and clock driver. The driver is drawn as four p and two n
# single fingers in parallel, which LVS merges into XM02p and XM02n.
set clock {
    XML2p  1.1  0.18 {en_sample_b en_stack_1} XML2n  0.42 0.15 {en_sample_b VSS}       en_core
    XML1p  1.1  0.18 {en_stack_1  VDD}        -      -    -    -                     CLK
    XML4p  2.2  0.18 {en_held     en_stack_2} XML4n  0.84 0.15 {en_held     VSS}       en_sample_b
    XML3p  2.2  0.18 {en_stack_2  VDD}        -      -    -    -                     CLK
    XML5p  1.1  0.18 {en_held_b   VDD}        XML5n  0.42 0.15 {en_held_b   VSS}       en_held
    XML6p  0.55 0.18 {en_held     VDD}        XML6n  0.42 0.15 {en_held     en_keep}   en_held_b
    -      -    -    -                        XML7n  0.42 0.15 {en_keep     VSS}       CLK
    XML8p  1.1  0.18 {en_clk      VDD}        XML8n  0.42 0.15 {en_clk      VSS}       en_held_b
    XM01p  4    0.15 {clk_b       VDD}        XM01n  3.2  0.15 {clk_b       clk_stack} CLK
    XM03p  0.42 0.15 {clk_b       VDD}        XM03n  3.2  0.15 {clk_stack   VSS}       en_clk
    XM02pa 4    0.18 {clk_core    VDD}        XM02na 2.5  0.15 {clk_core    VSS}       clk_b
    XM02pb 4    0.18 {clk_core    VDD}        XM02nb 2.5  0.15 {clk_core    VSS}       clk_b
    XM02pc 4    0.18 {clk_core    VDD}        -      -    -    -                     clk_b
    XM02pd 4    0.18 {clk_core    VDD}        -      -    -    -                     clk_b
}

# Ports: net, edge, and the device whose gate or drain contact the metal3
# column starts from. The left edge takes the track itself on metal2.
set ports {
    dec_d       left   -
    preset_d    left   -
    coarse_d    left   -
    fine_d      left   -
    step_d      left   -
    ready_d     left   -
    data_d      left   -
    READY       bottom XM92p
    DATA        bottom XM102p
    SWING1      bottom XM21p
    SWING0      bottom XM31p
    EN          bottom XM11p
    CLK         bottom XM01p
    dec         top    XM41p
    preset      top    XM52p
    coarse      top    XM62p
    fine        top    XM72p
    step        top    XM82p
    swing1_core top    XM22p
    swing0_core top    XM32p
    en_core     top    XM12p
    clk_core    top    XM02pd
}

# ------------------------------------------------------------------------------
# Device helpers
# ------------------------------------------------------------------------------

proc half_height {kind w} {
    set gap [expr {$kind eq "n" ? 0.275 : 0.32}]
    expr {ceil(($w + $gap + 0.985) * 100 - 1e-6) / 200.0}
}

# Single-finger fet in its own ring, centred on x, standing on the ring edge
# y (n) or hanging from it (p), with the gate contact towards the channel.
# The offsets mirror the kit's MOS generator for a one-sided gate contact.
proc fet {name kind x y w l first} {
    global dev
    if {$kind eq "n"} {
        set gap 0.275
        set off 0.155
        set sign 1
        set extra [list topc 1 botc 0 viagb 90]
    } else {
        set gap 0.32
        set off 0.18
        set sign -1
        set extra [list topc 0 botc 1 viagt 90]
    }
    set hx [expr {($l + 1.43) / 2.0}]
    set hy [half_height $kind $w]
    set cy [expr {$y + $sign * $hy}]
    device sky130_fd_pr__${kind}fet_01v8 $name [expr {$x - $hx - 0.265}] \
        [expr {$cy - $hy - 0.265}] [concat [list w $w l $l glc $first] $extra]
    set yd [expr {$cy - $sign * $off}]
    set dev($name,x)    $x
    set dev($name,y)    $yd
    set dev($name,l)    $l
    set dev($name,pad)  [expr {$yd + $sign * ($w / 2.0 + $gap)}]
    set dev($name,rail) $y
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

# Gate out to the channel at y
proc gate {name y} {
    global dev
    set x $dev($name,x)
    vrect metal1 [expr {$x - 0.13}] [expr {$x + 0.13}] $dev($name,pad) $y
}

# Left strip out to the channel at y. The column runs outside the strip to
# clear the gate contact, and its edges are set from the column centre, so
# that the columns of a p and an n device of one net line up.
proc drain {name y} {
    global dev
    set x $dev($name,x)
    vrect metal1 [expr {$x - 0.62}] [expr {$x - 0.335}] $dev($name,y) $y
}

proc drain_x {x} { expr {$x - 0.55} }

# Right strip to the rail side of its ring
proc tie {name} {
    global dev
    set s [strip $name right]
    vrect metal1 [expr {$s - 0.115}] [expr {$s + 0.115}] $dev($name,y) $dev($name,rail)
}

# Right strip of a to left strip of b
proc bridge {a b} {
    global dev
    set y $dev($a,y)
    rect metal1 [expr {[strip $a right] - 0.115}] [expr {$y - 0.1}] \
        [expr {[strip $b left] + 0.115}] [expr {$y + 0.1}]
}

proc supply {net} { expr {$net in {VDD VSS}} }

# ------------------------------------------------------------------------------
# Vertical plan
# ------------------------------------------------------------------------------

# Column centres, and the tallest ring of each row
set x $xfirst
set nheight 0
set pheight 0
set slots {}
foreach {table gap} [list $buffers 0 $clock $apart] {
    set x [expr {$x + $gap}]
    foreach {p pw pl pnets n nw nl nnets g} $table {
        lappend slots [list $x $p $pw $pl $pnets $n $nw $nl $nnets $g]
        foreach name [list $p $n] {
            set place($name) $x
            set gatenet($name) $g
        }
        if {$p ne "-"} { set pheight [expr {max($pheight, 2 * [half_height p $pw])}] }
        if {$n ne "-"} { set nheight [expr {max($nheight, 2 * [half_height n $nw])}] }
        set x [expr {$x + $pitch}]
    }
}
set xlast [expr {$x - $pitch}]
set width [expr {$xlast + 0.805 + 0.265 + 0.3}]
set ybase [expr {$ydown + $nheight + $clear}]

# ------------------------------------------------------------------------------
# Contacts
# ------------------------------------------------------------------------------

# Each net collects the x of its channel contacts; every left strip and gate
# is one, unless a bridge reaches the strip.
array set contacts {}
proc contact {net x} {
    global contacts
    if {[info exists contacts($net)]} {
        foreach old $contacts($net) {
            if {abs($old - $x) < 0.05} { return }
        }
    }
    lappend contacts($net) $x
}

set bridged {}
foreach row {p n} {
    set previous {}
    foreach slot $slots {
        lassign $slot x p pw pl pnets n nw nl nnets g
        if {$row eq "p"} { set name $p ; set nets $pnets } else { set name $n ; set nets $nnets }
        if {$name eq "-"} {
            if {[llength $previous]} { error "[lindex $previous 0] has no device to bridge to" }
            continue
        }
        lassign $nets left right
        if {[llength $previous]} {
            if {[lindex $previous 1] ne $left} { error "$name cannot take the bridge from [lindex $previous 0]" }
            lappend bridged $name
        } elseif {![supply $left]} {
            contact $left [drain_x $x]
        }
        if {[supply $right]} {
            set previous {}
        } else {
            set previous [list $name $right]
        }
        contact $g $x
    }
}

foreach {net edge name} $ports {
    if {![info exists contacts($net)]} { error "port $net has no contact" }
    if {$edge eq "left"} {
        set portx($net) 0.0
    } elseif {$gatenet($name) eq $net} {
        set portx($net) $place($name)
    } else {
        set portx($net) [drain_x $place($name)]
    }
    set portedge($net) $edge
}

# ------------------------------------------------------------------------------
# Track assignment
# ------------------------------------------------------------------------------

# Left-edge packing: each net takes the lowest track whose last run ends at
# least 0.6 um before its own begins. Metal2 reaches 0.25 um beyond the
# outermost contacts for the via2 pads.
set spans {}
foreach net [array names contacts] {
    set xs $contacts($net)
    if {[info exists portx($net)]} { lappend xs $portx($net) }
    set xs [lsort -real $xs]
    lappend spans [list $net [lindex $xs 0] [lindex $xs end]]
}
set spans [lsort -real -index 1 $spans]
set ends {}
foreach span $spans {
    lassign $span net x1 x2
    set k 0
    while {$k < [llength $ends] && [lindex $ends $k] + 0.25 + 0.6 + 0.25 > $x1} { incr k }
    if {$k == [llength $ends]} { lappend ends $x2 } else { lset ends $k $x2 }
    set trackof($net) $k
    set run($net) [list $x1 $x2]
}
set ntracks [llength $ends]
proc track_y {k} { expr {$::ybase + $k * $::tpitch} }

set ytop   [expr {[track_y [expr {$ntracks - 1}]] + $clear + $pheight}]
set height [expr {$ytop + 0.8}]

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------

foreach row {p n} {
    set first 1
    set previous {}
    foreach slot $slots {
        lassign $slot x p pw pl pnets n nw nl nnets g
        if {$row eq "p"} {
            lassign [list $p $pw $pl $pnets $ytop] name w l nets y
        } else {
            lassign [list $n $nw $nl $nnets $ydown] name w l nets y
        }
        if {$name eq "-"} {
            set first 1
            set previous {}
            continue
        }
        fet $name $row $x $y $w $l $first
        set first 0
        lassign $nets left right
        set yg [track_y $trackof($g)]
        gate $name $yg
        if {$name in $bridged} {
            bridge $previous $name
        } elseif {![supply $left]} {
            drain $name [track_y $trackof($left)]
        }
        if {[supply $right]} { tie $name }
        set previous $name
    }
}

# ------------------------------------------------------------------------------
# Tracks and ports
# ------------------------------------------------------------------------------

foreach net [array names contacts] {
    set y [track_y $trackof($net)]
    foreach x $contacts($net) { via via1 $x $y }
    lassign $run($net) x1 x2
    if {[info exists portedge($net)] && $portedge($net) eq "left"} {
        set x1 0.25
    }
    rect metal2 [expr {$x1 - 0.25}] [expr {$y - 0.15}] [expr {$x2 + 0.25}] [expr {$y + 0.15}]
}

# Metal3 columns must keep 0.8 um apart where they run side by side.
set risers {}
foreach {net edge name} $ports {
    set y [track_y $trackof($net)]
    set x $portx($net)
    switch $edge {
        left {
            pin $net metal2 0 [expr {$y - 0.15}] 0.5 [expr {$y + 0.15}]
            continue
        }
        bottom { set end 0.0 }
        top    { set end $height }
    }
    foreach other $risers {
        lassign $other ox oy1 oy2
        if {abs($ox - $x) < 0.8 && min($y, $end) < $oy2 && max($y, $end) > $oy1} {
            error "metal3 column of $net at $x is too close to another at $ox"
        }
    }
    lappend risers [list $x [expr {min($y, $end)}] [expr {max($y, $end)}]]
    via via2 $x $y
    vrect metal3 [expr {$x - 0.15}] [expr {$x + 0.15}] $y $end
    if {$edge eq "bottom"} {
        pin $net metal3 [expr {$x - 0.15}] 0 [expr {$x + 0.15}] 0.3
    } else {
        pin $net metal3 [expr {$x - 0.15}] [expr {$height - 0.3}] [expr {$x + 0.15}] $height
    }
}

# ------------------------------------------------------------------------------
# Supplies and well
# ------------------------------------------------------------------------------

rect metal1 0 0 $width 1
rect metal1 0 [expr {$ytop - 0.2}] $width $height
rect nwell [expr {$xfirst - 1.07}] [expr {$ytop - $pheight - 0.265}] \
    [expr {$xlast + 1.07}] [expr {$ytop + 0.265}]

pin VSS metal1 0 0 $width 1
pin VDD metal1 0 [expr {$ytop - 0.2}] $width $height

puts "iobuf: [format %.2f $width] x [format %.2f $height] um, $ntracks tracks"
finish iobuf
quit -noprompt
