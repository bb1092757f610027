# Shared set-up of the measurement cases

package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
foreach part {raw rf burst pick nf technique fit tone corners} {
    source [file join $root meas $part.tcl]
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# run a case deck in a scratch folder of its own and return that folder
proc run_case {deck} {
    global cases root
    set scratch [file join $root build tests [file rootname $deck]]
    file delete -force $scratch
    file mkdir $scratch
    file copy [file join $cases $deck] $scratch
    set here [pwd]
    cd $scratch
    set status [catch {exec ngspice -b $deck 2>@1} output]
    cd $here
    if {$status} {
        error "ngspice did not run $deck: $output"
    }
    puts "ran $deck in $scratch"
    return $scratch
}
