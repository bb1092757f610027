# Kunara top cell

source fingers.tcl
units microns

# read the top netlist: each instance's leaf and the top net on each leaf port
proc subckt_ports {path cell} {
    set channel [open $path]
    set text [regsub -all {\n\+} [read $channel] " "]
    close $channel
    foreach line [split $text "\n"] {
        if {[lindex $line 0] eq ".subckt" && [lindex $line 1] eq $cell} {
            return [lrange $line 2 end]
        }
    }
    error "no .subckt $cell in $path"
}
set instances {}
set channel [open ../spice/kunara.spice]
foreach line [split [read $channel] "\n"] {
    if {[regexp {^x(cg|ai|buf|bias) } $line]} {
        set cell [lindex $line end]
        set ports [subckt_ports ../build/netlist/$cell.spice $cell]
        dict set instances [lindex $line 0] [dict create cell $cell nets [lrange $line 1 end-1] ports $ports]
    }
}
close $channel
if {[dict size $instances] != 4} {
    error "spice/kunara.spice must hold the four leaf instances, found [dict keys $instances]"
}

# read each leaf's size and its port pins, from the lower left of its bounding box
# The input stage is mirrored so that its load pin faces the load's, which shortens load.
set mirrored {xcg}
foreach instance [dict keys $instances] {
    set cell [dict get $instances $instance cell]
    load $cell
    select top cell
    lassign [box values] llx lly urx ury
    set width [expr {$urx - $llx}]
    dict set instances $instance size [list 0.0 0.0 $width [expr {$ury - $lly}]]
    foreach port [dict get $instances $instance ports] {
        if {[catch {findlabel $port} message] || [lindex [box size] 0] == 0} {
            error "$cell has no pin labelled $port"
        }
        lassign [box values] x1 y1 x2 y2
        if {$instance in $mirrored} {
            lassign [list [expr {$urx - $x2}] [expr {$urx - $x1}]] x1 x2
        } else {
            lassign [list [expr {$x1 - $llx}] [expr {$x2 - $llx}]] x1 x2
        }
        dict set instances $instance pins $port [list $x1 [expr {$y1 - $lly}] $x2 [expr {$y2 - $lly}]]
    }
    select clear
}

file delete -force kunara.mag
load kunara
units microns

# floorplan: bias at the origin, the signal row above a channel of metal2 tracks
set gap 20.0
set pitch 1.6
set supply_width 8.0
set nets {}
dict for {instance data} $instances {
    foreach net [dict get $data nets] {
        if {$net ni $nets} {
            lappend nets $net
        }
    }
}
set signals [lsearch -all -inline -not -regexp $nets {^(VDD|VSS|RFIN|RFOUT|load)$}]
lassign [dict get $instances xbias size] -> -> bias_width bias_height
set track_y [dict create]
set y [expr {$bias_height + 6.0}]
foreach net {VSS VDD} {
    dict set track_y $net [expr {$y + $supply_width / 2.0}]
    set y [expr {$y + $supply_width + 3.0}]
}
foreach net $signals {
    dict set track_y $net $y
    set y [expr {$y + $pitch}]
}

# load runs alone on metal4, nearest the row, because every femtofarad on it costs bandwidth
set y [expr {$y + 4.0}]
dict set track_y load $y
set row_y [expr {$y + 6.0}]

# metal3 stubs of one cell placed at (ox, oy): label, net, x1, x2, from, to
proc stubs_of {instance ox oy} {
    global instances track_y supply_width
    set stubs {}
    set data [dict get $instances $instance]
    foreach port [dict get $data ports] net [dict get $data nets] {
        if {$net in {RFIN RFOUT}} {
            continue
        }
        lassign [dict get $data pins $port] x1 y1 x2 y2
        set from [expr {$instance eq "xbias" ? $y2 + $oy : $y1 + $oy}]
        set width [expr {min($x2 - $x1, $net in {VDD VSS} ? $supply_width : 0.6)}]
        set xc [expr {($x1 + $x2) / 2.0 + $ox}]
        lappend stubs [list "$instance $port" $net [expr {$xc - $width / 2.0}] [expr {$xc + $width / 2.0}] \
            $from [dict get $track_y $net]]
    }
    return $stubs
}

# first pair of stubs of different nets that touch, or nothing
proc collision {stubs others} {
    foreach stub $stubs {
        lassign $stub label net x1 x2 from to
        set low [expr {min($from, $to) - 0.3}]
        set high [expr {max($from, $to) + 0.3}]
        foreach other $others {
            lassign $other other_label other_net ox1 ox2 other_from other_to
            if {$other_net ne $net && $ox1 < $x2 + 0.3 && $x1 - 0.3 < $ox2 &&
                min($other_from, $other_to) < $high && $low < max($other_from, $other_to)} {
                return "$label ($net) and $other_label ($other_net)"
            }
        }
    }
    return ""
}

# place the signal row side by side
set origin [dict create]
set stubs {}
set x 0.0
foreach instance {xcg xai xbuf} {
    dict set origin $instance [list $x $row_y]
    set stubs [concat $stubs [stubs_of $instance $x $row_y]]
    set x [expr {$x + [lindex [dict get $instances $instance size] 2] + $gap}]
}

# slide the bias block along until no stub of its own crosses one from the row
set found 0
for {set step 0} {$step <= 800} {incr step} {
    set bias_x [expr {$step * 0.5}]
    set bias_stubs [stubs_of xbias $bias_x 0.0]
    if {[collision $bias_stubs $stubs] eq ""} {
        set found 1
        break
    }
}
if {!$found} {
    error "no place for kunara_bias: [collision [stubs_of xbias 0.0 0.0] $stubs]"
}
dict set origin xbias [list $bias_x 0.0]
set stubs [concat $stubs $bias_stubs]
dict for {instance data} $instances {
    lassign [dict get $origin $instance] ox oy
    box ${ox}um ${oy}um ${ox}um ${oy}um
    getcell [dict get $data cell]
    identify $instance
    if {$instance in $mirrored} {
        sideways
    }
}

# via stack metal2 to metal3, w wide
proc via23 {x y w} {
    set h [expr {max($w, 0.28) / 2.0}]
    rect metal2 [expr {$x - $h - 0.1}] [expr {$y - 0.24}] [expr {$x + $h + 0.1}] [expr {$y + 0.24}]
    rect metal3 [expr {$x - $h - 0.11}] [expr {$y - 0.25}] [expr {$x + $h + 0.11}] [expr {$y + 0.25}]
    rect via2 [expr {$x - $h}] [expr {$y - 0.14}] [expr {$x + $h}] [expr {$y + 0.14}]
}

# draw each stub down or up to its net's track
set reach [dict create]
foreach stub $stubs {
    lassign $stub label net x1 x2 from ty
    rect metal3 $x1 [expr {min($from, $ty)}] $x2 [expr {max($from, $ty)}]
    set xc [expr {($x1 + $x2) / 2.0}]
    if {$net in {VDD VSS}} {
        set h [expr {$supply_width / 2.0 - 0.2}]
        rect metal2 $x1 [expr {$ty - $h - 0.1}] $x2 [expr {$ty + $h + 0.1}]
        rect via2 [expr {$x1 + 0.2}] [expr {$ty - $h}] [expr {$x2 - 0.2}] [expr {$ty + $h}]
    } elseif {$net eq "load"} {
        rect metal3 [expr {$xc - 0.3}] [expr {$ty - 0.3}] [expr {$xc + 0.3}] [expr {$ty + 0.3}]
        rect metal4 [expr {$xc - 0.3}] [expr {$ty - 0.3}] [expr {$xc + 0.3}] [expr {$ty + 0.3}]
        rect via3 [expr {$xc - 0.16}] [expr {$ty - 0.16}] [expr {$xc + 0.16}] [expr {$ty + 0.16}]
    } else {
        via23 $xc $ty [expr {$x2 - $x1 - 0.32}]
    }
    dict lappend reach $net $xc
}

# top ports that no pin carries out: a stub at the channel's left end
set left -12.0
set outside [dict create PD PD IREF IREF TRIM2 TRIM2 TRIM1 TRIM1 TRIM0 TRIM0 VDD VDD VSS VSS]
dict for {port net} $outside {
    dict lappend reach $net [expr {$left + 1.0}]
}

# draw the tracks
foreach net [concat VSS VDD $signals load] {
    set ty [dict get $track_y $net]
    set xs [lsort -real [dict get $reach $net]]
    set h [expr {$net in {VDD VSS} ? $supply_width / 2.0 : $net eq "load" ? 0.3 : 0.2}]
    set layer [expr {$net eq "load" ? "metal4" : "metal2"}]
    rect $layer [expr {[lindex $xs 0] - 1.0}] [expr {$ty - $h}] [expr {[lindex $xs end] + 1.0}] [expr {$ty + $h}]
    if {$net ni [dict keys $outside]} {
        box [expr {[lindex $xs 0] - 0.5}]um [expr {$ty - 0.1}]um [expr {[lindex $xs 0] - 0.3}]um [expr {$ty + 0.1}]um
        label $net c $layer
    }
}

# label the ports on metal3
proc port_label {name x1 y1 x2 y2} {
    rect metal3 $x1 $y1 $x2 $y2
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c metal3
    port make
}
dict for {port net} $outside {
    set ty [dict get $track_y $net]
    set h [expr {$net in {VDD VSS} ? $supply_width / 2.0 - 0.3 : 0.5}]
    rect metal2 $left [expr {$ty - $h}] [expr {$left + 2.0}] [expr {$ty + $h}]
    rect via2 [expr {$left + 0.3}] [expr {$ty - $h + 0.3}] [expr {$left + 1.7}] [expr {$ty + $h - 0.3}]
    port_label $port $left [expr {$ty - $h}] [expr {$left + 2.0}] [expr {$ty + $h}]
}
foreach {instance pin port} {xcg RFIN RFIN xbuf RFOUT RFOUT} {
    lassign [dict get $origin $instance] ox oy
    lassign [dict get $instances $instance pins $pin] x1 y1 x2 y2
    port_label $port [expr {$x1 + $ox}] [expr {$y1 + $oy}] [expr {$x2 + $ox}] [expr {$y2 + $oy}]
}

save kunara
puts "kunara: [llength $nets] nets on [dict size $track_y] tracks, row at $row_y um"
quit -noprompt
