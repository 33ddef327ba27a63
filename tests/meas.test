package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases]

# runs a measurement script as the benches do and returns its figures, or its error
proc measure {script args} {
    set command [list [info nameofexecutable] [file join $::root meas $script.tcl]]
    foreach argument $args {
        lappend command [expr {[string match *.dat $argument] ? [file join $::cases $argument] : $argument}]
    }
    if {[catch {exec {*}$command 2>@1} output]} { return [list failed $output] }
    return [regsub -all {\s+} [string trim $output] " "]
}

proc figure {output name} {
    set values {}
    foreach {match value} [regexp -all -inline "\\m$name = (\\S+)" $output] { lappend values $value }
    return $values
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# thd
test thd-known "two harmonics of 2% and 3% give 3.606%" -body {
    near [figure [measure thd thd_two_harmonics.dat iz 1e6 4] thd_pct] 3.6056 0.005
} -result 1
test thd-negated "a negated signal gives the same figure" -body {
    near [figure [measure thd thd_negated.dat iz 1e6 4] thd_pct] 3.6056 0.005
} -result 1
test thd-periods "a wrong fundamental frequency does not pass as the known answer" -body {
    near [figure [measure thd thd_two_harmonics.dat iz 2e6 4] thd_pct] 3.6056 0.5
} -result 0
test thd-flat "a flat trace has no fundamental and fails" -body {
    lindex [measure thd thd_flat.dat iz 1e6 4 1e-6] 0
} -result failed
test thd-short "a record shorter than the periods asked for fails" -body {
    lindex [measure thd thd_two_harmonics.dat iz 1e6 6] 0
} -result failed
test thd-missing "a missing file fails" -body {
    lindex [measure thd no_such_file.dat iz 1e6 4] 0
} -result failed
test thd-garbled "a garbled file fails" -body {
    lindex [measure thd garbled.dat iz 1e6 4] 0
} -result failed
test thd-column "a missing column fails" -body {
    lindex [measure thd thd_two_harmonics.dat ix 1e6 4] 0
} -result failed

# feedthrough
test ft-known "5 uA offset and 1 uA change give 0.5, 2.5 and 3.0" -body {
    set output [measure feedthrough 200e-6 ft_up.dat]
    list [figure $output ft_pct] [figure $output offset_pct] [figure $output total_pct]
} -result {0.5 2.5 3}
test ft-other-end "the larger change at -FS gives the same figures" -body {
    set output [measure feedthrough 200e-6 ft_down.dat]
    list [figure $output ft_pct] [figure $output offset_pct] [figure $output total_pct]
} -result {0.5 2.5 3}
test ft-sign "a negative output gives the same figures" -body {
    set output [measure feedthrough 200e-6 ft_negative.dat]
    list [figure $output ft_pct] [figure $output offset_pct] [figure $output total_pct]
} -result {0.5 2.5 3}
test ft-ranges "the worse range is judged, in either order" -body {
    list [figure [measure feedthrough 200e-6 ft_up.dat 50e-6 ft_low.dat] ft_pct] \
         [figure [measure feedthrough 50e-6 ft_low.dat 200e-6 ft_up.dat] ft_pct]
} -result {1 1}
test ft-follow "a cell that multiplies at k = 1 leaves the figures as they are" -body {
    set output [measure feedthrough -follow ft_follow.dat 200e-6 ft_up.dat]
    list [figure $output ft_pct] [figure $output offset_pct] [figure $output total_pct]
} -result {0.5 2.5 3}
test ft-dead "a dead output, which gives no feedthrough, fails" -body {
    lindex [measure feedthrough -follow ft_dead.dat 200e-6 ft_up.dat] 0
} -result failed
test ft-follow-missing "a missing follow record fails" -body {
    lindex [measure feedthrough -follow none.dat 200e-6 ft_up.dat] 0
} -result failed
test ft-scale "a sweep short of full scale fails" -body {
    lindex [measure feedthrough 400e-6 ft_up.dat] 0
} -result failed
test ft-missing "a missing file fails" -body {
    lindex [measure feedthrough 200e-6 none.dat] 0
} -result failed
test ft-garbled "a garbled file fails" -body {
    lindex [measure feedthrough 200e-6 garbled.dat] 0
} -result failed
test gz-known "i_z of 1 uA at i_g = 0 and 4 uA at +FS give a g-to-z figure of 1.5" -body {
    figure [measure feedthrough 200e-6 ft_up.dat -g 200e-6 gz_up.dat] gz_pct
} -result 1.5
test gz-sign "a negative output gives the same g-to-z figure" -body {
    figure [measure feedthrough 200e-6 ft_up.dat -g 200e-6 gz_negative.dat] gz_pct
} -result 1.5
test gz-ranges "the worse range is judged, in either order" -body {
    list [figure [measure feedthrough 200e-6 ft_up.dat -g 200e-6 gz_up.dat 50e-6 gz_low.dat] gz_pct] \
         [figure [measure feedthrough 200e-6 ft_up.dat -g 50e-6 gz_low.dat 200e-6 gz_up.dat] gz_pct]
} -result {2 2}
test gz-keeps-ft "the x figures are the same with or without the g sweeps" -body {
    figure [measure feedthrough 200e-6 ft_up.dat -g 200e-6 gz_up.dat] ft_pct
} -result 0.5
test gz-wrong-column "a g sweep without an ig column fails" -body {
    lindex [measure feedthrough 200e-6 ft_up.dat -g 200e-6 ft_up.dat] 0
} -result failed
test gz-no-pairs "-g with no file fails" -body {
    lindex [measure feedthrough 200e-6 ft_up.dat -g] 0
} -result failed

# vgain
test vgain-halves "both halves are printed, in either order" -body {
    list [figure [measure vgain vgain_rising.dat] gain] [figure [measure vgain vgain_falling.dat] gain]
} -result {{0.94 0.99} {0.99 0.94}}
test vgain-missing "a missing file fails" -body {
    lindex [measure vgain none.dat] 0
} -result failed
test vgain-garbled "a garbled file fails" -body {
    lindex [measure vgain garbled.dat] 0
} -result failed

# start-up
test settle-good "a reference with a 1 us time constant is within 0.34% after 5 us" -body {
    near [figure [measure settle settle_good.dat 10e-6 25e-6 30e-6] settle_pct] 0.337 0.01
} -result 1
test settle-early "3 us after the event is not yet settled" -body {
    near [figure [measure settle settle_good.dat 12e-6 25e-6 30e-6] settle_pct] 0.337 0.01
} -result 0
test settle-dead "a reference that never starts reads 100" -body {
    figure [measure settle settle_dead.dat 10e-6 25e-6 30e-6] settle_pct
} -result 100
test settle-stuck "an injector that never releases reads 100" -body {
    figure [measure settle settle_stuck.dat 10e-6 25e-6 30e-6] settle_pct
} -result 100
test settle-missing "a missing file fails" -body {
    lindex [measure settle none.dat 10e-6 25e-6 30e-6] 0
} -result failed

# product
test product-known "a 2 uA error on 200 uA full scale is 1%" -body {
    figure [measure product 200e-6 product_small.dat] err_pct
} -result 1
test product-worst "the worse sweep is judged, in either order" -body {
    list [figure [measure product 200e-6 product_small.dat 200e-6 product_large.dat] err_pct] \
         [figure [measure product 200e-6 product_large.dat 200e-6 product_small.dat] err_pct]
} -result {2 2}
test product-range "points outside the input range are not judged" -body {
    figure [measure product 200e-6 product_outside.dat 200e-6 product_small.dat] err_pct
} -result 1
test product-dead "a dead output fails the row" -body {
    figure [measure product 200e-6 product_dead.dat] err_pct
} -result 100
test product-named "named figures judge their own files, in either order" -body {
    list [figure [measure product 200e-6 product_small.dat wide_err_pct: 200e-6 product_large.dat] err_pct] \
         [figure [measure product 200e-6 product_small.dat wide_err_pct: 200e-6 product_large.dat] wide_err_pct] \
         [figure [measure product err_pct: 200e-6 product_large.dat wide_err_pct: 200e-6 product_small.dat] err_pct] \
         [figure [measure product err_pct: 200e-6 product_large.dat wide_err_pct: 200e-6 product_small.dat] wide_err_pct]
} -result {1 2 2 1}
test product-empty-name "a figure name with no files fails" -body {
    lindex [measure product 200e-6 product_small.dat wide_err_pct:] 0
} -result failed
test product-missing "a missing file fails" -body {
    lindex [measure product 200e-6 none.dat] 0
} -result failed
test product-garbled "a garbled file fails" -body {
    lindex [measure product 200e-6 garbled.dat] 0
} -result failed

# overshoot
test step-known "a 2 uA overshoot on a 20 uA step is 10%, a clean fall is 0%" -body {
    set values [figure [measure overshoot step_response.dat iz 10e-6 1e-6 2e-6 2e-6 3e-6] overshoot_pct]
    list [near [lindex $values 0] 10 0.2] [near [lindex $values 1] 0 0.01]
} -result {1 1}
test step-dead "an output that does not follow fails" -body {
    lindex [measure overshoot step_dead.dat iz 10e-6 1e-6 2e-6] 0
} -result failed
test step-missing "a missing file fails" -body {
    lindex [measure overshoot none.dat iz 10e-6 1e-6 2e-6] 0
} -result failed

# gain budget table
set marker ".. The tables below are written by benches/budget/table.tcl, which make budget runs."
set end_marker ".. End of the tables written by benches/budget/table.tcl."

# writes a run folder in which every figure that the table reads is 1, each reach 3 (4.05 at k = 2,
# whose full-scale gains are not printed), each offset 0 and each load 700 Ohm, then applies changes:
# a list of bench, name and value, where the value "absent" leaves the line out
proc budget_runs {changes} {
    set folder [makeDirectory budget_runs]
    file delete -force {*}[glob -nocomplain -directory $folder *]
    set handle [open [file join $::cases budget_names.txt]]
    set names [lsearch -all -inline -not [split [string trim [read $handle]] \n] #*]
    close $handle
    foreach corner {tt ss_cold ff_hot} {
        foreach line $names {
            lassign $line bench name
            set value 1.0
            if {[string match *_reach_* $name]} { set value [expr {[string match *_k2_* $name] ? 4.05 : 3.0}] }
            if {[regexp {_(ua|pct|us)$} $name]} { set value 0.0 }
            if {[string match *_ohm_* $name]} { set value 700.0 }
            dict set logs $bench $corner $name $value
        }
        foreach {bench name value} $changes { dict set logs $bench $corner $name $value }
    }
    dict for {bench corners} $logs {
        dict for {corner figures} $corners {
            set where [file join $folder $bench.$corner spec $bench $corner]
            file mkdir $where
            set handle [open [file join $where run.log] w]
            dict for {name value} $figures { if {$value ne "absent"} { puts $handle "$name = $value" } }
            close $handle
        }
    }
    return $folder
}

# runs the table script on a page with text above the marker; returns the page or failed
proc budget_table {folder {page ""}} {
    if {$page eq ""} {
        set page [makeFile "Gain budget\n\nabove the tables\n\n$::marker\nold tables\n$::end_marker\n\nbelow the tables\n" budget_page.rst]
    }
    set command [list [info nameofexecutable] [file join $::root benches budget table.tcl] $folder $page "make budget" 0000000]
    if {[catch {exec {*}$command 2>@1}]} { return failed }
    set handle [open $page]
    set text [regsub -all {[ \t]+} [read $handle] " "]
    close $handle
    return $text
}

test budget-known "block gains multiply, and gamma is the squarer gain over its i(ibo)/i_b" -body {
    set page [budget_table [budget_runs {budget_squarers sq_slope_mid_k1_high 1.02 budget_squarers sq_ibo_ratio_high 0.98
        budget_conveyor cv_g_gain_k1_a_high 0.99 budget_conveyor cv_g_gain_k1_b_high 0.99
        budget_outmirror om_slope_mid_k1_high 1.01 budget_path path_slope_mid_k1_high 1.0199}]]
    string match "*tt high 1 0.9800 1.0000 0.9900 1.0408 1.0100 1.0000 1.0199 1.0199 +0.00*" $page
} -result 1
test budget-load "the next tile's resistance times the output conductance lowers the product" -body {
    set page [budget_table [budget_runs {budget_outmirror om_gz_high_us 10 budget_path path_load_ohm_high 1000}]]
    string match "*tt high 1 1.0000 1.0000 1.0000 1.0000 1.0000 0.9901 0.9901 1.0000 +1.00*" $page
} -result 1
test budget-beyond "a full-scale gain left out beyond 4 i(ibo) is printed as such" -body {
    string match "*1.0000 beyond 4·I(ibo)*" [budget_table [budget_runs {}]]
} -result 1
test budget-short "a full-scale gain missing within 4 i(ibo) fails" -body {
    budget_table [budget_runs {budget_squarers sq_reach_full_k2_high 3.9}]
} -result failed
test budget-absent "a figure missing from a log fails" -body {
    budget_table [budget_runs {budget_conveyor cv_x_slope_mid_b_low absent}]
} -result failed
test budget-garbled "a figure that is not a number fails" -body {
    budget_table [budget_runs {budget_bias ib_high_ua nan}]
} -result failed
test budget-missing "a missing run fails" -body {
    set folder [budget_runs {}]
    file delete -force [file join $folder budget_path.ss_cold]
    budget_table $folder
} -result failed
test budget-marker "a page without the marker line fails" -body {
    budget_table [budget_runs {}] [makeFile "no marker here\n" budget_nomarker.rst]
} -result failed
test budget-above "the text above the marker is kept and the old tables go" -body {
    set page [budget_table [budget_runs {}]]
    list [string match "*above the tables*" $page] [string match "*old tables*" $page]
} -result {1 0}
test budget-below "the text from the end marker on is kept, after the new tables" -body {
    set page [budget_table [budget_runs {}]]
    list [regexp {Offsets at I_X = 0.*\n\.\. End of the tables[^\n]*\n\nbelow the tables\n$} $page] \
        [regexp -all {\.\. End of the tables} $page]
} -result {1 1}
test budget-end-missing "a page without the end marker fails" -body {
    budget_table [budget_runs {}] [makeFile "above\n\n$marker\nold tables\n" budget_noend.rst]
} -result failed
test budget-end-above "an end marker above the marker fails" -body {
    budget_table [budget_runs {}] [makeFile "above\n\n$end_marker\nold tables\n$marker\n" budget_swapped.rst]
} -result failed
test budget-levels "the copies' common part is read in each range" -body {
    set page [budget_table [budget_runs {budget_levels level_q_high_ua 30.0 budget_levels level_standing_high_ua 5.9
        budget_levels level_misfit_high_ua -0.241 budget_levels level_q_low_ua 16.0 budget_levels level_standing_low_ua 3.0
        budget_levels level_misfit_low_ua -0.072}]]
    list [string match "*tt high 1.000 700 1.000 1.0000 1.000 1.000 1.000 30.0 5.9 -0.241\n*" $page] \
        [string match "*tt low 1.000 700 1.000 1.0000 1.000 1.000 1.000 16.0 3.0 -0.072\n*" $page]
} -result {1 1}

# headroom
proc headroom_run {args} {
    set points {}
    foreach {point file} $args { lappend points $point [file join $::cases $file] }
    measure headroom [file join $::cases headroom_exempt.txt] [file join $::cases headroom_deck.sp] -- {*}$points
}
test headroom-known "0.12 - 0.10 V on xm1 gives 20 mV, and the switch, the capacitor and the load are left out" -body {
    set output [headroom_run one headroom_low_first.txt]
    list [figure $output one_xleaf_mv] [figure $output margin_mv] [string match "*held by xm1 (drain out*" $output]
} -result {20 20 1}
test headroom-nets "a nets rule leaves out the device with those nets, drain and source either way" -body {
    set rules [makeFile "pair gate sw a switch\npair shorted a capacitor\npair nets mid in out triode on purpose\n" headroom_nets.txt]
    set output [measure headroom $rules [file join $::cases headroom_deck.sp] -- one [file join $::cases headroom_low_first.txt]]
    list [figure $output one_xleaf_mv] [string match "*held by xm2 *" $output]
} -result {150 1}
test headroom-nets-gate "a nets rule with another gate leaves the device in" -body {
    set rules [makeFile "pair gate sw a switch\npair shorted a capacitor\npair nets out sw mid not this device\n" headroom_nets_gate.txt]
    figure [measure headroom $rules [file join $::cases headroom_deck.sp] -- one [file join $::cases headroom_low_first.txt]] one_xleaf_mv
} -result 20
test headroom-order "the least is found in either order, with a pfet's signs" -body {
    set output [headroom_run one headroom_low_last.txt]
    list [figure $output one_xleaf_mv] [string match "*held by xm2 *" $output]
} -result {10 1}
test headroom-points "the row figure is the least over every point" -body {
    figure [headroom_run one headroom_low_first.txt two headroom_low_last.txt] margin_mv
} -result 10
test headroom-points-swapped "and in the other order of points" -body {
    figure [headroom_run two headroom_low_last.txt one headroom_low_first.txt] margin_mv
} -result 10
test headroom-garbled "a value that is not a number fails" -body {
    lindex [headroom_run one headroom_garbled.txt] 0
} -result failed
test headroom-unread "a line that is neither a name nor vds or vdsat fails" -body {
    lindex [headroom_run one headroom_unread.txt] 0
} -result failed
test headroom-missing "a missing show file fails" -body {
    lindex [headroom_run one no_such_file.txt] 0
} -result failed
test headroom-exempt-missing "a missing exemption list fails" -body {
    lindex [measure headroom no_such_list.txt [file join $::cases headroom_deck.sp] -- one [file join $::cases headroom_low_first.txt]] 0
} -result failed
test headroom-no-reason "an exemption without a reason fails" -body {
    lindex [measure headroom [makeFile "pair gate sw\n" headroom_noreason.txt] [file join $::cases headroom_deck.sp] \
        -- one [file join $::cases headroom_low_first.txt]] 0
} -result failed
test headroom-unknown-device "a device that the netlists do not hold fails" -body {
    lindex [measure headroom [file join $::cases headroom_exempt.txt] [file join $::cases garbled.dat] -- one [file join $::cases headroom_low_first.txt]] 0
} -result failed

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
