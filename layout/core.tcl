# ==============================================================================
# core.tcl     MUSCAT core: amplifier, pump and capacitor cells wired
# ==============================================================================

source layout/common.tcl
addpath build/layout
load core -force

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
foreach x [list [expr {$amp + 0.6}] [expr {$pump + 4.36}]] {
    wire_v metal2 $x 47.8 [expr {$row + 0.3}]
    via via2 $x 48.1
}
pin hold metal2 [expr {$amp + 0.45}] 52.0 [expr {$amp + 0.75}] 52.3

# ------------------------------------------------------------------------------
# Channel between the rows
# ------------------------------------------------------------------------------

# dump from the pump to the follower and the dump capacitor
set x [expr {$pump + 2.7}]
wire_v metal2 $x 51.35 [expr {$row + 0.3}]
via via2 $x 51.5
wire_h metal3 51.5 -3.0 [expr {$x + 0.15}]
wire_v metal2 21.665 49.5 51.65
via via2 21.665 51.5
pin dump metal3 -3.0 51.35 -2.7 51.65

# vbn to the preamplifier tail and the follower, then over the pump on metal4
set x [expr {$amp + 10.83}]
wire_v metal2 $x 52.85 [expr {$row + 0.3}]
via via2 $x 53.0
set vbn [expr {$pump + 43.115}]
wire_h metal3 53.0 19.85 [expr {$vbn + 0.15}]
wire_v metal2 20.0 49.5 53.15
via via2 20.0 53.0
stack 3 4 $vbn 53.0
wire_v metal4 $vbn 53.0 79.0
stack 2 4 $vbn 79.0

# dfb, the follower's loop-break input, out to the left edge on metal4
wire_v metal2 20.7 49.5 54.65
stack 2 4 20.7 54.5
wire_h metal4 54.5 -3.0 20.85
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

# Three metal3 columns in the gap between the cells; dec also leaves at the
# top edge.
set top 89.0
foreach {name from to column} {done 24.7 14.8 63.0 decb 23.6 16.0 64.0 dec 22.5 15.4 65.0} {
    set y1 [expr {$row + $from}]
    set y2 [expr {$row + $to}]
    wire_h metal2 $y1 [expr {$amp + 45.9}] [expr {$column + 0.15}]
    via via2 $column $y1
    wire_v metal3 $column [expr {$y2 - 0.15}] [expr {$y1 + 0.15}]
    via via2 $column $y2
    wire_h metal2 $y2 [expr {$column - 0.15}] [expr {$pump + 0.4}]
}
wire_v metal3 65.0 [expr {$row + 15.25}] $top
pin dec metal3 64.85 [expr {$top - 0.3}] 65.15 $top

# ------------------------------------------------------------------------------
# Top edge
# ------------------------------------------------------------------------------

# Clock on metal4 above both cells, away from the analog inputs
set clk_amp [expr {$amp + 45.25}]
set clk_pump [expr {$pump + 48.28}]
wire_v metal2 $clk_amp [expr {$row + 28.7}] $top
stack 2 4 $clk_amp 87.0
wire_h metal4 87.0 [expr {$clk_amp - 0.15}] [expr {$clk_pump + 0.15}]
stack 2 4 $clk_pump 87.0
wire_v metal2 $clk_pump [expr {$row + 21.25}] 87.15
pin clk metal2 [expr {$clk_amp - 0.15}] [expr {$top - 0.3}] [expr {$clk_amp + 0.15}] $top

foreach {name offset} {fine 13.45 coarse 26.09 vbn 43.115 vrefp 52.0 vrefn 53.0} {
    set x [expr {$pump + $offset}]
    wire_v metal2 $x [expr {$row + 21.25}] $top
    pin $name metal2 [expr {$x - 0.15}] [expr {$top - 0.3}] [expr {$x + 0.15}] $top
}

# ------------------------------------------------------------------------------
# Supplies
# ------------------------------------------------------------------------------

# VDD along the top, down the left edge to the array's rail; VSS up the
# right edge from the array's rail to the top row.
rect metal1 -3.0 [expr {$row + 28.0}] 127.0 [expr {$row + 30.0}]
rect metal1 -3.0 48.6 0.0 [expr {$row + 30.0}]
rect metal1 [expr {$pump + 0.2}] [expr {$row + 21.5}] [expr {$pump + 1.0}] [expr {$row + 28.5}]
rect metal1 123.7 [expr {$row + 20.75}] 124.5 [expr {$row + 28.5}]
rect metal1 [expr {$pump + 57.5}] [expr {$row + 20.75}] 124.5 [expr {$row + 21.75}]
pin VDD metal1 -3.0 [expr {$row + 29.0}] -2.0 [expr {$row + 30.0}]

rect metal1 [expr {$amp + 46.2}] $row $pump [expr {$row + 1.0}]
rect metal1 [expr {$pump + 57.5}] $row 126.0 [expr {$row + 1.0}]
rect metal1 114.3 0.0 126.0 1.4
rect metal1 125.0 0.0 126.0 [expr {$row + 1.0}]
pin VSS metal1 125.0 0.0 126.0 1.0

# array plates, labelled where they leave the array
pin vtrip metal3 68.0 0.0 68.36 0.5
pin vstep metal2 69.8 0.0 70.1 0.5

finish core
quit -noprompt
