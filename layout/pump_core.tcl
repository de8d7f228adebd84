source [file join [file dirname [info script]] lib.tcl]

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
