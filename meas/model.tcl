# Kunara model against the transistors

# The transistors' S21 over frequency gives the high-pass corner and the two poles; their S21 at
# 300 MHz, referred to mid-band through those sections, gives the gain; an enable after an infinite
# sleep gives the wake-up delay. Icarus then runs the model with these parameters under 50, 300 and
# 600 MHz tones, and the model's S21 is printed against the transistors'.

foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_CORNER SIGNOFF_VDD} {
    if {![info exists env($name)]} {
        error "the model bench runs under signoff, which sets $name"
    }
}
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here raw.tcl]
source [file join $here rf.tcl]
source [file join $here burst.tcl]
set folder $env(SIGNOFF_DIR)
set vdd $env(SIGNOFF_VDD)
set pi 3.141592653589793
set tones {50 300 600}

# run one ngspice deck and fail on any sign of a failed analysis
proc simulate {deck log} {
    puts "model: ngspice [file tail $deck]"
    if {[catch {exec ngspice -b -o $log $deck 2>@1} message]} {
        error "ngspice failed on $deck: $message (see $log)"
    }
    set channel [open $log]
    set text [read $channel]
    close $channel
    if {[regexp -nocase -line {^(.*(no convergence|singular matrix|transient op).*|error.*)$} $text line]} {
        error "ngspice reported '$line' on $deck (see $log)"
    }
}

# write a deck around the amplifier and its fixture
proc deck {path title body} {
    global env root
    set channel [open $path w]
    puts $channel "* $title"
    puts $channel ".include \"$env(SIGNOFF_HEADER)\""
    puts $channel ".include \"$env(SIGNOFF_NETLIST)\""
    set netlist [open $env(SIGNOFF_NETLIST)]
    set text [read $netlist]
    close $netlist
    if {![regexp -nocase -line {^\.subckt\s+kunara\s} $text]} {
        puts $channel ".include \"[file join $root spice kunara.spice]\""
    }
    puts $channel ".include \"[file join $root benches fixture.spice]\""
    puts $channel $body
    puts $channel ".end"
    close $channel
}

# magnitude in dB of the model's three sections
proc sections_db {frequency highpass pole1 pole2} {
    set x [expr {$frequency / $highpass}]
    set db [expr {10.0 * log10($x * $x / (1.0 + $x * $x))}]
    foreach pole [list $pole1 $pole2] {
        set x [expr {$frequency / $pole}]
        set db [expr {$db - 10.0 * log10(1.0 + $x * $x)}]
    }
    return $db
}

# S21 over frequency, as the sparam bench's forward run
set ac [file join $folder model_ac.sp]
deck $ac "Kunara model: S21 of the transistors at $env(SIGNOFF_CORNER)" [join {
    "iref vdd iref 50u"
    "vpd npd 0 0"
    "rpd npd pd 200"
    "v1 p1 0 dc 0 ac 2"
    "r1 p1 rfin 50"
    "vterm rterm 0 0"
    ".control"
    "set num_threads=1"
    "ac dec 40 1meg 10g"
    "let v2f = v(rfout)"
    "write model_ac.raw v2f"
    ".endc"
} "\n"]
set previous [pwd]
cd $folder
simulate $ac model_ac.log
cd $previous
set plot [kunara::raw::plot [kunara::raw::read [file join $folder model_ac.raw]] "AC*"]
set frequencies [lmap point [kunara::raw::vector $plot frequency] {lindex $point 0}]
set s21 [lmap value [kunara::raw::vector $plot v2f] {kunara::rf::db $value}]

# high-pass corner: the lower edge, 3 dB below the peak
set band [kunara::rf::edges $frequencies $s21]
set highpass [dict get $band low_hz]

# fit the two poles to the roll-off's shape from 300 MHz to 3 GHz, on a grid of 50 points a decade
set fit_points {}
foreach f $frequencies g $s21 {
    if {$f >= 300e6 && $f <= 3e9} {
        lappend fit_points $f $g
    }
}
set reference [kunara::rf::at $frequencies $s21 300e6]
set grid {}
for {set i 0} {$i <= 125} {incr i} {
    lappend grid [expr {100e6 * 10.0 ** ($i / 50.0)}]
}
set best {}
foreach pole1 $grid {
    foreach pole2 $grid {
        if {$pole2 < $pole1} {
            continue
        }
        set at_reference [sections_db 300e6 $highpass $pole1 $pole2]
        set sum 0.0
        foreach {f g} $fit_points {
            set error [expr {($g - $reference) - ([sections_db $f $highpass $pole1 $pole2] - $at_reference)}]
            set sum [expr {$sum + $error * $error}]
        }
        if {$best eq {} || $sum < [lindex $best 0]} {
            set best [list $sum $pole1 $pole2]
        }
    }
}
lassign $best sum pole1 pole2
if {$pole1 == [lindex $grid 0] || $pole2 == [lindex $grid end]} {
    error "the pole fit ended on the edge of its grid ([format %.3g $pole1] and [format %.3g $pole2] Hz)"
}
set fit_rms [expr {sqrt($sum / ([llength $fit_points] / 2))}]

# gain: S21 at 300 MHz referred to mid-band through the model's sections
set gain [expr {$reference - [sections_db 300e6 $highpass $pole1 $pole2]}]

# wake-up delay: an enable after an infinite sleep, as the burst bench's first one
set transient [file join $folder model_wake.sp]
deck $transient "Kunara model: wake-up of the transistors at $env(SIGNOFF_CORNER)" [join {
    "vpd npd 0 pwl(0 {vdd} 20n {vdd} 21n 0)"
    "rpd npd pd 200"
    "iref vdd iref pwl(0 0 20n 0 21n 50u)"
    "vterm rterm 0 0"
    "vin p1 0 dc 0 sin(0 6.3246m 300meg 0)"
    "rsrc p1 rfin 50"
    ".control"
    "set num_threads=1"
    "save v(rfout) v(pd)"
    "tran 50p 425n 0 50p"
    "write model_wake.raw v(rfout) v(pd)"
    ".endc"
} "\n"]
cd $folder
simulate $transient model_wake.log
cd $previous
set plot [kunara::raw::plot [kunara::raw::read [file join $folder model_wake.raw]] "Transient*"]
set times [kunara::raw::vector $plot time]
set burst [kunara::burst::wake -enable [list $times [kunara::raw::vector $plot v(pd)]] \
    -output [list $times [kunara::raw::vector $plot v(rfout)]] -period [expr {1.0 / 300e6}] \
    -settle {300e-9 400e-9} -level [expr {$vdd / 2}] -edge fall]
set wake [expr {[dict get $burst delay] * 1e9}]

# run the model under each tone
set parameters [list GAIN_DB $gain F_HIGHPASS_HZ $highpass F_POLE1_HZ $pole1 F_POLE2_HZ $pole2 T_WAKE_NS $wake]
set overrides {}
foreach {name value} $parameters {
    lappend overrides -P kunara_tone.$name=[format %.9g $value]
}
set model [file join $root model]
set program [file join $folder model_tone.vvp]
puts "model: iverilog"
if {[catch {exec iverilog -g2012 -I $model -o $program {*}$overrides \
        [file join $model kunara.sv] [file join $model kunara_meter.sv] [file join $model kunara_tone.sv] 2>@1} message]} {
    error "iverilog failed on the model: $message"
}
set worst 0.0
foreach tone $tones {
    puts "model: vvp at $tone MHz"
    if {[catch {exec vvp -n $program +tone_mhz=$tone 2>@1} output]} {
        error "the model failed under the $tone MHz tone: $output"
    }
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

# the parameters, and how far the model's committed set for this corner lies from them
puts [format "gain_db = %.4f" $gain]
puts [format "f_highpass_mhz = %.4f" [expr {$highpass / 1e6}]]
puts [format "f_pole1_mhz = %.2f" [expr {$pole1 / 1e6}]]
puts [format "f_pole2_mhz = %.2f" [expr {$pole2 / 1e6}]]
puts [format "fit_rms_db = %.4f" $fit_rms]
puts [format "wake_ns = %.3f" $wake]
set table [open [file join $model kunara_corners.svh]]
set text [read $table]
close $table
set prefix "KUNARA_[string toupper $env(SIGNOFF_CORNER)]"
set largest 0.0
foreach {name value} $parameters {
    if {![regexp -line "^`define ${prefix}_$name (\\S+)$" $text -> committed] || ![string is double -strict $committed]} {
        error "model/kunara_corners.svh holds no $name for $env(SIGNOFF_CORNER)"
    }
    if {$name eq "GAIN_DB"} {
        set share [expr {10.0 ** (($committed - $value) / 20.0) - 1.0}]
    } else {
        set share [expr {$committed / $value - 1.0}]
    }
    set largest [expr {max($largest, abs($share))}]
}
puts [format "table_error_pct = %.3f" [expr {$largest * 100.0}]]
