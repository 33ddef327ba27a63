#!/usr/bin/env tclsh
# usage: tclsh benches/budget/table.tcl RUNS PAGE COMMAND COMMIT
# RUNS holds one signoff sim folder per bench and corner, BENCH.CORNER, as make budget leaves them.
# The tables replace what stands in PAGE between the marker line and the end marker line, and the
# text above and below them is kept.

if {[llength $argv] != 4} {
    puts stderr "usage: table.tcl RUNS PAGE COMMAND COMMIT"
    exit 2
}
lassign $argv runs page command commit

set marker ".. The tables below are written by benches/budget/table.tcl, which make budget runs."
set end_marker ".. End of the tables written by benches/budget/table.tcl."
set benches {budget_levels budget_bias budget_conveyor budget_squarers budget_outmirror budget_path}
set corners {tt ss_cold ff_hot}
set ranges {high low}
set scales {k0p5 0.5 k1 1 k2 2}

# figures printed as "name = number" in each run's log
foreach bench $benches {
    foreach corner $corners {
        set log [file join $runs $bench.$corner spec $bench $corner run.log]
        if {![file readable $log]} { error "no run log $log" }
        set handle [open $log]
        set text [read $handle]
        close $handle
        set found 0
        foreach {line name value} [regexp -all -inline -line {^([a-z_][a-z0-9_]*) = (\S+)$} $text] {
            if {![string is double -strict $value] || [string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
                error "$log: $name = $value is not a number"
            }
            if {[info exists figures($corner,$name)]} { error "$log: $name is printed twice" }
            set figures($corner,$name) [expr {double($value)}]
            incr found
        }
        if {!$found} { error "$log holds no figures" }
    }
}

proc figure {corner name} {
    if {![info exists ::figures($corner,$name)]} { error "no figure $name at $corner" }
    return $::figures($corner,$name)
}

proc has {corner name} { info exists ::figures($corner,$name) }

# mean of the a and b copy pairs
proc pairs {corner name range} {
    expr {([figure $corner ${name}_a_$range] + [figure $corner ${name}_b_$range]) / 2}
}

proc gain {value} { format %.4f $value }
proc current {value} {
    set text [format %.3f $value]
    if {$text eq "-0.000"} { return 0.000 }
    return $text
}

# a full-scale gain that the bench left out must have left it out for its reach
proc full {corner name reach} {
    if {[has $corner $name]} { return [figure $corner $name] }
    if {[figure $corner $reach] > 4} { return {} }
    error "no figure $name at $corner, and its inputs stay within 4 I(ibo)"
}

proc cell {value} {
    if {$value eq ""} { return "beyond 4·I(ibo)" }
    return [gain $value]
}

set lines {}
proc line {{text ""}} { lappend ::lines $text }

# a simple table of reStructuredText, columns as wide as their longest entry
proc table {title header rows} {
    line $title
    line [string repeat ~ [string length $title]]
    line
    set all [linsert $rows 0 $header]
    set widths {}
    foreach entry $header { lappend widths 0 }
    foreach row $all {
        set index 0
        foreach entry $row {
            if {[string length $entry] > [lindex $widths $index]} { lset widths $index [string length $entry] }
            incr index
        }
    }
    set rule {}
    foreach width $widths { lappend rule [string repeat = $width] }
    line [join $rule " "]
    foreach row $all {
        set cells {}
        foreach entry $row width $widths { lappend cells [format %-${width}s $entry] }
        line [string trimright [join $cells " "]]
        if {$row eq $header} { line [join $rule " "] }
    }
    line [join $rule " "]
    line
}

# load factor of the next tile: z moves by its x resistance, and the mirror's output conductance turns that into gain
proc load {corner range} {
    expr {1.0 / (1.0 + [figure $corner om_gz_${range}_us] * 1e-6 * [figure $corner path_load_ohm_$range])}
}

line $marker
line
line "They were made by ``$command`` at commit $commit. The block benches ran on the schematics, and budget_levels and budget_path on the whole cell with the squarer pair and the output mirror extracted from their layouts. The schematics carry junction areas, and those of the bias block and the conveyors estimated wire loads, which no figure here depends on because every level is read settled. Every gain is 1 when ideal."
line

set rows {}
foreach corner $corners {
    foreach range $ranges {
        lappend rows [list $corner $range [format %.3f [figure $corner level_l_$range]] [format %.0f [figure $corner level_s_ohm_$range]] \
            [format %.3f [figure $corner level_sum_drop_$range]] [gain [figure $corner sq_rest_$range]] [format %.3f [figure $corner level_isq_$range]] \
            [format %.3f [figure $corner level_ic_$range]] [format %.3f [figure $corner level_om_$range]] \
            [format %.1f [figure $corner level_q_${range}_ua]] [format %.1f [figure $corner level_standing_${range}_ua]] \
            [current [figure $corner level_misfit_${range}_ua]]]
    }
}
table "Levels" {Corner Range "l (V)" "s (Ohm)" "sums under vdd (V)" "sum at rest over 2·I_B" "isqa, isqb (V)" "icx, icg (V)" "iom (V)" "q (uA)" "standing (uA)" "copy at FS/2 less fit (uA)"} $rows

set rows {}
foreach corner $corners {
    foreach range $ranges {
        lappend rows [list $corner $range [format %.2f [figure $corner ib_${range}_ua]] [format %.2f [figure $corner ibo_${range}_ua]] \
            [gain [figure $corner ibo_ratio_$range]] [format %.3f [figure $corner ib_ratio]] [format %.2f [figure $corner icx_${range}_ua]]]
    }
}
table "Bias" {Corner Range "I_B (uA)" "I(ibo) (uA)" "I(ibo)/I_B" "I(ibo) high over low" "conveyor bias (uA)"} $rows

set rows {}
foreach corner $corners {
    foreach range $ranges {
        set spread 0.0
        foreach name [list cv_x_slope_mid cv_x_gain_full cv_g_gain_k0p5 cv_g_gain_k1 cv_g_gain_k2 cv_g_gain_km1] {
            set difference [expr {100 * abs([figure $corner ${name}_a_$range] - [figure $corner ${name}_b_$range])}]
            if {$difference > $spread} { set spread $difference }
        }
        lappend rows [list $corner $range [gain [pairs $corner cv_x_slope_mid $range]] [gain [pairs $corner cv_x_gain_full $range]] \
            [gain [pairs $corner cv_g_gain_k0p5 $range]] [gain [pairs $corner cv_g_gain_k1 $range]] [gain [pairs $corner cv_g_gain_k2 $range]] \
            [gain [pairs $corner cv_g_gain_km1 $range]] [format %.3f $spread]]
    }
}
table "Conveyor copy gains" {Corner Range "X, slope at FS/2" "X, secant at FS" "G at k = 0.5" "G at k = 1" "G at k = 2" "G at k = −1" "largest a − b (%)"} $rows

set rows {}
foreach corner $corners {
    foreach range $ranges {
        set row [list $corner $range]
        set worst 0.0
        foreach instance {x g} {
            foreach pair {a b} {
                lappend row [current [figure $corner cv_${instance}_residue_${pair}_${range}_ua]]
                set share [expr {abs([figure $corner cv_${instance}_residue_${pair}_${range}_pct])}]
                if {$share > $worst} { set worst $share }
            }
        }
        lappend rows [concat $row [format %.3f $worst]]
    }
}
table "Conveyor zero-input residues" {Corner Range "X, a (uA)" "X, b (uA)" "G, a (uA)" "G, b (uA)" "largest (% of FS)"} $rows

set rows {}
foreach corner $corners {
    foreach range $ranges {
        set ratio [figure $corner sq_ibo_ratio_$range]
        set row [list $corner $range]
        foreach {name k} $scales { lappend row [gain [expr {[figure $corner sq_slope_mid_${name}_$range] / $ratio}]] }
        foreach {name k} $scales {
            set value [full $corner sq_gain_full_${name}_$range sq_reach_full_${name}_$range]
            lappend row [cell [expr {$value eq "" ? "" : $value / $ratio}]]
        }
        lappend rows $row
    }
}
table "Squarer gain γ" {Corner Range "slope at FS/2, k = 0.5" "k = 1" "k = 2" "secant at FS, k = 0.5" "k = 1" "k = 2"} $rows

set rows {}
foreach corner $corners {
    foreach range $ranges {
        lappend rows [list $corner $range [gain [figure $corner sq_rest_$range]] [current [figure $corner sq_offset_${range}_ua]] \
            [current [figure $corner sq_linear_k1_${range}_ua]] [format %.2f [figure $corner sq_linear_k1_${range}_pct]] \
            [current [figure $corner sq_linear_k2_${range}_ua]] [format %.2f [figure $corner sq_linear_k2_${range}_pct]]]
    }
}
table "Squarer offsets" {Corner Range "sum at rest over 2·I_B" "offset (uA)" "linear term, k = 1 (uA)" "(% of FS)" "k = 2 (uA)" "(% of FS)"} $rows

set rows {}
foreach corner $corners {
    foreach range $ranges {
        lappend rows [list $corner $range [gain [figure $corner om_slope_mid_k1_$range]] [gain [figure $corner om_gain_full_k1_$range]] \
            [current [figure $corner om_offset_${range}_ua]] [format %.3f [figure $corner om_offset_${range}_pct]] \
            [format %.2f [figure $corner om_gz_${range}_us]] [format %.0f [figure $corner path_load_ohm_$range]] [gain [load $corner $range]]]
    }
}
table "Output mirror" {Corner Range "slope at FS/2, k = 1" "secant at FS, k = 1" "offset (uA)" "(% of FS)" "g_z (uS)" "next tile's R_X (Ohm)" "load factor"} $rows

# product of the blocks beside the path, at mid-scale and at full scale
foreach {title kind} {"Path gain at mid-scale" mid "Path gain at full scale" full} {
    set rows {}
    foreach corner $corners {
        foreach range $ranges {
            foreach {name k} $scales {
                set ratio [figure $corner sq_ibo_ratio_$range]
                set conveyor_g [pairs $corner cv_g_gain_$name $range]
                set load [load $corner $range]
                if {$kind eq "mid"} {
                    set conveyor_x [pairs $corner cv_x_slope_mid $range]
                    set squarer [figure $corner sq_slope_mid_${name}_$range]
                    set mirror [figure $corner om_slope_mid_${name}_$range]
                    set path [figure $corner path_slope_mid_${name}_$range]
                } else {
                    set squarer [full $corner sq_gain_full_${name}_$range sq_reach_full_${name}_$range]
                    if {$squarer eq ""} continue
                    set conveyor_x [pairs $corner cv_x_gain_full $range]
                    set mirror [figure $corner om_gain_full_${name}_$range]
                    set path [figure $corner path_gain_full_${name}_$range]
                }
                set product [expr {$squarer * $conveyor_x * $conveyor_g * $mirror * $load}]
                lappend rows [list $corner $range $k [gain $ratio] [gain $conveyor_x] [gain $conveyor_g] [gain [expr {$squarer / $ratio}]] \
                    [gain $mirror] [gain $load] [gain $product] [gain $path] [format %+.2f [expr {100 * ($path / $product - 1)}]]]
            }
        }
    }
    table $title {Corner Range k "I(ibo)/I_B" "X" "G" "γ" "mirror" "load" "product" "path" "path over product − 1 (%)"} $rows
}

set rows {}
foreach corner $corners {
    foreach range $ranges {
        set residue [expr {([figure $corner cv_x_residue_a_${range}_ua] + [figure $corner cv_x_residue_b_${range}_ua]) / 2}]
        set linear [figure $corner sq_linear_k1_${range}_ua]
        set blocks [expr {($linear - $residue) * [figure $corner om_slope_mid_k1_$range]}]
        lappend rows [list $corner $range [current $residue] [current $linear] [current $blocks] [current [figure $corner path_linear_k1_${range}_ua]] \
            [current [figure $corner om_offset_${range}_ua]] [current [figure $corner path_offset_${range}_ua]]]
    }
}
table "Offsets at I_X = 0" {Corner Range "X residue (uA)" "squarer linear term, k = 1 (uA)" "blocks, k = 1 (uA)" "path, k = 1 (uA)" "mirror offset (uA)" "path, k = 0 (uA)"} $rows

line $end_marker

# the page keeps what stands above the marker and from the end marker on
if {![file readable $page]} { error "no page $page" }
set handle [open $page]
set text [read $handle]
close $handle
foreach wanted [list $marker $end_marker] {
    set count [llength [lsearch -all -exact [split $text \n] $wanted]]
    if {$count != 1} { error "$page holds the line '$wanted' $count times, not once" }
}
set at [string first $marker $text]
set below [string first $end_marker $text]
if {$below < $at} { error "$page has its end marker above its marker" }
set handle [open $page w]
puts -nonewline $handle [string range $text 0 [expr {$at - 1}]]
puts -nonewline $handle [join $lines \n]
puts -nonewline $handle [string range $text [expr {$below + [string length $end_marker]}] end]
close $handle
