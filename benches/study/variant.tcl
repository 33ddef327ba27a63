#!/usr/bin/env tclsh
# Writes a study copy of the squarer pair from its xschem netlist, with the loop devices changed.
# usage: tclsh benches/study/variant.tcl NETLIST OUT NAME BODY W L
# BODY is vss (the product leaf's bodies) or source (isolated p-wells tied to each device's source).
# The copy is a study variant under its own name and never stands for the leaf.

if {[llength $argv] != 6} {
    puts stderr "usage: variant.tcl NETLIST OUT NAME BODY W L"
    exit 2
}
lassign $argv netlist out name body width length
if {$body ni {vss source}} { error "body must be vss or source, not $body" }
foreach value [list $width $length] {
    if {![string is double -strict $value] || $value <= 0} { error "bad size $value" }
}

set handle [open $netlist]
set text [read $handle]
close $handle
regsub -all {\n\+} $text " " text

set lines [list "* study copy of atamul_squarers written by benches/study/variant.tcl: loop bodies on $body, loop units W=$width L=$length"]
set loops 0
set found 0
foreach line [split $text \n] {
    if {[regexp {^\.subckt atamul_squarers (.*)$} $line -> pins]} {
        set line ".subckt $name $pins"
        incr found
    } elseif {[regexp -nocase {^(XMB?[12][ab][1-4]) (\S+) (\S+) (\S+) (\S+) (sky130_fd_pr__nfet_01v8_lvt) (.*)$} $line -> instance drain gate source bulk model rest]} {
        # the four loop groups of each squarer; the junction areas follow W through their expressions
        if {![regsub {\mL=\S+} $rest "L=$length" rest] || ![regsub {\mW=\S+} $rest "W=$width" rest]} {
            error "$instance has no W or L"
        }
        if {$body eq "source"} { set bulk $source }
        set line "$instance $drain $gate $source $bulk $model $rest"
        incr loops
    }
    lappend lines $line
}
if {$found != 1} { error "$netlist holds no atamul_squarers subcircuit" }
if {$loops != 32} { error "$netlist: found $loops loop devices, expected 32" }

file mkdir [file dirname $out]
set handle [open $out w]
puts $handle [join $lines \n]
close $handle
