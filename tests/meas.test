# Raw file, S-parameter and worst-corner cases

source [file join [file dirname [file normalize [info script]]] common.tcl]

set scratch [run_case pad6db.sp]
set twoport [run_case twoport.sp]

# S-parameters of a T network between 50 ohm ports, worked out by hand
proc pad_expected {ra rb rc} {
    set shunt [expr {$rb * ($rc + 50.0) / ($rb + $rc + 50.0)}]
    set zin [expr {$ra + $shunt}]
    set s11 [expr {($zin - 50.0) / ($zin + 50.0)}]
    set s21 [expr {$zin / ($zin + 50.0) * $shunt / $zin * 50.0 / ($rc + 50.0) * 2.0}]
    list $s11 $s21
}

proc measured {folder name prefix} {
    set forward [kunara::raw::plot [kunara::raw::read [file join $folder ${name}_forward.raw]] "AC*"]
    set reverse [kunara::raw::plot [kunara::raw::read [file join $folder ${name}_reverse.raw]] "AC*"]
    kunara::rf::sparams [kunara::raw::vector $forward ${prefix}1f] [kunara::raw::vector $forward ${prefix}2f] \
        [kunara::raw::vector $reverse ${prefix}1r] [kunara::raw::vector $reverse ${prefix}2r]
}

proc pad_measured {prefix} {
    global scratch
    measured $scratch pad $prefix
}

# S-parameters of a two-port from its admittances, with 50 ohm ports: S = (1 - 50 Y)(1 + 50 Y)^-1
proc twoport_expected {y11 y12 y21 y22} {
    lassign [list [expr {1 - 50 * $y11}] [expr {-50 * $y12}] [expr {-50 * $y21}] [expr {1 - 50 * $y22}]] a b c d
    lassign [list [expr {1 + 50 * $y11}] [expr {50 * $y12}] [expr {50 * $y21}] [expr {1 + 50 * $y22}]] e f g h
    set det [expr {$e * $h - $f * $g}]
    lassign [list [expr {$h / $det}] [expr {-$f / $det}] [expr {-$g / $det}] [expr {$e / $det}]] p q r u
    dict create s11 [expr {$a * $p + $b * $r}] s12 [expr {$a * $q + $b * $u}] \
        s21 [expr {$c * $p + $d * $r}] s22 [expr {$c * $q + $d * $u}]
}

test pad-s21 {a matched 6 dB pad reads its S21 of -6.0 dB both ways} -body {
    set s [pad_measured v]
    set expected [expr {20 * log10([lindex [pad_expected 16.61 66.93 16.61] 1])}]
    list [near [kunara::rf::db [lindex [dict get $s s21] 0]] $expected 0.002] \
         [near [kunara::rf::db [lindex [dict get $s s12] end]] $expected 0.002] [near $expected -6.0 0.01]
} -result {1 1 1}

test pad-s11 {a matched 6 dB pad reads an S11 below -40 dB} -body {
    set s [pad_measured v]
    expr {[kunara::rf::db [lindex [dict get $s s11] 0]] < -40 && [kunara::rf::db [lindex [dict get $s s22] 0]] < -40}
} -result 1

test pad-unmatched {an unmatched pad reads its known signed S11 and S21} -body {
    set s [pad_measured u]
    lassign [pad_expected 40 60 5] s11 s21
    lassign [pad_expected 5 60 40] s22 s12
    list [near [lindex [dict get $s s11] 2 0] $s11 1e-4] [near [lindex [dict get $s s21] 2 0] $s21 1e-4] \
         [near [lindex [dict get $s s22] 2 0] $s22 1e-4] [near [lindex [dict get $s s12] 2 0] $s12 1e-4] \
         [expr {$s11 > 0.1 && $s22 < -0.05}]
} -result {1 1 1 1 1}

test k-stable {the matched pad is unconditionally stable, K = 2.125} -body {
    lassign [kunara::rf::rollett {0 0} {0.5 0} {0.5 0} {0 0}] k delta
    list [near $k 2.125 1e-9] [near $delta 0.25 1e-9]
} -result {1 1}

test k-stable-measured {the measured pad falls above K = 1, at its K of 2.116} -body {
    set s [pad_measured v]
    lassign [kunara::rf::rollett [lindex [dict get $s s11] 0] [lindex [dict get $s s21] 0] \
        [lindex [dict get $s s12] 0] [lindex [dict get $s s22] 0]] k
    set gain [lindex [pad_expected 16.61 66.93 16.61] 1]
    near $k [expr {(1 + $gain ** 4) / (2 * $gain ** 2)}] 1e-3
} -result 1

test twoport-direction {a non-reciprocal two-port reads its own S21 and S12, not each other's} -body {
    set s [measured $twoport twoport v]
    set expected [twoport_expected 0.025 0.002 0.1 [expr {1 / 60.0}]]
    set found {}
    foreach name {s11 s21 s12 s22} {
        lassign [lindex [dict get $s $name] 0] real imaginary
        lappend found [expr {[near $real [dict get $expected $name] 1e-6] && abs($imaginary) < 1e-9}]
    }
    lappend found [expr {[dict get $expected s21] < -1.0 && abs([dict get $expected s12]) < 0.1}]
} -result {1 1 1 1 1}

test at-log {a value between points is interpolated on a log frequency axis} -body {
    list [near [kunara::rf::at {100e6 200e6 400e6 800e6} {4 10 20 26} 300e6] [expr {10 + 10 * log(1.5) / log(2)}] 1e-9] \
         [kunara::rf::at {100e6 200e6 400e6 800e6} {4 10 20 26} 400e6]
} -result {1 20}

test at-outside {a frequency outside the sweep fails} -body {
    kunara::rf::at {100e6 200e6 400e6} {4 10 20} 500e6
} -returnCodes error -match glob -result {*outside the sweep}

test extreme-band {the worst value inside a band includes its edges and ignores points outside} -body {
    set frequencies {50e6 100e6 300e6 600e6 700e6}
    list [kunara::rf::extreme $frequencies {-3 -12 -20 -11 -2} 100e6 600e6 max] \
         [kunara::rf::extreme $frequencies {-3 -9 -20 -11 -2} 100e6 600e6 max] \
         [kunara::rf::extreme $frequencies {0.5 3 2 1.5 0.2} 100e6 600e6 min]
} -result {{-11 600e6} {-9 100e6} {1.5 600e6}}

test band-min {the least gain over a band counts its interpolated ends and no point outside it} -body {
    set frequencies {25e6 100e6 300e6 700e6}
    lassign [kunara::rf::band_min $frequencies {6 14 16 10} 50e6 600e6] low low_at
    list [near $low 10.0 1e-9] $low_at \
         [kunara::rf::band_min $frequencies {13 9 16 14} 50e6 600e6] \
         [near [lindex [kunara::rf::band_min $frequencies {20 18 16 4} 50e6 600e6] 0] [expr {16 - 12 * log(2) / log(7.0 / 3)}] 1e-9]
} -result {1 50e6 {9 100e6} 1}

test k-unstable {a two-port with too much feedback falls below K = 1} -body {
    # S11 = S22 = 0.6, S21 = 2, S12 = 0.2: delta = 0.36 - 0.4 = -0.04, K = (1 - 0.72 + 0.0016) / 0.8
    lassign [kunara::rf::rollett {0.6 0} {2 0} {0.2 0} {0.6 0}] k delta
    list [near $k 0.352 1e-9] [near $delta 0.04 1e-9]
} -result {1 1}

test k-near-one {a two-port just above K = 1 and its mirror image just below} -body {
    # S21 S12 = 0.25 j: K = (1 - 0.25 - 0.25 + |0.25 - 0.25 j|^2) / 0.5 = 1.25; with S21 doubled K halves and more
    set above [lindex [kunara::rf::rollett {0.5 0} {0 0.5} {0.5 0} {0.5 0}] 0]
    set below [lindex [kunara::rf::rollett {0.5 0} {0 1.0} {0.5 0} {0.5 0}] 0]
    list [near $above 1.25 1e-9] [expr {$below < 1.0}]
} -result {1 1}

test edges {the -3 dB edges of a known band-pass are found from its peak} -body {
    # first-order high-pass at 20 MHz times first-order low-pass at 700 MHz: the peak is 14.755 dB
    # at 118.3 MHz, and the curve crosses 11.755 dB at 18.989 and 737.28 MHz
    set frequencies {}
    set gains {}
    for {set i 0} {$i <= 400} {incr i} {
        set f [expr {1e6 * 10 ** ($i / 100.0)}]
        lappend frequencies $f
        set high [expr {($f / 20e6) / sqrt(1 + ($f / 20e6) ** 2)}]
        set low [expr {1 / sqrt(1 + ($f / 700e6) ** 2)}]
        lappend gains [expr {20 * log10($high * $low) + 15.0}]
    }
    set band [kunara::rf::edges $frequencies $gains]
    list [near [expr {[dict get $band low_hz] / 1e6}] 18.989 0.05] [near [expr {[dict get $band high_hz] / 1e6}] 737.28 1] \
         [near [dict get $band peak_db] 14.755 0.01]
} -result {1 1 1}

test worst-min {the worst of unequal values under a minimum limit, in either order} -body {
    list [kunara::pick::worst {tt 14.2 ss 12.6 ff 15.1} min] [kunara::pick::worst {ff 15.1 ss 12.6 tt 14.2} min]
} -result {{ss 12.6} {ss 12.6}}

test worst-max {the worst of unequal values under a maximum limit, in either order} -body {
    list [kunara::pick::worst {tt -14.0 ss -11.5 ff -12.9} max] [kunara::pick::worst {ff -12.9 ss -11.5 tt -14.0} max]
} -result {{ss -11.5} {ss -11.5}}

test raw-empty {an empty raw file fails} -body {
    kunara::raw::read [file join $cases empty.txt]
} -returnCodes error -match glob -result {*is empty}

test raw-garbled {a raw file with a garbled value fails} -body {
    kunara::raw::read [file join $cases garbled_values.txt]
} -returnCodes error -match glob -result {*is no number}

test raw-cut {a binary raw file cut short fails} -body {
    kunara::raw::read [file join $cases cut_binary.txt]
} -returnCodes error -match glob -result {*cut short*}

test raw-missing {a missing raw file fails} -body {
    kunara::raw::read [file join $cases no_such_file.raw]
} -returnCodes error -match glob -result {*does not exist}

test raw-both {the binary and the ASCII file of one sweep read alike} -body {
    set forward [kunara::raw::plot [kunara::raw::read [file join $scratch pad_forward.raw]] "AC*"]
    set reverse [kunara::raw::plot [kunara::raw::read [file join $scratch pad_reverse.raw]] "AC*"]
    list [dict get $forward points] [dict get $reverse points] \
         [near [lindex [kunara::raw::vector $forward frequency] 0 0] [lindex [kunara::raw::vector $reverse frequency] 0 0] 1e-3]
} -result {16 16 1}

file delete -force $scratch $twoport
cleanupTests
