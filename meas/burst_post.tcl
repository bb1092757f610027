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

# each enable: after an infinite sleep, a 40 ns one and a 1 us one
set bursts {}
foreach {label after} {first 0 short 440e-9 long 1.5e-6} {
    set burst [kunara::burst::wake -enable [list $times $pd] -output [list $times $out] -period $period \
        -settle {300e-9 400e-9} -level [expr {$vdd / 2}] -edge fall -after $after]
    dict set bursts $label $burst
}
puts [format "gain_db = %.4f" [expr {20.0 * log10([dict get $bursts first settled] / $incident)}]]
set worst 0.0
foreach label {first short long} {
    set delay [dict get $bursts $label delay]
    puts [format "wake_%s_ns = %.3f" $label [expr {$delay * 1e9}]]
    set worst [expr {max($worst, $delay)}]
}
puts [format "wake_ns = %.3f" [expr {$worst * 1e9}]]

# output step at each enable: per-cycle mean against the settled mean
set up 0.0
set down 0.0
dict for {label burst} $bursts {
    set enable [dict get $burst enable]
    set settled [kunara::burst::mean $times $out [expr {$enable + 300e-9}] [expr {$enable + 400e-9}]]
    foreach cycle [kunara::burst::offsets $times $out $period $enable [expr {$enable + 300e-9}]] {
        set step [expr {[lindex $cycle 2] - $settled}]
        set up [expr {max($up, $step)}]
        set down [expr {min($down, $step)}]
    }
}
puts [format "rfout_step_up_mv = %.2f" [expr {$up * 1e3}]]
puts [format "rfout_step_down_mv = %.2f" [expr {$down * 1e3}]]

# held nodes against their on-levels: at t = 0 (an infinite sleep) and before each later enable
set sleeps [list 0.0 [expr {[dict get $bursts short enable] - 5e-9}] [expr {[dict get $bursts long enable] - 5e-9}]]
set before [list 420e-9 420e-9 865e-9]
set largest 0.0
foreach {label node} {load v(xdut.load) src v(xdut.xcg_src) cg_gate v(xdut.xcg_cg_gate) srcf v(xdut.xbuf_srcf) \
        gate v(xdut.xbuf_gate) vbf v(xdut.vbf) vbq v(xdut.vbq) x v(xdut.xai_x) y v(xdut.xai_y)} {
    set values [kunara::raw::vector $plot $node]
    set error 0.0
    foreach sleep $sleeps end $before {
        set on [kunara::burst::mean $times $values [expr {$end - 10 * $period}] $end]
        if {$sleep == 0.0} {
            set held [lindex $values 0]
        } else {
            set held [kunara::burst::mean $times $values $sleep [expr {$sleep + 4e-9}]]
        }
        if {abs($held - $on) > abs($error)} {
            set error [expr {$held - $on}]
        }
    }
    set largest [expr {max($largest, abs($error))}]
    puts [format "held_%s_mv = %.2f" $label [expr {$error * 1e3}]]
}
puts [format "held_max_mv = %.2f" [expr {$largest * 1e3}]]
