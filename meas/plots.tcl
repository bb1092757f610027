# The active inductor's curves at one corner

set here [file dirname [file normalize [info script]]]
source [file join $here raw.tcl]
source [file join $here rf.tcl]

lassign $argv sims output corner
if {$output eq "" || $corner eq ""} {
    error "usage: tclsh meas/plots.tcl SIM_FOLDER OUTPUT_FOLDER CORNER"
}
file mkdir $output
set scratch [file join $sims plots]
file mkdir $scratch

# write columns to a data file for gnuplot
proc columns {path header args} {
    set channel [open $path w]
    puts $channel "# $header"
    set count [llength [lindex $args 0]]
    for {set i 0} {$i < $count} {incr i} {
        puts $channel [join [lmap column $args {lindex $column $i}] " "]
    }
    close $channel
}

proc gnuplot {script} {
    set status [catch {exec gnuplot << $script} message]
    if {$status} {
        error "gnuplot failed: $message"
    }
}

# the active inductor's series resistance and the conductance at y, with and without RG and CN
puts "plotting the aiq curves"
set table [file join $sims kunara_schematic.sim.aiq spec aiq $corner aiq_table.txt]
if {![file exists $table]} {
    error "no aiq table at $table: run the aiq bench at $corner first"
}
gnuplot "
set terminal pngcairo size 900,600 font ',11'
set output '[file join $output aiq.png]'
set multiplot layout 2,1
set logscale x
set grid
set xrange \[1e7:1e10\]
set ylabel 'Re Z of the inductor (ohm)'
set format x ''
plot '$table' u 1:2 w l lw 2 t 'with RG and CN', '' u 1:3 w l lw 2 dt 2 t 'RG shorted, CN open'
set format x '10^{%L}'
set xlabel 'frequency (Hz)'
set ylabel 'net Re Y at y (mS)'
plot '$table' u 1:(\$6*1e3) w l lw 2 t 'with RG and CN', '' u 1:(\$7*1e3) w l lw 2 dt 2 t 'RG shorted, CN open'
unset multiplot
"

puts "plots written to $output"
