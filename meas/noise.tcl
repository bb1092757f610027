# Noise figure and each device's share from the noise bench

set here [file dirname [file normalize [info script]]]
source [file join $here raw.tcl]

set folder [kunara::raw::run_folder]
set plot [kunara::raw::plot [kunara::raw::read [file join $folder noise.raw]] "Noise Spectral*"]

# output noise densities at 300 MHz
set names [dict get $plot names]
foreach name $names {
    set density($name) [lindex [kunara::raw::vector $plot $name] 0]
}
foreach needed {onoise_spectrum onoise_rsrc} {
    if {![info exists density($needed)]} {
        error "the noise run lists no $needed"
    }
}
if {[info exists density(onoise_rload)]} {
    error "the fixture's load makes noise; it must be noiseless"
}
set total [expr {$density(onoise_spectrum) ** 2}]
set source [expr {$density(onoise_rsrc) ** 2}]
if {$source <= 0} {
    error "the source resistor makes no noise"
}
puts [format "nf_db = %.4f" [expr {10.0 * log10($total / $source)}]]

# a device's own entry is one that no shorter entry extends with a component suffix
set devices {}
foreach name $names {
    if {![string match onoise* $name] || $name in {onoise_spectrum onoise_rsrc}} {
        continue
    }
    set component 0
    foreach other $names {
        if {[string length $other] < [string length $name] && ([string match $other.* $name] || [string match ${other}_* $name])} {
            set component 1
            break
        }
    }
    if {!$component} {
        lappend devices $name
    }
}

# each device's part of the noise factor (F = 1 + the sum of the parts)
set parts {}
set sum 0.0
foreach name $devices {
    set part [expr {$density($name) ** 2 / $source}]
    set sum [expr {$sum + $part}]
    set words {}
    foreach word [lrange [split [regsub {^onoise[._]} $name {}] .] 1 end] {
        if {$word ne "xdut" && ![string match msky130* $word]} {
            lappend words [regsub {^x} $word {}]
        }
    }
    lappend parts [list [regsub -all {[^a-z0-9]+} [join $words _] _] $part]
}
if {abs(1.0 + $sum - $total / $source) > 1e-3 * $total / $source} {
    error "the devices' parts do not add up to the total noise"
}
foreach entry [lsort -real -decreasing -index 1 $parts] {
    lassign $entry label part
    if {$part >= 0.005} {
        puts [format "f_part_%s = %.4f" $label $part]
    }
}
