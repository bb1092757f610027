# Gain and wake-up delay from the burst bench

set here [file dirname [file normalize [info script]]]
source [file join $here raw.tcl]
source [file join $here burst.tcl]

set folder [kunara::raw::run_folder]
set vdd [expr {[info exists env(SIGNOFF_VDD)] ? $env(SIGNOFF_VDD) : 1.8}]
set plot [kunara::raw::plot [kunara::raw::read [file join $folder burst.raw]] "Transient*"]
set times [kunara::raw::vector $plot time]
set out [kunara::raw::vector $plot v(rfout)]
set pd [kunara::raw::vector $plot v(pd)]

# the tone's incident amplitude: -40 dBm available from 50 ohm
set incident [expr {sqrt(2.0 * 50.0 * 1e-7)}]
set period [expr {1.0 / 300e6}]

# both enables; the settled amplitude is taken 300 to 400 ns after each
set first [kunara::burst::wake -enable [list $times $pd] -output [list $times $out] -period $period \
    -settle {300e-9 400e-9} -level [expr {$vdd / 2}] -edge fall -after 0]
set second [kunara::burst::wake -enable [list $times $pd] -output [list $times $out] -period $period \
    -settle {300e-9 400e-9} -level [expr {$vdd / 2}] -edge fall -after 1e-6]

puts [format "gain_db = %.4f" [expr {20.0 * log10([dict get $first settled] / $incident)}]]
puts [format "gain2_db = %.4f" [expr {20.0 * log10([dict get $second settled] / $incident)}]]
puts [format "wake1_ns = %.3f" [expr {[dict get $first delay] * 1e9}]]
puts [format "wake2_ns = %.3f" [expr {[dict get $second delay] * 1e9}]]
puts [format "wake_ns = %.3f" [expr {max([dict get $first delay], [dict get $second delay]) * 1e9}]]

# held nodes just before the second enable, against their levels while on (a mean over cycles)
set enable2 [expr {[dict get $second enable]}]
set worst 0.0
foreach {label node} {load v(xdut.load) src v(xdut.xcg.src) srcf v(xdut.xbuf.srcf) gate v(xdut.xbuf.gate) vbf v(xdut.vbf)} {
    set values [kunara::raw::vector $plot $node]
    set on [kunara::burst::mean $times $values [expr {420e-9 - 10 * $period}] 419e-9]
    set held [kunara::burst::mean $times $values [expr {$enable2 - 5e-9}] [expr {$enable2 - 1e-9}]]
    set error [expr {($held - $on) * 1e3}]
    set worst [expr {max($worst, abs($error))}]
    puts [format "held_%s_mv = %.2f" $label $error]
}
puts [format "held_max_mv = %.2f" $worst]
