# Run the measurement cases; a case named in tests/misses fails without failing the run

set here [file dirname [file normalize [info script]]]
set misses {}
set listed [file join $here misses]
if {[file exists $listed]} {
    set channel [open $listed]
    foreach line [split [read $channel] "\n"] {
        set line [string trim $line]
        if {$line ne "" && [string index $line 0] ne "#"} {
            lappend misses [lindex $line 0]
        }
    }
    close $channel
}

# run each file in its own tclsh and read its verdicts
set failed {}
set total 0
set broken {}
foreach file [lsort [glob -directory $here *.test]] {
    puts "running [file tail $file]"
    set status [catch {exec tclsh $file -verbose pe 2>@1} output]
    puts $output
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> count passed skipped failures]} {
        lappend broken [file tail $file]
        continue
    }
    incr total $count
    foreach {-> name} [regexp -all -inline -line {^==== (\S+) FAILED$} $output] {
        if {$name ni $failed} {
            lappend failed $name
        }
    }
    if {$skipped > 0} {
        lappend broken "[file tail $file] skipped $skipped"
    }
    if {[llength $failed] < $failures} {
        lappend broken "[file tail $file] failed cases that were not named"
    }
}

# report
set real $broken
foreach name $failed {
    if {$name in $misses} {
        puts "listed miss: $name"
    } else {
        lappend real $name
    }
}
foreach name $misses {
    if {$name ni $failed} {
        puts "listed miss $name passed; take it off tests/misses"
    }
}
puts "[expr {$total - [llength $failed]}] passed, [llength $failed] failed"
if {[llength $real] > 0} {
    puts "not passed: $real"
    exit 1
}
