# Headroom: the supply drop at which S21 at 300 MHz first moves 1 dB either way

foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD} {
    if {![info exists env($name)]} {
        error "headroom runs under signoff, which sets $name"
    }
}
set root [file dirname [file dirname [file normalize [info script]]]]
set folder $env(SIGNOFF_DIR)
set vdd $env(SIGNOFF_VDD)
set step 0.01
set steps 80
set code [expr {[info exists env(SIGNOFF_TRIM)] ? int($env(SIGNOFF_TRIM)) : 4}]

# read each subcircuit of a netlist: cell -> {ports {...} lines {{word ...} ...}}
proc subcircuits {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    regsub -all {\n\+} $text " " text
    set found [dict create]
    set cell ""
    foreach line [split $text "\n"] {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        if {[lindex $words 0] eq ".subckt"} {
            set cell [lindex $words 1]
            dict set found $cell ports [lmap word [lrange $words 2 end] {if {[string match *=* $word]} break; set word}]
            dict set found $cell lines {}
        } elseif {[lindex $words 0] eq ".ends"} {
            set cell ""
        } elseif {$cell ne "" && [llength $words] > 0} {
            dict with found $cell {
                lappend lines $words
            }
        }
    }
    return $found
}

# the MOSFETs of a list of instance lines: {{name drain gate source body model} ...}
proc mosfets {lines} {
    set found {}
    foreach words $lines {
        set model [lsearch -inline -regexp $words {^sky130_fd_pr__[np]fet_01v8$}]
        if {[regexp {^x} [lindex $words 0]] && $model ne ""} {
            lappend found [list {*}[lrange $words 0 4] $model]
        }
    }
    return $found
}

# devices switched by power-down or trim are not stacked signal or bias devices
proc is_switch {gate} {
    regexp {^(pd|pdb|pdin|trim\d)$} $gate
}

# the leaves' MOSFETs with their nets named as in the flat top cell (xcg_src, load, vss)
set leaves [dict create]
foreach cell {kunara_bias kunara_cg kunara_ai kunara_buf} {
    set leaves [dict merge $leaves [subcircuits [file join $root build netlist $cell.spice]]]
}
set top [dict get [subcircuits [file join $root spice kunara.spice]] kunara]
set devices {}
foreach words [dict get $top lines] {
    set instance [lindex $words 0]
    set cell [lindex $words end]
    if {![dict exists $leaves $cell]} {
        continue
    }
    set outside [dict create]
    foreach port [dict get $leaves $cell ports] net [lrange $words 1 end-1] {
        dict set outside $port $net
    }
    foreach device [mosfets [dict get $leaves $cell lines]] {
        lassign $device name drain gate source body model
        if {[is_switch $gate]} {
            continue
        }
        set nets {}
        foreach net [list $drain $gate $source $body] {
            lappend nets [expr {[dict exists $outside $net] ? [dict get $outside $net] : "${instance}_$net"}]
        }
        set label "[string range $instance 1 end]_[regsub -all {[^a-z0-9]+} [string range $name 1 end] _]"
        lappend devices [list $label "m.xdut.$instance.$name.m$model" $nets $model]
    }
}
if {[llength $devices] == 0} {
    error "no leaf device was found in the schematic netlists"
}

# an extracted top cell renumbers its devices: find each stacked device by its nets
set stacked {cg_mt cg_mcg cg_mcas ai_mpl ai_m2 ai_m1 ai_m3 ai_ms buf_mb buf_msk}
set netlist [subcircuits $env(SIGNOFF_NETLIST)]
set extracted [dict exists $netlist kunara]
if {$extracted} {
    set flat [mosfets [dict get $netlist kunara lines]]
    set found {}
    foreach device $devices {
        lassign $device label path nets model
        if {$label ni $stacked} {
            continue
        }
        lassign $nets drain gate source body
        set paths {}
        foreach candidate $flat {
            lassign $candidate name d g s b m
            if {$m eq $model && $g eq $gate && $b eq $body && [lsort [list $d $s]] eq [lsort [list $drain $source]]} {
                lappend paths "m.xdut.$name.m$model"
            }
        }
        if {[llength $paths] == 0} {
            error "the stacked device $label ($nets) is not in the extracted netlist"
        }
        foreach path $paths {
            lappend found [list $label $path]
        }
    }
    set devices $found
} else {
    set devices [lmap device $devices {lrange $device 0 1}]
}

# write the deck: one operating point and one AC point for each supply step
set deck [file join $folder headroom.sp]
set channel [open $deck w]
puts $channel "* Kunara headroom at $env(SIGNOFF_CORNER)"
puts $channel ".include \"$env(SIGNOFF_HEADER)\""
puts $channel ".include \"$env(SIGNOFF_NETLIST)\""
if {!$extracted} {
    puts $channel ".include \"[file join $root spice kunara.spice]\""
}
puts $channel ".include \"[file join $root benches fixture.spice]\""
puts $channel "iref vdd iref 50u"
puts $channel "vpd npd 0 0"
puts $channel "rpd npd pd 200"
puts $channel "v1 p1 0 dc 0 ac 2"
puts $channel "r1 p1 rfin 50"
puts $channel "vterm rterm 0 0"
puts $channel ".control"
for {set index 0} {$index <= $steps} {incr index} {
    set supply [format %.4f [expr {$vdd - $index * $step}]]
    puts $channel "echo \"headroom step $index vdd $supply\""
    puts $channel "alter vdd dc = $supply"
    foreach source {vtrim2 vtrim1 vtrim0} bit [list [expr {($code >> 2) & 1}] [expr {($code >> 1) & 1}] [expr {$code & 1}]] {
        puts $channel "alter $source dc = [expr {$bit * $supply}]"
    }
    puts $channel "op"
    if {$index == 0} {
        foreach device $devices {
            lassign $device label path
            puts $channel "let hr = abs(@$path\[vds\]) - abs(@$path\[vdsat\])"
            puts $channel "echo \"headroom device $label \$&hr\""
        }
    }
    puts $channel "ac lin 1 300meg 300meg"
    puts $channel "let s21 = db(v(rfout))"
    puts $channel "echo \"headroom s21 \$&s21\""
}
puts $channel ".endc"
puts $channel ".end"
close $channel

# run it
set log [file join $folder headroom.log]
# ngspice writes notes on stderr and the step markers on stdout; -o keeps them in order
if {[catch {exec ngspice -b -o $log $deck 2>@1} message]} {
    error "ngspice failed on the headroom deck: $message (see $log)"
}
set channel [open $log]
set text [read $channel]
close $channel

# split the log at each step and read it
set chunks [lrange [regexp -all -inline -indices -line {^headroom step \d+ vdd \S+$} $text] 0 end]
if {[llength $chunks] != $steps + 1} {
    error "the headroom log holds [llength $chunks] of [expr {$steps + 1}] steps"
}
set results {}
set margins {}
for {set index 0} {$index <= $steps} {incr index} {
    set begin [lindex $chunks $index 0]
    set end [expr {$index < $steps ? [lindex $chunks [expr {$index + 1}] 0] - 1 : [string length $text]}]
    set chunk [string range $text $begin $end]
    if {[regexp -nocase {transient op|no convergence|singular matrix|error} $chunk]} {
        set results [linsert $results end [list $index fallback]]
        continue
    }
    if {![regexp -line {^headroom s21 (\S+)$} $chunk -> s21] || ![string is double -strict $s21]} {
        error "step $index printed no S21"
    }
    lappend results [list $index $s21]
    if {$index == 0} {
        foreach {-> label value} [regexp -all -inline -line {^headroom device (\S+) (\S+)$} $chunk] {
            if {![string is double -strict $value]} {
                error "device $label has no Vds - Vdsat"
            }
            if {![dict exists $margins $label] || $value < [dict get $margins $label]} {
                dict set margins $label $value
            }
        }
        dict for {label value} $margins {
            puts [format "vdsm_%s_mv = %.1f" $label [expr {$value * 1e3}]]
        }
    }
}

# a stacked device already in triode at the corner's supply hides the loss it causes
set start [lindex $results 0 1]
if {$start eq "fallback"} {
    error "the operating point at the corner's supply fell back to a transient one"
}
foreach label $stacked {
    if {![dict exists $margins $label]} {
        error "the stacked device $label is not in the netlist"
    }
    set value [dict get $margins $label]
    if {$value < 0} {
        error "$label is in triode at the corner's supply ([format %.0f [expr {$value * 1e3}]] mV), so no headroom is printed"
    }
}

# the first step at which S21 moves 1 dB either way, interpolated within the step
set margin {}
set previous [list 0 0.0]
foreach result $results {
    lassign $result index s21
    if {$s21 eq "fallback"} {
        error "the operating point at step $index fell back to a transient one before S21 moved"
    }
    set moved [expr {abs($s21 - $start)}]
    if {$moved >= 1.0} {
        lassign $previous last_index last_moved
        set share [expr {(1.0 - $last_moved) / ($moved - $last_moved)}]
        set margin [expr {($last_index + $share * ($index - $last_index)) * $step * 1e3}]
        break
    }
    set previous [list $index $moved]
}
puts [format "s21_start_db = %.4f" $start]
if {$margin eq {}} {
    error "S21 stayed within 1 dB down to [format %.3f [expr {$vdd - $steps * $step}]] V, so the sweep shows only a bound"
}
puts [format "margin_mv = %.1f" $margin]
