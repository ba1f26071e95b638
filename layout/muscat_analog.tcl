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

# Place a built cell with its bounding box's lower-left at (x, y), upright or
# upside down, and record how its ports map into the macro.
proc place {cell name x y {flip 0}} {
    global placed
    box 0um 0um 0um 0um
    getcell $cell child 0 0
    identify $name
    select cell $name
    lassign [box values] cx1 cy1 cx2 cy2
    if {$flip} { upsidedown }
    lassign [box values] x1 y1 x2 y2
    move [expr {$x - $x1}]um [expr {$y - $y1}]um
    select clear
    set placed($name) [list $cell $x $y $cx1 $cy1 [expr {$cy2 - $cy1}] $flip \
        [read_ports $cell]]
    list $x $y [expr {$x + $cx2 - $cx1}] [expr {$y + $cy2 - $cy1}]
}

# A port's rectangle in the macro
proc port_box {name net} {
    global placed
    lassign $placed($name) cell x y cx1 cy1 height flip ports
    lassign [dict get $ports $net] px1 py1 px2 py2
    set x1 [expr {$x + $px1 - $cx1}]
    set x2 [expr {$x + $px2 - $cx1}]
    if {$flip} {
        set y1 [expr {$y + $height - ($py2 - $cy1)}]
        set y2 [expr {$y + $height - ($py1 - $cy1)}]
    } else {
        set y1 [expr {$y + $py1 - $cy1}]
        set y2 [expr {$y + $py2 - $cy1}]
    }
    list $x1 $y1 $x2 $y2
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
# adjacent: stepgen sits 10.63 um lower, so both arrays start at the same
# height, and two strip pitches to the right of the last tia strip, so the
# ten replica strips continue the tia's own pitch of 1.89 um. The core sits
# above them with its left edge just right of the tia output, bias beside
# stepgen upside down with its bias lines facing the channel under the core,
# and iobuf above the core, under the logic pins.
set ring    5.0         ;# VSS outer and VDD inner ring, 2 um each
set pitch   0.8         ;# track pitch of the channels
set xtia    7.0
set ystep   7.0
set ytia    [expr {$ystep + 10.63}]
set xstep   [expr {$xtia + 70.23}]

lassign [place tia     xtia     $xtia  $ytia]  tia_x1 tia_y1 tia_x2 tia_y2
lassign [place stepgen xstepgen $xstep $ystep] step_x1 step_y1 step_x2 step_y2

# Columns right of stepgen, one per net, from the first column outwards
set xcolumns [expr {$step_x2 + 1.8}]
set columns {IREF bias_ok vtrip vstep vbp vrefn vrefp en_core swing0_core swing1_core step vbn}
proc column_x {net} {
    expr {$::xcolumns + $::pitch * [lsearch $::columns $net]}
}
set xbias [expr {[column_x vbn] + 1.2}]
lassign [place bias xbias $xbias 8.5 1] bias_x1 bias_y1 bias_x2 bias_y2

# Channel over stepgen and bias, tracks from the bottom
set ychannel [expr {max($step_y2, $bias_y2) + 1.2}]
set rows {vbp vrefn en_core vbn vtrip vstep}
proc row_y {net} {
    expr {$::ychannel + $::pitch * [lsearch $::rows $net]}
}

# The tia output rises just left of the core's left edge: the core's origin
# lies 3 um right of that edge and the rising wire 2.5 um left of it.
set xtia_out [port_x xtia out]
set ycore [expr {[row_y vstep] + 1.0}]
lassign [place core xcore [expr {$xtia_out + 2.5}] $ycore] core_x1 core_y1 core_x2 core_y2

# Channel over the core
set ytop [expr {$core_y2 + 1.2}]
set tops {vrefp vrefn vbn}
proc top_y {net} {
    expr {$::ytop + $::pitch * [lsearch $::tops $net]}
}

set width  [expr {$bias_x2 + 1.5 + $ring}]
set height [expr {[top_y vbn] + 2.0 + $ring}]

# ==============================================================================
# Signal wiring
# ==============================================================================

# ------------------------------------------------------------------------------
# PD and the tia output
# ------------------------------------------------------------------------------

# pd and fb join just under the tia and leave straight down to the pin.
set ypd [expr {$tia_y1 - 1.5}]
foreach net {pd fb} {
    set x [port_x xtia $net]
    vwire metal3 $x $tia_y1 $ypd
}
hwire metal3 $ypd [port_x xtia pd] [port_x xtia fb]
set xpd [port_x xtia pd]
vwire metal3 $xpd $ypd 0.15
pin PD metal3 [expr {$xpd - 0.15}] 0 [expr {$xpd + 0.15}] 0.3
name_net PD metal3 $xpd $ypd

# The output climbs on metal2 beside the core and turns into the core's own
# tia wire, crossing only the two bias lines to the tia.
set ytia_in [port_y xcore tia]
rect metal3 [expr {$xtia_out - 0.25}] $tia_y2 [expr {$xtia_out + 0.25}] [expr {$tia_y2 + 0.4}]
via via2 $xtia_out [expr {$tia_y2 + 0.4}]
vwire metal2 $xtia_out [expr {$tia_y2 + 0.4}] $ytia_in
hwire metal2 $ytia_in $xtia_out $core_x1
name_net tia metal2 $xtia_out [expr {$tia_y2 + 2.0}]

# hold stays inside the core, named here for the probes of the benches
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
    swing1 swing1_core  step step
}
foreach {port net} $stubs {
    set y [port_y xstepgen $port]
    hwire metal3 $y $step_x2 [column_x $net]
    via via2 [column_x $net] $y
}

# ------------------------------------------------------------------------------
# Columns
# ------------------------------------------------------------------------------

# Each column runs from its lowest to its highest stop on metal2.
set ybottom [expr {$ring + 1.0}]
array set stops [list \
    IREF        [list 0.15 [port_y xstepgen ifb]] \
    bias_ok     [list $ybottom [port_y xstepgen bias_ok]] \
    vtrip       [list [port_y xstepgen vtrip] [row_y vtrip]] \
    vstep       [list [port_y xstepgen vstep] [row_y vstep]] \
    vbp         [list [port_y xstepgen vbp] [row_y vbp]] \
    vrefn       [list [port_y xstepgen vrefn] [top_y vrefn]] \
    vrefp       [list [port_y xstepgen vrefp] [top_y vrefp]] \
    en_core     [list [port_y xstepgen en] [row_y en_core]] \
    swing0_core [list [port_y xstepgen swing0] [expr {$ytop - 0.6}]] \
    swing1_core [list [port_y xstepgen swing1] [expr {$ytop - 0.6}]] \
    step        [list [port_y xstepgen step] [expr {$ytop - 0.6}]] \
    vbn         [list [row_y vbn] [top_y vbn]]]
foreach net $columns {
    vwire metal2 [column_x $net] {*}$stops($net)
}
pin IREF metal2 [expr {[column_x IREF] - 0.15}] 0 [expr {[column_x IREF] + 0.15}] 0.3

# ------------------------------------------------------------------------------
# bias_ok and supply_ok
# ------------------------------------------------------------------------------

# Both leave the bias straight down to their pins, and bias_ok runs back
# under stepgen's rail to its column.
foreach net {bias_ok supply_ok} {
    set x [port_x xbias $net]
    lassign [port_box xbias $net] x1 y1
    vwire metal3 $x $y1 0.15
    pin $net metal3 [expr {$x - 0.15}] 0 [expr {$x + 0.15}] 0.3
}
hwire metal3 $ybottom [column_x bias_ok] [port_x xbias bias_ok]
via via2 [column_x bias_ok] $ybottom

# ------------------------------------------------------------------------------
# Channel over stepgen and bias
# ------------------------------------------------------------------------------

# Each track runs between its ends on metal3, and every end drops or rises
# on metal2 to a port.
proc track {net x1 x2} {
    set y [row_y $net]
    hwire metal3 $y $x1 $x2
}

proc rise {name net y} {
    lassign [port_box $name $net] x1 y1 x2 y2
    set x [expr {($x1 + $x2) / 2.0}]
    rect metal3 [expr {$x - 0.25}] $y2 [expr {$x + 0.25}] [expr {$y2 + 0.4}]
    via via2 $x [expr {$y2 + 0.4}]
    vwire metal2 $x [expr {$y2 + 0.4}] $y
    via via2 $x $y
}

foreach net {vtrip vstep vbp vrefn en_core vbn} {
    via via2 [column_x $net] [row_y $net]
}

# bias lines over the tia cross its output once, at right angles
track vbp [port_x xtia vbp] [port_x xbias vbp]
rise xtia vbp [row_y vbp]
rise xbias vbp [row_y vbp]
track vrefn [port_x xtia vrefn] [column_x vrefn]
rise xtia vrefn [row_y vrefn]

track en_core [column_x en_core] [port_x xbias en]
rise xbias en [row_y en_core]
track vbn [column_x vbn] [port_x xbias vbn]
rise xbias vbn [row_y vbn]

# vtrip and vstep reach the core's lower edge from the two top tracks:
# vstep on metal2, vtrip on its own metal3.
track vstep [port_x xcore vstep] [column_x vstep]
via via2 [port_x xcore vstep] [row_y vstep]
vwire metal2 [port_x xcore vstep] [row_y vstep] $core_y1
track vtrip [port_x xcore vtrip] [column_x vtrip]
vwire metal3 [port_x xcore vtrip] [row_y vtrip] $core_y1
name_net vstep metal3 [expr {[port_x xcore vstep] + 2.0}] [row_y vstep]
name_net vtrip metal3 [expr {[port_x xcore vtrip] + 4.0}] [row_y vtrip]

# ------------------------------------------------------------------------------
# Channel over the core
# ------------------------------------------------------------------------------

proc drop {net} {
    set x [port_x xcore $net]
    set y [top_y $net]
    vwire metal2 $x $::core_y2 $y
    via via2 $x $y
    hwire metal3 $y $x [column_x $net]
    via via2 [column_x $net] $y
}

foreach net {vrefp vrefn vbn} { drop $net }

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
pin VDD metal4 0 [expr {$yvdd - 1.5}] 1.0 [expr {$yvdd + 1.5}]
pin VSS metal4 0 0 2.0 2.0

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

# stepgen and bias to the right side
foreach name {xstepgen xbias} {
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

select top cell
puts "muscat_analog size: [format %.2f $width] x [format %.2f $height] um"
drc check
drc catchup
puts "muscat_analog: [llength [drc listall why]] DRC rules broken, [drc list count total] errors"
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
