#!/usr/bin/env tclsh
# Model sweep tests

set here [file dirname [file normalize [info script]]]
source [file join $here check.tcl]
source [file join [file dirname $here] model sweep.tcl]

# read the trim bounds of a corner
puts "test sweep: reading trim bounds"
set handle [open [file join $here cases sweep_values.csv]]
set values [read $handle]
close $handle
lassign [read_trim_bounds $values tt_027C_1v80] low high
check "low bound at tt" {$low == -0.5466423699606114}
check "high bound at tt" {$high == 0.4900665590272781}
lassign [read_trim_bounds $values ff_125C_1v98] low high
check "bounds sorted when the high comes first" {$low < 0 && $high > 0}
fails "one bound only" {read_trim_bounds $values ss_n40C_1v62} "*1 bounds, not 2*"
fails "corner absent" {read_trim_bounds $values ss_125C_1v62} "*0 bounds, not 2*"
fails "garbled bound" {read_trim_bounds [string map {-0.5466423699606114 -0.54x} $values] tt_027C_1v80} "*not a number*"
fails "garbled line" {read_trim_bounds "trim_range,tt_027C_1v80,0.1\n" tt_027C_1v80} "*not understood*"

# draw normal offsets
puts "test sweep: drawing offsets"
set draws [draw_normal 2000 1.0 2.0 1]
set sum 0.0
foreach value $draws { set sum [expr {$sum + $value}] }
set mean [expr {$sum / 2000}]
set squares 0.0
foreach value $draws { set squares [expr {$squares + ($value - $mean) ** 2}] }
set sigma [expr {sqrt($squares / 1999)}]
check "2000 draws" {[llength $draws] == 2000}
check "mean near 1" {abs($mean - 1.0) < 0.15}
check "sigma near 2" {abs($sigma - 2.0) < 0.15}
check "same seed, same draws" {[draw_normal 5 1.0 2.0 1] eq [lrange $draws 0 4]}
check "another seed, other draws" {[draw_normal 5 1.0 2.0 2] ne [lrange $draws 0 4]}

# read the testbench records
puts "test sweep: reading records"
set log "calibration 0 -0.339516 32 -0.124438 167\ncalibration 1 -1.6 35 0.2 167\ntransfer 0.75 1.1997\ntransfer 0.95 0.3997\n"
lassign [read_records $log 2] calibrations transfer
check "two calibrations" {[llength $calibrations] == 2}
check "code of the second" {[lindex $calibrations 1 2] == 35}
check "transfer end" {[lindex $transfer end 1] == 0.3997}
fails "a calibration missing" {read_records $log 3} "*2 calibrations in the log, not 3*"
fails "garbled calibration" {read_records [string map {" 35 " " 3x5 "} $log] 2} "calibration line not understood*"
fails "short transfer line" {read_records "$log\ntransfer 0.8\n" 2} "transfer line not understood*"
fails "no transfer" {read_records "calibration 0 0.1 32 0.1 167\n" 1} "no transfer*"

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
