set top atamul_squarers
set output build/layout

# the nets of every unit come from the schematic that lvs compares against
set handle [open xschem/atamul_squarers.cir]
foreach line [split [read $handle] \n] {
    if {[regexp {^X(\S+) (\S+) (\S+) (\S+) \S+ sky130_fd_pr__[np]fet} $line - name drain gate source]} {
        set pins($name) [list $drain $gate $source]
    }
}
close $handle

source [file join [file dirname [info script]] kit.tcl]

# the generator centres the cell on its bounding box, so a device with gate
# contacts on one side only sits off the centre of its diffusion
proc place {name model w l nf x y side} {
    set contact [expr {[string match pfet* $model] ? 0.485 : 0.44}]
    set shift [expr {($contact - 0.13) / 2 * ($side eq "top" ? 1 : -1)}]
    set cell [device $model $w $l $nf [expr {$side eq "top"}] [expr {$side ne "top"}]]
    box values [um $x] [um [expr {$y + $shift}]] [um $x] [um [expr {$y + $shift}]]
    getcell $cell child 0 0
    identify $name
    set pad [expr {[string match pfet* $model] ? 0.32 : 0.275}]
    set ::unit($name) [list $x $y $w $l $nf $pad $side]
}

proc columns {name} {
    lassign $::unit($name) x y w l nf
    set xs {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend xs [expr {$x + ($k - $nf / 2.0) * ($l + 0.29)}]
    }
    return $xs
}

proc fingers {name} {
    lassign $::unit($name) x y w l nf
    set xs {}
    for {set k 0} {$k < $nf} {incr k} {
        lappend xs [expr {$x + ($k + 0.5 - $nf / 2.0) * ($l + 0.29)}]
    }
    return $xs
}

proc padline {name} {
    lassign $::unit($name) x y w l nf pad side
    return [expr {$y + ($side eq "top" ? 1 : -1) * ($w / 2.0 + $pad)}]
}

# a row of units with equal gaps, where dummies (D...) have their gate contacts
# on the other side, away from the gate lines
proc row {x y model w l gap side units} {
    set other [expr {$side eq "top" ? "bottom" : "top"}]
    foreach {name nf} $units {
        set width [expr {$nf * ($l + 0.29) + 0.29}]
        place $name $model $w $l $nf [expr {$x + $width / 2}] $y \
            [expr {[string match D* $name] ? $other : $side}]
        set x [expr {$x + $width + $gap}]
    }
}

# metal2 runs to the channel, drawn at the end from their leftmost via
proc run {net y {width 0.5}} {
    lappend ::runs $net $y $width
}

proc tap {net x y} {
    via 1 $x $y
    set key [format "%s %.3f" $net $y]
    if {![info exists ::left($key)] || $x < $::left($key)} { set ::left($key) $x }
}

# metal2 straps over or under a row, with one via from every column to each strap
# of its own net, so that no unit is fed through another one's contacts
proc straps {names heights {width 0.5}} {
    foreach {net ys} $heights {
        lappend at($net) $ys
        run $net $ys $width
    }
    foreach name $names {
        lassign $::pins($name) drain gate source
        lassign $::unit($name) - y
        set k 0
        foreach x [columns $name] {
            set net [expr {$k % 2 ? $drain : $source}]
            foreach ys $at($net) {
                rect m1 [expr {$x - 0.115}] [expr {min($ys - 0.2, $y)}] [expr {$x + 0.115}] [expr {max($ys + 0.2, $y)}]
                tap $net $x $ys
            }
            incr k
        }
    }
}

# heights from y on, one step apart
proc stack {nets y step} {
    set pairs {}
    foreach net $nets {
        lappend pairs $net $y
        set y [expr {$y + $step}]
    }
    return $pairs
}

# gate lines beside a row, one a net
proc lines {heights {width 0.4}} {
    foreach {net y} $heights {
        set ::gateline($net) $y
        run $net $y $width
    }
}

# gate pads joined by a metal1 bar, and one stub from the bar to the line
proc gates {names offset} {
    foreach name $names {
        lassign $::unit($name) x y w l nf
        set yp [padline $name]
        set first [lindex [fingers $name] 0]
        set last [lindex [fingers $name] end]
        rect m1 [expr {$first - $l / 2 + 0.02}] [expr {$yp - 0.115}] [expr {$last + $l / 2 - 0.02}] [expr {$yp + 0.115}]
        set xs [expr {$x + $offset}]
        set net [lindex $::pins($name) 1]
        set yl $::gateline($net)
        if {$yl < $yp} {
            rect m1 [expr {$xs - 0.115}] [expr {$yl - 0.2}] [expr {$xs + 0.115}] $yp
        } else {
            rect m1 [expr {$xs - 0.115}] $yp [expr {$xs + 0.115}] [expr {$yl + 0.2}]
        }
        tap $net $xs $yl
    }
}

# a dummy's gate, source and drain tied on metal1 to the ring beside it
proc tie {name ringx} {
    lassign $::unit($name) x y w l nf pad side
    set sign [expr {$side eq "top" ? 1 : -1}]
    set xs [columns $name]
    set inner [expr {$y + $sign * ($w / 2.0 - 0.3)}]
    set outer [expr {[padline $name] + $sign * 0.115}]
    rect m1 [expr {[lindex $xs 0] - 0.115}] [expr {min($inner, $outer)}] [expr {[lindex $xs end] + 0.115}] [expr {max($inner, $outer)}]
    set yp [padline $name]
    rect m1 [expr {min($ringx, $x)}] [expr {$yp - 0.115}] [expr {max($ringx, $x)}] [expr {$yp + 0.115}]
}

# horizontal tap strip, where a bare one has no metal and columns can cross it
proc strip {kind x1 x2 y {bare 0}} {
    set type [expr {$kind eq "n" ? "nsd" : "psd"}]
    set contact [expr {$kind eq "n" ? "nsc" : "psc"}]
    rect li [expr {$x1 - 0.085}] [expr {$y - 0.085}] [expr {$x2 + 0.085}] [expr {$y + 0.085}]
    rect $type [expr {$x1 - 0.085}] [expr {$y - 0.085}] [expr {$x2 + 0.085}] [expr {$y + 0.085}]
    rect $contact [expr {$x1 + 0.3}] [expr {$y - 0.085}] [expr {$x2 - 0.3}] [expr {$y + 0.085}]
    if {!$bare} {
        rect mcon [expr {$x1 + 0.3}] [expr {$y - 0.085}] [expr {$x2 - 0.3}] [expr {$y + 0.085}]
        rect m1 [expr {$x1 - 0.145}] [expr {$y - 0.145}] [expr {$x2 + 0.145}] [expr {$y + 0.145}]
    }
}

# bare strip with a short metal end dropped to its rail's track
proc tapline {kind x1 x2 y ytrack} {
    strip $kind $x1 $x2 $y 1
    strip $kind $x1 [expr {$x1 + 1.0}] $y
    set x [expr {$x1 + 0.5}]
    rect m1 [expr {$x - 0.115}] [expr {$ytrack - 0.2}] [expr {$x + 0.115}] $y
    tap [expr {$kind eq "n" ? "vdd" : "vss"}] $x $ytrack
}

cellname create $top
load $top

# channel of metal3 trunks, one a net
set x 84.5
foreach net {vss vdd isqa isqb rng rngb suma sumb ina_p ina_n inb_p inb_n g1a g2a g1b g2b
             g1ba g1ma g2ba g2ma g1bb g1mb g2bb g2mb fa fb fsa fsb ra rb rsa rsb} {
    set trunk($net) $x
    set reach($net) {}
    set x [expr {$x + 0.9}]
}

# range switches
set idle {}
set passn {}
set passp {}
foreach side {a b} {
    foreach net {rs g1b g1m g2b g2m fs} {
        lappend idle T$net${side}d 1
        lappend passn T$net${side}n 1
        lappend passp T$net${side}p 1
    }
}
row 61.0 12.6 nfet_01v8 0.42 0.15 1.0 top $idle
straps [dict keys $idle] [stack {vss ina_p ina_n inb_p inb_n rsa g1ba g1ma g2ba g2ma fsa
                                 rsb g1bb g1mb g2bb g2mb fsb} 1.0 0.6] 0.3
tapline p 59.0 81.5 11.6 1.0
lines {rngb 14.0} 0.3
gates [dict keys $idle] 0

# followers and pass gates
set followers {NFLa1 4 NFLa2 4 NFLa3 4 NFLa4 4 NFLb1 4 NFLb2 4 NFLb3 4 NFLb4 4}
row 2.0 33.0 nfet_01v8_lvt 5 0.5 1.0 top $followers
row 37.5 31.0 nfet_01v8_lvt 1 0.15 0.8 top $passn
rect nwell 57.0 29.3 80.3 32.8
row 59.0 31.0 pfet_01v8_lvt 1 0.35 0.8 top $passp
set names [concat [dict keys $followers] [dict keys $passn] [dict keys $passp]]
straps $names [stack {vss vdd ina_p inb_p fa fb ra rb g1a g2a g1b g2b rsa g1ba g1ma g2ba
                      g2ma fsa rsb g1bb g1mb g2bb g2mb fsb} 15.0 0.6] 0.3
tapline p 0.5 55.0 29.8 15.0
tapline n 57.5 79.8 29.8 15.6
lines [stack {ra rsa rb rsb rng rngb} 36.7 0.6] 0.3
gates $names 0

# level diodes
set diodes {NRa1 1 NRa2 1 NRa3 1 NRa4 1 NRb1 1 NRb2 1 NRb3 1 NRb4 1}
row 2.0 44.1 nfet_01v8 1 2.5 1.0 top $diodes
straps [dict keys $diodes] [stack {vss ra rb} 40.7 0.6] 0.3
tapline p 0.0 42.0 42.9 40.7
lines [stack {ra rsa rb rsb} 45.8 0.6] 0.3
gates [dict keys $diodes] 0

# shunts in a latin square, each device once in every row and column, with the
# always-on units (1) of nl and nlc point-symmetric about the centre
set shunt {
    93.07 bottom {DN1 2 NLa2 10 NLCa2 10 NLCb2 10 NLb2 10 DN2 2}
    79.62 top    {DN3 2 NLCa3 10 NLa1 10 NLb1 10 NLCb3 10 DN4 2}
    68.45 bottom {DN5 2 NLb3 10 NLCb1 10 NLCa1 10 NLa3 10 DN6 2}
    55.0  top    {DN7 2 NLCb4 10 NLb4 10 NLa4 10 NLCa4 10 DN8 2}
}
foreach {y side units} $shunt {
    row 2.0 $y nfet_01v8 8.5 1.4 0.5 $side $units
    set names [lrange [dict keys $units] 1 end-1]
    straps $names [stack {vss inb_p inb_n ina_n ina_p vss} [expr {$y - 3.25}] 1.3]
    foreach ys [list [expr {$y - 3.25}] [expr {$y + 3.25}]] {
        tap vss 0.5 $ys
        tap vss 82.1 $ys
    }
    tie [lindex $units 0] 0.5
    tie [lindex $units end-1] 82.1
    set rows($side) $names
    if {$side eq "top"} {
        lines [stack {fa fsa fsb fb} [expr {$y + 5.525}] 0.8]
        gates $rows(bottom) -2.535
        gates $rows(top) 2.535
    }
}
ring p 0.5 49.5 82.1 98.5
strip p 0.5 82.1 74.035

# loop units, ABBA in the upper row and BAAB in the lower one, with the always-on
# units (1) of squarer a in the lower row and those of b point-symmetric to them
set upper {DL1 1 MB1a2 1 M1a2 1 MB2a2 1 M2a2 1 MB1b2 1 M1b2 1 MB2b1 1 M2b1 1
           M2b2 1 MB2b2 1 M1b1 1 MB1b1 1 M2a3 1 MB2a3 1 M1a3 1 MB1a3 1 DL2 1}
set lower {DL3 1 MB1b3 1 M1b3 1 MB2b3 1 M2b3 1 MB1a1 1 M1a1 1 MB2a4 1 M2a4 1
           M2a1 1 MB2a1 1 M1a4 1 MB1a4 1 M2b4 1 MB2b4 1 M1b4 1 MB1b4 1 DL4 1}
row 2.0 127.65 nfet_01v8_lvt 10 2 0.5 bottom $upper
row 2.0 106.3 nfet_01v8_lvt 10 2 0.5 top $lower
set upper [lrange [dict keys $upper] 1 end-1]
set lower [lrange [dict keys $lower] 1 end-1]
set order {sumb g1b g2b inb_p inb_n ina_n ina_p g2a g1a suma}
straps $upper [stack $order 123.15 1.0]
straps $lower [stack $order 101.8 1.0]
lines [stack {g1a g2a g1ba g1ma g2ba g2ma g2mb g2bb g1mb g1bb g2b g1b} 112.575 0.8]
gates $upper -0.5
gates $lower 0.5
foreach {name x} {DL1 0.5 DL2 58.5 DL3 0.5 DL4 58.5} { tie $name $x }
ring p 0.5 100.1 58.5 133.8
tap vss 57.0 100.1
run vss 100.1

# pfet feeds, isqa copies in the upper row and isqb copies in the lower one
set upper {DP1 1 PG1a1 4 PG2b3 4 PFa 4 PG1b3 4 PG2a1 4 PDa 4 PRa 4
           PG2a2 4 PG1b4 4 PSa 4 PG2b4 4 PG1a2 4 DP2 1}
set lower {DP3 1 PG1b1 4 PG2a3 4 PSb 4 PG1a3 4 PG2b1 4 PRb 4 PDb 4
           PG2b2 4 PG1a4 4 PFb 4 PG2a4 4 PG1b2 4 DP4 1}
row 2.0 165.42 pfet_01v8 16 1 0.5 bottom $upper
row 2.0 144.78 pfet_01v8 16 1 0.5 top $lower
set upper [lrange [dict keys $upper] 1 end-1]
set lower [lrange [dict keys $lower] 1 end-1]
straps $upper [stack {vdd isqa ra ina_n fa g2b g1b g2a g1a vdd} 158.67 1.5]
straps $lower [stack {vdd isqb rb inb_n fb g2b g1b g2a g1a vdd} 138.03 1.5]
foreach ys {158.67 172.17 138.03 151.53} {
    tap vdd 0.5 $ys
    tap vdd 78.6 $ys
}
lines {isqb 154.1 isqa 156.1}
gates $upper -0.645
gates $lower 0.645
foreach {name x} {DP1 0.5 DP2 78.6 DP3 0.5 DP4 78.6} { tie $name $x }
ring n 0.5 135.6 78.6 174.6
strip n 0.5 78.6 155.1
rect nwell -0.6 135.0 79.2 175.2

# lead capacitors right of the channel, whose bottom plates leave through the
# contact column on their right and over their top, clear of the top plate
set mim [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 22.2 l 22.2]
load $top
foreach {name y plate bottom} {XLEADa 150.0 fa ina_p XLEADb 118.0 fb inb_p} {
    capacitor $name 126.2 $y
    rect m4 [expr {$trunk($plate) - 0.25}] [expr {$y - 0.25}] 115.5 [expr {$y + 0.25}]
    via 3 $trunk($plate) $y
    lappend reach($plate) $y
    set yw [expr {$y + 12.5}]
    rect m4 137.73 [expr {$y + 11.0}] 138.21 [expr {$yw + 0.25}]
    rect m4 [expr {$trunk($bottom) - 0.25}] [expr {$yw - 0.25}] 138.21 [expr {$yw + 0.25}]
    via 3 $trunk($bottom) $yw
    lappend reach($bottom) $yw
}

# runs and trunks
foreach {net y width} $runs {
    set x [expr {$left([format "%s %.3f" $net $y]) - 0.4}]
    rect m2 $x [expr {$y - $width / 2}] [expr {$trunk($net) + 0.25}] [expr {$y + $width / 2}]
    via 2 $trunk($net) $y
    lappend reach($net) $y
}
foreach net [array names trunk] {
    set ys [lsort -real $reach($net)]
    rect m3 [expr {$trunk($net) - 0.25}] [expr {[lindex $ys 0] - 0.3}] \
        [expr {$trunk($net) + 0.25}] [expr {[lindex $ys end] + 0.3}]
}

# ports, in the order of the schematic, at the top of their trunks
set index 0
foreach net {vdd vss isqa isqb rng rngb ina_p ina_n inb_p inb_n suma sumb} {
    incr index
    set y [lindex [lsort -real $reach($net)] end]
    box values [um [expr {$trunk($net) - 0.25}]] [um $y] [um [expr {$trunk($net) + 0.25}]] [um [expr {$y + 0.3}]]
    label $net c m3
    port make $index
}

select top cell
file mkdir $output
gds write $output/$top.gds
quit -noprompt
