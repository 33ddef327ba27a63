#!/usr/bin/env tclsh
# Estimated area of the whole cell, for the datasheet: each leaf's drawn device area (the sum of
# W x L of its transistors, resistors and capacitors, from its annotated subcircuit), and for the
# leaves that are not drawn, that sum times the larger ratio of reported area to device area of
# the drawn leaves. The conveyor is placed twice.
#   tclsh doc/area_estimate.tcl SQUARERS_AREA_UM2 OUTMIRROR_AREA_UM2
if {[llength $argv] != 2} {
    puts stderr "usage: area_estimate.tcl SQUARERS_AREA_UM2 OUTMIRROR_AREA_UM2"
    exit 2
}
lassign $argv drawn(atamul_squarers) drawn(atamul_outmirror)

proc devices {leaf} {
    set handle [open [file join [file dirname [info script]] .. xschem $leaf.cir]]
    set sum 0.0
    set count 0
    foreach line [split [read $handle] \n] {
        if {![regexp {^X\S+ .* sky130_fd_pr__\S+ W=(\S+) L=(\S+)} $line -> w l]} continue
        set sum [expr {$sum + $w * $l}]
        incr count
    }
    close $handle
    if {!$count} { error "no devices in $leaf" }
    return $sum
}

set ratio 0.0
foreach leaf {atamul_squarers atamul_outmirror} {
    set area($leaf) [devices $leaf]
    set ratio [expr {max($ratio, $drawn($leaf) / $area($leaf))}]
    puts [format "%-18s device area %8.0f um2, drawn %8.0f um2, ratio %.1f" $leaf $area($leaf) $drawn($leaf) [expr {$drawn($leaf) / $area($leaf)}]]
}
set total [expr {$drawn(atamul_squarers) + $drawn(atamul_outmirror)}]
foreach {leaf copies} {atamul_bias 1 atamul_conveyor 2} {
    set area($leaf) [devices $leaf]
    set estimate [expr {$area($leaf) * $ratio}]
    set total [expr {$total + $copies * $estimate}]
    puts [format "%-18s device area %8.0f um2, estimated %8.0f um2 x %d" $leaf $area($leaf) $estimate $copies]
}
puts [format "cell estimated %.0f um2, before the routing between the leaves" $total]
