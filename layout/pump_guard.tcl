source [file join [file dirname [info script]] lib.tcl]

# PRIMITIVES FOR LIB
# res_high_po segments of 0.35 um stand in a row at a 0.83 um pitch, contacts at the top and bottom.
# The kit draws each body 0.16 um shorter than the length asked, and Magic extracts it 0.16 um
# longer, so length is the extracted length of one segment. The row is a cell of its own: painted
# into a leaf beside the kit's transistor cells, Magic's GDS output finds parent and child
# disagreeing on PSDM, NPC and POLYRES.
proc res_row {count length x top} {
    set name [string map {. p} "res_po_l${length}_n${count}"]
    if {[lsearch [cellname list allcells] $name] < 0} {
        load $name -silent
        box values 0 0 0 0
        set defaults [sky130::sky130_fd_pr__res_high_po_0p35_defaults]
        sky130::sky130_fd_pr__res_high_po_0p35_draw [dict merge $defaults [list l $length nx $count guard 0]]
    }
    load [dict get $::leaf name]
    set body [expr {round(($length - 0.16) * 100)}]  ;# half the drawn body
    set yc [expr {$top - $body - 426}]
    set xc [expr {$x + ($count - 1) * 83}]
    box values 0 0 0 0
    getcell $name child 0 0 parent $xc $yc
    set xs {}
    for {set k 0} {$k < $count} {incr k} { lappend xs [expr {$x + $k * 166}] }
    return [dict create xs $xs top $top pad_top [expr {$yc + $body + 5}] \
        pad_bottom [expr {$yc - $body - 5}] bottom [expr {$yc - $body - 426}]]
}

# Metal1 joins the contacts of two segments at the top or bottom end.
proc res_bridge {row first second end} {
    set x1 [lindex [dict get $row xs] $first]
    set x2 [lindex [dict get $row xs] $second]
    if {$end eq "top"} {
        rect metal1 [expr {$x1 - 25}] [dict get $row pad_top] [expr {$x2 + 25}] [dict get $row top]
    } else {
        rect metal1 [expr {$x1 - 25}] [dict get $row bottom] [expr {$x2 + 25}] [dict get $row pad_bottom]
    }
}

# A chain of segments joined at alternate ends. An even count leaves both ends at the top.
proc res_chain {row first last} {
    for {set k $first} {$k < $last} {incr k} {
        res_bridge $row $k [expr {$k + 1}] [expr {($k - $first) % 2 ? "top" : "bottom"}]
    }
}

# A top contact rises to a via1, then on metal2 to the foot of a riser of the leaf.
proc res_terminal {row index net} {
    set x [lindex [dict get $row xs] $index]
    set y [dict get $row top]
    rect metal1 [expr {$x - 26}] [expr {$y - 20}] [expr {$x + 26}] [expr {$y + 136}]
    via via1 $x [expr {$y + 80}]
    rect metal2 [expr {$x - 45}] [expr {$y + 40}] [expr {$x + 45}] [expr {$y + 300}]
    dict lappend ::leaf risers [list $net $x [expr {$y + 260}]]
}

# Dummy segments have both ends on one net: metal1 bars over both rows of contacts, joined by a
# strap beside the outer segment.
proc res_dummy {row first last side net} {
    set xs [dict get $row xs]
    set x1 [expr {[lindex $xs $first] - ($side eq "left" ? 175 : 25)}]
    set x2 [expr {[lindex $xs $last] + ($side eq "left" ? 25 : 175)}]
    rect metal1 $x1 [dict get $row pad_top] $x2 [dict get $row top]
    rect metal1 $x1 [dict get $row bottom] $x2 [dict get $row pad_bottom]
    set xs [expr {$side eq "left" ? $x1 : $x2 - 50}]
    rect metal1 $xs [dict get $row bottom] [expr {$xs + 50}] [dict get $row top]
    res_terminal $row [expr {$side eq "left" ? $first : $last}] $net
}

# A MIM capacitor right of the leaf's devices, its top edge below the device row. The top plate
# leaves on metal4 and drops to a metal3 riser above the bottom plate, which rises on metal3 itself.
proc leaf_mim {w l top bottom} {
    set name [string map {. p} "mim_w${w}_l${l}"]
    if {![info exists ::geo($name)]} { mim $name $w $l 1 1 }
    set geo $::geo($name)
    load [dict get $::leaf name]
    set plate_left [expr {[dict get $geo x1] - 40}]
    set plate_top [expr {[dict get $geo y2] + 40}]
    set x [expr {[dict get $::leaf x] + 200 - $plate_left}]
    set y [expr {-600 - $plate_top}]
    box values 0 0 0 0
    getcell $name child 0 0 parent $x $y
    set xt [expr {$x + ([dict get $geo x1] + [dict get $geo x2]) / 2}]
    set yt [expr {$y + $plate_top}]
    rect metal4 [expr {$xt - 52}] [expr {$yt - 400}] [expr {$xt + 52}] [expr {$yt + 394}]
    rect metal3 [expr {$xt - 40}] [expr {$yt + 300}] [expr {$xt + 40}] [expr {$yt + 580}]
    via via3 $xt [expr {$yt + 350}]
    rect metal2 [expr {$xt - 45}] [expr {$yt + 495}] [expr {$xt + 45}] [expr {$yt + 585}]
    dict lappend ::leaf risers [list $top $xt [expr {$yt + 540}]]
    set xb [expr {$x + [dict get $geo x1] + 200}]
    rect metal3 [expr {$xb - 37}] [expr {$yt - 100}] [expr {$xb + 37}] [expr {$yt + 580}]
    rect metal2 [expr {$xb - 45}] [expr {$yt + 495}] [expr {$xb + 45}] [expr {$yt + 585}]
    dict lappend ::leaf risers [list $bottom $xb [expr {$yt + 540}]]
    flush_vias
    dict set ::leaf x [expr {$x + [dict get $geo x2] + 400 + 440}]
}

# The leaf's own resistor rows start right of its devices, top contacts 3 um below the rings.
proc leaf_res {count length} {
    set x [expr {[dict get $::leaf x] + 300}]
    set row [res_row $count $length $x -600]
    dict set ::leaf x [expr {[lindex [dict get $row xs] end] + 900}]
    return $row
}

# A leaf whose channel tracks stand in the order given, from the devices up, supplies included.
proc leaf_end_ordered {ports order} {
    dict set ::leaf risers [lsort -command [list apply {{order a b} {
        expr {[lsearch $order [lindex $a 0]] - [lsearch $order [lindex $b 0]]}
    }} $order] [dict get $::leaf risers]]
    set nets [lsort -unique [lmap riser [dict get $::leaf risers] { lindex $riser 0 }]]
    if {[lsort $order] ne $nets} { error "[dict get $::leaf name]: track order $order for nets $nets" }
    set supplies $::supply_nets
    set ::supply_nets {}
    leaf_end $ports
    set ::supply_nets $supplies
}

# Substrate ring of the kit's guard-ring procedure on the contact centres given, metal1 along its
# bottom side.
proc tap_ring {x1 y1 x2 y2} {
    tech unlock *
    set xc [expr {($x1 + $x2) / 2}]
    set yc [expr {($y1 + $y2) / 2}]
    box values $xc $yc $xc $yc
    sky130::guard_ring [expr {($x2 - $x1) / 200.0}] [expr {($y2 - $y1) / 200.0}] \
        [dict merge $sky130::ruleset {plus_diff_type mvpsd plus_contact_type mvpsc sub_type psub
            guard_sub_surround 0 viagb 100}]
    tech revert
}


# INPUT RECEIVER
# place: kind, total width, length, fingers, mirrored, then gate, source, drain and body nets
set supply_nets {VDD VIN VSS}
leaf_start en_receiver
place pfet 1 16 1 0 EN VDD X VDD
place nfet 1 2 1 0 EN VSS X VSS
place pfet 2 0.5 1 0 X VDD ENV VDD
place nfet 1 0.5 1 0 X VSS ENV VSS
place pfet 2 0.5 1 0 ENV VDD ENVB VDD
place nfet 1 0.5 1 0 ENV VSS ENVB VSS
leaf_end {VDD VSS EN ENV ENVB}

# BIAS
# The 2.25 MOhm string is drawn as 24 segments of 93.75 um in series.
leaf_start guard_bias
place pfet 2 4 1 0 PBIAS VDD PBIAS VDD
place pfet 1 0.5 1 0 ENV VDD PBIAS VDD
place nfet 2 0.5 1 0 ENV VSS NBEN VSS
set row [leaf_res 24 93.75]
res_chain $row 0 23
res_terminal $row 0 PBIAS
res_terminal $row 23 NBEN
leaf_end_ordered {ENV VDD PBIAS VSS} {ENV NBEN VSS PBIAS VDD}

# SUPPLY CHECK
# The 2.25 MOhm string matches the bias string, segment for segment.
leaf_start guard_supply
place pfet 2 4 1 0 PBIAS VDD SENSE VDD
place pfet 2 0.5 1 0 SENSE VDD LOWB VDD
place nfet 1 0.5 1 0 SENSE VSS LOWB VSS
place pfet 2 0.5 1 0 LOWB VDD OK VDD
place nfet 1 0.5 1 0 LOWB VSS OK VSS
set row [leaf_res 24 93.75]
res_chain $row 0 23
res_terminal $row 0 SENSE
res_terminal $row 23 VSS
leaf_end_ordered {OK VDD PBIAS VSS} {SENSE LOWB VSS PBIAS VDD OK}

# JUNCTION SENSE DIVIDERS
# Every unit is 0.49 MOhm, ten segments of 50 um. The units of the three strings are interleaved so
# that each string's centroid sits at the middle, a tap's lower unit near it, and a dummy unit of
# ten segments stands at either end.
leaf_start guard_dividers
place nfet 1 0.5 1 0 ENV VSS NPEN VSS
place nfet 1 0.5 1 0 ENV VSS NVEN VSS
place pfet 1 0.5 1 0 ENVB VIN NNEN VIN
set units {
    VPOS NP1   NNEN NN1   VIN NV1    NP1 NP2    SNEG NN5   NP2 NP3
    NN1 NN2    SVIN NVEN  SPOS NPEN  NN5 NN6    NN6 NN7    NP3 NP4
    NV1 NV2    NN2 NN3    NP4 NP5    NN7 VNEG   NP5 NP6    NV2 SVIN
    NN3 SNEG   NP6 SPOS
}
set row [leaf_res 220 50]
res_dummy $row 0 9 left VSS
for {set k 0} {$k < 20} {incr k} {
    set first [expr {10 + 10 * $k}]
    res_chain $row $first [expr {$first + 9}]
    res_terminal $row $first [lindex $units [expr {2 * $k}]]
    res_terminal $row [expr {$first + 9}] [lindex $units [expr {2 * $k + 1}]]
}
res_dummy $row 210 219 right VSS
flush_vias
leaf_end {VSS VPOS VIN VNEG ENV ENVB SPOS SVIN SNEG}

# JUNCTION COMPARATOR
# The input pair stands common-centroid, DANGER SAFE SAFE DANGER between two dummies held off at
# VDD, each device in two equal halves. Halves of 3 and 2 um keep the narrow-width difference of
# the schematic's 6 and 4 um devices: the kit's models give a 2 um PMOS about 19% more current per
# um than a 6 um one, so equal units would lean by a full 1.5 where the schematic's pair leans by
# about 1.4, and the VPOS trip would rise by some 90 mV.
leaf_start guard_comparator
place pfet 2 4 1 0 PBIAS VDD TAIL VDD
place pfet 3 4 1 0 VDD VDD VDD VDD
place pfet 3 4 1 0 DANGER TAIL RAW TAIL
place pfet 2 4 1 0 SAFE TAIL MIRROR TAIL
place pfet 2 4 1 1 SAFE TAIL MIRROR TAIL
place pfet 3 4 1 1 DANGER TAIL RAW TAIL
place pfet 3 4 1 1 VDD VDD VDD VDD
place nfet 2 4 1 0 MIRROR VSS MIRROR VSS
place nfet 2 4 1 0 MIRROR VSS RAW VSS
place pfet 1 4 1 0 PBIAS VDD UNSAFE VDD
place nfet 1 1 1 0 RAW VSS UNSAFE VSS
place pfet 1 0.5 1 0 ENV VDD UNSAFE VDD
place pfet 2 0.5 1 0 UNSAFE VDD OK VDD
place nfet 1 0.5 1 0 UNSAFE VSS OK VSS

# The inputs lie below the gain nodes, split by TAIL, and VSS shields them from PBIAS: a few fF
# from RAW or PBIAS onto a divider tap of about 1 MOhm make the comparator bounce at its trip.
# PBIAS leaves between VDD and VSS in this leaf and the ones below, since 1 fF from a logic net
# moves it by about 10 mV for tens of ns, and the comparators' lean with it.
leaf_end_ordered {OK ENV VDD PBIAS VSS SAFE DANGER} {SAFE TAIL DANGER VSS PBIAS VDD MIRROR RAW UNSAFE ENV OK}

# CLOCK TIMER
leaf_start guard_timer
place pfet 1 4 1 0 PBIAS VDD RAMP VDD
place nfet 1 0.5 1 0 RESET VSS RAMP VSS
place pfet 1 0.5 1 0 RAMP VDD RUNNING VDD
place nfet 1 0.5 1 0 RAMP VSS RUNNING VSS
place pfet 2 0.5 1 0 RUNNING VDD STOPPED VDD
place nfet 1 0.5 1 0 RUNNING VSS STOPPED VSS
leaf_mim 10 10 RAMP VSS
leaf_end_ordered {PBIAS VDD VSS RESET STOPPED} {RESET RAMP RUNNING STOPPED VSS PBIAS VDD}

# GATES
leaf_start clk_nor3
place pfet 4 0.5 1 0 A VIN N1 VIN
place pfet 4 0.5 1 0 B N1 N2 VIN
place pfet 4 0.5 1 0 C N2 Y VIN
place nfet 1 0.5 1 0 A VSS Y VSS
place nfet 1 0.5 1 0 B VSS Y VSS
place nfet 1 0.5 1 0 C VSS Y VSS
leaf_end {A B C Y VIN VSS}

leaf_start clk_nand3
place pfet 1.5 0.5 1 0 A VIN Y VIN
place pfet 1.5 0.5 1 0 B VIN Y VIN
place pfet 1.5 0.5 1 0 C VIN Y VIN
place nfet 2 0.5 1 0 A N1 Y VSS
place nfet 2 0.5 1 0 B N2 N1 VSS
place nfet 2 0.5 1 0 C VSS N2 VSS
leaf_end {A B C Y VIN VSS}

leaf_start clk_receiver
place pfet 1 0.5 1 0 A VIN YB VIN
place nfet 4 0.5 1 0 A VSS YB VSS
place pfet 2 0.5 1 0 YB VIN Y VIN
place nfet 1 0.5 1 0 YB VSS Y VSS
leaf_end {A Y YB VIN VSS}

# DELAYS
foreach {cell side} {guard_delay_short 7 guard_delay 12} {
    leaf_start $cell
    place pfet 1 0.5 1 0 IN VDD INB VDD
    place nfet 1 0.5 1 0 IN VSS INB VSS
    place pfet 1 4 1 0 PBIAS VDD SOURCE VDD
    place pfet 1 0.5 1 0 INB SOURCE RAMP VDD
    place nfet 1 0.5 1 0 INB VSS RAMP VSS
    place pfet 1 0.5 1 0 RAMP VDD OUTB VDD
    place nfet 1 0.5 1 0 RAMP VSS OUTB VSS
    place pfet 2 0.5 1 0 OUTB VDD OUT VDD
    place nfet 1 0.5 1 0 OUTB VSS OUT VSS
    leaf_mim $side $side RAMP VSS
    leaf_end_ordered {PBIAS VDD VSS IN OUT OUTB} {IN INB RAMP SOURCE OUTB OUT VSS PBIAS VDD}
}

# LDO HOLD-ON
# The 2 MOhm discharge string is drawn as 20 segments of 100 um in series.
leaf_start guard_off_delay
place pfet 2 0.5 1 0 ENVB VDD RAMP VDD
place nfet 1 0.5 1 0 ENVB VSS SINK VSS
place pfet 1 0.5 1 0 RAMP VDD STANDBY VDD
place nfet 1 0.5 1 0 RAMP VSS STANDBY VSS
place pfet 2 0.5 1 0 STANDBY VDD LDOEN VDD
place nfet 1 0.5 1 0 STANDBY VSS LDOEN VSS
set row [leaf_res 20 100]
res_chain $row 0 19
res_terminal $row 0 RAMP
res_terminal $row 19 SINK
leaf_mim 20 20 RAMP VSS
leaf_end {VDD VSS ENVB LDOEN STANDBY}


# TOP CELL
# Two rows of leaf cells face a common channel. The upper row is mirrored, so its devices and
# resistor strings stand above its own channel: the junction sense and its bias inside a p+ ring
# on the left, then the enable receiver and the LDO hold-on. The lower row holds the release logic,
# the delays and, at its far right end, the clock watch.
load pump_guard -silent
set upper {
    Xdiv guard_dividers {VSS VSS VPOS VPOS VIN VIN VNEG VNEG ENV ENVQ ENVB ENVQB SPOS SPOS SVIN SVIN SNEG SNEG}
    Xpos guard_comparator {VDD VDD VSS VSS ENV ENVQ PBIAS PBIAS SAFE SVIN DANGER SPOS OK OKPOS}
    Xneg guard_comparator {VDD VDD VSS VSS ENV ENVQ PBIAS PBIAS SAFE SNEG DANGER VSS OK OKNEG}
    Xbias guard_bias {VDD VDD VSS VSS ENV ENV PBIAS PBIAS}
    Xrx_enable en_receiver {VDD VDD VSS VSS EN EN ENV ENV ENVB ENVB}
    Xsupply guard_supply {VDD VDD VSS VSS PBIAS PBIAS OK SUPPLYOK}
    Xhold guard_off_delay {VDD VDD VSS VSS ENVB ENVQB LDOEN LDOEN STANDBY STANDBY}
}
set lower {
    Xjunction clk_nand3 {A OKPOS B OKNEG C VDD Y JUNCTIONB VIN VDD VSS VSS}
    Xsafe clk_nand3 {A JUNCTIONB B BLANKB C VDD Y SAFE VIN VDD VSS VSS}
    Xblank clk_nand3 {A RELEASED B SETTLING C VDD Y BLANKB VIN VDD VSS VSS}
    Xgate clk_nand3 {A ENV B SUPPLYOK C VDD Y ENQB VIN VDD VSS VSS}
    Xenable clk_receiver {A ENQB Y ENVQB YB ENVQ VIN VDD VSS VSS}
    Xrelease clk_nand3 {A ENVQ B CLKOK C SAFE Y RELEASEDB VIN VDD VSS VSS}
    Xpark clk_receiver {A RELEASEDB Y PARK YB RELEASED VIN VDD VSS VSS}
    Xcharge guard_delay_short {VDD VDD VSS VSS PBIAS PBIAS IN RELEASED OUT CHARGED OUTB CHARGEDB}
    Xrun clk_nand3 {A CHARGED B RUNSET C VDD Y RUNB VIN VDD VSS VSS}
    Xrunset clk_nand3 {A JUNCTIONB B RUNB C VDD Y RUNSET VIN VDD VSS VSS}
    Xrunout clk_receiver {A RUNB Y RUNBUF YB RUN VIN VDD VSS VSS}
    Xsettle guard_delay {VDD VDD VSS VSS PBIAS PBIAS IN RUN OUT SETTLED OUTB SETTLING}
    Xclkok clk_nor3 {A STOPLOW B STOPHIGH C VSS Y CLKOK VIN VDD VSS VSS}
    Xhigh guard_timer {VDD VDD VSS VSS PBIAS PBIAS RESET CLKVB STOPPED STOPHIGH}
    Xlow guard_timer {VDD VDD VSS VSS PBIAS PBIAS RESET CLKV STOPPED STOPLOW}
    Xrx_clock en_receiver {VDD VDD VSS VSS EN CLK ENV CLKV ENVB CLKVB}
}
set sensing 4  ;# leaves of the upper row inside the ring

# Channel tracks from the top down: the sense taps next to the upper row, the supplies in the
# middle with PBIAS between them, the clock watch next to the lower row. PBIAS is the gate of every
# tail and ramp source, so a kick from a switching net moves the comparators' trip.
set nets {
    SPOS SVIN VPOS SNEG VIN VNEG EN LDOEN STANDBY ENVB ENV SUPPLYOK ENQB ENVQB ENVQ OKPOS OKNEG VSS PBIAS VDD
    JUNCTIONB SAFE BLANKB RELEASED SETTLING RELEASEDB CLKOK PARK CHARGED RUNSET RUNB RUN
    STOPLOW STOPHIGH CLKV CLKVB CLK
}
set wide {VSS VDD}
set lower_top 0
foreach {instance cell wiring} $lower {
    set lower_top [expr {max($lower_top, [dict get $::leaves $cell top])}]
}
set y [expr {$lower_top + 600}]
foreach net [lreverse $nets] {
    set half [expr {$net in $wide ? 200 : 30}]
    set y [expr {$y + $half}]
    dict set track $net $y
    dict set halves $net $half
    set y [expr {$y + $half + 120}]
}
set channel_top [expr {$y + 480}]

# Upper row, mirrored about its channel edge, which stands 3.5 um above the lower side of the ring
set ring_y1 [expr {$channel_top + 300}]
set upper_edge [expr {$ring_y1 + 700}]
set x 0
set exits {}
set k 0
set sense_top 0
foreach {instance cell wiring} $upper {
    set leaf [dict get $::leaves $cell]
    set y [expr {$upper_edge + [dict get $leaf top]}]
    box values 0 0 0 0
    getcell $cell v child 0 0 parent $x $y
    lassign [select bbox] bx1 by1 bx2 by2
    foreach {port net} $wiring {
        lappend exits [list $net [expr {$x + [dict get $leaf exits $port]}] $upper_edge down]
    }
    incr k
    if {$k <= $sensing} { set sense_right $bx2; set sense_top [expr {max($sense_top, $by2)}] }
    set x [expr {$x + [dict get $leaf width] + 600 + ($k == $sensing ? 2000 : 0)}]
}

# p+ ring to VSS round the junction sense, tied to the VSS track at both ends
set ring [list -1000 $ring_y1 [expr {$sense_right + 1000}] [expr {$sense_top + 1000}]]
tap_ring {*}$ring
load pump_guard
foreach xf [list [expr {[lindex $ring 0] + 400}] [expr {[lindex $ring 2] - 400}]] {
    rect metal1 [expr {$xf - 26}] [expr {$ring_y1 - 300}] [expr {$xf + 26}] $ring_y1
    via via1 $xf [expr {$ring_y1 - 240}]
    rect metal2 [expr {$xf - 40}] [expr {$ring_y1 - 200}] [expr {$xf + 40}] [expr {$ring_y1 - 470}]
    lappend exits [list VSS $xf [expr {$ring_y1 - 440}] down]
}

# The lower row slides right until none of its exit columns meets one of the upper row.
set lower_exits {}
set x 0
foreach {instance cell wiring} $lower {
    set leaf [dict get $::leaves $cell]
    foreach {port net} $wiring {
        lappend lower_exits [list $net [expr {$x + [dict get $leaf exits $port]}] [dict get $leaf top] up]
    }
    set x [expr {$x + [dict get $leaf width] + 600}]
}

proc reach {net} {
    expr {[dict exists $::track $net] ? [dict get $::track $net] : ""}
}
proc row_clash {shift} {
    foreach low $::lower_exits {
        lassign $low net x
        set yl [reach $net]
        if {$yl eq ""} continue
        set x [expr {$x + $shift}]
        foreach high $::exits {
            lassign $high name xu
            set yu [reach $name]
            if {$yu eq "" || abs($x - $xu) >= 140} continue
            if {$yl + [dict get $::halves $net] + 100 > $yu - [dict get $::halves $name] - 100} { return 1 }
        }
    }
    return 0
}
set shift -1
for {set step 0} {$step < 2000} {incr step} {
    if {![row_clash [expr {$step * 20}]]} { set shift [expr {$step * 20}]; break }
}
if {$shift < 0} { error "no lower row position clears the upper exits" }

set x $shift
foreach {instance cell wiring} $lower {
    box values 0 0 0 0
    getcell $cell child 0 0 parent $x 0
    set x [expr {$x + [dict get $::leaves $cell width] + 600}]
}
foreach low $lower_exits {
    lassign $low net x edge side
    lappend exits [list $net [expr {$x + $shift}] $edge $side]
}

# Exit columns drop or rise to their tracks. The supplies take a column of via2 cuts over the
# whole width of their tracks.
foreach net $nets {
    set y [dict get $track $net]
    set half [dict get $halves $net]
    set xs {}
    foreach exit $exits {
        lassign $exit name x edge side
        if {$name ne $net} continue
        if {$side eq "down"} {
            rect metal3 [expr {$x - 37}] [expr {$y - $half - 40}] [expr {$x + 37}] [expr {$edge + 40}]
        } else {
            rect metal3 [expr {$x - 37}] [expr {$edge - 40}] [expr {$x + 37}] [expr {$y + $half + 40}]
        }
        if {$half > 30} {
            cut via2 [expr {$x - 28}] [expr {$y - $half + 12}] [expr {$x + 28}] [expr {$y + $half - 12}]
        } else {
            via via2 $x $y
        }
        lappend xs $x
    }
    set left [expr {[tcl::mathfunc::min {*}$xs] - 100}]
    rect metal2 $left [expr {$y - $half}] [expr {[tcl::mathfunc::max {*}$xs] + 100}] [expr {$y + $half}]
    dict set label $net [list metal2 [expr {$left + 60}] $y]
}
flush_vias

# LABELS
set ports {VDD VSS EN CLK VIN VPOS VNEG LDOEN RUN PARK STANDBY}
label_ports $ports $label

select top cell
gds write pump_guard
quit -noprompt
