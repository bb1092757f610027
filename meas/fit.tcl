# Section fits for the model

namespace eval kunara::fit {}

# first-order high-pass with a mid-band gain (a ratio), in dB
proc kunara::fit::highpass_db {f gain corner} {
    set x [expr {$f / $corner}]
    expr {20.0 * log10($gain) + 10.0 * log10($x * $x / (1.0 + $x * $x))}
}

# real pole, in dB
proc kunara::fit::pole_db {f pole} {
    set x [expr {$f / $pole}]
    expr {-10.0 * log10(1.0 + $x * $x)}
}

# R (1 + s/wz) / (1 + s/(Q w0) + s^2/w0^2), the active inductor's zero over a complex pole pair, in dB
proc kunara::fit::resonance_db {f resistance zero pair q} {
    set x [expr {$f / $pair}]
    set z [expr {$f / $zero}]
    set real [expr {1.0 - $x * $x}]
    set imaginary [expr {$x / $q}]
    expr {20.0 * log10($resistance) + 10.0 * log10(1.0 + $z * $z) - 10.0 * log10($real * $real + $imaginary * $imaginary)}
}

# a constant gain, in dB
proc kunara::fit::flat_db {f gain} {
    expr {20.0 * log10($gain)}
}

# Fit a section in dB to measured points by Levenberg-Marquardt. The section is a proc name whose
# first argument is the frequency; every parameter is positive and is searched on a log scale.
# Returns {parameters rms_db}.
proc kunara::fit::least_squares {section start frequencies values} {
    set count [llength $frequencies]
    set size [llength $start]
    if {$count != [llength $values]} {
        error "the fit has [llength $frequencies] frequencies and [llength $values] values"
    }
    if {$count < $size + 1} {
        error "the fit needs more than $size points, and has $count"
    }
    foreach number [concat $frequencies $values $start] {
        if {![string is double -strict $number] || [string match -nocase *nan* $number] || [string match -nocase *inf* $number]} {
            error "the fit was given '$number', which is no finite number"
        }
    }
    foreach p $start {
        if {$p <= 0} {
            error "the fit's start $start has a parameter that is not positive"
        }
    }
    set u [lmap p $start {expr {log($p)}}]
    set residual [Residual $section $u $frequencies $values]
    set cost [Cost $residual]
    set damping 1e-3
    for {set iteration 0} {$iteration < 300} {incr iteration} {
        # Jacobian by forward differences on the log scale
        set columns {}
        for {set j 0} {$j < $size} {incr j} {
            set moved [lreplace $u $j $j [expr {[lindex $u $j] + 1e-6}]]
            lappend columns [lmap a [Residual $section $moved $frequencies $values] b $residual {expr {($a - $b) / 1e-6}}]
        }
        set normal {}
        set gradient {}
        for {set j 0} {$j < $size} {incr j} {
            set row {}
            for {set k 0} {$k < $size} {incr k} {
                set sum 0.0
                foreach a [lindex $columns $j] b [lindex $columns $k] {
                    set sum [expr {$sum + $a * $b}]
                }
                lappend row $sum
            }
            lappend normal $row
            set sum 0.0
            foreach a [lindex $columns $j] r $residual {
                set sum [expr {$sum - $a * $r}]
            }
            lappend gradient $sum
        }

        # try damped steps until one lowers the cost
        set improved 0
        while {$damping < 1e12} {
            set damped $normal
            for {set j 0} {$j < $size} {incr j} {
                set diagonal [lindex $normal $j $j]
                lset damped $j $j [expr {$diagonal + $damping * max($diagonal, 1e-12)}]
            }
            set step [Solve $damped $gradient]
            set trial [lmap a $u b $step {expr {$a + $b}}]
            if {[catch {Residual $section $trial $frequencies $values} trial_residual]} {
                set damping [expr {$damping * 10.0}]
                continue
            }
            set trial_cost [Cost $trial_residual]
            if {$trial_cost < $cost} {
                set improved 1
                break
            }
            set damping [expr {$damping * 10.0}]
        }
        if {!$improved} {
            break
        }
        set gain [expr {$cost - $trial_cost}]
        set u $trial
        set residual $trial_residual
        set cost $trial_cost
        set damping [expr {max($damping / 10.0, 1e-9)}]
        if {$gain <= 1e-14 * max($cost, 1e-30)} {
            break
        }
    }
    set parameters [lmap a $u {expr {exp($a)}}]
    list $parameters [expr {sqrt($cost / $count)}]
}

proc kunara::fit::Residual {section u frequencies values} {
    set parameters [lmap a $u {expr {exp($a)}}]
    lmap f $frequencies v $values {expr {[$section $f {*}$parameters] - $v}}
}

proc kunara::fit::Cost {residual} {
    set sum 0.0
    foreach r $residual {
        set sum [expr {$sum + $r * $r}]
    }
    return $sum
}

# solve a small linear system by Gaussian elimination with partial pivoting
proc kunara::fit::Solve {matrix vector} {
    set size [llength $vector]
    for {set i 0} {$i < $size} {incr i} {
        lset matrix $i [concat [lindex $matrix $i] [lindex $vector $i]]
    }
    for {set column 0} {$column < $size} {incr column} {
        set pivot $column
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            if {abs([lindex $matrix $row $column]) > abs([lindex $matrix $pivot $column])} {
                set pivot $row
            }
        }
        if {abs([lindex $matrix $pivot $column]) < 1e-300} {
            error "the fit's normal equations are singular"
        }
        set swap [lindex $matrix $column]
        lset matrix $column [lindex $matrix $pivot]
        lset matrix $pivot $swap
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            set factor [expr {[lindex $matrix $row $column] / [lindex $matrix $column $column]}]
            for {set k $column} {$k <= $size} {incr k} {
                lset matrix $row $k [expr {[lindex $matrix $row $k] - $factor * [lindex $matrix $column $k]}]
            }
        }
    }
    set solution [lrepeat $size 0.0]
    for {set row [expr {$size - 1}]} {$row >= 0} {incr row -1} {
        set sum [lindex $matrix $row $size]
        for {set k [expr {$row + 1}]} {$k < $size} {incr k} {
            set sum [expr {$sum - [lindex $matrix $row $k] * [lindex $solution $k]}]
        }
        lset solution $row [expr {$sum / [lindex $matrix $row $row]}]
    }
    return $solution
}

# the points of a curve that lie in a band, as {frequencies values}
proc kunara::fit::band {frequencies values low high} {
    set chosen {}
    set kept {}
    foreach f $frequencies v $values {
        if {$f >= $low * (1 - 1e-9) && $f <= $high * (1 + 1e-9)} {
            lappend chosen $f
            lappend kept $v
        }
    }
    if {[llength $chosen] == 0} {
        error "no frequency point lies in $low to $high Hz"
    }
    list $chosen $kept
}
