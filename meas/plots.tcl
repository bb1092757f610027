# Datasheet plots from the benches' outputs at one corner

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

# S21, S11 and S22 from the sparam bench
puts "plotting the S-parameters"
set folder [file join $sims kunara.sim.sparam spec sparam $corner]
set forward [kunara::raw::plot [kunara::raw::read [file join $folder sparam_forward.raw]] "AC*"]
set reverse [kunara::raw::plot [kunara::raw::read [file join $folder sparam_reverse.raw]] "AC*"]
set frequencies [lmap point [kunara::raw::vector $forward frequency] {lindex $point 0}]
set s [kunara::rf::sparams [kunara::raw::vector $forward v1f] [kunara::raw::vector $forward v2f] \
    [kunara::raw::vector $reverse v1r] [kunara::raw::vector $reverse v2r]]
set curves {}
foreach name {s21 s11 s22} {
    lappend curves [lmap value [dict get $s $name] {kunara::rf::db $value}]
}
set data [file join $scratch sparam.dat]
columns $data "frequency s21_db s11_db s22_db" $frequencies {*}$curves
gnuplot "
set terminal pngcairo size 900,450 font ',11'
set output '[file join $output sparam.png]'
set logscale x
set grid
set xrange \[1e6:1e10\]
set yrange \[-40:25\]
set format x '10^{%L}'
set xlabel 'frequency (Hz)'
set ylabel 'dB'
plot '$data' u 1:2 w l lw 2 t 'S21', '' u 1:3 w l lw 2 t 'S11', '' u 1:4 w l lw 2 t 'S22'
"

# the output through the first enable of the burst bench
puts "plotting the burst"
set folder [file join $sims kunara.sim.burst spec burst $corner]
set plot [kunara::raw::plot [kunara::raw::read [file join $folder burst.raw]] "Transient*"]
set times [lmap t [kunara::raw::vector $plot time] {expr {$t * 1e9}}]
set data [file join $scratch burst.dat]
columns $data "time_ns rfout pd" $times [kunara::raw::vector $plot v(rfout)] [kunara::raw::vector $plot v(pd)]
gnuplot "
set terminal pngcairo size 900,450 font ',11'
set output '[file join $output burst.png]'
set grid
set xrange \[0:400\]
set xlabel 'time (ns)'
set ylabel 'RFOUT (mV)'
set y2label 'PD (V)'
set y2tics
plot '$data' u 1:(\$2*1e3) w l lw 1 t 'RFOUT', '' u 1:3 axes x1y2 w l lw 2 t 'PD'
"
puts "plots written to $output"
