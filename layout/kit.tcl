# drawing primitives of both drawn leaves, sourced by their layout scripts

proc um {value} { return [format %.3fum $value] }

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc via {level x y} {
    set half [dict get {1 0.13 2 0.14 3 0.16} $level]
    box values [um [expr {$x - $half}]] [um [expr {$y - $half}]] \
        [um [expr {$x + $half}]] [um [expr {$y + $half}]]
    sky130::via${level}_draw
}

# kit devices, one generated cell for each size; the generator leaves the box in
# its new cell, so the top cell is loaded again
proc device {model w l nf topc botc} {
    set key [list $model $w $l $nf $topc $botc]
    if {![info exists ::cells($key)]} {
        set ::cells($key) [magic::gencell_makecell sky130::sky130_fd_pr__$model \
            w $w l $l nf $nf guard 0 topc $topc botc $botc]
        load $::top
    }
    return $::cells($key)
}

# tap ring on local interconnect with a metal1 ring over it
proc ring {kind x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    if {$kind eq "n"} {
        sky130::guard_ring_draw nsc nsd
    } else {
        sky130::guard_ring_draw psc psd
    }
    foreach {a b c d} [list $x1 $y1 $x2 $y1  $x1 $y2 $x2 $y2] {
        rect mcon [expr {$a + 0.3}] [expr {$b - 0.085}] [expr {$c - 0.3}] [expr {$d + 0.085}]
    }
    foreach {a b c d} [list $x1 $y1 $x1 $y2  $x2 $y1 $x2 $y2] {
        rect mcon [expr {$a - 0.085}] [expr {$b + 0.3}] [expr {$c + 0.085}] [expr {$d - 0.3}]
    }
    rect m1 [expr {$x1 - 0.145}] [expr {$y1 - 0.145}] [expr {$x2 + 0.145}] [expr {$y1 + 0.145}]
    rect m1 [expr {$x1 - 0.145}] [expr {$y2 - 0.145}] [expr {$x2 + 0.145}] [expr {$y2 + 0.145}]
    rect m1 [expr {$x1 - 0.145}] [expr {$y1 - 0.145}] [expr {$x1 + 0.145}] [expr {$y2 + 0.145}]
    rect m1 [expr {$x2 - 0.145}] [expr {$y1 - 0.145}] [expr {$x2 + 0.145}] [expr {$y2 + 0.145}]
}

# one instance of the leaf's mim capacitor cell, whose name the script keeps in ::mim
proc capacitor {name x y} {
    box values [um $x] [um $y] [um $x] [um $y]
    getcell $::mim child 0 0
    identify $name
}
