# Kunara model bench

foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_CORNER SIGNOFF_VDD} {
    if {![info exists env($name)]} {
        error "the model bench runs under signoff, which sets $name"
    }
}
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
foreach part {raw rf burst fit tone corners deck} {
    source [file join $here $part.tcl]
}
set folder $env(SIGNOFF_DIR)
set vdd $env(SIGNOFF_VDD)
set corner $env(SIGNOFF_CORNER)
set tones {50 300 600}
set period [expr {1.0 / 300e6}]

# compression levels in dBm
set levels {-23 -20 -17 -14 -11}
set dwell 60e-9
set measure 20e-9

proc complex_divide {a b} {
    lassign $a ar ai
    lassign $b br bi
    set d [expr {$br * $br + $bi * $bi}]
    if {$d == 0.0} {
        error "a section divides by a zero voltage"
    }
    list [expr {($ar * $br + $ai * $bi) / $d}] [expr {($ai * $br - $ar * $bi) / $d}]
}

proc ac_vectors {name names} {
    global folder
    set plot [kunara::raw::plot [kunara::raw::read [file join $folder $name.raw]] "AC*"]
    set result [list [lmap point [kunara::raw::vector $plot frequency] {lindex $point 0}]]
    foreach vector $names {
        lappend result [kunara::raw::vector $plot $vector]
    }
    return $result
}

# block benches: the amplifier driven as by the sparam bench, then load shorted at AC (cprobe is
# 1 F behind a 0 V probe, so the DC point stays), then an AC current into load with the source at rest
set log [kunara::deck::run model_blocks "Kunara model: block benches at $corner" {
    "iref vdd iref 50u"
    "vpd npd 0 0"
    "rpd npd pd 200"
    "v1 p1 0 dc 0 ac 2"
    "r1 p1 rfin 50"
    "vterm rterm 0 0"
    "vprobe xdut.load probe 0"
    "cprobe probe 0 1e-18"
    "iload 0 xdut.load dc 0 ac 0"
    ".control"
    "set num_threads=1"
    "op"
    "let op_load = v(xdut.load)"
    "let op_src = v(xdut.xcg_src)"
    "let op_gate = v(xdut.xbuf_gate)"
    "let op_srcf = v(xdut.xbuf_srcf)"
    "echo \"op_load = $&op_load\""
    "echo \"op_src = $&op_src\""
    "echo \"op_gate = $&op_gate\""
    "echo \"op_srcf = $&op_srcf\""
    "ac dec 40 1meg 10g"
    "write model_forward.raw v(rfout) v(xdut.load) v(xdut.xbuf_gate)"
    "alter cprobe c = 1"
    "ac dec 40 1meg 10g"
    "write model_short.raw i(vprobe) v(xdut.xcg_src)"
    "alter cprobe c = 1e-18"
    "alter v1 ac = 0"
    "alter iload ac = 1"
    "ac dec 40 1meg 10g"
    "write model_load.raw v(xdut.load)"
    ".endc"
}]

# the probed nets must be live: a misspelt inner net reads as a floating node near 0 V
foreach net {load src gate srcf} {
    if {![regexp -line "^op_$net = (\\S+)" $log -> level] || ![string is double -strict $level]} {
        error "the block bench printed no operating point of $net"
    }
    if {$level < 0.05 || $level > $vdd - 0.05} {
        error "$net sits at $level V, outside the supply: the probe is not on the amplifier's net"
    }
}

lassign [ac_vectors model_forward {v(rfout) v(xdut.load) v(xdut.xbuf_gate)}] frequencies out load gate
lassign [ac_vectors model_short {i(vprobe) v(xdut.xcg_src)}] short_frequencies current src
lassign [ac_vectors model_load {v(xdut.load)}] load_frequencies impedance
if {$frequencies ne $short_frequencies || $frequencies ne $load_frequencies} {
    error "the block benches' runs have different frequency points"
}

# sections in dB: the incident wave is 1 V
set s21 [lmap value $out {kunara::rf::db $value}]
set section(input) [lmap value $src {kunara::rf::db $value}]
set section(gm) [lmap i $current v $src {kunara::rf::db [complex_divide $i $v]}]
set section(load) [lmap value $impedance {kunara::rf::db $value}]
set section(cc) [lmap g $gate l $load {kunara::rf::db [complex_divide $g $l]}]
set section(follower) [lmap o $out g $gate {kunara::rf::db [complex_divide $o $g]}]

# The sections compose to S21 exactly (the load's Norton current times its impedance), so a
# mismatch means a probe on the wrong net.
set composition 0.0
foreach f $frequencies a $section(input) b $section(gm) c $section(load) d $section(cc) e $section(follower) s $s21 {
    if {$f >= 10e6 && $f <= 3e9} {
        set composition [expr {max($composition, abs($a + $b + $c + $d + $e - $s))}]
    }
}
if {$composition > 0.05} {
    error "the sections miss S21 by [format %.3f $composition] dB: a probe is not where the bench expects it"
}

# fit each section over its band
proc fit {name proc start low high} {
    global frequencies section fitted
    lassign [kunara::fit::band $frequencies $section($name) $low $high] points values
    lassign [kunara::fit::least_squares $proc $start $points $values] parameters rms
    set fitted($name) [list $proc $parameters]
    puts [format "fit_%s_rms_db = %.4f" $name $rms]
    return $parameters
}
proc section_at {name f} {
    global fitted
    lassign $fitted($name) proc parameters
    $proc $f {*}$parameters
}
set mid [lsearch -real -sorted -bisect $frequencies 100e6]
foreach name {input cc follower} {
    set start [list [expr {10.0 ** ([lindex $section($name) $mid] / 20.0)}] 10e6]
    lassign [fit $name kunara::fit::highpass_db $start 5e6 300e6] gain($name) highpass($name)
}
lassign [fit gm kunara::fit::flat_db [list [expr {10.0 ** ([lindex $section(gm) $mid] / 20.0)}]] 50e6 300e6] gm
set start [list [expr {10.0 ** ([lindex $section(load) $mid] / 20.0)}] 600e6 550e6 0.8]
lassign [fit load kunara::fit::resonance_db $start 30e6 1.5e9] resistance zero pair q

# the real pole: what the input stage, the coupling and the follower lose above the band
set rest {}
foreach f $frequencies a $section(input) b $section(gm) d $section(cc) e $section(follower) {
    lappend rest [expr {$a + $b + $d + $e - [section_at input $f] - [section_at gm $f] - [section_at cc $f] - [section_at follower $f]}]
}
set section(rest) $rest
lassign [fit rest kunara::fit::pole_db {3e9} 300e6 3e9] pole

# a fit that ran off its band has found no feature of the section
foreach {what value low high} [list "CIN's corner" $highpass(input) 1e5 1e9 "CC's corner" $highpass(cc) 1e5 1e9 \
        "COUT's corner" $highpass(follower) 1e5 1e9 "the zero" $zero 1e8 2e10 "the pair" $pair 1e8 1e10 \
        "the pair's Q" $q 0.2 5 "the real pole" $pole 3e8 1e11] {
    if {$value < $low || $value > $high} {
        error "the fit put $what at [format %.4g $value], outside [format %.3g $low] to [format %.3g $high]"
    }
}

# wake-up after an infinite sleep, as the burst bench's first enable
kunara::deck::run model_wake "Kunara model: wake-up of the transistors at $corner" {
    "vpd npd 0 pwl(0 {vdd} 20n {vdd} 21n 0)"
    "rpd npd pd 200"
    "iref vdd iref pwl(0 0 20n 0 21n 50u)"
    "vterm rterm 0 0"
    "vin p1 0 dc 0 sin(0 6.3246m 300meg 0)"
    "rsource p1 rfin 50"
    ".control"
    "set num_threads=1"
    "save v(rfout) v(pd)"
    "tran 50p 425n 0 50p"
    "write model_wake.raw v(rfout) v(pd)"
    ".endc"
}
set plot [kunara::raw::plot [kunara::raw::read [file join $folder model_wake.raw]] "Transient*"]
set times [kunara::raw::vector $plot time]
set rfout [kunara::raw::vector $plot v(rfout)]
set burst [kunara::burst::wake -enable [list $times [kunara::raw::vector $plot v(pd)]] \
    -output [list $times $rfout] -period $period \
    -settle {300e-9 400e-9} -level [expr {$vdd / 2}] -edge fall]
set wake [expr {[dict get $burst delay] * 1e9}]
set enable [dict get $burst enable]
set small [expr {20.0 * log10([kunara::tone::amplitude $times $rfout 300e6 [expr {$enable + 300e-9}] \
    [expr {$enable + 400e-9}]] / [kunara::tone::incident -40])}]

# compression: enabled from the operating point, each level held for 60 ns and read over its last
# 20 ns. A 100 ps step reads the same gains as 50 ps within 0.005 dB in 60% of the time.
set envelope [list 0 [expr {2.0 * [kunara::tone::incident [lindex $levels 0]]}]]
set at 0.0
foreach level [lrange $levels 1 end] {
    set at [expr {$at + $dwell}]
    lappend envelope $at [lindex $envelope end] [expr {$at + 0.1e-9}] [expr {2.0 * [kunara::tone::incident $level]}]
}
set stop [expr {$at + $dwell}]
kunara::deck::run model_compression "Kunara model: compression of the transistors at $corner" [list \
    "iref vdd iref 50u" \
    "vpd npd 0 0" \
    "rpd npd pd 200" \
    "vterm rterm 0 0" \
    "venvelope envelope 0 pwl([join [lmap value $envelope {format %.6g $value}]])" \
    "bsource p1 0 v = v(envelope) * sin(2 * 3.141592653589793 * 300e6 * time)" \
    "rsource p1 rfin 50" \
    ".control" \
    "set num_threads=1" \
    "save v(rfout)" \
    "tran 100p [format %.6g $stop] 0 100p" \
    "write model_compression.raw v(rfout)" \
    ".endc"]
set plot [kunara::raw::plot [kunara::raw::read [file join $folder model_compression.raw]] "Transient*"]
set times [kunara::raw::vector $plot time]
set rfout [kunara::raw::vector $plot v(rfout)]
set points {}
set end 0.0
foreach level $levels {
    set end [expr {$end + $dwell}]
    set level_gain [expr {20.0 * log10([kunara::tone::amplitude $times $rfout 300e6 [expr {$end - $measure}] $end] \
        / [kunara::tone::incident $level])}]
    puts [format "gain_%s_dbm_db = %.4f" [string map {- m} $level] $level_gain]
    lappend points [list $level $level_gain]
}
set p1db [kunara::tone::compression $small $points]

# the parameters just measured
set parameters [list IN_GAIN $gain(input) F_CIN_HZ $highpass(input) GM_S $gm \
    R_LOAD_OHM $resistance F_ZERO_HZ $zero F_PAIR_HZ $pair Q_PAIR $q \
    CC_GAIN $gain(cc) F_CC_HZ $highpass(cc) BUF_GAIN $gain(follower) F_COUT_HZ $highpass(follower) \
    F_POLE_HZ $pole P1DB_IN_DBM $p1db T_WAKE_NS $wake]
puts [format "sections_error_db = %.4f" $composition]
puts [format "in_gain = %.5f" $gain(input)]
puts [format "f_cin_mhz = %.4f" [expr {$highpass(input) / 1e6}]]
puts [format "gm_ms = %.4f" [expr {$gm * 1e3}]]
puts [format "r_load_ohm = %.3f" $resistance]
puts [format "f_zero_mhz = %.3f" [expr {$zero / 1e6}]]
puts [format "f_pair_mhz = %.3f" [expr {$pair / 1e6}]]
puts [format "q_pair = %.5f" $q]
puts [format "cc_gain = %.5f" $gain(cc)]
puts [format "f_cc_mhz = %.4f" [expr {$highpass(cc) / 1e6}]]
puts [format "buf_gain = %.5f" $gain(follower)]
puts [format "f_cout_mhz = %.4f" [expr {$highpass(follower) / 1e6}]]
puts [format "f_pole_mhz = %.2f" [expr {$pole / 1e6}]]
puts [format "gain_small_db = %.4f" $small]
puts [format "p1db_in_dbm = %.3f" $p1db]
puts [format "wake_ns = %.3f" $wake]

# the committed set for this corner, against the one just measured (gains and P1dB as amplitudes)
set table [kunara::corners::read [file join $root model kunara_corners.svh]]
set largest 0.0
foreach {name value} $parameters {
    set committed [kunara::corners::get $table $corner $name]
    if {$name eq "P1DB_IN_DBM"} {
        set share [expr {10.0 ** (($committed - $value) / 20.0) - 1.0}]
    } else {
        set share [expr {$committed / $value - 1.0}]
    }
    set largest [expr {max($largest, abs($share))}]
}
puts [format "table_error_pct = %.3f" [expr {$largest * 100.0}]]

# the committed model under each tone, against the transistors' S21
foreach tone $tones {
    set output [kunara::deck::model $corner +tone_mhz=$tone]
    if {![regexp -line "^model s21_db $tone = (\\S+)$" $output -> modelled] || ![string is double -strict $modelled]} {
        error "the model printed no S21 at $tone MHz: $output"
    }
    set measured [kunara::rf::at $frequencies $s21 [expr {$tone * 1e6}]]
    puts [format "s21_%d_db = %.4f" $tone $measured]
    puts [format "model_s21_%d_db = %.4f" $tone $modelled]
    puts [format "error_%d_db = %.4f" $tone [expr {abs($modelled - $measured)}]]
    if {$tone == 300} {
        puts [format "s21_error_db = %.4f" [expr {abs($modelled - $measured)}]]
    }
}
