source [file join [file dirname [info script]] lib.tcl]

# PRIMITIVES FOR LIB
# Compact rows of thick-oxide gates, drawn in um. Each row has VSS on a p-tap under a metal1 rail
# at one edge and VIN on an n-tap at the other, NMOS along VSS and PMOS in a shared n-well along
# VIN, their widths measured from the band between them. The band holds the poly contacts and the
# metal2 tracks that join the pins, which are metal1 columns over the contacts and gates. A net on
# several rows drops to its tracks from a metal3 vertical.
proc um {value} { expr {round($value * 200.0)} }

# Local y runs from the VSS rail (0) to the VIN rail (height); a flipped row has VIN at its bottom.
proc row_y {row y} {
    if {[dict get $row flip]} { return [expr {[dict get $row base] + [dict get $row height] - $y}] }
    return [expr {[dict get $row base] + $y}]
}

proc draw {row layer x1 y1 x2 y2} {
    rect $layer [um $x1] [um [row_y $row $y1]] [um $x2] [um [row_y $row $y2]]
}

proc draw_global {layer x1 y1 x2 y2} {
    rect $layer [um $x1] [um $y1] [um $x2] [um $y2]
}

# poly contact with its li, mcon and metal1 pad stacked
proc draw_contact {row x y} {
    draw $row pc [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    draw $row locali [expr {$x - 0.085}] [expr {$y - 0.17}] [expr {$x + 0.085}] [expr {$y + 0.17}]
    draw $row mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    draw $row metal1 [expr {$x - 0.13}] [expr {$y - 0.145}] [expr {$x + 0.13}] [expr {$y + 0.145}]
}

proc draw_via1 {row x y} {
    draw $row metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    draw $row via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc draw_via2 {x y} {
    draw_global metal2 [expr {$x - 0.185}] [expr {$y - 0.14}] [expr {$x + 0.185}] [expr {$y + 0.14}]
    draw_global via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

set node 0.5     ;# diffusion between two gates, contacted or not
set gap 0.5      ;# empty gate slot between two diffusions
set pitch 0.5    ;# metal2 track pitch
set nfoot 0.55   ;# lowest NMOS edge above the VSS rail
set first 0.31   ;# first track above the NMOS
set last 0.32    ;# last track below the PMOS
set ptop 0.44    ;# highest PMOS edge below the VIN rail

# A gate token is NET:W or NET:W:L; a node token is a net, "-" for an uncontacted series node, or
# "." for no diffusion.
proc parse_gate {token} {
    if {$token eq "."} { return {} }
    lassign [split $token :] net w l
    if {$l eq ""} { set l 0.5 }
    return [list $net $w $l]
}

proc map_net {net wiring instance} {
    if {$net in {. - VIN VSS}} { return $net }
    if {[dict exists $wiring $net]} { return [dict get $wiring $net] }
    return "$instance/$net"
}

# The slots of a row, nodes and gates in turn, with the P and N token of each. A leaf's own nets
# take the instance name as a prefix. A spacer pads a leaf to a fixed pitch.
proc row_slots {instances x} {
    global cells node gap
    set slots {}
    foreach instance $instances {
        lassign $instance name cell wiring spacer
        set sides {}
        foreach side {P N} {
            set tokens {}
            foreach token [dict get $cells $cell $side] {
                if {[string match *:* $token]} {
                    lassign [parse_gate $token] net w l
                    set token [join [list [map_net $net $wiring $name] $w $l] :]
                } else {
                    set token [map_net $token $wiring $name]
                }
                lappend tokens $token
            }
            dict set sides $side $tokens
        }
        set p [dict get $sides P]
        set n [dict get $sides N]
        while {[llength $p] < [llength $n]} { lappend p . . }
        while {[llength $n] < [llength $p]} { lappend n . . }
        if {[llength $slots]} {
            lappend slots [dict create kind gate P . N . x [expr {$x + $gap / 2.0}] x1 $x w $gap]
            set x [expr {$x + $gap}]
        }
        set start $x
        set own {}
        set width 0.0
        for {set k 0} {$k < [llength $p]} {incr k} {
            set ptoken [lindex $p $k]
            set ntoken [lindex $n $k]
            set w $node
            set offset 0.5
            if {$k % 2} {
                set kind gate
                set w 0.5
                foreach gate [list [parse_gate $ptoken] [parse_gate $ntoken]] {
                    if {[llength $gate]} { set w [expr {max($w, [lindex $gate 2])}] }
                }
            } else {
                set kind node
                set ends {}
                foreach side {P N} tokens [list $p $n] {
                    if {[lindex $tokens $k] eq "."} continue
                    set before [expr {$k > 0 && [lindex $tokens $k-1] ne "."}]
                    set after [expr {$k < [llength $tokens] - 1 && [lindex $tokens $k+1] ne "."}]
                    lappend ends [expr {$before && $after ? "both" : ($before ? "left" : "right")}]
                }
                # A node at the end of a diffusion is 0.3 um, with its contact 0.07 um from the
                # gate, which keeps its junction near the schematic's 0.29 um per side.
                set ends [lsort -unique $ends]
                if {$ends eq "right"} { set w 0.3; set offset [expr {0.145 / 0.3}] }
                if {$ends eq "left"} { set w 0.3; set offset [expr {0.155 / 0.3}] }
            }
            lappend own [dict create kind $kind P $ptoken N $ntoken x1 $width w $w x [expr {$width + $offset * $w}]]
            set width [expr {$width + $w}]
        }
        set pad 0
        if {$spacer ne ""} {
            set pad [expr {($spacer - $width) / 2.0}]
            lappend slots [dict create kind gate P . N . x [expr {$x + $pad / 2.0}] x1 $x w $pad]
            set x [expr {$x + $pad}]
        }
        foreach slot $own {
            dict set slot x [expr {round(($x + [dict get $slot x]) * 200) / 200.0}]
            dict set slot x1 [expr {round(($x + [dict get $slot x1]) * 200) / 200.0}]
            lappend slots $slot
        }
        set x [expr {round(($x + $width) * 200) / 200.0}]
        if {$pad} {
            lappend slots [dict create kind gate P . N . x [expr {$x + $pad / 2.0}] x1 $x w $pad]
            set x [expr {$x + $pad}]
        }
        dict set ::spans $name [list $start $x]
    }
    return $slots
}

# Width of the device under a gate slot on one side, zero where there is none.
proc slot_width {slots index side} {
    if {$index < 0 || $index >= [llength $slots]} { return 0 }
    set gate [parse_gate [dict get [lindex $slots $index] $side]]
    expr {[llength $gate] ? [lindex $gate 1] : 0}
}

# Pins of a row: net, x, slot, side (N, P, or M for both) and kind (node or gate). Rail nodes and
# gates tied to a rail are ties, which reach their rail on metal1 and never a track.
proc row_pins {slots} {
    set pins {}
    set ties {}
    for {set k 0} {$k < [llength $slots]} {incr k} {
        set slot [lindex $slots $k]
        set x [dict get $slot x]
        set kind [dict get $slot kind]
        if {$kind eq "node"} {
            set pnet [dict get $slot P]
            set nnet [dict get $slot N]
        } else {
            set pnet [lindex [parse_gate [dict get $slot P]] 0]
            set nnet [lindex [parse_gate [dict get $slot N]] 0]
        }
        foreach var {pnet nnet} { if {[set $var] in {. -}} { set $var "" } }
        if {$kind eq "gate" && $pnet ne "" && $pnet eq $nnet} {
            if {$pnet in {VIN VSS}} {
                lappend ties [list $pnet $x $k M $kind]
            } else {
                lappend pins [list $pnet $x $k M $kind]
            }
            continue
        }
        if {$kind eq "node" && $pnet ne "" && $pnet eq $nnet} {
            lappend pins [list $pnet $x $k M $kind]
            continue
        }
        foreach side {P N} net [list $pnet $nnet] rail {VIN VSS} other {VSS VIN} {
            if {$net eq ""} continue
            if {$net eq $other} { error "slot $k: $net on the $side side" }
            if {$net eq $rail} {
                lappend ties [list $rail $x $k $side $kind]
            } else {
                lappend pins [list $net $x $k $side $kind]
            }
        }
    }
    return [list $pins $ties]
}

# Tracks of one row by the constrained left-edge rule. Where an N pin and a P pin of two nets share
# a slot, the N net's track must lie below the P net's, since their metal1 columns meet in the band.
# A poly contact tied to VSS holds track 0 of its slot and one tied to VIN the last track.
proc row_tracks {pins ties links} {
    set spans {}
    foreach pin [concat $pins $links] {
        lassign $pin net x
        dict lappend spans $net $x
    }
    set occupants {}
    foreach pin $pins {
        lassign $pin net x slot side
        if {$side in {N P}} { dict set occupants $slot $side $net }
    }
    foreach tie $ties {
        lassign $tie net x slot side kind
        if {$kind eq "gate" && $side in {N P}} { dict set occupants $slot $side [expr {$side eq "N" ? "<tie>" : ">tie"}] }
    }
    set below {}
    set raised {}
    set lowered {}
    dict for {slot sides} $occupants {
        if {![dict exists $sides N] || ![dict exists $sides P]} continue
        set lower [dict get $sides N]
        set upper [dict get $sides P]
        if {$lower eq $upper} continue
        if {$lower eq "<tie>"} {
            if {$upper ne ">tie"} { lappend raised $upper }
        } elseif {$upper eq ">tie"} {
            lappend lowered $lower
        } else {
            lappend below [list $lower $upper]
        }
    }
    set order [lsort -real -index 1 [lmap {net xs} $spans { list $net [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] }]]
    for {set count 2} {$count < 40} {incr count} {
        set track {}
        for {set k 0} {$k < $count} {incr k} {
            set end -1e9
            foreach item $order {
                lassign $item net x1 x2
                if {[dict exists $track $net]} continue
                if {$x1 - 0.19 < $end + 0.14} continue
                if {$k == 0 && $net in $raised} continue
                if {$k == $count - 1 && $net in $lowered} continue
                set ready 1
                foreach pair $below {
                    lassign $pair lower upper
                    if {$upper eq $net && (![dict exists $track $lower] || [dict get $track $lower] >= $k)} { set ready 0 }
                }
                if {!$ready} continue
                dict set track $net $k
                set end [expr {$x2 + 0.19}]
            }
        }
        if {[dict size $track] == [dict size $spans]} { return [list $count $track] }
    }
    error "no track assignment: [join $below]"
}


# LEAF CELLS
# Node and gate tokens in turn for the PMOS and the NMOS of each leaf. Slots line up across the
# band, so a gate with the same net on both sides is one poly column. The transmission gates of
# the toggle stand apart on each side, since their crossed gates could not share a column.
set cells {
    clk_receiver {
        P {YB A:1 VIN YB:2 Y}
        N {YB A:4 VSS YB:1 Y}
    }
    clk_nor3 {
        P {VIN A:4 - B:4 - C:4 Y}
        N {VSS A:1 Y B:1 VSS C:1 Y}
    }
    clk_nand3 {
        P {Y A:1.5 VIN B:1.5 Y C:1.5 VIN}
        N {Y A:2 - B:2 - C:2 VSS}
    }
    clk_buffer {
        P {X A:5 VIN X:5 Y X:5 VIN X:5 Y X:5 VIN}
        N {X A:2 VSS X:4 Y X:4 VSS}
    }
    clk_and2 {
        P {VIN A:2 X B:2 VIN X:5 Y X:5 VIN}
        N {X A:4 - B:4 VSS X:4 Y}
    }
    clk_or_and {
        P {Z B:1 VIN C:1 Z . X A:5 VIN . . . Y Z:5 VIN Z:5 Y X:2 VIN}
        N {Z B:1 - C:1 VSS . X A:2 VSS . Y X:4 N2 Z:4 VSS Z:4 N2 X:4 Y}
    }
    clk_toggle {
        P {CKB CK:2 VIN A:2 R1 CK:2 AB ENB:2 R1 . QB CK:1 A CKB:0.5 AF AB:0.5:1 VIN Q:2 QB CK:0.5 B CKB:1 AB
           . . . . . . . . . . . Q B:2 VIN}
        N {CKB CK:1 VSS A:1 AB CK:1 - ENB:1 VSS . . . . . AF AB:0.5:1 VSS Q:1 QB . . . .
           . AB CK:1 B CKB:0.5 QB CKB:1 A CK:0.5 AF . Q B:1 VSS}
    }
    clk_delay {
        P {X A:2.5:1 VIN X:2.5 Y}
        N {X A:1:1 VSS X:1 Y}
    }
    clk_delay_dummy {
        P {VIN VIN:2.5:1 VIN VIN:2.5 VIN}
        N {VSS VSS:1:1 VSS VSS:1 VSS}
    }
}


# ROWS
# From the bottom: inputs, requests and the phase toggle; the NOR loop and its drivers; the delay
# cells with their MIMs above the top VSS rail. Rows alternate in orientation so that each pair
# shares a rail. A row is its orientation, its first x and its instances, each with its leaf, its
# wiring, and for a delay cell its pitch. The leaves stand in the order that keeps the tracks of
# the nets switching every cycle shortest (P1, the loop nets and the delay outputs), so the park
# nets, which only move with PARK, take the long tracks.
set delay_pitch 6.4
set rows [list \
    [list 1 2.6 {
        {Xrx_park clk_receiver {A PARK Y parked YB parked_b}}
        {Xpark_any clk_nor3 {A parked B parked_late C VSS Y unparked}}
        {Xpark_both clk_and2 {A parked B parked_late Y park_both}}
        {Xrx_enable clk_receiver {A EN Y enable YB enable_b}}
        {Xrx_clock clk_receiver {A CLK Y clock YB clock_b}}
        {Xreq1 clk_nor3 {A clock B enable_b C VSS Y request1_b}}
        {Xreq3 clk_nand3 {A clock_b B enable C select_b Y request3_b}}
        {Xreq2 clk_nand3 {A clock_b B enable C select Y request2_b}}
        {Xselect clk_toggle {CK P1 ENB enable_b Q select QB select_b}}
    }] \
    [list 0 10.6 {
        {Xdrive3 clk_buffer {A gate3 Y P3}}
        {Xdrive1t clk_and2 {A gate1 B unparked Y P1T}}
        {Xnor1 clk_nor3 {A request1_b B delayed2 C delayed3 Y gate1}}
        {Xdrive1 clk_buffer {A gate1 Y P1}}
        {Xnor3 clk_nor3 {A request3_b B delayed1 C delayed2 Y gate3}}
        {Xnor2 clk_nor3 {A request2_b B delayed1 C delayed3 Y gate2}}
        {Xdrive3t clk_or_and {A gate3 B P1 C park_both Y P3T}}
        {Xdrive2 clk_buffer {A gate2 Y P2}}
    }] \
    [list 1 2.6 [list \
        [list Xdummy_left clk_delay_dummy {} $delay_pitch] \
        [list Xdelay3a clk_delay {A P3 Y middle3} $delay_pitch] \
        [list Xdelay3b clk_delay {A middle3 Y delayed3} $delay_pitch] \
        [list Xdelay1a clk_delay {A P1 Y middle1} $delay_pitch] \
        [list Xdelay1b clk_delay {A middle1 Y delayed1} $delay_pitch] \
        [list Xdelay2b clk_delay {A middle2 Y delayed2} $delay_pitch] \
        [list Xdelay2a clk_delay {A P2 Y middle2} $delay_pitch] \
        [list Xdummy_right clk_delay_dummy {} $delay_pitch] \
        [list Xdelaypa clk_delay {A parked Y middlep} $delay_pitch] \
        [list Xdelaypb clk_delay {A middlep Y parked_late} $delay_pitch] \
    ]] \
]
set inputs {CLK EN PARK}
set outputs {P1 P1T P2 P3 P3T}
set left 2.6     ;# first slot, right of the VSS strap
set strap 1.0    ;# width of the VSS and VIN straps on metal2


# PLACEMENT
set data {}
set right 0
foreach spec $rows {
    lassign $spec flip start instances
    set slots [row_slots $instances $start]
    lassign [row_pins $slots] pins ties
    set last_slot [lindex $slots end]
    set right [expr {max($right, [dict get $last_slot x1] + [dict get $last_slot w])}]
    set wn 0
    set wp 0
    foreach slot $slots {
        if {[dict get $slot kind] ne "gate"} continue
        foreach side {P N} {
            set gate [parse_gate [dict get $slot $side]]
            if {![llength $gate]} continue
            if {$side eq "N"} { set wn [expr {max($wn, [lindex $gate 1])}] } else { set wp [expr {max($wp, [lindex $gate 1])}] }
        }
    }
    lappend data [dict create flip $flip instances $instances slots $slots pins $pins ties $ties wn $wn wp $wp links {}]
}
set edge [expr {$right + 1.0}]   ;# left side of the VIN strap

# MIM LINKS
# Each delay cell's MIM stands centred over it, above the top VSS rail. Its top plate reaches the
# cell's X track on a metal4 strap that drops to metal3 well clear of the bottom plate, at the
# cell's rail node between its two inverters.
set mims {}
set top_row [expr {[llength $data] - 1}]
set row [lindex $data $top_row]
foreach instance [dict get $row instances] {
    lassign $instance name cell
    lassign [dict get $spans $name] start end
    set centre [expr {($start + $end) / 2.0}]
    set link {}
    if {$cell eq "clk_delay"} {
        foreach slot [dict get $row slots] {
            set x [dict get $slot x]
            if {$x > $start && $x < $end && [dict get $slot N] eq "VSS" && [dict get $slot kind] eq "node"} { set link $x; break }
        }
        dict lappend row links [list "$name/X" $link]
    }
    lappend mims [list $name $centre $link]
}
lset data $top_row $row

# VERTICALS
# A net on more than one row gets a metal3 vertical where its tracks are shortest, 0.7 um from
# any other vertical or MIM link that shares a row with it.
set reach {}
for {set r 0} {$r < [llength $data]} {incr r} {
    foreach pin [concat [dict get [lindex $data $r] pins] [dict get [lindex $data $r] links]] {
        lassign $pin net x
        dict lappend reach $net $r
    }
}
set verticals {}
set taken {}
foreach mim $mims {
    lassign $mim name centre link
    if {$link ne ""} { lappend taken [list $link $top_row $top_row] }
}
foreach net [lsort [dict keys $reach]] {
    set rows_of [lsort -unique -integer [dict get $reach $net]]
    if {[llength $rows_of] < 2} continue
    set low [lindex $rows_of 0]
    set high [lindex $rows_of end]
    set extents {}
    for {set r $low} {$r <= $high} {incr r} {
        set xs {}
        foreach pin [concat [dict get [lindex $data $r] pins] [dict get [lindex $data $r] links]] {
            if {[lindex $pin 0] eq $net} { lappend xs [lindex $pin 1] }
        }
        if {[llength $xs]} { lappend extents [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]] }
    }
    set best {}
    for {set x [expr {ceil($left * 10) / 10.0}]} {$x < $edge - 0.5} {set x [expr {round($x * 10 + 1) / 10.0}]} {
        set clear 1
        foreach item $taken {
            lassign $item xo lo hi
            if {$lo <= $high && $hi >= $low && abs($x - $xo) < 0.7} { set clear 0; break }
        }
        if {!$clear} continue
        set length 0
        foreach extent $extents {
            lassign $extent a b
            set length [expr {$length + max($b, $x) - min($a, $x)}]
        }
        if {$best eq "" || $length < [lindex $best 1] - 1e-6} { set best [list $x $length] }
    }
    if {$best eq ""} { error "no place for the vertical of $net" }
    set found [lindex $best 0]
    lappend taken [list $found $low $high]
    dict set verticals $net [list $found $low $high]
}

# TRACKS AND ROW HEIGHTS
set base 0.0
for {set r 0} {$r < [llength $data]} {incr r} {
    set row [lindex $data $r]
    set points [dict get $row links]
    dict for {net vertical} $verticals {
        lassign $vertical x low high
        if {$r in [dict get $reach $net]} { lappend points [list $net $x] }
    }
    lassign [row_tracks [dict get $row pins] [dict get $row ties] $points] count track
    set ynt [expr {$nfoot + [dict get $row wn]}]
    set y0 [expr {$ynt + $first}]
    set ypb [expr {$y0 + ($count - 1) * $pitch + $last}]
    set height [expr {$ypb + [dict get $row wp] + $ptop}]
    dict set row points $points
    dict set row count $count
    dict set row track $track
    dict set row ynt $ynt
    dict set row y0 $y0
    dict set row ypb $ypb
    dict set row height $height
    dict set row base $base
    set base [expr {$base + $height}]
    lset data $r $row
}

# DRAWING
load clkgen -silent
set low [expr {$left - 1.0}]    ;# taps and wells
set high [expr {$edge - 0.2}]

for {set r 0} {$r < [llength $data]} {incr r} {
    set row [lindex $data $r]
    dict with row {}
    set slots [dict get $row slots]

    # rails, taps and the n-well
    draw $row mvpsd $low -0.17 $high 0.17
    draw $row mvpsc [expr {$low + 0.12}] -0.085 [expr {$high - 0.12}] 0.085
    draw $row mcon [expr {$low + 0.12}] -0.085 [expr {$high - 0.12}] 0.085
    draw $row locali [expr {$low + 0.04}] -0.085 [expr {$high - 0.04}] 0.085
    draw $row mvnsd $low [expr {$height - 0.17}] $high [expr {$height + 0.17}]
    draw $row mvnsc [expr {$low + 0.12}] [expr {$height - 0.085}] [expr {$high - 0.12}] [expr {$height + 0.085}]
    draw $row mcon [expr {$low + 0.12}] [expr {$height - 0.085}] [expr {$high - 0.12}] [expr {$height + 0.085}]
    draw $row locali [expr {$low + 0.04}] [expr {$height - 0.085}] [expr {$high - 0.04}] [expr {$height + 0.085}]
    draw $row nwell [expr {$low - 0.33}] [expr {$ypb - 0.33}] [expr {$high + 0.33}] [expr {$height + 0.5}]
    draw $row metal1 0.4 -0.25 [expr {$edge + $strap}] 0.25
    draw $row metal1 0.4 [expr {$height - 0.25}] [expr {$edge + $strap}] [expr {$height + 0.25}]

    # devices
    for {set k 0} {$k < [llength $slots]} {incr k} {
        set slot [lindex $slots $k]
        set x [dict get $slot x]
        set x1 [dict get $slot x1]
        set x2 [expr {$x1 + [dict get $slot w]}]
        foreach side {N P} diffusion {mvndiff mvpdiff} contact {mvndc mvpdc} sign {-1 1} edge_y [list $ynt $ypb] {
            set token [dict get $slot $side]
            if {$token eq "."} continue
            if {[dict get $slot kind] eq "gate"} {
                lassign [parse_gate $token] net w l
                draw $row $diffusion [expr {$x - $l / 2.0}] $edge_y [expr {$x + $l / 2.0}] [expr {$edge_y + $sign * $w}]
                draw $row poly [expr {$x - $l / 2.0}] [expr {$edge_y - $sign * 0.13}] [expr {$x + $l / 2.0}] [expr {$edge_y + $sign * ($w + 0.13)}]
                continue
            }
            set wl [slot_width $slots [expr {$k - 1}] $side]
            set wr [slot_width $slots [expr {$k + 1}] $side]
            set wmax [expr {max($wl, $wr)}]
            set wmin [expr {$wl && $wr ? min($wl, $wr) : $wmax}]
            draw $row $diffusion $x1 $edge_y $x2 [expr {$edge_y + $sign * $wmin}]
            if {$wmax > $wmin} {
                set a [expr {$wl < $wr ? $x1 + 0.075 : $x1}]
                set b [expr {$wr < $wl ? $x2 - 0.075 : $x2}]
                draw $row $diffusion $a $edge_y $b [expr {$edge_y + $sign * $wmax}]
            }
            if {$token eq "-"} continue
            draw $row $contact [expr {$x - 0.085}] [expr {$edge_y + $sign * 0.06}] [expr {$x + 0.085}] [expr {$edge_y + $sign * ($wmax - 0.06)}]
            draw $row mcon [expr {$x - 0.085}] [expr {$edge_y + $sign * 0.06}] [expr {$x + 0.085}] [expr {$edge_y + $sign * ($wmax - 0.06)}]
            draw $row locali [expr {$x - 0.085}] [expr {$edge_y - $sign * 0.02}] [expr {$x + 0.085}] [expr {$edge_y + $sign * ($wmax + 0.02)}]
            draw $row metal1 [expr {$x - 0.13}] $edge_y [expr {$x + 0.13}] [expr {$edge_y + $sign * $wmax}]
        }
    }

    # rail ties: nodes run to their rail, gates have a contact on the first or last track
    set ylast [expr {$y0 + ($count - 1) * $pitch}]
    foreach tie $ties {
        lassign $tie net x slot side kind
        if {$kind eq "node"} {
            if {$net eq "VSS"} { draw $row metal1 [expr {$x - 0.13}] 0 [expr {$x + 0.13}] $ynt }
            if {$net eq "VIN"} { draw $row metal1 [expr {$x - 0.13}] $ypb [expr {$x + 0.13}] $height }
            continue
        }
        set l [lindex [parse_gate [dict get [lindex $slots $slot] [expr {$side eq "M" ? "N" : $side}]]] 2]
        if {$side eq "M"} { draw $row poly [expr {$x - $l / 2.0}] $ynt [expr {$x + $l / 2.0}] $ypb }
        if {$net eq "VSS"} {
            draw $row poly [expr {$x - $l / 2.0}] $ynt [expr {$x + $l / 2.0}] [expr {$y0 + 0.135}]
            draw_contact $row $x $y0
            draw $row metal1 [expr {$x - 0.13}] 0 [expr {$x + 0.13}] $y0
        } else {
            draw $row poly [expr {$x - $l / 2.0}] [expr {$ylast - 0.135}] [expr {$x + $l / 2.0}] $ypb
            draw_contact $row $x $ylast
            draw $row metal1 [expr {$x - 0.13}] $ylast [expr {$x + 0.13}] $height
        }
    }

    # pins
    foreach pin $pins {
        lassign $pin net x slot side kind
        set yt [expr {$y0 + [dict get $track $net] * $pitch}]
        set s [lindex $slots $slot]
        if {$kind eq "gate"} {
            set l [lindex [parse_gate [dict get $s [expr {$side eq "M" ? "N" : $side}]]] 2]
            switch $side {
                N { set yc $y0 }
                P { set yc $ylast }
                M { set yc $yt }
            }
            if {$side eq "M"} {
                draw $row poly [expr {$x - $l / 2.0}] $ynt [expr {$x + $l / 2.0}] $ypb
            } elseif {$side eq "N"} {
                draw $row poly [expr {$x - $l / 2.0}] $ynt [expr {$x + $l / 2.0}] [expr {$yc + 0.135}]
            } else {
                draw $row poly [expr {$x - $l / 2.0}] [expr {$yc - 0.135}] [expr {$x + $l / 2.0}] $ypb
            }
            draw_contact $row $x $yc
            draw $row metal1 [expr {$x - 0.13}] [expr {min($yc, $yt)}] [expr {$x + 0.13}] [expr {max($yc, $yt)}]
        } else {
            switch $side {
                N { draw $row metal1 [expr {$x - 0.13}] $ynt [expr {$x + 0.13}] $yt }
                P { draw $row metal1 [expr {$x - 0.13}] $yt [expr {$x + 0.13}] $ypb }
                M { draw $row metal1 [expr {$x - 0.13}] $ynt [expr {$x + 0.13}] $ypb }
            }
        }
        draw_via1 $row $x $yt
    }

    # tracks
    set xs {}
    foreach pin [concat $pins $points] {
        lassign $pin net x
        dict lappend xs $net $x
    }
    dict for {net list} $xs {
        set yt [expr {$y0 + [dict get $track $net] * $pitch}]
        draw $row metal2 [expr {[tcl::mathfunc::min {*}$list] - 0.19}] [expr {$yt - 0.14}] \
            [expr {[tcl::mathfunc::max {*}$list] + 0.19}] [expr {$yt + 0.14}]
        dict set track_y $r $net [row_y $row $yt]
    }
    dict set track_x $r $xs
}

# metal3 verticals
dict for {net vertical} $verticals {
    lassign $vertical x
    set ys {}
    dict for {r nets} $track_y {
        if {[dict exists $nets $net]} { lappend ys [dict get $nets $net] }
    }
    foreach y $ys { draw_via2 $x $y }
    draw_global metal3 [expr {$x - 0.17}] [expr {[tcl::mathfunc::min {*}$ys] - 0.165}] \
        [expr {$x + 0.17}] [expr {[tcl::mathfunc::max {*}$ys] + 0.165}]
}

# MIMS
# The bottom plates merge into one metal3 sheet, since a separate plate would stand within 1.34 um
# of its neighbour's capacitor (capm.11). The sheet reaches down over the top VSS rail, where via
# stacks tie it clear of the capacitors. The dummies tie their top plate to the sheet on metal4.
mim mim_w5_l5 5 5 1 1
load clkgen
set row [lindex $data $top_row]
set rail [row_y $row 0]
set oy [expr {$rail + 3.3}]
foreach item $mims {
    lassign $item name centre link
    set ox [expr {$centre + 0.73}]
    box values 0 0 0 0
    getcell mim_w5_l5 child 0 0 parent [um $ox] [um $oy]
    foreach dx {-2.0 0.0 2.0} {
        set x [expr {$centre + $dx}]
        draw_global via1 [expr {$x - 0.13}] [expr {$rail - 0.13}] [expr {$x + 0.13}] [expr {$rail + 0.13}]
        draw_via2 $x $rail
    }
    if {$link eq ""} {
        draw_global metal4 [expr {$ox + 1.4}] [expr {$oy - 0.5}] [expr {$ox + 3.1}] [expr {$oy + 0.5}]
        continue
    }
    set yt [expr {[dict get $row y0] + [dict get $row track "$name/X"] * $pitch}]
    set yv [expr {$yt + 0.5}]
    draw $row metal3 [expr {$link - 0.17}] [expr {$yt - 0.165}] [expr {$link + 0.17}] [expr {$yv + 0.19}]
    draw $row via3 [expr {$link - 0.16}] [expr {$yv - 0.16}] [expr {$link + 0.16}] [expr {$yv + 0.16}]
    draw_global metal4 [expr {$link - 0.2}] [row_y $row [expr {$yv + 0.165}]] [expr {$link + 0.2}] [expr {$oy - 2.305 + 0.5}]
    draw_via2 $link [row_y $row $yt]
}
set first_mim [expr {[lindex $mims 0 1] + 0.73 - 3.43}]
set last_mim [expr {[lindex $mims end 1] + 0.73 + 3.43}]
draw_global metal3 $first_mim [expr {$rail - 0.25}] $last_mim [expr {$oy + 2.7}]

# SUPPLY STRAPS
set vss_ys {}
set vin_ys {}
foreach row $data {
    lappend vss_ys [row_y $row 0]
    lappend vin_ys [row_y $row [dict get $row height]]
}
set bottom [expr {[tcl::mathfunc::min {*}$vss_ys {*}$vin_ys] - 0.25}]
set top [expr {[tcl::mathfunc::max {*}$vss_ys {*}$vin_ys] + 0.25}]
draw_global metal2 0.4 $bottom [expr {0.4 + $strap}] $top
draw_global metal2 $edge $bottom [expr {$edge + $strap}] $top
foreach y $vss_ys {
    draw_global via1 0.45 [expr {$y - 0.2}] [expr {0.35 + $strap}] [expr {$y + 0.2}]
}
foreach y $vin_ys {
    draw_global via1 [expr {$edge + 0.05}] [expr {$y - 0.2}] [expr {$edge + $strap - 0.05}] [expr {$y + 0.2}]
}

# LABELS
dict set label VSS [list metal2 [expr {0.4 + $strap / 2.0}] [expr {($bottom + $top) / 2.0}]]
dict set label VIN [list metal2 [expr {$edge + $strap / 2.0}] [expr {($bottom + $top) / 2.0}]]
foreach net [concat $inputs $outputs] {
    foreach r {1 0 2} {
        if {![dict exists $track_y $r $net]} continue
        set x [expr {[tcl::mathfunc::min {*}[dict get $track_x $r $net]] - 0.16}]
        dict set label $net [list metal2 $x [dict get $track_y $r $net]]
        break
    }
}
set ports {VIN VSS CLK EN PARK P1 P1T P2 P3 P3T}
foreach net $ports {
    lassign [dict get $label $net] layer x y
    draw_global $layer [expr {$x - 0.02}] [expr {$y - 0.02}] [expr {$x + 0.02}] [expr {$y + 0.02}]
    box values [um [expr {$x - 0.02}]] [um [expr {$y - 0.02}]] [um [expr {$x + 0.02}]] [um [expr {$y + 0.02}]]
    label $net c $layer
    port make [expr {[lsearch $ports $net] + 1}]
}

select top cell
gds write clkgen
quit -noprompt
