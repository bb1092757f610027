# Noise figure and each device's share from the noise bench

set here [file dirname [file normalize [info script]]]
source [file join $here raw.tcl]
source [file join $here nf.tcl]

set folder [kunara::raw::run_folder]
set plot [kunara::raw::plot [kunara::raw::read [file join $folder noise.raw]] "Noise Spectral*"]

# output noise densities at 300 MHz
set densities [dict create]
foreach name [dict get $plot names] {
    dict set densities $name [lindex [kunara::raw::vector $plot $name] 0]
}
foreach quiet {onoise_rsrc onoise_rload} {
    if {[dict exists $densities $quiet]} {
        error "the bench's [string range $quiet 7 end] makes noise; the source and load must be noiseless"
    }
}

# the 50 ohm source at 290 K
set result [kunara::noise::figure $densities 50.0]
puts [format "nf_db = %.4f" [dict get $result nf_db]]

# each device's part of the noise factor (F = 1 + the sum of the parts)
set parts {}
foreach {name part} [dict get $result parts] {
    lappend parts [list [kunara::noise::label $name] $part]
}
foreach entry [lsort -real -decreasing -index 1 $parts] {
    lassign $entry label part
    if {$part >= 0.005} {
        puts [format "f_part_%s = %.4f" $label $part]
    }
}
