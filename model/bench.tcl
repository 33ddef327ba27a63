#!/usr/bin/env tclsh
# The model bench, signoff's command bench `model`. At the corner that signoff gives it, it
#  1. simulates the block benches of the gain budget (bias, conveyor, squarers, output mirror) and the
#     port bench through $SIGNOFF_HEADER and $SIGNOFF_NETLIST, with the whole cell over the DC grid of
#     the product bench beside them, each ngspice run in its own folder under $SIGNOFF_DIR;
#  2. derives the parameters of the real-number model (model/atamul.sv) from the block and port
#     figures alone, and writes them as atamul_params.svh;
#  3. runs the model in Icarus over the points that the whole cell was given (I_X, I_G and the
#     voltage at z, as measured) and prints err_pct, the worst |I_Z(model) - I_Z(cell)| in % of full
#     scale over both ranges, with the parameters and the worst point of each range. As in the
#     product bench, points with |I_X| + |I_G| above 4 I(ibo) lie outside the input range and are
#     not judged.
# It exits non-zero when a simulation fails or prints an error, when a figure or a point is missing
# or is not a number, when the whole cell does not multiply, or when the model cannot be compiled or run.
#   tclsh model/bench.tcl            from the project's root, with signoff's environment

source [file join [file dirname [info script]] derive.tcl]
source [file join [file dirname [info script]] .. meas table.tcl]

proc fail {message} {
    puts stderr "model bench: $message"
    exit 1
}

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD} {
    if {![info exists ::env($name)] || $::env($name) eq ""} { fail "$name is not set" }
}
set root [pwd]
set work $::env(SIGNOFF_DIR)
set vdd $::env(SIGNOFF_VDD)
if {![string is double -strict $vdd]} { fail "SIGNOFF_VDD is '$vdd'" }

# name, deck, extra ngspice arguments
set runs {
    bias      benches/budget/bias.sp      {}
    conveyor  benches/budget/conveyor.sp  {}
    squarers  benches/budget/squarers.sp  {}
    outmirror benches/budget/outmirror.sp {}
    ports     benches/model/ports.sp      {}
    grid_high benches/product.sp          {-D ranges=1}
    grid_low  benches/product.sp          {-D ranges=0}
}

# a deck of the project with the corner's header and the cells put in, and its own includes
# made absolute, since ngspice runs in the run's folder
proc deck {source target} {
    if {![file readable $source]} { fail "no deck $source" }
    set handle [open $source]
    set lines [split [read $handle] \n]
    close $handle
    set out [list "* model bench: $source" ".include $::env(SIGNOFF_HEADER)" ".include $::env(SIGNOFF_NETLIST)"]
    foreach line [lrange $lines 1 end] {
        if {[regexp -nocase {^\.include\s+(\S+)\s*$} $line -> path]} {
            if {[file pathtype $path] ne "absolute"} { set path [file join $::root $path] }
            if {![file readable $path]} { fail "$source includes $path, which is not there" }
            set line ".include $path"
        }
        lappend out $line
    }
    set handle [open $target w]
    puts $handle [join $out \n]
    close $handle
}

# every run at once, one ngspice thread each
set channels {}
foreach {name source arguments} $runs {
    set folder [file join $work $name]
    file delete -force $folder
    file mkdir $folder
    deck $source [file join $folder run.sp]
    cd $folder
    # a pipeline opened for writing, since its output goes to the log; close waits for it
    lappend channels $name [open |[list ngspice -b {*}$arguments run.sp >& run.log] w]
    cd $root
}
set failed {}
foreach {name channel} $channels {
    if {[catch {close $channel} message]} { lappend failed "$name ($message)" }
}
if {[llength $failed]} { fail "ngspice failed: [join $failed {, }]" }

# figures printed as "name = number", and the lines that void a run
set figures [dict create]
foreach {name source arguments} $runs {
    set log [file join $work $name run.log]
    set handle [open $log]
    set text [read $handle]
    close $handle
    foreach pattern {{(?i)^\s*error} {(?i)fatal} {simulation\(s\) aborted} {no such vector} {limit \d+ should be}} {
        if {[regexp -line -- $pattern $text line]} { fail "$log: $line" }
    }
    foreach {- figure value} [regexp -all -inline -line {^([a-z_][a-z0-9_]*) = (\S+)$} $text] {
        if {![string is double -strict $value] || [string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
            fail "$log: $figure = $value is not a number"
        }
        dict set figures $figure [expr {double($value)}]
    }
}

# parameters, and the points that the whole cell was given
if {[catch {derive::all $figures} parameters]} { fail "parameters: $parameters" }
set handle [open [file join $work atamul_params.svh] w]
puts $handle [derive::svh $parameters "model/bench.tcl at corner $::env(SIGNOFF_CORNER)"]
close $handle

# the whole cell's records, read as the product bench's measure reads them. A small difference only
# counts if the cell multiplies: at k = 1 its secant gain through the ends of the grid,
# (I_Z(max I_X) - I_Z(min I_X)) / ((max I_X - min I_X) I_G / I(ibo)), must lie within a factor of two of one
set points {}
set cell {}
set scales {}
foreach {range rng scale} {high 1 200e-6 low 0 50e-6} {
    foreach k {-2 -1 -0.5 0.5 1 2} {
        set file [file join $work grid_$range product_${range}_$k.dat]
        if {[catch {
            set data [table::read $file]
            foreach column {ix ig iz ib vz} { set values($column) [table::column $data $column] }
        } message]} { fail $message }
        foreach ix $values(ix) ig $values(ig) iz $values(iz) ib $values(ib) vz $values(vz) {
            lappend points [format "%d %.12e %.12e %.12e" $rng $ix $ig $vz]
            lappend cell $iz
            # as in the product bench, points beyond |I_X| + |I_G| = 4 I(ibo) are not judged
            set judged [expr {abs($ix) + abs($ig) <= 4.0 * $ib * (1 + 1e-9)}]
            lappend scales $range $scale $ix $ig $k $judged
        }
        if {$k == 1} {
            set low [lsearch -exact -real $values(ix) [tcl::mathfunc::min {*}$values(ix)]]
            set high [lsearch -exact -real $values(ix) [tcl::mathfunc::max {*}$values(ix)]]
            set ideal [expr {([lindex $values(ix) $high] - [lindex $values(ix) $low]) * [lindex $values(ig) $high] / [lindex $values(ib) $high]}]
            set secant [expr {$ideal > 0 ? ([lindex $values(iz) $high] - [lindex $values(iz) $low]) / $ideal : 0.0}]
            if {$secant < 0.5 || $secant > 2.0} {
                fail [format "the cell does not multiply in the %s range: its secant gain at k = 1 is %.3g" $range $secant]
            }
        }
    }
}
set handle [open [file join $work points.txt] w]
puts $handle [join $points \n]
close $handle

# the model over the same points
cd $work
if {[catch {exec iverilog -g2012 -I $work -I [file join $root model] -o grid.vvp [file join $root model/atamul.sv] [file join $root model/grid_tb.sv] 2>@1} message]} {
    fail "iverilog: $message"
}
set vcm [expr {$vdd / 2.0}]
if {[catch {exec vvp -n grid.vvp +points=points.txt +out=model.txt +vcm=$vcm >& vvp.log} message]} {
    fail "vvp: $message (see [file join $work vvp.log])"
}
cd $root
set handle [open [file join $work model.txt]]
set model [split [string trim [read $handle]] \n]
close $handle
if {[llength $model] != [llength $cell]} { fail "the model gave [llength $model] points for [llength $cell]" }

# worst difference in each range, in % of its full scale
set worst [dict create high -1.0 low -1.0]
foreach iz $cell im $model {range scale ix ig k judged} $scales {
    if {![string is double -strict $im]} { fail "model point '$im' is not a number" }
    if {!$judged} continue
    set error [expr {100.0 * abs($im - $iz) / $scale}]
    if {$error > [dict get $worst $range]} {
        dict set worst $range $error
        set where($range) [format "i_x %.1f uA at k = %s" [expr {$ix * 1e6}] $k]
    }
}
set handle [open [file join $work compare.txt] w]
puts $handle "# range i_x i_g v_z i_z(cell) i_z(model) judged; A, V against vcm"
foreach iz $cell im $model point $points {- - - - - judged} $scales { puts $handle "$point $iz $im $judged" }
close $handle

puts [derive::figures $parameters]
# the port bench's other figures, for the datasheet
foreach range {high low} {
    foreach name [list y_bw_${range}_mhz xz_gain_$range] { puts "$name = [dict get $figures $name]" }
}
foreach range {high low} {
    puts [format "err_%s_pct = %.4f" $range [dict get $worst $range]]
    puts "model bench: worst $range-range point at $where($range)"
}
puts [format "err_pct = %.4f" [expr {max([dict get $worst high], [dict get $worst low])}]]
