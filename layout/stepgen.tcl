# ==============================================================================
# stepgen.tcl     MUSCAT step generator: mirrors, replica and references
# ==============================================================================

source layout/common.tcl
load stepgen -force

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------

# Five device rows, each standing on its own rail with its wiring channel
# above it: the Ioff mirror, the reference and replica devices, the two rows
# of the common-centroid code mirrors, and the pfets under the VDD rail. The
# resistor arrays stand on the second rail at the left edge, Cfr sits beside
# the Ioff mirror and Cpin above the resistors.
set xres    0.0         ;# replica Rf array
set xsmall  20.6        ;# Rfollow and Rboost strips
set xrow    29.6        ;# left end of rows 2 to 5
set pitch   0.8         ;# metal3 track pitch
set gap     0.6         ;# between device rings

# Tracks in each channel, checked against what the channel needs
array set tracks {1 8 2 13 3 9 4 11 5 10}

set kinds {1 n 2 n 3 n 4 n 5 p}

# ------------------------------------------------------------------------------
# Wiring records
# ------------------------------------------------------------------------------

# Each terminal records a stub into a channel: {net x y layer}. The stubs,
# tracks and spines are drawn once every device is placed.
foreach channel {1 2 3 4 5} { set stubs($channel) {} }

proc stub {channel net x y {layer metal2}} {
    global stubs
    lappend stubs($channel) [list $net $x $y $layer]
}

# Via1 on a 0.23 um source or drain strip
proc sd {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect via1   [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect metal2 [expr {$x - 0.13}] [expr {$y - 0.19}] [expr {$x + 0.13}] [expr {$y + 0.19}]
}

# Via1 on a gate line, long in x so that it keeps clear of the strip below
proc gv {x y} {
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect via1   [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect metal2 [expr {$x - 0.13}] [expr {$y - 0.19}] [expr {$x + 0.13}] [expr {$y + 0.19}]
}

# ------------------------------------------------------------------------------
# Transistors
# ------------------------------------------------------------------------------

# A fet stands on the rail of its row with its gate contacts on top. Strips
# name the net of each source or drain strip from the left: a rail net is
# tied down to the ring, any other goes up to the channel. The gate via sits
# on the first finger (c) or 0.44 um beyond the first strip (l), where it
# clears the strip stubs of short devices.
proc fet {name row x w l nf strips gate where {extra {}}} {
    global kinds base right
    set kind [dict get $kinds $row]
    set yb $base($row)
    device sky130_fd_pr__${kind}fet_01v8 $name $x $yb \
        [concat [list w $w l $l nf $nf topc 1 botc 0 viagb 90] $extra]
    set step [expr {$l + 0.29}]
    set yc   [expr {$yb + 0.74 + $w / 2.0}]
    set ypad [expr {$yb + 0.74 + $w + ($kind eq "n" ? 0.275 : 0.32)}]

    set k 0
    foreach net $strips {
        set xs [expr {$x + 0.835 + $k * $step}]
        if {$net in {VSS VDD}} {
            rect metal1 [expr {$xs - 0.115}] [expr {$yb + 0.3}] [expr {$xs + 0.115}] [expr {$yb + 0.8}]
        } else {
            sd $xs $yc
            stub $row $net $xs $yc
        }
        incr k
    }

    set first [expr {$x + 0.835 + $step / 2.0}]
    set last  [expr {$first + ($nf - 1) * $step}]
    if {$where eq "c"} {
        set xg $first
    } else {
        set xg [expr {$x + 0.835 - 0.44}]
    }
    rect metal1 [expr {min($xg, $first) - 0.145}] [expr {$ypad - 0.115}] \
        [expr {$last + 0.145}] [expr {$ypad + 0.115}]
    if {$gate eq "VSS"} {
        # dummy gate onto the ring above it
        set ytop [expr {$yb + 0.74 + $w + 0.785}]
        rect metal1 [expr {$first - 0.145}] $ypad [expr {$first + 0.145}] $ytop
        via viali $first $ytop
    } else {
        gv $xg $ypad
        stub $row $gate $xg $ypad
    }
    set right($row) [expr {$x + $nf * $step + 1.67}]
    return $right($row)
}

# A row of fets from x, each as {name w l nf strips gate where}
proc row {number x devices} {
    global gap
    foreach spec $devices {
        set x [expr {[fet {*}[linsert $spec 1 $number $x]] + $gap}]
    }
    return $x
}

# ------------------------------------------------------------------------------
# Row heights and rails
# ------------------------------------------------------------------------------

# Row heights are those of the tallest ring in each row; row 1 holds Cfr.
array set height {1 4.53 2 6.79 3 3.79 4 3.79 5 5.84}

set y 0.0
foreach r {1 2 3 4 5} {
    set base($r) $y
    set chan($r) [expr {$y + $height($r) + 0.3}]
    set y [expr {$chan($r) + $tracks($r) * $pitch + 0.2}]
}
set top [expr {$y + 0.6}]

# ==============================================================================
# Devices
# ==============================================================================

# ------------------------------------------------------------------------------
# Row 1: Ioff mirror and the boost gate
# ------------------------------------------------------------------------------

set strips {}
for {set k 0} {$k <= 24} {incr k} { lappend strips [expr {$k % 2 ? "rin" : "VSS"}] }
set x [row 1 11.3 [list \
    [list XMroff 2 4 24 $strips vrefn c] \
    {XMboost 1 0.5 1 {VSS sink} boost l} \
    {XMnorn1 0.42 0.15 1 {VSS boost} bias_ok l} \
    {XMnorn2 0.42 0.15 1 {VSS boost} en_b l}]]
set xend(1) $x

# ------------------------------------------------------------------------------
# Row 2: reference devices, follower and replica
# ------------------------------------------------------------------------------

set strips {}
for {set k 0} {$k <= 8} {incr k} { lappend strips [expr {$k % 2 ? "vrefp" : "VSS"}] }
set x [row 2 $xrow [list \
    [list XMprefn 2 4 8 $strips vrefn c] \
    {XMvoff 0.5 0.15 1 {VSS vrefn} en_b l} \
    {XMpass 2 0.15 1 {vrefn vgate} en l} \
    {XMrsw 1 0.15 1 {VSS rfoot} en l} \
    {XMfollow 4 0.5 2 {vgate fdrain vgate} ifb l} \
    {XMdiode 0.5 0.15 1 {vgate xref} en_b l} \
    {XMlsw 0.5 0.15 1 {vgate level} en_b l} \
    {XMlevel 0.42 0.5 1 {level iref} iref l} \
    {XMrcas 0.5 2 1 {xref iref} iref c} \
    {XMrcoff 0.5 0.15 1 {VSS rvcas} en_b l} \
    {XMrcdiode 0.5 4 1 {VSS rvcas} rvcas c} \
    {XMrcasc 5 0.15 1 {rmid vstep} rvcas l}]]

# The short gain and trip devices would get gate contacts on both sides as
# three fingers, so each is drawn as three single fingers in abutting rings.
foreach name {XMrgain XMtrip} drain {rmid vtrip} gate {rin vtrip} {
    for {set k 0} {$k < 3} {incr k} {
        set extra [expr {$k ? {glc 0} : {}}]
        fet ${name}_$k 2 $x 4 0.25 1 [list VSS $drain] $gate l $extra
        set x [expr {$x + 1.68}]
    }
    set x [expr {$x + 0.53 + $gap}]
}

# The start-up detector, four IREF units as two fingers of the row's width
set x [expr {[fet XMdet 2 $x 4 4 2 {VSS iref_low VSS} vgate c] + $gap}]
set xend(2) $x

# ------------------------------------------------------------------------------
# Rows 3 and 4: code mirrors and their reference in common centroid
# ------------------------------------------------------------------------------

# Twelve unit fingers a row between two dummies. The second row is the first
# turned about the array's centre, so every device's centroid is the
# array's: R is the IREF device XMref (8 units), S XMcode6 (6), T XMcode2
# (2), A XMcode4a (4) and B XMcode4b (4).
set order(3) {B R S A R T S R A S R B}
set order(4) [lreverse $order(3)]
array set udrain {R xref S icode T code2 A code4a B code4b}
array set ugate  {R vgate S vrefn T vrefn A vrefn B vrefn}
set unit 5.43

foreach r {3 4} {
    set x $xrow
    set k 0
    foreach role [concat D $order($r) D] {
        set extra [expr {$k ? {glc 0} : {}}]
        if {$role eq "D"} {
            fet XDUM${r}_$k $r $x 2 4 1 {VSS VSS} VSS c $extra
        } else {
            fet XU${r}_${k}_$role $r $x 2 4 1 [list VSS $udrain($role)] $ugate($role) c $extra
        }
        set x [expr {$x + $unit}]
        incr k
    }
    set xarray [expr {$x + 0.53}]
}

set x [row 3 [expr {$xarray + $gap}] {
    {XMsel2a 1 0.15 1 {code2 icode} swing0 l}
    {XMsel2b 1 0.15 1 {code2 icode} swing1 l}
    {XMsel4a 1 0.15 1 {code4a icode} swing1 l}
    {XMsel4b2 1 0.15 1 {code4m icode} swing0 l}
    {XMsel4b1 1 0.15 1 {code4b code4m} swing1 l}
    {XMdrst 0.42 0.15 1 {VSS iref_low} en_b l}
    {XMsin 0.42 0.15 1 {VSS pull_b} iref_low l}}]
set xend(3) $x

set x [row 4 [expr {$xarray + $gap}] {
    {XMccas 1 2 1 {icode icas} iref c}
    {XMstep 1 0.15 1 {icas rin} step l}
    {XMdump 1 0.15 1 {icas dump} step_b l}
    {XMdumpd 2 0.25 1 {VSS dump} dump l}
    {XMsinvn 0.5 0.15 1 {VSS step_b} step l}
    {XMeinvn 0.5 0.15 1 {VSS en_b} en l}}]
set xend(4) $x

# ------------------------------------------------------------------------------
# Row 5: pfets
# ------------------------------------------------------------------------------

set strips {}
for {set k 0} {$k <= 8} {incr k} { lappend strips [expr {$k % 2 ? "vrefp" : "VDD"}] }
set rload {}
for {set k 0} {$k <= 7} {incr k} { lappend rload [expr {$k % 2 ? "vstep" : "VDD"}] }
set tload {}
for {set k 0} {$k <= 6} {incr k} { lappend tload [expr {$k % 2 ? "vtload" : "VDD"}] }
set x [row 5 $xrow [list \
    [list XMprefp 2 4 8 $strips vrefp c] \
    {XMpoff 0.5 0.25 1 {VDD vrefp} en l} \
    {XMfsw 3 0.25 1 {VDD fdrain} en_b l} \
    {XMnorp1 0.84 0.25 1 {VDD boost_mid} bias_ok l} \
    {XMnorp2 0.84 0.25 1 {boost_mid boost} en_b l} \
    {XMeinvp 1 0.15 1 {VDD en_b} en l} \
    {XMsinvp 1 0.15 1 {VDD step_b} step l} \
    {XMdumpl 2 1 1 {VDD dumpl} vbp c} \
    {XMdumpsw 1 0.15 1 {dumpl dump} en_b l} \
    {XMrcbias 2 1 1 {VDD rcbias} vbp c} \
    {XMrcsw 1 0.15 1 {rcbias rvcas} en_b l} \
    [list XMrload 2 1 7 $rload vbp c] \
    [list XMtload 2 1 6 $tload vbp c] \
    {XMtsw 4 0.15 1 {vtload vtrip} en_b l} \
    {XMdload 0.42 8 1 {VDD iref_low} vbp c} \
    {XMsip 0.84 0.15 1 {VDD pull_b} iref_low l} \
    {XMpu 4 1 2 {VDD pusrc VDD} vbp c} \
    {XMpsw 1 0.5 1 {pusrc iref} pull_b l}]]
set xend(5) $x

set width [expr {ceil(max($xend(1), $xend(2), $xend(3), $xend(4), $xend(5)) + 1.0)}]

# One well over the pfet row
rect nwell [expr {$xrow}] $base(5) [expr {$xend(5) - $gap}] [expr {$base(5) + $height(5)}]

# ------------------------------------------------------------------------------
# Replica Rf
# ------------------------------------------------------------------------------

# Ten strips of the tia's Rf unit, a dummy at each end, standing vertical at
# the left edge so that the array lines up with the tia's own. Strips 1 to 4
# are XRr1 and 5 to 8 XRr2, in series through alternate heads, with vstep,
# rtap and rfb on the bottom heads.
set yr   $base(2)
set rlen 25.91
device sky130_fd_pr__res_high_po_1p41 XRr $xres $yr [list l $rlen nx 10 viagb 100]
set rtop [expr {$yr + $rlen + 5.82}]
proc rf_strip {k} { expr {$::xres + 1.535 + 1.89 * $k} }
set hb1 [expr {$yr + 0.86}]
set hb2 [expr {$yr + 2.965}]
set ht1 [expr {$rtop - 2.965}]
set ht2 [expr {$rtop - 0.86}]

foreach {a b} {1 2 3 4 5 6 7 8} {
    rect metal1 [expr {[rf_strip $a] - 0.655}] $ht1 [expr {[rf_strip $b] + 0.655}] $ht2
}
foreach {a b} {2 3 4 5 6 7} {
    rect metal1 [expr {[rf_strip $a] - 0.655}] $hb1 [expr {[rf_strip $b] + 0.655}] $hb2
}

# dummies shorted along their length and tied to the ring
foreach k {0 9} {
    set xs [rf_strip $k]
    rect metal1 [expr {$xs - 0.3}] [expr {$yr + 0.3}] [expr {$xs + 0.3}] $ht2
}

set yh [expr {($hb1 + $hb2) / 2.0}]
foreach k {1 8} net {vstep rfb} {
    sd [rf_strip $k] $yh
    stub 1 $net [rf_strip $k] $yh
}

# ------------------------------------------------------------------------------
# Rfollow and Rboost
# ------------------------------------------------------------------------------

# Strips of 25 um in series: two for Rfollow (50 um) and six for Rboost
# (150 um), with their ends on the bottom heads.
device sky130_fd_pr__res_high_po_0p35 XRsmall $xsmall $yr [list l 25 nx 8 viagb 100]
set stop [expr {$yr + 25 + 5.82}]
proc small_strip {k} { expr {$::xsmall + 1.005 + 0.83 * $k} }
foreach {a b} {0 1 2 3 4 5 6 7} {
    rect metal1 [expr {[small_strip $a] - 0.125}] [expr {$stop - 2.965}] \
        [expr {[small_strip $b] + 0.125}] [expr {$stop - 0.86}]
}
foreach {a b} {3 4 5 6} {
    rect metal1 [expr {[small_strip $a] - 0.125}] $hb1 [expr {[small_strip $b] + 0.125}] $hb2
}
foreach k {0 1 2 7} net {rfoot vgate sink vrefp} {
    sd [small_strip $k] $yh
    stub 1 $net [small_strip $k] $yh
}

# ------------------------------------------------------------------------------
# Capacitors
# ------------------------------------------------------------------------------

# Cfr beside the Ioff mirror: both plates rise on metal4 into the first
# channel, the top plate (rfb) from its middle and the bottom plate (vstep)
# from its contact strip.
set xc 0.6
device sky130_fd_pr__cap_mim_m3_1 XCfr $xc 0 {w 8.4 l 4.125}
stub 1 rfb [expr {$xc + 4.4}] 2.3 metal4
stub 1 vstep [expr {$xc + 10.0}] 2.3 metal4

# Cpin above the resistors, its bottom plate on VSS from the left edge and
# its top plate on metal4 to the iref spine
set ypin [expr {$rtop + 1.0}]
device sky130_fd_pr__cap_mim_m3_1 XCpin 0 $ypin {w 15.66 l 15.66}

# ==============================================================================
# Wiring
# ==============================================================================

# ------------------------------------------------------------------------------
# Spines and pins
# ------------------------------------------------------------------------------

# Nets that join channels run on metal4 spines, 1 um apart. iref's spine is
# the leftmost, so Cpin's plate reaches it without crossing another.
set spines {
    iref 30.2  vgate 31.2  vrefn 32.2  rin 33.2  vstep 34.2  vrefp 35.2
    rfoot 36.2  en_b 37.2  en 38.2  xref 39.2  fdrain 40.2  rvcas 41.2
    vtrip 42.2  boost 43.2  bias_ok 44.2  icode 46.2  code2 47.2
    code4a 48.2  code4b 49.2  dump 106.2  step_b 107.2  step 108.2
    iref_low 109.2  pull_b 110.2
}

# Ports leave on metal3 at the right edge, each from one channel.
set pins {
    rin 1  rfb 1  bias_ok 1  vrefn 2  vrefp 2  vstep 2  vtrip 2  iref 2
    ifb 2  en 2  iref_low 2  swing1 3  swing0 3  step 4  vbp 5
}

# ------------------------------------------------------------------------------
# Tracks
# ------------------------------------------------------------------------------

# Each net of a channel gets a span from its stubs, spine and pin. Spans are
# packed onto tracks from the bottom by their left ends, with 0.8 um between
# spans on one track. In channel 1 the nets that rise from row 1 under the
# resistors take the lowest tracks, below those that come down from the
# resistor heads.
set low(1) {rin vrefn}

foreach channel {1 2 3 4 5} {
    set nets {}
    foreach s $stubs($channel) {
        lassign $s net x
        if {![info exists span($channel,$net)]} {
            lappend nets $net
            set span($channel,$net) [list $x $x]
        }
        lassign $span($channel,$net) a b
        set span($channel,$net) [list [expr {min($a, $x)}] [expr {max($b, $x)}]]
    }
    foreach net $nets {
        lassign $span($channel,$net) a b
        if {[dict exists $spines $net]} {
            set xs [dict get $spines $net]
            set a [expr {min($a, $xs)}]
            set b [expr {max($b, $xs)}]
        }
        if {[dict exists $pins $net] && [dict get $pins $net] == $channel} {
            set b $width
        }
        set span($channel,$net) [list $a $b]
    }

    set groups [list {} {}]
    foreach net [lsort -command [list apply {{channel p q} {
            global span
            expr {[lindex $span($channel,$p) 0] < [lindex $span($channel,$q) 0] ? -1 : 1}
        }} $channel] $nets] {
        set g [expr {[info exists low($channel)] && $net ni $low($channel) ? 1 : 0}]
        lset groups $g [concat [lindex $groups $g] [list $net]]
    }

    set ends {}
    set floor 0
    foreach group $groups {
        foreach net $group {
            lassign $span($channel,$net) a b
            set t $floor
            while {$t < [llength $ends] && [lindex $ends $t] + 0.8 > $a} { incr t }
            if {$t == [llength $ends]} { lappend ends $b } else { lset ends $t $b }
            set track($channel,$net) $t
        }
        set floor [llength $ends]
    }
    if {[llength $ends] > $tracks($channel)} {
        error "channel $channel needs [llength $ends] tracks, has $tracks($channel)"
    }
    puts "channel $channel: [llength $ends] of $tracks($channel) tracks"
    set chnets($channel) $nets
}

# A net in two channels needs a spine
foreach net [lsort -unique [concat $chnets(1) $chnets(2) $chnets(3) $chnets(4) $chnets(5)]] {
    set n 0
    foreach channel {1 2 3 4 5} { if {$net in $chnets($channel)} { incr n } }
    if {$n > 1 && ![dict exists $spines $net]} { error "$net is in $n channels and has no spine" }
}

proc track_y {channel net} {
    global chan track pitch
    expr {$chan($channel) + 0.4 + $track($channel,$net) * $pitch}
}

# ------------------------------------------------------------------------------
# Drawing the channels
# ------------------------------------------------------------------------------

# Via3 on a track, no taller than the track so that pads leave no notch
proc via3_on {x y} {
    rect metal3 [expr {$x - 0.25}] [expr {$y - 0.2}]  [expr {$x + 0.25}] [expr {$y + 0.2}]
    rect via3   [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect metal4 [expr {$x - 0.2}]  [expr {$y - 0.25}] [expr {$x + 0.2}]  [expr {$y + 0.25}]
}

proc via2_on {x y} {
    rect metal2 [expr {$x - 0.15}] [expr {$y - 0.22}] [expr {$x + 0.15}] [expr {$y + 0.22}]
    rect via2   [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect metal3 [expr {$x - 0.2}]  [expr {$y - 0.2}]  [expr {$x + 0.2}]  [expr {$y + 0.2}]
}

foreach channel {1 2 3 4 5} {
    foreach s $stubs($channel) {
        lassign $s net x y layer
        set yt [track_y $channel $net]
        if {$layer eq "metal2"} {
            rect metal2 [expr {$x - 0.13}] [expr {min($y, $yt)}] [expr {$x + 0.13}] [expr {max($y, $yt)}]
            via2_on $x $yt
        } else {
            rect metal4 [expr {$x - 0.25}] [expr {min($y, $yt)}] [expr {$x + 0.25}] [expr {max($y, $yt)}]
            via3_on $x $yt
        }
    }
    foreach net $chnets($channel) {
        lassign $span($channel,$net) a b
        set yt [track_y $channel $net]
        rect metal3 [expr {$a - 0.2}] [expr {$yt - 0.2}] [expr {min($b + 0.2, $width)}] [expr {$yt + 0.2}]
    }
}

# ------------------------------------------------------------------------------
# Spines
# ------------------------------------------------------------------------------

dict for {net xs} $spines {
    set ys {}
    foreach channel {1 2 3 4 5} {
        if {[info exists track($channel,$net)]} {
            set yt [track_y $channel $net]
            lappend ys $yt
            via3_on $xs $yt
        }
    }
    if {$net eq "iref"} { lappend ys [expr {$ypin + 16.7}] }
    if {[llength $ys] < 2} { error "spine $net joins [llength $ys] channel" }
    rect metal4 [expr {$xs - 0.2}] [tcl::mathfunc::min {*}$ys] [expr {$xs + 0.2}] [tcl::mathfunc::max {*}$ys]
}

# Cpin's top plate leaves over its upper edge, clear of the bottom plate's
# contact strip on the right.
rect metal4 7.8 [expr {$ypin + 15.5}] 8.2 [expr {$ypin + 16.9}]
rect metal4 7.8 [expr {$ypin + 16.5}] [expr {[dict get $spines iref] + 0.2}] [expr {$ypin + 16.9}]

# ------------------------------------------------------------------------------
# Pins
# ------------------------------------------------------------------------------

dict for {net channel} $pins {
    set yt [track_y $channel $net]
    pin $net metal3 [expr {$width - 0.3}] [expr {$yt - 0.15}] $width [expr {$yt + 0.15}]
}

# ------------------------------------------------------------------------------
# Supplies
# ------------------------------------------------------------------------------

# VSS rails under rows 1 to 4 (row 2's runs under the resistors), joined at
# both edges on metal2; the left one also takes Cpin's bottom plate. VDD
# under row 5 and along the top edge, joined at both ends of the row.
set xleft  0.35
set xright [expr {$width - 0.45}]
foreach r {1 2 3 4} {
    set x0 [expr {$r <= 2 ? 0.0 : $xrow - 0.3}]
    rect metal1 $x0 $base($r) $width [expr {$base($r) + 0.45}]
    via via1 $xright [expr {$base($r) + 0.2}]
}
rect metal1 0 0 $width 0.45
foreach r {1 2} { via via1 $xleft [expr {$base($r) + 0.2}] }
# Cpin's plate is reached beside its top plate, where a via2 keeps 0.1 um
# from the MIM layer, by a run over the resistor heads.
set xplate 16.75
set yrun [expr {$ypin - 0.5}]
rect metal2 [expr {$xleft - 0.15}] 0 [expr {$xleft + 0.15}] [expr {$yrun + 0.15}]
rect metal2 [expr {$xleft - 0.15}] [expr {$yrun - 0.15}] [expr {$xplate + 0.15}] [expr {$yrun + 0.15}]
rect metal2 [expr {$xplate - 0.15}] [expr {$yrun - 0.15}] [expr {$xplate + 0.15}] [expr {$ypin + 1.0}]
via via2 $xplate [expr {$ypin + 1.0}]
rect metal2 [expr {$xright - 0.15}] 0 [expr {$xright + 0.15}] [expr {$base(4) + 0.35}]
pin VSS metal1 0 0 $width 0.45

rect metal1 [expr {$xrow - 0.3}] $base(5) $width [expr {$base(5) + 0.45}]
rect metal1 0 [expr {$top - 0.6}] $width $top
foreach xv [list [expr {$xrow - 0.1}] $xright] {
    via via1 $xv [expr {$base(5) + 0.2}]
    via via1 $xv [expr {$top - 0.3}]
    rect metal2 [expr {$xv - 0.15}] [expr {$base(5) + 0.05}] [expr {$xv + 0.15}] [expr {$top - 0.15}]
}
pin VDD metal1 0 [expr {$top - 0.6}] $width $top

puts "stepgen size: $width x $top um"
finish stepgen
quit -noprompt
