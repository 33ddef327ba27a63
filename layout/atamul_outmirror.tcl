set top atamul_outmirror
set output build/layout

# coordinates in um: the gap between the units of a row, the finger width of the units
# and the pitch of the rows
set gap 0.5
set finger 10
set rowpitch [expr {$finger + 1.6}]
set half [expr {$finger / 2.0}]

source [file join [file dirname [info script]] kit.tcl]

# the generator centres the cell on its bounding box, so a device with one gate
# contact sits off the centre of its diffusion
proc place {name model w l nf x y {topc 1} {botc 1}} {
    set contact [expr {[string match pfet* $model] ? 0.485 : 0.44}]
    set top [expr {$topc ? $contact : 0.13}]
    set bottom [expr {$botc ? $contact : 0.13}]
    set shift [expr {($top - $bottom) / 2}]
    set cell [device $model $w $l $nf $topc $botc]
    box values [um $x] [um [expr {$y + $shift}]] [um $x] [um [expr {$y + $shift}]]
    getcell $cell child 0 0
    identify $name
    set pad [expr {[string match pfet* $model] ? 0.32 : 0.275}]
    set ::unit($name) [list $x $y $w $l $nf $pad]
}

# source and drain columns: outer ones (sources) or inner ones (drains)
proc columns {name which} {
    lassign $::unit($name) x y w l nf
    set pitch [expr {$l + 0.29}]
    set xs {}
    for {set k [expr {$which eq "outer" ? 0 : 1}]} {$k <= $nf} {incr k 2} {
        lappend xs [expr {$x + ($k - $nf / 2.0) * $pitch}]
    }
    return $xs
}

proc fingers {name} {
    lassign $::unit($name) x y w l nf
    set pitch [expr {$l + 0.29}]
    set xs {}
    for {set k 0} {$k < $nf} {incr k} {
        lappend xs [expr {$x + ($k + 0.5 - $nf / 2.0) * $pitch}]
    }
    return $xs
}

proc edges {name} {
    lassign $::unit($name) x y w l nf
    set half [expr {($nf * ($l + 0.29) + 0.29) / 2}]
    return [list [expr {$x - $half}] [expr {$x + $half}]]
}

# a row of matched units with equal gaps; dummies carry their gate contact
# below, where it is tied to their own columns
proc row {x y model units} {
    foreach {name nf} $units {
        set width [expr {$nf * 0.79 + 0.29}]
        set center [expr {$x + $width / 2}]
        if {[string match D* $name]} {
            place $name $model $::finger 0.5 $nf $center $y 0 1
            lassign [columns $name outer] first
            set last [lindex [columns $name outer] end]
            set pad [lindex $::unit($name) 5]
            rect m1 [expr {$first - 0.115}] [expr {$y - $::half - $pad - 0.115}] \
                [expr {$last + 0.115}] [expr {$y - $::half + 0.1}]
        } else {
            place $name $model $::finger 0.5 $nf $center $y
        }
        set x [expr {$x + $width + $::gap}]
    }
}

# metal2 strap across a row, with vias to the listed columns
proc strap {y x1 x2 xs} {
    rect m2 $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
    foreach x $xs { via 1 $x $y }
}

# gate line over the top contacts of the units, left on metal2 at its right end
proc gateline {names xend} {
    lassign $::unit([lindex $names 0]) x y w l nf pad
    set bottom [expr {$y + $w / 2.0 + $pad - 0.115}]
    set x1 [lindex [edges [lindex $names 0]] 0]
    set x2 [lindex [edges [lindex $names end]] 1]
    set xv [expr {$x2 + 1.0}]
    rect m1 $x1 $bottom [expr {$xv + 0.18}] [expr {$bottom + 0.4}]
    set yv [expr {$bottom + 0.2}]
    via 1 $xv $yv
    rect m2 [expr {$xv - 0.18}] [expr {$yv - 0.25}] $xend [expr {$yv + 0.25}]
    return $yv
}

# trunks of the routing channel, one a net
proc trunk {net x width} {
    set ::trunk($net) [list $x $width]
    set ::reach($net) {}
}

proc tap {net y} {
    lassign $::trunk($net) x
    via 2 $x $y
    lappend ::reach($net) $y
}

proc trunkend {net} {
    lassign $::trunk($net) x width
    return [expr {$x + 0.25}]
}

# supply stack from a pair of metal2 straps up to metal4
proc stack {x y} {
    rect m3 [expr {$x - 0.25}] [expr {$y - 0.75}] [expr {$x + 0.25}] [expr {$y + 0.75}]
    via 2 $x [expr {$y - 0.5}]
    via 2 $x [expr {$y + 0.5}]
    via 3 $x $y
}

# local link between two straps of one net
proc link {x y1 y2} {
    rect m3 [expr {$x - 0.2}] [expr {min($y1, $y2) - 0.19}] [expr {$x + 0.2}] [expr {max($y1, $y2) + 0.19}]
    via 2 $x $y1
    via 2 $x $y2
}

proc both {name} { return [concat [columns $name outer] [columns $name inner]] }

proc span {xs} {
    set sorted [lsort -real $xs]
    return [list [expr {[lindex $sorted 0] - 0.6}] [expr {[lindex $sorted end] + 0.6}]]
}

# strap over its own columns, or out to the trunk of its net
proc local {y xs} {
    lassign [span $xs] x1 x2
    strap $y $x1 $x2 $xs
}

proc out {net y xs} {
    lassign [span $xs] x1
    strap $y $x1 [trunkend $net] $xs
    tap $net $y
}

# supply strap from ring to ring, tied to the ring on both sides
proc rail {y x1 x2 xs} {
    strap $y [expr {$x1 - 0.3}] [expr {$x2 + 0.3}] $xs
    via 1 $x1 $y
    via 1 $x2 $y
}

proc pick {name indices} {
    set xs [fingers $name]
    set picked {}
    foreach index $indices { lappend picked [lindex $xs $index] }
    return $picked
}

# bias devices have one finger each and drop their terminals to tracks below
proc biasrow {x ytop model devices} {
    foreach {name w l} $devices {
        set width [expr {$l + 0.58}]
        place $name $model $w $l 1 [expr {$x + $width / 2}] [expr {$ytop - $w / 2.0}] 1 0
        set x [expr {$x + $width + 0.8}]
    }
}

proc pad {name} {
    lassign $::unit($name) x y w l nf pad
    return [list [expr {$x - $l / 2.0 + 0.02}] [expr {$y + $w / 2.0 + $pad}] [expr {$x + $l / 2.0 - 0.02}]]
}

proc bus {names} {
    lassign [pad [lindex $names 0]] x1 y
    lassign [pad [lindex $names end]] - - x2
    rect m1 $x1 [expr {$y - 0.115}] $x2 [expr {$y + 0.285}]
}

# gate to drain on metal1, over the top end of the diffusion
proc diode {name} {
    lassign [pad $name] x1 y x2
    set x [columns $name inner]
    rect m1 [expr {($x1 + $x2) / 2}] [expr {$y - 0.45}] [expr {$x + 0.115}] [expr {$y + 0.115}]
}

proc drop {x ytop ytrack} {
    rect m1 [expr {$x - 0.115}] [expr {$ytrack - 0.2}] [expr {$x + 0.115}] $ytop
    via 1 $x $ytrack
}

proc bottom {name} {
    lassign $::unit($name) x y w
    return [expr {$y - $w / 2.0 + 0.1}]
}

proc track {y x1 x2} { rect m2 $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}] }

proc feed {net y x2} {
    track $y [expr {[lindex $::trunk($net) 0] - 0.25}] $x2
    tap $net $y
}

# tap strip along a horizontal or vertical line
proc strip {kind x1 y1 x2 y2} {
    set type [expr {$kind eq "n" ? "nsd" : "psd"}]
    set contact [expr {$kind eq "n" ? "nsc" : "psc"}]
    set vertical [expr {$x1 == $x2}]
    set dx [expr {$vertical ? 0.085 : -0.3}]
    set dy [expr {$vertical ? -0.3 : 0.085}]
    rect li [expr {$x1 - 0.085}] [expr {$y1 - 0.085}] [expr {$x2 + 0.085}] [expr {$y2 + 0.085}]
    rect $type [expr {$x1 - 0.085}] [expr {$y1 - 0.085}] [expr {$x2 + 0.085}] [expr {$y2 + 0.085}]
    rect $contact [expr {$x1 - $dx}] [expr {$y1 - $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]
    rect mcon [expr {$x1 - $dx}] [expr {$y1 - $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]
    rect m1 [expr {$x1 - 0.145}] [expr {$y1 - 0.145}] [expr {$x2 + 0.145}] [expr {$y2 + 0.145}]
}

cellname create $top
load $top

# channel, left to right
set x 53.2
foreach net {z da vcn vcp fb fa sumb suma} {
    trunk $net $x 0.5
    set x [expr {$x + 1.0}]
}
trunk vss 61.45 1.0
trunk vdd 62.95 1.0
set right 51.67

# rows of the sum b copies, ABA
set y1 71.3
set y2 [expr {$y1 - $rowpitch}]
row 1.2 $y1 pfet_01v8 {DB1L 2 XQB1 18 XQPB 18 XQB2 18 DB1R 2}
row 1.2 $y2 pfet_01v8_lvt {DB2L 2 XQCB1 18 XQPCB 18 XQCB2 18 DB2R 2}
ring n 0 [expr {$y2 - $half - 1.3}] $right [expr {$y1 + $half + 1.7}]

# rows of the sum a copy and the gate load beside it
set y3 45.5
set y4 [expr {$y3 - $rowpitch}]
row 1.2 $y3 pfet_01v8 {DA1L 2 XQA 18 XQPA 18 XQDA 18 DA1R 2}
row 1.2 $y4 pfet_01v8_lvt {DA2L 2 XQCA 18 XQPCA 18 DA2R 2}
ring n 0 [expr {$y4 - $half - 1.3}] $right [expr {$y3 + $half + 1.7}]
rect nwell -0.6 [expr {$y4 - $half - 1.9}] [expr {$right + 0.6}] [expr {$y1 + $half + 2.3}]

# rows of the sum a sinks, ABA
set n1 6.3
set n2 [expr {$n1 + $rowpitch}]
set left 33.18
row 34.38 $n1 nfet_01v8 {DN1L 2 XNZ1 4 XND 4 XNZ2 4 DN1R 2}
row 34.38 $n2 nfet_01v8 {DN2L 2 XNZC1 4 XNDC 4 XNZC2 4 DN2R 2}
ring p $left [expr {$n1 - $half - 1.3}] $right [expr {$n2 + $half + 1.7}]

# straps and links of the sum b copies
set supply [concat [both DB1L] [both DB1R] [columns XQB1 outer] [columns XQPB outer] [columns XQB2 outer]]
rail [expr {$y1 + 1.0}] 0 $right $supply
rail [expr {$y1 + 2.0}] 0 $right $supply
local [expr {$y1 - 1.0}] [concat [columns XQB1 inner] [columns XQB2 inner]]
local [expr {$y1 - 2.0}] [columns XQPB inner]
tap fb [gateline {XQB1 XQPB XQB2} [trunkend fb]]

local [expr {$y2 + 2.0}] [concat [columns XQCB1 outer] [columns XQCB2 outer]]
local [expr {$y2 + 1.0}] [columns XQPCB outer]
out sumb $y2 [columns XQPCB inner]
out z [expr {$y2 - 1.0}] [concat [columns XQCB1 inner] [columns XQCB2 inner]]
rail [expr {$y2 - 2.0}] 0 $right [concat [both DB2L] [both DB2R]]
tap vcp [gateline {XQCB1 XQPCB XQCB2} [trunkend vcp]]

foreach x [concat [pick XQB1 {2 6 11 15}] [pick XQB2 {2 6 11 15}]] {
    link $x [expr {$y1 - 1.0}] [expr {$y2 + 2.0}]
}
foreach x [pick XQPB {2 6 11 15}] {
    link $x [expr {$y1 - 2.0}] [expr {$y2 + 1.0}]
}
foreach name {XQB1 XQPB XQB2} {
    foreach x [pick $name {2 6 11 15}] { stack $x [expr {$y1 + 1.5}] }
}

# straps and links of the sum a copy
set supply [concat [both DA1L] [both DA1R] [columns XQA outer] [columns XQPA outer] [both XQDA]]
rail [expr {$y3 + 1.0}] 0 $right $supply
rail [expr {$y3 + 2.0}] 0 $right $supply
local [expr {$y3 - 1.0}] [columns XQA inner]
local [expr {$y3 - 2.0}] [columns XQPA inner]
tap fa [gateline {XQA XQPA XQDA} [trunkend fa]]

local [expr {$y4 + 2.0}] [columns XQCA outer]
local [expr {$y4 + 1.0}] [columns XQPCA outer]
out suma $y4 [columns XQPCA inner]
out da [expr {$y4 - 1.0}] [columns XQCA inner]
rail [expr {$y4 - 2.0}] 0 $right [concat [both DA2L] [both DA2R]]
tap vcp [gateline {XQCA XQPCA} [trunkend vcp]]

foreach x [pick XQA {2 6 11 15}] {
    link $x [expr {$y3 - 1.0}] [expr {$y4 + 2.0}]
}
foreach x [pick XQPA {2 6 11 15}] {
    link $x [expr {$y3 - 2.0}] [expr {$y4 + 1.0}]
}
foreach name {XQA XQPA XQDA} {
    foreach x [pick $name {2 6 11 15}] { stack $x [expr {$y3 + 1.5}] }
}

# the source plane feeds every copy at the same points, so the units see equal drops
rect m4 -0.6 [expr {$y4 - $half - 1.3}] [expr {[trunkend vdd] + 0.25}] [expr {$y1 + $half + 1.7}]
foreach y {30 35 40 45 50 55 60 65 70 75} {
    via 3 [lindex $trunk(vdd) 0] $y
    lappend reach(vdd) $y
}

# straps and links of the sum a sinks
set ground [concat [both DN1L] [both DN1R] [columns XNZ1 outer] [columns XND outer] [columns XNZ2 outer]]
rail [expr {$n1 - 2.0}] $left $right $ground
rail [expr {$n1 - 1.0}] $left $right $ground
local [expr {$n1 + 1.0}] [concat [columns XNZ1 inner] [columns XNZ2 inner]]
local [expr {$n1 + 2.0}] [columns XND inner]
tap da [gateline {XNZ1 XND XNZ2} [trunkend da]]

local [expr {$n2 - 2.0}] [concat [columns XNZC1 outer] [columns XNZC2 outer]]
local [expr {$n2 - 1.0}] [columns XNDC outer]
out z $n2 [concat [columns XNZC1 inner] [columns XNZC2 inner]]
out da [expr {$n2 + 1.0}] [columns XNDC inner]
rail [expr {$n2 + 2.0}] $left $right [concat [both DN2L] [both DN2R]]
tap vcn [gateline {XNZC1 XNDC XNZC2} [trunkend vcn]]

foreach x [concat [pick XNZ1 {0 3}] [pick XNZ2 {0 3}]] {
    link $x [expr {$n1 + 1.0}] [expr {$n2 - 2.0}]
}
foreach x [pick XND {0 3}] {
    link $x [expr {$n1 + 2.0}] [expr {$n2 - 1.0}]
}
foreach name {XNZ1 XND XNZ2} {
    foreach x [pick $name {0 3}] { stack $x [expr {$n1 - 1.5}] }
}
rect m4 [expr {$left - 0.3}] [expr {$n1 - 2.3}] [expr {[trunkend vss] + 0.25}] [expr {$n1 - 0.7}]
via 3 [lindex $trunk(vss) 0] [expr {$n1 - 1.5}]
lappend reach(vss) [expr {$n1 - 1.5}]

# lead capacitors: bottom plates reach the channel through the contact column on
# their right, top plates from below or above
set plate 17.3
set edge [expr {$plate / 2}]
set mim [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $plate l $plate]
load $top

set x 20.25
set y 9.6
capacitor XLEADA $x $y
rect m4 [expr {$x + $edge + 0.43}] [expr {$y + 5.25}] [trunkend suma] [expr {$y + 5.75}]
via 3 [lindex $trunk(suma) 0] [expr {$y + 5.5}]
lappend reach(suma) [expr {$y + 5.5}]
rect m4 [expr {$x - 2.0}] [expr {$y + $edge - 0.45}] $x [expr {$y + $edge + 1.45}]
rect m4 [expr {$x - 2.0}] [expr {$y + $edge + 0.85}] [trunkend fa] [expr {$y + $edge + 1.45}]
via 3 [lindex $trunk(fa) 0] [expr {$y + $edge + 1.15}]
lappend reach(fa) [expr {$y + $edge + 1.15}]

# the top plate contact of XLEADB stays 0.9 um clear of the source plane below it
set x 41.2
set y [expr {$y1 + $half + 1.7 + 0.9 + 1.35 + $edge}]
capacitor XLEADB $x $y
rect m4 [expr {$x + $edge + 0.43}] [expr {$y + 3.75}] [trunkend sumb] [expr {$y + 4.25}]
via 3 [lindex $trunk(sumb) 0] [expr {$y + 4.0}]
lappend reach(sumb) [expr {$y + 4.0}]
rect m4 [expr {$x - 2.0}] [expr {$y - $edge - 1.35}] $x [expr {$y - $edge + 0.45}]
rect m4 [expr {$x - 2.0}] [expr {$y - $edge - 1.35}] [trunkend fb] [expr {$y - $edge - 0.75}]
via 3 [lindex $trunk(fb) 0] [expr {$y - $edge - 1.05}]
lappend reach(fb) [expr {$y - $edge - 1.05}]

set nb 90.0
set vb 91.0

# drain of one single-finger device to the source of the next, on metal1 below both
proc jumper {drain source y} {
    set x1 [columns $drain inner]
    set x2 [columns $source outer]
    rect m1 [expr {$x1 - 0.115}] [expr {$y - 0.115}] [expr {$x1 + 0.115}] [bottom $drain]
    rect m1 [expr {$x2 - 0.115}] [expr {$y - 0.115}] [expr {$x2 + 0.115}] [bottom $source]
    rect m1 [expr {$x1 - 0.115}] [expr {$y - 0.115}] [expr {$x2 + 0.115}] [expr {$y + 0.115}]
}

# nfet bias: mirrors of the 20 uA input, the fvf sinks and the nfet cascode replica
biasrow 65.5 14.8 nfet_01v8 {XNFA 4 2 XN1 8 2 XNFB 4 2 XNV 8 2 XNE 4 2 XKB 0.6 0.5 XKT 3.8 0.5}
bus {XNFA XN1 XNFB XNV XNE}
bus {XKB XKT}
diode XN1
diode XKT
jumper XKB XKT 10.6
strip p 65.2 0.6 89.2 0.6
foreach name {XNFA XN1 XNFB XNV XNE XKB} {
    set x [columns $name outer]
    rect m1 [expr {$x - 0.115}] 0.6 [expr {$x + 0.115}] [bottom $name]
}
foreach {name net y} {XNFA fa 1.6 XN1 nb 2.5 XNFB fb 3.4 XNV vb 4.3 XNE vcp 5.2 XKT vcn 6.1} {
    set x [columns $name inner]
    drop $x [bottom $name] $y
    if {$net eq "nb" || $net eq "vb"} {
        track $y [expr {$x - 0.2}] [expr {[set $net] + 0.25}]
    } else {
        feed $net $y [expr {$x + 0.2}]
    }
}
via 1 65.5 0.6
feed vss 0.6 65.7

# pfet bias: the pin diode and its copies, the sense bias diode and the pfet cascode replica
rect nwell 64.5 20.0 79.0 37.2
biasrow 65.5 36.0 pfet_01v8_lvt {XPI 8 0.5 XP1 8 0.5 XP2 8 0.5 XD 4 1.5 XKP 0.92 0.5 XKC 8.5 0.5}
bus {XPI XP1 XP2}
bus {XKP XKC}
diode XPI
diode XD
diode XKC
jumper XKP XKC 26.8
strip n 65.0 20.8 78.5 20.8
strip n 65.0 20.8 65.0 36.0
foreach name {XPI XP1 XP2 XD XKP} {
    set x [columns $name outer]
    rect m1 [expr {$x - 0.115}] 20.8 [expr {$x + 0.115}] [bottom $name]
}
foreach {name net y} {XPI iom 21.8 XP1 nb 22.7 XP2 vcn 24.5 XD vb 23.6 XKC vcp 25.4} {
    set x [columns $name inner]
    drop $x [bottom $name] $y
    if {$net eq "nb" || $net eq "vb"} {
        track $y [expr {$x - 0.2}] [expr {[set $net] + 0.25}]
    } elseif {$net eq "iom"} {
        track $y [expr {$x - 0.2}] 80.0
    } else {
        feed $net $y [expr {$x + 0.2}]
    }
}
via 1 65.5 20.8
feed vdd 20.8 65.7
link $nb 2.5 22.7

# fvf sense devices, each in a well of its own tied to its source
rect nwell 65.5 42.5 70.6 54.0
rect nwell 71.9 42.5 77.0 54.0
place XMCA pfet_01v8_lvt 10 0.5 4 68.425 48.0 1 0
place XMCB pfet_01v8_lvt 10 0.5 4 74.025 48.0 1 0
strip n 66.0 43.5 66.0 52.5
strip n 76.45 43.5 76.45 52.5
drop 66.0 43.5 39.5
drop 76.45 43.5 41.3
set ys [dict create suma 39.5 fa 40.4 sumb 41.3 fb 42.2]
foreach {name source drain} {XMCA suma fa XMCB sumb fb} {
    foreach x [columns $name outer] { drop $x [bottom $name] [dict get $ys $source] }
    foreach x [columns $name inner] { drop $x [bottom $name] [dict get $ys $drain] }
}
feed suma 39.5 70.2
feed fa 40.4 [expr {[lindex [columns XMCA inner] end] + 0.2}]
feed sumb 41.3 76.65
feed fb 42.2 [expr {[lindex [columns XMCB inner] end] + 0.2}]
lassign [pad XMCA] - y
set x1 [expr {[lindex [fingers XMCA] 0] - 0.23}]
rect m1 $x1 [expr {$y - 0.115}] 78.18 [expr {$y + 0.285}]
via 1 78.0 [expr {$y + 0.085}]
track [expr {$y + 0.085}] 77.82 [expr {$vb + 0.25}]
via 2 $vb [expr {$y + 0.085}]
link $vb 4.3 [expr {$y + 0.085}]
via 2 $vb 23.6


# channel trunks
foreach net [array names trunk] {
    lassign $trunk($net) x width
    set ys [lsort -real $reach($net)]
    rect m3 [expr {$x - $width / 2}] [expr {[lindex $ys 0] - 0.3}] \
        [expr {$x + $width / 2}] [expr {[lindex $ys end] + 0.3}]
}

# ports, in the order of the schematic
set index 0
foreach net {vdd vss iom suma sumb z} {
    incr index
    if {$net eq "iom"} {
        box values [um 79.0] [um 21.55] [um 80.0] [um 22.05]
        label iom c m2
    } else {
        lassign $trunk($net) x width
        set ys [lsort -real $reach($net)]
        set y [lindex $ys end]
        box values [um [expr {$x - $width / 2}]] [um $y] [um [expr {$x + $width / 2}]] [um [expr {$y + 0.3}]]
        label $net c m3
    }
    port make $index
}

select top cell
file mkdir $output
gds write $output/$top.gds
quit -noprompt
