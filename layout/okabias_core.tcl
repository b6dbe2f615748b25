# =============================================================================
# okabias_core.tcl   Core and error amplifier drawn from kit generators
# =============================================================================

set out build/layout
file mkdir $out

# -----------------------------------------------------------------------------
# Devices
# -----------------------------------------------------------------------------

# Tables give W for all fingers, as the netlists do.  Odd stripes take the
# drains in turn and even stripes the sources.

# PMOS copies, interdigitated A B R R B A
set core_sources {
    XMPABR  p    180   2    12  {VA VB IREF IREF VB VA}  VG    VDD   VDD
    XMPC    p    15    2    1   ICAS   VG     VDD    VDD
}

set amp_sources {
    XMT     p    60    2    10  CS     BIASF  VDD    VDD
    XMPL    p    120   1    8   SP6    VG     VDD    VDD
    XMP6    p    64    2    8   VGA    O1     SP6    VDD
    XMBK    p    30    2    5   VBK    BIASF  VDD    VDD
    XCF     p    40    10   2   VDD    BIASF  VDD    VDD
    XMBN    p    6     2    1   VBN    BIASF  VDD    VDD
    XMBC    p    6     2    1   VBC    BIASF  VDD    VDD
    XMP3    p    8     2    1   MG     MG     VDD    VDD
    XMP4    p    8     2    1   O1     MG     VDD    VDD
}

# input pair in halves, A B B A
set amp_pair {
    XMI1A   lvt  24    5    2   D1     TAPB   CS     CS
    XMI2A   lvt  24    5    2   D2     TAPA   CS     CS
    XMI2B   lvt  24    5    2   D2     TAPA   CS     CS
    XMI1B   lvt  24    5    2   D1     TAPB   CS     CS
    XMZD    n    4     4    4   ZN     VBN    VSS    VSS
    XMC1    n    4     1    1   O1     VBC    D1     VSS
    XMC2    n    4     1    1   MG     VBC    D2     VSS
    XMNB    n    2     4    2   VBN    VBN    VSS    VSS
    XMNBC   n    1     8    1   VBC    VBC    VSS    VSS
    XMF1    n    0.42  8    1   VG     VDD    BF1    VSS
    XMF2    n    0.42  8    1   BF1    VDD    BF2    VSS
    XMF3    n    0.42  8    1   BF2    VDD    BIASF  VSS
    XMFD    n    4.2   1    1   VG     ZN     BIASF  VSS
    XMSK    n    0.42  1    1   VBK    ZN     VBN    VSS
    XMON    n    0.42  1    1   O1     ZN     VGA    VSS
}

set amp_sinks {
    XMN1    n    13    4    13  D1     VBN    VSS    VSS
    XMN2    n    13    4    13  D2     VBN    VSS    VSS
    XMN7    n    24    4    24  VGA    VBN    VSS    VSS
}

# power-down clamps and start-up shift
set small {
    XMPJ    p    7.5   2    1   JN     VG     VDD    VDD
    XMNJ    n    0.42  4    1   JN     KICK   TAPA   VSS
    XMCJ    p    0.42  0.5  1   JN     PDL    VDD    VDD
    XMZS    p    0.42  0.5  1   ZN     PDH    ZS     VDD
    XMZU    p    0.42  20   1   ZS     VSS    VDD    VDD
    XSN1    n    1     1    1   VBN    PDH    VSS    VSS
    XSN2    n    1     1    1   VBC    PDH    VSS    VSS
    XSN3    n    1     1    1   CS     PDH    VSS    VSS
    XSN4    n    1     1    1   D1     PDH    VSS    VSS
    XSN5    n    1     1    1   D2     PDH    VSS    VSS
    XSN7    n    1     1    1   ZN     PDH    VSS    VSS
    XSP1    p    0.42  0.5  1   MG     PDL    VDD    VDD
    XSP2    p    1     1    1   O1     PDL    VDD    VDD
    XSP3    p    1     1    1   BIASF  PDL    VDD    VDD
    XSP4    p    0.42  0.5  1   VBK    PDL    VDD    VDD
    XSP5    p    1     1    1   SP6    PDL    VDD    VDD
    XSP6    p    1     1    1   BF1    PDL    VDD    VDD
    XSP7    p    1     1    1   BF2    PDL    VDD    VDD
}

# 3 x 3 bipolars in a ring of dummies, top row first
set bipolars {
    D D D D D
    D B B B D
    D B A B D
    D B B B D
    D D D D D
}
set emitters {A VA B EB}

# R1 and R2 segments in the row that spice/resistor_strings.py prints into the
# core netlist
set netlist [open spice/okabias_core.spice]
regexp {Common-centroid row[^\n]*\n\*\s+([^\n]+)} [read $netlist] -> segments
close $netlist

# each string: first net, last net, prefix of the nets between segments
set strings {
    R  {VB    EB    r1_}
    A  {VA    TAPA  r2a_}
    a  {TAPA  VSS   r2al_}
    B  {VB    TAPB  r2b_}
    b  {TAPB  VSS   r2bl_}
}

set ports {VDD VSS PDH PDL KICK VGA VG VA IREF ICAS}

# -----------------------------------------------------------------------------
# Drawing helpers
# -----------------------------------------------------------------------------

units internal
box 0 0 1um 1um
set per_um [lindex [box values] 2]

# um to Magic's internal grid
proc grid {value} {
    global per_um
    return [expr {round($value * $per_um)}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [grid $x1] [grid $y1] [grid $x2] [grid $y2]
    paint $layer
}

proc centred {layer x y width height} {
    rect $layer [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}] \
        [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}]
}

# met1 to met2; the met1 pad runs along a stripe or ring side (v) or the gate
# strap (h), or also holds a contact down to li (li)
proc via1 {x y shape} {
    switch $shape {
        v  { centred metal1 $x $y 0.26 0.44 }
        h  { centred metal1 $x $y 0.44 0.26 }
        li {
            rect metal1 [expr {$x - 0.595}] [expr {$y - 0.2}] [expr {$x + 0.215}] [expr {$y + 0.2}]
            centred mcon [expr {$x - 0.45}] $y 0.17 0.17
        }
    }
    centred metal2 $x $y 0.26 0.44
    centred via1 $x $y 0.26 0.26
}

proc via2 {x y} {
    centred metal2 $x $y 0.30 0.45
    centred via2 $x $y 0.28 0.28
}

proc via3 {x y} {
    centred via3 $x $y 0.32 0.32
}

proc size_of {name} {
    global per_um
    select cell $name
    lassign [box values] x1 y1 x2 y2
    return [list [expr {double($x2 - $x1) / $per_um}] [expr {double($y2 - $y1) / $per_um}]]
}

# Each new device starts clear of the others, since Magic refuses to lay a
# cell exactly on a copy of itself.
set generated 0
proc generate {name device args} {
    global generated
    set x [grid [expr {[incr generated] * 150.0}]]
    set y [grid -1000.0]
    box values $x $y $x $y
    magic::gencell sky130::$device $name {*}$args
    return [size_of $name]
}

# Only the left side of a guard ring gets met1, where its stub starts.  Met1
# on more sides crowds the corners of small rings.
set rings {guard 1 viagl 80}

# -----------------------------------------------------------------------------
# Device cells with their pins
# -----------------------------------------------------------------------------

# A pin is {net x y shape direction track}, x and y from the cell's lower
# left corner.  Its stub runs up or down to the track of that name.

proc mos {name kind width length fingers drains gate sources body} {
    global rings
    set device [dict get {n sky130_fd_pr__nfet_01v8 p sky130_fd_pr__pfet_01v8
                          lvt sky130_fd_pr__pfet_01v8_lvt} $kind]
    set w [expr {double($width) / $fingers}]
    lassign [generate $name $device w $w l $length nf $fingers {*}$rings] sx sy
    set pitch [expr {$length + 0.29}]
    set x0 [expr {$sx / 2 - $fingers * $pitch / 2.0}]
    set pins {}
    for {set k 0} {$k <= $fingers} {incr k} {
        set nets [expr {$k % 2 ? $drains : $sources}]
        set net [lindex $nets [expr {($k / 2) % [llength $nets]}]]
        lappend pins [list $net [expr {$x0 + $k * $pitch}] [expr {$sy / 2}] v up $net]
    }
    set gy [expr {$sy / 2 + $w / 2 + ($kind eq "n" ? 0.275 : 0.32)}]
    lappend pins [list $gate [expr {$x0 + $pitch / 2}] $gy h up $gate]
    lappend pins [list $body 0.265 [expr {$sy / 2}] v up $body]
    set straps {}
    if {$fingers > 1} {
        lappend straps [list metal1 [expr {$x0 + 0.165}] [expr {$gy - 0.115}] \
            [expr {$x0 + $fingers * $pitch - 0.165}] [expr {$gy + 0.115}]]
    }
    return [dict create name $name width $sx height $sy pins $pins straps $straps]
}

proc table {rows} {
    set devices {}
    foreach {name kind width length fingers drain gate source body} $rows {
        lappend devices [mos $name $kind $width $length $fingers $drain $gate $source $body]
    }
    return $devices
}

# Every base is tied to its collector ring in li, and a dummy's emitter too.
proc bipolar_array {name grid emitters} {
    generate $name sky130_fd_pr__pnp_05v5_W3p40L3p40 nx 5 ny 5
    set step 6.44
    set pins {}
    set straps {}
    foreach letter $grid index [lsearch -all $grid *] {
        set column [expr {$index % 5}]
        set row [expr {4 - $index / 5}]
        set x [expr {$column * $step}]
        set y [expr {$row * $step}]
        lappend straps [list locali [expr {$x + 0.5}] [expr {$y + 3.2}] [expr {$x + 1.05}] [expr {$y + 3.5}]]
        if {$letter eq "D"} {
            lappend straps [list locali [expr {$x + 1.2}] [expr {$y + 3.2}] [expr {$x + 1.7}] [expr {$y + 3.5}]]
        } else {
            set net [dict get $emitters $letter]
            lappend pins [list $net [expr {$x + 3.35 + ($row - 2) * 1.0}] [expr {$y + 3.35}] v up $net]
        }
    }
    foreach column {0 4} {
        lappend pins [list VSS [expr {$column * $step + 0.85}] [expr {4 * $step + 6.32}] li up VSS]
    }
    set size [expr {4 * $step + 6.7}]
    return [dict create name $name width $size height $size pins $pins straps $straps]
}

# Each string runs left to right, joining segments alternately at the top and
# the bottom, so that its own links never overlap on one track.  The row is
# mirrored, so every string has an even count and ends at the bottom.
proc resistor_row {name pattern strings} {
    global rings
    set count [llength $pattern]
    lassign [generate $name sky130_fd_pr__res_high_po_1p41 w 1.41 l 10.9 nx $count {*}$rings] sx sy
    set top [expr {$sy / 2 + 6.45}]
    set bottom [expr {$sy / 2 - 6.45}]
    set pins {}
    foreach index [lsearch -all $pattern D] {
        set x [expr {$sx / 2 + ($index - ($count - 1) / 2.0) * 1.89}]
        lappend pins [list VSS $x $top v up VSS] [list VSS $x $bottom v down VSS]
    }
    dict for {letter string} $strings {
        lassign $string first last prefix
        set xs [lmap index [lsearch -all -exact $pattern $letter] {
            expr {$sx / 2 + ($index - ($count - 1) / 2.0) * 1.89}
        }]
        lappend pins [list $first [lindex $xs 0] $bottom v down $first]
        for {set k 1} {$k < [llength $xs]} {incr k} {
            lassign [expr {$k % 2 ? [list $top up] : [list $bottom down]}] y direction
            foreach x [lrange $xs [expr {$k - 1}] $k] {
                lappend pins [list $prefix$k $x $y v $direction string$letter]
            }
        }
        lappend pins [list $last [lindex $xs end] $bottom v down $last]
    }
    lappend pins [list VSS 0.265 [expr {$sy / 2}] v up VSS]
    return [dict create name $name width $sx height $sy pins $pins straps {}]
}

# a long resistor laid on its side
proc long_resistor {name length left right body} {
    global rings
    generate $name sky130_fd_pr__res_high_po_1p41 w 1.41 l $length {*}$rings
    rotate 90
    lassign [size_of $name] sx sy
    set end [expr {$length / 2.0 + 1.0}]
    set pins [list [list $left [expr {$sx / 2 - $end}] [expr {$sy / 2}] h up $left] \
                   [list $right [expr {$sx / 2 + $end}] [expr {$sy / 2}] h up $right] \
                   [list $body 0.265 [expr {$sy / 2}] v up $body]]
    return [dict create name $name width $sx height $sy pins $pins straps {}]
}

# -----------------------------------------------------------------------------
# Rows, bottom up
# -----------------------------------------------------------------------------

cellname create okabias_core
load okabias_core

set rows {}
lappend rows [list [resistor_row RSEG $segments $strings]]
lappend rows [concat [list [bipolar_array QARRAY $bipolars $emitters]] [table $core_sources]]
lappend rows [table $amp_sources]
lappend rows [table $amp_pair]
lappend rows [table $amp_sinks]
lappend rows [concat [list [long_resistor XRZ 95 O1 CZ VSS]] [table $small]]

# -----------------------------------------------------------------------------
# Placement and channels
# -----------------------------------------------------------------------------

# Row i sends its pins up into channel i + 1, or down into channel i.
set gap 1.6
set pitch 1.0
set margin 1.0

set placed {}
set widest 0
set heights {}
foreach row $rows {
    set x 0
    set height 0
    set line {}
    foreach device $row {
        dict set device x $x
        lappend line $device
        set x [expr {$x + [dict get $device width] + $gap}]
        set height [expr {max($height, [dict get $device height])}]
    }
    lappend placed $line
    lappend heights $height
    set widest [expr {max($widest, $x)}]
}

set channels [llength $rows]
for {set c 0} {$c <= $channels} {incr c} { set tracks($c) {} }
foreach line $placed index [lsearch -all $placed *] {
    foreach device $line {
        foreach pin [dict get $device pins] {
            lassign $pin net x y shape direction track
            set c [expr {$direction eq "up" ? $index + 1 : $index}]
            if {$track ni $tracks($c)} { lappend tracks($c) $track }
        }
    }
}

# Track order, bottom up.  A "-" is a VSS shield track and a "+" a VDD one.
# The reference and amplifier inputs sit between shields, and each pair gets
# the same neighbours, because uneven coupling to the supply-moving nets shows
# up as input offset ripple.  The Miller capacitor's plates reach the top
# channel from the left, so VGA and CZ come first there.
set top_channel $channels
set orders {
    0 {VSS EB stringR - VA - stringA - TAPA - stringa - stringb - TAPB - stringB - VB -}
    2 {EB - VA - VB - IREF - ICAS VSS VDD VG +}
    3 {+ VG + VGA VDD SP6 O1 - CS - + BIASF + MG + - VBK - VBN - VBC -}
    4 {VSS TAPA - TAPB - CS - D1 D2 - O1 ZN + BF1 BF2 + VGA + VG VDD BIASF + MG + - VBK - VBN - VBC -}
    5 {VBN VSS D1 D2 - + VGA +}
    6 {VGA CZ + O1 JN KICK ZS ZN PDH PDL - CS - D1 D2 - SP6 + BF1 BF2 + VG VDD BIASF + MG + - TAPA - TAPB - VBK - VBN - VBC VSS}
}
set shield_net {- VSS + VDD}
set shields {}
dict for {c order} $orders {
    set ordered {}
    foreach track $order {
        if {[dict exists $shield_net $track]} {
            set name shield[llength $shields]
            lappend shields [list $c $name [dict get $shield_net $track]]
            lappend ordered $name
        } elseif {$track in $tracks($c) || $track in {VGA CZ TAPB}} {
            lappend ordered $track
        }
    }
    foreach track $tracks($c) {
        if {$track ni $ordered} { lappend ordered $track }
    }
    set tracks($c) $ordered
}

set y 0
for {set c 0} {$c <= $channels} {incr c} {
    set base($c) $y
    set y [expr {$y + 2 * $margin + 0.4 + max(0, [llength $tracks($c)] - 1) * $pitch}]
    if {$c < $channels} {
        set row_base($c) $y
        set y [expr {$y + [lindex $heights $c]}]
    }
}

proc track_y {c track} {
    global base tracks margin pitch
    return [expr {$base($c) + $margin + 0.2 + [lsearch -exact $tracks($c) $track] * $pitch}]
}

# -----------------------------------------------------------------------------
# Devices in place, stubs and vias
# -----------------------------------------------------------------------------

set pins {}
foreach line $placed index [lsearch -all $placed *] {
    foreach device $line {
        set x0 [dict get $device x]
        set y0 $row_base($index)
        select cell [dict get $device name]
        move to [format %.3fum $x0] [format %.3fum $y0]
        foreach strap [dict get $device straps] {
            lassign $strap layer x1 y1 x2 y2
            rect $layer [expr {$x0 + $x1}] [expr {$y0 + $y1}] [expr {$x0 + $x2}] [expr {$y0 + $y2}]
        }
        foreach pin [dict get $device pins] {
            lassign $pin net x y shape direction track
            set c [expr {$direction eq "up" ? $index + 1 : $index}]
            lappend pins [list $net [expr {$x0 + $x}] [expr {$y0 + $y}] $shape $c $track]
        }
    }
}

foreach pin $pins {
    lassign $pin net x y shape c track
    set ty [track_y $c $track]
    via1 $x $y $shape
    rect metal2 [expr {$x - 0.08}] [expr {min($y, $ty)}] [expr {$x + 0.08}] [expr {max($y, $ty)}]
    via2 $x $ty
}

# -----------------------------------------------------------------------------
# Miller capacitor
# -----------------------------------------------------------------------------

# 2 x 2 units of 20 x 20 um.  The bottom plates are joined in met3 and the
# top plates by a met4 bridge above the array, clear of the met4 straps that
# the generator puts on the bottom plates.  Offsets are those of the
# generator's array about its centre.
generate XCC sky130_fd_pr__cap_mim_m3_1 w 20 l 20 nx 2 ny 2
lassign [size_of XCC] cap_x cap_y
set vga_y [track_y $top_channel VGA]
set cz_y [track_y $top_channel CZ]
set cx [expr {-$cap_x / 2 - 4.0}]
set cy [expr {$vga_y - 15.0}]
select cell XCC
move to [format %.3fum [expr {$cx - $cap_x / 2}]] [format %.3fum [expr {$cy - $cap_y / 2}]]
rect metal3 [expr {$cx - 22.46}] [expr {$cy - 21.0}] [expr {$cx + 22.46}] [expr {$cy + 21.0}]
rect metal4 [expr {$cx - 22.065}] [expr {$cy + 21.6}] [expr {$cx - 2.455}] [expr {$cy + 22.0}]
rect metal4 [expr {$cx + 0.995}] [expr {$cy + 21.6}] [expr {$cx + 20.605}] [expr {$cy + 22.0}]
set cz_x [expr {$cx + 23.3}]
rect metal4 [expr {$cx - 22.065}] [expr {$cy + 22.0}] [expr {$cz_x + 0.2}] [expr {$cy + 22.6}]
rect metal4 [expr {$cz_x - 0.2}] [expr {$cz_y - 0.3}] [expr {$cz_x + 0.2}] [expr {$cy + 22.6}]
via3 $cz_x $cz_y
lappend pins [list VGA [expr {$cx + 21.5}] $vga_y none $top_channel VGA]
lappend pins [list CZ $cz_x $cz_y none $top_channel CZ]

# The bottom plates belong to the output, which must follow VDD, so a met2
# plane under them takes their area capacitance to VDD in place of the
# substrate.  It joins the first VDD shield of the top channel.
set top_shields [lsearch -all -inline -index 0 $shields $top_channel]
set plane_track [lindex [lsearch -inline -index 2 $top_shields VDD] 1]
set plane_y [track_y $top_channel $plane_track]
rect metal2 [expr {$cx - 24.5}] [expr {$cy - 23.0}] -2.95 [expr {$cy + 23.0}]
via2 -3.1 $plane_y

# -----------------------------------------------------------------------------
# Tracks and spines
# -----------------------------------------------------------------------------

# Nets in more than one channel, and every port, get a met4 spine right of
# the rows.  Their tracks run out to it.  The quiet nets come first, each
# between VSS spines, so that no other track crosses to them.
set spine_order {
    VSS TAPA TAPB VSS VA VB VSS EB VSS IREF VSS ICAS VSS VBN VSS VBC VSS VBK VSS
    VDD MG VDD BIASF VDD BF1 BF2 VDD VG VDD VGA VDD
    VSS CS VSS D1 D2 VSS O1 SP6 ZN KICK PDL PDH
}
foreach pin $pins {
    lassign $pin net x y shape c
    dict lappend reach $net $c
}
set nets {}
dict for {net list} $reach {
    if {[llength [lsort -unique $list]] > 1 || $net in $ports} { lappend nets $net }
}
set spines {}
foreach net $spine_order {
    if {$net in $nets} { lappend spines $net }
}
foreach net $nets {
    if {$net ni $spines} { lappend spines $net }
}
set spine_x0 [expr {$widest + 2.0}]

proc spine_xs {net} {
    global spines spine_x0 pitch
    return [lmap index [lsearch -all -exact $spines $net] { expr {$spine_x0 + $index * $pitch} }]
}

foreach pin $pins {
    lassign $pin net x y shape c track
    dict lappend spans [list $c $track $net] $x
}

# Matched pairs span the same length of channel.  Where only one of a pair
# has pins, the other gets a dummy track if its channel order lists one.
set matched {TAPA TAPB VA VB D1 D2}
for {set c 0} {$c <= $channels} {incr c} {
    foreach {first second} $matched {
        set keys [list [list $c $first $first] [list $c $second $second]]
        set xs {}
        foreach key $keys net [list $first $second] {
            if {[dict exists $spans $key]} {
                lappend xs {*}[dict get $spans $key]
            } elseif {$net ni $tracks($c)} {
                set xs {}
                break
            }
        }
        if {$xs eq ""} { continue }
        set ends [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
        foreach key $keys { dict lappend spans $key {*}$ends }
    }
}

# supply tracks cover their neighbours, out to the neighbours' spines
proc reach_of {c track} {
    global spans
    dict for {key xs} $spans {
        lassign $key channel name net
        if {$channel == $c && $name eq $track} { return [concat $xs [spine_xs $net]] }
    }
    return {}
}
foreach shield $shields {
    lassign $shield c name net
    dict set spans [list $c $name $net] {}
}
dict for {c order} $orders {
    foreach track $tracks($c) index [lsearch -all $tracks($c) *] {
        set net [expr {[string match shield* $track] ? [lindex [lsearch -inline -index 1 $shields $track] 2] : $track}]
        if {$net ni {VSS VDD}} { continue }
        set xs {}
        foreach neighbour [list [expr {$index - 1}] [expr {$index + 1}]] {
            if {$neighbour >= 0 && $neighbour < [llength $tracks($c)]} {
                lappend xs {*}[reach_of $c [lindex $tracks($c) $neighbour]]
            }
        }
        dict lappend spans [list $c $track $net] {*}$xs
    }
}

dict for {key xs} $spans {
    lassign $key c track net
    set ty [track_y $c $track]
    foreach sx [spine_xs $net] {
        lappend xs $sx
        via3 $sx $ty
        dict lappend spine_ys $sx $ty
    }
    rect metal3 [expr {[tcl::mathfunc::min {*}$xs] - 0.3}] [expr {$ty - 0.2}] \
        [expr {[tcl::mathfunc::max {*}$xs] + 0.3}] [expr {$ty + 0.2}]
}

foreach {first second} $matched {
    set pair [concat [spine_xs $first] [spine_xs $second]]
    set ys [concat {*}[lmap sx $pair { dict get $spine_ys $sx }]]
    foreach sx $pair { dict lappend spine_ys $sx [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys] }
}

# VDD underlay
# The gate drive and its filtered copy must follow VDD, so met1 under their
# tracks and met2 under their spines take the wiring capacitance to VDD in
# place of the substrate.  Each met1 strip runs out past the spines to a via
# stack on the nearest VDD track.
set followers {VG VGA BIASF BF1 BF2 MG}
set tail [expr {$spine_x0 + [llength $spines] * $pitch + 0.5}]
dict for {key xs} $spans {
    lassign $key c track net
    if {$net ni $followers || ![dict exists $orders $c]} { continue }
    set index [lsearch -exact $tracks($c) $track]
    set supply {}
    foreach other $tracks($c) place [lsearch -all $tracks($c) *] {
        lassign [lindex $shields [lsearch -index 1 $shields $other]] - - shield
        if {($other eq "VDD" || ($shield eq "VDD" && [string match shield* $other]))
            && ($supply eq "" || abs($place - $index) < abs($supply - $index))} {
            set supply $place
        }
    }
    set ty [track_y $c $track]
    set sy [track_y $c [lindex $tracks($c) $supply]]
    rect metal1 [expr {[tcl::mathfunc::min {*}$xs] - 0.9}] [expr {$ty - 0.9}] [expr {$tail + 0.3}] [expr {$ty + 0.9}]
    via1 $tail $ty v
    rect metal2 [expr {$tail - 0.15}] [expr {min($ty, $sy)}] [expr {$tail + 0.15}] [expr {max($ty, $sy)}]
    via2 $tail $sy
    rect metal3 [tcl::mathfunc::max {*}[spine_xs VDD]] [expr {$sy - 0.2}] [expr {$tail + 0.3}] [expr {$sy + 0.2}]
}

set vdd_ys [concat {*}[lmap sx [spine_xs VDD] { dict get $spine_ys $sx }]]
foreach net $followers {
    foreach sx [spine_xs $net] {
        set ys [dict get $spine_ys $sx]
        rect metal2 [expr {$sx - 0.4}] [expr {[tcl::mathfunc::min {*}$ys] - 0.5}] \
            [expr {$sx + 0.4}] [expr {[tcl::mathfunc::max {*}$ys] + 0.5}]
        foreach vy [lsort -unique $vdd_ys] {
            if {$vy > [tcl::mathfunc::min {*}$ys] && $vy < [tcl::mathfunc::max {*}$ys]} { via2 $sx $vy }
        }
    }
}

set labelled {}
foreach net $spines index [lsearch -all $spines *] {
    set sx [expr {$spine_x0 + $index * $pitch}]
    set ys [dict get $spine_ys $sx]
    set y1 [expr {[tcl::mathfunc::min {*}$ys] - 0.3}]
    set y2 [expr {[tcl::mathfunc::max {*}$ys] + 0.3}]
    rect metal4 [expr {$sx - 0.2}] $y1 [expr {$sx + 0.2}] $y2
    set number [lsearch -exact $ports $net]
    if {$number >= 0 && $net ni $labelled} {
        lappend labelled $net
        box values [grid [expr {$sx - 0.2}]] [grid [expr {$y2 - 0.4}]] [grid [expr {$sx + 0.2}]] [grid $y2]
        label $net FreeSans 0.3um 0 0 0 c metal4
        port make [expr {$number + 1}]
    }
}

# -----------------------------------------------------------------------------
# Output
# -----------------------------------------------------------------------------

select top cell
gds write $out/okabias_core.gds
quit -noprompt
