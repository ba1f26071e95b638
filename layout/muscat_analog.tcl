# ==============================================================================
# muscat_analog.tcl     MUSCAT macro: five blocks, wiring, rings and pins
# ==============================================================================

source layout/common.tcl

# The cell is created before build/layout joins the search path, so a macro
# left there by an earlier build is never loaded and drawn over.
load muscat_analog -force
addpath build/layout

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

# Ports of a built cell, read from its .mag as {x1 y1 x2 y2} in um
proc read_ports {cell} {
    set file [open build/layout/$cell.mag]
    set scale 0.01
    set ports {}
    set last {}
    foreach line [split [read $file] "\n"] {
        set words [split $line]
        switch -- [lindex $words 0] {
            magscale {
                set scale [expr {0.01 * [lindex $words 1] / [lindex $words 2]}]
            }
            flabel {
                set last [list [lindex $words end] [lmap v [lrange $words 2 5] {
                    expr {$v * $scale}
                }]]
            }
            port {
                if {$last ne {}} { dict set ports {*}$last }
                set last {}
            }
            default { set last {} }
        }
    }
    close $file
    return $ports
}

# Bounding box of a device instance inside a built cell, read from its .mag
proc device_box {cell name} {
    set file [open build/layout/$cell.mag]
    set lines [split [read $file] "\n"]
    close $file
    set scale [expr {[lsearch $lines "magscale 1 2"] >= 0 ? 0.005 : 0.01}]
    set k [lsearch -regexp $lines "^use \\S+ +$name\$"]
    if {$k < 0} { error "$cell holds no instance $name" }
    lassign [lrange [lindex $lines [expr {$k + 2}]] 1 end] a b c d e f
    lassign [lrange [lindex $lines [expr {$k + 3}]] 1 end] x1 y1 x2 y2
    set xs [list [expr {$a * $x1 + $b * $y1 + $c}] [expr {$a * $x2 + $b * $y2 + $c}]]
    set ys [list [expr {$d * $x1 + $e * $y1 + $f}] [expr {$d * $x2 + $e * $y2 + $f}]]
    lmap v [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::min {*}$ys] \
        [tcl::mathfunc::max {*}$xs] [tcl::mathfunc::max {*}$ys]] {expr {$v * $scale}}
}

# Place a built cell with its bounding box's lower-left at (x, y), upright,
# upside down (v) or turned by 180 degrees (r), and record how its ports map
# into the macro.
proc place {cell name x y {turn ""}} {
    global placed
    box 0um 0um 0um 0um
    getcell $cell child 0 0
    identify $name
    select cell $name
    lassign [box values] cx1 cy1 cx2 cy2
    if {$turn ne ""} { upsidedown }
    if {$turn eq "r"} { sideways }
    lassign [box values] x1 y1 x2 y2
    move [expr {$x - $x1}]um [expr {$y - $y1}]um
    select clear
    set box [list $x $y [expr {$x + $cx2 - $cx1}] [expr {$y + $cy2 - $cy1}]]
    set placed($name) [list $box [list $cx1 $cy1 $cx2 $cy2] $turn [read_ports $cell]]
    return $box
}

# Move a placed cell to the right by dx and return its new box
proc shift {name dx} {
    global placed
    select cell $name
    move ${dx}um 0um
    select clear
    lassign [lindex $placed($name) 0] x1 y1 x2 y2
    set box [list [expr {$x1 + $dx}] $y1 [expr {$x2 + $dx}] $y2]
    lset placed($name) 0 $box
    return $box
}

# A port's rectangle in the macro
proc port_box {name net} {
    global placed
    lassign $placed($name) box cell turn ports
    lassign $box x y
    lassign $cell cx1 cy1 cx2 cy2
    lassign [dict get $ports $net] px1 py1 px2 py2
    if {$turn eq "r"} {
        lassign [list [expr {$cx2 + $cx1 - $px2}] [expr {$cx2 + $cx1 - $px1}]] px1 px2
    }
    if {$turn ne ""} {
        lassign [list [expr {$cy2 + $cy1 - $py2}] [expr {$cy2 + $cy1 - $py1}]] py1 py2
    }
    list [expr {$x + $px1 - $cx1}] [expr {$y + $py1 - $cy1}] \
        [expr {$x + $px2 - $cx1}] [expr {$y + $py2 - $cy1}]
}

proc port_x {name net} {
    lassign [port_box $name $net] x1 y1 x2 y2
    expr {($x1 + $x2) / 2.0}
}

proc port_y {name net} {
    lassign [port_box $name $net] x1 y1 x2 y2
    expr {($y1 + $y2) / 2.0}
}

# A net name on a wire of the macro, so that the extraction and the probes
# of the benches find it
proc name_net {net layer x y} {
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    box [expr {$x - 0.05}]um [expr {$y - 0.05}]um [expr {$x + 0.05}]um [expr {$y + 0.05}]um
    label $net FreeSans 0.2 0 0 0 c $layer
}

# ==============================================================================
# Floorplan
# ==============================================================================

# tia and stepgen stand side by side at the bottom with their Rf arrays
# adjacent. Both arrays start at the same height, and the first replica strip
# lies two strip pitches (1.89 um) right of the last tia strip, so the replica
# strips continue the tia's own row. Each array's outer strip centre lies
# 1.535 um inside its box. The core sits above them with its left edge just
# right of the tia output, bias beside stepgen upside down with its bias lines
# facing the channel under the core, and iobuf turned over above the core,
# its clock output straight over the core's clock input.
set ring    5.0         ;# VSS outer and VDD inner ring, 2 um each
set pitch   0.8         ;# track pitch of the channels
set xtia    7.0
set ystep   7.0

lassign [device_box tia xrf]     tia_rf_x1  tia_rf_y1  tia_rf_x2  tia_rf_y2
lassign [device_box stepgen XRr] step_rf_x1 step_rf_y1 step_rf_x2 step_rf_y2
set ytia  [expr {$ystep + $step_rf_y1 - $tia_rf_y1}]
set xstep [expr {$xtia + $tia_rf_x2 + 2 * 1.89 - 2 * 1.535 - $step_rf_x1}]

lassign [place tia     xtia     $xtia  $ytia]  tia_x1 tia_y1 tia_x2 tia_y2
lassign [place stepgen xstepgen $xstep $ystep] step_x1 step_y1 step_x2 step_y2

# Columns right of stepgen, one for each net, from the first outwards
set xcolumns [expr {$step_x2 + 1.8}]
set columns {
    IREF bias_ok vtrip vstep vbp vrefn vrefp en_core swing0_core swing1_core step vbn
    iref_low
}
proc column_x {net} {
    expr {$::xcolumns + $::pitch * [lsearch $::columns $net]}
}
set xbias [expr {[column_x iref_low] + 1.2}]
lassign [place bias xbias $xbias 8.5 v] bias_x1 bias_y1 bias_x2 bias_y2

# Channel over stepgen and bias, tracks from the bottom
set ychannel [expr {max($step_y2, $bias_y2) + 1.2}]
set rows {vbp vrefn en_core vbn vtrip vstep}
proc row_y {net} {
    expr {$::ychannel + $::pitch * [lsearch $::rows $net]}
}

# The tia output rises 2.5 um left of the core's left edge, which lies 3 um
# left of the core's origin.
set xtia_out [port_x xtia out]
set ycore [expr {[row_y vstep] + 1.0}]
lassign [place core xcore [expr {$xtia_out + 2.5}] $ycore] core_x1 core_y1 core_x2 core_y2

# Channel over the core
set ytop [expr {$core_y2 + 1.2}]
set tops {
    vrefp vrefn vbn dec fine coarse clk_core preset en_core step swing1_core swing0_core
}
proc top_y {net} {
    expr {$::ytop + $::pitch * [lsearch $::tops $net]}
}

# iobuf is placed once, then moved so that its clk_core sits over the
# core's clk.
set yiobuf [expr {[top_y [lindex $tops end]] + 1.4}]
place iobuf xiobuf 0 $yiobuf r
lassign [shift xiobuf [expr {[port_x xcore clk] - [port_x xiobuf clk_core]}]] \
    io_x1 io_y1 io_x2 io_y2

set width  [expr {$bias_x2 + 1.5 + $ring}]
set height [expr {$io_y2 + 1.5 + $ring}]

# ------------------------------------------------------------------------------
# Macro pins
# ------------------------------------------------------------------------------

# Pins are collected as they are drawn and made in the netlist's port order.
set order {
    VDD VSS PD IREF CLK EN SWING1 SWING0 DATA READY clk_core en_core dec_d
    bias_ok supply_ok preset_d coarse_d fine_d step_d ready_d data_d
}
proc edge_pin {net layer x1 y1 x2 y2} {
    set ::edge($net) [list $layer $x1 $y1 $x2 $y2]
}

# A metal2 or metal3 wire from (x, y) straight to the lower or upper edge,
# with its pin at the end
proc to_edge {net layer x y side} {
    set end [expr {$side eq "top" ? $::height : 0.0}]
    rect $layer [expr {$x - 0.15}] [expr {min($y, $end)}] [expr {$x + 0.15}] [expr {max($y, $end)}]
    if {$side eq "top"} {
        edge_pin $net $layer [expr {$x - 0.15}] [expr {$end - 0.3}] [expr {$x + 0.15}] $end
    } else {
        edge_pin $net $layer [expr {$x - 0.15}] 0 [expr {$x + 0.15}] 0.3
    }
}

# ==============================================================================
# Signal wiring
# ==============================================================================

# Block ports on metal3 at an upper or lower edge are met by a short metal3
# stub, as wide as the via pad, and a via2 onto a metal2 wire that runs on
# to y, where a via2 steps up to a metal3 track. A track next to the edge is
# reached on metal3 alone.
proc reach {name net y {track 1}} {
    global placed
    lassign [port_box $name $net] x1 y1 x2 y2
    set x [expr {($x1 + $x2) / 2.0}]
    lassign [lindex $placed($name) 0] bx1 by1 bx2 by2
    if {abs($y2 - $by2) < abs($y1 - $by1)} {
        set edge $y2
        set pad [expr {$y2 + 0.4}]
    } else {
        set edge $y1
        set pad [expr {$y1 - 0.4}]
    }
    if {$track && abs($y - $edge) < 1.2} {
        vwire metal3 $x $edge $y
        return $x
    }
    rect metal3 [expr {$x - 0.25}] [expr {min($edge, $pad)}] [expr {$x + 0.25}] [expr {max($edge, $pad)}]
    via via2 $x $pad
    vwire metal2 $x $pad $y
    if {$track} { via via2 $x $y }
    return $x
}

# ------------------------------------------------------------------------------
# PD and the tia output
# ------------------------------------------------------------------------------

# pd and fb join just under the tia and leave straight down to the pin.
set ypd [expr {$tia_y1 - 1.5}]
foreach net {pd fb} {
    vwire metal3 [port_x xtia $net] $tia_y1 $ypd
}
hwire metal3 $ypd [port_x xtia pd] [port_x xtia fb]
to_edge PD metal3 [port_x xtia pd] $ypd bottom

# The output climbs on metal2 beside the core and turns into the core's own
# tia wire. Only the tia's two bias lines and preset cross it, each once and
# at right angles.
set ytia_in [port_y xcore tia]
reach xtia out $ytia_in 0
hwire metal2 $ytia_in $xtia_out $core_x1
name_net tia metal2 $xtia_out [expr {$tia_y2 + 2.0}]

# hold stays inside the core, and is named here for the benches' probes.
name_net hold metal2 [port_x xcore hold] [port_y xcore hold]

# ------------------------------------------------------------------------------
# dump and its loop-break input
# ------------------------------------------------------------------------------

set x [expr {$core_x1 - 0.6}]
set ydump [port_y xcore dump]
set ydfb  [port_y xcore dfb]
hwire metal3 $ydump $x $core_x1
via via3 $x $ydump
vwire metal4 $x $ydump $ydfb
hwire metal4 $ydfb $x $core_x1

# ------------------------------------------------------------------------------
# preset
# ------------------------------------------------------------------------------

# Down the core's left side, 6.5 um from the tia output, and across it on
# metal3 into the core's preset wire
set xpreset [expr {$core_x1 - 9.0}]
set ypreset [port_y xcore preset]
set xland   [expr {$core_x1 - 1.25}]
vwire metal2 $xpreset $ypreset [top_y preset]
via via2 $xpreset [top_y preset]
via via2 $xpreset $ypreset
hwire metal3 $ypreset $xpreset $xland
via via2 $xland $ypreset
hwire metal2 $ypreset $xland $core_x1

# ------------------------------------------------------------------------------
# Stepgen's ports to the columns
# ------------------------------------------------------------------------------

# rin and rfb, the replica's loop break, are joined at the edge.
set x [expr {$step_x2 + 0.7}]
foreach net {rin rfb} {
    hwire metal3 [port_y xstepgen $net] $step_x2 $x
    via via2 $x [port_y xstepgen $net]
}
vwire metal2 $x [port_y xstepgen rin] [port_y xstepgen rfb]

set stubs {
    iref IREF  ifb IREF  bias_ok bias_ok  vtrip vtrip  vstep vstep  vbp vbp
    vrefn vrefn  vrefp vrefp  en en_core  swing0 swing0_core
    swing1 swing1_core  step step  iref_low iref_low
}
foreach {port net} $stubs {
    set y [port_y xstepgen $port]
    hwire metal3 $y $step_x2 [column_x $net]
    via via2 [column_x $net] $y
}

# ------------------------------------------------------------------------------
# Columns
# ------------------------------------------------------------------------------

# Each column runs on metal2 from its lowest to its highest stop.
set ybottom [expr {$ring + 1.0}]
set ylink   [expr {$ybottom + $pitch}]
array set stops [list \
    IREF        [list 0.15 [port_y xstepgen ifb]] \
    bias_ok     [list $ybottom [port_y xstepgen bias_ok]] \
    vtrip       [list [port_y xstepgen vtrip] [row_y vtrip]] \
    vstep       [list [port_y xstepgen vstep] [row_y vstep]] \
    vbp         [list [port_y xstepgen vbp] [row_y vbp]] \
    vrefn       [list [port_y xstepgen vrefn] [top_y vrefn]] \
    vrefp       [list [port_y xstepgen vrefp] [top_y vrefp]] \
    en_core     [list [port_y xstepgen en] [top_y en_core]] \
    swing0_core [list [port_y xstepgen swing0] [top_y swing0_core]] \
    swing1_core [list [port_y xstepgen swing1] [top_y swing1_core]] \
    step        [list [port_y xstepgen step] [top_y step]] \
    vbn         [list [row_y vbn] [top_y vbn]] \
    iref_low    [list $ylink [port_y xstepgen iref_low]]]
foreach net $columns {
    vwire metal2 [column_x $net] {*}$stops($net)
}
set x [column_x IREF]
edge_pin IREF metal2 [expr {$x - 0.15}] 0 [expr {$x + 0.15}] 0.3

# ------------------------------------------------------------------------------
# bias_ok and supply_ok
# ------------------------------------------------------------------------------

# Both leave the bias straight down to their pins, and bias_ok runs back
# under stepgen to its column.
foreach net {bias_ok supply_ok} {
    lassign [port_box xbias $net] x1 y1
    to_edge $net metal3 [port_x xbias $net] $y1 bottom
}
hwire metal3 $ybottom [column_x bias_ok] [port_x xbias bias_ok]
via via2 [column_x bias_ok] $ybottom

# iref_low, which holds the bias_ok timer in reset while stepgen pulls the
# IREF pin up, runs under the bias on metal2 from the last column and rises
# into the bias on metal3.
set x [port_x xbias iref_low]
lassign [port_box xbias iref_low] x1 y1
hwire metal2 $ylink [column_x iref_low] $x
via via2 $x $ylink
vwire metal3 $x $ylink $y1

# ------------------------------------------------------------------------------
# Channel over stepgen and bias
# ------------------------------------------------------------------------------

foreach net {vtrip vstep vbp vrefn en_core vbn} {
    via via2 [column_x $net] [row_y $net]
}

# The bias lines to the tia cross its output once, at right angles.
hwire metal3 [row_y vbp] [reach xtia vbp [row_y vbp]] [reach xbias vbp [row_y vbp]]
hwire metal3 [row_y vrefn] [reach xtia vrefn [row_y vrefn]] [column_x vrefn]
hwire metal3 [row_y en_core] [column_x en_core] [reach xbias en [row_y en_core]]
hwire metal3 [row_y vbn] [column_x vbn] [reach xbias vbn [row_y vbn]]

# vtrip and vstep reach the core's lower edge from the two upper tracks,
# vstep on metal2 and vtrip on its own metal3.
set x [port_x xcore vstep]
hwire metal3 [row_y vstep] $x [column_x vstep]
via via2 $x [row_y vstep]
vwire metal2 $x [row_y vstep] $core_y1
set x [port_x xcore vtrip]
hwire metal3 [row_y vtrip] $x [column_x vtrip]
vwire metal3 $x [row_y vtrip] $core_y1
name_net vstep metal3 [expr {[port_x xcore vstep] + 2.0}] [row_y vstep]
name_net vtrip metal3 [expr {[port_x xcore vtrip] + 4.0}] [row_y vtrip]

# ------------------------------------------------------------------------------
# Channel over the core
# ------------------------------------------------------------------------------

# Core ports on metal2 rise straight to their tracks. dec, on metal3, steps
# down first.
foreach net {vrefp vrefn vbn fine coarse} {
    set x [port_x xcore $net]
    vwire metal2 $x $core_y2 [top_y $net]
    via via2 $x [top_y $net]
}
reach xcore dec [top_y dec]

foreach net {vrefp vrefn vbn} {
    hwire metal3 [top_y $net] [port_x xcore $net] [column_x $net]
    via via2 [column_x $net] [top_y $net]
}
foreach {port net} {dec dec  fine fine  coarse coarse} {
    hwire metal3 [top_y $net] [port_x xcore $port] [reach xiobuf $net [top_y $net]]
}
foreach net {step swing1_core swing0_core} {
    hwire metal3 [top_y $net] [reach xiobuf $net [top_y $net]] [column_x $net]
    via via2 [column_x $net] [top_y $net]
}
hwire metal3 [top_y preset] $xpreset [reach xiobuf preset [top_y preset]]

# The clock drops straight from iobuf to the core, and its pin leaves beside
# iobuf's left edge.
set x [reach xiobuf clk_core [top_y clk_core]]
vwire metal2 $x [top_y clk_core] $core_y2
set xclk [expr {$io_x1 - 1.5}]
hwire metal3 [top_y clk_core] $xclk $x
via via2 $xclk [top_y clk_core]
to_edge clk_core metal2 $xclk [top_y clk_core] top

# en_core runs from the columns over iobuf's port to the tia's port, where
# it turns up to its pin.
set xen [reach xtia en [top_y en_core]]
reach xiobuf en_core [top_y en_core]
hwire metal3 [top_y en_core] $xen [column_x en_core]
via via2 [column_x en_core] [top_y en_core]
to_edge en_core metal2 $xen [top_y en_core] top

# ------------------------------------------------------------------------------
# Logic pins
# ------------------------------------------------------------------------------

# Chip pins rise straight from iobuf's upper edge.
foreach net {CLK EN SWING1 SWING0 DATA READY} {
    lassign [port_box xiobuf $net] x1 y1 x2 y2
    to_edge $net metal3 [port_x xiobuf $net] $y2 top
}

# The sequencer's nets leave iobuf's right edge on metal2 and turn up on
# metal3, the lowest farthest out, so no riser passes another's stub.
set nets {}
foreach net {dec_d preset_d coarse_d fine_d step_d ready_d data_d} {
    lappend nets [list $net [port_y xiobuf $net]]
}
set k 0
foreach entry [lsort -real -decreasing -index 1 $nets] {
    lassign $entry net y
    set x [expr {$io_x2 + 1.0 + $k}]
    hwire metal2 $y $io_x2 $x
    via via2 $x $y
    to_edge $net metal3 $x $y top
    incr k
}
# ==============================================================================
# Supply rings
# ==============================================================================

# VSS outer and VDD inner, on metal4. The VSS ring opens on the left side,
# where VDD leaves for its pin.
set yvdd [expr {$height / 2.0}]
foreach {net inset} {VSS 0.0 VDD 3.0} {
    set a $inset
    set b [expr {$inset + 2.0}]
    set right [expr {$width - $inset}]
    set top [expr {$height - $inset}]
    rect metal4 $a $a $right $b
    rect metal4 $a [expr {$top - 2.0}] $right $top
    rect metal4 [expr {$right - 2.0}] $a $right $top
    if {$net eq "VSS"} {
        rect metal4 $a $a $b [expr {$yvdd - 3.0}]
        rect metal4 $a [expr {$yvdd + 3.0}] $b $top
    } else {
        rect metal4 $a $a $b $top
    }
}
rect metal4 0 [expr {$yvdd - 1.5}] 3.0 [expr {$yvdd + 1.5}]
edge_pin VDD metal4 0 [expr {$yvdd - 1.5}] 1.0 [expr {$yvdd + 1.5}]
edge_pin VSS metal4 0 0 2.0 2.0

# A block rail reaches a ring on metal1 and climbs to it.
proc tap {net y1 y2 from to} {
    set xring [expr {$net eq "VSS" ? 1.0 : 4.0}]
    if {$to > $from} { set xring [expr {$::width - $xring}] }
    rect metal1 [expr {min($from, $xring - 0.5)}] $y1 [expr {max($from, $xring + 0.5)}] $y2
    stack 1 4 $xring [expr {($y1 + $y2) / 2.0}]
}

proc rail {name net} {
    port_box $name $net
}

# tia to the left side
lassign [rail xtia VSS] x1 y1 x2 y2
tap VSS $y1 $y2 $x1 0
lassign [rail xtia VDD] x1 y1 x2 y2
tap VDD $y1 $y2 $x1 0

# stepgen, bias and iobuf to the right side
foreach name {xstepgen xbias xiobuf} {
    foreach net {VSS VDD} {
        lassign [rail $name $net] x1 y1 x2 y2
        tap $net $y1 $y2 $x2 $width
    }
}

# core: VDD from its left edge, VSS from its lower right corner
lassign [rail xcore VDD] x1 y1 x2 y2
tap VDD [expr {$y1 - 1.0}] $y2 $x1 0
lassign [rail xcore VSS] x1 y1 x2 y2
tap VSS $y1 $y2 $x2 $width

# ==============================================================================
# Output
# ==============================================================================

foreach net $order {
    pin $net {*}$edge($net)
}

foreach name {xtia xstepgen xcore xbias xiobuf} {
    puts "placed $name: [lmap v [lindex $placed($name) 0] {format %.2f $v}]"
}
select top cell
puts "muscat_analog size: [format %.2f $width] x [format %.2f $height] um"
drc check
drc catchup
puts "muscat_analog: [expr {[llength [drc listall why]] / 2}] DRC rules broken, [drc list count total] errors"
foreach {why boxes} [drc listall why] {
    puts "  $why: [lrange $boxes 0 3]"
}
set home [pwd]
file mkdir build/layout
cd build/layout
save muscat_analog
gds write muscat_analog.gds
lef write muscat_analog.lef
cd $home
quit -noprompt
