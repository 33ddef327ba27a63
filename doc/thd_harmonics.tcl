#!/usr/bin/env tclsh
# Harmonics 1 to 9 of the thd bench's record, for the datasheet's THD plot.
#   tclsh doc/thd_harmonics.tcl THD.DAT OUT.DAT
# reads column iz over the last 4 periods of 1 MHz, as the thd bench's measure does (meas/thd.tcl),
# and writes: harmonic, frequency (MHz), amplitude (uA), level against the fundamental (dB)
source [file join [file dirname [info script]] .. meas thd.tcl]

if {[llength $argv] != 2} {
    puts stderr "usage: thd_harmonics.tcl THD.DAT OUT.DAT"
    exit 2
}
lassign $argv record target
set data [table::read $record]
set times [table::column $data time]
set values [table::column $data iz]
table::increasing $times time
set amplitudes [thd::spectrum $times $values 1e6 4 9]
set fundamental [lindex $amplitudes 0]
if {$fundamental <= 0} { error "no fundamental in $record" }
set handle [open $target w]
puts $handle "# harmonic frequency_mhz amplitude_ua dbc, from $record"
set k 1
foreach amplitude $amplitudes {
    puts $handle [format "%d %.1f %.6g %.2f" $k $k [expr {$amplitude * 1e6}] [expr {20.0 * log10(max($amplitude, 1e-30) / $fundamental)}]]
    incr k
}
close $handle
