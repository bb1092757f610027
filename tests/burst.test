# Burst and wake-up cases

source [file join [file dirname [file normalize [info script]]] common.tcl]

# A synthetic burst: PD falls at 20 ns with a 1 ns edge, the tone is at 0.3 of its final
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

# PD's level at time t for a list of {fall rise fall ...} edge starts, each edge 1 ns long
proc pd_level {t edges} {
    set level 1.8
    set high 1
    foreach edge $edges {
        if {$t < $edge} {
            break
        }
        set share [expr {min(1.0, ($t - $edge) / 1e-9)}]
        set level [expr {$high ? 1.8 * (1 - $share) : 1.8 * $share}]
        set high [expr {!$high}]
    }
    return $level
}

# A stepped burst with two enables. The first (PD's 50% point at 20.5 ns) starts at 0.3 mV,
# overshoots to 1.2 mV (1.6 dB, outside 1 dB but inside it in 10 log10) from 20 to 26 periods,
# then holds 1 mV: its delay is 26 periods. A sleep from 500 ns ends with a second enable at
# 800.5 ns, which starts at 0.5 mV and holds 0.8 mV from 12 periods: its delay is 12 periods,
# and its settled amplitude differs from the first's.
proc stepped_burst {} {
    set period [expr {1.0 / 300e6}]
    set first 20.5e-9
    set second 800.5e-9
    set times {}
    set pd {}
    set out {}
    for {set i 0} {$i <= 60500} {incr i} {
        set t [expr {$i * 20e-12}]
        lappend times $t
        lappend pd [pd_level $t {20e-9 500e-9 800e-9}]
        if {$t < 500e-9} {
            set age [expr {($t - $first) / $period}]
            set amplitude [expr {$age < 20 ? 0.3e-3 : ($age < 26 ? 1.2e-3 : 1e-3)}]
            set phase [expr {$t - $first}]
        } elseif {$t < $second} {
            set amplitude 0.02e-3
            set phase [expr {$t - $first}]
        } else {
            set age [expr {($t - $second) / $period}]
            set amplitude [expr {$age < 12 ? 0.5e-3 : 0.8e-3}]
            set phase [expr {$t - $second}]
        }
        lappend out [expr {0.6 + $amplitude * sin(2 * acos(-1) * $phase / $period)}]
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

test wake-overshoot {an overshoot of 1.6 dB counts as outside the 1 dB band} -body {
    lassign [stepped_burst] times pd out period
    set found [kunara::burst::wake -enable [list $times $pd] -output [list $times $out] -period $period \
        -settle {300e-9 400e-9} -level 0.9]
    list [near [dict get $found enable] 20.5e-9 1e-12] [near [dict get $found delay] [expr {26 * $period}] 1e-12] \
        [near [dict get $found settled] 1e-3 5e-6]
} -result {1 1 1}

test wake-second {the second enable, found after -after, has its own delay and settled amplitude} -body {
    lassign [stepped_burst] times pd out period
    set found [kunara::burst::wake -enable [list $times $pd] -output [list $times $out] -period $period \
        -settle {300e-9 400e-9} -level 0.9 -after 600e-9]
    list [near [dict get $found enable] 800.5e-9 1e-12] [near [dict get $found delay] [expr {12 * $period}] 1e-12] \
        [near [dict get $found settled] 0.8e-3 5e-6]
} -result {1 1 1}

test wake-short-run {a settling window past the end of the run fails} -body {
    lassign [stepped_burst] times pd out period
    kunara::burst::wake -enable [list $times $pd] -output [list $times $out] -period $period \
        -settle {300e-9 500e-9} -level 0.9 -after 600e-9
} -returnCodes error -match glob -result {the settling window ends after the waveform}

test wake-reference {the second enable judged against the first's 1 mV: 0.8 mV is outside 1 dB to its window's end} -body {
    lassign [stepped_burst] times pd out period
    set found [kunara::burst::wake -enable [list $times $pd] -output [list $times $out] -period $period \
        -reference 1e-3 -window 150e-9 -level 0.9 -after 600e-9]
    list [near [dict get $found enable] 800.5e-9 1e-12] [near [dict get $found delay] [expr {45 * $period}] 1e-12] \
        [dict get $found unsettled]
} -result {1 1 1}

test wake-reference-met {judged against its own 0.8 mV, the second enable settles after 12 periods} -body {
    lassign [stepped_burst] times pd out period
    set found [kunara::burst::wake -enable [list $times $pd] -output [list $times $out] -period $period \
        -reference 0.8e-3 -window 150e-9 -level 0.9 -after 600e-9]
    list [near [dict get $found delay] [expr {12 * $period}] 1e-12] [dict get $found unsettled]
} -result {1 0}

test wake-reference-band {a reference 0.9 dB above the held amplitude is inside 1 dB, 1.1 dB is not} -body {
    lassign [stepped_burst] times pd out period
    set inside [kunara::burst::wake -enable [list $times $pd] -output [list $times $out] -period $period \
        -reference [expr {0.8e-3 * 10 ** (0.9 / 20)}] -window 150e-9 -level 0.9 -after 600e-9]
    set outside [kunara::burst::wake -enable [list $times $pd] -output [list $times $out] -period $period \
        -reference [expr {0.8e-3 * 10 ** (1.1 / 20)}] -window 150e-9 -level 0.9 -after 600e-9]
    list [dict get $inside unsettled] [dict get $outside unsettled]
} -result {0 1}

test wake-reference-options {a reference without a window, or with a settling window too, fails} -body {
    lassign [stepped_burst] times pd out period
    list [catch {kunara::burst::wake -enable [list $times $pd] -output [list $times $out] -period $period \
            -reference 1e-3 -level 0.9}] \
        [catch {kunara::burst::wake -enable [list $times $pd] -output [list $times $out] -period $period \
            -reference 1e-3 -window 150e-9 -settle {300e-9 400e-9} -level 0.9}]
} -result {1 1}

test offsets-step {per-cycle means show a 50 mV step that decays within 10 periods} -body {
    set period [expr {1.0 / 300e6}]
    set times {}
    set values {}
    for {set i 0} {$i <= 20000} {incr i} {
        set t [expr {$i * 10e-12}]
        lappend times $t
        set offset [expr {$t < 10 * $period ? 0.05 : 0.0}]
        lappend values [expr {0.3 + $offset + 1e-3 * sin(2 * acos(-1) * $t / $period)}]
    }
    set cycles [kunara::burst::offsets $times $values $period 0.0 [expr {20 * $period}]]
    list [llength $cycles] [near [lindex $cycles 0 2] 0.35 1e-5] [near [lindex $cycles 9 2] 0.35 1e-5] \
        [near [lindex $cycles 10 2] 0.3 1e-5]
} -result {20 1 1 1}

test held-known {a node 50 mV high at t = 0 and one 80 mV low in a later window read their signed errors} -body {
    set times {}
    set high {}
    set low {}
    for {set i 0} {$i <= 1000} {incr i} {
        set t [expr {$i * 1e-9}]
        lappend times $t
        lappend high [expr {$t == 0.0 ? 0.45 : 0.40}]
        lappend low [expr {$t >= 600e-9 && $t <= 610e-9 ? 1.12 : 1.20}]
    }
    set plot [dict create plotname Transient names {time v(a) v(b)} data [dict create v(a) $high v(b) $low]]
    set found [kunara::burst::held $plot $times {a v(a) b v(b)} 300e-9 400e-9 [list {} {600e-9 610e-9}]]
    list [near [dict get $found a] 0.05 1e-9] [near [dict get $found b] -0.08 1e-9]
} -result {1 1}

test held-order {the windows given in the other order give the same largest error} -body {
    set times {}
    set values {}
    for {set i 0} {$i <= 1000} {incr i} {
        set t [expr {$i * 1e-9}]
        lappend times $t
        lappend values [expr {$t >= 500e-9 && $t <= 510e-9 ? 0.7 : ($t >= 800e-9 && $t <= 810e-9 ? 0.2 : 0.5)}]
    }
    set plot [dict create plotname Transient names {time v(a)} data [dict create v(a) $values]]
    list [near [dict get [kunara::burst::held $plot $times {a v(a)} 300e-9 400e-9 {{500e-9 510e-9} {800e-9 810e-9}}] a] -0.3 1e-9] \
         [near [dict get [kunara::burst::held $plot $times {a v(a)} 300e-9 400e-9 {{800e-9 810e-9} {500e-9 510e-9}}] a] -0.3 1e-9]
} -result {1 1}

test mean-window {the mean over whole cycles of the synthetic burst is its 0.5 V offset} -body {
    lassign [synthetic_burst] times pd out period
    near [kunara::burst::mean $times $out 200e-9 [expr {200e-9 + 30 * $period}]] 0.5 1e-5
} -result 1

test mean-empty {a window with no sample fails} -body {
    kunara::burst::mean {0 1e-9 2e-9} {0 1 2} 5e-9 6e-9
} -returnCodes error -match glob -result {no sample lies*}

cleanupTests
