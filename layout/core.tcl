# ==============================================================================
# core.tcl     MUSCAT core: amplifier, pump and capacitor cells wired
# ==============================================================================

source layout/common.tcl

# The cell is created before build/layout joins the search path, so a core
# left there by an earlier build is never loaded and drawn over.
load core -force
addpath build/layout

# ------------------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------------------

# The capacitor array lies at the bottom, the preamplifier and latch above its
# left end, so hold rises straight from the array's strap to the preamplifier
# input and to the pump switches. Clock wiring stays above the top row.
set row   56.0
set amp   16.0
set pump  66.2

box 0um 0um 0um 0um
getcell core_caps child 0 0
box ${amp}um ${row}um ${amp}um ${row}um
getcell core_amp child 0 0
box ${pump}um ${row}um ${pump}um ${row}um
getcell core_pump child 0 0

proc wire_h {layer y x1 x2 {width 0.3}} {
    set h [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $h}] $x2 [expr {$y + $h}]
}

proc wire_v {layer x y1 y2 {width 0.3}} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {$x - $h}] $y1 [expr {$x + $h}] $y2
}

# ------------------------------------------------------------------------------
# Hold
# ------------------------------------------------------------------------------

# Short metal2 drops from the preamplifier input and the pump switches onto
# the array's metal3 strap, with nothing switching alongside.
foreach x [list [expr {$amp + 0.6}] [expr {$pump + 6.06}]] {
    wire_v metal2 $x 47.8 [expr {$row + 0.3}]
    via via2 $x 48.1
}
pin hold metal2 [expr {$amp + 0.45}] 52.0 [expr {$amp + 0.75}] 52.3

# ------------------------------------------------------------------------------
# Channel between the rows
# ------------------------------------------------------------------------------

# dump from the pump to the follower and the dump capacitor
set x [expr {$pump + 2.6}]
wire_v metal2 $x 51.35 [expr {$row + 0.3}]
via via2 $x 51.5
wire_h metal3 51.5 -3.0 [expr {$x + 0.15}]
wire_v metal2 22.6 49.5 51.65
via via2 22.6 51.5
pin dump metal3 -3.0 51.35 -2.7 51.65

# vbn to the preamplifier tail and the follower, then over the gate logic of
# the pump on metal4, where the pump has no metal4
set x [expr {$amp + 10.83}]
wire_v metal2 $x 52.85 [expr {$row + 0.3}]
via via2 $x 53.0
set vbn [expr {$pump + 33.0}]
wire_h metal3 53.0 19.1 [expr {$vbn + 0.15}]
wire_v metal2 19.25 49.5 53.15
via via2 19.25 53.0
stack 3 4 $vbn 53.0

# dfb, the follower's loop-break input, out to the left edge on metal4
wire_v metal2 20.9 49.5 54.65
stack 2 4 20.9 54.5
wire_h metal4 54.5 -3.0 21.05
pin dfb metal4 -3.0 54.35 -2.7 54.65

# ------------------------------------------------------------------------------
# Left edge
# ------------------------------------------------------------------------------

set y [expr {$row + 9.2}]
wire_h metal2 $y -3.0 [expr {$amp + 0.3}]
wire_v metal2 -1.5 47.05 [expr {$y + 0.15}]
wire_h metal2 47.2 -1.65 0.5
pin tia metal2 -3.0 [expr {$y - 0.15}] -2.7 [expr {$y + 0.15}]

wire_h metal2 41.2 -3.0 0.5
pin preset metal2 -3.0 41.05 -2.7 41.35

# ------------------------------------------------------------------------------
# Decision from the latch to the pump
# ------------------------------------------------------------------------------

# Three metal3 columns in the gap between the cells, ordered so that no run
# passes a via of another; dec also leaves at the top edge.
set ptop  [expr {$row + 37.0}]
set top   [expr {$ptop + 4.0}]
foreach {name from to column} {decb 23.6 24.0 63.0 dec 22.5 23.4 64.0 done 24.7 22.8 65.0} {
    set y1 [expr {$row + $from}]
    set y2 [expr {$row + $to}]
    wire_h metal2 $y1 [expr {$amp + 45.9}] [expr {$column + 0.15}]
    via via2 $column $y1
    wire_v metal3 $column [expr {$y2 - 0.15}] [expr {$y1 + 0.15}]
    via via2 $column $y2
    wire_h metal2 $y2 [expr {$column - 0.15}] [expr {$pump + 0.4}]
}
wire_v metal3 64.0 [expr {$row + 23.25}] $top
pin dec metal3 63.85 [expr {$top - 0.3}] 64.15 $top

# ------------------------------------------------------------------------------
# Top edge
# ------------------------------------------------------------------------------

# Clock on metal4 above both cells, away from the analog inputs
set yclk [expr {$ptop + 2.0}]
set clk_amp [expr {$amp + 45.25}]
set clk_pump [expr {$pump + 52.55}]
wire_v metal2 $clk_amp [expr {$row + 28.7}] $top
stack 2 4 $clk_amp $yclk
wire_h metal4 $yclk [expr {$clk_amp - 0.15}] [expr {$clk_pump + 0.15}]
stack 2 4 $clk_pump $yclk
wire_v metal2 $clk_pump [expr {$ptop - 0.25}] [expr {$yclk + 0.15}]
pin clk metal2 [expr {$clk_amp - 0.15}] [expr {$top - 0.3}] [expr {$clk_amp + 0.15}] $top

# vbn leaves metal4 under the clock line
set yv [expr {$ptop + 1.0}]
wire_v metal4 $vbn 53.0 $yv
stack 2 4 $vbn $yv
wire_v metal2 $vbn $yv $top
pin vbn metal2 [expr {$vbn - 0.15}] [expr {$top - 0.3}] [expr {$vbn + 0.15}] $top

foreach {name offset} {fine 13.45 coarse 26.09 vrefp 57.6 vrefn 58.4} {
    set x [expr {$pump + $offset}]
    wire_v metal2 $x [expr {$ptop - 0.25}] $top
    pin $name metal2 [expr {$x - 0.15}] [expr {$top - 0.3}] [expr {$x + 0.15}] $top
}

# ------------------------------------------------------------------------------
# Supplies
# ------------------------------------------------------------------------------

# VDD along the top of the amplifier into the pump's logic rail, and down the
# left edge to the array's rail; VSS up the right edge from the array's rail
# to the bottom of the pump.
rect metal1 -3.0 [expr {$row + 28.0}] $pump [expr {$row + 30.0}]
rect metal1 -3.0 48.6 0.0 [expr {$row + 30.0}]
pin VDD metal1 -3.0 [expr {$row + 29.0}] -2.0 [expr {$row + 30.0}]

rect metal1 [expr {$amp + 46.2}] $row $pump [expr {$row + 1.0}]
rect metal1 [expr {$pump + 60.5}] $row 128.0 [expr {$row + 1.0}]
rect metal1 114.3 0.0 128.0 1.4
rect metal1 127.0 0.0 128.0 [expr {$row + 1.0}]
pin VSS metal1 127.0 0.0 128.0 1.0

# array plates, labelled where they leave the array
pin vtrip metal3 68.0 0.0 68.36 0.5
pin vstep metal2 69.8 0.0 70.1 0.5

finish core
quit -noprompt
