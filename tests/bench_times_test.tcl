#!/usr/bin/env tclsh
# Bench processor time tests

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root benches bench_times.tcl]
source $script

source [file join $root tests check.tcl]

# write a run folder that started at a given time and took a given span
proc make_run {path start span {log run}} {
    file mkdir $path
    foreach {name stamp} [list $log.log.cmd $start $log.log [expr {$start + $span}]] {
        set file [file join $path $name]
        close [open $file w]
        file mtime $file $stamp
    }
}

# build a sign-off folder with known spans
set case [file join $root build tests bench_times]
file delete -force $case
set start 1800000000
make_run $case/spec/channel/tt_027C_1v80 $start 40
make_run $case/spec/channel/ss_n40C_1v62_sample_1 $start 80
make_run $case/spec/trim/tt_027C_1v80 $start 6
make_run $case/faults/dropped_cap/run/spec/gain/tt_027C_1v80 $start 30
make_run $case/faults/dropped_cap $start 12 build
# the fault's own run.log spans the runs in its copy, which are already counted
make_run $case/faults/dropped_cap $start 500
make_run $case/spec/model/tt_027C_1v80 $start 90 command
file mkdir $case/spec/channel/notes

puts "test bench_times: summing a known run"
set totals [bench_times $case]
check "channel sums both runs" {[dict get $totals channel] eq {2 120}}
check "trim alone" {[dict get $totals trim] eq {1 6}}
check "fault runs and build under the fault, without its own run.log" {[dict get $totals "fault dropped_cap"] eq {2 42}}
check "command bench from its command log" {[dict get $totals model] eq {1 90}}
check "nothing else" {[dict size $totals] == 4}

puts "test bench_times: printing the largest first"
set output [exec tclsh $script $case]
check "channel in minutes" {[string match "*channel*2 runs*2.0 processor minutes*" $output]}
check "channel before the fault, the fault before trim" {[string first channel $output] < [string first dropped_cap $output] && [string first dropped_cap $output] < [string first trim $output]}
check "total of all runs" {[string match "*total*4.3 processor minutes*" $output]}

puts "test bench_times: refusing bad input"
fails "missing folder" {bench_times [file join $case no_such]} "*holds no sign-off run*"
make_run $case/spec/settle/tt_027C_1v80 $start 5
file delete $case/spec/settle/tt_027C_1v80/run.log
fails "unfinished run" {bench_times $case} "*has no run.log*"
file delete -force $case/spec/settle
make_run $case/spec/settle/tt_027C_1v80 $start -5
fails "run ending before it starts" {bench_times $case} "*ended before it started*"
file delete -force $case/spec/settle
make_run $case/spec/flow/tt_027C_1v80 $start 5 command
file delete $case/spec/flow/tt_027C_1v80/command.log
fails "unfinished command bench" {bench_times $case} "*has no command.log*"
file delete -force $case/spec
file mkdir $case/spec
file delete -force $case/faults
fails "no runs" {bench_times $case} "*holds no runs*"
check "command fails on a missing folder" {[catch {exec tclsh $script [file join $case no_such] 2>@1}]}
check "command fails without a folder" {[catch {exec tclsh $script 2>@1}]}

puts "$passed passed, $failed failed"
