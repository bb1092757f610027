# Band-edge ratio of the technique row

source [file join [file dirname [file normalize [info script]]] common.tcl]

# one-pole low-pass with a high-pass at 2 MHz, in dB, on a log grid from 1 MHz to 10 GHz
proc bandpass {f_low f_high} {
    set frequencies {}
    set gains {}
    for {set i 0} {$i <= 400} {incr i} {
        set f [expr {1e6 * 10 ** ($i / 100.0)}]
        set high [expr {($f / $f_low) ** 2 / (1 + ($f / $f_low) ** 2)}]
        set low [expr {1 / (1 + ($f / $f_high) ** 2)}]
        lappend frequencies $f
        lappend gains [expr {17 + 10 * log10($high * $low)}]
    }
    list $frequencies $gains
}

test technique-ratio {edges at 1 GHz and 800 MHz give a ratio of 1.25, on over off} -body {
    lassign [bandpass 2e6 1e9] frequencies on
    lassign [bandpass 2e6 800e6] -> off
    set result [kunara::technique::ratio $frequencies $on $off]
    list [near [dict get $result ratio] 1.25 0.005] [near [dict get $result high_on_hz] 1e9 5e6] \
         [near [dict get $result high_off_hz] 800e6 4e6]
} -result {1 1 1}

test technique-order {the curves given the other way round give 0.8, so a swap cannot pass} -body {
    lassign [bandpass 2e6 1e9] frequencies on
    lassign [bandpass 2e6 800e6] -> off
    near [dict get [kunara::technique::ratio $frequencies $off $on] ratio] 0.8 0.004
} -result 1

test technique-no-edge {a curve that never falls 3 dB at the top of the sweep fails} -body {
    lassign [bandpass 2e6 1e9] frequencies on
    lassign [bandpass 2e6 100e9] -> flat
    kunara::technique::ratio $frequencies $on $flat
} -returnCodes error -match glob -result {*never falls*}

cleanupTests
