units internal  ;# 5 nm, the grid of every coordinate below
snap internal
set vias {}
set cuts {}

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
    set supplies [lmap net $nets { expr {$net in {VIN VSS VHI VNEG VPOS} ? $net : [continue]} }]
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

# SWITCH ROW
# The switches stand in one row along Cf's top edge, rings on row_bottom. Plate straps sit
# below the rings, on the T bar or on the B bus, and rail straps above them, at one height.
proc place_switch {kind w l nf gate plate rail body} {
    set cell [power_mos $kind $w $l $nf]
    set geo $::geo($cell)
    set x [expr {$::row_x + [dict get $geo hw]}]
    set y [expr {$::row_bottom - [dict get $geo bottom]}]
    load pump_core
    box values 0 0 0 0
    getcell $cell child 0 0 parent $x $y
    lappend ::switches [dict create cell $cell x $x y $y gate $gate plate $plate rail $rail body $body]
    set ::row_x [expr {$x + [dict get $geo hw] + 440}]
    set ::row_top [expr {max($::row_top, $y + [dict get $geo top])}]
}

# Isolated p-well, as in the leaf cells: the ring stands 3 um clear of the devices and 4.6 um
# clear of any other n-well.
proc switch_well_start {} {
    set ::well_x [expr {$::row_x + 480}]
    set ::well_first [llength $::switches]
    set ::row_x [expr {$::row_x + 1080}]
}

proc switch_well_end {} {
    set x1 $::well_x
    set x2 [expr {$::row_x - 440 + 600}]
    set y1 [expr {$::row_bottom - 600}]
    set top 0
    foreach device [lrange $::switches $::well_first end] {
        set top [expr {max($top, [dict get $device y] + [dict get $::geo([dict get $device cell]) top])}]
    }
    set y2 [expr {$top + 600}]
    isolated_well $x1 $y1 $x2 $y2
    set ::well_tap [list [expr {$x1 + 300}] [expr {$y2 - 150}]]
    set ::row_x [expr {$x2 + 920}]
}

# Straps, plates and stacks of the row. Adjacent switches on one rail share their rail strap,
# and each run of them gets one metal4 feed; gates and bodies get feeds of their own.
proc switch_end {} {
    set top [expr {$::row_top + 110}]
    set bottom [expr {$::row_bottom - 430}]
    set previous {}
    foreach device $::switches {
        dict with device {}
        set geo $::geo($cell)
        set xs [lmap column [dict get $geo xs] { expr {$x + $column} }]
        set left [expr {[lindex $xs 0] - 44}]
        set right [expr {[lindex $xs end] + 44}]

        # columns
        set k 0
        foreach column $xs {
            if {$k % 2 == 0} {
                rect metal2 [expr {$column - 44}] [expr {$y + [dict get $geo dy1]}] [expr {$column + 44}] [expr {$top + 320}]
            } else {
                rect metal2 [expr {$column - 44}] $bottom [expr {$column + 44}] [expr {$y + [dict get $geo dy2]}]
            }
            incr k
        }

        # straps: via2 and via3 arrays side by side, since Magic cannot stack them
        foreach layer {metal2 metal3 metal4} {
            rect $layer $left $top $right [expr {$top + 320}]
            rect $layer $left $bottom $right [expr {$bottom + 320}]
        }
        cut via2 [expr {$left + 12}] [expr {$top + 12}] [expr {$right - 12}] [expr {$top + 148}]
        cut via3 [expr {$left + 12}] [expr {$top + 168}] [expr {$right - 12}] [expr {$top + 312}]
        cut via3 [expr {$left + 12}] [expr {$bottom + 8}] [expr {$right - 12}] [expr {$bottom + 152}]
        cut via2 [expr {$left + 12}] [expr {$bottom + 172}] [expr {$right - 12}] [expr {$bottom + 308}]
        if {$plate eq "T"} { rect metal4 $left $::t_bar $right $bottom }

        # gate and body
        set xg [expr {$x + [dict get $geo xg]}]
        set xb [expr {$x + [dict get $geo xb]}]
        set yb [expr {$y + [dict get $geo yb]}]
        lappend ::feeds [list $gate $xg [expr {$y + [dict get $geo yg]}] 40]
        if {$body eq $rail} {
            rect metal4 [expr {$xb - 40}] $yb [expr {$xb + 40}] [expr {$top + 320}]
            rect metal4 $right $top [expr {$xb + 40}] [expr {$top + 320}]
        } else {
            lappend ::feeds [list $body $xb $yb 40]
        }

        # rail
        set centre [expr {($left + $right) / 2}]
        if {[lindex $previous 0] eq $rail} {
            rect metal2 [lindex $previous 1] $top $left [expr {$top + 320}]
            rect metal3 [lindex $previous 1] $top $left [expr {$top + 320}]
        } else {
            lappend ::feeds [list $rail $centre [expr {$top + 320}] 100]
        }
        set previous [list $rail $right]
        dict lappend ::plates $rail [list $centre [expr {$top + 160}]]
        lappend ::spans [list $plate $rail $left $right]
    }
    set ::rail_top [expr {$top + 320}]
    set ::plate_bottom $bottom
}

# A metal3 bus above the rail straps joins every switch on one rail.
proc switch_bus {net y} {
    set xs {}
    foreach span $::spans {
        lassign $span plate rail left right
        if {$rail ne $net} continue
        rect metal3 $left $::rail_top $right $y
        lappend xs $left $right
    }
    rect metal3 [tcl::mathfunc::min {*}$xs] $y [tcl::mathfunc::max {*}$xs] [expr {$y + 320}]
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

# LEVEL SHIFTER TO VHI
# place: kind, total width, length, fingers, mirrored, then gate, source, drain and body nets
leaf_start lvlshift_pos
place pfet 2 0.5 1 0 IN VIN INB VIN
place nfet 1 0.5 1 0 IN VSS INB VSS
place nfet 4 0.5 1 0 IN VSS X VSS
place nfet 4 0.5 1 1 INB VSS Y VSS
place pfet 1 0.5 1 0 Y VHI X VHI
place pfet 1 0.5 1 1 X VHI Y VHI
place pfet 8 0.5 2 0 Y VHI OUTB VHI
place nfet 2.5 0.5 1 0 Y VSS OUTB VSS
place pfet 2 0.5 1 0 Y VHI YA VHI
place nfet 1 0.5 1 0 Y VSS YA VSS
place pfet 4 0.5 1 0 YA VHI OUT VHI
place nfet 2.5 0.5 1 0 YA VSS OUT VSS
leaf_end {IN OUT OUTB VIN VHI VSS}

# LEVEL SHIFTER TO VNEG
leaf_start lvlshift_neg
place pfet 2 0.5 1 0 IN VIN INB VIN
place nfet 1 0.5 1 0 IN VSS INB VSS
place pfet 6 0.5 1 0 IN VIN X VIN
place pfet 6 0.5 1 1 INB VIN Y VIN
place pfet 6 0.5 1 0 X VIN OUT VIN
well_start
place nfet 0.5 1 1 0 Y VNEG X VNEG
place nfet 0.5 1 1 1 X VNEG Y VNEG
place nfet 4 0.5 1 0 X VNEG OUT VNEG
well_end VIN
leaf_end {IN OUT VIN VNEG VSS}

# WELL SELECTOR
leaf_start well_select
place pfet 4 0.5 1 0 VPOS VIN VHI VHI
place pfet 10 0.5 1 1 VIN VPOS VHI VHI
place pfet 4 0.5 1 0 VPOS T TM VHI
place pfet 4 0.5 1 0 VIN TM VHI VHI
leaf_end {VIN VPOS T VHI}

# CAPACITORS
# Cf is 79 units of 30 x 25 um: a 7 x 10 array and a column of 9.
mim cf_main 30 25 7 10
mim cf_last 30 25 1 9
mim cvhi 24.85 19.85 10 5

# TOP CELL
# Cf and Cvhi stand side by side, top edges on y = 0. The switch row runs along Cf's top edge,
# the row of leaf cells above it and the channel of the top cell above that. Gates, bodies and
# rails reach their channel tracks through metal4 feeds that cross the leaf row.
load pump_core -silent
set xb1 -2200  ;# B vertical, 10 um of metal4 left of Cf
set xb2 -200

# Cf, top rows aligned, left edge on x = 0
set main $::geo(cf_main)
set last $::geo(cf_last)
set cf_x [expr {-[dict get $main x1]}]
set cf_y [expr {-[dict get $main y2]}]
set last_x [expr {$cf_x + [dict get $main x1] + 7 * [dict get $main pitch] - [dict get $last x1]}]
set last_y [expr {-[dict get $last y2]}]
box values 0 0 0 0
getcell cf_main child 0 0 parent $cf_x $cf_y
getcell cf_last child 0 0 parent $last_x $last_y
set cf_bottom [expr {$cf_y + [dict get $main y1]}]
set last_bottom [expr {$last_y + [dict get $last y1]}]
set cf_right [expr {$last_x + [dict get $last x2]}]

# Cf plates: T along the top edge, B along the bottom edge and up the left side
set t_bar 260
set b_bar [expr {$cf_bottom - 260}]
set stubs [concat [columns cf_main $cf_x top] [columns cf_last $last_x top]]
set strips [concat [columns cf_main $cf_x bottom] [columns cf_last $last_x bottom]]
foreach x $stubs { rect metal4 [expr {$x - 52}] 150 [expr {$x + 52}] [expr {$t_bar + 40}] }
foreach x [lrange $strips 0 end-1] {
    rect metal4 [expr {$x - 52}] [expr {$b_bar - 40}] [expr {$x + 52}] [expr {$cf_bottom - 150}]
}
set x [lindex $strips end]
rect metal4 [expr {$x - 52}] [expr {$b_bar - 40}] [expr {$x + 52}] [expr {$last_bottom - 150}]
rect metal4 0 $t_bar [expr {[lindex $stubs end] + 52}] [expr {$t_bar + 400}]
rect metal4 $xb1 [expr {$b_bar - 1000}] [expr {[lindex $strips end] + 52}] $b_bar

# Cvhi right of Cf: VHI along its top edge, VIN along its bottom edge and up its left side
set xvin [expr {$cf_right + 800}]
set xvhi [expr {$xvin + 800}]
set cv $::geo(cvhi)
set cv_x [expr {$xvhi + 800 - [dict get $cv x1]}]
set cv_y [expr {-[dict get $cv y2]}]
set cv_bottom [expr {$cv_y + [dict get $cv y1]}]
box values 0 0 0 0
getcell cvhi child 0 0 parent $cv_x $cv_y
set vin_bar [expr {$cv_bottom - 260}]
set stubs [columns cvhi $cv_x top]
set strips [columns cvhi $cv_x bottom]
foreach x $stubs { rect metal4 [expr {$x - 52}] 150 [expr {$x + 52}] [expr {$t_bar + 40}] }
foreach x $strips { rect metal4 [expr {$x - 52}] [expr {$vin_bar - 40}] [expr {$x + 52}] [expr {$cv_bottom - 150}] }
rect metal4 [expr {$xvhi - 200}] $t_bar [expr {[lindex $stubs end] + 52}] [expr {$t_bar + 400}]
rect metal4 [expr {$xvin - 200}] [expr {$vin_bar - 400}] [expr {[lindex $strips end] + 52}] $vin_bar

# SWITCHES
# place_switch: kind, total width, length, fingers, then gate, plate, rail and body nets
set row_bottom 1150
set row_x 0
set row_top 0
set switches {}
set feeds {}
set spans {}
set plates {}
place_switch pfet 36 0.5 6 G5 B VIN VIN
switch_well_start
place_switch nfet 24 0.5 4 G6 B VNEG VNEG
place_switch nfet 34 0.5 5 G4 B VSS VNEG
switch_well_end
place_switch nfet 12 0.5 2 G3 T VSS VSS
place_switch nfet 36 0.5 6 G1N T VIN VSS
place_switch pfet 24 0.5 4 G1P T VIN VHI
place_switch pfet 24 0.5 4 G2 T VPOS VHI
place_switch pfet 48 0.5 8 G2 T VHI VHI
switch_end

# B bus from the B switches' plate straps to the B vertical; VIN bus over the rail straps,
# which the isolated well's n-tap joins too
set b_right [tcl::mathfunc::max {*}[lmap span $spans { expr {[lindex $span 0] eq "B" ? [lindex $span 3] : [continue]} }]]
foreach layer {metal3 metal4} { rect $layer $xb1 $plate_bottom $b_right [expr {$plate_bottom + 320}] }
rect metal4 $xb1 [expr {$b_bar - 1000}] $xb2 [expr {$plate_bottom + 320}]
set vin_bus [expr {$rail_top + 200}]
switch_bus VIN $vin_bus
lassign $well_tap x y
via via1 $x $y h
rect metal2 [expr {$x - 50}] [expr {$y - 38}] [expr {$x + 50}] [expr {$vin_bus + 200}]
via via2 $x [expr {$vin_bus + 140}]

# T reaches the channel for the well selector beside the last switch.
lappend feeds [list T $row_x $t_bar 40]

# Leaf row; the drivers of the widest gate swings at 6 MHz stand nearest the switches
set row_y [expr {$row_top + 3000}]
set row {
    Xwell well_select {VIN VIN VPOS VPOS T T VHI VHI}
    Xls1 lvlshift_pos {IN P1T OUT G1N OUTB G1P VIN VIN VHI VHI VSS VSS}
    Xls4 lvlshift_neg {IN P1 OUT G4 VIN VIN VNEG VNEG VSS VSS}
    Xls2 lvlshift_pos {IN P2 OUTB G2 VIN VIN VHI VHI VSS VSS}
    Xls6 lvlshift_neg {IN P3 OUT G6 VIN VIN VNEG VNEG VSS VSS}
    Xdr3 lvlshift_pos {IN P3T OUT G3 VIN VIN VHI VIN VSS VSS}
    Xdr5 lvlshift_pos {IN P2 OUTB G5 VIN VIN VHI VIN VSS VSS}
}
set x 0
set leaf_top 0
set leaf_exits {}
foreach {instance cell wiring} $row {
    set leaf [dict get $::leaves $cell]
    set top [expr {$row_y + [dict get $leaf top]}]
    foreach {port net} $wiring {
        lappend leaf_exits [list $net [expr {$x + [dict get $leaf exits $port]}] $top]
    }
    set leaf_top [expr {max($leaf_top, $top)}]
    set x [expr {$x + [dict get $leaf width] + 600}]
}

# Top channel; switching nets first, and the plate and supply nets above them
set nets {G1P G1N G4 G2 G6 G3 G5 P1 P2 P3 P1T P3T T VSS VNEG VPOS VIN VHI}
set wide {VSS VNEG VPOS T VIN VHI}
set stacks [dict create VIN $xvin VHI $xvhi]
# Tracks stand 1.5 um apart to keep the coupling between gate lines low.
set y [expr {$leaf_top + 300}]
foreach net $nets {
    set half [expr {$net in $wide ? 100 : 30}]
    set y [expr {$y + $half}]
    dict set track $net $y
    dict set halves $net $half
    set y [expr {$y + $half + 300}]
}

# The leaf row slides right until no exit column meets a Cvhi vertical or passes a feed's
# landing pad on a lower track.
proc row_clash {shift} {
    foreach exit $::leaf_exits {
        lassign $exit net x
        set x [expr {$x + $shift}]
        foreach column [list $::xvin $::xvhi] {
            if {abs($x - $column) < 400} { return 1 }
        }
        foreach feed $::feeds {
            lassign $feed name xf
            if {$name eq $net || ![dict exists $::track $name]} continue
            if {[dict get $::track $name] > [dict get $::track $net]} continue
            if {$x + 97 > $xf - 40 && $x - 97 < $xf + 140} { return 1 }
        }
    }
    return 0
}
set shift -1
for {set step 0} {$step < 2000} {incr step} {
    if {![row_clash [expr {$step * 20}]]} { set shift [expr {$step * 20}]; break }
}
if {$shift < 0} { error "no leaf row position clears the feeds" }

set x $shift
foreach {instance cell wiring} $row {
    box values 0 0 0 0
    getcell $cell child 0 0 parent $x $row_y
    set x [expr {$x + [dict get $::leaves $cell width] + 600}]
}
set exits [lmap exit $leaf_exits { lassign $exit net x top; list $net [expr {$x + $shift}] $top }]

foreach net $nets {
    set y [dict get $track $net]
    set half [dict get $halves $net]
    set xs {}
    foreach exit $exits {
        lassign $exit name x top
        if {$name ne $net} continue
        rect metal3 [expr {$x - 37}] [expr {$top - 40}] [expr {$x + 37}] [expr {$y + 40}]
        via via2 $x $y
        lappend xs $x
    }
    foreach feed $feeds {
        lassign $feed name x from width
        if {$name ne $net} continue
        rect metal4 [expr {$x - $width}] $from [expr {$x + $width}] [expr {$y + 44}]
        rect metal3 [expr {$x - 40}] [expr {$y - 40}] [expr {$x + 140}] [expr {$y + 40}]
        via via3 $x $y
        via via2 [expr {$x + 100}] $y
        lappend xs [expr {$x - 40}] [expr {$x + 140}]
    }
    if {[dict exists $stacks $net]} {
        set x [dict get $stacks $net]
        rect metal3 [expr {$x - 180}] [expr {$y - 60}] [expr {$x + 180}] [expr {$y + 60}]
        via via2 [expr {$x + 90}] $y
        via via3 [expr {$x - 90}] $y
        lappend xs [expr {$x - 200}] [expr {$x + 200}]
    }
    set left [expr {[tcl::mathfunc::min {*}$xs] - 100}]
    rect metal2 $left [expr {$y - $half}] [expr {[tcl::mathfunc::max {*}$xs] + 100}] [expr {$y + $half}]
    dict set label $net [list metal2 [expr {$left + 60}] $y]
}

# Cvhi verticals on metal4
rect metal4 [expr {$xvhi - 200}] $t_bar [expr {$xvhi + 200}] [expr {[dict get $track VHI] + 100}]
rect metal4 [expr {$xvin - 200}] [expr {$vin_bar - 400}] [expr {$xvin + 200}] [expr {[dict get $track VIN] + 100}]
flush_vias

# LABELS
# The supply and output ports sit on the rail plates of the switches that carry Cf's current
# (S1N, S4, S2 and S6), so that the level above joins them there.
foreach {net index} {VIN 1 VSS 0 VPOS 0 VNEG 0} {
    dict set label $net [list metal4 {*}[lindex [dict get $plates $net] $index]]
}
dict set label B [list metal4 [expr {($xb1 + $xb2) / 2}] [expr {$b_bar - 500}]]
foreach net [concat $nets B] {
    lassign [dict get $label $net] layer x y
    box values [expr {$x - 20}] [expr {$y - 20}] [expr {$x + 20}] [expr {$y + 20}]
    label $net c $layer
    if {$net in {VIN VSS VPOS VNEG P1 P2 P3 P1T P3T T}} {
        port make [expr {[lsearch {VIN VSS VPOS VNEG P1 P2 P3 P1T P3T T} $net] + 1}]
    }
}

select top cell
gds write pump_core
quit -noprompt
