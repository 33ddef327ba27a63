# simple rst tables, and the replacement of a generated block between two marker lines of a page

proc rst_table {header rows} {
    set widths {}
    foreach title $header { lappend widths [string length $title] }
    foreach row $rows {
        set index 0
        foreach cell $row {
            if {[string length $cell] > [lindex $widths $index]} { lset widths $index [string length $cell] }
            incr index
        }
    }
    set rule [join [lmap width $widths { string repeat = $width }] " "]
    set lines [list $rule [string trimright [join [lmap title $header width $widths { format "%-*s" $width $title }] " "]] $rule]
    foreach row $rows {
        lappend lines [string trimright [join [lmap cell $row width $widths { format "%-*s" $width $cell }] " "]]
    }
    lappend lines $rule
    return $lines
}

# lines runs from the first marker to the end marker, both included
proc replace_block {page marker end_marker lines} {
    set handle [open $page]
    set text [read $handle]
    close $handle
    set begin [string first $marker $text]
    set finish [string first $end_marker $text]
    if {$begin < 0 || $finish < $begin} { error "$page lacks the marker lines '$marker' and '$end_marker'" }
    set text "[string range $text 0 [expr {$begin - 1}]][join $lines \n][string range $text [expr {$finish + [string length $end_marker]}] end]"
    set handle [open $page w]
    puts -nonewline $handle $text
    close $handle
}
