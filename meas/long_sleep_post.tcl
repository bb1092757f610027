# Gain, wake-up delay and held levels after a 1 ms sleep

set here [file dirname [file normalize [info script]]]
source [file join $here raw.tcl]
source [file join $here burst.tcl]

set folder [kunara::raw::run_folder]
set vdd [expr {[info exists env(SIGNOFF_VDD)] ? $env(SIGNOFF_VDD) : 1.8}]
set plot [kunara::raw::plot [kunara::raw::read [file join $folder long_sleep.raw]] "Transient*"]
set times [kunara::raw::vector $plot time]
set out [kunara::raw::vector $plot v(rfout)]
set pd [kunara::raw::vector $plot v(pd)]
set incident [expr {sqrt(2.0 * 50.0 * 1e-7)}]
set period [expr {1.0 / 300e6}]
set level [expr {$vdd / 2}]

# the first enable settles from 300 to 400 ns; the one after the sleep is judged against it
set first [kunara::burst::wake -enable [list $times $pd] -output [list $times $out] -period $period \
    -settle {300e-9 400e-9} -level $level -edge fall -after 0]
set settled [dict get $first settled]
set later [kunara::burst::wake -enable [list $times $pd] -output [list $times $out] -period $period \
    -reference $settled -window 150e-9 -level $level -edge fall -after 1.0003e-3]
puts [format "gain_db = %.4f" [expr {20.0 * log10($settled / $incident)}]]
puts [format "wake_first_ns = %.3f" [expr {[dict get $first delay] * 1e9}]]
puts [format "wake_ms_ns = %.3f" [expr {[dict get $later delay] * 1e9}]]
if {[dict get $later unsettled]} {
    puts "note: the enable after the 1 ms sleep is outside 1 dB at the end of its 150 ns on"
}

# held nodes just before the late enable against their settled on-levels
set enable [dict get $first enable]
set on_from [expr {$enable + 400e-9 - 10 * $period}]
set on_to [expr {$enable + 400e-9}]
set before [expr {[dict get $later enable] - 1.5e-9}]
set windows [list [list [expr {$before - 20e-9}] $before]]
set largest 0.0
foreach {label error} [kunara::burst::held $plot $times $kunara::burst::held_nodes $on_from $on_to $windows] {
    set largest [expr {max($largest, abs($error))}]
    puts [format "held_%s_mv = %.2f" $label [expr {$error * 1e3}]]
}
puts [format "held_max_mv = %.2f" [expr {$largest * 1e3}]]
