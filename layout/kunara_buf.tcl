# Kunara output buffer layout

source fingers.tcl
source straps.tcl
file delete -force kunara_buf.mag
load kunara_buf

# metal2 tracks: one channel below the device row and one above it
set track [dict create nkr 2.0 nfr 3.2 KSRCF 4.4 dmb 5.8 nsk 7.2 ground 8.6 \
    PD 18.3 PDB 19.5 gate 20.7 gsk 21.9 nfs 23.1 VBK 24.3 VBF 25.5 VSS 26.7 VDD 28.1 srcf 29.9]
set track_width [dict create dmb 1.0 nsk 1.0 ground 1.0 VDD 1.0 srcf 1.6]
set reach [dict create]

units microns

# CC, one unit at the lower left, bottom plate on load
set cc_y 0.5
mim cc 30 30 1 1 0 $cc_y

# take the top plate over the unit's top edge, above the bottom plate's contact column, and down
# to the gate track beside the unit
rect metal4 15.67 [expr {$cc_y + 29.4}] 16.19 [expr {$cc_y + 31.2}]
rect metal4 15.67 [expr {$cc_y + 30.7}] 36.76 [expr {$cc_y + 31.2}]
rect metal4 36.24 [dict get $track gate] 36.76 [expr {$cc_y + 31.2}]
via3 36.5 [dict get $track gate]
via2 36.5 [dict get $track gate]
dict lappend reach gate 36.5

# device row
set y 13.5
set srcf_columns {}

# MB, the follower
set xc 99.67
set d [mos MB nfet 5 0.15 40 $xc $y]
drop1 gate $xc [mid [dict get $d gate_top]]
foreach offset {-6 0 6} {
    set x [expr {$xc + $offset}]
    drop3 srcf $x [mid [dict get $d even]] 0.8
    drop3 dmb $x [mid [dict get $d odd]] 0.8
    lappend srcf_columns $x
}
tie [dict get $d ring] ground

# MBSW, the power-down switch in MB's drain
set xc 139.87
set d [mos MBSW pfet 5 0.25 98 $xc $y]
drop1 PD $xc [mid [dict get $d gate_top]]
foreach offset {-22 -11 0 11 22} {
    set x [expr {$xc + $offset}]
    drop3 VDD $x [mid [dict get $d even]] 0.8
    drop3 dmb $x [mid [dict get $d odd]] 0.8
}
tie [dict get $d ring] VDD

# MSK, the follower's current sink
set xc 192.07
set d [mos MSK nfet 6 0.25 80 $xc $y]
drop1 gsk $xc [mid [dict get $d gate_top]]
foreach offset {-16 -8 0 8 16} {
    set x [expr {$xc + $offset}]
    drop3 srcf $x [mid [dict get $d even]] 0.8
    drop3 nsk $x [mid [dict get $d odd]] 0.8
    lappend srcf_columns $x
}
tie [dict get $d ring] ground

# MKR, MSK's reference
set xc 216.35
set d [mos MKR nfet 6 0.25 1 $xc $y]
drop1 VBK $xc [mid [dict get $d gate_top]]
drop3 VBK $xc [mid [dict get $d even]]
drop3 nkr $xc [mid [dict get $d odd]]
tie [dict get $d ring] ground

# MSKSW, MSK's power-down switch
set xc 231.55
set d [mos MSKSW nfet 5 0.15 48 $xc $y]
drop1 PDB $xc [mid [dict get $d gate_top]]
foreach offset {-9 -3 3 9} {
    drop3 nsk [expr {$xc + $offset}] [mid [dict get $d even]] 0.8
}
foreach offset {-6 0 6} {
    drop3 ground [expr {$xc + $offset}] [mid [dict get $d odd]] 0.8
}
tie [dict get $d ring] ground

# single fingers: gate up, even strip up, odd strip down
proc single {name w x gate even odd} {
    global y
    set d [mos $name nfet $w 0.15 1 $x $y]
    drop1 $gate $x [mid [dict get $d gate_top]]
    drop3 $even $x [mid [dict get $d even]]
    drop3 $odd $x [mid [dict get $d odd]]
    tie [dict get $d ring] ground
}
single MKRSW 3 246.12 PDB VSS nkr
single MBR 2.5 248.74 VBF VBF nfr
single RFSW 4 251.36 PDB nfs ground

# HS holds srcf in power-down; its narrow finger leaves on stubs
set xc 254.5
set d [mos HS nfet 0.42 0.15 1 $xc $y]
drop1 PD $xc [mid [dict get $d gate_top]]
lassign [dict get $d even] x1 y1 x2 y2
drop3 srcf [expr {$xc - 0.24}] [expr {$y2 - 0.24}]
lassign [dict get $d odd] x1 y1 x2 y2
drop3 KSRCF [expr {$xc + 0.24}] [expr {$y1 + 0.24}]
tie [dict get $d ring] ground

# resistors with their bottom heads just above the lower channel
lassign [res RB 0p69 15.5 259.0 19.25] bottom top
drop1 VBF 259.0 $top
via1 259.0 $bottom
drop3 gate 259.0 $bottom

lassign [res RKF 0p35 9 262.5 16.0] bottom top
drop1 VBK 262.5 $top
via1 262.5 $bottom
drop3 gsk 262.5 $bottom

lassign [res RF 0p69 4.17 266.0 13.585] bottom top
drop1 nfs 266.0 $top
via1 266.0 $bottom
drop3 nfr 266.0 $bottom

# COUT, 12 columns of 9 units above the devices
set cout_y 35.6
mim cout 30 30 12 9 0 [expr {$cout_y - 0.8}]

# join the columns' bottom plates on metal3
for {set i 0} {$i < 11} {incr i} {
    set x [expr {0.2 + $i * 33.06}]
    rect metal3 [expr {$x + 31.6}] [expr {$cout_y - 0.2}] [expr {$x + 32.9}] [expr {$cout_y + 8 * 31.6 + 30.2}]
}

# join the top plates on a metal4 bar below the array
for {set i 0} {$i < 12} {incr i} {
    set x [expr {0.2 + $i * 33.06 + 15}]
    rect metal4 [expr {$x - 0.26}] [expr {$cout_y - 3.2}] [expr {$x + 0.26}] [expr {$cout_y - 0.7}]
}
rect metal4 14.94 [expr {$cout_y - 3.2}] [expr {$x + 0.26}] [expr {$cout_y - 1.2}]

# carry the follower's current on the bar as well as on the srcf track
foreach x $srcf_columns {
    via3 $x [dict get $track srcf]
    rect metal4 [expr {$x - 0.26}] [dict get $track srcf] [expr {$x + 0.26}] [expr {$cout_y - 3.2}]
}

# RFOUT strip from the bottom plates to both edges
set right 395.52
rect metal3 [expr {$right - 5}] 0 $right [expr {$cout_y + 1}]


# load is CC's bottom plate, straight below it
rect metal3 13.0 0 18.0 [expr {$cc_y + 0.1}]
box 13um 0 18um 1.5um
label load c metal3
port make

pin VBF 272.0 1.0
pin VBK 275.0 1.0
pin KSRCF 278.0 1.0
pin PD 281.0 1.0
pin PDB 284.0 1.0
pin VDD 289.5 5.0
pin VSS 297.5 5.0
via2 297.5 [dict get $track ground] 0.8
dict lappend reach ground 297.5

# RFOUT pin at the corner, along both edges
box [format %.3fum [expr {$right - 5}]] 0 [format %.3fum $right] [format %.3fum $cout_y]
label RFOUT c metal3
port make

# tracks over the span of their drops
dict for {net xs} $reach {
    set ty [dict get $track $net]
    set half [expr {[dict exists $track_width $net] ? [dict get $track_width $net] / 2.0 : 0.2}]
    rect metal2 [expr {[tcl::mathfunc::min {*}$xs] - 0.45}] [expr {$ty - $half}] [expr {[tcl::mathfunc::max {*}$xs] + 0.45}] [expr {$ty + $half}]
}

# internal nets for the headroom bench
foreach net {gate srcf dmb nsk gsk} {
    set x [expr {[tcl::mathfunc::min {*}[dict get $reach $net]] - 0.43}]
    box [format %.3fum $x] [format %.3fum [dict get $track $net]] [format %.3fum $x] [format %.3fum [dict get $track $net]]
    label $net c metal2
}

writeall force
quit -noprompt
