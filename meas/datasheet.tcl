# Worst-corner table for the datasheet from a sign-off run's values

set here [file dirname [file normalize [info script]]]
source [file join $here pick.tcl]

lassign $argv values output
if {$values eq "" || $output eq ""} {
    error "usage: tclsh meas/datasheet.tcl VALUES_CSV OUTPUT_MD [LIMITS_TOML ...]"
}
set limits [lrange $argv 2 end]
if {[llength $limits] == 0} {
    set limits [list [file join [file dirname $here] signoff kunara.limits.toml] [file join [file dirname $here] signoff kunara.toml]]
}

# read each row's bound from the [[spec]] tables
set bounds [dict create]
foreach path $limits {
    set channel [open $path]
    set name ""
    foreach line [split [read $channel] "\n"] {
        if {[regexp {^\s*\[\[spec\]\]} $line]} {
            set name ""
        } elseif {[regexp {^\s*name\s*=\s*"([^"]+)"} $line -> found]} {
            set name $found
        } elseif {$name ne "" && [regexp {^\s*(min|max)\s*=\s*(\S+)} $line -> bound limit]} {
            dict set bounds $name [list $bound $limit]
        } elseif {$name ne "" && [regexp {^\s*unit\s*=\s*"([^"]*)"} $line -> unit]} {
            dict set units $name $unit
        }
    }
    close $channel
}

# read the values: row, where, value, unit, netlist
set channel [open $values]
set header [gets $channel]
if {$header ne "row,where,value,unit,netlist"} {
    error "$values does not start with the expected header (it has '$header')"
}
set found [dict create]
set netlists [dict create]
while {[gets $channel line] >= 0} {
    if {$line eq ""} {
        continue
    }
    set fields [split $line ","]
    if {[llength $fields] != 5} {
        error "$values: unreadable line '$line'"
    }
    lassign $fields row where value unit netlist
    if {$value eq ""} {
        continue
    }
    dict set found $row $where $value
    dict set netlists $row $netlist
}
close $channel
if {[dict size $found] == 0} {
    error "$values holds no value"
}

# one line for each row: its limit, its worst corner and the typical value
set lines [list "| Row | Limit | Worst | Where | Typical | Netlist |" "|---|---|---|---|---|---|"]
dict for {row byCorner} $found {
    if {![dict exists $bounds $row]} {
        error "row $row has no bound in [join $limits {, }]"
    }
    lassign [dict get $bounds $row] bound limit
    lassign [kunara::pick::worst $byCorner $bound] where worst
    set typical [expr {[dict exists $byCorner tt_1v80_27] ? [dict get $byCorner tt_1v80_27] : "-"}]
    set unit [expr {[dict exists $units $row] ? [dict get $units $row] : ""}]
    set words [expr {$bound eq "min" ? "at least" : "at most"}]
    lappend lines "| $row | $words $limit $unit | $worst | $where | $typical | [dict get $netlists $row] |"
}
set channel [open $output w]
puts $channel [join $lines "\n"]
close $channel
puts "datasheet table written to $output ([expr {[llength $lines] - 2}] rows)"
