# least vds - vdsat of each leaf instance at each operating point, from ngspice's
# 'show m : vds vdsat' with altshow set
#   tclsh meas/headroom.tcl EXEMPT NETLIST ... -- POINT FILE ?POINT FILE ...?
# EXEMPT lists the devices meant to be out of saturation; the netlists (the run's deck and
# its cells) give each device's nets, so a rule can name a gate net where names are lost
source [file join [file dirname [info script]] table.tcl]

namespace eval headroom {}

# subcircuits of the netlists: dict cell -> {instance {terminals subcircuit} ...}, names in lower case
proc headroom::netlists {paths} {
    set cells {}
    foreach path $paths {
        set path [table::locate $path]
        if {![file readable $path]} { error "no netlist $path" }
        set handle [open $path]
        set text [string tolower [read $handle]]
        close $handle
        regsub -all {\n\+} $text " " text
        set cell ""
        foreach line [split $text \n] {
            set words [regexp -all -inline {\S+} [lindex [split $line \$] 0]]
            if {![llength $words] || [string match {\**} [lindex $words 0]]} continue
            set first [lindex $words 0]
            if {$first eq ".subckt"} {
                set cell [lindex $words 1]
                dict set cells $cell {}
            } elseif {$first eq ".ends"} {
                set cell ""
            } elseif {[string match x* $first]} {
                set nodes {}
                foreach word [lrange $words 1 end] {
                    if {[string first = $word] >= 0} break
                    lappend nodes $word
                }
                set key [expr {$cell eq "" ? "" : $cell}]
                dict set cells $key $first [list [lrange $nodes 0 end-1] [lindex $nodes end]]
            }
        }
    }
    return $cells
}

# exemption rules: LEAF name DEVICE | LEAF gate NET | LEAF nets DRAIN GATE SOURCE | LEAF shorted,
# then the reason. nets takes drain and source in either order, since extraction may swap them, and
# names a device of an extracted leaf, whose instance names are lost
proc headroom::rules {path} {
    if {![file readable $path]} { error "no exemption list $path" }
    set handle [open $path]
    set rules {}
    set count 0
    foreach line [split [read $handle] \n] {
        incr count
        set line [string trim $line]
        if {$line eq "" || [string match #* $line]} continue
        set words [regexp -all -inline {\S+} $line]
        lassign $words leaf kind what
        switch -- $kind {
            name - gate { set reason [lrange $words 3 end] }
            nets { set what [lrange $words 2 4]; set reason [lrange $words 5 end] }
            shorted { set what ""; set reason [lrange $words 2 end] }
            default { error "$path line $count: unknown rule '$kind'" }
        }
        if {![llength $reason]} { error "$path line $count: the rule gives no reason" }
        lappend rules [list [string tolower $leaf] $kind [string tolower $what]]
    }
    close $handle
    if {![llength $rules]} { error "$path holds no rules" }
    return $rules
}

# device records of one show file: list of {path vds vdsat}
proc headroom::devices {path} {
    set path [table::locate $path]
    if {![file readable $path]} { error "no show output $path" }
    set handle [open $path]
    set lines [split [read $handle] \n]
    close $handle
    set found {}
    set name ""
    foreach line $lines {
        if {[regexp {^(m\.\S+):\s*$} $line -> device]} {
            if {$name ne ""} { error "$path: $name has no vds or vdsat" }
            set name [string tolower $device]
            set values {}
        } elseif {$name ne "" && [regexp {^\s*(vds|vdsat)\s+(\S+)\s*$} $line -> key value]} {
            if {![string is double -strict $value] || [string match -nocase *nan* $value]} {
                error "$path: $name has $key '$value'"
            }
            dict set values $key $value
            if {[dict size $values] == 2} {
                lappend found [list $name [dict get $values vds] [dict get $values vdsat]]
                set name ""
            }
        } elseif {$name ne "" && ![regexp {^\s*model\s*=} $line]} {
            error "$path: unread line '$line'"
        }
    }
    if {$name ne ""} { error "$path: $name is cut short" }
    if {![llength $found]} { error "$path holds no device" }
    return $found
}

# the leaf, the device and its nets for a device path m.xdut.xleaf.xdevice.mmodel
proc headroom::place {cells path} {
    set parts [split $path .]
    set chain [lrange $parts 1 end-1]
    if {[lindex $chain 0] ne "xdut"} { return {} }
    if {[llength $chain] != 3} { error "device $path is not one level inside a leaf" }
    lassign $chain top instance device
    if {![dict exists $cells "" $top]} { error "no instance $top in the deck" }
    set top_cell [lindex [dict get $cells "" $top] 1]
    if {![dict exists $cells $top_cell $instance]} { error "no instance $instance in $top_cell" }
    set leaf [lindex [dict get $cells $top_cell $instance] 1]
    if {![dict exists $cells $leaf $device]} { error "no device $device in $leaf" }
    lassign [lindex [dict get $cells $leaf $device] 0] drain gate source
    return [list $instance $leaf $device $drain $gate $source]
}

proc headroom::exempt {rules leaf device drain gate source} {
    foreach rule $rules {
        lassign $rule rule_leaf kind what
        if {$rule_leaf ne $leaf} continue
        switch -- $kind {
            name { if {$device eq $what} { return 1 } }
            gate { if {$gate eq $what} { return 1 } }
            nets {
                lassign $what one control other
                if {$gate eq $control && (($drain eq $one && $source eq $other) || ($drain eq $other && $source eq $one))} { return 1 }
            }
            shorted { if {$drain eq $source} { return 1 } }
        }
    }
    return 0
}

proc headroom::main {arguments} {
    set split [lsearch -exact $arguments --]
    if {$split < 2 || ($split + 1) >= [llength $arguments] || ([llength $arguments] - $split - 1) % 2} {
        error "usage: headroom.tcl EXEMPT NETLIST ... -- POINT FILE ?POINT FILE ...?"
    }
    set rules [rules [lindex $arguments 0]]
    set cells [netlists [lrange $arguments 1 [expr {$split - 1}]]]
    set least_all ""
    foreach {point file} [lrange $arguments [expr {$split + 1}] end] {
        set least {}
        foreach record [devices $file] {
            lassign $record path vds vdsat
            set where [place $cells $path]
            if {![llength $where]} continue
            lassign $where instance leaf device drain gate source
            if {[exempt $rules $leaf $device $drain $gate $source]} continue
            set margin [expr {1000.0 * (abs($vds) - abs($vdsat))}]
            if {![dict exists $least $instance] || $margin < [lindex [dict get $least $instance] 0]} {
                dict set least $instance [list $margin "$device (drain $drain, gate $gate, source $source)"]
            }
        }
        if {![dict size $least]} { error "$file: no device of the cell was read" }
        foreach instance [lsort [dict keys $least]] {
            lassign [dict get $least $instance] margin device
            puts [format "%s_%s_mv = %.4g" $point $instance $margin]
            puts "  held by $device"
            if {$least_all eq "" || $margin < $least_all} { set least_all $margin }
        }
    }
    table::figure margin_mv $least_all
}

if {[info exists ::argv0] && [file normalize [info script]] eq [file normalize $::argv0]} {
    if {[catch {headroom::main $argv} message]} {
        puts stderr "headroom: $message"
        exit 1
    }
}
