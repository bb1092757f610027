# Kunara linearity on the transistors and on the model

foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_CORNER SIGNOFF_VDD} {
    if {![info exists env($name)]} {
        error "the linearity bench runs under signoff, which sets $name"
    }
}
set here [file dirname [file normalize [info script]]]
foreach part {raw tone deck} {
    source [file join $here $part.tcl]
}
set folder $env(SIGNOFF_DIR)
set corner $env(SIGNOFF_CORNER)

# two tones at 295 and 305 MHz, each at these levels, then one at 300 MHz for the second harmonic
set first 295e6
set second 305e6
set pairs {-35 -29}
set singles {-30 -20}

proc dbm {peak} {
    expr {10.0 * log10($peak * $peak / (2.0 * 50.0) / 1e-3)}
}

# Hold each two-tone level for 300 ns and read it over its last 200 ns (whole periods of the tones
# and of their third-order products), then each single tone for 120 ns, read over its last 60 ns.
set pair_envelope {0 0}
set single_envelope {0 0}
set windows {}
set at 0.0
foreach level $pairs {
    set emf [expr {2.0 * [kunara::tone::incident $level]}]
    lappend pair_envelope $at [lindex $pair_envelope end] [expr {$at + 1e-9}] $emf
    set at [expr {$at + 300e-9}]
    lappend windows pair $level [expr {$at - 200e-9}] $at
}
lappend pair_envelope $at [lindex $pair_envelope end] [expr {$at + 1e-9}] 0
foreach level $singles {
    set emf [expr {2.0 * [kunara::tone::incident $level]}]
    lappend single_envelope $at [lindex $single_envelope end] [expr {$at + 1e-9}] $emf
    set at [expr {$at + 120e-9}]
    lappend windows single $level [expr {$at - 60e-9}] $at
}
set stop $at
proc pwl {points} {
    format "pwl(%s)" [join [lmap value $points {format %.6g $value}]]
}

kunara::deck::run linearity "Kunara linearity of the transistors at $corner" [list \
    "iref vdd iref 50u" \
    "vpd npd 0 0" \
    "rpd npd pd 200" \
    "vterm rterm 0 0" \
    "vpair pair 0 [pwl $pair_envelope]" \
    "vsingle single 0 [pwl $single_envelope]" \
    "bsource p1 0 v = v(pair) * (sin(2 * 3.141592653589793 * $first * time) + sin(2 * 3.141592653589793 * $second * time)) + v(single) * sin(2 * 3.141592653589793 * 300e6 * time)" \
    "rsource p1 rfin 50" \
    ".control" \
    "set num_threads=1" \
    "save v(rfout)" \
    "tran 50p [format %.6g $stop] 0 50p" \
    "write linearity.raw v(rfout)" \
    ".endc"]
set plot [kunara::raw::plot [kunara::raw::read [file join $folder linearity.raw]] "Transient*"]
set times [kunara::raw::vector $plot time]
set rfout [kunara::raw::vector $plot v(rfout)]

# read the transistors and run the model at each level
set lower [expr {2.0 * $first - $second}]
set upper [expr {2.0 * $second - $first}]
foreach {kind level from to} $windows {
    set tag [string map {- m} $level]
    if {$kind eq "pair"} {
        foreach f [list $first $second $lower $upper] {
            set out($f) [dbm [kunara::tone::amplitude $times $rfout $f $from $to]]
        }
        set iip3 [kunara::tone::intercept $level [list [list $out($first) $out($lower)] [list $out($second) $out($upper)]]]
        set im3($level) [expr {($out($lower) + $out($upper)) / 2.0}]
        puts [format "iip3_%s_dbm = %.3f" $tag $iip3]

        set text [kunara::deck::model $corner [list +tone_mhz=[expr {round($first / 1e6)}] \
            +second_mhz=[expr {round($second / 1e6)}] +level_dbm=$level]]
        foreach f [list $first $second $lower $upper] {
            set megahertz [expr {round($f / 1e6)}]
            if {![regexp -line "^model out_dbm $megahertz = (\\S+)$" $text -> model($f)] || ![string is double -strict $model($f)]} {
                error "the model printed no output at $megahertz MHz: $text"
            }
        }
        set model_iip3 [kunara::tone::intercept $level [list [list $model($first) $model($lower)] [list $model($second) $model($upper)]]]
        puts [format "model_iip3_%s_dbm = %.3f" $tag $model_iip3]
    } else {
        set fundamental [dbm [kunara::tone::amplitude $times $rfout 300e6 $from $to]]
        set harmonic [dbm [kunara::tone::amplitude $times $rfout 600e6 $from $to]]
        puts [format "gain_%s_db = %.3f" $tag [expr {$fundamental - $level}]]
        puts [format "hd2_%s_dbc = %.3f" $tag [expr {$harmonic - $fundamental}]]

        set text [kunara::deck::model $corner [list +tone_mhz=300 +level_dbm=$level]]
        if {![regexp -line {^model out_dbm 300 = (\S+)$} $text -> model_fundamental]
                || ![regexp -line {^model out_dbm 600 = (\S+)$} $text -> model_harmonic]} {
            error "the model printed no fundamental or harmonic: $text"
        }
        puts [format "model_gain_%s_db = %.3f" $tag [expr {$model_fundamental - $level}]]
        puts [format "model_hd2_%s_dbc = %.3f" $tag [expr {$model_harmonic - $model_fundamental}]]
    }
}

# the products' slope between the two levels, 3 for a third-order law
lassign $pairs low high
puts [format "im3_slope = %.3f" [expr {($im3($high) - $im3($low)) / ($high - $low)}]]
