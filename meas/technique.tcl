# Upper band edge with and without the Q-enhancement network

namespace eval kunara::technique {}

# f_high of two S21 curves in dB on one frequency list, and their ratio (on over off)
proc kunara::technique::ratio {frequencies gains_on gains_off} {
    set on [kunara::rf::edges $frequencies $gains_on]
    set off [kunara::rf::edges $frequencies $gains_off]
    dict create high_on_hz [dict get $on high_hz] high_off_hz [dict get $off high_hz] \
        ratio [expr {[dict get $on high_hz] / [dict get $off high_hz]}] \
        peak_on_db [dict get $on peak_db] peak_off_db [dict get $off peak_db]
}

# frequencies and S21 in dB of one vector of a raw file's AC plot
proc kunara::technique::curve {path name} {
    set plot [kunara::raw::plot [kunara::raw::read $path] "AC*"]
    set frequencies [lmap point [kunara::raw::vector $plot frequency] {lindex $point 0}]
    set gains [lmap value [kunara::raw::vector $plot $name] {kunara::rf::db $value}]
    list $frequencies $gains
}
