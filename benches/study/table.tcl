#!/usr/bin/env tclsh
# usage: tclsh benches/study/table.tcl RUNS PAGE COMMAND COMMIT VARIANT ...
# RUNS holds the budget_bias run of make routes (bias) and one run of each study deck at each
# corner (VARIANT.CORNER.run). The tables replace what stands in PAGE between the two marker lines of
# the study, and the text around them is kept. A summary goes to stdout.

if {[llength $argv] < 5} {
    puts stderr "usage: table.tcl RUNS PAGE COMMAND COMMIT VARIANT ..."
    exit 2
}
set variants [lassign $argv runs page command commit]

source [file join [file dirname [info script]] .. .. doc rst_page.tcl]

set marker ".. The tables below are written by benches/study/table.tcl, which make routes runs."
set end_marker ".. End of the tables written by benches/study/table.tcl."
set corners {tt ss_cold ff_hot ss_hot ff_hot_low_supply}
set hot {ss_hot ff_hot_low_supply}
set supply {tt 1.8 ss_cold 1.62 ff_hot 1.98 ss_hot 1.62 ff_hot_low_supply 1.62}
set ranges {high low}
set full {high 200e-6 low 50e-6}
set routes {a b c d e}
set ks {-1 -0.5 0.5 1}
set grid_step 0.1

# figures printed as "name = number" in a run log
proc figures {log} {
    if {![file readable $log]} { error "no run log $log" }
    set handle [open $log]
    set text [read $handle]
    close $handle
    set found {}
    foreach {line name value} [regexp -all -inline -line {^([a-z_][a-z0-9_]*) = (\S+)$} $text] {
        if {![string is double -strict $value]} { error "$log: $name = $value is not a number" }
        dict set found $name [expr {double($value)}]
    }
    if {![dict size $found]} { error "$log holds no figures" }
    return $found
}

# columns of a wrdata file: dict name -> list of values
proc columns {path} {
    if {![file readable $path]} { error "no data file $path" }
    set handle [open $path]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[llength $lines] < 2 || [lindex $names 0] ne "v-sweep"} { error "$path is not a wrdata table" }
    set data {}
    foreach name $names { dict set data $name {} }
    foreach line [lrange $lines 1 end] {
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] != [llength $names]} { error "$path: a row has [llength $values] values for [llength $names] names" }
        foreach name $names value $values {
            if {![string is double -strict $value]} { error "$path: $value is not a number" }
            dict lappend data $name $value
        }
    }
    return $data
}

# cubic lagrange interpolation on a uniform grid that starts at first with step step
proc interpolate {values first step x} {
    set count [llength $values]
    set position [expr {($x - $first)/$step}]
    set start [expr {int(floor($position)) - 1}]
    if {$start < 0} { set start 0 }
    if {$start > $count - 4} { set start [expr {$count - 4}] }
    if {$position < -1e-9 || $position > $count - 1 + 1e-9} { error "interpolation at $x leaves the grid" }
    set sum 0.0
    for {set i 0} {$i < 4} {incr i} {
        set weight 1.0
        for {set j 0} {$j < 4} {incr j} {
            if {$i != $j} {
                set weight [expr {$weight*($position - ($start + $j))/double($i - $j)}]
            }
        }
        set sum [expr {$sum + $weight*[lindex $values [expr {$start + $i}]]}]
    }
    return $sum
}

# one route's sweeps: for each block (main, plus, minus) and i_x, the columns over gn
proc load_route {folder route range fs} {
    set step [expr {$fs/8}]
    set sweeps {}
    foreach block {main plus minus} {
        set data [columns [file join $folder route_${route}_${range}_$block.dat]]
        set gns [dict get $data v-sweep]
        set ixs [dict get $data v(ix)]
        set first [lindex $gns 0]
        set byx {}
        set index 0
        foreach gn $gns ix $ixs {
            set n [expr {int(round($ix/$step))}]
            dict lappend byx $n $index
            incr index
        }
        dict set sweeps $block first $first
        dict set sweeps $block data $data
        dict set sweeps $block rows $byx
    }
    return $sweeps
}

# a column at (i_x step n, gn) from one block of a route
proc value_at {sweeps block name n gn} {
    global grid_step
    set rows [dict get $sweeps $block rows]
    if {![dict exists $rows $n]} { error "no sweep at i_x step $n in $block" }
    set column [dict get $sweeps $block data $name]
    set values {}
    foreach index [dict get $rows $n] { lappend values [lindex $column $index] }
    return [interpolate $values [dict get $sweeps $block first] $grid_step $gn]
}

# the points of the product grid for ratio r: list of {block n k}
proc grid_points {ratio isq fs wide} {
    global ks
    set step [expr {$fs/8}]
    set points {}
    if {!$wide} {
        foreach k $ks {
            for {set n -8} {$n <= 8} {incr n} { lappend points [list main $n $k] }
        }
    } else {
        # k = +-2 over |i_x| + |i_g| up to 4 i(ibo)
        set reach [expr {2.0*$ratio*$isq}]
        foreach k {-2 2} block {minus plus} {
            for {set n -8} {$n <= 8} {incr n} {
                if {abs($n*$step) <= $reach*(1 + 1e-9)} { lappend points [list $block $n $k] }
            }
        }
    }
    return $points
}

# worst |i_z - k i_x| over a grid, in % of full scale
proc worst_error {sweeps ratio isq fs wide} {
    set step [expr {$fs/8}]
    set worst 0.0
    foreach point [grid_points $ratio $isq $fs $wide] {
        lassign $point block n k
        set iz [value_at $sweeps $block iz $n [expr {$k*$ratio}]]
        set error [expr {100.0*abs($iz - $k*$n*$step)/$fs}]
        if {$error > $worst} { set worst $error }
    }
    return $worst
}

# gain figures at ratio r: secants at k = 1 through -i_x and +i_x at fs/2 and fs, over r, and the
# least-squares gain of i_z against k i_x over the product grid
proc gains {sweeps ratio fs} {
    global ks
    set step [expr {$fs/8}]
    set half [expr {([value_at $sweeps main iz 4 $ratio] - [value_at $sweeps main iz -4 $ratio])/(8*$step)/$ratio}]
    set whole [expr {([value_at $sweeps main iz 8 $ratio] - [value_at $sweeps main iz -8 $ratio])/(16*$step)/$ratio}]
    set numerator 0.0
    set denominator 0.0
    foreach k $ks {
        for {set n -8} {$n <= 8} {incr n} {
            set ideal [expr {$k*$n*$step}]
            set numerator [expr {$numerator + $ideal*[value_at $sweeps main iz $n [expr {$k*$ratio}]]}]
            set denominator [expr {$denominator + $ideal*$ideal}]
        }
    }
    return [list $half $whole [expr {$numerator/$denominator}]]
}

# headroom over the grid: highest gate of a signal device with its feed, least vds - vdsat of the
# loop devices and feeds, with the device
proc headroom {sweeps ratio isq fs vdd} {
    set gate_high -1.0
    set gate_feed 0.0
    set least 1e9
    set holder ""
    set points [concat [grid_points $ratio $isq $fs 0] [grid_points $ratio $isq $fs 1]]
    set devices {}
    foreach side {a b} {
        foreach {name model} [list xmb1${side}1 nfet_01v8_lvt xm1${side}1 nfet_01v8_lvt xmb2${side}1 nfet_01v8_lvt xm2${side}1 nfet_01v8_lvt xpg1${side}1 pfet_01v8 xpg2${side}1 pfet_01v8 xpf$side pfet_01v8 xps$side pfet_01v8] {
            lappend devices $name "@m.xdut.$name.msky130_fd_pr__$model"
        }
    }
    foreach point $points {
        lassign $point block n k
        set gn [expr {$k*$ratio}]
        foreach side {a b} {
            foreach gate {1 2} {
                set level [value_at $sweeps $block v(xdut.g$gate$side) $n $gn]
                if {$level > $gate_high} {
                    set gate_high $level
                    set feed "@m.xdut.xpg$gate${side}1.msky130_fd_pr__pfet_01v8"
                    set gate_feed [expr {abs([value_at $sweeps $block $feed\[vdsat\] $n $gn])}]
                }
            }
        }
        foreach {name path} $devices {
            set vds [value_at $sweeps $block $path\[vds\] $n $gn]
            set vdsat [value_at $sweeps $block $path\[vdsat\] $n $gn]
            set margin [expr {abs($vds) - abs($vdsat)}]
            if {$margin < $least} {
                set least $margin
                set holder $name
            }
        }
    }
    return [list $gate_high [expr {$vdd - $gate_feed}] [expr {$vdd - $gate_feed - $gate_high}] $least $holder]
}

# the ratio that holds the worst error of the product grid (k = +-0.5, +-1) least over the five corners
proc choose_ratio {cases} {
    set best ""
    set best_worst 1e9
    for {set step 0} {$step <= 900} {incr step} {
        set ratio [expr {0.80 + $step*0.0005}]
        set worst 0.0
        foreach case $cases {
            lassign $case sweeps isq fs
            set error [worst_error $sweeps $ratio $isq $fs 0]
            if {$error > $worst} { set worst $error }
            if {$worst > $best_worst} break
        }
        if {$worst < $best_worst} {
            set best_worst $worst
            set best $ratio
        }
    }
    return $best
}

# signoff names the folder of a run after its corner and parameters
proc run_folder {runs variant corner} {
    set found [glob -nocomplain -type d [file join $runs $variant.$corner.run spec study_routes_$variant ${corner}_ib_high_*]]
    if {[llength $found] != 1} { error "expected one run of study_routes_$variant at $corner under $runs, found [llength $found]" }
    return [lindex $found 0]
}

# bias of each corner
foreach corner $corners {
    set bias [figures [file join $runs bias spec budget_bias $corner run.log]]
    foreach range $ranges {
        set ib($corner,$range) [expr {1e-6*[dict get $bias ib_${range}_ua]}]
    }
}

# every variant, corner, range and route
foreach variant $variants {
    foreach corner $corners {
        set folder [run_folder $runs $variant $corner]
        set log [figures [file join $folder run.log]]
        foreach range $ranges {
            set fs [dict get $full $range]
            set measured [expr {1e-6*[dict get $log ib_${range}_ua]}]
            if {abs($measured/$ib($corner,$range) - 1) > 1e-4} {
                error "$variant $corner $range: the deck ran at i_b $measured, the bias run gives $ib($corner,$range)"
            }
            foreach route $routes {
                set isq($variant,$corner,$range,$route) [expr {1e-6*[dict get $log isq_${route}_${range}_ua]}]
                set idd($variant,$corner,$range,$route) [expr {1e-6*[dict get $log idd_pair_${route}_${range}_ua]}]
                set sweeps($variant,$corner,$range,$route) [load_route $folder $route $range $fs]
            }
            set gfit_ib($variant,$corner,$range) [dict get $log gfit_at_ib_$range]
            set ic_ib($variant,$corner,$range) [dict get $log ic_at_ib_$range]
            set temperature($corner) [dict get $log temp_c]
        }
    }
}

# ratio per variant, route and range, then the figures at that ratio
foreach variant $variants {
    foreach range $ranges {
        set fs [dict get $full $range]
        foreach route $routes {
            set cases {}
            foreach corner $corners {
                lappend cases [list $sweeps($variant,$corner,$range,$route) $isq($variant,$corner,$range,$route) $fs]
            }
            set ratio [choose_ratio $cases]
            set chosen($variant,$range,$route) $ratio
            foreach corner $corners {
                set s $sweeps($variant,$corner,$range,$route)
                set i $isq($variant,$corner,$range,$route)
                set main($variant,$corner,$range,$route) [worst_error $s $ratio $i $fs 0]
                set wide($variant,$corner,$range,$route) [worst_error $s $ratio $i $fs 1]
                set gain($variant,$corner,$range,$route) [gains $s $ratio $fs]
                if {$range eq "high"} {
                    set room($variant,$corner,$route) [headroom $s $ratio $i $fs [dict get $supply $corner]]
                }
            }
        }
    }
}

# summary
foreach variant $variants {
    foreach range $ranges {
        foreach route $routes {
            set line "$variant $range $route r=[format %.4f $chosen($variant,$range,$route)]"
            foreach corner $corners {
                lassign $gain($variant,$corner,$range,$route) half whole fit
                append line [format "  %s isq=%.1f g=%.4f/%.4f pair=%+.2f%% main=%.2f wide=%.2f" $corner \
                    [expr {1e6*$isq($variant,$corner,$range,$route)}] $half $whole [expr {100*($fit - 1)}] \
                    $main($variant,$corner,$range,$route) $wide($variant,$corner,$range,$route)]
            }
            puts $line
        }
    }
    foreach corner $hot {
        foreach route $routes {
            lassign $room($variant,$corner,$route) gate limit margin least holder
            puts [format "%s %s %s: V(g) %.3f, vdd - vdsat %.3f, gate margin %.0f mV, least %.0f mV (%s)" $variant $corner $route $gate $limit [expr {1000*$margin}] [expr {1000*$least}] $holder]
        }
    }
}

# the page: one table per range of the pair's worst product error and its gain error at the chosen
# ratio, and one of the gate branch at the hot corners
set titles {a {I_B} b {1.25·I_B} c {unit's gm·U_T/I_D held} d {fixed, 100 or 25 uA} e {fitted gain held}}


set out [list $marker "" "From ``$command`` at commit $commit, on the squarer pair of that commit and the study copies of it. Each cell gives the worst product error of the pair alone over the grid (k = ±0.5 and ±1), with the gain error of the least-squares fit in parentheses, both in % and at the ratio I(ibo)/I_sq of the row, which is chosen per variant, route and range to hold the worst error over the five corners least. \"no I_sq\" marks a corner where the route found no bias in its scan." ""]
foreach range $ranges {
    set rows {}
    foreach variant $variants {
        foreach route $routes {
            set row [list $variant "$route, [dict get $titles $route]" [format %.4f $chosen($variant,$range,$route)]]
            foreach corner $corners {
                if {$isq($variant,$corner,$range,$route) <= 0} {
                    lappend row "no I_sq"
                } else {
                    lassign $gain($variant,$corner,$range,$route) half whole fit
                    lappend row [format "%.2f (%+.2f)" $main($variant,$corner,$range,$route) [expr {100*($fit - 1)}]]
                }
            }
            lappend rows $row
        }
    }
    lappend out "$range range:" ""
    set out [concat $out [rst_table [concat {Variant Route Ratio} $corners] $rows]]
    lappend out ""
}
set rows {}
foreach variant $variants {
    foreach route $routes {
        set row [list $variant $route]
        foreach corner $hot {
            if {$isq($variant,$corner,high,$route) <= 0} {
                lappend row "no I_sq" ""
                continue
            }
            lassign $room($variant,$corner,$route) gate limit margin least holder
            lappend row [format "%.3f, %.0f" $gate [expr {1000*$margin}]] [format "%.0f (%s)" [expr {1000*$least}] $holder]
        }
        lappend rows $row
    }
}
lappend out "Gate branch in the high range over the grid, including k = ±2: the highest gate of a signal device (V), and vdd less that feed's vdsat less that gate (mV); and the least vds − vdsat of the loop devices and feeds (mV) with its device:" ""
set out [concat $out [rst_table {Variant Route "ss_hot gate, margin" "ss_hot least" "ff_hot_low_supply gate, margin" "ff_hot_low_supply least"} $rows]]
lappend out "" $end_marker

replace_block $page $marker $end_marker $out
