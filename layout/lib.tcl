units internal  ;# 5 nm, the grid of every coordinate below
snap internal
set vias {}
set cuts {}
set supply_nets {VIN VSS VHI VNEG VPOS}  ;# tracks above the switching nets in a leaf channel

# PRIMITIVES
proc rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

# Vias are painted after the metal around them, so that no wire paints over a cut. A via1 lands
# on narrow metal1, so it gets a metal1 pad that runs 0.15 um past it along the wire.
proc via {layer x y {along v}} {
    lappend ::vias [list $layer $x $y $along]
}

# A via area wider than one cut becomes an array of cuts in the GDS.
proc cut {layer x1 y1 x2 y2} {
    lappend ::cuts [list $layer $x1 $y1 $x2 $y2]
}

proc flush_vias {} {
    foreach item $::vias {
        lassign $item layer x y along
        if {$layer eq "via1"} {
            lassign [expr {$along eq "v" ? {26 56} : {56 26}}] dx dy
            rect metal1 [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
        }
        set half [dict get {via1 26 via2 28 via3 32} $layer]
        rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
    foreach item $::cuts { rect {*}$item }
    set ::vias {}
    set ::cuts {}
}

proc bbox_of {layer} {
    box values -400000 -400000 400000 400000
    select area $layer
    set found [select bbox]
    select clear
    return $found
}

# TRANSISTOR CELLS
# The kit draws the device and its guard ring. Gate contacts sit below the channel and the fingers
# rise on metal1 to horizontal metal2 straps above the ring: source, drain, then body when it is
# not tied to the source.
# The kit draws the device into a new cell, which stays the edit cell. Returned: its ring box, its
# diffusion contact box, its poly contact box and the finger pitch.
proc kit_mos {name kind w l nf viagl} {
    load $name -silent
    box values 0 0 0 0

    # The kit's w is the width of one finger, not of the device.
    set params [dict merge [sky130::sky130_fd_pr__${kind}_g5v0d10v5_defaults] \
        [list w [expr {$w / double($nf)}] l $l nf $nf topc 0 botc 1 viagl $viagl viagr 100]]
    sky130::sky130_fd_pr__${kind}_g5v0d10v5_draw $params
    set ring [property FIXED_BBOX]
    set contacts [bbox_of [expr {$kind eq "pfet" ? "mvpdc" : "mvndc"}]]
    set gate [bbox_of pc]
    set pitch [expr {round(($l + 0.29) * 200)}]
    if {[lindex $contacts 0] + 17 + $nf * $pitch != [lindex $contacts 2] - 17} { error "$name: unexpected finger pitch" }
    return [concat $ring $contacts $gate $pitch]
}

proc mos {kind w l nf tied} {
    set name [string map {. p} "${kind}_w${w}_l${l}_f${nf}_[expr {$tied ? {s} : {b}}]"]
    if {[info exists ::geo($name)]} { return $name }
    lassign [kit_mos $name $kind $w $l $nf 100] rx1 ry1 rx2 ry2 dx1 dy1 dx2 dy2 gx1 gy1 gx2 gy2 pitch
    set hw [expr {max($rx2 + 96, 420)}]
    set yc [expr {($dy1 + $dy2) / 2}]
    set yg [expr {($gy1 + $gy2) / 2}]
    set ys [expr {$ry2 + 110}]
    set yd [expr {$ry2 + 250}]
    set yb [expr {$tied ? $ys : $ry2 + 390}]

    # Each strap runs only from its vias to its riser slot: gate -1.5, source -0.5, drain 0.5 and
    # body 1.5 um from the centre.
    set reach [dict create $yg {-300} $yb {300} $ys {-100} $yd {100}]

    # gate
    rect metal1 [expr {$gx1 - 12}] [expr {$gy1 - 6}] [expr {$gx2 + 12}] [expr {$gy2 + 6}]
    via via1 [expr {($gx1 + $gx2) / 2}] $yg h
    dict lappend reach $yg [expr {($gx1 + $gx2) / 2}]

    # source and drain fingers
    for {set k 0} {$k <= $nf} {incr k} {
        set x [expr {$dx1 + 17 + $k * $pitch}]
        set y [expr {$k % 2 ? $yd : $ys}]
        rect metal1 [expr {$x - 23}] $yc [expr {$x + 23}] $y
        via via1 $x $y
        dict lappend reach $y $x
    }

    # body from the left side of the ring
    rect metal1 [expr {$rx1 - 23}] [expr {$ry2 - 100}] [expr {$rx1 + 23}] $yb
    via via1 $rx1 $yb
    dict lappend reach $yb $rx1
    dict for {y xs} $reach {
        rect metal2 [expr {[tcl::mathfunc::min {*}$xs] - 60}] [expr {$y - 30}] \
            [expr {[tcl::mathfunc::max {*}$xs] + 60}] [expr {$y + 30}]
    }
    flush_vias
    set ::geo($name) [dict create hw $hw bottom $ry1 ring $ry2 top [expr {$ry2 + 420}] \
        G $yg S $ys D $yd B $yb]
    return $name
}

# LEAF CELLS
# Devices stand in one row with their rings on y = 0. Each terminal rises on metal3 from its strap
# to a metal2 track of its net in the channel above the row. A port track runs on to an exit
# column right of the row, where the level above picks it up.
proc leaf_start {name} {
    load $name -silent
    set ::leaf [dict create name $name x 0 top 0 ring 0 risers {}]
}

proc place {kind w l nf flip gate source drain body} {
    set cell [mos $kind $w $l $nf [expr {$source eq $body}]]
    load [dict get $::leaf name]
    set geo $::geo($cell)
    set hw [dict get $geo hw]
    set x [expr {[dict get $::leaf x] + $hw}]
    set y [expr {-[dict get $geo bottom]}]
    box values 0 0 0 0
    getcell $cell {*}[expr {$flip ? "h" : ""}] child 0 0 parent $x $y
    set sign [expr {$flip ? -1 : 1}]
    foreach {terminal net slot} [list G $gate -300 S $source -100 D $drain 100 B $body 300] {
        if {$terminal eq "B" && $body eq $source} continue
        dict lappend ::leaf risers [list $net [expr {$x + $sign * $slot}] [expr {$y + [dict get $geo $terminal]}]]
    }
    dict set ::leaf x [expr {$x + $hw + 440}]
    dict set ::leaf top [expr {max([dict get $::leaf top], $y + [dict get $geo top])}]
    dict set ::leaf ring [expr {max([dict get $::leaf ring], $y + [dict get $geo ring])}]
}

# Isolated p-well: deep n-well with a 2.1 um n-well ring and its n-tap, p-well inside.
# The ring stands 3 um clear of the devices and 4.6 um clear of any other n-well.
# Deep n-well with its n-tap ring. The kit's ring fills its inside with p-well, so the n-well ring
# is painted after it.
proc isolated_well {x1 y1 x2 y2} {
    rect dnwell $x1 $y1 $x2 $y2
    tech unlock *
    box values [expr {($x1 + $x2) / 2}] [expr {($y1 + $y2) / 2}] [expr {($x1 + $x2) / 2}] [expr {($y1 + $y2) / 2}]
    sky130::guard_ring [expr {($x2 - $x1 - 300) / 200.0}] [expr {($y2 - $y1 - 300) / 200.0}] \
        [dict merge $sky130::ruleset {plus_diff_type mvnsd plus_contact_type mvnsc sub_type pwell
            guard_sub_surround 0 viagt 100}]
    tech revert
    property FIXED_BBOX {}
    rect nwell [expr {$x1 - 120}] [expr {$y1 - 120}] [expr {$x2 + 120}] [expr {$y1 + 300}]
    rect nwell [expr {$x1 - 120}] [expr {$y2 - 300}] [expr {$x2 + 120}] [expr {$y2 + 120}]
    rect nwell [expr {$x1 - 120}] [expr {$y1 - 120}] [expr {$x1 + 300}] [expr {$y2 + 120}]
    rect nwell [expr {$x2 - 300}] [expr {$y1 - 120}] [expr {$x2 + 120}] [expr {$y2 + 120}]
}

proc well_start {} {
    dict set ::leaf well [expr {[dict get $::leaf x] + 480}]
    dict set ::leaf x [expr {[dict get $::leaf x] + 1080}]
    dict set ::leaf ring 0
}

proc well_end {net} {
    set x1 [dict get $::leaf well]
    set x2 [expr {[dict get $::leaf x] - 440 + 600}]
    set y1 -600
    set y2 [expr {[dict get $::leaf ring] + 600}]
    isolated_well $x1 $y1 $x2 $y2
    set y [expr {$y2 - 150}]
    rect metal2 [expr {$x1 + 250}] [expr {$y - 30}] [expr {$x1 + 480}] [expr {$y + 30}]
    via via1 [expr {$x1 + 300}] $y h
    dict lappend ::leaf risers [list $net [expr {$x1 + 420}] $y]
    dict set ::leaf x [expr {$x2 + 920}]
}

# Switching nets take the tracks nearest the devices, so their risers stay short; the supplies
# take the tracks above them.
proc leaf_end {ports} {
    set risers [dict get $::leaf risers]
    set nets {}
    foreach riser $risers {
        if {[lindex $riser 0] ni $nets} { lappend nets [lindex $riser 0] }
    }
    set supplies [lmap net $nets { expr {$net in $::supply_nets ? $net : [continue]} }]
    set nets [concat [lmap net $nets { expr {$net in $supplies ? [continue] : $net} }] $supplies]
    set xend [dict get $::leaf x]
    set y0 [expr {[dict get $::leaf top] + 200}]
    set top [expr {$y0 + [llength $nets] * 180 + 200}]
    set exits {}
    foreach port $ports { dict set exits $port [expr {$xend + [dict size $exits] * 200}] }
    foreach net $nets {
        set yt [expr {$y0 + [lsearch $nets $net] * 180}]
        set xs {}
        foreach riser $risers {
            lassign $riser name x y
            if {$name ne $net} continue
            rect metal3 [expr {$x - 37}] [expr {$y - 40}] [expr {$x + 37}] [expr {$yt + 40}]
            via via2 $x $y
            via via2 $x $yt
            lappend xs $x
        }
        if {[dict exists $exits $net]} {
            set x [dict get $exits $net]
            rect metal3 [expr {$x - 37}] [expr {$yt - 40}] [expr {$x + 37}] $top
            via via2 $x $yt
            lappend xs $x
        }
        rect metal2 [expr {[tcl::mathfunc::min {*}$xs] - 60}] [expr {$yt - 30}] \
            [expr {[tcl::mathfunc::max {*}$xs] + 60}] [expr {$yt + 30}]
    }
    flush_vias
    dict set ::leaves [dict get $::leaf name] \
        [dict create width [expr {$xend + [llength $ports] * 200}] top $top exits $exits]
}

# POWER SWITCH CELLS
# Every finger carries a via1 strip along its whole length up to a metal2 column. Rail columns
# rise to a strap above the ring and plate columns fall to a strap below it, so the gate leaves
# on metal1 through the left side of the ring and the body through the right side.
proc stack {x y} {
    rect metal1 [expr {$x - 56}] [expr {$y - 26}] [expr {$x + 56}] [expr {$y + 26}]
    rect metal2 [expr {$x - 40}] [expr {$y - 38}] [expr {$x + 40}] [expr {$y + 190}]
    rect metal3 [expr {$x - 40}] [expr {$y + 110}] [expr {$x + 40}] [expr {$y + 344}]
    rect metal4 [expr {$x - 40}] [expr {$y + 256}] [expr {$x + 40}] [expr {$y + 344}]
    cut via1 [expr {$x - 26}] [expr {$y - 26}] [expr {$x + 26}] [expr {$y + 26}]
    cut via2 [expr {$x - 28}] [expr {$y + 122}] [expr {$x + 28}] [expr {$y + 178}]
    cut via3 [expr {$x - 32}] [expr {$y + 268}] [expr {$x + 32}] [expr {$y + 332}]
}

proc power_mos {kind w l nf} {
    set name [string map {. p} "power_${kind}_w${w}_l${l}_f${nf}"]
    if {[info exists ::geo($name)]} { return $name }
    lassign [kit_mos $name $kind $w $l $nf 0] rx1 ry1 rx2 ry2 dx1 dy1 dx2 dy2 gx1 gy1 gx2 gy2 pitch
    set yg [expr {($gy1 + $gy2) / 2}]
    set yb [expr {$ry2 - 500}]
    set xg [expr {$rx1 - 100}]
    set xb [expr {$rx2 + 100}]

    # fingers
    set xs {}
    for {set k 0} {$k <= $nf} {incr k} {
        set x [expr {$dx1 + 17 + $k * $pitch}]
        lappend xs $x
        rect metal1 [expr {$x - 26}] [expr {$dy1 - 12}] [expr {$x + 26}] [expr {$dy2 + 12}]
        rect metal2 [expr {$x - 44}] [expr {$dy1 - 12}] [expr {$x + 44}] [expr {$dy2 + 12}]
        cut via1 [expr {$x - 26}] $dy1 [expr {$x + 26}] $dy2
    }

    # gate and body stacks
    rect metal1 $xg [expr {$gy1 - 6}] [expr {$gx2 + 12}] [expr {$gy2 + 6}]
    rect metal1 [expr {$rx2 - 23}] [expr {$yb - 26}] $xb [expr {$yb + 26}]
    stack $xg $yg
    stack $xb $yb
    flush_vias
    set ::geo($name) [dict create hw [expr {$rx2 + 200}] bottom $ry1 top $ry2 xs $xs \
        dy1 $dy1 dy2 $dy2 xg $xg yg [expr {$yg + 256}] xb $xb yb [expr {$yb + 256}]]
    return $name
}

# PORTS
# Each port is labelled at the place given for its net (layer, x, y) and numbered in the schematic's order.
proc label_ports {ports places} {
    foreach net $ports {
        lassign [dict get $places $net] layer x y
        box values [expr {$x - 20}] [expr {$y - 20}] [expr {$x + 20}] [expr {$y + 20}]
        label $net c $layer
        port make [expr {[lsearch $ports $net] + 1}]
    }
}

# MIM ARRAYS
proc mim {name w l nx ny} {
    load $name -silent
    box values 0 0 0 0
    sky130::sky130_fd_pr__cap_mim_m3_1_draw [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] \
        [list w $w l $l nx $nx ny $ny]]
    lassign [bbox_of mimcap] x1 y1 x2 y2
    set ::geo($name) [dict create x1 $x1 y1 $y1 x2 $x2 y2 $y2 nx $nx \
        pitch [expr {round(($w + 3.06) * 200)}] unit [expr {round($w * 200)}]]
}

# Top-plate stubs sit on each column's centre, bottom-plate strips 1.4 um right of its edge.
proc columns {name dx plate} {
    set geo $::geo($name)
    set xs {}
    for {set c 0} {$c < [dict get $geo nx]} {incr c} {
        set left [expr {$dx + [dict get $geo x1] + $c * [dict get $geo pitch]}]
        lappend xs [expr {$plate eq "top" ? $left + [dict get $geo unit] / 2 : $left + [dict get $geo unit] + 280}]
    }
    return $xs
}
