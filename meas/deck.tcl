# Decks of a command bench around the amplifier

namespace eval kunara::deck {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable compiled {}
}

# run one ngspice deck and fail on any sign of a failed analysis; returns the log's text
proc kunara::deck::simulate {deck log} {
    puts "[file rootname [file tail [info script]]]: ngspice [file tail $deck]"
    if {[catch {exec ngspice -b -o $log $deck 2>@1} message]} {
        error "ngspice failed on $deck: $message (see $log)"
    }
    set channel [open $log]
    set text [read $channel]
    close $channel
    if {[regexp -nocase -line {^(.*(no convergence|singular matrix|transient op|no such vector).*|error.*)$} $text line]} {
        error "ngspice reported '$line' on $deck (see $log)"
    }
    return $text
}

# write a deck around the amplifier and its fixture in signoff's run folder, and run it there
proc kunara::deck::run {name title body} {
    global env
    variable root
    set folder $env(SIGNOFF_DIR)
    set path [file join $folder $name.sp]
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
    puts $channel [join $body "\n"]
    puts $channel ".end"
    close $channel
    set previous [pwd]
    cd $folder
    set status [catch {simulate $path $name.log} result]
    cd $previous
    if {$status} {
        error $result
    }
    return $result
}

# the committed model in Icarus at one corner's parameter set, under kunara_tone's arguments;
# returns vvp's output
proc kunara::deck::model {corner arguments} {
    global env
    variable root
    variable compiled
    set model [file join $root model]
    set prefix "KUNARA_[string toupper $corner]"
    set program [file join $env(SIGNOFF_DIR) model_tone.vvp]
    if {$compiled ne $prefix} {
        puts "[file rootname [file tail [info script]]]: iverilog with `$prefix"
        if {[catch {exec iverilog -g2012 -I $model -o $program "-DKUNARA_TONE_SET=`$prefix" \
                [file join $model kunara.sv] [file join $model kunara_meter.sv] [file join $model kunara_tone.sv] 2>@1} message]} {
            error "iverilog failed on the model: $message"
        }
        set compiled $prefix
    }
    puts "[file rootname [file tail [info script]]]: vvp $arguments"
    if {[catch {exec vvp -n $program {*}$arguments 2>@1} output]} {
        error "the model failed under $arguments: $output"
    }
    return $output
}
