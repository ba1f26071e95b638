# ==============================================================================
# common.tcl     Drawing procedures shared by the core's layout scripts
# ==============================================================================

units microns
snap user

# ------------------------------------------------------------------------------
# Shapes
# ------------------------------------------------------------------------------

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# A via or contact centred on (x, y), on pads of both metals. Magic wants
# the metals to enclose the contact area, not only the cut.
proc via {type x y} {
    array set size  {viali 0.17 via1 0.26 via2 0.28 via3 0.32 via4 1.18}
    array set pad   {viali 0.29 via1 0.38 via2 0.50 via3 0.50 via4 1.50}
    array set metal {viali {locali metal1} via1 {metal1 metal2}
                     via2 {metal2 metal3} via3 {metal3 metal4} via4 {metal4 metal5}}
    set h [expr {$pad($type) / 2.0}]
    foreach layer $metal($type) {
        rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    }
    set h [expr {$size($type) / 2.0}]
    rect $type [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# Vias from one metal up to another at (x, y), e.g. stack 1 3 for m1 to m3
proc stack {from to x y} {
    set types {1 via1 2 via2 3 via3 4 via4}
    for {set level $from} {$level < $to} {incr level} {
        via [dict get $types $level] $x $y
    }
}

# ------------------------------------------------------------------------------
# Devices and ports
# ------------------------------------------------------------------------------

# Place a kit device generator with its bounding box's lower-left at (x, y)
# and return that box.
proc device {generator name x y overrides} {
    box ${x}um ${y}um ${x}um ${y}um
    set params [dict merge [sky130::${generator}_defaults] $overrides]
    magic::gencell sky130::$generator $name {*}$params
    select cell $name
    set bbox [box values]
    set dx [expr {$x - [lindex $bbox 0]}]
    set dy [expr {$y - [lindex $bbox 1]}]
    move ${dx}um ${dy}um
    set bbox [box values]
    select clear
    return $bbox
}

proc pin {name layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $name FreeSans 0.3 0 0 0 c $layer
    port make
}

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

proc finish {cell} {
    select top cell
    drc check
    drc catchup
    set errors [drc list count total]
    puts "$cell: [llength [drc listall why]] DRC rules broken, $errors errors"
    set top [pwd]
    file mkdir build/layout
    cd build/layout
    writeall force
    gds write $cell.gds
    cd $top
}
