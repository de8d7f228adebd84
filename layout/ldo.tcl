source [file join [file dirname [info script]] lib.tcl]
set supply_nets {VDD VSS}

# PRIMITIVES FOR LIB

# Poly resistor row: nx units of res_high_po side by side in one p+ guard ring, drawn by the kit
# with metal1 on the ring's left and right sides. Head and ring figures are from the cell's centre.
proc res_row {w l nx} {
    set name [string map {. p} "res_high_po_w${w}_l${l}_n${nx}"]
    if {[info exists ::geo($name)]} { return $name }
    load $name -silent
    box values 0 0 0 0
    sky130::sky130_fd_pr__res_high_po_0p35_draw [dict merge [sky130::sky130_fd_pr__res_high_po_0p35_defaults] \
        [list w $w l $l nx $nx guard 1 hv_guard 1 viagl 100 viagr 100]]
    lassign [property FIXED_BBOX] - - gx2
    lassign [bbox_of mvpsd] - - rx2 ry2
    lassign [bbox_of xpc] hx1 - - hy2
    lassign [bbox_of xhrpoly] - - - py2
    set half [expr {round($w * 100)}]
    set ::geo($name) [dict create hw [expr {$rx2 + 96}] ring $ry2 side $gx2 \
        x0 [expr {$hx1 + $half}] pitch [expr {2 * $half + 96}] \
        head [expr {($py2 + $hy2) / 2}]]
    return $name
}

# Places a resistor row in the leaf under construction. units holds a {top bottom} pair of nets for
# each unit from the left; levels holds A or B for each unit. Two heads of one net on neighbouring
# units are bridged at the heads. Other nets join on a metal1 strap just outside the ring (level A)
# or on a metal2 strap beyond it (level B), so that interleaved strings cross without touching.
# VSS heads run to the ring's sides, and every net in exits gets a riser to the leaf channel.
proc place_res {w l units levels exits} {
    set cell [res_row $w $l [llength $units]]
    set geo $::geo($cell)
    load [dict get $::leaf name]
    set xc [expr {[dict get $::leaf x] + [dict get $geo hw]}]
    set yc [dict get $geo ring]
    box values 0 0 0 0
    getcell $cell child 0 0 parent $xc $yc
    set pitch [dict get $geo pitch]
    set side [dict get $geo side]
    set n [llength $units]
    set ya [expr {[dict get $geo ring] + 90}]
    set yb [expr {$ya + 300}]

    set heads {}
    for {set k 0} {$k < $n} {incr k} {
        foreach s {1 -1} net [lindex $units $k] {
            dict lappend heads $net [list $k $s]
        }
    }
    set both {}
    foreach net $exits {
        if {![dict exists $heads $net]} continue
        lassign [lindex [dict get $heads $net] 0] k s
        dict lappend both $k $s
    }

    dict for {net list} $heads {
        if {$net eq "VSS"} {
            foreach head $list {
                lassign $head k s
                set y [expr {$yc + $s * [dict get $geo head]}]
                set x [expr {$xc + [dict get $geo x0] + $k * $pitch}]
                set edge [lmap unit $units { lindex $unit [expr {$s == 1 ? 0 : 1}] }]
                if {[lsearch -not -exact [lrange $edge 0 $k] VSS] < 0} {
                    rect metal1 [expr {$xc - $side}] [expr {$y - 100}] $x [expr {$y + 100}]
                } elseif {[lsearch -not -exact [lrange $edge $k end] VSS] < 0} {
                    rect metal1 $x [expr {$y - 100}] [expr {$xc + $side}] [expr {$y + 100}]
                } else {
                    error "$cell: VSS head of unit $k is walled in"
                }
            }
            continue
        }
        set edges [lsort -unique [lmap head $list { lindex $head 1 }]]
        if {[llength $edges] != 1} { error "$cell: $net has heads on both edges" }
        set s [lindex $edges 0]
        set y [expr {$yc + $s * [dict get $geo head]}]
        set units_of [lsort -integer [lmap head $list { lindex $head 0 }]]
        set xs [lmap k $units_of { expr {$xc + [dict get $geo x0] + $k * $pitch} }]
        set level [lindex $levels [lindex $units_of 0]]
        if {[llength $units_of] == 2 && [lindex $units_of 1] - [lindex $units_of 0] == 1} {
            set level bridge
            rect metal1 [lindex $xs 0] [expr {$y - 100}] [lindex $xs 1] [expr {$y + 100}]
        } elseif {$level eq "A" && [llength $xs] > 1} {
            foreach x $xs { rect metal1 [expr {$x - 23}] $y [expr {$x + 23}] [expr {$yc + $s * $ya}] }
            rect metal1 [expr {[lindex $xs 0] - 23}] [expr {$yc + $s * $ya - 30}] \
                [expr {[lindex $xs end] + 23}] [expr {$yc + $s * $ya + 30}]
        } elseif {$level eq "B"} {
            foreach x $xs {
                pad1 $x $y
                rect metal2 [expr {$x - 30}] $y [expr {$x + 30}] [expr {$yc + $s * $yb}]
            }
            rect metal2 [expr {[lindex $xs 0] - 30}] [expr {$yc + $s * $yb - 30}] \
                [expr {[lindex $xs end] + 30}] [expr {$yc + $s * $yb + 30}]
        }
        if {$net ni $exits} continue

        # A unit with risers on both edges sets them apart.
        set k [lindex $units_of 0]
        set x [lindex $xs 0]
        if {[llength [dict get $both $k]] > 1} { set x [expr {$x - $s * 70}] }
        if {$level eq "B"} {
            pad2 $x [expr {$yc + $s * $yb}]
            dict lappend ::leaf risers [list $net $x [expr {$yc + $s * $yb}]]
        } else {
            rect metal1 [expr {$x - 23}] $y [expr {$x + 23}] [expr {$yc + $s * $ya}]
            pad1 $x [expr {$yc + $s * $ya}]
            rect metal2 [expr {$x - 30}] [expr {$yc + $s * $ya}] [expr {$x + 30}] [expr {$yc + $s * ($ya + 150)}]
            pad2 $x [expr {$yc + $s * ($ya + 150)}]
            dict lappend ::leaf risers [list $net $x [expr {$yc + $s * ($ya + 150)}]]
        }
    }

    # ring to VSS from the top of its left side, on the 10 nm grid of the via cuts
    set x [expr {$xc - $side + $side % 2}]
    rect metal1 [expr {$x - 23}] [expr {$yc + $ya - 200}] [expr {$x + 23}] [expr {$yc + $ya}]
    pad1 $x [expr {$yc + $ya}]
    rect metal2 [expr {$x - 30}] [expr {$yc + $ya}] [expr {$x + 30}] [expr {$yc + $ya + 150}]
    pad2 $x [expr {$yc + $ya + 150}]
    dict lappend ::leaf risers [list VSS $x [expr {$yc + $ya + 150}]]
    flush_vias

    dict set ::leaf x [expr {$xc + [dict get $geo hw] + 440}]
    dict set ::leaf top [expr {max([dict get $::leaf top], $yc + $yb + 60)}]
    dict set ::leaf ring [expr {max([dict get $::leaf ring], 2 * $yc)}]
}

# Via pads that give the metal2 around a via1 or via2 its full enclosure on every side.
proc pad1 {x y} {
    via via1 $x $y
    rect metal2 [expr {$x - 45}] [expr {$y - 45}] [expr {$x + 45}] [expr {$y + 45}]
}

proc pad2 {x y} {
    via via2 $x $y
    rect metal2 [expr {$x - 50}] [expr {$y - 50}] [expr {$x + 50}] [expr {$y + 50}]
    rect metal3 [expr {$x - 37}] [expr {$y - 60}] [expr {$x + 37}] [expr {$y + 60}]
}

# Substrate guard ring of p+ tap, on its centre line, with metal1 along its top side.
proc ptap_ring {x1 y1 x2 y2} {
    tech unlock *
    box values [expr {($x1 + $x2) / 2}] [expr {($y1 + $y2) / 2}] [expr {($x1 + $x2) / 2}] [expr {($y1 + $y2) / 2}]
    sky130::guard_ring [expr {($x2 - $x1) / 200.0}] [expr {($y2 - $y1) / 200.0}] \
        [dict merge $sky130::ruleset {plus_diff_type mvpsd plus_contact_type mvpsc sub_type psub
            guard_sub_surround 0 viagt 100}]
    tech revert
    property FIXED_BBOX {}
}

# Via arrays that join metal2, metal3 and metal4 over a strap of all three: via2 along its lower
# half and via3 along its upper half, since Magic cannot stack them.
proc strap {x1 y1 x2 y2} {
    foreach layer {metal2 metal3 metal4} { rect $layer $x1 $y1 $x2 $y2 }
    set mid [expr {($y1 + $y2) / 2}]
    cut via2 [expr {$x1 + 12}] [expr {$y1 + 12}] [expr {$x2 - 12}] [expr {$mid - 8}]
    cut via3 [expr {$x1 + 12}] [expr {$mid + 8}] [expr {$x2 - 12}] [expr {$y2 - 8}]
}


# ENABLE RECEIVER
# place: kind, total width, length, fingers, mirrored, then gate, source, drain and body nets
leaf_start en_receiver
place nfet 1 2 1 0 EN VSS X VSS
place pfet 1 16 1 0 EN VDD X VDD
place nfet 1 0.5 1 0 X VSS ENV VSS
place pfet 2 0.5 1 0 X VDD ENV VDD
place nfet 1 0.5 1 0 ENV VSS ENVB VSS
place pfet 2 0.5 1 0 ENV VDD ENVB VDD
leaf_end {EN ENV ENVB VSS VDD}

# ERROR AMPLIFIER AND BIAS
leaf_start ldo_core

# bias string NR0 to NBIAS, 8 x 60 kOhm
place_res 0.5 90 {{NR0 NR1} {NR2 NR1} {NR2 NR3} {NR4 NR3} {NR4 NR5} {NR6 NR5} {NR6 NR7} {NBIAS NR7}} \
    {A A A A A A A A} {NR0 NBIAS}
place_res 1 90 {{CZ OUT1}} {A} {CZ OUT1}

# enable switches and discharge
place pfet 2 0.5 1 0 ENVB VDD NR0 VDD
place pfet 2 0.5 1 0 ENV VDD OUT1 VDD
place nfet 4 0.5 1 0 ENVB VSS VOUT VSS
place nfet 1 0.5 1 0 ENVB VSS NBIAS VSS

# bias diode and tail
place nfet 20 2 1 0 NBIAS VSS NBIAS VSS
place nfet 20 2 1 1 NBIAS VSS TAIL VSS
place nfet 20 2 1 0 NBIAS VSS TAIL VSS
place nfet 20 2 1 1 NBIAS VSS TAIL VSS
place nfet 20 2 1 0 NBIAS VSS TAIL VSS

# mirror M3 M4 M4 M3 in halves of 3 um, dummies at the ends
place pfet 3 6 1 0 VDD VDD VDD VDD
place pfet 3 6 1 0 DIO VDD DIO VDD
place pfet 3 6 1 0 DIO VDD OUT1 VDD
place pfet 3 6 1 1 DIO VDD OUT1 VDD
place pfet 3 6 1 1 DIO VDD DIO VDD
place pfet 3 6 1 1 VDD VDD VDD VDD

# The bleed stands last before the pair, so that its 170 uA joins the VSS track beyond the bias
# diode and the tail.
place_res 2 80 {{VOUT VSS}} {A} {VOUT}

# The guard ring of the top cell passes through this gap.
set core_ring_x [expr {[dict get $::leaf x] + 380}]
dict set ::leaf x [expr {[dict get $::leaf x] + 1200}]

# input pair M1 M2 M2 M1 M1 M2 M2 M1 in quarters of 10 um, dummies at the ends
place nfet 10 2 1 0 VSS VSS VSS VSS
foreach {gate drain flip} {VREF OUT1 0 FB DIO 0 FB DIO 1 VREF OUT1 1 VREF OUT1 0 FB DIO 0 FB DIO 1 VREF OUT1 1} {
    place nfet 10 2 1 $flip $gate TAIL $drain VSS
}
place nfet 10 2 1 1 VSS VSS VSS VSS
leaf_end {VREF FB OUT1 CZ VOUT ENV ENVB VSS VDD}
dict set leaves ldo_core ring $core_ring_x

# FEEDBACK DIVIDER
# R1 to R5 (VOUT to FB) and R6 to R11 (FB to VSS) interleave, so both strings share the gradients;
# a dummy unit stands at each end. R11 ends on the top edge beside the ring's VSS riser, which keeps
# the divider's return out of the ring's thin metal1 sides.
leaf_start ldo_divider
place_res 2 60.3 {
    {VSS VSS} {VSS N10} {N1 VOUT} {N9 N10} {N1 N2} {N9 N8} {N3 N2} {N7 N8} {N3 N4} {N7 N6} {FB N4} {FB N6} {VSS VSS}
} {A B A B A B A B A B A B A} {VOUT FB}
leaf_end {FB VOUT VSS}

# CAPACITORS
# C_LDO is 222 units of 30 x 30 um: a 15 x 14 array and a column of 12.
mim cldo_main 30 30 15 14
mim cldo_last 30 30 1 12
mim cc 46 46 1 1


# TOP CELL
# C_LDO stands with its top edge on y = 0. The VLDO bar runs along that edge, the leaf row, the
# Miller capacitor and the pass device stand above the bar, and the channel of the top cell
# above them. The VSS bar of C_LDO rises at its right edge to the VSS port.
load ldo -silent

set main $::geo(cldo_main)
set last $::geo(cldo_last)
set cl_x [expr {-[dict get $main x1]}]
set cl_y [expr {-[dict get $main y2]}]
set last_x [expr {$cl_x + [dict get $main x1] + 15 * [dict get $main pitch] - [dict get $last x1]}]
set last_y [expr {-[dict get $last y2]}]
box values 0 0 0 0
getcell cldo_main child 0 0 parent $cl_x $cl_y
getcell cldo_last child 0 0 parent $last_x $last_y
set cl_bottom [expr {$cl_y + [dict get $main y1]}]
set last_bottom [expr {$last_y + [dict get $last y1]}]
set cl_right [expr {$last_x + [dict get $last x2]}]

# C_LDO plates: VLDO bar along the top edge; the metal3 bottom plates are filled into one sheet,
# which the VSS bar along the bottom edge and the VSS riser at the right edge join.
set t_bar 260
set t_top [expr {$t_bar + 1600}]
set b_bar [expr {$cl_bottom - 260}]
set stubs [concat [columns cldo_main $cl_x top] [columns cldo_last $last_x top]]
set strips [concat [columns cldo_main $cl_x bottom] [columns cldo_last $last_x bottom]]
foreach x $stubs { rect metal4 [expr {$x - 52}] 150 [expr {$x + 52}] [expr {$t_bar + 40}] }
foreach x [lrange $strips 0 end-1] {
    rect metal4 [expr {$x - 52}] [expr {$b_bar - 40}] [expr {$x + 52}] [expr {$cl_bottom - 150}]
}
set x [lindex $strips end]
rect metal4 [expr {$x - 52}] [expr {$b_bar - 40}] [expr {$x + 52}] [expr {$last_bottom - 150}]
rect metal4 [expr {[lindex $stubs 0] - 400}] $t_bar [expr {[lindex $stubs end] + 400}] $t_top

set vss_x1 [expr {$cl_right + 600}]
set vss_x2 [expr {$vss_x1 + 4000}]
rect metal3 [expr {$cl_x + [dict get $main x1] - 40}] [expr {$b_bar - 1200}] $vss_x1 [expr {$cl_y + [dict get $main y2] + 40}]
rect metal4 [expr {$cl_x + [dict get $main x1] - 40}] [expr {$b_bar - 1200}] $vss_x1 $b_bar
cut via3 [expr {$cl_x + [dict get $main x1]}] [expr {$b_bar - 1160}] [expr {$vss_x1 - 40}] [expr {$b_bar - 40}]
flush_vias

# LEAF ROW
set row_y [expr {$t_top + 1400}]
set row {
    Xen en_receiver {EN EN ENV ENV ENVB ENVB VSS VSS VDD VDD}
    Xcore ldo_core {VREF VREF FB FB OUT1 OUT1 CZ CZ VOUT VOUT ENV ENV ENVB ENVB VSS VSS VDD VDD}
    Xdiv ldo_divider {FB FB VOUT VSENSE VSS VSSF}
}
set x 400
set leaf_top 0
set exits {}
foreach {instance cell wiring} $row {
    set leaf [dict get $::leaves $cell]
    box values 0 0 0 0
    getcell $cell child 0 0 parent $x $row_y
    dict set origin $cell $x
    set top [expr {$row_y + [dict get $leaf top]}]
    foreach {port net} $wiring {
        lappend exits [list $net [expr {$x + [dict get $leaf exits $port]}] $top]
    }
    set leaf_top [expr {max($leaf_top, $top)}]
    set x [expr {$x + [dict get $leaf width] + 600}]
}
set ring_x1 [expr {[dict get $origin ldo_core] + [dict get $::leaves ldo_core ring]}]
set ring_x2 [expr {$x - 200}]
set ring_y1 [expr {$row_y - 700}]

# MILLER CAPACITOR
set vout_x [expr {$ring_x2 + 1000}]
set cc $::geo(cc)
set cc_x [expr {$vout_x + 1000 - [dict get $cc x1]}]
set cc_y [expr {$t_top + 1000 - [dict get $cc y1]}]
box values 0 0 0 0
getcell cc child 0 0 parent $cc_x $cc_y
set cz_x [lindex [columns cc $cc_x top] 0]
set x [lindex [columns cc $cc_x bottom] 0]
rect metal4 [expr {$x - 52}] [expr {$t_top - 40}] [expr {$x + 52}] [expr {$cc_y + [dict get $cc y1] + 400}]
set cc_right [expr {$cc_x + [dict get $cc x2]}]
set cc_top [expr {$cc_y + [dict get $cc y2]}]

# PASS DEVICE
# Source fingers rise to the VDD strap and drain fingers fall to the VLDO strap, which sits on the
# VLDO bar. The body stack joins the VDD strap.
set cell [power_mos pfet 200 0.5 20]
set mp $::geo($cell)
load ldo
set mp_bottom [expr {$t_top + 600}]
set mp_x [expr {$cc_right + 1600 + [dict get $mp hw]}]
set mp_y [expr {$mp_bottom + 430 - [dict get $mp bottom]}]
box values 0 0 0 0
getcell $cell child 0 0 parent $mp_x $mp_y
set xs [lmap column [dict get $mp xs] { expr {$mp_x + $column} }]
set left [expr {[lindex $xs 0] - 44}]
set right [expr {[lindex $xs end] + 44}]
set mp_middle [expr {($left + $right) / 2}]
set top [expr {$mp_y + [dict get $mp top] + 110}]
set bottom $mp_bottom
set k 0
foreach column $xs {
    if {$k % 2 == 0} {
        rect metal2 [expr {$column - 44}] [expr {$mp_y + [dict get $mp dy1]}] [expr {$column + 44}] [expr {$top + 320}]
    } else {
        rect metal2 [expr {$column - 44}] $bottom [expr {$column + 44}] [expr {$mp_y + [dict get $mp dy2]}]
    }
    incr k
}
strap $left $top $right [expr {$top + 320}]
strap $left $bottom $right [expr {$bottom + 320}]
rect metal4 $left [expr {$t_top - 40}] $right $bottom
set xg [expr {$mp_x + [dict get $mp xg]}]
set yg [expr {$mp_y + [dict get $mp yg]}]
set xb [expr {$mp_x + [dict get $mp xb]}]
set yb [expr {$mp_y + [dict get $mp yb]}]
rect metal4 [expr {$xb - 40}] $yb [expr {$xb + 40}] [expr {$top + 320}]
rect metal4 $right $top [expr {$xb + 40}] [expr {$top + 320}]
set vdd_x1 $left
set vdd_x2 [expr {$xb + 40}]
set vdd_from $top
if {$vss_x1 < $vdd_x2 + 1000} { error "C_LDO is too narrow for the pass device" }

# TOP CHANNEL
# FB and VREF take the lowest tracks, inside the guard ring; the ring's top side runs above them.
# The divider has tracks of its own to the VLDO bar (VSENSE) and to the VSS port (VSSF), so that
# no current of the amplifier or the bleed flows in the path that it senses.
set inner {FB VREF}
set outer {ENV ENVB EN OUT1 CZ VOUT VSENSE VSSF VSS VDD}
set wide {VSS VSSF VDD VOUT VSENSE}
set y [expr {max($leaf_top, $cc_top + 400) + 300}]
foreach net [concat $inner $outer] {
    set half [expr {$net in $wide ? 100 : 30}]
    set y [expr {$y + $half}]
    dict set track $net $y
    dict set halves $net $half
    set y [expr {$y + $half + 300}]
    if {$net eq [lindex $inner end]} {
        set ring_y2 [expr {$y + 100}]
        set y [expr {$y + 500}]
    }
}

# feeds from below: x, lower end, half width
set feeds [dict create OUT1 [list $xg $yg 40] CZ [list $cz_x [expr {$cc_top - 400}] 52] \
    VOUT [list $vout_x [expr {$t_top - 40}] 100] VSENSE [list [expr {$xg - 300}] [expr {$t_top - 40}] 60]]

foreach net [concat $inner $outer] {
    set y [dict get $track $net]
    set half [dict get $halves $net]
    set xs {}
    foreach exit $exits {
        lassign $exit name x from
        if {$name ne $net} continue
        rect metal3 [expr {$x - 37}] [expr {$from - 40}] [expr {$x + 37}] [expr {$y + 40}]
        via via2 $x $y
        lappend xs $x
    }
    if {[dict exists $feeds $net]} {
        lassign [dict get $feeds $net] x from width
        rect metal4 [expr {$x - $width}] $from [expr {$x + $width}] [expr {$y + 44}]
        rect metal3 [expr {$x - 40}] [expr {$y - 40}] [expr {$x + 140}] [expr {$y + 40}]
        via via3 $x $y
        via via2 [expr {$x + 100}] $y
        lappend xs [expr {$x - 40}] [expr {$x + 140}]
    }
    if {$net eq "VDD"} {
        rect metal4 $vdd_x1 $vdd_from $vdd_x2 [expr {$y + 200}]
        set x [expr {$vdd_x1 + 300}]
        rect metal3 [expr {$x - 180}] [expr {$y - 60}] [expr {$x + 180}] [expr {$y + 60}]
        via via2 [expr {$x - 90}] $y
        via via3 [expr {$x + 90}] $y
        lappend xs [expr {$x + 100}]
        dict set label VDD [list metal4 [expr {($vdd_x1 + $vdd_x2) / 2}] [expr {$y + 100}]]
    }
    if {$net in {VSS VSSF}} {
        set x [expr {$vss_x1 + 300}]
        via via2 $x $y
        lappend xs [expr {$x + 100}]
    }
    if {$net eq "VSS"} {
        rect metal3 $vss_x1 [expr {$b_bar - 1200}] $vss_x2 [expr {$y + 200}]
        rect metal4 $vss_x1 [expr {$b_bar - 1200}] $vss_x2 [expr {$y + 200}]
        cut via3 [expr {$vss_x1 + 800}] [expr {$y - 1000}] [expr {$vss_x2 - 40}] [expr {$y + 160}]
        dict set label VSS [list metal4 [expr {($vss_x1 + $vss_x2) / 2}] [expr {$y + 100}]]
    }
    set left [expr {[tcl::mathfunc::min {*}$xs] - 100}]
    rect metal2 $left [expr {$y - $half}] [expr {[tcl::mathfunc::max {*}$xs] + 100}] [expr {$y + $half}]
    if {$net in {VREF EN}} { dict set label $net [list metal2 [expr {$left + 60}] $y] }
}

# GUARD RING
# p+ ring around the input pair, the divider and the FB and VREF tracks; it meets the divider's
# VSS column at its top side.
ptap_ring $ring_x1 $ring_y1 $ring_x2 $ring_y2
foreach exit $exits {
    lassign $exit name x from
    if {$name eq "VSSF"} {
        pad1 $x $ring_y2
        rect metal2 [expr {$x - 30}] $ring_y2 [expr {$x + 30}] [expr {$ring_y2 + 200}]
        pad2 $x [expr {$ring_y2 + 200}]
    }
}
flush_vias

# LABELS
dict set label VLDO [list metal4 $mp_middle [expr {($t_bar + $t_top) / 2}]]
set ports {VDD VSS VREF EN VLDO}
label_ports $ports $label

select top cell
gds write ldo
quit -noprompt
