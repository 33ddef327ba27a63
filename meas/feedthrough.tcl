# feedthrough, static offset and total output at full scale, from DC sweeps of i_x at i_g = 0
#   tclsh meas/feedthrough.tcl ?-follow FILE? FULL_SCALE FILE ?FULL_SCALE FILE ...? ?-g FULL_SCALE FILE ...?
# each FILE holds the sweep of one range, with columns ix and iz (port currents measured at the pins);
# the files after -g hold sweeps of i_g at i_x = 0, with columns ig and iz, and give the g-to-z figures
source [file join [file dirname [info script]] table.tcl]

namespace eval feedthrough {}

# ft, offset and total in percent of full scale for one sweep
proc feedthrough::range {ixs izs scale} {
    if {$scale <= 0} { error "full scale must be positive" }
    set low 0
    set high 0
    set middle 0
    set n [llength $ixs]
    for {set index 0} {$index < $n} {incr index} {
        if {[lindex $ixs $index] < [lindex $ixs $low]} { set low $index }
        if {[lindex $ixs $index] > [lindex $ixs $high]} { set high $index }
        if {abs([lindex $ixs $index]) < abs([lindex $ixs $middle])} { set middle $index }
    }
    set ixlow [lindex $ixs $low]
    set ixhigh [lindex $ixs $high]
    if {$ixhigh < 0.9 * $scale || $ixlow > -0.9 * $scale} {
        error "the sweep reaches [format %.3g $ixlow] to [format %.3g $ixhigh], not full scale [format %.3g $scale]"
    }
    if {abs([lindex $ixs $middle]) > 0.05 * $scale} { error "the sweep has no point at i_x = 0" }
    set zero [lindex $izs $middle]
    set up [lindex $izs $high]
    set down [lindex $izs $low]
    set change [expr {max(abs($up - $zero), abs($down - $zero))}]
    set total [expr {max(abs($up), abs($down))}]
    return [list [expr {100.0 * $change / $scale}] [expr {100.0 * abs($zero) / $scale}] [expr {100.0 * $total / $scale}]]
}

# a small feedthrough only counts if the same cell multiplies: at k = 1 its output at the
# largest |i_x| must lie within a quarter of i_x*i_g/i_b
proc feedthrough::follows {file} {
    set data [table::read $file]
    set ixs [table::column $data ix]
    set largest 0.0
    foreach ix $ixs { set largest [expr {max($largest, abs($ix))}] }
    if {$largest <= 0} { error "$file has no i_x" }
    foreach ix $ixs ig [table::column $data ig] iz [table::column $data iz] ib [table::column $data ib] {
        if {abs($ix) < $largest} continue
        if {$ib <= 0} { error "$file: i(ibo) of [format %.3g $ib] is not a bias current" }
        set expected [expr {$ix * $ig / $ib}]
        if {abs($expected) < 0.1 * $largest || abs($iz - $expected) > 0.25 * abs($expected)} {
            error "$file: at i_x = [format %.3g $ix] the output is [format %.3g $iz], not near [format %.3g $expected], so the cell does not multiply"
        }
    }
}

proc feedthrough::main {arguments} {
    set usage "usage: feedthrough.tcl ?-follow FILE? FULL_SCALE FILE ?FULL_SCALE FILE ...? ?-g FULL_SCALE FILE ...?"
    if {[lindex $arguments 0] eq "-follow"} {
        follows [lindex $arguments 1]
        set arguments [lrange $arguments 2 end]
    }
    set gpairs {}
    set split [lsearch -exact $arguments -g]
    if {$split >= 0} {
        set gpairs [lrange $arguments [expr {$split + 1}] end]
        set arguments [lrange $arguments 0 [expr {$split - 1}]]
        if {[llength $gpairs] < 2 || [llength $gpairs] % 2} { error "$usage (-g has no full scale and file pairs)" }
    }
    if {[llength $arguments] < 2 || [llength $arguments] % 2} { error $usage }

    set worst {0.0 0.0 0.0}
    foreach {scale file} $arguments {
        set data [table::read $file]
        set figures [range [table::column $data ix] [table::column $data iz] $scale]
        set tag [string map {. p} [format %g [expr {$scale * 1e6}]]]
        table::figure ft_${tag}ua_pct [lindex $figures 0]
        set worst [lmap a $worst b $figures {expr {max($a, $b)}}]
    }
    table::figure ft_pct [lindex $worst 0]
    table::figure offset_pct [lindex $worst 1]
    table::figure total_pct [lindex $worst 2]

    # g to z: the change of i_z as i_g goes to either full scale with i_x at 0
    if {[llength $gpairs]} {
        set gworst 0.0
        foreach {scale file} $gpairs {
            set data [table::read $file]
            set figures [range [table::column $data ig] [table::column $data iz] $scale]
            set tag [string map {. p} [format %g [expr {$scale * 1e6}]]]
            table::figure gz_${tag}ua_pct [lindex $figures 0]
            set gworst [expr {max($gworst, [lindex $figures 0])}]
        }
        table::figure gz_pct $gworst
    }
}

if {[info exists ::argv0] && [file normalize [info script]] eq [file normalize $::argv0]} {
    if {[catch {feedthrough::main $argv} message]} {
        puts stderr "feedthrough: $message"
        exit 1
    }
}
