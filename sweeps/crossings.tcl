# Run the short benches at the crossings of the corners and tabulate the rows

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
set config sweeps/crossings.toml
set benches {sparam noise headroom stability}
set corners {ss_1v98_m40 ff_1v62_85 ff_1v62_m40 ss_1v62_85_rclow ff_1v98_85_rchigh ss_1v62_m40_rclow ff_1v62_85_rchigh}
set output [lindex $argv 0]
if {$output eq ""} {
    set output build/crossings.md
}

# one bench at one corner after another, nominal samples only
set lines [list "| Corner | Bench | Row | Figure | Status |" "|---|---|---|---|---|"]
set misses 0
foreach corner $corners {
    foreach bench $benches {
        puts "crossings: $bench at $corner"
        # a missed row makes signoff exit non-zero, so read the log either way
        catch {exec signoff sim $config $bench --corner $corner --samples 0 2>@1} log
        set found 0
        foreach {-> row status value unit} [regexp -all -inline -line {^row (\S+), (met|missed) on the \S+[^:]*: (\S+) ([^ (]*)} $log] {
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
puts "crossings: $misses rows missed or not run; table in $output"
