# Vds - Vdsat table of every device from the headroom bench's log

lassign $argv log output
if {$log eq "" || $output eq ""} {
    error "usage: tclsh meas/headroom_table.tcl COMMAND_LOG OUTPUT_MD"
}
set channel [open $log]
set text [read $channel]
close $channel

# the stacked signal devices, then every other device
set stacked {cg_mt cg_mcg cg_mcas ai_mpl ai_m2 ai_m1 ai_m3 ai_ms buf_mb buf_msk}
set margins [dict create]
foreach {-> label value} [regexp -all -inline -line {^vdsm_(\S+)_mv = (\S+)$} $text] {
    dict set margins $label $value
}
if {[dict size $margins] == 0} {
    error "$log lists no device margins"
}
set lines [list "| Device | Vds - Vdsat (mV) | Path |" "|---|---|---|"]
foreach label $stacked {
    if {![dict exists $margins $label]} {
        error "$log has no margin for $label"
    }
    lappend lines "| $label | [dict get $margins $label] | stacked signal path |"
}
dict for {label value} $margins {
    if {$label ni $stacked} {
        lappend lines "| $label | $value | [expr {$value < 0 ? {triode: a switch, a replica or a device off while enabled} : {bias or replica}}] |"
    }
}
regexp -line {^margin_mv = (\S+)$} $text -> margin
set channel [open $output w]
puts $channel [join $lines "\n"]
if {[info exists margin]} {
    puts $channel "\nHeadroom figure: margin_mv = $margin"
}
close $channel
puts "headroom table written to $output ([expr {[llength $lines] - 2}] devices)"
