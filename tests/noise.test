# Noise figure cases

source [file join [file dirname [file normalize [info script]]] common.tcl]

set scratch [run_case pad_noise.sp]

proc pad_noise {} {
    global scratch
    set plot [kunara::raw::plot [kunara::raw::read [file join $scratch pad_noise.raw]] "Noise Spectral*"]
    set densities [dict create]
    foreach name [dict get $plot names] {
        dict set densities $name [lindex [kunara::raw::vector $plot $name] 0]
    }
    return $densities
}

# loss of the matched pad from its resistors, between 50 ohm ports
proc pad_loss_db {ra rb rc} {
    set shunt [expr {$rb * ($rc + 50.0) / ($rb + $rc + 50.0)}]
    set input [expr {$ra + $shunt}]
    set gain [expr {$input / ($input + 50.0) * $shunt / $input * 50.0 / ($rc + 50.0) * 2.0}]
    expr {-20.0 * log10($gain)}
}

test nf-pad {a matched pad at 290 K has a noise figure equal to its loss} -body {
    set loss [pad_loss_db 16.61 66.93 16.61]
    set nf [dict get [kunara::noise::figure [pad_noise] 50.0] nf_db]
    list [near $nf $loss 0.01] [near $loss 6.0 0.02]
} -result {1 1}

test nf-reference {a reference at twice 290 K reads the pad 2 dB low, so the reference matters} -body {
    set nf [dict get [kunara::noise::figure [pad_noise] 50.0 580.0] nf_db]
    near $nf [expr {10 * log10(1 + (10 ** 0.6 - 1) / 2)}] 0.01
} -result 1

test nf-parts {the pad's resistors are its only parts, and they add up to F - 1} -body {
    set result [kunara::noise::figure [pad_noise] 50.0]
    set sum 0.0
    foreach {name part} [dict get $result parts] {
        set sum [expr {$sum + $part}]
    }
    list [lsort [dict keys [dict get $result parts]]] [near [expr {1 + $sum}] [expr {10 ** ([dict get $result nf_db] / 10)}] 1e-6]
} -result {{onoise_ra onoise_rb onoise_rc} 1}

test nf-missing {a noise run without its input-referred spectrum fails} -body {
    kunara::noise::figure [dict remove [pad_noise] inoise_spectrum] 50.0
} -returnCodes error -match glob -result {*lists no inoise_spectrum}

file delete -force $scratch
cleanupTests
