# Straps and passives shared by the input stage and the buffer

# The drops and ties read the calling script's globals track (net to y) and reach (net to x list).

# via stacks, centred on (x, y), w wide
proc via1 {x y {w 0.26}} {
    rect metal1 [expr {$x - $w / 2 - 0.09}] [expr {$y - 0.22}] [expr {$x + $w / 2 + 0.09}] [expr {$y + 0.22}]
    rect metal2 [expr {$x - $w / 2 - 0.09}] [expr {$y - 0.22}] [expr {$x + $w / 2 + 0.09}] [expr {$y + 0.22}]
    rect via1 [expr {$x - $w / 2}] [expr {$y - 0.13}] [expr {$x + $w / 2}] [expr {$y + 0.13}]
}
proc via2 {x y {w 0.28}} {
    rect metal2 [expr {$x - $w / 2 - 0.1}] [expr {$y - 0.24}] [expr {$x + $w / 2 + 0.1}] [expr {$y + 0.24}]
    rect metal3 [expr {$x - $w / 2 - 0.11}] [expr {$y - 0.25}] [expr {$x + $w / 2 + 0.11}] [expr {$y + 0.25}]
    rect via2 [expr {$x - $w / 2}] [expr {$y - 0.14}] [expr {$x + $w / 2}] [expr {$y + 0.14}]
}
proc via3 {x y} {
    rect metal3 [expr {$x - 0.26}] [expr {$y - 0.26}] [expr {$x + 0.26}] [expr {$y + 0.26}]
    rect metal4 [expr {$x - 0.26}] [expr {$y - 0.26}] [expr {$x + 0.26}] [expr {$y + 0.26}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# metal3 from a via2 at (x, y) to the net's track
proc drop3 {net x y {w 0.28}} {
    global track reach
    set ty [dict get $track $net]
    via2 $x $y $w
    rect metal3 [expr {$x - 0.2}] [expr {min($y, $ty)}] [expr {$x + 0.2}] [expr {max($y, $ty)}]
    via2 $x $ty $w
    dict lappend reach $net $x
}

# metal1 from a gate bar or resistor head at (x, y) to the net's track
proc drop1 {net x y} {
    global track reach
    set ty [dict get $track $net]
    rect metal1 [expr {$x - 0.15}] [expr {min($y, $ty)}] [expr {$x + 0.15}] [expr {max($y, $ty)}]
    via1 $x $ty
    dict lappend reach $net $x
}

# middle of a bar or pad from the dict that mos returns
proc mid {rect} {
    lassign $rect x1 y1 x2 y2
    expr {($y1 + $y2) / 2.0}
}

# tie a ring's left side to a track with metal1
proc tie {ring net} {
    global track reach
    lassign $ring x1 y1 x2 y2
    set y [expr {($y1 + $y2) / 2.0}]
    rect viali [expr {$x1 - 0.085}] [expr {$y - 0.3}] [expr {$x1 + 0.085}] [expr {$y + 0.3}]
    set ty [dict get $track $net]
    rect metal1 [expr {$x1 - 0.13}] [expr {min($y - 0.36, $ty)}] [expr {$x1 + 0.13}] [expr {max($y + 0.36, $ty)}]
    via1 $x1 $ty
    dict lappend reach $net $x1
}

# resistor centred on (x, y); returns the centres of its bottom and top heads
proc res {name width l x y} {
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__res_high_po_$width $name l $l
    select cell $name
    lassign [box values] llx lly urx ury
    move [expr {$x - ($llx + $urx) / 2.0}]um [expr {$y - ($lly + $ury) / 2.0}]um
    select clear
    list [expr {$y - $l / 2.0 - 1.0}] [expr {$y + $l / 2.0 + 1.0}]
}

# MIM array with its bounding box's lower left at (x, y)
proc mim {name w l nx ny x y} {
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $w l $l nx $nx ny $ny
    select cell $name
    lassign [box values] llx lly urx ury
    move [expr {$x - $llx}]um [expr {$y - $lly}]um
    select clear
}

# pins on the bottom edge, each with a riser to its track
proc pin {name x width {track_name ""}} {
    global track reach
    if {$track_name eq ""} {
        set track_name $name
    }
    set ty [dict get $track $track_name]
    set half [expr {$width / 2.0}]
    rect metal3 [expr {$x - $half}] 0 [expr {$x + $half}] 1.5
    set riser [expr {min($half, 0.5)}]
    rect metal3 [expr {$x - $riser}] 0 [expr {$x + $riser}] $ty
    via2 $x $ty [expr {2 * $riser - 0.2}]
    dict lappend reach $track_name $x
    box [format %.3fum [expr {$x - $half}]] 0 [format %.3fum [expr {$x + $half}]] 1.5um
    label $name c metal3
    port make
}
