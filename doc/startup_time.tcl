#!/usr/bin/env tclsh
# Start-up time of I(ibo) for the datasheet, from the start-up bench's record (startup.dat): for each
# start event, the time after it from which I(ibo) stays within 1 % of its mean over the final window.
#   tclsh doc/startup_time.tcl STARTUP.DAT EVENT FINAL_FROM FINAL_TO ?EVENT FINAL_FROM FINAL_TO ...?
# prints one line an event: the event's time and the start-up time, in us
source [file join [file dirname [info script]] .. meas table.tcl]

if {[llength $argv] < 4 || ([llength $argv] - 1) % 3} {
    puts stderr "usage: startup_time.tcl STARTUP.DAT EVENT FINAL_FROM FINAL_TO ?...?"
    exit 2
}
set data [table::read [lindex $argv 0]]
set times [table::column $data [lindex [dict get $data names] 0]]
table::increasing $times time
set currents [table::column $data ib]
foreach {event from to} [lrange $argv 1 end] {
    set final [table::mean $times $currents $from $to]
    if {$final <= 0} { error "no bias current over $from to $to" }
    set last $event
    foreach t $times i $currents {
        if {$t < $event || $t > $to} continue
        if {abs($i - $final) > 0.01 * $final} { set last $t }
    }
    if {$last >= $from} { error "I(ibo) is not within 1 % before the final window of the event at $event" }
    puts [format "event at %.1f us: within 1 %% of %.2f uA after %.2f us" [expr {$event * 1e6}] [expr {$final * 1e6}] [expr {($last - $event) * 1e6}]]
}
