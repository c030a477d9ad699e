#!/usr/bin/env tclsh
# Flow bench tests

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root flow run.tcl]

source [file join $root tests check.tcl]

proc near {value expected} {
    expr {abs($value - $expected) < 1e-9}
}

# read slack from a known log
puts "test flow: reading slack"
set log [read_text [file join $root tests cases flow_slack.log]]
set slacks [read_slacks $log {slow fast}]
check "slow setup" {[near [dict get $slacks slow setup] 4.320328661551721]}
check "fast hold" {[near [dict get $slacks fast hold] 0.21599456168338238]}
set worst [worst_slacks $slacks]
check "worst setup from slow" {[near [dict get $worst setup] 4.320328661551721]}
check "worst hold from fast" {[near [dict get $worst hold] 0.21599456168338238]}

# pick the worst whichever corner comes first
puts "test flow: picking the worst corner"
set first "slack slow setup 2.5\nslack slow hold -0.125\nslack fast setup -1.5\nslack fast hold 0.25\n"
set second "slack fast setup -1.5\nslack fast hold 0.25\nslack slow setup 2.5\nslack slow hold -0.125\n"
foreach {name text} [list "slow first" $first "fast first" $second] {
    set worst [worst_slacks [read_slacks $text {slow fast}]]
    check "$name, negative setup kept" {[near [dict get $worst setup] -1.5]}
    check "$name, negative hold kept" {[near [dict get $worst hold] -0.125]}
}

# refuse slack that is missing or garbled
puts "test flow: refusing bad slack"
fails "missing file" {read_text [file join $root tests cases no_such.log]} "*no_such.log is missing"
fails "missing corner" {read_slacks "slack slow setup 1\nslack slow hold 1\n" {slow fast}} "no setup slack for the fast corner"
fails "missing check" {read_slacks "slack slow setup 1\nslack fast setup 1\nslack fast hold 1\n" {slow fast}} "no hold slack for the slow corner"
fails "empty log" {read_slacks "" {slow fast}} "no setup slack for the slow corner"
fails "garbled line" {read_slacks "slack slow setup\n" {slow fast}} "garbled slack line*"
fails "not a number" {read_slacks "slack slow setup 4.3ns\n" {slow fast}} "*not a number*"
fails "nan" {read_slacks "slack slow hold nan\n" {slow fast}} "*not a number*"
fails "no path timed" {read_slacks "slack fast hold 1e+30\n" {slow fast}} "no hold path was timed at fast"
fails "nothing to pick" {worst_slacks {}} "no corner was timed"

# add up violations from known route metrics
puts "test flow: reading violations"
set metrics [read_text [file join $root tests cases flow_route.json]]
check "routing plus antenna nets" {[read_violations $metrics] == 5}
check "clean route" {[read_violations {{"detailedroute__route__drc_errors": 0, "detailedroute__antenna__violating__nets": 0}}] == 0}

# refuse route metrics that are missing or garbled
puts "test flow: refusing bad route metrics"
fails "garbled json" {read_violations "\{\"detailedroute__route__drc_errors\": "} "route metrics are not JSON"
fails "missing antenna count" {read_violations {{"detailedroute__route__drc_errors": 0}}} "*no detailedroute__antenna__violating__nets"
fails "fractional count" {read_violations {{"detailedroute__route__drc_errors": 1.5, "detailedroute__antenna__violating__nets": 0}}} "*not a count*"
fails "negative count" {read_violations {{"detailedroute__route__drc_errors": -1, "detailedroute__antenna__violating__nets": 0}}} "*not a count*"

# read the logic bench's failure count
puts "test flow: reading the logic bench"
check "known count" {[read_failures [read_text [file join $root tests cases flow_logic.log]]] == 2683}
check "no failures" {[read_failures "read path with phi_rst 0: 0 misses\nfailures = 0\n"] == 0}
fails "no count" {read_failures "set 4: 2682 misses\n"} "the logic bench printed no failure count"
fails "garbled count" {read_failures "failures = many\n"} "garbled failure count*"
fails "negative failure count" {read_failures "failures = -1\n"} "garbled failure count*"
fails "two counts" {read_failures "failures = 0\nfailures = 3\n"} "*printed 2 failure counts"

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
