# Gain, wake-up delays, held levels and the output step from the burst bench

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
set level [expr {$vdd / 2}]
set on_time 150e-9

# the first enable, after the infinite sleep, settles from 300 to 400 ns
set first [kunara::burst::wake -enable [list $times $pd] -output [list $times $out] -period $period \
    -settle {300e-9 400e-9} -level $level -edge fall -after 0]
set settled [dict get $first settled]
puts [format "gain_db = %.4f" [expr {20.0 * log10($settled / $incident)}]]
puts [format "wake_first_ns = %.3f" [expr {[dict get $first delay] * 1e9}]]

# each later enable, judged against the first's settled amplitude over its 150 ns on
set bursts [dict create first $first]
set worst [dict get $first delay]
foreach {label sleep_start} {s10 420e-9 s40 580e-9 s100 770e-9 s300 1020e-9 s1000 1470e-9} {
    set burst [kunara::burst::wake -enable [list $times $pd] -output [list $times $out] -period $period \
        -reference $settled -window $on_time -level $level -edge fall -after [expr {$sleep_start + 2e-9}]]
    dict set bursts $label $burst
    puts [format "wake_%s_ns = %.3f" $label [expr {[dict get $burst delay] * 1e9}]]
    if {[dict get $burst unsettled]} {
        puts "note: the enable after sleep $label is outside 1 dB at the end of its $on_time s on"
    }
    set worst [expr {max($worst, [dict get $burst delay])}]
}
puts [format "wake_ns = %.3f" [expr {$worst * 1e9}]]

# output step at each enable: per-cycle mean against the first enable's settled mean
set enable [dict get $first enable]
set settled_mean [kunara::burst::mean $times $out [expr {$enable + 300e-9}] [expr {$enable + 400e-9}]]
set up 0.0
set down 0.0
dict for {label burst} $bursts {
    set start [dict get $burst enable]
    set stop [expr {$start + ($label eq "first" ? 300e-9 : $on_time)}]
    foreach cycle [kunara::burst::offsets $times $out $period $start $stop] {
        set step [expr {[lindex $cycle 2] - $settled_mean}]
        set up [expr {max($up, $step)}]
        set down [expr {min($down, $step)}]
    }
}
puts [format "rfout_step_up_mv = %.2f" [expr {$up * 1e3}]]
puts [format "rfout_step_down_mv = %.2f" [expr {$down * 1e3}]]

# held nodes against their settled on-levels: at t = 0 (the infinite sleep) and just before each
# later enable
set on_from [expr {$enable + 400e-9 - 10 * $period}]
set on_to [expr {$enable + 400e-9}]
set sleeps [list 0.0]
dict for {label burst} $bursts {
    if {$label ne "first"} {
        lappend sleeps [expr {[dict get $burst enable] - 1.5e-9}]
    }
}
set windows [lmap sleep $sleeps {expr {$sleep == 0.0 ? {} : [list [expr {$sleep - 1e-9}] $sleep]}}]
set largest 0.0
foreach {label error} [kunara::burst::held $plot $times $kunara::burst::held_nodes $on_from $on_to $windows] {
    set largest [expr {max($largest, abs($error))}]
    puts [format "held_%s_mv = %.2f" $label [expr {$error * 1e3}]]
}
puts [format "held_max_mv = %.2f" [expr {$largest * 1e3}]]
