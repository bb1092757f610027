# Section fits, tone amplitude and compression cases

source [file join [file dirname [file normalize [info script]]] common.tcl]

# a log grid of 40 points a decade
proc grid {low high} {
    set points {}
    for {set i 0} {$i <= 400} {incr i} {
        set f [expr {1e6 * 10.0 ** ($i / 40.0)}]
        if {$f >= $low * (1 - 1e-9) && $f <= $high * (1 + 1e-9)} {
            lappend points $f
        }
    }
    return $points
}

proc curve {section frequencies args} {
    lmap f $frequencies {kunara::fit::$section $f {*}$args}
}

proc relative {value expected} {
    expr {abs($value / $expected - 1.0)}
}

# a sine, its second harmonic and an offset, on a time grid whose step changes every sample
proc waveform {amplitude second offset stop} {
    set times {}
    set values {}
    set t 0.0
    set i 0
    while {$t <= $stop} {
        lappend times $t
        lappend values [expr {$offset + $amplitude * sin(2 * acos(-1) * 300e6 * $t + 0.3) \
            + $second * cos(2 * acos(-1) * 600e6 * $t)}]
        set t [expr {$t + ($i % 2 ? 30e-12 : 70e-12)}]
        incr i
    }
    list $times $values
}

test fit-resonance-value {the zero over the pair reads R Q sqrt(1 + (f0/fz)^2) at f0} -body {
    set value [kunara::fit::resonance_db 551e6 600.0 625e6 551e6 0.76]
    near $value [expr {20 * log10(600.0 * 0.76 * sqrt(1 + (551.0 / 625.0) ** 2))}] 1e-9
} -result 1

test fit-highpass-value {a high-pass with gain 0.5 reads -9.03 dB at its corner} -body {
    near [kunara::fit::highpass_db 20e6 0.5 20e6] [expr {20 * log10(0.5) - 3.0103}] 1e-3
} -result 1

test fit-highpass {a high-pass fit finds gain 0.5 and 20 MHz from a start of 1 and 5 MHz} -body {
    set frequencies [grid 5e6 300e6]
    lassign [kunara::fit::least_squares kunara::fit::highpass_db {1.0 5e6} $frequencies \
        [curve highpass_db $frequencies 0.5 20e6]] parameters rms
    lassign $parameters gain corner
    list [expr {[relative $gain 0.5] < 1e-5}] [expr {[relative $corner 20e6] < 1e-5}] [expr {$rms < 1e-6}]
} -result {1 1 1}

test fit-resonance {a load fit finds R 600 ohm, the zero at 625 MHz, the pair at 551 MHz and Q 0.76} -body {
    set frequencies [grid 30e6 1.5e9]
    lassign [kunara::fit::least_squares kunara::fit::resonance_db {500.0 800e6 400e6 1.2} $frequencies \
        [curve resonance_db $frequencies 600.0 625e6 551e6 0.76]] parameters rms
    lassign $parameters resistance zero pair q
    list [expr {[relative $resistance 600.0] < 1e-4}] [expr {[relative $zero 625e6] < 1e-3}] \
        [expr {[relative $pair 551e6] < 1e-4}] [expr {[relative $q 0.76] < 1e-3}] [expr {$rms < 1e-4}]
} -result {1 1 1 1 1}

test fit-pole {a pole fit finds 3 GHz from a start of 10 GHz} -body {
    set frequencies [grid 300e6 3e9]
    lassign [kunara::fit::least_squares kunara::fit::pole_db {10e9} $frequencies \
        [curve pole_db $frequencies 3e9]] parameters
    expr {[relative [lindex $parameters 0] 3e9] < 1e-5}
} -result 1

test fit-garbled {a fit given no number, too few points or unequal lists fails} -body {
    set frequencies [grid 5e6 300e6]
    set values [curve highpass_db $frequencies 0.5 20e6]
    list [catch {kunara::fit::least_squares kunara::fit::highpass_db {1.0 5e6} $frequencies [lreplace $values 3 3 nan]}] \
        [catch {kunara::fit::least_squares kunara::fit::highpass_db {1.0 5e6} {1e6 2e6} {0.0 1.0}}] \
        [catch {kunara::fit::least_squares kunara::fit::highpass_db {1.0 5e6} $frequencies [lrange $values 1 end]}] \
        [catch {kunara::fit::least_squares kunara::fit::highpass_db {1.0 5e6} $frequencies [lreplace $values 3 3 x]}]
} -result {1 1 1 1}

test tone-amplitude {a 0.25 V tone beside a 0.1 V second harmonic and an offset reads 0.25 V and 0.1 V} -body {
    lassign [waveform 0.25 0.1 0.3 125e-9] times values
    list [near [kunara::tone::amplitude $times $values 300e6 20e-9 120e-9] 0.25 1e-4] \
        [near [kunara::tone::amplitude $times $values 600e6 20e-9 120e-9] 0.1 1e-4] \
        [near [kunara::tone::amplitude $times $values 900e6 20e-9 120e-9] 0.0 1e-4]
} -result {1 1 1}

test tone-window {a window of no whole number of periods, or outside the waveform, or too coarse, fails} -body {
    lassign [waveform 0.25 0.0 0.0 125e-9] times values
    list [catch {kunara::tone::amplitude $times $values 300e6 20e-9 21e-9}] \
        [catch {kunara::tone::amplitude $times $values 300e6 100e-9 200e-9}] \
        [catch {kunara::tone::amplitude {0 1e-9 2e-9 3e-9 4e-9 5e-9} {0 1 0 -1 0 1} 300e6 0 3.3333333333e-9}]
} -result {1 1 1}

test tone-garbled {a waveform holding no number, or unequal lists, fails} -body {
    lassign [waveform 0.25 0.0 0.0 125e-9] times values
    list [catch {kunara::tone::amplitude $times [lreplace $values 500 500 nan] 300e6 20e-9 120e-9}] \
        [catch {kunara::tone::amplitude $times [lrange $values 1 end] 300e6 20e-9 120e-9}] \
        [catch {kunara::tone::amplitude {} {} 300e6 20e-9 120e-9}]
} -result {1 1 1}

test tone-incident {-40 dBm from 50 ohm is an incident wave of 3.162 mV peak} -body {
    near [kunara::tone::incident -40] 3.1623e-3 1e-7
} -result 1

test compression-known {17 dB small-signal, 16.5 dB at -20 dBm and 15 dB at -17 dBm compress at -19 dBm, in either order} -body {
    set levels {{-23 17.1} {-20 16.5} {-17 15.0} {-14 13.0}}
    list [near [kunara::tone::compression 17.0 $levels] -19.0 1e-9] \
        [near [kunara::tone::compression 17.0 [lreverse $levels]] -19.0 1e-9]
} -result {1 1}

test compression-expansion {gain that rises before it falls compresses where it first falls 1 dB below small-signal} -body {
    kunara::tone::compression 16.0 {{-26 17.5} {-23 16.0} {-20 14.0}}
} -result -21.5

test compression-bounds {a sweep that never falls 1 dB, or starts past it, gives a bound and fails} -body {
    list [catch {kunara::tone::compression 17.0 {{-23 17.0} {-20 16.8} {-17 16.1}}} message] \
        [string match "*bound*" $message] \
        [catch {kunara::tone::compression 17.0 {{-23 15.5} {-20 14.0}}}] \
        [catch {kunara::tone::compression 17.0 {{-23 x} {-20 14.0}}}] \
        [catch {kunara::tone::compression 17.0 {{-23 17.0}}}]
} -result {1 1 1 1 1}

test intercept-known {-30 dBm a tone, -13 dBm out and -56 and -54 dBm products give -9.5 dBm, in either order} -body {
    list [near [kunara::tone::intercept -30 {{-13 -56} {-13 -54}}] -9.5 1e-9] \
        [near [kunara::tone::intercept -30 {{-13 -54} {-13 -56}}] -9.5 1e-9]
} -result {1 1}

test intercept-garbled {a product above its fundamental, no number or no side fails} -body {
    list [catch {kunara::tone::intercept -30 {{-13 -10}}}] [catch {kunara::tone::intercept -30 {{-13 nan}}}] \
        [catch {kunara::tone::intercept -30 {}}] [catch {kunara::tone::intercept -30 {{-13}}}]
} -result {1 1 1 1}

test corners-read {the table reader finds each corner's parameters} -body {
    set table [kunara::corners::read [file join $cases corners.svh]]
    list [lsort [dict keys $table]] [kunara::corners::get $table ss_1v62_85 GM_S] \
        [kunara::corners::get $table tt_1v80_27 P1DB_IN_DBM]
} -result {{ss_1v62_85 tt_1v80_27} 0.0227 -17.86}

test corners-least {the least compression point is found at ss_1v62_85 with the corners in either order} -body {
    list [kunara::corners::least [kunara::corners::read [file join $cases corners.svh]] P1DB_IN_DBM] \
        [kunara::corners::least [kunara::corners::read [file join $cases corners_reversed.svh]] P1DB_IN_DBM]
} -result {{ss_1v62_85 -19.9} {ss_1v62_85 -19.9}}

test corners-garbled {a garbled, empty or missing table, or a missing parameter, fails} -body {
    set table [kunara::corners::read [file join $cases corners.svh]]
    list [catch {kunara::corners::read [file join $cases corners_garbled.svh]}] \
        [catch {kunara::corners::read [file join $cases empty.txt]}] \
        [catch {kunara::corners::read [file join $cases no_such.svh]}] \
        [catch {kunara::corners::get $table ff_1v98_85 GM_S}]
} -result {1 1 1 1}

cleanupTests
