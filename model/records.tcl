#!/usr/bin/env tclsh
# The model records: what is too long for CI, run on the real-number model (model/atamul.sv) with
# the parameters that the model bench derived at one corner.
#   1. the linearity of the product over a fine grid: I_X over +-FS in steps of FS/50 and
#      k = I_G/I(ibo) over -2 to 2 in steps of 0.1, both ranges, z held at vcm; the error against
#      I_X I_G / I(ibo) in % of full scale, over the points within |I_X| + |I_G| <= 4 I(ibo)
#   2. a long spectrum of a four-quadrant product of two sines, high range: I_X a sine of 0.8 FS,
#      I_G a sine of I(ibo), on whole bins of a 2^16-point record, by FFT
# It writes PAGE (reStructuredText), failures too, and exits non-zero if a record failed.
#   tclsh model/records.tcl PARAMETER_DIR PAGE COMMAND COMMIT
# PARAMETER_DIR holds the atamul_params.svh of a model bench run; the work goes to build/model/records.

if {[llength $argv] != 4} {
    puts stderr "usage: records.tcl PARAMETER_DIR PAGE COMMAND COMMIT"
    exit 2
}
lassign $argv parameter_dir page command commit
set root [pwd]
set work [file join $root build model records]
file delete -force $work
file mkdir $work

# the parameters, as the model bench wrote them
set svh [file join $parameter_dir atamul_params.svh]
if {![file readable $svh]} { puts stderr "records: no $svh"; exit 1 }
set handle [open $svh]
set text [read $handle]
close $handle
regexp {at corner (\S+);} $text -> corner
foreach {- name value} [regexp -all -inline {\.([A-Z0-9_]+)\(([^)]+)\)} $text] { set parameter($name) $value }
foreach name {I_BO_HIGH I_BO_LOW} {
    if {![info exists parameter($name)]} { puts stderr "records: $svh has no $name"; exit 1 }
}
file copy -force $svh [file join $work atamul_params.svh]

proc compile {top} {
    global root work
    exec iverilog -g2012 -I $work -I [file join $root model] -o [file join $work $top.vvp] [file join $root model/atamul.sv] [file join $root model/$top.sv] 2>@1
}

# 1. linearity
proc linearity {} {
    global work parameter
    compile grid_tb
    set points {}
    set expected {}
    foreach {range rng scale} {high 1 200e-6 low 0 50e-6} {
        set ibo $parameter(I_BO_[string toupper $range])
        for {set j -20} {$j <= 20} {incr j} {
            set k [expr {$j / 10.0}]
            for {set i -50} {$i <= 50} {incr i} {
                set ix [expr {$i * $scale / 50.0}]
                set ig [expr {$k * $ibo}]
                if {abs($ix) + abs($ig) > 4.0 * $ibo * (1 + 1e-9)} continue
                lappend points [format "%d %.12e %.12e 0" $rng $ix $ig]
                lappend expected [list $range $scale $k $ix [expr {$ix * $ig / $ibo}]]
            }
        }
    }
    set handle [open [file join $work fine.txt] w]
    puts $handle [join $points \n]
    close $handle
    exec vvp -n [file join $work grid_tb.vvp] +points=[file join $work fine.txt] +out=[file join $work fine_model.txt] \
        +vcm=0.9 +dwell=100 >& [file join $work fine.log]
    set handle [open [file join $work fine_model.txt]]
    set model [split [string trim [read $handle]] \n]
    close $handle
    if {[llength $model] != [llength $expected]} { error "the model gave [llength $model] points for [llength $expected]" }
    set rows {}
    foreach range {high low} {
        foreach class {1 2} {
            set worst($range,$class) -1.0
        }
    }
    foreach iz $model point $expected {
        lassign $point range scale k ix ideal
        set error [expr {100.0 * abs($iz - $ideal) / $scale}]
        set class [expr {abs($k) <= 1.0 + 1e-9 ? 1 : 2}]
        if {$error > $worst($range,$class)} {
            set worst($range,$class) $error
            set where($range,$class) [format "I_X = %.1f uA, k = %.1f" [expr {$ix * 1e6}] $k]
        }
    }
    foreach range {high low} {
        foreach {class words limit row} {1 "\\|k\\| ≤ 1" 2.0 product_tt 2 "1 < \\|k\\| ≤ 2" 4.0 product_wide} {
            set status [expr {$worst($range,$class) <= $limit ? "within" : "beyond"}]
            lappend rows [list $range $words [format %.2f $worst($range,$class)] $where($range,$class) "$status $limit ($row)"]
        }
    }
    return [list [llength $expected] $rows]
}

# radix-2 FFT of a list of reals, in place on two lists; returns the amplitudes 2|X|/N of bins 0 to N/2
proc fft {values} {
    set n [llength $values]
    if {$n & ($n - 1)} { error "$n samples are not a power of two" }
    set bits 0
    while {(1 << $bits) < $n} { incr bits }
    set re [lrepeat $n 0.0]
    set im [lrepeat $n 0.0]
    for {set i 0} {$i < $n} {incr i} {
        set r 0
        for {set b 0} {$b < $bits} {incr b} { set r [expr {($r << 1) | (($i >> $b) & 1)}] }
        lset re $r [lindex $values $i]
    }
    set pi [expr {acos(-1)}]
    for {set size 2} {$size <= $n} {set size [expr {$size * 2}]} {
        set half [expr {$size / 2}]
        set step [expr {-2.0 * $pi / $size}]
        for {set j 0} {$j < $half} {incr j} {
            set wr [expr {cos($step * $j)}]
            set wi [expr {sin($step * $j)}]
            for {set start $j} {$start < $n} {incr start $size} {
                set other [expr {$start + $half}]
                set xr [lindex $re $other]
                set xi [lindex $im $other]
                set tr [expr {$wr * $xr - $wi * $xi}]
                set ti [expr {$wr * $xi + $wi * $xr}]
                set ur [lindex $re $start]
                set ui [lindex $im $start]
                lset re $start [expr {$ur + $tr}]
                lset im $start [expr {$ui + $ti}]
                lset re $other [expr {$ur - $tr}]
                lset im $other [expr {$ui - $ti}]
            }
        }
    }
    set amplitudes {}
    for {set k 0} {$k <= $n / 2} {incr k} {
        set scale [expr {$k == 0 || $k == $n / 2 ? 1.0 : 2.0}]
        lappend amplitudes [expr {$scale * hypot([lindex $re $k], [lindex $im $k]) / $n}]
    }
    return $amplitudes
}

# the lowest-order m fx + n fg that falls on bin k, m >= 0
proc component {k bx bg} {
    if {$k == 0} { return "DC (offset)" }
    for {set order 1} {$order <= 7} {incr order} {
        for {set m 0} {$m <= $order} {incr m} {
            set n [expr {$order - $m}]
            foreach b [lsort -unique [list $n [expr {-$n}]]] {
                if {abs($m * $bx + $b * $bg) == $k} {
                    set terms {}
                    if {$m} { lappend terms [expr {$m == 1 ? "fx" : "$m fx"}] }
                    if {$b} { lappend terms [expr {abs($b) == 1 ? "fg" : "[expr {abs($b)}] fg"}] }
                    return "[join $terms [expr {$b < 0 ? " − " : " + "}]] (order $order)"
                }
            }
        }
    }
    return "not a product of order 7 or less"
}

# 2. spectrum
proc spectrum {} {
    global work parameter
    compile spectrum_tb
    set samples 65536
    set sample 10.0
    set bin [expr {1e9 / ($samples * $sample)}]
    set bx 653
    set bg 197
    set ibo $parameter(I_BO_HIGH)
    set ax [expr {0.8 * 200e-6}]
    set ag $ibo
    exec vvp -n [file join $work spectrum_tb.vvp] +out=[file join $work spectrum.txt] +vcm=0.9 +range=1 \
        +fx=[expr {$bx * $bin}] +ax=$ax +fg=[expr {$bg * $bin}] +ag=$ag +settle=1000 +sample=$sample +samples=$samples \
        >& [file join $work spectrum.log]
    set handle [open [file join $work spectrum.txt]]
    set values [split [string trim [read $handle]] \n]
    close $handle
    if {[llength $values] != $samples} { error "the model gave [llength $values] samples for $samples" }
    set amplitudes [fft $values]
    set handle [open [file join $work spectrum.dat] w]
    puts $handle "# frequency (Hz) amplitude (A)"
    set k 0
    foreach amplitude $amplitudes { puts $handle "[expr {$k * $bin}] $amplitude"; incr k }
    close $handle
    # the product's two tones, each ideally ax ag / (2 I(ibo))
    set ideal [expr {$ax * $ag / (2.0 * $ibo)}]
    set tone [expr {([lindex $amplitudes [expr {$bx - $bg}]] + [lindex $amplitudes [expr {$bx + $bg}]]) / 2.0}]
    # every other bin, named as m fx + n fg where it is one of order 7 or less
    set rows {}
    set k 0
    foreach amplitude $amplitudes {
        if {$k != $bx - $bg && $k != $bx + $bg} { lappend others [list $k $amplitude] }
        incr k
    }
    set others [lsort -real -decreasing -index 1 $others]
    foreach item [lrange $others 0 5] {
        lassign $item k amplitude
        set name [component $k $bx $bg]
        set db [expr {$amplitude > 0 ? 20.0 * log10($amplitude / $tone) : -999.0}]
        lappend rows [list [format %.4f [expr {$k * $bin / 1e6}]] $name [format %.4f [expr {$amplitude * 1e6}]] [format %.1f $db]]
    }
    return [list [expr {$bx * $bin}] [expr {$bg * $bin}] $ax $ag $ideal $tone $rows]
}

proc table {header rows} {
    set widths {}
    foreach cell $header { lappend widths [string length $cell] }
    foreach row $rows {
        set i 0
        foreach cell $row { lset widths $i [expr {max([lindex $widths $i], [string length $cell])}]; incr i }
    }
    set rule [join [lmap w $widths {string repeat = $w}] " "]
    set lines [list $rule [join [lmap w $widths c $header {format %-*s $w $c}] " "] $rule]
    foreach row $rows { lappend lines [join [lmap w $widths c $row {format %-*s $w $c}] " "] }
    lappend lines $rule
    return [join $lines \n]
}

set failed 0
set out [list "Model records" "=============" "" \
    ".. Written by model/records.tcl, which ``make model-records`` runs; generated, not edited." "" \
    "Records too long for CI, run on the real-number model of the port matrix (model/atamul.sv), whose parameters the model bench derived at corner $corner. The page was written by ``$command`` at commit $commit. Every figure here is a model figure." ""]

lappend out "Linearity of the product" "------------------------" ""
if {[catch {linearity} result]} {
    set failed 1
    lappend out "This record failed: $result" ""
} else {
    lassign $result count rows
    lappend out "I_X over ±FS in steps of FS/50 and k = I_G/I(ibo) over −2 to 2 in steps of 0.1, in both ranges, with z held at vcm: $count points within \\|I_X\\| + \\|I_G\\| ≤ 4·I(ibo). The error is I_Z − I_X·I_G/I(ibo) in % of the range's full scale; the last column compares it with the limit of the product row at tt and of the project's row product_wide, which judge the transistors on a coarser grid. The squarer law of the model is fitted to the squarer bench's points, whose inputs reach 3.67·I_B; nearer 4·I_B it is extrapolated." ""
    lappend out [table {Range k "Worst error (% of FS)" "Worst point" "Against"} $rows] ""
}

lappend out "Spectrum of a four-quadrant product of two sines" "------------------------------------------------" ""
if {[catch {spectrum} result]} {
    set failed 1
    lappend out "This record failed: $result" ""
} else {
    lassign $result fx fg ax ag ideal tone rows
    lappend out [format "High range, I_X = %.0f uA·sin(2π·%.4f MHz·t) and I_G = %.2f uA·sin(2π·%.4f MHz·t), the second one I(ibo) in amplitude, so that the product's tones at fx − fg and fx + fg are ideally %.3f uA each. z is held at vcm; 65536 samples 10 ns apart, 1 us after the start, every frequency on a whole bin of the 655.36 us record. The tones are %.3f uA on average, %.2f %% from the ideal. The largest other components:" \
        [expr {$ax * 1e6}] [expr {$fx / 1e6}] [expr {$ag * 1e6}] [expr {$fg / 1e6}] [expr {$ideal * 1e6}] [expr {$tone * 1e6}] [expr {100.0 * ($tone - $ideal) / $ideal}]] ""
    lappend out [table {"Frequency (MHz)" "Component" "Amplitude (uA)" "dB against a tone"} $rows] ""
}

set handle [open $page w]
puts -nonewline $handle [join $out \n]
close $handle
exit $failed
