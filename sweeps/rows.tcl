# Run benches at a list of corners, one after another, and tabulate the rows

# Usage: tclsh sweeps/rows.tcl CONFIG OUTPUT VIEW BENCHES CORNERS, with VIEW "extracted" or
# "schematic" and BENCHES and CORNERS as Tcl lists; each bench runs its nominal sample only.
set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
lassign $argv config output view benches corners
if {$view ni {extracted schematic}} {
    error "the view must be extracted or schematic, not '$view'"
}
set options [expr {$view eq "schematic" ? {--schematic} : {}}]

set lines [list "| Corner | Bench | Row | Figure | Status |" "|---|---|---|---|---|"]
set misses 0
foreach corner $corners {
    foreach bench $benches {
        puts "rows: $bench at $corner ($view)"
        # a missed row makes signoff exit non-zero, so read the log either way
        # give each corner its own run folder, so that corners can run side by side
        set folder [file join build rows [file rootname [file tail $config]].$bench.$corner]
        catch {exec signoff sim $config $bench --corner $corner --samples 0 --out $folder {*}$options 2>@1} log
        set found 0
        foreach {-> row status value unit} [regexp -all -inline -line {^row (\S+), (met|missed)[^:]*: (\S+) ([^ (]*)} $log] {
            lappend lines "| $corner | $bench | $row | $value $unit | $status |"
            if {$status eq "missed" && ![string match *stretch* $row]} {
                incr misses
            }
            set found 1
        }
        if {!$found} {
            puts $log
            lappend lines "| $corner | $bench | | | no row printed |"
            incr misses
        }
    }
}

# write the table
file mkdir [file dirname $output]
set channel [open $output w]
puts $channel [join $lines "\n"]
close $channel
puts [join $lines "\n"]
puts "rows: $misses rows missed or not run; table in $output"
