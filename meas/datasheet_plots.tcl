# Datasheet curves from the last sign-off run

# Usage: tclsh meas/datasheet_plots.tcl RUN_FOLDER OUTPUT_FOLDER. Draws S21 and S11 at the five
# corners (sparam_corners.png), the noise figure over frequency (nf.png) and the first burst at
# the typical corner (burst.png) from the raw files that the run left.
set here [file dirname [file normalize [info script]]]
source [file join $here raw.tcl]
source [file join $here rf.tcl]
lassign $argv run output
if {$output eq ""} {
    error "usage: tclsh meas/datasheet_plots.tcl RUN_FOLDER OUTPUT_FOLDER"
}
set corners {tt_1v80_27 ss_1v62_m40 ss_1v62_85 ff_1v98_m40 ff_1v98_85}
set scratch [file join [file dirname $here] build datasheet]
file mkdir $scratch $output

proc columns {path args} {
    set channel [open $path w]
    set count [llength [lindex $args 0]]
    for {set i 0} {$i < $count} {incr i} {
        puts $channel [join [lmap column $args {lindex $column $i}] " "]
    }
    close $channel
}

proc gnuplot {script} {
    if {[catch {exec gnuplot << $script} message]} {
        error "gnuplot failed: $message"
    }
}

# S21 and S11 at each corner
puts "datasheet_plots: S-parameters"
set s21_lines {}
set s11_lines {}
foreach corner $corners {
    set folder [file join $run spec sparam $corner]
    set forward [kunara::raw::plot [kunara::raw::read [file join $folder sparam_forward.raw]] "AC*"]
    set reverse [kunara::raw::plot [kunara::raw::read [file join $folder sparam_reverse.raw]] "AC*"]
    set frequencies [lmap point [kunara::raw::vector $forward frequency] {lindex $point 0}]
    set s [kunara::rf::sparams [kunara::raw::vector $forward v1f] [kunara::raw::vector $forward v2f] \
        [kunara::raw::vector $reverse v1r] [kunara::raw::vector $reverse v2r]]
    set data [file join $scratch sparam_$corner.dat]
    columns $data $frequencies [lmap value [dict get $s s21] {kunara::rf::db $value}] \
        [lmap value [dict get $s s11] {kunara::rf::db $value}]
    lappend s21_lines "'$data' u 1:2 w l lw 2 t '$corner'"
    lappend s11_lines "'$data' u 1:3 w l lw 2 t '$corner'"
}
gnuplot "
set terminal pngcairo size 900,700 font ',11' noenhanced
set output '[file join $output sparam_corners.png]'
set multiplot layout 2,1
set logscale x
set grid
set xrange \[1e7:3e9\]
set xtics ('' 1e7, '' 3e7, '' 1e8, '' 3e8, '' 1e9, '' 3e9)
set ylabel 'S21 (dB)'
set yrange \[0:22\]
set key bottom center horizontal font ',9'
plot [join $s21_lines {, }]
set xtics ('10 M' 1e7, '30 M' 3e7, '100 M' 1e8, '300 M' 3e8, '1 G' 1e9, '3 G' 3e9)
set xlabel 'frequency (Hz)'
set ylabel 'S11 (dB)'
set yrange \[-30:0\]
set key bottom center horizontal font ',9'
plot [join $s11_lines {, }]
unset multiplot
"

# noise figure over frequency: F = 1 + (input-referred density)^2 / (4 k 290 K 50 ohm)
puts "datasheet_plots: noise figure"
set nf_lines {}
foreach corner $corners {
    set plot [kunara::raw::plot [kunara::raw::read [file join $run spec noise $corner noise_curve.raw]] "Noise Spectral*"]
    set frequencies [kunara::raw::vector $plot frequency]
    set densities [kunara::raw::vector $plot inoise_spectrum]
    set figures [lmap density $densities {expr {10.0 * log10(1.0 + $density ** 2 / (4.0 * 1.380649e-23 * 290.0 * 50.0))}}]
    set data [file join $scratch nf_$corner.dat]
    columns $data $frequencies $figures
    lappend nf_lines "'$data' u 1:2 w l lw 2 t '$corner'"
}
gnuplot "
set terminal pngcairo size 900,450 font ',11' noenhanced
set output '[file join $output nf.png]'
set logscale x
set grid
set xrange \[3e7:3e9\]
set yrange \[4:16\]
set xtics ('10 M' 1e7, '30 M' 3e7, '100 M' 1e8, '300 M' 3e8, '1 G' 1e9, '3 G' 3e9)
set xlabel 'frequency (Hz)'
set ylabel 'NF (dB), 290 K source'
set key top left horizontal font ',9'
plot [join $nf_lines {, }]
"

# the first enable at the typical corner
puts "datasheet_plots: burst"
set plot [kunara::raw::plot [kunara::raw::read [file join $run spec burst tt_1v80_27 burst.raw]] "Transient*"]
set times [lmap t [kunara::raw::vector $plot time] {expr {$t * 1e9}}]
set data [file join $scratch burst.dat]
columns $data $times [kunara::raw::vector $plot v(rfout)] [kunara::raw::vector $plot v(pd)]
gnuplot "
set terminal pngcairo size 900,450 font ',11' noenhanced
set output '[file join $output burst.png]'
set grid
set xrange \[0:420\]
set xlabel 'time (ns)'
set ylabel 'RFOUT (mV)'
set y2label 'PD (V)'
set y2tics
plot '$data' u 1:(\$2*1e3) w l lw 1 t 'RFOUT, -40 dBm at 300 MHz', '' u 1:3 axes x1y2 w l lw 2 t 'PD'
"
# lines and held nodes after the enable that follows the infinite sleep, at the slow, cold corner
puts "datasheet_plots: wake-up traces"
set plot [kunara::raw::plot [kunara::raw::read [file join $run spec burst ss_1v62_m40 burst.raw]] "Transient*"]
set names {v(pd) v(xdut.xbias_rdyb) v(xdut.xbias_bst) v(xdut.vbt) v(xdut.vbg) v(xdut.vbc) v(xdut.vbpl) v(xdut.vbs) v(xdut.vbq) v(xdut.vbk) v(xdut.vbf)
    v(xdut.load) v(xdut.xcg_src) v(xdut.xcg_cg_gate) v(xdut.xcg_tail_gate) v(xdut.xai_gpl) v(xdut.xai_x) v(xdut.xai_y)
    v(xdut.xbuf_gate) v(xdut.xbuf_srcf)}
set times [lmap t [kunara::raw::vector $plot time] {expr {$t * 1e9}}]
set data [file join $scratch wake.dat]
columns $data $times {*}[lmap name $names {kunara::raw::vector $plot $name}]
set lines {}
set column 2
foreach name $names {
    set label [string map {v(xdut. "" v( "" ) "" xcg_ "" xai_ "" xbuf_ "" xbias_ ""} $name]
    set dash [expr {([llength $lines] < 11 ? [llength $lines] : [llength $lines] - 11) < 7 ? 1 : 2}]
    lappend lines "'$data' u 1:$column w l lw 1.5 dt $dash t '$label'"
    incr column
}
set half 11
gnuplot "
set terminal pngcairo size 900,800 font ',11' noenhanced
set output '[file join $output wake_traces.png]'
set multiplot layout 2,1
set grid
set xrange \[0:200\]
set yrange \[-0.05:1.7\]
set ylabel 'bias lines (V)'
set key outside right font ',9'
plot [join [lrange $lines 0 [expr {$half - 1}]] {, }]
set xlabel 'time (ns), ss_1v62_m40, enable after the infinite sleep'
set ylabel 'held nodes (V)'
plot [join [lrange $lines $half end] {, }]
unset multiplot
"
puts "datasheet_plots: written to $output"
