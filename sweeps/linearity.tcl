# Linearity record at the typical corner and the corner of least compression point

# Usage: tclsh sweeps/linearity.tcl OUTPUT [JOBS]. The worst corner is the one whose committed
# P1DB_IN_DBM in model/kunara_corners.svh is least.
set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
foreach part {pick corners} {
    source [file join meas $part.tcl]
}
lassign $argv output jobs
if {$output eq ""} {
    error "usage: tclsh sweeps/linearity.tcl OUTPUT \[JOBS\]"
}
if {$jobs eq ""} {
    set jobs 2
}

# choose the corners
set table [kunara::corners::read model/kunara_corners.svh]
lassign [kunara::corners::least $table P1DB_IN_DBM] worst worst_p1db
set corners [lsort -unique [list tt_1v80_27 $worst]]
set corners [concat tt_1v80_27 [lsearch -all -inline -not -exact $corners tt_1v80_27]]
puts "linearity: typical corner and $worst (committed P1dB $worst_p1db dBm)"

# run the bench; a failure at one corner is recorded, not hidden
catch {exec signoff sim sweeps/linearity.toml linearity --corner [join $corners ,] --samples 0 -j $jobs >@stdout 2>@stderr}
set figures {
    iip3_m35_dbm model_iip3_m35_dbm "IIP3 from two tones at -35 dBm each (dBm)"
    iip3_m29_dbm model_iip3_m29_dbm "IIP3 from two tones at -29 dBm each (dBm)"
    hd2_m30_dbc model_hd2_m30_dbc "Second harmonic at -30 dBm in (dBc)"
    hd2_m20_dbc model_hd2_m20_dbc "Second harmonic at -20 dBm in (dBc)"
    gain_m20_db model_gain_m20_db "Gain at -20 dBm in (dB)"
}
set failed {}
foreach corner $corners {
    set log [file join build signoff linearity.sim.linearity spec linearity $corner command.log]
    set text ""
    if {[file exists $log]} {
        set channel [open $log]
        set text [read $channel]
        close $channel
    }
    foreach name [concat [lmap {a b c} $figures {list $a $b}] im3_slope] {
        foreach one $name {
            if {[regexp -line "^$one = (\\S+)$" $text -> number] && [string is double -strict $number]} {
                set value($corner,$one) $number
            } elseif {$corner ni $failed} {
                lappend failed $corner
            }
        }
    }
    set p1db($corner) [kunara::corners::get $table $corner P1DB_IN_DBM]
}

# write the record
set commit [string trim [exec git rev-parse --short HEAD]]
set lines [list "# Linearity" "" \
    "Written by \`make linearity\` (sweeps/linearity.tcl) from \`signoff sim sweeps/linearity.toml linearity --corner [join $corners ,] --samples 0\` at commit $commit, on the extracted amplifier and on the model with its committed parameters (model/kunara_corners.svh) for the same corner. The worst corner is the one with the least committed input-referred 1 dB compression point. Tones come from a 50 ohm source, levels are the available power of each tone, and the two tones sit at 295 and 305 MHz." ""]
set header "| Figure |"
set rule "|---|"
foreach corner $corners {
    append header " $corner transistors | $corner model |"
    append rule "---|---|"
}
lappend lines $header $rule
set row "| Input P1dB from the model bench, committed (dBm) |"
foreach corner $corners {
    append row " [format %.2f $p1db($corner)] | [format %.2f $p1db($corner)] |"
}
lappend lines $row
foreach {name model_name label} $figures {
    set row "| $label |"
    foreach corner $corners {
        foreach one [list $name $model_name] {
            if {![info exists value($corner,$one)]} {
                append row " no figure |"
            } elseif {[string match *hd2* $one] && $value($corner,$one) < -150} {
                append row " none |"
            } else {
                append row " [format %.2f $value($corner,$one)] |"
            }
        }
    }
    lappend lines $row
}
set row "| Slope of the third-order products (dB/dB) |"
foreach corner $corners {
    if {[info exists value($corner,im3_slope)]} {
        append row " [format %.2f $value($corner,im3_slope)] | |"
    } else {
        append row " no figure | |"
    }
}
lappend lines $row ""

# how far the model's intercept lies from the transistors'
set gaps {}
foreach corner $corners {
    foreach level {m35 m29} {
        if {[info exists value($corner,iip3_${level}_dbm)] && [info exists value($corner,model_iip3_${level}_dbm)]} {
            lappend gaps [expr {$value($corner,model_iip3_${level}_dbm) - $value($corner,iip3_${level}_dbm)}]
        }
    }
}
if {[llength $gaps] > 0} {
    set gaps [lsort -real $gaps]
    lappend lines "The model's IIP3 lies [format %.2f [lindex $gaps 0]] to [format %.2f [lindex $gaps end]] dB above the transistors' (a negative figure is below). A slope other than 3 means that the transistors' products do not follow a third-order law at these levels, so their IIP3 depends on the level it is read at." ""
}
lappend lines "The model's saturation is an odd cubic at its input, so it makes no second harmonic (\"none\") and its IIP3 lies 9.64 dB above its compression point by construction. It carries the transistors' compression at 300 MHz alone: their even-order products, their gain expansion before compression and any change of linearity with frequency are not in it."
foreach corner $failed {
    lappend lines "" "The bench gave no full set of figures at $corner; its log is build/signoff/linearity.sim.linearity/spec/linearity/$corner/command.log."
}
set channel [open $output w]
puts $channel [join $lines "\n"]
close $channel
puts "linearity: wrote $output"
if {[llength $failed] > 0} {
    exit 1
}
