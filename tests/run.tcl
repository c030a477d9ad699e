#!/usr/bin/env tclsh
# Ortrim project tests

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
file mkdir build/tests

set passed 0
set failed 0

# run one Icarus bench and count its results
proc run_bench {name sources} {
    global passed failed
    puts "test $name: compiling"
    set image build/tests/$name.vvp
    if {[catch {exec iverilog -g2012 -o $image {*}$sources 2>@1} message]} {
        puts "FAIL: $name does not compile: $message"
        incr failed
        return
    }
    puts "test $name: running"
    if {[catch {exec vvp -n $image 2>@1} output]} {
        puts $output
        puts "FAIL: $name stopped with an error"
        incr failed
        return
    }
    puts $output
    if {![regexp -line {^(\d+) passed, (\d+) failed$} $output -> good bad]} {
        puts "FAIL: $name printed no summary line"
        incr failed
        return
    }
    incr passed $good
    incr failed $bad
}

# run one Tcl test script and count its results
proc run_script {name path} {
    global passed failed
    puts "test $name: running"
    if {[catch {exec tclsh $path 2>@1} output]} {
        puts $output
        if {![regexp -line {^(\d+) passed, (\d+) failed$} $output -> good bad]} {
            puts "FAIL: $name stopped with an error"
            incr failed
            return
        }
    }
    puts $output
    if {![regexp -line {^(\d+) passed, (\d+) failed$} $output -> good bad]} {
        puts "FAIL: $name printed no summary line"
        incr failed
        return
    }
    incr passed $good
    incr failed $bad
}

run_bench ortrim_cal_tb {rtl/ortrim_cal.sv tests/ortrim_cal_tb.sv}
run_script booster_test tests/booster_test.tcl
run_script tracking_test tests/tracking_test.tcl
run_script wire_caps_test tests/wire_caps_test.tcl
run_script flow_test tests/flow_test.tcl
run_script logic_test tests/logic_test.tcl
run_script model_test tests/model_test.tcl
run_script sweep_test tests/sweep_test.tcl
run_script plots_test tests/plots_test.tcl
run_script bench_times_test tests/bench_times_test.tcl

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
