# Record the 1 ms sleep at the fast, hot corner

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
lassign $argv output corner

# run the deck; a missed figure or a failed run leaves no figure line, which fails below
puts "long sleep: long_sleep at $corner (extracted)"
catch {exec signoff sim sweeps/long_sleep.toml long_sleep --corner $corner --samples 0 2>@1} log
if {![regexp -line "^long_sleep $corner: (.*)$" $log -> figures]} {
    puts $log
    error "the long-sleep run printed no figures"
}

# tabulate its figures
set lines [list "| Figure | Value |" "|---|---|"]
foreach pair [split $figures ","] {
    if {![regexp {^\s*(\S+)=(\S+)\s*$} $pair -> name value]} {
        error "cannot read '$pair'"
    }
    lappend lines "| $name | $value |"
}
foreach note [regexp -all -inline -line {^note: .*$} $log] {
    lappend lines "" $note
}
set channel [open $output w]
puts $channel "# 1 ms sleep at $corner\n"
puts $channel "Written by sweeps/long_sleep.tcl from \`signoff sim sweeps/long_sleep.toml long_sleep --corner $corner\` on the extracted top cell. Wake and held levels are judged against the first enable, after the infinite sleep.\n"
puts $channel [join $lines "\n"]
close $channel
puts "long sleep: wrote $output"
