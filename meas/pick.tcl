# Worst-corner pick for the datasheet

namespace eval kunara::pick {}

# the worst entry of a dict {corner value ...}: the lowest for a minimum limit, the highest for a maximum
proc kunara::pick::worst {values bound} {
    if {$bound ni {min max}} {
        error "the bound is min or max, not '$bound'"
    }
    if {[dict size $values] == 0} {
        error "there is no value to pick from"
    }
    set chosen {}
    dict for {corner value} $values {
        if {![string is double -strict $value] || [string match -nocase *nan* $value]} {
            error "corner $corner has no number ('$value')"
        }
        if {$chosen eq {} || ($bound eq "min" ? $value < [lindex $chosen 1] : $value > [lindex $chosen 1])} {
            set chosen [list $corner $value]
        }
    }
    return $chosen
}
