# Measurement code cases

package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
foreach part {raw rf burst pick} {
    source [file join $root meas $part.tcl]
}

# run the pad deck once in a scratch folder
set scratch [file join [tcltest::temporaryDirectory] kunara_meas_cases]
file delete -force $scratch
file mkdir $scratch
file copy [file join $cases pad6db.sp] $scratch
set here [pwd]
cd $scratch
set status [catch {exec ngspice -b pad6db.sp 2>@1} output]
cd $here
if {$status || ![file exists [file join $scratch pad_forward.raw]]} {
    error "ngspice did not run the pad case: $output"
}

# S-parameters of a T network between 50 ohm ports, worked out by hand
proc pad_expected {ra rb rc} {
    set shunt [expr {$rb * ($rc + 50.0) / ($rb + $rc + 50.0)}]
    set zin [expr {$ra + $shunt}]
    set s11 [expr {($zin - 50.0) / ($zin + 50.0)}]
    set s21 [expr {$zin / ($zin + 50.0) * $shunt / $zin * 50.0 / ($rc + 50.0) * 2.0}]
    list $s11 $s21
}

proc pad_measured {first second} {
    global scratch
    set forward [kunara::raw::plot [kunara::raw::read [file join $scratch pad_forward.raw]] "AC*"]
    set reverse [kunara::raw::plot [kunara::raw::read [file join $scratch pad_reverse.raw]] "AC*"]
    kunara::rf::sparams [kunara::raw::vector $forward ${first}1f] [kunara::raw::vector $forward ${first}2f] \
        [kunara::raw::vector $reverse ${first}1r] [kunara::raw::vector $reverse ${first}2r]
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

test pad-s21 {a matched 6 dB pad reads its S21 of -6.0 dB both ways} -body {
    set s [pad_measured v {}]
    set expected [expr {20 * log10([lindex [pad_expected 16.61 66.93 16.61] 1])}]
    list [near [kunara::rf::db [lindex [dict get $s s21] 0]] $expected 0.002] \
         [near [kunara::rf::db [lindex [dict get $s s12] end]] $expected 0.002] [near $expected -6.0 0.01]
} -result {1 1 1}

test pad-s11 {a matched 6 dB pad reads an S11 below -40 dB} -body {
    set s [pad_measured v {}]
    expr {[kunara::rf::db [lindex [dict get $s s11] 0]] < -40 && [kunara::rf::db [lindex [dict get $s s22] 0]] < -40}
} -result 1

test pad-unmatched {an unmatched pad reads its known signed S11 and S21} -body {
    set s [pad_measured u {}]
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

test k-stable-measured {the measured pad falls above K = 1} -body {
    set s [pad_measured v {}]
    lassign [kunara::rf::rollett [lindex [dict get $s s11] 0] [lindex [dict get $s s21] 0] \
        [lindex [dict get $s s12] 0] [lindex [dict get $s s22] 0]] k
    expr {$k > 2.0 && $k < 2.25}
} -result 1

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

# a synthetic burst: PD falls at 20 ns with a 1 ns edge, the tone is at 0.3 of its final
# amplitude until 56.8 ns after PD's 50% point, so the last cycle outside 1 dB ends 17 periods after it
proc synthetic_burst {} {
    set period [expr {1.0 / 300e6}]
    set enable 20.5e-9
    set times {}
    set pd {}
    set out {}
    for {set i 0} {$i <= 40000} {incr i} {
        set t [expr {$i * 10e-12}]
        lappend times $t
        lappend pd [expr {$t < 20e-9 ? 1.8 : ($t < 21e-9 ? 1.8 * (21e-9 - $t) / 1e-9 : 0.0)}]
        set amplitude [expr {$t < $enable + 56.8e-9 ? 0.3e-3 : 1e-3}]
        lappend out [expr {0.5 + $amplitude * sin(2 * acos(-1) * ($t - $enable) / $period)}]
    }
    list $times $pd $out $period
}

test wake-known {the synthetic burst gives its known wake-up delay of 17 periods} -body {
    lassign [synthetic_burst] times pd out period
    set found [kunara::burst::wake -enable [list $times $pd] -output [list $times $out] -period $period \
        -settle {200e-9 350e-9} -level 0.9]
    list [near [dict get $found delay] [expr {17 * $period}] 1e-12] [near [dict get $found settled] 1e-3 2e-6]
} -result {1 1}

test wake-order {the two inputs given in the other order give the same delay} -body {
    lassign [synthetic_burst] times pd out period
    set first [kunara::burst::wake -output [list $times $out] -enable [list $times $pd] -level 0.9 \
        -settle {200e-9 350e-9} -period $period]
    near [dict get $first delay] [expr {17 * $period}] 1e-12
} -result 1

test wake-edge {a rising edge that the burst does not have is an error, not a delay} -body {
    lassign [synthetic_burst] times pd out period
    kunara::burst::wake -enable [list $times $pd] -output [list $times $out] -period $period \
        -settle {200e-9 350e-9} -level 0.9 -edge rise
} -returnCodes error -match glob -result {no rise crossing*}

test mean-window {the mean over whole cycles of the synthetic burst is its 0.5 V offset} -body {
    lassign [synthetic_burst] times pd out period
    near [kunara::burst::mean $times $out 200e-9 [expr {200e-9 + 30 * $period}]] 0.5 1e-5
} -result 1

test mean-empty {a window with no sample fails} -body {
    kunara::burst::mean {0 1e-9 2e-9} {0 1 2} 5e-9 6e-9
} -returnCodes error -match glob -result {no sample lies*}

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

file delete -force $scratch
cleanupTests
