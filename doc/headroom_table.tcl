#!/usr/bin/env tclsh
# usage: tclsh doc/headroom_table.tcl RUN PAGE COMMAND COMMIT
# RUN is the folder of the headroom bench at every corner (RUN/spec/headroom/CORNER). The tables
# replace what stands in PAGE between the two marker lines, and the text around them is kept.

if {[llength $argv] != 4} {
    puts stderr "usage: headroom_table.tcl RUN PAGE COMMAND COMMIT"
    exit 2
}
lassign $argv run page command commit

source [file join [file dirname [info script]] rst_page.tcl]

set marker ".. The tables below are written by doc/headroom_table.tcl, which make headroom-table runs."
set end_marker ".. End of the tables written by doc/headroom_table.tcl."
set corners {tt ss_cold ff_hot ss_hot ff_hot_low_supply}
set hot {ss_hot ff_hot_low_supply}
set supply {tt 1.8 ss_cold 1.62 ff_hot 1.98 ss_hot 1.62 ff_hot_low_supply 1.62}
set points {rest plus_plus minus_minus plus_minus minus_plus}
set point_words {rest "rest" plus_plus "+FS, +1" minus_minus "−FS, −1" plus_minus "+FS, −1" minus_plus "−FS, +1"}
set leaves {xbias atamul_bias xconvx "atamul_conveyor (X)" xconvg "atamul_conveyor (G)" xsquare atamul_squarers xout atamul_outmirror}

proc folder {corner} {
    global run
    set path [file join $run spec headroom $corner]
    if {![file isdirectory $path]} { error "no headroom run at $corner under $run" }
    return $path
}

# least margin of each leaf at each point, with its device, from the measure's log
proc least {corner} {
    set path [file join [folder $corner] post.log]
    if {![file readable $path]} { error "no $path" }
    set handle [open $path]
    set lines [split [read $handle] \n]
    close $handle
    set found {}
    for {set index 0} {$index < [llength $lines]} {incr index} {
        set line [lindex $lines $index]
        if {[regexp {^([a-z_]+)_(x[a-z]+)_mv = (\S+)$} $line -> point leaf value]} {
            if {![string is double -strict $value]} { error "$path: $line" }
            if {![regexp {^  held by (\S+)} [lindex $lines [expr {$index + 1}]] -> device]} { error "$path: no device after $line" }
            dict set found $point $leaf [list $value $device]
        }
    }
    if {![dict size $found]} { error "$path holds no margins" }
    return $found
}

# vds and vdsat of every device at one point: dict instance -> {vds vdsat}
proc devices {corner point} {
    set path [file join [folder $corner] headroom_$point.txt]
    if {![file readable $path]} { error "no $path" }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set found {}
    foreach {all name vds vdsat} [regexp -all -inline {m\.xdut\.(\S+)\.msky130\S*:\n[^\n]*\n\s+vds\s+(\S+)\n\s+vdsat\s+(\S+)} $text] {
        dict set found $name [list [expr {abs($vds)}] [expr {abs($vdsat)}]]
    }
    if {![dict size $found]} { error "$path holds no devices" }
    return $found
}

proc device {table name} {
    if {![dict exists $table $name]} { error "no device $name in the headroom run" }
    return [dict get $table $name]
}


set out [list $marker "" "From ``$command`` at commit $commit, every leaf as its schematic." ""]

# least margin of each leaf over the five points
set rows {}
foreach {leaf words} $leaves {
    set row [list $words]
    foreach corner $corners {
        set margins [least $corner]
        set worst ""
        foreach point $points {
            lassign [dict get $margins $point $leaf] value name
            if {$worst eq "" || $value < [lindex $worst 0]} { set worst [list $value $name $point] }
        }
        lassign $worst value name point
        lappend row [format "%.0f %s (%s)" $value $name [dict get $point_words $point]]
    }
    lappend rows $row
}
lappend out "Least vds − vdsat of each leaf over the five points (mV), with the device that holds it and its point:" ""
set out [concat $out [rst_table [concat Leaf $corners] $rows] [list ""]]

# the squarers' gate and drain branches at the hot corners
set rows {}
foreach corner $hot {
    set vdd [dict get $supply $corner]
    foreach point $points {
        set table [devices $corner $point]
        foreach side {a b} {
            lassign [device $table xsquare.xnl${side}1] level
            lassign [device $table xsquare.xnlc${side}1] short
            set gate_high -1
            foreach gate {1 2} {
                lassign [device $table xsquare.xpg$gate${side}1] feed_vds feed_vdsat
                set gate_level [expr {$vdd - $feed_vds}]
                if {$gate_level > $gate_high} {
                    set gate_high $gate_level
                    set feed_margin [expr {1000*($feed_vds - $feed_vdsat)}]
                    set feed_sat $feed_vdsat
                }
            }
            lassign [device $table xsquare.xm1${side}1] m1_vds m1_vdsat
            lassign [device $table xsquare.xm2${side}1] m2_vds m2_vdsat
            set sum [expr {$level + $m1_vds}]
            set signal [expr {1000*min($m1_vds - $m1_vdsat, $m2_vds - $m2_vdsat)}]
            lappend rows [list $corner [dict get $point_words $point] $side [format %.3f $level] [format %.3f $short] \
                [format %.3f $gate_high] [format %.3f $feed_sat] [format %.0f $feed_margin] [format %.3f [expr {$vdd - $sum}]] [format %.0f $signal]]
        }
    }
}
lappend out "The squarers' gate and drain branches at the two hot corners, from the operating points (V unless marked). L and S are the squarer's held and floating nodes, G is the higher of its two gates, and the feed is the pfet source of that gate:" ""
set out [concat $out [rst_table {Corner Point Squarer "L" "S" "G" "feed vdsat" "feed margin (mV)" "sum under vdd" "signal devices' margin (mV)"} $rows] [list ""]]

# the output mirror at the hot corners
set rows {}
foreach corner $hot {
    set margins [least $corner]
    foreach point $points {
        lassign [dict get $margins $point xout] value name
        set table [devices $corner $point]
        lassign [device $table xout.xqpa] source_vds source_vdsat
        lassign [device $table xout.xqpca] cascode_vds cascode_vdsat
        lappend rows [list $corner [dict get $point_words $point] [format %.0f [expr {1000*($source_vds - $source_vdsat)}]] \
            [format %.0f [expr {1000*($cascode_vds - $cascode_vdsat)}]] [format "%.0f %s" $value $name]]
    }
}
lappend out "The output mirror at the two hot corners (mV): the margin of the sum A pickup's source and cascode, and the least of the leaf with its device:" ""
set out [concat $out [rst_table {Corner Point "xqpa" "xqpca" "least of the leaf"} $rows] [list "" $end_marker]]

replace_block $page $marker $end_marker $out
