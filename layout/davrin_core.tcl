# davrin_core: davrin_ota with davrin_fbnet, drawn with the kit's generators

# Device sizes (um), as in xschem/davrin_ota.sch and xschem/davrin_fbnet.sch:
# w is a transistor's whole width and nf its fingers. Cc is drawn as equal units
# of cc_side, and davrin_fbnet must repeat the same units (CC1 to CC16). The
# sink bias MD is one more finger of the sinks and MDP one more of the tail.
# The generator centres each finger, so a finger's width must be an even
# number of 5 nm grid steps: the sinks' 1.275 um fingers (W = 16.575) are drawn
# 1.28 um, 0.4 % wide, which LVS takes, and MD with them.
set tail     {w 40 l 4 nf 20}
set pair     {w 180 l 2 nf 18}
set sink     {w 16.64 l 10 nf 13}
set casn     {w 6 l 1 nf 3}
set mirror   {w 24 l 2 nf 6}
set casp     {w 6 l 1 nf 3}
set clamp    {w 2 l 1 nf 2}
set detector {w 2 l 0.5 nf 1}
set upper    {w 1 l 4 nf 1}
set cm1 20
set cin 21
set cfx 11.25
set cc_side 26.38
set cc_columns 4
set cc_rows 4
set rf_l 197.4
set rf_segments 16
set rc_l 15.4
set rz_l 31
set rd_l 62
set rd_segments 13

# Placement
set sink_columns 9
set rf_spacing 0.21
set rd_spacing 0.21
set unit_gap 0.7
set ring_margin 0.6
set bus_pitch 0.8
set stub_width 0.23
set fb_pin_width 0.4
# iin's trunk comes first, between Rc's vss ring and the vss trunk, and vdd's
# comes last, beside the rows, so that no vdd line runs along iin and vdd's
# buses are short. vbp, which follows vdd, stays clear of iin as well.
set trunk_nets {iin vss vref vbp vcp vbs vcn vcl out1 tail f1 f2 nd1 pa pb s3 s4 sd vdd}
set ports {vdd vss iin vref out1 vout rc fb vbp vcp vcn vcl}

# Helpers, in um
proc um {value} { format %.3fum $value }
proc at {x0 y0 x1 y1} { box values [um $x0] [um $y0] [um $x1] [um $y1] }
proc fill {layer x0 y0 x1 y1} { at $x0 $y0 $x1 $y1; paint $layer }
proc hwire {layer y x0 x1 {width 0.4}} {
    set half [expr {$width / 2.0}]
    fill $layer [expr {min($x0, $x1) - $half}] [expr {$y - $half}] [expr {max($x0, $x1) + $half}] [expr {$y + $half}]
}
proc vwire {layer x y0 y1 {width 0.4}} {
    set half [expr {$width / 2.0}]
    fill $layer [expr {$x - $half}] [expr {min($y0, $y1) - $half}] [expr {$x + $half}] [expr {max($y0, $y1) + $half}]
}
proc via {kind x y} {
    set half [dict get {mcon 0.085 via1 0.13 via2 0.14 via3 0.16} $kind]
    at [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    sky130::${kind}_draw
}
proc stack {x y from to} {
    foreach {kind level} {mcon 0 via1 1 via2 2 via3 3} {
        if {$level >= $from && $level < $to} { via $kind $x $y }
    }
    # a lone via2 and via3 pair leaves too little metal3
    if {$from < 3 && $to > 3} { fill m3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}] }
}

# Bounding box of the given layers inside a region, searched through the cells below
proc extent {layers x0 y0 x1 y1} {
    at $x0 $y0 $x1 $y1
    select clear
    select area $layers
    set found [lmap value [select bbox] {expr {$value / 200.0}}]
    select clear
    # an empty selection gives a box at the origin, which this check refuses
    lassign $found fx0 fy0 fx1 fy1
    if {$fx0 < $x0 - 0.001 || $fy0 < $y0 - 0.001 || $fx1 > $x1 + 0.001 || $fy1 > $y1 + 0.001} {
        error "no $layers in $x0 $y0 $x1 $y1"
    }
    return $found
}

# Place a generated device with its lower left corner at x y; returns its box
proc device {name kind x y args} {
    # gencell takes an unknown parameter without a word; res_spacing is read
    # by the kit's draw procedure only
    set known [concat [dict keys [sky130::sky130_fd_pr__${kind}_defaults]] res_spacing]
    foreach key [dict keys $args] {
        if {$key ni $known} { error "$name: $kind takes no parameter $key" }
    }
    at $x $y $x $y
    magic::gencell sky130::sky130_fd_pr__$kind $name {*}$args
    select cell $name
    set placed [lmap value [box values] {expr {$value / 200.0}}]
    select clear
    drawn $name $kind $placed $args
    return $placed
}

# The kit's checks print a message and draw something else, so the device's
# own layer must span the size asked. The kit draws a resistor's body 0.08 um
# short at each end (l_delta) and spaces fingers by twice gate_to_diffcont.
proc drawn {name kind box asked} {
    dict with asked {}
    set nx [expr {[info exists nx] ? $nx : 1}]
    set nf [expr {[info exists nf] ? $nf : 1}]
    set gap [expr {2 * [dict get $sky130::ruleset gate_to_diffcont]}]
    set spacing [expr {[info exists res_spacing] ? $res_spacing : 0.48}]
    switch $kind {
        cap_mim_m3_1 { set layer capm; set size [list $w $l] }
        res_xhigh_po_0p69 - res_high_po_0p69 {
            set layer [expr {$kind eq "res_high_po_0p69" ? "ppres" : "xres"}]
            set size [list [expr {$nx * $w + ($nx - 1) * $spacing}] [expr {$l - 0.16}]]
        }
        nfet_01v8 - pfet_01v8 {
            set layer [string map {_01v8 "" _ ""} $kind]
            set size [list [expr {$nf * $l + ($nf - 1) * $gap}] $w]
        }
        nfet_g5v0d10v5 {
            if {$nf != 1} { error "$name: no size check for $nf fingers of $kind" }
            set layer mvnfet
            set size [list $l $w]
        }
        default { error "$name: no size check for $kind" }
    }
    lassign [extent $layer {*}$box] x0 y0 x1 y1
    if {abs($x1 - $x0 - [lindex $size 0]) > 0.003 || abs($y1 - $y0 - [lindex $size 1]) > 0.003} {
        error "$name: $kind drawn [expr {$x1 - $x0}] x [expr {$y1 - $y0}] um, not [join $size { x }]"
    }
}

# Trunks: one vertical metal3 line for each net, left of the transistor rows
set trunk_x [dict create]
set trunk_y [dict create]
proc trunk {net y} {
    global trunk_x trunk_y
    dict lappend trunk_y $net $y
    return [dict get $trunk_x $net]
}
proc bus {net y xs} {
    set x [trunk $net $y]
    hwire m2 $y [tcl::mathfunc::min $x {*}$xs] [tcl::mathfunc::max $x {*}$xs]
    via via2 $x $y
}
proc jumper {net x y} {
    set trunk [trunk $net $y]
    hwire m4 $y $x $trunk
    via via3 $trunk $y
}

# Interleaved placement of two devices of count units each, in rows of columns
proc interleave {count columns} {
    set left [dict create A $count B $count]
    set rows {}
    for {set r 0} {[dict get $left A] + [dict get $left B] > 0} {incr r} {
        set row {}
        for {set c 0} {$c < $columns && [dict get $left A] + [dict get $left B] > 0} {incr c} {
            set key [expr {($r + $c) % 2 ? "B" : "A"}]
            if {[dict get $left $key] == 0} { set key [expr {$key eq "A" ? "B" : "A"}] }
            dict incr left $key -1
            lappend row $key
        }
        lappend rows $row
    }
    return $rows
}

# The same with one unit C at the centre of an odd number of rows, and A and B
# placed point-symmetric about it, so that both share C's centroid
proc interleave_centred {count columns} {
    set total [expr {2 * $count + 1}]
    if {$total % $columns || ($total / $columns) % 2 == 0} {
        error "$total units do not fill an odd number of rows of $columns"
    }
    set middle $count
    set keys {}
    for {set i 0} {$i < $total} {incr i} {
        set r [expr {$i / $columns}]
        set c [expr {$i % $columns}]
        if {$i < $middle} {
            lappend keys [expr {($r + $c) % 2 ? "B" : "A"}]
        } elseif {$i == $middle} {
            lappend keys C
        } else {
            set mirror [lindex $keys [expr {$total - 1 - $i}]]
            lappend keys [expr {$mirror eq "A" ? "B" : "A"}]
        }
    }
    set rows {}
    for {set i 0} {$i < $total} {incr i $columns} {
        lappend rows [lrange $keys $i [expr {$i + $columns - 1}]]
    }
    return $rows
}

# One row of MOS units in a guard ring. A unit is {kind w l nf gate drain source},
# with w the width of one finger, since the generator takes that. Gates go to
# buses above the row and drains and sources to buses below, each bus running
# left to its trunk. The ring goes to vss or vdd, or to well when it is given.
# Returns the top of the row.
set unit_count 0
set rows_right 0.0
proc row {units pattern x floor {well ""}} {
    global unit_gap ring_margin bus_pitch stub_width unit_count rows_right
    set kind [lindex [dict get $units [lindex $pattern 0]] 0]
    set thick [expr {$kind eq "nfet_g5v0d10v5"}]
    if {$thick && [llength $pattern] != 1} { error "a thick-oxide row holds one device" }
    set supply [expr {[string match nfet* $kind] ? "vss" : "vdd"}]
    if {$well ne ""} { set supply $well }
    set below [list $supply]
    set above {}
    foreach key $pattern {
        lassign [dict get $units $key] - - - - gate drain source
        foreach net [list $drain $source] { if {$net ni $below} { lappend below $net } }
        if {$gate ni $above} { lappend above $gate }
    }

    # units, bottom aligned
    set y [expr {$floor + [llength $below] * $bus_pitch + 1.2 + $ring_margin}]
    set cx $x
    set top $y
    set stubs {}
    foreach key $pattern {
        lassign [dict get $units $key] kind w l nf gate drain source
        lassign [device unit[incr unit_count] $kind $cx $y w $w l $l nf $nf guard $thick botc 0] x0 y0 x1 y1
        lassign [extent m1 $x0 $y0 $x1 $y1] - sy0 - gy1
        lassign [extent m1 $x0 $sy0 $x1 [expr {$sy0 + 0.01}]] a - b -
        lassign [extent m1 $a $sy0 [expr {$a + ($b - $a) / (2.0 * $nf)}] [expr {$sy0 + 0.01}]] - - c -
        set width [expr {$c - $a}]
        set pitch [expr {($b - $a - $width) / $nf}]
        for {set i 0} {$i <= $nf} {incr i} {
            set sx [expr {$a + $width / 2.0 + $i * $pitch}]
            lappend stubs $sx [expr {$sy0 + 0.1}] [expr {$i % 2 ? $source : $drain}] below
            if {$i < $nf} { lappend stubs [expr {$sx + $pitch / 2.0}] [expr {$gy1 - 0.1}] $gate above }
        }
        set cx [expr {$x1 + $unit_gap}]
        set top [expr {max($top, $y1)}]
    }

    # guard ring, tied at its lower corners. A thick-oxide device keeps the
    # generator's ring: a ring drawn here has its HVI worked out apart from the
    # device's, and Magic then finds the two in disagreement at gds write.
    if {$thick} {
        lassign [extent li $x0 $y0 $x1 $y1] lx0 ly0 lx1 ly1
        set rx0 [expr {$lx0 + 0.085}]
        set ry0 [expr {$ly0 + 0.085}]
        set rx1 [expr {$lx1 - 0.085}]
        set ry1 [expr {$ly1 - 0.085}]
    } else {
        set rx0 [expr {$x - $ring_margin}]
        set ry0 [expr {$y - $ring_margin}]
        set rx1 [expr {$cx - $unit_gap + $ring_margin}]
        set ry1 [expr {$top + $ring_margin}]
        at $rx0 $ry0 $rx1 $ry1
        if {[string match nfet* $kind]} { sky130::subconn_guard_draw } else { sky130::nwell_draw }
    }
    set rows_right [expr {max($rows_right, $rx1)}]
    foreach rx [list $rx0 $rx1] {
        via mcon $rx $ry0
        lappend stubs $rx $ry0 $supply below
    }

    # stubs and buses
    set level(below) [expr {$ry0 - 1.2}]
    set level(above) [expr {$ry1 + 1.2}]
    set step(below) [expr {-$bus_pitch}]
    set step(above) $bus_pitch
    foreach side {below above} {
        foreach net [set $side] {
            set xs {}
            foreach {sx sy snet sside} $stubs {
                if {$snet ne $net || $sside ne $side} continue
                vwire m1 $sx $sy $level($side) $stub_width
                via via1 $sx $level($side)
                lappend xs $sx
            }
            bus $net $level($side) $xs
            set level($side) [expr {$level($side) + $step($side)}]
        }
    }
    return [expr {$level(above) - $bus_pitch + 0.2}]
}

# Move a placed cell so that its lower left corner is at x y; returns its box
proc shift {name x y} {
    select cell $name
    move to [um $x] [um $y]
    set placed [lmap value [box values] {expr {$value / 200.0}}]
    select clear
    return $placed
}

# The parts of a placed MIM capacitor: its box, its top plate and the metal4
# strap on its bottom plate
proc mim {name} {
    select cell $name
    set box [lmap value [box values] {expr {$value / 200.0}}]
    select clear
    lassign [extent capm {*}$box] cx0 cy0 cx1 cy1
    set plate [extent m4 $cx0 $cy0 $cx1 $cy1]
    set strap [extent m4 [expr {$cx1 + 0.01}] [lindex $box 1] [lindex $box 2] [lindex $box 3]]
    return [list $box $plate $strap]
}

proc value {dictionary key} { dict get $dictionary $key }

# A row of equal resistor segments in one guard ring, a dummy at each end.
# Returns the centre x of each segment, the levels of its end pads (low and
# high, inside the m1 pads) and of the ring's lower and upper sides on li.
proc segments {name kind length count spacing x y args} {
    set total [expr {$count + 2}]
    set box [device $name $kind $x $y w 0.69 l $length nx $total guard 1 res_spacing $spacing {*}$args]
    lassign $box bx0 by0 bx1 by1
    lassign [extent li {*}$box] lx0 ly0 lx1 ly1
    set quarter [expr {($by1 - $by0) / 4.0}]
    lassign [extent m1 $bx0 $by0 $bx1 [expr {$by0 + $quarter}]] a pad_bottom b -
    lassign [extent m1 $bx0 [expr {$by1 - $quarter}] $bx1 $by1] - - - pad_top
    set pitch [expr {0.69 + $spacing}]
    set pad_width [expr {$b - $a - ($total - 1) * $pitch}]
    set xs {}
    for {set i 0} {$i < $total} {incr i} { lappend xs [expr {$a + $pad_width / 2.0 + $i * $pitch}] }
    return [dict create box $box ring [list $lx0 $ly0 $lx1 $ly1] xs $xs \
        low [expr {$pad_bottom + 0.3}] high [expr {$pad_top - 0.3}] \
        ring_bottom [expr {$ly0 + 0.085}] ring_top [expr {$ly1 - 0.085}]]
}

load davrin_core -silent
snap internal
drc off

set rf_x 0.0
set rf_y 16.0

# Feedback network: Rf in segments over one well tied to fb, a dummy segment at
# each end with both ends on the well, and no metal over the segments
set rf [segments rf res_xhigh_po_0p69 $rf_l $rf_segments $rf_spacing $rf_x $rf_y n_guard 1]
set rf_count [expr {$rf_segments + 2}]
set segment_x [dict get $rf xs]
set pad_low [dict get $rf low]
set pad_high [dict get $rf high]
set ring_bottom [dict get $rf ring_bottom]
set ring_top [dict get $rf ring_top]
lassign [dict get $rf ring] - - lx1 -

# series connection, alternating at the top and the bottom
for {set i 1} {$i < $rf_segments} {incr i 2} {
    hwire m1 $pad_high [lindex $segment_x $i] [lindex $segment_x [expr {$i + 1}]]
}
for {set i 2} {$i < $rf_segments} {incr i 2} {
    hwire m1 $pad_low [lindex $segment_x $i] [lindex $segment_x [expr {$i + 1}]]
}

# junction labels, named as in the extracted netlist, so that benches reach them
for {set i 1} {$i < $rf_segments} {incr i} {
    set x [expr {([lindex $segment_x $i] + [lindex $segment_x [expr {$i + 1}]]) / 2.0}]
    set y [expr {$i % 2 ? $pad_high : $pad_low}]
    at $x $y $x $y
    label r$i c m1
}

# dummies, both ends on the well's ring
foreach i [list 0 [expr {$rf_count - 1}]] {
    set x [lindex $segment_x $i]
    vwire m1 $x $pad_high $ring_top $stub_width
    via mcon $x $ring_top
    vwire m1 $x $pad_low $ring_bottom $stub_width
    via mcon $x $ring_bottom
}

# fb: last segment, the well, Rc, Rz and Cfx's bottom plate, on one short bus
set fb_y [expr {$ring_bottom - 1.4}]
set vss_y [expr {$fb_y - $bus_pitch}]
set fb_x [lindex $segment_x $rf_segments]
vwire m1 $fb_x $pad_low $fb_y $stub_width
via mcon $fb_x $ring_bottom
via via1 $fb_x $fb_y
set fb_xs [list $fb_x]

# iin: first segment down to Cfx's top plate
set iin_x [lindex $segment_x 1]
vwire m1 $iin_x $pad_low $fb_y $stub_width
stack $iin_x $fb_y 1 4

# Cfx below Rf
device cfx cap_mim_m3_1 $rf_x 0 w $cfx l $cfx
lassign [mim cfx] box
shift cfx [expr {$iin_x - 1.0}] [expr {$fb_y - 2.0 - ([lindex $box 3] - [lindex $box 1])}]
lassign [mim cfx] box plate strap
vwire m4 $iin_x $fb_y [expr {[lindex $plate 3] - 0.3}]
set strap_x [expr {([lindex $strap 0] + [lindex $strap 2]) / 2.0}]
stack $strap_x $fb_y 2 4
vwire m4 $strap_x $fb_y [expr {[lindex $strap 3] - 0.3}]
via via2 $strap_x $fb_y
lappend fb_xs $strap_x
set low_y [expr {[lindex $box 1] - 1.0}]
vwire m4 $iin_x [expr {[lindex $plate 1] + 0.3}] $low_y

# Rz and Rc beside Rf, on the substrate; rc is a port
set x [expr {$lx1 + 2.0}]
foreach name {rz rc} length [list $rz_l $rc_l] {
    set box [device $name res_xhigh_po_0p69 $x $rf_y w 0.69 l $length guard 1]
    lassign $box bx0 by0 bx1 by1
    lassign [extent li {*}$box] gx0 gy0 gx1 gy1
    set middle [expr {($by0 + $by1) / 2.0}]
    lassign [extent m1 $bx0 $by0 $bx1 $middle] px0 pad_bottom px1 -
    lassign [extent m1 $bx0 $middle $bx1 $by1] - - - pad_top
    set px [expr {($px0 + $px1) / 2.0}]
    vwire m1 $px [expr {$pad_bottom + 0.3}] $fb_y $stub_width
    via via1 $px $fb_y
    lappend fb_xs $px
    set end($name) [list $px [expr {$gy1 + 1.2}]]
    vwire m1 $px [expr {$pad_top - 0.3}] [expr {$gy1 + 1.2}] $stub_width
    set tap_x [expr {$gx1 - 0.085}]
    via mcon $tap_x [expr {$gy0 + 0.085}]
    vwire m1 $tap_x [expr {$gy0 + 0.085}] $vss_y $stub_width
    via via1 $tap_x $vss_y
    lappend vss_xs $tap_x
    set x [expr {$gx1 + 1.5}]
}
set network_right [expr {$x - 1.5}]
set fb_left [tcl::mathfunc::min {*}$fb_xs]
set fb_right [tcl::mathfunc::max {*}$fb_xs]
hwire m2 $fb_y $fb_left $fb_right

# fb's pin at the bottom edge, between Cfx and the vss taps and far from vout.
# It only crosses iin's jumper, which lies on metal4, beside Cfx itself.
set fb_pin_x [expr {[lindex [lindex [mim cfx] 0] 2] + 1.45}]
set fb_pin_y [expr {$low_y - 0.2 + $fb_pin_width / 2.0}]
if {$fb_pin_x < $fb_left || $fb_pin_x > $fb_right} { error "fb's pin is off the fb bus" }
vwire m2 $fb_pin_x $fb_y $fb_pin_y $fb_pin_width
at $fb_pin_x $fb_pin_y $fb_pin_x $fb_pin_y
label fb c m2
lassign $end(rc) x y
at $x $y $x $y
label rc c m1
lassign $end(rz) nz_x nz_y
stack $nz_x $nz_y 1 4

# Trunks between the network and the rows
set channel [expr {$network_right + 1.5}]
set i 0
foreach net $trunk_nets {
    dict set trunk_x $net [expr {$channel + 0.2 + $i * $bus_pitch}]
    incr i
}
set rows_x [expr {$channel + [llength $trunk_nets] * $bus_pitch + 1.5}]
jumper iin $iin_x $low_y
bus vss $vss_y $vss_xs

# Transistor rows, from the sinks up
set finger [expr {[value $sink w] / [value $sink nf]}]
set units [dict create \
    A [list nfet_01v8 $finger [value $sink l] 1 vbs f1 s3] \
    B [list nfet_01v8 $finger [value $sink l] 1 vbs f2 s4] \
    C [list nfet_01v8 $finger [value $sink l] 1 vbs vbs sd]]
set floor 0.0
foreach pattern [interleave_centred [value $sink nf] $sink_columns] {
    set floor [row $units $pattern $rows_x $floor]
}

# The clamp's two outer diffusions are on vdd and its middle one on iin. The
# clamp comes first, so its vdd and iin buses, which lie side by side, are short.
set units [dict create \
    A [list nfet_01v8 [expr {[value $casn w] / [value $casn nf]}] [value $casn l] 1 vcn nd1 f1] \
    B [list nfet_01v8 [expr {[value $casn w] / [value $casn nf]}] [value $casn l] 1 vcn out1 f2] \
    C [list nfet_01v8 [expr {[value $clamp w] / [value $clamp nf]}] [value $clamp l] [value $clamp nf] vcl vdd iin] \
    D [list nfet_01v8 [expr {[value $detector w] / [value $detector nf]}] [value $detector l] [value $detector nf] out1 vcl vss]]
set floor [row $units [concat C D [lindex [interleave [value $casn nf] 99] 0]] $rows_x $floor]

# The upper clamp MUS has a thick oxide, so it takes a row and a ring of its
# own. Placed here, first in its row, its iin bus is as short as the lower
# clamp's and lies between vss and s4, and its gate bus on f2 runs beside the
# pair's f2 bus just above.
set units [dict create U [list nfet_g5v0d10v5 [value $upper w] [value $upper l] [value $upper nf] f2 iin s4]]
set floor [row $units U $rows_x $floor]

if {[value $pair nf] % 2} { error "the pair's finger count must be even for its A B B A units" }
set half [expr {[value $pair nf] / 2}]
set finger [expr {[value $pair w] / [value $pair nf]}]
# The pair sits in a well of its own on tail, which keeps vdd off both gates.
# Its dummies have every terminal on that well, so they are off.
set units [dict create \
    D [list pfet_01v8 $finger [value $pair l] 1 tail tail tail] \
    A [list pfet_01v8 $finger [value $pair l] $half iin f1 tail] \
    B [list pfet_01v8 $finger [value $pair l] $half vref f2 tail]]
set floor [row $units {D A B B A D} $rows_x $floor tail]

set finger [expr {[value $tail w] / [value $tail nf]}]
set units [dict create \
    T [list pfet_01v8 $finger [value $tail l] [value $tail nf] vbp tail vdd] \
    P [list pfet_01v8 $finger [value $tail l] 1 vbp vbs vdd]]
set floor [row $units {T P} $rows_x $floor]

set units [dict create \
    A [list pfet_01v8 [expr {[value $casp w] / [value $casp nf]}] [value $casp l] 1 vcp nd1 pa] \
    B [list pfet_01v8 [expr {[value $casp w] / [value $casp nf]}] [value $casp l] 1 vcp out1 pb] \
    C [list pfet_01v8 [expr {[value $mirror w] / [value $mirror nf]}] [value $mirror l] 1 nd1 pa vdd] \
    D [list pfet_01v8 [expr {[value $mirror w] / [value $mirror nf]}] [value $mirror l] 1 nd1 pb vdd]]
set pattern [concat [lindex [interleave [value $casp nf] 99] 0] [string map {A C B D} [lindex [interleave [value $mirror nf] 99] 0]]]
set floor [row $units $pattern $rows_x $floor]

set ota_top $floor

# CIN and CM1 right of the rows. vout has no trunk and is labelled on CM1's
# strap: coupling from vout into vref, a node of high impedance at low
# frequency, would close a positive loop around the whole amplifier.
set x [expr {$rows_right + 3.0}]
set y 1.0
foreach name {cin cm1} side [list $cin $cm1] top {iin out1} bottom {vss vout} {
    device $name cap_mim_m3_1 $x $y w $side l $side
    lassign [mim $name] box plate strap
    jumper $top [expr {[lindex $plate 0] + 0.5}] [expr {([lindex $plate 1] + [lindex $plate 3]) / 2.0}]
    set sx [expr {([lindex $strap 0] + [lindex $strap 2]) / 2.0}]
    set sy [expr {[lindex $box 3] + 1.0}]
    vwire m4 $sx [expr {[lindex $strap 3] - 0.3}] $sy
    if {$bottom eq "vout"} {
        at $sx $sy $sx $sy
        label vout c m4
    } else {
        jumper $bottom $sx $sy
    }
    set y [expr {$sy + 2.0}]
}

# room for the degeneration row's four jumpers above CM1
set wire_y $y
set mim_top [expr {$y + 4.0}]

# Cc as equal units above the rows: bottom plates on one metal3 sheet that the
# vss trunk reaches, top plates joined in columns and to nz below the array
set cc_x [expr {$nz_x + 1.5}]
set cc_y [expr {max($ota_top, $mim_top) + 4.0}]
set nz_bar [expr {$cc_y - 1.2}]
set x $cc_x
set plate_xs {}
for {set c 0} {$c < $cc_columns} {incr c} {
    set y $cc_y
    set below $nz_bar
    for {set r 0} {$r < $cc_rows} {incr r} {
        device cc_${r}_$c cap_mim_m3_1 $x $y w $cc_side l $cc_side
        lassign [mim cc_${r}_$c] box plate strap
        set px [expr {([lindex $plate 0] + [lindex $plate 2]) / 2.0}]
        vwire m4 $px $below [expr {[lindex $plate 1] + 0.3}] 0.6
        set below [expr {[lindex $plate 3] - 0.3}]
        set y [expr {[lindex $box 3] + 1.5}]
    }
    lappend plate_xs $px
    set x [expr {[lindex $box 2] + 1.5}]
}
fill m3 $cc_x $cc_y [lindex $box 2] [lindex $box 3]
set cc_right [lindex $box 2]
vwire m4 $nz_x $nz_y $nz_bar
hwire m4 $nz_bar $nz_x [lindex $plate_xs end] 0.6
at $nz_x [expr {($nz_y + $nz_bar) / 2.0}] $nz_x [expr {($nz_y + $nz_bar) / 2.0}]
label nz c m4
trunk vss [expr {$cc_y + 1.0}]

# Degeneration above CM1, right of Cc: RS3 and RS4 side by side in the middle
# of one row, the RD chain in the segments on both sides of them
set rd_x [expr {max($rows_right + 3.0, $cc_right + 2.0)}]
set rd_y [expr {$wire_y + 4.5}]
set rd [segments rd res_high_po_0p69 $rd_l [expr {$rd_segments + 2}] $rd_spacing $rd_x $rd_y]
set xs [dict get $rd xs]
set rd_left [expr {($rd_segments + 1) / 2}]
set rs3 [expr {$rd_left + 1}]
set rs4 [expr {$rd_left + 2}]
set chain {}
for {set i 1} {$i <= $rd_segments + 2} {incr i} {
    if {$i != $rs3 && $i != $rs4} { lappend chain $i }
}
set level(low) [dict get $rd low]
set level(high) [dict get $rd high]
set ring(low) [dict get $rd ring_bottom]
set ring(high) [dict get $rd ring_top]

# chain from sd at RD1's lower end; the step over RS3 and RS4 is on metal2
set side low
set previous [lindex $chain 0]
foreach i [lrange $chain 1 end] {
    set side [expr {$side eq "low" ? "high" : "low"}]
    set x0 [lindex $xs $previous]
    set x1 [lindex $xs $i]
    if {$i == $previous + 1} {
        hwire m1 $level($side) $x0 $x1
    } else {
        if {$side ne "high"} { error "the chain would cross RS3 and RS4 at their s3 and s4 ends" }
        via via1 $x0 $level($side)
        via via1 $x1 $level($side)
        hwire m2 $level($side) $x0 $x1
    }
    set previous $i
}
set side [expr {$side eq "low" ? "high" : "low"}]
set x [lindex $xs $previous]
vwire m1 $x $level($side) $ring($side) $stub_width
via mcon $x $ring($side)

# RS3 and RS4 to vss at their upper ends, dummies at both
foreach i [list $rs3 $rs4] {
    set x [lindex $xs $i]
    vwire m1 $x $level(high) $ring(high) $stub_width
    via mcon $x $ring(high)
}
foreach i [list 0 [expr {[llength $xs] - 1}]] {
    set x [lindex $xs $i]
    foreach side {low high} {
        vwire m1 $x $level($side) $ring($side) $stub_width
        via mcon $x $ring($side)
    }
}

# s4, s3, sd and the ring down to their jumpers
lassign [dict get $rd ring] gx0 gy0
set tap_x [expr {$gx0 + 0.085}]
via mcon $tap_x [expr {$gy0 + 0.085}]
set y $wire_y
foreach net {s4 s3 sd vss} x [list [lindex $xs $rs4] [lindex $xs $rs3] [lindex $xs [lindex $chain 0]] $tap_x] {
    set top [expr {$net eq "vss" ? $gy0 + 0.085 : $level(low)}]
    vwire m1 $x $top $y $stub_width
    stack $x $y 1 4
    jumper $net $x $y
    set y [expr {$y + 1.0}]
}

# Trunks, with the ports labelled at their tops, and tail, which is named at
# the core's level too
set label_y [expr {max($ota_top, $mim_top) + 1.0}]
set labelled {}
foreach net [concat $ports tail] { if {$net in $trunk_nets} { lappend labelled $net } }
foreach net $labelled { if {$net ne "vss"} { trunk $net $label_y } }
dict for {net ys} $trunk_y {
    set y0 [tcl::mathfunc::min {*}$ys]
    vwire m3 [dict get $trunk_x $net] $y0 [expr {max($y0 + 0.6, [tcl::mathfunc::max {*}$ys])}]
}
foreach net $labelled {
    set x [dict get $trunk_x $net]
    at $x $label_y $x $label_y
    label $net c m3
}

gds write davrin_core
quit -noprompt
