# Noise figure against a 290 K source

namespace eval kunara::noise {
    variable boltzmann 1.380649e-23
}

# F from one .noise point. The source resistor must be noiseless in the deck, because ngspice
# reads a resistor's temp= 27 K high in noise; its 290 K noise at the output, 4 k T0 Rs |H|^2,
# is added here. densities is a dict of the noise plot's entries (V/sqrt(Hz) at the output,
# inoise_spectrum referred to the driving source). Returns nf_db, the source's output density
# squared, and each device's part of F.
proc kunara::noise::figure {densities source_ohm {reference_k 290.0}} {
    variable boltzmann
    foreach needed {onoise_spectrum inoise_spectrum} {
        if {![dict exists $densities $needed]} {
            error "the noise run lists no $needed"
        }
    }
    if {$source_ohm <= 0 || $reference_k <= 0} {
        error "the source needs a positive resistance and temperature"
    }
    set output [dict get $densities onoise_spectrum]
    set input [dict get $densities inoise_spectrum]
    if {$output <= 0 || $input <= 0} {
        error "the noise run has no output noise"
    }

    # the source's own noise at the output
    set gain_squared [expr {($output / $input) ** 2}]
    set source [expr {4.0 * $boltzmann * $reference_k * $source_ohm * $gain_squared}]
    set added [expr {$output ** 2}]

    # each entry's part; a device's own entry is one that no shorter entry extends
    set names [dict keys $densities]
    set parts {}
    set sum 0.0
    foreach name $names {
        if {![string match onoise* $name] || $name eq "onoise_spectrum"} {
            continue
        }
        set component 0
        foreach other $names {
            if {[string length $other] < [string length $name]
                    && ([string match $other.* $name] || [string match ${other}_* $name])} {
                set component 1
                break
            }
        }
        if {$component} {
            continue
        }
        set part [expr {[dict get $densities $name] ** 2 / $source}]
        set sum [expr {$sum + $part}]
        lappend parts $name $part
    }
    if {abs($sum - $added / $source) > 1e-3 * $added / $source} {
        error "the devices' parts do not add up to the total noise"
    }
    dict create nf_db [expr {10.0 * log10(1.0 + $added / $source)}] source $source parts $parts
}

# a short label for a noise entry: onoise.m.xdut.xcg.xmcg.msky130... becomes cg_mcg
proc kunara::noise::label {name} {
    set words {}
    foreach word [lrange [split [regsub {^onoise[._]} $name {}] .] 1 end] {
        if {$word ne "xdut" && ![string match msky130* $word]} {
            lappend words [regsub {^x} $word {}]
        }
    }
    regsub -all {[^a-z0-9]+} [join $words _] _
}
