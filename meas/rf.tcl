# S-parameters, Rollett stability factor and band edges

namespace eval kunara::rf {}

# complex helpers on {re im} pairs
proc kunara::rf::add {a b} {
    list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}]
}

proc kunara::rf::sub {a b} {
    list [expr {[lindex $a 0] - [lindex $b 0]}] [expr {[lindex $a 1] - [lindex $b 1]}]
}

proc kunara::rf::mul {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}

proc kunara::rf::scale {a k} {
    list [expr {[lindex $a 0] * $k}] [expr {[lindex $a 1] * $k}]
}

proc kunara::rf::mag {a} {
    expr {hypot([lindex $a 0], [lindex $a 1])}
}

proc kunara::rf::db {a} {
    set m [mag $a]
    if {$m <= 0.0} {
        error "the magnitude is zero, so it has no value in dB"
    }
    expr {20.0 * log10($m)}
}

# S-parameters from two AC runs, each driving one port with an EMF behind the reference impedance
# while the other port is terminated; port voltages are complex lists along the frequency list.
proc kunara::rf::sparams {v1_drive1 v2_drive1 v1_drive2 v2_drive2 {emf 2.0}} {
    set count [llength $v1_drive1]
    foreach list [list $v2_drive1 $v1_drive2 $v2_drive2] {
        if {[llength $list] != $count} {
            error "the port voltages have different lengths"
        }
    }
    if {$count == 0} {
        error "the port voltages are empty"
    }
    set k [expr {2.0 / $emf}]
    set s {s11 {} s21 {} s12 {} s22 {}}
    foreach a $v1_drive1 b $v2_drive1 c $v1_drive2 d $v2_drive2 {
        dict lappend s s11 [sub [scale $a $k] {1.0 0.0}]
        dict lappend s s21 [scale $b $k]
        dict lappend s s12 [scale $c $k]
        dict lappend s s22 [sub [scale $d $k] {1.0 0.0}]
    }
    return $s
}

# Rollett K and |delta| of one frequency point
proc kunara::rf::rollett {s11 s21 s12 s22} {
    set delta [sub [mul $s11 $s22] [mul $s12 $s21]]
    set loop [mag [mul $s12 $s21]]
    set numerator [expr {1.0 - [mag $s11]**2 - [mag $s22]**2 + [mag $delta]**2}]
    if {$loop == 0.0} {
        # no reverse path at all: unconditionally stable where |S11| and |S22| are below 1
        set k [expr {$numerator > 0 ? 1e30 : -1e30}]
    } else {
        set k [expr {$numerator / (2.0 * $loop)}]
    }
    list $k [mag $delta]
}

# least value of a list and its frequency, over a band
proc kunara::rf::extreme {frequencies values low high which} {
    set best {}
    set where {}
    foreach f $frequencies v $values {
        if {$f < $low * (1 - 1e-9) || $f > $high * (1 + 1e-9)} {
            continue
        }
        if {$best eq {} || ($which eq "min" ? $v < $best : $v > $best)} {
            set best $v
            set where $f
        }
    }
    if {$best eq {}} {
        error "no frequency point lies in $low to $high Hz"
    }
    list $best $where
}

# least value over a band, its ends interpolated, because the sweep's points need not fall on them
proc kunara::rf::band_min {frequencies values low high} {
    set best [at $frequencies $values $low]
    set where $low
    set last [at $frequencies $values $high]
    if {$last < $best} {
        set best $last
        set where $high
    }
    foreach f $frequencies v $values {
        if {$f > $low && $f < $high && $v < $best} {
            set best $v
            set where $f
        }
    }
    list $best $where
}

# value at a frequency, interpolated on a log frequency axis
proc kunara::rf::at {frequencies values frequency} {
    set previous {}
    foreach f $frequencies v $values {
        if {$f == $frequency} {
            return $v
        }
        if {$previous ne {} && $f > $frequency && [lindex $previous 0] < $frequency} {
            lassign $previous f0 v0
            set share [expr {log($frequency / $f0) / log($f / $f0)}]
            return [expr {$v0 + $share * ($v - $v0)}]
        }
        set previous [list $f $v]
    }
    error "$frequency Hz lies outside the sweep"
}

# the peak of a gain curve in dB and its -3 dB edges below and above it
proc kunara::rf::edges {frequencies gains {drop 3.0}} {
    if {[llength $frequencies] != [llength $gains] || [llength $frequencies] < 3} {
        error "a gain curve needs matching frequency and gain lists of three points or more"
    }
    lassign [extreme $frequencies $gains [lindex $frequencies 0] [lindex $frequencies end] max] peak peak_f
    set level [expr {$peak - $drop}]
    set index [lsearch -exact -real $frequencies $peak_f]

    # walk down from the peak to the first point below the level
    set low {}
    for {set i $index} {$i > 0} {incr i -1} {
        set g0 [lindex $gains [expr {$i - 1}]]
        if {$g0 < $level} {
            set low [Cross $frequencies $gains [expr {$i - 1}] $i $level]
            break
        }
    }

    # walk up from the peak
    set high {}
    for {set i $index} {$i < [llength $frequencies] - 1} {incr i} {
        set g1 [lindex $gains [expr {$i + 1}]]
        if {$g1 < $level} {
            set high [Cross $frequencies $gains $i [expr {$i + 1}] $level]
            break
        }
    }
    if {$low eq {}} {
        error "the gain never falls $drop dB below its peak at the low end of the sweep"
    }
    if {$high eq {}} {
        error "the gain never falls $drop dB below its peak at the high end of the sweep"
    }
    dict create peak_db $peak peak_hz $peak_f low_hz $low high_hz $high
}

proc kunara::rf::Cross {frequencies gains i j level} {
    set f0 [lindex $frequencies $i]
    set f1 [lindex $frequencies $j]
    set g0 [lindex $gains $i]
    set g1 [lindex $gains $j]
    set share [expr {($level - $g0) / ($g1 - $g0)}]
    expr {exp(log($f0) + $share * (log($f1) - log($f0)))}
}
