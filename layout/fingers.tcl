# Finger straps for generated devices

# paint one rectangle, corners in um
proc rect {layer llx lly urx ury} {
    box [format %.3fum $llx] [format %.3fum $lly] [format %.3fum $urx] [format %.3fum $ury]
    paint $layer
}

# Place a MOSFET from Magic's generator, with its own guard ring, centred on (x, y) in um, and
# join its fingers. w is the width of one finger, as the generator takes it (the schematic's W
# over nf). The gate gets a metal1 bar above and below the fingers; even source/drain strips
# (the first, third, ...) go to a metal2 bar across the top of the diffusion, odd strips to one
# across the bottom. A single finger under 0.8 um wide has no room for two bars, so its strips
# leave on metal2 stubs, the even one upward and the odd one downward. Returns a dict of
# rectangles in um: gate_top, gate_bottom, even, odd, and ring (the centre line of the guard
# ring's li).
proc mos {name type w l nf x y} {
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__${type}_01v8 $name w $w l $l nf $nf
    units microns
    select cell $name
    lassign [box values] llx lly urx ury
    move [expr {$x - ($llx + $urx) / 2.0}]um [expr {$y - ($lly + $ury) / 2.0}]um
    select clear

    # generator geometry
    set pitch [expr {max($l + 0.29, 0.48)}]
    set half [expr {$w / 2.0}]
    set left [expr {$x - $nf * $pitch / 2.0}]
    set right [expr {$x + $nf * $pitch / 2.0}]
    set pad [expr {$type eq "pfet" ? 0.205 : 0.16}]
    set first [expr {$x - ($nf - 1) * $pitch / 2.0}]
    set last [expr {$x + ($nf - 1) * $pitch / 2.0}]
    set reach [expr {max($l / 2.0 - 0.02, 0.2)}]

    # join short fingers in poly, because their contacts alternate top and bottom
    if {$l < 0.3 && $nf > 1} {
        rect poly [expr {$first - $l / 2.0}] [expr {$y + $half + 0.1}] [expr {$last + $l / 2.0}] [expr {$y + $half + $pad + 0.23}]
    }

    # gate bars
    set top [list [expr {$first - $reach}] [expr {$y + $half + $pad}] [expr {$last + $reach}] [expr {$y + $half + $pad + 0.23}]]
    set bottom [list [expr {$first - $reach}] [expr {$y - $half - $pad - 0.23}] [expr {$last + $reach}] [expr {$y - $half - $pad}]]
    rect metal1 {*}$top
    rect metal1 {*}$bottom

    # narrow single finger: stubs
    if {$w < 0.8} {
        if {$nf != 1} {
            error "$name: fingers narrower than 0.8 um must be single"
        }
        set even [list [expr {$left - 0.16}] [expr {$y - 0.19}] [expr {$left + 0.16}] [expr {$y + $half + $pad + 0.6}]]
        set odd [list [expr {$right - 0.16}] [expr {$y - $half - $pad - 0.6}] [expr {$right + 0.16}] [expr {$y + 0.19}]]
        foreach strip [list $left $right] {
            rect metal1 [expr {$strip - 0.16}] [expr {$y - 0.19}] [expr {$strip + 0.16}] [expr {$y + 0.19}]
            rect via1 [expr {$strip - 0.13}] [expr {$y - 0.13}] [expr {$strip + 0.13}] [expr {$y + 0.13}]
        }
        rect metal2 {*}$even
        rect metal2 {*}$odd
        return [dict create gate_top $top gate_bottom $bottom even $even odd $odd ring [Ring $name $x $y]]
    }

    # source and drain strips onto two bars
    set even [list [expr {$left - 0.2}] [expr {$y + $half - 0.35}] [expr {$right + 0.2}] [expr {$y + $half - 0.09}]]
    set odd [list [expr {$left - 0.2}] [expr {$y - $half + 0.09}] [expr {$right + 0.2}] [expr {$y - $half + 0.35}]]
    for {set i 0} {$i <= $nf} {incr i} {
        set strip [expr {$left + $i * $pitch}]
        lassign [expr {$i % 2 ? $odd : $even}] -> low -> high
        rect metal1 [expr {$strip - 0.16}] [expr {$low - 0.06}] [expr {$strip + 0.16}] [expr {$high + 0.06}]
        rect via1 [expr {$strip - 0.13}] $low [expr {$strip + 0.13}] $high
    }
    rect metal2 {*}$even
    rect metal2 {*}$odd
    dict create gate_top $top gate_bottom $bottom even $even odd $odd ring [Ring $name $x $y]
}

# centre line of a device's guard ring, which is its fixed bounding box
proc Ring {name x y} {
    lassign [cellname property [instance list celldef $name] FIXED_BBOX] llx lly urx ury
    list [expr {$x + $llx}] [expr {$y + $lly}] [expr {$x + $urx}] [expr {$y + $ury}]
}
