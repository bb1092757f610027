# Kunara input stage layout

source fingers.tcl
source straps.tcl
file delete -force kunara_cg.mag
load kunara_cg

# metal2 tracks: two channels below and above the lower device row
set track [dict create src 3.2 load 4.4 ground 5.6 \
    tail 15.6 ref_tail 16.8 KSRC 18.0 tail_gate 19.2 cg_gate 20.4 VBC 21.6 VBT 22.8 \
    ref_drain 24.0 PDB 25.2 PD 26.4 VBG 27.6 vbg_source 28.8 vbg_tail 30.0 vbg_switch 31.2 \
    vbc_top 32.4 KGATE 33.6 VDD 34.8 VSS 36.0]
set reach [dict create]

units microns

# CIN, 11 x 5 units above the devices
set cin_x 0.2
set cin_y 75.4
mim cin 30 30 11 5 0 [expr {$cin_y - 0.8}]

# join the columns' bottom plates on metal3
for {set i 0} {$i < 10} {incr i} {
    set x [expr {$cin_x + $i * 33.06}]
    rect metal3 [expr {$x + 31.6}] [expr {$cin_y - 0.2}] [expr {$x + 32.9}] [expr {$cin_y + 4 * 31.6 + 30.2}]
}

# join the top plates on a metal4 bar below the array
for {set i 0} {$i < 11} {incr i} {
    set x [expr {$cin_x + $i * 33.06 + 15}]
    rect metal4 [expr {$x - 0.26}] [expr {$cin_y - 3.2}] [expr {$x + 0.26}] [expr {$cin_y - 0.7}]
}
rect metal4 10.34 [expr {$cin_y - 3.2}] [expr {$x + 0.26}] [expr {$cin_y - 1.2}]

# bar down to the src track beside the filter caps
rect metal4 10.34 3.2 10.86 [expr {$cin_y - 3.2}]
via3 10.6 3.2
via2 10.6 3.2
dict lappend reach src 10.6

# RFIN strip from the bottom plates to both edges
rect metal3 0 0 5 [expr {$cin_y + 1}]

# MCG and MCAS interleaved, dummies at the ends
set y 11.0
set x 13.0
set cascode_units {D A B A B B A B A D}
set count [dict create]
foreach unit $cascode_units {
    set nf [dict get {D 2 A 11 B 9} $unit]
    set width [expr {$nf == 2 ? 2.1 : $nf * 0.48 + 1.14}]
    set xc [expr {$x + $width / 2.0}]
    set name [dict get {D MCGD A MCG B MCAS} $unit]
    dict incr count $name
    append name [dict get $count $name]
    set d [mos $name nfet 5 0.15 $nf $xc $y]
    switch $unit {
        A {
            drop1 cg_gate $xc [mid [dict get $d gate_top]]
            drop3 src $xc [mid [dict get $d odd]] 0.8
        }
        B {
            drop1 VBC $xc [mid [dict get $d gate_top]]
            drop3 load $xc [mid [dict get $d odd]] 0.8
        }
        D {
            lassign [dict get $d ring] x1 y1 x2 y2
            rect viali [expr {$xc - 0.6}] [expr {$y1 - 0.085}] [expr {$xc + 0.6}] [expr {$y1 + 0.085}]
            rect metal1 [expr {$xc - 0.66}] [dict get $track ground] [expr {$xc + 0.66}] [mid [dict get $d gate_bottom]]
            via1 $xc [dict get $track ground] 0.8
            drop3 ground [expr {$xc - 0.45}] [mid [dict get $d even]]
            drop3 ground [expr {$xc + 0.45}] [mid [dict get $d odd]]
        }
    }
    set x [expr {$x + $width}]
}
set cascode_end $x

# MCG drain to MCAS source along the top bars
rect metal2 15.47 13.15 62.25 14.0

# MT and MTREF, MTREF in the gaps
set x 68.0
set mirror_units {D A8 B A14 B A8 D}
foreach unit $mirror_units {
    set nf [dict get {D 1 A8 8 A14 14 B 1} $unit]
    set width [expr {$nf * 1.29 + 1.14}]
    set xc [expr {$x + $width / 2.0}]
    set name [dict get {D MTD A8 MT A14 MT B MTREF} $unit]
    dict incr count $name
    append name [dict get $count $name]
    set d [mos $name nfet 5 1 $nf $xc $y]
    switch $unit {
        A8 - A14 {
            drop1 tail_gate $xc [mid [dict get $d gate_top]]
            drop3 tail [expr {$xc + 1.5}] [mid [dict get $d even]] 0.8
            drop3 src [expr {$xc - 1.5}] [mid [dict get $d odd]] 0.8
        }
        B {
            drop1 VBT $xc [mid [dict get $d gate_top]]
            drop3 ref_drain [expr {$xc - 0.45}] [mid [dict get $d even]]
            drop3 ref_tail [expr {$xc + 0.45}] [mid [dict get $d odd]]
        }
        D {
            lassign [dict get $d ring] x1 y1 x2 y2
            rect viali [expr {$xc - 0.6}] [expr {$y1 - 0.085}] [expr {$xc + 0.6}] [expr {$y1 + 0.085}]
            rect metal1 [expr {$xc - 0.66}] [dict get $track ground] [expr {$xc + 0.66}] [mid [dict get $d gate_bottom]]
            via1 $xc [dict get $track ground] 0.8
            drop3 ground [expr {$xc - 0.5}] [mid [dict get $d even]]
            drop3 ground [expr {$xc + 0.5}] [mid [dict get $d odd]]
        }
    }
    set x [expr {$x + $width}]
}

# power-down switches and the src hold
set d [mos MTSW nfet 5 0.15 12 125.45 $y]
drop1 PDB 125.45 [mid [dict get $d gate_top]]
drop3 tail 124.45 [mid [dict get $d even]] 0.8
drop3 ground 126.45 [mid [dict get $d odd]] 0.8
tie [dict get $d ring] ground

set d [mos MTREFSW nfet 4 0.15 1 131.79 $y]
drop1 PDB 131.79 [mid [dict get $d gate_top]]
drop3 ref_tail 131.79 [mid [dict get $d even]]
drop3 ground 131.79 [mid [dict get $d odd]]
tie [dict get $d ring] ground

set d [mos MHOLD nfet 0.42 0.15 1 135.29 $y]
drop1 PD 135.29 [mid [dict get $d gate_top]]
lassign [dict get $d even] x1 y1 x2 y2
drop3 KSRC 135.05 [expr {$y2 - 0.24}]
lassign [dict get $d odd] x1 y1 x2 y2
drop3 src 135.53 [expr {$y1 + 0.24}]
tie [dict get $d ring] ground

# upper row: bias replica, filters, holds and the VBC switch
set base 37.5

mim cgate 28 28 1 1 12.0 [expr {$base + 2.4}]
rect metal4 25.94 [expr {$base + 0.24}] 26.46 [expr {$base + 3.1}]
via3 26.2 [expr {$base + 0.5}]
rect metal3 26.0 [dict get $track cg_gate] 26.4 [expr {$base + 0.5}]
via2 26.2 [dict get $track cg_gate]
dict lappend reach cg_gate 26.2
rect metal3 15.0 [dict get $track VSS] 15.4 [expr {$base + 2.8}]
via2 15.2 [dict get $track VSS]
dict lappend reach VSS 15.2

lassign [res RGF 0p35 22 44.0 [expr {$base + 13.645}]] bottom top
drop1 cg_gate 44.0 $bottom
via1 44.0 $top
drop3 VBG 44.0 $top

# narrow holds: the even strip leaves over the ring to the right
proc hold {name type x gate even odd body} {
    global base
    set half [expr {$type eq "pfet" ? 1.04 : 0.995}]
    set y [expr {$base + $half}]
    set d [mos $name $type 0.42 0.15 1 $x $y]
    drop1 $gate $x [mid [dict get $d gate_bottom]]
    lassign [dict get $d odd] x1 y1 x2 y2
    drop3 $odd [expr {$x + 0.24}] [expr {$y1 + 0.24}]
    lassign [dict get $d even] x1 y1 x2 y2
    rect metal2 $x1 [expr {$y2 - 0.48}] [expr {$x + 1.54}] $y2
    drop3 $even [expr {$x + 1.29}] [expr {$y2 - 0.24}]
    tie [dict get $d ring] $body
}
hold MGHOLD nfet 47.29 PD KGATE cg_gate VSS
hold MGHOLDP pfet 51.79 PDB KGATE cg_gate VDD

# wide single fingers: the top bar leaves over the ring to the right
proc single {name type w l x gate even odd body} {
    global base
    set half [expr {$w / 2.0 + ($type eq "pfet" ? 0.83 : 0.785)}]
    set y [expr {$base + $half}]
    set d [mos $name $type $w $l 1 $x $y]
    drop1 $gate $x [mid [dict get $d gate_bottom]]
    drop3 $odd $x [mid [dict get $d odd]]
    lassign [dict get $d even] x1 y1 x2 y2
    lassign [dict get $d ring] r1 - r2
    rect metal2 $x2 [expr {($y1 + $y2) / 2.0 - 0.24}] [expr {$r2 + 0.99}] [expr {($y1 + $y2) / 2.0 + 0.24}]
    drop3 $even [expr {$r2 + 0.75}] [mid [dict get $d even]]
    tie [dict get $d ring] $body
}
single MVCSW pfet 4 0.25 55.84 PD VDD vbc_top VDD

lassign [res RVBC 0p69 1.62 60.0 [expr {$base + 3.455}]] bottom top
drop1 VBC 60.0 $bottom
via1 60.0 $top
drop3 vbc_top 60.0 $top

single MVCK nfet 1 0.15 63.29 PD VBC VSS VSS

mim ccas 22 22 1 1 67.0 [expr {$base + 2.4}]
rect metal4 77.94 [expr {$base + 0.24}] 78.46 [expr {$base + 3.1}]
via3 78.2 [expr {$base + 0.5}]
rect metal3 78.0 [dict get $track VBC] 78.4 [expr {$base + 0.5}]
via2 78.2 [dict get $track VBC]
dict lappend reach VBC 78.2
rect metal3 70.0 [dict get $track VSS] 70.4 [expr {$base + 2.8}]
via2 70.2 [dict get $track VSS]
dict lappend reach VSS 70.2

# MGREP: its drain and gate both on VBG
set y [expr {$base + 3.285}]
set d [mos MGREP nfet 5 0.15 2 94.05 $y]
drop1 VBG 94.05 [mid [dict get $d gate_bottom]]
drop3 vbg_source 93.75 [mid [dict get $d even]]
lassign [dict get $d odd] x1 y1 x2 y2
rect metal2 $x2 [expr {($y1 + $y2) / 2.0 - 0.24}] 95.85 [expr {($y1 + $y2) / 2.0 + 0.24}]
drop3 VBG 95.6 [mid [dict get $d odd]]
tie [dict get $d ring] VSS

lassign [res RGSHIFT 0p35 12.4 98.0 [expr {$base + 8.845}]] bottom top
drop1 vbg_source 98.0 $bottom
via1 98.0 $top
drop3 vbg_tail 98.0 $top

single MGTAIL nfet 3.5 1 101.715 VBT vbg_tail vbg_switch VSS
single MGSW nfet 1 0.15 106.29 PDB VSS vbg_switch VSS

lassign [res RTF 0p35 10 109.5 [expr {$base + 7.645}]] bottom top
drop1 tail_gate 109.5 $bottom
via1 109.5 $top
drop3 VBT 109.5 $top

lassign [res RTDROP 0p35 4.4 112.5 [expr {$base + 4.845}]] bottom top
drop1 ref_drain 112.5 $bottom
via1 112.5 $top
drop3 VBT 112.5 $top


# RFIN pin at the corner, along both edges
box 0 0 5um [format %.3fum $cin_y]
label RFIN c metal3
port make

pin load 41.59 1.0
pin VBT 145.0 1.0
pin VBG 148.0 1.0
pin VBC 151.0 1.0
pin KSRC 142.0 1.0
pin KGATE 154.0 1.0
pin PD 157.0 1.0
pin PDB 160.0 1.0
pin VDD 165.5 5.0
pin VSS 173.5 5.0
via2 173.5 [dict get $track ground] 0.8
dict lappend reach ground 173.5

# tracks over the span of their drops
dict for {net xs} $reach {
    set ty [dict get $track $net]
    rect metal2 [expr {[tcl::mathfunc::min {*}$xs] - 0.45}] [expr {$ty - 0.2}] [expr {[tcl::mathfunc::max {*}$xs] + 0.45}] [expr {$ty + 0.2}]
}

# internal nets for the headroom bench
foreach net {src tail tail_gate cg_gate} {
    set x [expr {[tcl::mathfunc::min {*}[dict get $reach $net]] - 0.43}]
    box [format %.3fum $x] [format %.3fum [dict get $track $net]] [format %.3fum $x] [format %.3fum [dict get $track $net]]
    label $net c metal2
}
box 30um 13.5um 30um 13.5um
label cg_drain c metal2

writeall force
quit -noprompt
