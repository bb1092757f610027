# Kunara bias block layout

source fingers.tcl
file delete -force kunara_bias.mag
load kunara_bias
units microns

# start the device row and the channel
set row_y 4.5
set channel 80.5
set cursor 8.0

# stack the metal2 tracks, internal nets lowest and the rails on top
set track_names {nx0 nxc px0 pxt pxs pxk xg xbc xbq xbf xbs pw pgm ngm ncg pdk pdk2 rdyb rc rcb bst nr bstb
    vnpre vbqh vbfh IREF PDIN PD PDB VBT VBG VBC VBPL VBS VBQ VBF VBK KSRC KGATE KLOAD KSRCF VSS VDD}
set track [dict create]
set y $channel
foreach net $track_names {
    if {$net in {VSS VDD}} {
        set y [expr {$y + 0.6}]
        dict set track $net $y
        set y [expr {$y + 1.6}]
    } else {
        dict set track $net $y
        set y [expr {$y + 1.0}]
    }
}
set top_edge [expr {$y + 3.0}]
set reach [dict create]
set metal3_drops {}

# draw vias centred on (x, y)
proc via1 {x y} {
    rect metal1 [expr {$x - 0.22}] [expr {$y - 0.22}] [expr {$x + 0.22}] [expr {$y + 0.22}]
    rect metal2 [expr {$x - 0.22}] [expr {$y - 0.22}] [expr {$x + 0.22}] [expr {$y + 0.22}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}
proc via2 {x y} {
    rect metal2 [expr {$x - 0.24}] [expr {$y - 0.24}] [expr {$x + 0.24}] [expr {$y + 0.24}]
    rect metal3 [expr {$x - 0.23}] [expr {$y - 0.23}] [expr {$x + 0.23}] [expr {$y + 0.23}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}
proc via3 {x y} {
    rect metal3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    rect metal4 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# run metal1 from (x, y) up to the net's track
proc drop1 {net x y} {
    global track reach
    set top [dict get $track $net]
    rect metal1 [expr {$x - 0.15}] $y [expr {$x + 0.15}] $top
    via1 $x $top
    dict lappend reach $net $x
}

# run metal3 from a via2 at (x, y) up to the net's track
proc drop3 {net x y} {
    global track reach metal3_drops
    set top [dict get $track $net]
    via2 $x $y
    rect metal3 [expr {$x - 0.15}] $y [expr {$x + 0.15}] $top
    via2 $x $top
    dict lappend reach $net $x
    lappend metal3_drops [list [expr {$x - 0.23}] [expr {$y - 0.23}] [expr {$x + 0.23}] [expr {$top + 0.23}]]
}

# climb from metal1 to metal3, then up to the track
proc stack {net x y} {
    via1 $x $y
    drop3 $net $x $y
}

# run metal4 from a MIM's top plate to the track
proc drop4 {net x y} {
    global track reach metal3_drops
    set top [dict get $track $net]
    rect metal4 [expr {$x - 0.5}] $y [expr {$x + 0.5}] $top
    via3 $x $top
    via2 $x $top
    dict lappend reach $net $x
    lappend metal3_drops [list [expr {$x - 0.3}] [expr {$top - 0.3}] [expr {$x + 0.3}] [expr {$top + 0.3}]]
}

# find the middle height of a rectangle
proc mid {rect} {
    lassign $rect x1 y1 x2 y2
    expr {($y1 + $y2) / 2.0}
}

# tie a guard ring's left side to a rail
proc tie {ring net} {
    global row_y track reach
    set x [lindex $ring 0]
    rect viali [expr {$x - 0.085}] [expr {$row_y - 0.3}] [expr {$x + 0.085}] [expr {$row_y + 0.3}]
    rect metal1 [expr {$x - 0.13}] [expr {$row_y - 0.36}] [expr {$x + 0.13}] [dict get $track $net]
    via1 $x [dict get $track $net]
    dict lappend reach $net $x
}

# place a transistor against the previous ring, source on the even strips
proc unit {name type w l nf gate source drain} {
    global cursor row_y
    # The generator's ring around a single 0.15 um finger is 0.04 um narrower than the pitch gives.
    if {$nf == 1 && $l < 0.2} {
        set width 1.58
    } else {
        set width [expr {$nf * max($l + 0.29, 0.48) + 1.14}]
    }
    set x [expr {$cursor + $width / 2.0}]
    set d [mos $name $type $w $l $nf $x $row_y]
    drop1 $gate $x [mid [dict get $d gate_top]]
    if {$w < 0.8} {
        lassign [dict get $d even] x1 y1 x2 y2
        drop3 $source [expr {($x1 + $x2) / 2.0}] [expr {$y2 - 0.24}]
        lassign [dict get $d odd] x1 y1 x2 y2
        drop3 $drain [expr {($x1 + $x2) / 2.0}] [expr {$y1 + 0.24}]
    } else {
        drop3 $source [expr {$x - 0.38}] [mid [dict get $d even]]
        drop3 $drain [expr {$x + 0.38}] [mid [dict get $d odd]]
    }
    tie [dict get $d ring] [expr {$type eq "nfet" ? "VSS" : "VDD"}]
    set cursor [expr {$cursor + $width}]
}

# place a square MIM on the floor, top plate up on metal4 and bottom plate on metal3
proc mim {name side top bottom} {
    global cursor track reach metal3_drops
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $side l $side
    set x [expr {$cursor + $side / 2.0 + 0.93}]
    set y [expr {$side / 2.0 + 0.2}]
    select cell $name
    lassign [box values] llx lly urx ury
    move [expr {$x - ($llx + $urx) / 2.0}]um [expr {$y - ($lly + $ury) / 2.0}]um
    select clear
    drop4 $top [expr {$x - 0.73}] $y
    set plate [expr {$y + $side / 2.0 + 0.1}]
    set left $cursor
    set level [dict get $track $bottom]
    rect metal3 $left $plate [expr {$left + 0.6}] $level
    via2 [expr {$left + 0.3}] $level
    dict lappend reach $bottom [expr {$left + 0.3}]
    lappend metal3_drops [list $left $plate [expr {$left + 0.6}] [expr {$level + 0.23}]]
    set cursor [expr {$cursor + $side + 1.86}]
}

# place res_high_po 0.35 side by side and join them in series; nodes are the nets from the first bottom head on
proc resistors {name l nodes} {
    global cursor
    set nx [expr {[llength $nodes] - 1}]
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 $name l $l nx $nx
    set width [expr {($nx - 1) * 0.83 + 1.48}]
    set xc [expr {$cursor + $width / 2.0}]
    set yc [expr {0.3 + $l / 2.0 + 2.645}]
    select cell $name
    lassign [box values] llx lly urx ury
    move [expr {$xc - ($llx + $urx) / 2.0}]um [expr {$yc - ($lly + $ury) / 2.0}]um
    select clear
    set first [expr {$xc - ($nx - 1) * 0.415}]
    set upper [list [expr {$yc + $l / 2.0 + 1.45}] [expr {$yc + $l / 2.0 + 2.05}]]
    set lower [list [expr {$yc - $l / 2.0 - 2.05}] [expr {$yc - $l / 2.0 - 1.45}]]

    for {set k 0} {$k <= $nx} {incr k} {
        set net [lindex $nodes $k]
        lassign [expr {$k % 2 ? $upper : $lower}] y1 y2
        set ym [expr {($y1 + $y2) / 2.0}]
        # join the heads of neighbours, or pad a free end
        if {$k == 0 || $k == $nx} {
            set x [expr {$first + min($k, $nx - 1) * 0.83}]
            rect metal1 [expr {$x - 0.22}] $y1 [expr {$x + 0.22}] $y2
        } else {
            set x [expr {$first + ($k - 0.5) * 0.83}]
            rect metal1 [expr {$x - 0.54}] $y1 [expr {$x + 0.54}] $y2
        }
        if {[string match kd* $net] || $net eq "rcm"} {
            continue
        }
        if {$k % 2} {
            drop1 $net $x $ym
        } else {
            stack $net $x $ym
        }
    }
    set cursor [expr {$cursor + $width}]
}

# leave room between groups
proc gap {{size 3.0}} {
    global cursor
    set cursor [expr {$cursor + $size}]
}

# place the nfet mirror group, interdigitated between dummies
set units {
    A {nfet 5 4 2 ngm VSS nx0 MN0}
    B {nfet 4.8 4 2 ngm VSS VBPL MNPL}
    C {nfet 5 4 2 ngm VSS pgm MNP}
    E {nfet 5 4 1 ngm VSS nxc MNVC}
    W {nfet 3 4 1 ngm VSS pw MNW}
    K {nfet 3.75 1 2 ngm VSS xbc MBC}
    D {nfet 5 4 1 VSS VSS VSS MND}
}
set count [dict create]
foreach letter {D E B A C B B A W K C E B C A B E D} {
    lassign [dict get $units $letter] type w l nf gate source drain name
    dict incr count $name
    unit $name[dict get $count $name] $type $w $l $nf $gate $source $drain
}
gap

# place the nfet cascodes, logic and switches
foreach device {
    {MNC0 nfet 5 0.5 2 ncg nx0 ngm}
    {MNCVC nfet 5 0.5 1 ncg nxc VBC}
    {MSC nfet 2 0.15 1 bst xbc VBC}
    {MRD nfet 0.5 1 1 VBT VSS rdyb}
    {MI1N nfet 2 0.15 1 PDIN VSS PDB}
    {MI2N nfet 3 0.35 2 PDB VSS PD}
    {MI3N nfet 1 0.5 1 PD VSS pdk}
    {MI4N nfet 2 0.5 1 pdk VSS pdk2}
    {MI5N nfet 1 0.5 1 rc VSS rcb}
    {MR1 nfet 1 0.5 1 pdk2 VSS bst}
    {MR2 nfet 1 0.5 1 rcb VSS bst}
    {MI6N nfet 1 0.5 1 bst VSS bstb}
    {MKN1 nfet 1 0.15 1 PD vnpre ncg}
    {MKN2 nfet 1 0.15 1 PD vnpre ngm}
    {MKT nfet 1 0.15 1 PD VSS VBT}
    {MKS nfet 1 0.15 1 PD VSS VBS}
    {MKK nfet 1 0.15 1 PD VSS VBK}
    {MHQN nfet 1 0.15 1 PD vbqh VBQ}
    {MHN nfet 1 0.15 1 PD vbfh VBF}
} {
    unit {*}$device
}
gap

# place the kick and delay capacitors
mim CKN 18.5 ngm pdk
gap 2
mim CKC 8 ncg pdk
gap 2
mim CKP 24 pgm pdk2
gap 2
mim CKW 5 pw pdk2
gap 2
mim CD 10 rc VSS
gap

# place the divider, delay and cascode resistors
resistors RKLOW 72 {VSS kd1 kd2 kd3 vnpre kd5 kd6 kd7 KSRCF}
gap 2
resistors RKS 2 {KSRC KSRCF}
gap 2
resistors RKHIGH 72 {KSRC kd9 kd10 kd11 kd12 kd13 kd14 kd15 kd16 kd17 kd18 kd19 vbqh kd21 vbfh kd23 kd24
    KLOAD KGATE kd27 kd28 kd29 kd30 kd31 kd32 kd33 kd34 kd35 VDD}
gap 2
resistors RD 72 {PD rcm rc}
gap 2
resistors RN 7.7 {ncg ngm}
gap

# place the pfet cascodes, logic and switches
foreach device {
    {MPC0 pfet 4 0.35 12 VSS px0 pgm}
    {MPCT pfet 4 0.35 24 VSS pxt VBT}
    {MPCS pfet 4 0.35 12 VSS pxs VBS}
    {MPCK pfet 4 0.35 24 VSS pxk VBK}
    {MPW0 pfet 5 0.5 2 pw VDD pw}
    {MPWG pfet 4.73 0.5 11 pw VDD xg}
    {MSG pfet 4 0.15 1 rdyb xg VBG}
    {MSI pfet 4 0.15 1 PD IREF ncg}
    {MI1P pfet 5 0.35 2 PDIN VDD PDB}
    {MI2P pfet 5 0.15 2 PDB VDD PD}
    {MI3P pfet 4 0.5 1 PD VDD pdk}
    {MI4P pfet 4 0.5 1 pdk VDD pdk2}
    {MI5P pfet 1 0.5 1 rc VDD rcb}
    {MR3 pfet 2 0.5 1 pdk2 VDD nr}
    {MR4 pfet 2 0.5 1 rcb nr bst}
    {MI6P pfet 2 0.5 1 bst VDD bstb}
    {MSQ pfet 4 0.15 1 bstb xbq VBQ}
    {MSF pfet 4 0.15 1 bstb xbf VBF}
    {MSS pfet 4 0.15 1 bstb xbs VBS}
    {MRR pfet 1 0.15 1 PDB VDD rdyb}
    {MKP1 pfet 1 0.15 1 PDB KGATE pgm}
    {MKP2 pfet 1 0.15 1 PDB VDD pw}
    {MKPL pfet 1 0.15 1 PDB VDD VBPL}
    {MHQP pfet 1 0.15 1 PDB vbqh VBQ}
    {MHP pfet 1 0.15 1 PDB vbfh VBF}
} {
    unit {*}$device
}
gap

# place the pfet mirror group between dummies, the 3 um long devices in the middle
# and the 1 um long ones symmetric around them
set units {
    P {pfet 4 3 4 pgm VDD px0 MP0}
    T {pfet 4 3 4 pgm VDD pxt MPT}
    R {pfet 1 3 1 pgm VDD rdyb MRU}
    S {pfet 4.65 1 1 pgm VDD pxs MPS}
    K {pfet 4.65 1 2 pgm VDD pxk MPK}
    Q {pfet 3.32 1 1 pgm VDD VBQ MPQ}
    F {pfet 3.32 1 2 pgm VDD VBF MPF}
    BQ {pfet 4.83 1 3 pgm VDD xbq MBQ}
    BF {pfet 4.83 1 3 pgm VDD xbf MBF}
    BS {pfet 4.83 1 3 pgm VDD xbs MBS}
    D {pfet 3.32 1 1 VDD VDD VDD MPD}
}
set count [dict create]
foreach letter {D F S Q K F BQ S T P T T P R T T P T K BF F K Q S F BS D} {
    lassign [dict get $units $letter] type w l nf gate source drain name
    dict incr count $name
    unit $name[dict get $count $name] $type $w $l $nf $gate $source $drain
}
set width [expr {ceil(($cursor + 8.0) * 2.0) / 2.0}]

# check that a riser down to height low misses every metal3 drop
proc clear {x low} {
    global metal3_drops top_edge
    foreach rect $metal3_drops {
        lassign $rect x1 y1 x2 y2
        if {$x + 0.5 > $x1 && $x - 0.5 < $x2 && $top_edge > $y1 && $low - 0.53 < $y2} {
            return 0
        }
    }
    return 1
}
# make a pin on the top edge with a riser to its track, in the subcircuit's port order
proc pin {net x size} {
    global track reach top_edge ports
    set level [dict get $track $net]
    set half [expr {$size / 2.0}]
    rect metal3 [expr {$x - $half}] [expr {$top_edge - 2.0}] [expr {$x + $half}] $top_edge
    set riser [expr {$size > 2 ? $half - 0.5 : 0.2}]
    rect metal3 [expr {$x - $riser}] [expr {$level - 0.23}] [expr {$x + $riser}] $top_edge
    for {set via [expr {$x - $riser + 0.3}]} {$via <= $x + $riser - 0.29} {set via [expr {$via + 0.7}]} {
        via2 $via $level
        dict lappend reach $net $via
    }
    if {$size <= 2} {
        via2 $x $level
        dict lappend reach $net $x
    }
    box [format %.3fum [expr {$x - $half}]] [format %.3fum [expr {$top_edge - 2.0}]] \
        [format %.3fum [expr {$x + $half}]] [format %.3fum $top_edge]
    label $net c metal3
    port make [expr {[lsearch $ports $net] + 1}]
}

# spread the pins, each nudged off the drops below it
set ports {IREF PDIN PD PDB VBT VBG VBC VBPL VBS VBQ VBF VBK KSRC KGATE KLOAD KSRCF VDD VSS}
pin VDD 2.5 5.0
set signals {IREF PDIN VBT VBG VBC KSRC KGATE PD PDB VBPL VBS VBQ KLOAD VBF VBK KSRCF}
set step [expr {($width - 28.0) / ([llength $signals] - 1)}]
set k 0
foreach net $signals {
    set target [expr {round((14.0 + $k * $step) * 2.0) / 2.0}]
    set x $target
    set low [dict get $track $net]
    for {set shift 1} {![clear $x $low]} {incr shift} {
        set x [expr {$target + ($shift % 2 ? 1 : -1) * (($shift + 1) / 2)}]
    }
    pin $net $x 1.0
    incr k
}
pin VSS [expr {$width - 2.5}] 5.0

# draw each track over the span of its drops
dict for {net xs} $reach {
    set y [dict get $track $net]
    set half [expr {$net in {VSS VDD} ? 0.8 : 0.2}]
    rect metal2 [expr {[tcl::mathfunc::min {*}$xs] - 0.3}] [expr {$y - $half}] \
        [expr {[tcl::mathfunc::max {*}$xs] + 0.3}] [expr {$y + $half}]
}

# name the drain nodes of the cascoded mirrors
foreach net {px0 pxt pxs pxk pgm ngm ncg nx0 nxc xbc xbq xbf xbs xg pw} {
    set y [dict get $track $net]
    set x [expr {[tcl::mathfunc::min {*}[dict get $reach $net]] + 0.3}]
    box [format %.3fum $x] [format %.3fum [expr {$y - 0.2}]] [format %.3fum [expr {$x + 0.4}]] [format %.3fum [expr {$y + 0.2}]]
    label $net c metal2
}

puts "kunara_bias: [format %.2f $width] x [format %.2f $top_edge] um"
writeall force
quit -noprompt
