# Parameters of the real-number model (model/atamul.sv) from the figures that the block benches of
# the gain budget and the port bench print, by range. The names of the figures are those of
# benches/budget/*.sp and benches/model/ports.sp; a figure that is missing is an error.
#
#   I_B, I_BO        budget_bias: the squarers' bias, and the current sunk at ibo
#   X_OFFSET         budget_conveyor: the x copies' zero-input difference, over their gain
#   G_OFFSET         budget_conveyor: the same for the g copies
#   K, L4, L6        budget_squarers: the pair's secant gains over I(ibo)/I_B,
#                    m = K (1 + 2 L4 (xi^2 + eta^2) + L6 (3 xi^4 + 10 xi^2 eta^2 + 3 eta^4)),
#                    fitted by least squares over k = 0.5, 1, 2 at I_X = FS/2, 0.875 FS and FS (where
#                    |I_X| + |I_G| stays within 4 I(ibo)), with xi = I_X/I_B and eta = k I(ibo)/I_B
#   L1, L3           budget_squarers: the linear term at k = 1 and 2, K I_B/2 (L1 eta + L3 eta^3)
#   GAIN             mirror gain (budget_outmirror) x K x the x and g copy gains (budget_conveyor)
#   Z_OFFSET         budget_outmirror: the mirror's offset with equal sums, plus the mirror gain
#                    times the pair's offset (budget_squarers)
#   R_Z              budget_outmirror: 1 over the output conductance at z
#   R_X, R_G, POLE   the port bench: x and g resistances at 100 kHz, and the -3 dB point of the
#                    x-to-z current gain

namespace eval derive {}

proc derive::figure {figures name} {
    if {![dict exists $figures $name]} { error "no figure $name" }
    return [dict get $figures $name]
}

# mean of the a and b copy pairs of the conveyor bench
proc derive::pairs {figures name range} {
    expr {([figure $figures ${name}_a_$range] + [figure $figures ${name}_b_$range]) / 2.0}
}

proc derive::range {figures range full_scale} {
    set ib [expr {[figure $figures ib_${range}_ua] * 1e-6}]
    set ibo [expr {[figure $figures ibo_${range}_ua] * 1e-6}]

    set x_gain [pairs $figures cv_x_gain_mid $range]
    set g_gain [pairs $figures cv_g_slope_k1 $range]
    set x_offset [expr {-[pairs $figures cv_x_residue ${range}_ua] * 1e-6 / $x_gain}]
    set g_offset [expr {-[pairs $figures cv_g_residue ${range}_ua] * 1e-6 / $g_gain}]

    # the squarer pair, with its own i_b and i(ibo)/i_b
    set sq_ib [expr {[figure $figures sq_ib_${range}_ua] * 1e-6}]
    set ratio [figure $figures sq_ibo_ratio_$range]
    set rows {}
    set ms {}
    foreach {name k} {k0p5 0.5 k1 1 k2 2} {
        foreach {kind x} [list mid [expr {$full_scale / 2.0}] edge [expr {0.875 * $full_scale}] full $full_scale] {
            set key sq_gain_${kind}_${name}_$range
            if {$kind ne "mid" && ![dict exists $figures $key]} {
                # the bench leaves out a secant only where it would reach beyond 4 i(ibo)
                if {$x / ($ratio * $sq_ib) + $k <= 4} { error "no figure $key" }
                continue
            }
            set xi2 [expr {($x / $sq_ib) ** 2}]
            set eta2 [expr {($k * $ratio) ** 2}]
            lappend rows [list 1.0 [expr {2.0 * ($xi2 + $eta2)}] [expr {3.0 * $xi2 ** 2 + 10.0 * $xi2 * $eta2 + 3.0 * $eta2 ** 2}]]
            lappend ms [expr {[figure $figures $key] / $ratio}]
        }
    }
    lassign [fit $rows $ms] pair_gain k_l4 k_l6
    set l4 [expr {$k_l4 / $pair_gain}]
    set l6 [expr {$k_l6 / $pair_gain}]
    # the linear term at k = 1 and 2, where eta is I(ibo)/I_B and twice that:
    # y1 = L1 eta + L3 eta^3 and y2 = 2 L1 eta + 8 L3 eta^3
    set eta $ratio
    set y1 [expr {[figure $figures sq_linear_k1_${range}_ua] * 1e-6 / ($pair_gain * $sq_ib / 2.0)}]
    set y2 [expr {[figure $figures sq_linear_k2_${range}_ua] * 1e-6 / ($pair_gain * $sq_ib / 2.0)}]
    set l3 [expr {($y2 - 2.0 * $y1) / (6.0 * $eta ** 3)}]
    set l1 [expr {($y1 - $l3 * $eta ** 3) / $eta}]

    set mirror [figure $figures om_gain_mid_k1_$range]
    set gain [expr {$mirror * $pair_gain * $x_gain * $g_gain}]
    set z_offset [expr {([figure $figures om_offset_${range}_ua] + $mirror * [figure $figures sq_offset_${range}_ua]) * 1e-6}]
    set r_z [expr {1.0 / ([figure $figures om_gz_${range}_us] * 1e-6)}]

    set r_x [figure $figures r_x_${range}_ohm]
    set r_g [figure $figures r_g_${range}_ohm]
    set pole [expr {[figure $figures pole_${range}_mhz] * 1e6}]

    set suffix [string toupper $range]
    set result {}
    foreach {name value} [list I_B $ib I_BO $ibo GAIN $gain X_OFFSET $x_offset G_OFFSET $g_offset \
            L1 $l1 L3 $l3 L4 $l4 L6 $l6 Z_OFFSET $z_offset POLE_HZ $pole R_X $r_x R_G $r_g R_Z $r_z] {
        if {!($value == $value) || abs($value) == Inf} { error "$name of the $range range is $value" }
        lappend result ${name}_$suffix $value
    }
    return $result
}

# least squares: the coefficients c that make each row's sum of c_j row_j nearest its y, by the
# normal equations, solved by Gaussian elimination with partial pivoting
proc derive::fit {rows ys} {
    set n [llength [lindex $rows 0]]
    if {[llength $rows] < $n} { error "$n coefficients need $n points, not [llength $rows]" }
    for {set i 0} {$i < $n} {incr i} {
        set line {}
        for {set j 0} {$j < $n} {incr j} {
            set sum 0.0
            foreach row $rows { set sum [expr {$sum + [lindex $row $i] * [lindex $row $j]}] }
            lappend line $sum
        }
        set sum 0.0
        foreach row $rows y $ys { set sum [expr {$sum + [lindex $row $i] * $y}] }
        lappend line $sum
        lappend matrix $line
    }
    for {set i 0} {$i < $n} {incr i} {
        set pivot $i
        for {set r [expr {$i + 1}]} {$r < $n} {incr r} {
            if {abs([lindex $matrix $r $i]) > abs([lindex $matrix $pivot $i])} { set pivot $r }
        }
        if {[lindex $matrix $pivot $i] == 0} { error "the points do not fix the fit" }
        set swap [lindex $matrix $i]
        lset matrix $i [lindex $matrix $pivot]
        lset matrix $pivot $swap
        for {set r 0} {$r < $n} {incr r} {
            if {$r == $i} continue
            set factor [expr {[lindex $matrix $r $i] / [lindex $matrix $i $i]}]
            for {set c $i} {$c <= $n} {incr c} {
                lset matrix $r $c [expr {[lindex $matrix $r $c] - $factor * [lindex $matrix $i $c]}]
            }
        }
    }
    set result {}
    for {set i 0} {$i < $n} {incr i} { lappend result [expr {[lindex $matrix $i $n] / [lindex $matrix $i $i]}] }
    return $result
}

# both ranges, as a dict of the model's parameter names
proc derive::all {figures} {
    concat [range $figures high 200e-6] [range $figures low 50e-6]
}

# the parameter list of the model as a macro, for `atamul `ATAMUL_PARAMS name (...)`
proc derive::svh {parameters source} {
    set lines [list "// parameters of model/atamul.sv, written by $source; generated, not edited" "`define ATAMUL_PARAMS #( \\"]
    set items {}
    foreach {name value} $parameters { lappend items [format "    .%s(%.10g)" $name $value] }
    lappend lines "[join $items ", \\\n"] \\" "  )"
    return [join $lines \n]
}

# the parameters as figures, in the units of the datasheet
proc derive::figures {parameters} {
    set units {I_B {ua 1e6} I_BO {ua 1e6} GAIN {{} 1} X_OFFSET {ua 1e6} G_OFFSET {ua 1e6} L1 {{} 1} L3 {{} 1}
               L4 {{} 1} L6 {{} 1} Z_OFFSET {ua 1e6} POLE_HZ {mhz 1e-6} R_X {ohm 1} R_G {ohm 1} R_Z {kohm 1e-3}}
    set lines {}
    foreach {name value} $parameters {
        regexp {^(.*)_(HIGH|LOW)$} $name -> base range
        lassign [dict get $units $base] unit scale
        if {$base eq "POLE_HZ"} { set base POLE }
        set figure [string tolower "model_${base}_$range"]
        if {$unit ne ""} { append figure _$unit }
        lappend lines [format "%s = %.6g" $figure [expr {$value * $scale}]]
    }
    return [join $lines \n]
}
