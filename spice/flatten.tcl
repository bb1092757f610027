# Flat netlist of the top cell

# Usage: tclsh spice/flatten.tcl TOP.spice OUT.spice LEAF.spice ...
# The drawn top cell extracts flat, with a leaf's inner net n of instance xai named xai_n. This
# writes the schematic the same way, so that benches and LVS name every net alike in both.
lassign $argv top out
set leaves [lrange $argv 2 end]

# read a netlist into lines, joining continuations
proc lines_of {path} {
    set channel [open $path]
    set text [regsub -all {\n\+} [read $channel] " "]
    close $channel
    split $text "\n"
}

# collect each leaf's ports and device lines
set cells [dict create]
foreach path $leaves {
    set cell ""
    foreach line [lines_of $path] {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0 || [string index $line 0] eq "*"} {
            continue
        }
        switch -glob -- [string tolower [lindex $words 0]] {
            .subckt {
                set cell [lindex $words 1]
                dict set cells $cell ports [lrange $words 2 end]
                dict set cells $cell devices {}
            }
            .ends {
                set cell ""
            }
            .end {}
            x* {
                if {$cell eq ""} {
                    error "$path: a device outside a .subckt: $line"
                }
                dict with cells $cell {
                    lappend devices $line
                }
            }
            default {
                error "$path: a line that is not understood: $line"
            }
        }
    }
}

# number of nets of a kit device, before its model name
proc net_count {words} {
    foreach index {3 4 5} {
        if {[string match sky130_fd_pr__* [lindex $words $index]]} {
            return [expr {$index - 1}]
        }
    }
    error "no kit model on the line: $words"
}

# write the top cell with each leaf instance replaced by its devices
set output [open $out w]
puts $output "* Kunara top cell, flat: written by spice/flatten.tcl from the leaf netlists and spice/kunara.spice"
set inside 0
set instances 0
foreach line [lines_of $top] {
    set words [regexp -all -inline {\S+} $line]
    set first [string tolower [lindex $words 0]]
    if {$first eq ".subckt" && [lindex $words 1] eq "kunara"} {
        set inside 1
        puts $output $line
    } elseif {$first eq ".ends"} {
        set inside 0
        puts $output ".ends kunara"
    } elseif {$inside && [string match x* $first]} {
        set cell [lindex $words end]
        if {![dict exists $cells $cell]} {
            error "$top: $cell is not among the leaves given"
        }
        set ports [dict get $cells $cell ports]
        set nets [lrange $words 1 end-1]
        if {[llength $ports] != [llength $nets]} {
            error "$top: [lindex $words 0] has [llength $nets] nets for the [llength $ports] ports of $cell"
        }
        set map [dict create]
        foreach port $ports net $nets {
            dict set map $port $net
        }
        set prefix [string range $first 1 end]
        foreach device [dict get $cells $cell devices] {
            set parts [regexp -all -inline {\S+} $device]
            set count [net_count $parts]
            set renamed {}
            foreach net [lrange $parts 1 $count] {
                lappend renamed [expr {[dict exists $map $net] ? [dict get $map $net] : "${first}_$net"}]
            }
            puts $output [join [concat "X${prefix}_[string range [lindex $parts 0] 1 end]" $renamed [lrange $parts [expr {$count + 1}] end]] " "]
        }
        incr instances
    } elseif {$inside && $first ne "" && ![string match {\**} $first]} {
        error "$top: a line inside kunara that is not an instance: $line"
    }
}
close $output
if {$instances == 0} {
    error "$top: no .subckt kunara with leaf instances"
}
puts "flatten: $instances leaf instances written to $out"
