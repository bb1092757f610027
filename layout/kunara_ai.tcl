# Kunara active-inductor load layout

source fingers.tcl
file delete -force kunara_ai.mag
load kunara_ai
units microns

# stack the channel tracks, bottom to top
set track [dict create]
set level 17.0
set previous 0
foreach {net width} {
    leg2 0.5 leg1 0.5 leg0 0.5 ind 0.5 s2 0.5 nqs 0.5 KLOAD 0.5 TRIM2 0.5 TRIM1 0.5
    TRIM0 0.5 PD 0.5 PDB 0.5 VBPL 0.5 VBS 0.5 gms 0.5 VBQ 0.5 g3 0.5 x 0.5 y 0.5 gpl 0.5
    VDD 1.6 VSS 1.6
} {
    set level [expr {$level + ($previous + $width) / 2.0 + 0.6}]
    dict set track $net [list $level $width]
    set previous $width
}

# put load on a rail under the PMOS row, away from the channel's crossings.
# The rail sits just below the n-well, because its drops and its area over the
# substrate are the part of the load capacitance that the wiring can trim.
dict set track load {3.6 0.6}
set reach [dict create]
set wires {}

# look up a net's track
proc level {net} {
    global track
    lindex [dict get $track $net] 0
}

# find the middle of a bar
proc mid {rect} {
    lassign $rect x1 y1 x2 y2
    expr {($y1 + $y2) / 2.0}
}

# round to the manufacturing grid
proc ongrid {value} {
    expr {round($value * 100) / 100.0}
}

# keep a wire's outline, pads included, for the clash check
proc keep {layer net x1 y1 x2 y2} {
    global wires
    lappend wires [list $layer $net $x1 $y1 $x2 $y2]
}

# paint a wire and keep it
proc wire {layer net x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    keep $layer $net $x1 $y1 $x2 $y2
}

# draw via stacks centred on (x, y)
proc via1 {x y} {
    rect metal1 [expr {$x - 0.22}] [expr {$y - 0.22}] [expr {$x + 0.22}] [expr {$y + 0.22}]
    rect metal2 [expr {$x - 0.22}] [expr {$y - 0.22}] [expr {$x + 0.22}] [expr {$y + 0.22}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}
proc via2 {x y {top 0.5}} {
    rect metal2 [expr {$x - 0.24}] [expr {$y - 0.24}] [expr {$x + 0.24}] [expr {$y + 0.24}]
    rect metal3 [expr {$x - $top / 2.0}] [expr {$y - 0.25}] [expr {$x + $top / 2.0}] [expr {$y + 0.25}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}
proc via3 {x y} {
    rect metal3 [expr {$x - 0.26}] [expr {$y - 0.26}] [expr {$x + 0.26}] [expr {$y + 0.26}]
    rect metal4 [expr {$x - 0.26}] [expr {$y - 0.26}] [expr {$x + 0.26}] [expr {$y + 0.26}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# drop metal3 from a metal2 bar (or a metal3 plate) at (x, y) to the net's track
proc drop3 {net x y {width 0.5} {bar 1}} {
    global reach
    set to [level $net]
    if {$bar} {
        via2 $x $y $width
    }
    via2 $x $to $width
    wire metal3 $net [expr {$x - $width / 2.0}] [expr {min($y, $to) - 0.25}] [expr {$x + $width / 2.0}] [expr {max($y, $to) + 0.25}]
    dict lappend reach $net $x
}

# drop metal1 from a gate bar at (x, y) to the net's track
proc drop1 {net x y} {
    global reach
    set to [level $net]
    rect metal1 [expr {$x - 0.15}] [expr {min($y, $to)}] [expr {$x + 0.15}] [expr {max($y, $to)}]
    via1 $x $to
    keep metal1 $net [expr {$x - 0.22}] [expr {min($y, $to) - 0.22}] [expr {$x + 0.22}] [expr {max($y, $to) + 0.22}]
    dict lappend reach $net $x
}

# drop metal4 from a top plate at (x, y) to the net's track
proc drop4 {net x y} {
    global reach
    set to [level $net]
    wire metal4 $net [expr {$x - 0.26}] [expr {$to - 0.26}] [expr {$x + 0.26}] $y
    via3 $x $to
    via2 $x $to 0.52
    keep metal3 $net [expr {$x - 0.26}] [expr {$to - 0.26}] [expr {$x + 0.26}] [expr {$to + 0.26}]
    dict lappend reach $net $x
}

# tie a guard ring's top side at x to the net's track
proc tie {top x net} {
    global reach
    set to [level $net]
    rect viali [expr {$x - 0.085}] [expr {$top - 0.085}] [expr {$x + 0.085}] [expr {$top + 0.085}]
    rect metal1 [expr {$x - 0.145}] [expr {$top - 0.145}] [expr {$x + 0.145}] $to
    via1 $x $to
    keep metal1 $net [expr {$x - 0.22}] [expr {$top - 0.145}] [expr {$x + 0.22}] [expr {$to + 0.22}]
    dict lappend reach $net $x
}

# place a device at the cursor and drop its gate, strips and ring to their tracks
proc device {name type w l nf gate even odd body {most 8}} {
    global cursor row last

    # leave a gap between rings of unequal height, whose contacts would not line up
    if {$last ne "" && $last != $w} {
        set cursor [expr {$cursor + 0.8}]
    }
    set last $w
    set pitch [expr {max($l + 0.29, 0.48)}]
    set span [expr {$nf * $pitch}]
    set x [expr {$cursor + $span / 2.0 + 0.57}]
    set d [mos $name $type $w $l $nf $x $row]
    set cursor [expr {$cursor + $span + 1.14}]

    drop1 $gate $x [mid [dict get $d gate_top]]
    tie [lindex [dict get $d ring] 3] [expr {$x + 0.6}] $body

    # alternate the strips' drops along the bars
    set count [expr {min($most, int(($span - 0.5) / 0.8) + 1)}]
    if {$count < 2} {
        drop3 $even [expr {$x - 0.35}] [mid [dict get $d even]] 0.36
        drop3 $odd [expr {$x + 0.35}] [mid [dict get $d odd]] 0.36
        return $x
    }
    set step [expr {($span - 0.5) / ($count - 1)}]
    for {set i 0} {$i < $count} {incr i} {
        set at [ongrid [expr {$x - $span / 2.0 + 0.25 + $i * $step}]]
        if {$i % 2} {
            drop3 $odd $at [mid [dict get $d odd]]
        } else {
            drop3 $even $at [mid [dict get $d even]]
        }
    }
    return $x
}

# place a minimum device, its stubs leaving upward and downward
proc narrow {name type gate even odd body} {
    global cursor row last
    set last ""
    set x [expr {$cursor + 0.81}]
    set d [mos $name $type 0.42 0.15 1 $x $row]
    drop1 $gate $x [mid [dict get $d gate_top]]
    tie [lindex [dict get $d ring] 3] [expr {$x + 0.6}] $body
    lassign [dict get $d even] x1 y1 x2 y2
    drop3 $even [expr {($x1 + $x2) / 2.0}] [expr {$y2 - 0.25}] 0.36
    lassign [dict get $d odd] x1 y1 x2 y2
    drop3 $odd [expr {($x1 + $x2) / 2.0}] [expr {$y1 + 0.25}] 0.36
    set cursor [expr {$x + 0.81}]
}

# place a resistor at the cursor; a bottom head bound for the channel turns right on metal2
proc resistor {name size l bottom top} {
    global cursor row
    set half [dict get {0p35 0.74 0p69 0.91 1p41 1.27 2p85 1.99} $size]
    set x [expr {$cursor + $half}]
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__res_high_po_$size $name l $l
    select cell $name
    lassign [box values] llx lly urx ury
    move [expr {$x - ($llx + $urx) / 2.0}]um [expr {$row - ($lly + $ury) / 2.0}]um
    select clear
    set head [expr {$l / 2.0 + 1.0}]
    via1 $x [expr {$row + $head}]
    drop3 $top $x [expr {$row + $head}]
    set low [expr {$row - $head}]
    via1 $x $low
    if {[level $bottom] < $row} {
        drop3 $bottom $x $low
        set cursor [expr {$x + $half}]
        return
    }
    set jog [expr {$x + $half + 0.9}]
    rect metal2 $x [expr {$low - 0.24}] $jog [expr {$low + 0.24}]
    drop3 $bottom $jog $low
    set cursor [expr {$jog + 0.8}]
}

# place a MIM array with its lower-left corner at (x, y) and return its column centres
proc mim {name w nx ny x y} {
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $w l $w nx $nx ny $ny
    select cell $name
    lassign [box values] llx lly urx ury
    move [expr {$x - $llx}]um [expr {$y - $lly}]um
    select clear
    set centres {}
    for {set i 0} {$i < $nx} {incr i} {
        lappend centres [expr {$x + $w / 2.0 + 0.93 + $i * ($w + 3.06)}]
    }
    return $centres
}

# find the nearest x where a metal3 stretch stays clear of every wire, its own net's too,
# because two close wires of one net leave a notch that DRC flags
proc seek {x y1 y2 limit} {
    global wires
    for {set k 0} {$k <= 10 * $limit} {incr k} {
        foreach sign {1 -1} {
            set at [expr {$x + $sign * $k * 0.1}]
            set clear 1
            foreach wire $wires {
                lassign $wire layer other x1 b1 x2 b2
                if {$layer eq "metal3" && $x1 - $at < 0.56 && $at - $x2 < 0.56 && $b1 - $y2 < 0.3 && $y1 - $b2 < 0.3} {
                    set clear 0
                    break
                }
            }
            if {$clear} {
                return $at
            }
        }
    }
    error "no clear column near $x"
}

# place a single MIM unit and drop its plates where the channel is clear
proc capacitor {name w x y top bottom} {
    set centre [lindex [mim $name $w 1 1 $x $y] 0]
    set to [level $top]
    set limit [expr {$w / 2.0 - 0.6}]
    drop4 $top [seek [expr {$centre - 0.73}] [expr {$to - 0.3}] [expr {$to + 0.3}] $limit] [expr {$y + 1.0}]
    set to [level $bottom]
    drop3 $bottom [seek [expr {$centre + $w / 4.0}] $to $y [expr {$w / 4.0}]] [expr {$y + 0.25}] 0.5 0
}

set row 7.6
set last ""

# place MPL's halves around MPLR, then the trim legs and their switches.
# Each MPL half drops to the load rail twice, not four times, because every
# drop adds about 0.7 fF at load; two still share its 0.6 mA.
set cursor 31.0
set pmos_start $cursor
device DPL1 pfet 1.75 0.38 2 VDD VDD VDD VDD
device MPLA pfet 1.75 0.38 38 gpl VDD load VDD 4
device MPLR pfet 1.75 0.38 5 VBPL VDD VBPL VDD
device MPLB pfet 1.75 0.38 38 gpl VDD load VDD 4
device DPL2 pfet 1.75 0.38 2 VDD VDD VDD VDD
device MPT2 pfet 1.75 0.38 4 gpl VDD leg2 VDD
device MPT1 pfet 1.75 0.38 2 gpl VDD leg1 VDD
device MPT0 pfet 1.75 0.38 1 gpl VDD leg0 VDD
device MPQ pfet 1.75 0.38 6 gpl VDD VBQ VDD
device DPL3 pfet 1.75 0.38 2 VDD VDD VDD VDD
device MST2 pfet 4 0.15 2 TRIM2 leg2 load VDD
device MST1 pfet 4 0.15 1 TRIM1 leg1 load VDD
device MST0 pfet 2 0.15 1 TRIM0 leg0 load VDD
set cursor [expr {$cursor + 0.8}]
narrow MKP pfet PDB KLOAD load VDD
rect nwell [expr {$pmos_start - 0.4}] [expr {$row - 3.3}] [expr {$cursor + 0.4}] [expr {$row + 3.3}]

# close the load rail with RL and MKN
set cursor [expr {$cursor + 2.5}]
resistor RL 2p85 2.5 load ind
set cursor [expr {$cursor + 1.5}]
narrow MKN nfet PD KLOAD load VSS

# place M2 and its power-down switch
set cursor [expr {$cursor + 2.5}]
set last ""
set pmos_start $cursor
device M2SW pfet 5 0.25 30 PD VDD s2 VDD
device M2 pfet 5 0.25 16 y s2 ind VDD
rect nwell [expr {$pmos_start - 0.4}] [expr {$row - 3.75}] [expr {$cursor + 0.4}] [expr {$row + 3.75}]

# place the filter and gate resistors
set cursor [expr {$cursor + 2.5}]
resistor RPLF 0p35 9 gpl VBPL
resistor RG 1p41 5.25 g3 VBQ
resistor RMSF 0p35 1.8 gms VBS

# place the VBQ diode and its switch
set cursor [expr {$cursor + 1.0}]
set last ""
device MQSW nfet 2 0.15 1 PDB VSS nqs VSS
device MQ nfet 3.5 0.5 1 VBQ nqs VBQ VSS

# put M1 in deep n-well, its p-well body on y
set cursor [expr {$cursor + 3.5}]
set m1 [device M1 nfet 4 0.15 3 ind y VDD y]
box [format %.3fum [expr {$m1 - 2.89}]] [format %.3fum [expr {$row - 4.385}]] [format %.3fum [expr {$m1 + 2.89}]] [format %.3fum [expr {$row + 4.385}]]

# switch to internal units, because the kit's procedure reads the box in them
units internal
sky130::deep_nwell_draw
units microns
tie [expr {$row + 4.415}] [expr {$m1 - 2.0}] VDD
set cursor [expr {$cursor + 3.5}]

# place MS (12 + 13 fingers) and MSR (4 + 4) around M3, dummies at the ends.
# The 12-finger half of MS stands off by a gap, which puts the centroid of MS
# on M3's centre, where MSR's already is.
set long 1.29
set inner [expr {4.32 / 2.0 + 0.57 + 4 * $long + 1.14 + 0.57}]
set offset [expr {round((13.0 / 12.0 * ($inner + 6.5 * $long) - ($inner + 6.0 * $long)) * 200) / 200.0}]
device DMS1 nfet 4 1 2 VSS VSS VSS VSS
device MSA nfet 4 1 12 gms VSS x VSS
set cursor [expr {$cursor + $offset}]
device MSRA nfet 4 1 4 VBS VSS VBS VSS
device M3 nfet 4 0.15 9 g3 y x VSS
device MSRB nfet 4 1 4 VBS VSS VBS VSS
device MSB nfet 4 1 13 gms VSS x VSS
device DMS2 nfet 4 1 2 VSS VSS VSS VSS
set width [expr {$cursor + 1.0}]
puts "kunara_ai: devices placed"

# start the MIM row above the channel
set base [expr {[level VSS] + 3.0}]

# place CQ's 16 units, join the columns on metal3 and the top plates on a metal4 bar
set w 17.5
set centres [mim CQ $w 8 2 1.0 $base]
foreach centre $centres {
    rect metal4 [expr {$centre - 0.99}] [expr {$base - 1.5}] [expr {$centre - 0.47}] $base
}
foreach left [lrange $centres 0 end-1] {
    rect metal3 [expr {$left + $w / 2.0 + 0.9}] [expr {$base + 0.6}] [expr {$left + $w / 2.0 + 2.16}] [expr {$base + 2 * $w + 2.6}]
}
rect metal4 [expr {[lindex $centres 0] - 0.99}] [expr {$base - 1.5}] [expr {[lindex $centres end] - 0.47}] [expr {$base - 0.9}]
drop4 VBQ 29.2 [expr {$base - 0.9}]
drop3 VSS 28.0 [expr {$base + 0.85}] 0.5 0

# place CX over MS, CY and CN over M1 and M3, CPL beside CQ
set x [expr {$width - 20.86}]
capacitor CX 19 $x $base x VSS
set x [expr {$x - 20.86}]
capacitor CY 17 $x $base y VSS
set x [expr {$x - 10.36}]
capacitor CN 6.5 $x $base g3 y
capacitor CPL 25 166.5 $base gpl VDD
puts "kunara_ai: capacitors placed"

# make the pins on the bottom edge, each with a riser to its track
proc pin {name x width} {
    global reach
    set to [level $name]
    set half [expr {$width / 2.0}]
    set riser [expr {min($half, 0.5)}]
    if {$width > 2} {
        set riser $half
    }
    rect metal3 [expr {$x - $half}] 0 [expr {$x + $half}] 1.5
    wire metal3 $name [expr {$x - $riser}] 0 [expr {$x + $riser}] [expr {$to + 0.25}]
    rect metal2 [expr {$x - $riser - 0.1}] [expr {$to - 0.3}] [expr {$x + $riser + 0.1}] [expr {$to + 0.3}]
    rect via2 [expr {$x - $riser + 0.1}] [expr {$to - 0.14}] [expr {$x + $riser - 0.1}] [expr {$to + 0.14}]
    dict lappend reach $name [expr {$x - $riser}] [expr {$x + $riser}]
    box [format %.3fum [expr {$x - $half}]] 0 [format %.3fum [expr {$x + $half}]] 1.5um
    label $name c metal3
    port make
}
pin VSS 3.5 5.0
pin VDD 9.5 5.0
set x 13.5
foreach name {PDB PD TRIM0 TRIM1 TRIM2 KLOAD VBS VBPL VBQ} {
    pin $name $x 1.0
    set x [expr {$x + 1.6}]
}
pin load 70.0 1.0

# paint the tracks over the span of their drops and label the internal nets
dict for {net xs} $reach {
    lassign [dict get $track $net] y h
    set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.5}]
    set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.5}]
    rect metal2 $x1 [expr {$y - $h / 2.0}] $x2 [expr {$y + $h / 2.0}]
    if {$net in {ind y x g3 gms s2 gpl leg0 leg1 leg2}} {
        box [format %.3fum $x1] [format %.3fum [expr {$y - $h / 2.0}]] [format %.3fum [expr {$x1 + 1.0}]] [format %.3fum [expr {$y + $h / 2.0}]]
        label $net c metal2
    }
}

# report wires of different nets that come too close on one layer
set clearance {metal1 0.14 metal3 0.3 metal4 0.3}
set clashes 0
for {set i 0} {$i < [llength $wires]} {incr i} {
    lassign [lindex $wires $i] layer net ax1 ay1 ax2 ay2
    set gap [dict get $clearance $layer]
    foreach other [lrange $wires [expr {$i + 1}] end] {
        lassign $other layer2 net2 bx1 by1 bx2 by2
        if {$layer2 ne $layer || $net2 eq $net} continue
        if {$bx1 - $ax2 < $gap && $ax1 - $bx2 < $gap && $by1 - $ay2 < $gap && $ay1 - $by2 < $gap} {
            puts "clash: $layer $net [format %.2f $ax1]..[format %.2f $ax2] with $net2 [format %.2f $bx1]..[format %.2f $bx2]"
            incr clashes
        }
    }
}
puts "kunara_ai: [llength $wires] wires, $clashes clashes, width [format %.2f $width] um"

writeall force
quit -noprompt
