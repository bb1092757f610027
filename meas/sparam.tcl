# S-parameter figures from the sparam bench's two AC runs

set here [file dirname [file normalize [info script]]]
source [file join $here raw.tcl]
source [file join $here rf.tcl]

set folder [kunara::raw::run_folder]

# read both runs
set forward [kunara::raw::plot [kunara::raw::read [file join $folder sparam_forward.raw]] "AC*"]
set reverse [kunara::raw::plot [kunara::raw::read [file join $folder sparam_reverse.raw]] "AC*"]
set frequencies {}
foreach point [kunara::raw::vector $forward frequency] {
    lappend frequencies [lindex $point 0]
}
if {$frequencies ne [lmap point [kunara::raw::vector $reverse frequency] {lindex $point 0}]} {
    error "the two runs have different frequency points"
}
set s [kunara::rf::sparams \
    [kunara::raw::vector $forward v1f] [kunara::raw::vector $forward v2f] \
    [kunara::raw::vector $reverse v1r] [kunara::raw::vector $reverse v2r]]

# curves in dB, K and delta
foreach name {s11 s21 s12 s22} {
    set curve($name) [lmap value [dict get $s $name] {kunara::rf::db $value}]
}
set k {}
set delta {}
foreach s11 [dict get $s s11] s21 [dict get $s s21] s12 [dict get $s s12] s22 [dict get $s s22] {
    lassign [kunara::rf::rollett $s11 $s21 $s12 $s22] one size
    lappend k $one
    lappend delta $size
}

# figures
set band [kunara::rf::edges $frequencies $curve(s21)]
set s21 [kunara::rf::at $frequencies $curve(s21) 300e6]
set midband [kunara::rf::at $frequencies $curve(s21) 100e6]
lassign [kunara::rf::band_min $frequencies $curve(s21) 50e6 600e6] s21_band_min s21_band_at
lassign [kunara::rf::extreme $frequencies $curve(s11) 100e6 600e6 max] s11_max s11_at
lassign [kunara::rf::extreme $frequencies $curve(s22) 100e6 600e6 max] s22_max
lassign [kunara::rf::extreme $frequencies $k 10e6 10e9 min] k_min k_at
lassign [kunara::rf::extreme $frequencies $delta 10e6 10e9 max] delta_max

puts [format "s21_db = %.4f" $s21]
puts [format "s21_band_min_db = %.4f" $s21_band_min]
puts [format "s21_band_min_mhz = %.4f" [expr {$s21_band_at / 1e6}]]
puts [format "f_low_mhz = %.4f" [expr {[dict get $band low_hz] / 1e6}]]
puts [format "f_high_mhz = %.4f" [expr {[dict get $band high_hz] / 1e6}]]
puts [format "peak_db = %.4f" [dict get $band peak_db]]
puts [format "peak_mhz = %.4f" [expr {[dict get $band peak_hz] / 1e6}]]
puts [format "peaking_db = %.4f" [expr {[dict get $band peak_db] - $midband}]]
puts [format "s11_max_db = %.4f" $s11_max]
puts [format "s11_max_mhz = %.4f" [expr {$s11_at / 1e6}]]
puts [format "s22_max_db = %.4f" $s22_max]
puts [format "s12_db = %.4f" [kunara::rf::at $frequencies $curve(s12) 300e6]]
puts [format "k_min = %.6g" $k_min]
puts [format "k_min_mhz = %.4f" [expr {$k_at / 1e6}]]
puts [format "delta_max = %.4f" $delta_max]
