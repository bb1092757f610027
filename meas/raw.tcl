# ngspice raw-file reader

namespace eval kunara::raw {
    namespace export read plot vector
}

# read every plot of a raw file, ASCII or binary
proc kunara::raw::read {path} {
    if {![file exists $path]} {
        error "raw file $path does not exist"
    }
    set channel [open $path rb]
    set bytes [::read $channel]
    close $channel
    if {[string length $bytes] == 0} {
        error "raw file $path is empty"
    }

    set plots {}
    set at 0
    while {$at < [string length $bytes]} {
        # skip blank space between plots
        if {![regexp -start $at -indices {\S} $bytes found]} {
            break
        }
        set at [lindex $found 0]
        lassign [ReadPlot $path $bytes $at] plot at
        lappend plots $plot
    }
    if {[llength $plots] == 0} {
        error "raw file $path holds no plot"
    }
    return $plots
}

# one plot from the byte offset given; returns {plot next-offset}
proc kunara::raw::ReadPlot {path bytes at} {
    set header {}
    set names {}
    set count -1
    set points -1
    set complex 0
    set format ""

    # read the header line by line
    while {1} {
        set end [string first "\n" $bytes $at]
        if {$end < 0} {
            error "raw file $path: header ends without Values or Binary"
        }
        set line [string trimright [string range $bytes $at [expr {$end - 1}]] "\r"]
        set at [expr {$end + 1}]
        if {[regexp {^(Values|Binary):\s*$} $line -> format]} {
            break
        }
        if {![regexp {^([^:]+):\s*(.*)$} $line -> key value]} {
            error "raw file $path: unreadable header line '$line'"
        }
        switch -- $key {
            "Flags" {
                set complex [expr {[lsearch -exact [split $value] complex] >= 0}]
            }
            "No. Variables" {
                if {![string is integer -strict $value] || $value < 1} {
                    error "raw file $path: bad variable count '$value'"
                }
                set count $value
            }
            "No. Points" {
                if {![string is integer -strict $value] || $value < 0} {
                    error "raw file $path: bad point count '$value'"
                }
                set points $value
            }
            "Variables" {
                if {$count < 1} {
                    error "raw file $path: variables listed before their count"
                }
                set names [ReadNames $path $bytes at $count]
            }
        }
        dict set header $key $value
    }
    foreach key {Plotname Flags} {
        if {![dict exists $header $key]} {
            error "raw file $path: header has no $key"
        }
    }
    if {$count < 1 || $points < 0 || [llength $names] != $count} {
        error "raw file $path: header lacks its variables or points"
    }

    if {$format eq "Binary"} {
        lassign [ReadBinary $path $bytes $at $count $points $complex] columns at
    } else {
        lassign [ReadAscii $path $bytes $at $count $points $complex] columns at
    }

    set data [dict create]
    foreach name $names column $columns {
        dict set data $name $column
    }
    set plot [dict create title [dict get $header Title] plotname [dict get $header Plotname] \
        complex $complex names $names points $points data $data]
    return [list $plot $at]
}

proc kunara::raw::ReadNames {path bytes atName count} {
    upvar 1 $atName at
    set names {}
    for {set index 0} {$index < $count} {incr index} {
        set end [string first "\n" $bytes $at]
        if {$end < 0} {
            error "raw file $path: variable list is cut short"
        }
        set line [string trim [string range $bytes $at [expr {$end - 1}]]]
        set at [expr {$end + 1}]
        set words [split [regsub -all {\s+} $line " "] " "]
        if {[llength $words] < 3 || [lindex $words 0] != $index} {
            error "raw file $path: bad variable line '$line'"
        }
        lappend names [string tolower [lindex $words 1]]
    }
    return $names
}

proc kunara::raw::ReadBinary {path bytes at count points complex} {
    set width [expr {$complex ? 16 : 8}]
    set size [expr {$count * $points * $width}]
    if {[string length $bytes] - $at < $size} {
        error "raw file $path: binary data is cut short ([expr {[string length $bytes] - $at}] of $size bytes)"
    }
    binary scan [string range $bytes $at [expr {$at + $size - 1}]] "q*" numbers
    set step [expr {$complex ? 2 : 1}]
    set index 0
    for {set point 0} {$point < $points} {incr point} {
        for {set column 0} {$column < $count} {incr column} {
            if {$complex} {
                set value [lrange $numbers $index [expr {$index + 1}]]
            } else {
                set value [lindex $numbers $index]
            }
            CheckNumber $path $value
            lappend column_$column $value
            incr index $step
        }
    }
    return [list [Columns $count] [expr {$at + $size}]]
}

proc kunara::raw::ReadAscii {path bytes at count points complex} {
    for {set point 0} {$point < $points} {incr point} {
        for {set column 0} {$column < $count} {incr column} {
            if {![regexp -start $at -indices {\S+} $bytes found]} {
                error "raw file $path: values are cut short at point $point"
            }
            set word [string range $bytes {*}$found]
            set at [expr {[lindex $found 1] + 1}]
            if {$column == 0} {
                if {$word ne $point} {
                    error "raw file $path: point $point is numbered '$word'"
                }
                regexp -start $at -indices {\S+} $bytes found
                set word [string range $bytes {*}$found]
                set at [expr {[lindex $found 1] + 1}]
            }
            if {$complex} {
                set value [split $word ","]
                if {[llength $value] != 2} {
                    error "raw file $path: '$word' is no complex value"
                }
            } else {
                set value [lindex [split $word ","] 0]
            }
            CheckNumber $path $value
            lappend column_$column $value
        }
    }
    return [list [Columns $count] $at]
}

# the caller's column_N lists, in order
proc kunara::raw::Columns {count} {
    set columns {}
    for {set column 0} {$column < $count} {incr column} {
        upvar 1 column_$column values
        if {![info exists values]} {
            set values {}
        }
        lappend columns $values
    }
    return $columns
}

proc kunara::raw::CheckNumber {path value} {
    foreach part $value {
        if {![string is double -strict $part] || [string match -nocase *nan* $part]} {
            error "raw file $path: '$part' is no number"
        }
    }
}

# the plot whose name matches a pattern (the last such plot)
proc kunara::raw::plot {plots pattern} {
    set chosen {}
    foreach plot $plots {
        if {[string match -nocase $pattern [dict get $plot plotname]]} {
            set chosen $plot
        }
    }
    if {$chosen eq {}} {
        error "no plot matches '$pattern'"
    }
    return $chosen
}

# one vector of a plot by its name; ngspice writes a voltage vector made by let as v(name)
proc kunara::raw::vector {plot name} {
    set key [string tolower $name]
    if {![dict exists $plot data $key] && [dict exists $plot data "v($key)"]} {
        set key "v($key)"
    }
    if {![dict exists $plot data $key]} {
        error "plot '[dict get $plot plotname]' has no vector $name (it has [dict get $plot names])"
    }
    return [dict get $plot data $key]
}

# the run folder of a post script: signoff's SIGNOFF_DIR, else the script's first argument
proc kunara::raw::run_folder {} {
    global env argv
    if {[info exists env(SIGNOFF_DIR)]} {
        return $env(SIGNOFF_DIR)
    }
    if {[llength $argv] == 1} {
        return [lindex $argv 0]
    }
    error "usage: tclsh [file tail $::argv0] FOLDER (or set SIGNOFF_DIR)"
}
