units internal  ;# 5 nm, the grid of every coordinate below
snap internal
set vias {}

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
    set ::vias {}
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
proc mos {kind w l nf tied} {
    set name [string map {. p} "${kind}_w${w}_l${l}_f${nf}_[expr {$tied ? {s} : {b}}]"]
    if {[info exists ::geo($name)]} { return $name }
    load $name -silent
    box values 0 0 0 0

    # The kit's w is the width of one finger, not of the device.
    set params [dict merge [sky130::sky130_fd_pr__${kind}_g5v0d10v5_defaults] \
        [list w [expr {$w / double($nf)}] l $l nf $nf topc 0 botc 1 viagl 100 viagr 100]]
    sky130::sky130_fd_pr__${kind}_g5v0d10v5_draw $params
    lassign [property FIXED_BBOX] rx1 ry1 rx2 ry2
    lassign [bbox_of [expr {$kind eq "pfet" ? "mvpdc" : "mvndc"}]] dx1 dy1 dx2 dy2
    lassign [bbox_of pc] gx1 gy1 gx2 gy2
    set pitch [expr {round(($l + 0.29) * 200)}]
    if {$dx1 + 17 + $nf * $pitch != $dx2 - 17} { error "$name: unexpected finger pitch" }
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
    rect dnwell $x1 $y1 $x2 $y2

    # The kit's ring fills its inside with p-well, so the n-well ring is painted after it.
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
place pfet 12 0.5 2 0 Y VHI OUTB VHI
place nfet 6 0.5 1 0 Y VSS OUTB VSS
place pfet 2 0.5 1 0 Y VHI YA VHI
place nfet 1 0.5 1 0 Y VSS YA VSS
place pfet 8 0.5 2 0 YA VHI OUT VHI
place nfet 4 0.5 1 0 YA VSS OUT VSS
leaf_end {IN OUT OUTB VIN VHI VSS}

# LEVEL SHIFTER TO VNEG
leaf_start lvlshift_neg
place pfet 2 0.5 1 0 IN VIN INB VIN
place nfet 1 0.5 1 0 IN VSS INB VSS
place pfet 6 0.5 1 0 IN VIN X VIN
place pfet 6 0.5 1 1 INB VIN Y VIN
place pfet 12 0.5 2 0 X VIN OUT VIN
well_start
place nfet 0.5 1 1 0 Y VNEG X VNEG
place nfet 0.5 1 1 1 X VNEG Y VNEG
place nfet 6 0.5 1 0 X VNEG OUT VNEG
well_end VIN
leaf_end {IN OUT VIN VNEG VSS}

# WELL SELECTOR
leaf_start well_select
place pfet 4 0.5 1 0 VPOS VIN VHI VHI
place pfet 10 0.5 1 1 VIN VPOS VHI VHI
place pfet 4 0.5 1 0 VPOS T TM VHI
place pfet 4 0.5 1 0 VIN TM VHI VHI
leaf_end {VIN VPOS T VHI}

# SWITCHES
leaf_start pump_switches
place pfet 40 0.5 4 0 G1P VIN T VHI
place pfet 48 0.5 4 0 G2 VHI T VHI
place pfet 40 0.5 4 0 G2 VPOS T VHI
place pfet 60 0.5 6 0 G5 VIN B VIN
place nfet 60 0.5 6 0 G1N T VIN VSS
place nfet 20 0.5 4 0 G3 VSS T VSS
well_start
place nfet 56 0.5 8 0 G4 VSS B VNEG
place nfet 40 0.5 4 0 G6 VNEG B VNEG
well_end VIN
leaf_end {T B VIN VSS VPOS VNEG VHI G1P G1N G2 G3 G4 G5 G6}

# CAPACITORS
# Cf is 79 units of 30 x 25 um: a 7 x 10 array and a column of 9.
mim cf_main 30 25 7 10
mim cf_last 30 25 1 9
mim cvhi 24.85 19.85 10 5

# TOP CELL
# Cf and Cvhi stand side by side below the row of leaf cells, top edges on y = 0, and the channel
# of the top cell runs above the row. Each plate reaches its track through a metal4 vertical.
load pump_core -silent
set xb -1800
set xt -1000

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
rect metal4 [expr {$xt - 200}] $t_bar [expr {[lindex $stubs end] + 52}] [expr {$t_bar + 400}]
rect metal4 [expr {$xb - 200}] [expr {$b_bar - 400}] [expr {[lindex $strips end] + 52}] $b_bar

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

# Leaf row; the drivers of the widest gate swings at 6 MHz stand nearest the switches
set row_y [expr {$t_bar + 400 + 600 + 800}]
set row {
    Xsw pump_switches {T T B B VIN VIN VSS VSS VPOS VPOS VNEG VNEG VHI VHI G1P G1P G1N G1N G2 G2 G3 G3 G4 G4 G5 G5 G6 G6}
    Xwell well_select {VIN VIN VPOS VPOS T T VHI VHI}
    Xls1 lvlshift_pos {IN P1 OUT G1N OUTB G1P VIN VIN VHI VHI VSS VSS}
    Xls4 lvlshift_neg {IN P1 OUT G4 VIN VIN VNEG VNEG VSS VSS}
    Xls2 lvlshift_pos {IN P2 OUTB G2 VIN VIN VHI VHI VSS VSS}
    Xls6 lvlshift_neg {IN P3 OUT G6 VIN VIN VNEG VNEG VSS VSS}
    Xdr3 lvlshift_pos {IN P3 OUT G3 VIN VIN VHI VIN VSS VSS}
    Xdr5 lvlshift_pos {IN P2 OUTB G5 VIN VIN VHI VIN VSS VSS}
}
set x 0
set row_top 0
set exits {}
foreach {instance cell wiring} $row {
    set leaf [dict get $::leaves $cell]
    box values 0 0 0 0
    getcell $cell child 0 0 parent $x $row_y
    set top [expr {$row_y + [dict get $leaf top]}]
    foreach {port net} $wiring {
        lappend exits [list $net [expr {$x + [dict get $leaf exits $port]}] $top]
    }
    set row_top [expr {max($row_top, $top)}]
    set x [expr {$x + [dict get $leaf width] + 600}]
}

# The Cvhi verticals cross the row, so no exit column may come near them.
foreach exit $exits {
    foreach column [list $xvin $xvhi] {
        if {abs([lindex $exit 1] - $column) < 400} { error "an exit column meets a Cvhi vertical" }
    }
}

# Top channel; switching nets first, and the four plate nets above them in an order that keeps
# each metal4 vertical off the tracks of the other side
set nets {G1P G1N G4 G2 G6 G3 G5 P1 P2 P3 T B VSS VNEG VPOS VIN VHI}
set wide {VSS VNEG VPOS T B VIN VHI}
set stacks [dict create T $xt B $xb VIN $xvin VHI $xvhi]
# Tracks stand 1.5 um apart to keep the coupling between gate lines low.
set y [expr {$row_top + 300}]
foreach net $nets {
    set half [expr {$net in $wide ? 100 : 30}]
    set y [expr {$y + $half}]
    dict set track $net $y
    set xs {}
    foreach exit $exits {
        lassign $exit name x top
        if {$name ne $net} continue
        rect metal3 [expr {$x - 37}] [expr {$top - 40}] [expr {$x + 37}] [expr {$y + 40}]
        via via2 $x $y
        lappend xs $x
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
    dict set label $net [list $left $y]
    set y [expr {$y + $half + 300}]
}

# Plate verticals on metal4
rect metal4 [expr {$xt - 200}] $t_bar [expr {$xt + 200}] [expr {[dict get $track T] + 100}]
rect metal4 [expr {$xb - 200}] [expr {$b_bar - 400}] [expr {$xb + 200}] [expr {[dict get $track B] + 100}]
rect metal4 [expr {$xvhi - 200}] $t_bar [expr {$xvhi + 200}] [expr {[dict get $track VHI] + 100}]
rect metal4 [expr {$xvin - 200}] [expr {$vin_bar - 400}] [expr {$xvin + 200}] [expr {[dict get $track VIN] + 100}]
flush_vias

# LABELS
foreach net $nets {
    lassign [dict get $label $net] x y
    box values [expr {$x + 40}] [expr {$y - 20}] [expr {$x + 80}] [expr {$y + 20}]
    label $net c metal2
    if {$net in {VIN VSS VPOS VNEG P1 P2 P3}} {
        port make [expr {[lsearch {VIN VSS VPOS VNEG P1 P2 P3} $net] + 1}]
    }
}

select top cell
gds write pump_core
quit -noprompt
