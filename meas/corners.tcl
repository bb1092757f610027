# Committed model parameters

namespace eval kunara::corners {}

# the parameters of model/kunara_corners.svh as a dict {corner {NAME value ...} ...}, corners in
# lower case
proc kunara::corners::read {path} {
    if {![file exists $path]} {
        error "the parameter table $path does not exist"
    }
    set channel [open $path]
    set text [::read $channel]
    close $channel
    set table [dict create]
    foreach line [split $text "\n"] {
        if {![regexp {^`define KUNARA_([A-Z0-9]+_[0-9A-Z]+_[0-9A-Z]+)_([A-Z0-9_]+) (\S+)$} $line -> corner name value]} {
            continue
        }
        if {![string is double -strict $value] || [string match -nocase *nan* $value]} {
            error "the parameter table $path gives $name at [string tolower $corner] as '$value'"
        }
        dict set table [string tolower $corner] $name $value
    }
    if {[dict size $table] == 0} {
        error "the parameter table $path holds no parameter"
    }
    return $table
}

# one parameter at one corner
proc kunara::corners::get {table corner name} {
    if {![dict exists $table $corner $name]} {
        error "the parameter table holds no $name for $corner: run make model"
    }
    dict get $table $corner $name
}

# the corner where a parameter is least, as {corner value}; needs pick.tcl
proc kunara::corners::least {table name} {
    set values [dict create]
    dict for {corner parameters} $table {
        dict set values $corner [get $table $corner $name]
    }
    kunara::pick::worst $values min
}
