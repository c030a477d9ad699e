#!/usr/bin/env tclsh
# Tracking bench tests

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches tracking.tcl]

source [file join $root tests check.tcl]

proc case_text {name} {
    set handle [open [file join $::root tests cases $name]]
    set text [read $handle]
    close $handle
    return $text
}

# read the logic's waits
puts "test tracking: reading parameters"
set rtl "    parameter int unsigned HOLD_CYCLES = 60,\n    parameter int unsigned RECOVER_CYCLES = 45,"
check "hold read" {[logic_parameter $rtl HOLD_CYCLES] == 60}
check "recover read" {[logic_parameter $rtl RECOVER_CYCLES] == 45}
fails "missing parameter" {logic_parameter $rtl VOTES} "no parameter VOTES*"

# copy the front end with the OTA's input on a port
puts "test tracking: copying the front end"
set lines [split [planted_copy [case_text tracking_afe.spice]] \n]
check "port inp after vref" {[lsearch $lines ".subckt ortrim_afe_planted vdd vss col out vref inp sw_rst *cmp_q"] >= 0}
check "OTA input moved" {[lsearch $lines "xota vdd vss inp sum out *"] >= 0}
check "S_cal stays on vref" {[lsearch $lines "xscal vdd vss vref sum sw_cal ortrim_switch"] >= 0}
check "latch stays on vref" {[lsearch $lines "xcmp vdd vss out vref cmp_clk cmp_q ortrim_strongarm"] >= 0}
check "ends renamed" {[lsearch $lines ".ends ortrim_afe_planted"] >= 0}
fails "no OTA" {planted_copy ".subckt ortrim_afe vdd vref\n.ends"} "expected one ortrim_afe with one xota*"
fails "OTA on another input" {planted_copy ".subckt ortrim_afe vdd vref\nxota vdd vss inp sum out ortrim_ota\n.ends"} "*not vref*"
fails "no port vref" {planted_copy ".subckt ortrim_afe vdd vss\nxota vdd vss vref sum out ortrim_ota\n.ends"} "*no port vref"

# lay out the steps in time
puts "test tracking: laying out the checks"
set events [schedule {34 0 0 30 0 0 16 0.008 110} 60 60]
lassign $events first second third
set check_time [expr {220 * 100e-9}]
check "three events" {[llength $events] == 3}
check "first change 70 ns into cycle 10" {abs([dict get $first change] - 1.07e-6) < 1e-12}
check "load a cycle after the change" {abs([dict get $first load] - [dict get $first change] - 100e-9) < 1e-12}
check "track after the load's recovery" {abs([dict get $first track] - [dict get $first load] - 64 * 100e-9) < 1e-12}
check "check ends 220 cycles after the edge that samples track" {abs([dict get $first end] - [dict get $first track] - $check_time - 100e-9 + 47.9e-9) < 1e-12}
check "pause of 110 cycles before the third" {abs([dict get $third change] - [dict get $second change] - [dict get $second change] + [dict get $first change] - 110 * 100e-9) < 1e-12}
check "plant kept" {[dict get $third plant] == 0.008}
check "shorter recovery starts the check earlier" {[dict get [lindex [schedule {34 0 0} 60 45] 0] track] < [dict get $first track]}

# write a logic input's wave
puts "test tracking: writing waves"
check "one pulse" {[logic_wave {1e-6 1 1.2e-6 0}] eq "pwl(0 0 1.0000u 0 1.0020u {vdd} 1.2000u {vdd} 1.2020u 0)"}
check "repeated level left out" {[logic_wave {1e-6 0 2e-6 1 3e-6 1}] eq "pwl(0 0 2.0000u 0 2.0020u {vdd})"}

# read the strobes
puts "test tracking: reading strobes"
set strobes [read_strobes [case_text tracking_strobes.log] 4]
check "trial code and decision" {[lindex $strobes 0] eq {35 1}}
check "low decision" {[lindex $strobes 2] eq {31 0}}
fails "count short" {read_strobes [case_text tracking_strobes.log] 6} "4 strobes in the log, not 6"
fails "garbled strobe" {read_strobes "tracking_strobe 1 3x5 1 1\n" 1} "strobe line not understood*"
fails "decision lost as the clock fell" {read_strobes "tracking_strobe 1 35 1 0\n" 1} "*lost its decision at strobe 1*"
fails "empty log" {read_strobes "" 2} "0 strobes in the log, not 2"

# votes of one check
puts "test tracking: votes"
check "down from two above" {[vote 34 {35 1} {33 1}] == -1}
check "up from two below" {[vote 30 {31 0} {29 0}] == 1}
check "hold at the code" {[vote 32 {33 1} {31 0}] == 0}
check "both ways is a hold" {[vote 32 {33 0} {31 1}] == 0}
check "up skipped at 63" {[vote 63 {63 0} {62 0}] == 0}
check "down skipped at 0" {[vote 0 {1 1} {0 1}] == 0}
fails "wrong trial code" {vote 32 {34 1} {31 0}} "check at code 32 tried codes 34 and 31"
fails "trials swapped" {vote 32 {31 1} {33 0}} "check at code 32 tried codes 31 and 33"

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
