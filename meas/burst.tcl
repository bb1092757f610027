# Burst amplitude and wake-up delay from a transient

namespace eval kunara::burst {}

# first crossing of a level after a time, with linear interpolation
proc kunara::burst::crossing {times values level edge {after 0.0}} {
    if {[llength $times] != [llength $values] || [llength $times] < 2} {
        error "a waveform needs matching time and value lists of two points or more"
    }
    set t0 {}
    foreach t $times v $values {
        if {$t0 ne {} && $t > $after} {
            set rising [expr {$v0 < $level && $v >= $level}]
            set falling [expr {$v0 > $level && $v <= $level}]
            if {($edge eq "rise" && $rising) || ($edge eq "fall" && $falling)} {
                return [expr {$t0 + ($level - $v0) / ($v - $v0) * ($t - $t0)}]
            }
        }
        set t0 $t
        set v0 $v
    }
    error "no $edge crossing of $level after $after s"
}

# amplitude (half of peak-to-peak) of each whole cycle from a start time: {{start end amplitude} ...}
proc kunara::burst::cycles {times values period start {stop {}}} {
    if {[llength $times] != [llength $values]} {
        error "time and value lists differ in length"
    }
    if {$period <= 0} {
        error "the period must be positive"
    }
    if {$stop eq {}} {
        set stop [lindex $times end]
    }
    set found {}
    set begin $start
    set index 0
    set count [llength $times]
    while {$begin + $period <= $stop * (1 + 1e-12)} {
        set end [expr {$begin + $period}]
        set high -Inf
        set low Inf
        set seen 0
        while {$index < $count && [lindex $times $index] < $begin} {
            incr index
        }
        for {set i $index} {$i < $count && [lindex $times $i] <= $end} {incr i} {
            set v [lindex $values $i]
            if {$v > $high} {
                set high $v
            }
            if {$v < $low} {
                set low $v
            }
            incr seen
        }
        if {$seen < 8} {
            error "a cycle from $begin s holds only $seen samples: the time step is too coarse"
        }
        lappend found [list $begin $end [expr {($high - $low) / 2.0}]]
        set begin $end
    }
    if {[llength $found] == 0} {
        error "no whole cycle lies between $start and $stop s"
    }
    return $found
}

# mean amplitude of the cycles that lie wholly inside a window
proc kunara::burst::settled {cycles from to} {
    set sum 0.0
    set count 0
    foreach cycle $cycles {
        lassign $cycle begin end amplitude
        if {$begin >= $from && $end <= $to} {
            set sum [expr {$sum + $amplitude}]
            incr count
        }
    }
    if {$count == 0} {
        error "no whole cycle lies in the settling window $from to $to s"
    }
    expr {$sum / $count}
}

# wake-up delay: from the enable's 50% point to the end of the last cycle outside a band
# (in dB) around the settled amplitude. Options: -enable {times values}, -output {times values},
# -period, -settle {from to} (relative to the enable), -level (the enable's 50% level),
# -edge (rise or fall), -after (where to look for the enable edge), -band (dB, default 1).
# A later enable is judged against another enable's amplitude: -reference gives it in place of
# -settle, and -window (seconds from the enable) ends the cycles that are judged. A delay that
# reaches the window's end is returned with unsettled 1, because it is a bound, not a value.
proc kunara::burst::wake {args} {
    set options [dict create -band 1.0 -after 0.0 -edge fall]
    foreach {key value} $args {
        if {$key ni {-enable -output -period -settle -level -edge -after -band -reference -window}} {
            error "unknown option $key"
        }
        dict set options $key $value
    }
    foreach key {-enable -output -period -level} {
        if {![dict exists $options $key]} {
            error "wake needs $key"
        }
    }
    set referenced [dict exists $options -reference]
    if {$referenced != [dict exists $options -window]} {
        error "wake needs -reference and -window together"
    }
    if {$referenced == [dict exists $options -settle]} {
        error "wake needs either -settle or -reference with -window"
    }
    lassign [dict get $options -enable] enable_times enable_values
    lassign [dict get $options -output] times values
    set period [dict get $options -period]
    set band [dict get $options -band]
    set start [crossing $enable_times $enable_values [dict get $options -level] [dict get $options -edge] [dict get $options -after]]
    if {$referenced} {
        set to [dict get $options -window]
        if {$start + $to > [lindex $times end] * (1 + 1e-12)} {
            error "the judged window ends after the waveform"
        }
        set cycles [cycles $times $values $period $start [expr {$start + $to}]]
        set final [dict get $options -reference]
    } else {
        lassign [dict get $options -settle] from to
        if {$start + $to > [lindex $times end]} {
            error "the settling window ends after the waveform"
        }
        set cycles [cycles $times $values $period $start [expr {$start + $to}]]
        set final [settled $cycles [expr {$start + $from}] [expr {$start + $to}]]
    }
    if {$final <= 0} {
        error "the settled amplitude is zero"
    }
    set last $start
    foreach cycle $cycles {
        lassign $cycle begin end amplitude
        if {$amplitude <= 0 || abs(20.0 * log10($amplitude / $final)) > $band} {
            set last $end
        }
    }
    set unsettled [expr {$referenced && $last == [lindex $cycles end 1]}]
    dict create enable $start delay [expr {$last - $start}] settled $final unsettled $unsettled
}

# mean of each whole cycle from a start time: {{start end mean} ...}
proc kunara::burst::offsets {times values period start stop} {
    set found {}
    for {set begin $start} {$begin + $period <= $stop * (1 + 1e-12)} {set begin [expr {$begin + $period}]} {
        lappend found [list $begin [expr {$begin + $period}] [mean $times $values $begin [expr {$begin + $period}]]]
    }
    if {[llength $found] == 0} {
        error "no whole cycle lies between $start and $stop s"
    }
    return $found
}

# mean of a waveform's samples inside a window
proc kunara::burst::mean {times values from to} {
    set sum 0.0
    set count 0
    foreach t $times v $values {
        if {$t >= $from && $t <= $to} {
            set sum [expr {$sum + $v}]
            incr count
        }
    }
    if {$count == 0} {
        error "no sample lies in $from to $to s"
    }
    expr {$sum / $count}
}

# difference of each held node from its on-level: nodes is {label vector ...}, windows a list of
# {from to} sample windows (an empty one reads the first sample, the state at t = 0); returns
# {label error ...} with each node's largest error, signed
proc kunara::burst::held {plot times nodes on_from on_to windows} {
    set errors {}
    foreach {label node} $nodes {
        set values [kunara::raw::vector $plot $node]
        set on [mean $times $values $on_from $on_to]
        set error 0.0
        foreach window $windows {
            if {$window eq {}} {
                set level [lindex $values 0]
            } else {
                set level [mean $times $values {*}$window]
            }
            if {abs($level - $on) > abs($error)} {
                set error [expr {$level - $on}]
            }
        }
        lappend errors $label $error
    }
    return $errors
}

# nodes that power-down holds near their on-levels, as {label vector ...}
set kunara::burst::held_nodes {load v(xdut.load) src v(xdut.xcg_src) cg_gate v(xdut.xcg_cg_gate)
    x v(xdut.xai_x) y v(xdut.xai_y) srcf v(xdut.xbuf_srcf) gate v(xdut.xbuf_gate) vbf v(xdut.vbf) vbq v(xdut.vbq)}
