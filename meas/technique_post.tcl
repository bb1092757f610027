# Band edges from the technique bench's two sweeps

set here [file dirname [file normalize [info script]]]
source [file join $here raw.tcl]
source [file join $here rf.tcl]
source [file join $here technique.tcl]

set folder [kunara::raw::run_folder]

# read both sweeps
puts "technique: reading the sweeps with and without the network"
lassign [kunara::technique::curve [file join $folder technique_on.raw] s21_on] frequencies on
lassign [kunara::technique::curve [file join $folder technique_off.raw] s21_off] check off
lassign [kunara::technique::curve [file join $folder technique_cn.raw] s21_cn] check_cn cn
if {$frequencies ne $check || $frequencies ne $check_cn} {
    error "the sweeps have different frequency points"
}

# figures
set result [kunara::technique::ratio $frequencies $on $off]
puts [format "f_high_on_mhz = %.4f" [expr {[dict get $result high_on_hz] / 1e6}]]
puts [format "f_high_off_mhz = %.4f" [expr {[dict get $result high_off_hz] / 1e6}]]
puts [format "f_high_ratio = %.5f" [dict get $result ratio]]
# CN alone as a capacitor at y, which tells its capacitance from the negative conductance
set alone [kunara::technique::ratio $frequencies $cn $off]
puts [format "f_high_cn_mhz = %.4f" [expr {[dict get $alone high_on_hz] / 1e6}]]
puts [format "f_high_cn_ratio = %.5f" [dict get $alone ratio]]
puts [format "s21_on_db = %.4f" [kunara::rf::at $frequencies $on 300e6]]
puts [format "s21_off_db = %.4f" [kunara::rf::at $frequencies $off 300e6]]
puts [format "peak_on_db = %.4f" [dict get $result peak_on_db]]
puts [format "peak_off_db = %.4f" [dict get $result peak_off_db]]
