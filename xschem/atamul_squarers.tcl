#!/usr/bin/env tclsh
# Types out xschem/atamul_squarers.cir, the two squarers with their range-switched units.
# usage: tclsh xschem/atamul_squarers.tcl OUT.cir

if {[llength $argv] != 1} {
    puts stderr "usage: atamul_squarers.tcl OUT.cir"
    exit 2
}

# unit sizes, in um
set feed   {W=64 L=1 nf=4}
set feedmodel pfet_01v8
set level  {W=1 L=2.5 nf=1}
set follow {W=20 L=0.5 nf=4}
set shunt  {W=85 L=1.4 nf=10}
set loop   {W=10 L=2 nf=1}
set lead   {W=22.2 L=22.2}

set lines [list "* typed out by atamul_squarers.tcl" ".subckt atamul_squarers vdd vss isqa isqb rng rngb ina_p ina_n inb_p inb_n suma sumb"]

proc device {text {note ""}} {
    global lines
    lappend lines [expr {$note eq "" ? $text : "$text \$ $note"}]
}

proc group {title} {
    global lines
    lappend lines "" "* $title"
}

# four units, the first always on, the others gated by range
proc units {name drain gate switched source model size first} {
    device "X${name}1 $drain $gate $source vss sky130_fd_pr__$model $size" $first
    for {set unit 2} {$unit <= 4} {incr unit} {
        device "X${name}$unit $drain $switched $source vss sky130_fd_pr__$model $size" "switched unit"
    }
}

foreach side {a b} {
    set bias isq$side
    set sum sum$side
    set l in${side}_p
    set s in${side}_n

    # half of each loop bias group hangs on the other squarer's diode, so the mismatch of the two
    # sinks and of the two diodes moves both squarers alike and leaves their coefficients matched
    set other isq[expr {$side eq "a" ? "b" : "a"}]
    group "squarer $side bias"
    device "XPD$side $bias $bias vdd vdd sky130_fd_pr__$feedmodel $feed" "diode at i_b/4, w/l 64, pin 0.49 V at ss_cold, room for the sink cascodes"
    for {set unit 1} {$unit <= 4} {incr unit} {
        device "XPG1$side$unit g1$side [expr {$unit <= 2 ? $bias : $other}] vdd vdd sky130_fd_pr__$feedmodel $feed" [expr {$unit == 1 ? "4 units, i_b into mb1; regular vt for matching, w/l 64 for vdsat 0.14 V at ss_hot" : ($unit <= 2 ? "unit of i_b/4" : "unit of i_b/4, from the other squarer's diode")}]
    }
    for {set unit 1} {$unit <= 4} {incr unit} {
        device "XPG2$side$unit g2$side [expr {$unit <= 2 ? $bias : $other}] vdd vdd sky130_fd_pr__$feedmodel $feed" [expr {$unit == 1 ? "4 units, i_b into mb2" : ($unit <= 2 ? "unit of i_b/4" : "unit of i_b/4, from the other squarer's diode")}]
    }
    device "XPF$side f$side $bias vdd vdd sky130_fd_pr__$feedmodel $feed" "follower bias, i_b/4"
    device "XPS$side $s $bias vdd vdd sky130_fd_pr__$feedmodel $feed" "puts the follower current back at s"
    device "XPR$side r$side $bias vdd vdd sky130_fd_pr__$feedmodel $feed" "level diode bias"

    group "squarer $side level of l"
    units NR$side r$side r$side rs$side vss nfet_01v8 $level "regular vt as the shunts, low overdrive, so l stays within 0.35 to 0.49 V over the corners"
    units NFL$side f$side r$side rs$side $l nfet_01v8_lvt $follow "follower in weak inversion, so l follows xnr"
    units NL$side $l f$side fs$side vss nfet_01v8 $shunt "shunt, vdsat 0.15 V at 500 uA, 476 um2 in four units for matching"
    units NLC$side $s f$side fs$side vss nfet_01v8 $shunt "copy of xnl at s, so i1 - i2 is the net input"

    # the capacitor across xnfl puts a zero on the pole at l; without it the level loop has
    # about 43 degrees of phase margin and rings at 170 mhz
    device "XLEAD$side f$side $l sky130_fd_pr__cap_mim_m3_1 $lead" "1 pf mim, zero near the l pole, 70 degrees or more at every corner"

    group "squarer $side loop"
    units MB1$side g1$side g1$side g1b$side $s nfet_01v8_lvt $loop "bias diode on s, w/l 5 for the shape at ss_cold, 20 um2 for matching"
    units M1$side $sum g1$side g1m$side $l nfet_01v8_lvt $loop "signal device on l"
    units MB2$side g2$side g2$side g2b$side $l nfet_01v8_lvt $loop "bias diode on l"
    units M2$side $sum g2$side g2m$side $s nfet_01v8_lvt $loop "signal device on s"

    group "squarer $side range switches"
    foreach {gate switched source} [list r$side rs$side vss g1$side g1b$side $s g1$side g1m$side $l g2$side g2b$side $l g2$side g2m$side $s f$side fs$side vss] {
        device "XT${switched}n $gate rng $switched vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1" "passes low gate levels"
        device "XT${switched}p $gate rngb $switched vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 nf=1" "passes high gate levels"
        device "XT${switched}d $switched rngb $source vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1" "idle units off"
    }
}

lappend lines ".ends"

set handle [open [lindex $argv 0] w]
puts $handle [join $lines \n]
close $handle
