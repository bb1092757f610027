# Tone amplitude and compression from a transient

namespace eval kunara::tone {}

# amplitude of one frequency in a waveform over a window of whole periods, by correlation with a
# sine and a cosine (trapezoidal rule, so the time steps may vary)
proc kunara::tone::amplitude {times values frequency from to} {
    if {[llength $times] != [llength $values] || [llength $times] < 2} {
        error "a waveform needs matching time and value lists of two points or more"
    }
    if {$frequency <= 0 || $to <= $from} {
        error "the window $from to $to s or the frequency $frequency Hz is empty"
    }
    set periods [expr {($to - $from) * $frequency}]
    if {abs($periods - round($periods)) > 1e-6 * max(1.0, $periods)} {
        error "the window $from to $to s holds [format %.4f $periods] periods of $frequency Hz, not a whole number"
    }
    if {$from < [lindex $times 0] || $to > [lindex $times end]} {
        error "the window $from to $to s lies outside the waveform"
    }

    # the window's samples, its two edges interpolated
    set points [list [list $from [At $times $values $from]]]
    foreach t $times v $values {
        if {$t > $from && $t < $to} {
            lappend points [list $t $v]
        }
    }
    lappend points [list $to [At $times $values $to]]
    if {[llength $points] < 8 * round($periods)} {
        error "the window holds [llength $points] samples for [expr {round($periods)}] periods: the time step is too coarse"
    }

    set w [expr {2.0 * acos(-1.0) * $frequency}]
    set sine 0.0
    set cosine 0.0
    lassign [lindex $points 0] t0 v0
    foreach point [lrange $points 1 end] {
        lassign $point t v
        if {![string is double -strict $v] || [string match -nocase *nan* $v]} {
            error "the waveform holds '$v', which is no number"
        }
        set dt [expr {$t - $t0}]
        set sine [expr {$sine + 0.5 * $dt * ($v * sin($w * $t) + $v0 * sin($w * $t0))}]
        set cosine [expr {$cosine + 0.5 * $dt * ($v * cos($w * $t) + $v0 * cos($w * $t0))}]
        set t0 $t
        set v0 $v
    }
    expr {2.0 * hypot($sine, $cosine) / ($to - $from)}
}

# a waveform's value at a time, by linear interpolation
proc kunara::tone::At {times values time} {
    set index [lsearch -sorted -real -bisect $times $time]
    if {$index < 0 || $index >= [llength $times] - 1} {
        if {$index == [llength $times] - 1 && [lindex $times end] == $time} {
            return [lindex $values end]
        }
        error "$time s lies outside the waveform"
    }
    set t0 [lindex $times $index]
    set t1 [lindex $times [expr {$index + 1}]]
    set v0 [lindex $values $index]
    set v1 [lindex $values [expr {$index + 1}]]
    foreach v [list $v0 $v1] {
        if {![string is double -strict $v] || [string match -nocase *nan* $v]} {
            error "the waveform holds '$v', which is no number"
        }
    }
    if {$t1 == $t0} {
        return $v0
    }
    expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}
}

# peak of the incident wave from a 50 ohm source at a power in dBm
proc kunara::tone::incident {dbm} {
    expr {sqrt(2.0 * 50.0 * 1e-3 * 10.0 ** ($dbm / 10.0))}
}

# Input-referred 1 dB compression point: the input level, interpolated, at which the gain first
# falls 1 dB below its small-signal value. The levels are pairs {input_dbm gain_db} in any order.
proc kunara::tone::compression {small_signal_db levels} {
    if {[llength $levels] < 2} {
        error "a compression sweep needs two levels or more"
    }
    foreach pair $levels {
        if {[llength $pair] != 2} {
            error "a level is a pair of input power and gain, not '$pair'"
        }
        foreach number [concat $small_signal_db $pair] {
            if {![string is double -strict $number] || [string match -nocase *nan* $number]} {
                error "the compression sweep holds '$number', which is no number"
            }
        }
    }
    set target [expr {$small_signal_db - 1.0}]
    set sorted [lsort -real -index 0 $levels]
    lassign [lindex $sorted 0] level gain
    if {$gain <= $target} {
        error "the gain is already 1 dB down at the lowest level, $level dBm: the sweep gives a bound, not the compression point"
    }
    foreach pair [lrange $sorted 1 end] {
        lassign $pair next next_gain
        if {$next_gain <= $target} {
            return [expr {$level + ($target - $gain) / ($next_gain - $gain) * ($next - $level)}]
        }
        set level $next
        set gain $next_gain
    }
    error "the gain never falls 1 dB up to $level dBm: the sweep gives a bound, not the compression point"
}

# Input-referred third-order intercept of a two-tone test from each side's fundamental and
# third-order product at the output, in dBm; the worse side is taken. The sides are pairs
# {fundamental_dbm product_dbm} in any order.
proc kunara::tone::intercept {input_dbm sides} {
    if {[llength $sides] == 0} {
        error "an intercept needs one side or more"
    }
    set worst {}
    foreach side $sides {
        if {[llength $side] != 2} {
            error "a side is a pair of fundamental and product power, not '$side'"
        }
        foreach number [concat $input_dbm $side] {
            if {![string is double -strict $number] || [string match -nocase *nan* $number] || [string match -nocase *inf* $number]} {
                error "the two-tone test holds '$number', which is no finite number"
            }
        }
        lassign $side fundamental product
        if {$product >= $fundamental} {
            error "the third-order product ($product dBm) is no smaller than the fundamental ($fundamental dBm)"
        }
        set value [expr {$input_dbm + ($fundamental - $product) / 2.0}]
        if {$worst eq {} || $value < $worst} {
            set worst $value
        }
    }
    return $worst
}
