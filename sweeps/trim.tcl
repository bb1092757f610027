# Trim codes at each corner

# Usage: tclsh sweeps/trim.tcl CONFIG OUTPUT BENCH FIGURES CODES CORNERS, with FIGURES, CODES (0 to 7)
# and CORNERS as Tcl lists. Runs the bench on the extracted top cell at every code and corner, one
# run after another, and writes a table of the figures with every row that missed.
set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
lassign $argv config output bench figures codes corners
if {[llength $corners] == 0 || [llength $codes] == 0 || [llength $figures] == 0} {
    error "usage: tclsh sweeps/trim.tcl CONFIG OUTPUT BENCH FIGURES CODES CORNERS"
}

set header "| Corner | Code |"
set rule "|---|---|"
foreach figure $figures {
    append header " $figure |"
    append rule "---|"
}
set lines [list $header $rule]
set misses {}
set failures 0
foreach corner $corners {
    foreach code $codes {
        set binary [format %d%d%d [expr {($code >> 2) & 1}] [expr {($code >> 1) & 1}] [expr {$code & 1}]]
        puts "trim: $bench at $corner, code $binary"

        # a missed row makes signoff exit non-zero, so read the log either way
        catch {exec signoff sim $config $bench --corner $corner --samples 0 --at trim=$code 2>@1} log
        set pattern "^$bench $corner trim=$code\\.0: (.*)$"
        if {![regexp -line $pattern $log -> printed]} {
            puts $log
            lappend lines "| $corner | $binary | [join [lrepeat [llength $figures] {not run}] { | }] |"
            incr failures
            continue
        }
        set values [dict create]
        foreach pair [split $printed ","] {
            if {[regexp {^\s*(\S+)=(\S+)\s*$} $pair -> name value]} {
                dict set values $name $value
            }
        }
        set row "| $corner | $binary |"
        foreach figure $figures {
            append row [expr {[dict exists $values $figure] ? " [dict get $values $figure] |" : " none |"}]
        }
        lappend lines $row

        # a run that printed none of the figures failed: keep its message
        if {[dict size $values] == 0} {
            lappend misses "| $corner | $binary | (no figure) | [string trim $printed] |"
            incr failures
        }

        # rows missed at this code, the crossing rows' extra supply runs among them
        foreach {line name where} [regexp -all -inline -line {^row (\S+), missed[^:]*: .* at (\S+ trim=.*)$} $log] {
            lappend misses "| $corner | $binary | $name | [string trim $line] |"
        }
    }
}

# write the table and the misses
lappend lines "" "Rows missed:" ""
if {[llength $misses] == 0} {
    lappend lines "none"
} else {
    lappend lines "| Corner | Code | Row | Line |" "|---|---|---|---|" {*}$misses
}
file mkdir [file dirname $output]
set channel [open $output w]
puts $channel [join $lines "\n"]
close $channel
puts [join $lines "\n"]
puts "trim: [llength $misses] rows missed or runs failed, $failures runs printed no figure; table in $output"
if {$failures > 0} {
    exit 1
}
