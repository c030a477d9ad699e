#!/usr/bin/env tclsh
# Logic bench tests

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches logic.tcl]

source [file join $root tests check.tcl]

proc case_text {name} {
    set handle [open [file join $::root tests cases $name]]
    set text [read $handle]
    close $handle
    return $text
}

set directory [file join $root build tests logic]
file mkdir $directory

# read figures from known logs
puts "test logic: reading figures"
check "known count" {[read_figure [case_text logic_known.log] failures] == 2}
check "known zero" {[read_figure [case_text logic_reset.log] unknown_outputs] == 0}
fails "missing last line" {read_figure [case_text logic_missing.log] failures} "*last line is not*"
fails "garbled last line" {read_figure [case_text logic_garbled.log] failures} "*last line is not*"
fails "other figure" {read_figure [case_text logic_known.log] unknown_outputs} "*last line is not*"
fails "empty log" {read_figure "" failures} "*printed nothing*"
fails "zero after FAIL lines" {read_figure [case_text logic_zero.log] failures} "*FAIL lines and a zero*"

# compile and run small testbenches
puts "test logic: compiling and running"
set image [file join $directory logic_count.vvp]
compile_bench $image [list [file join $root tests cases logic_count.sv]] {}
check "count from a run" {[run_bench $image [file join $directory logic_count.log] failures] == 3}

set image [file join $directory logic_fatal.vvp]
compile_bench $image [list [file join $root tests cases logic_fatal.sv]] {}
fails "run that stops with an error" {run_bench $image [file join $directory logic_fatal.log] failures} "*stopped with an error*"

fails "source that does not compile" {
    compile_bench [file join $directory logic_broken.vvp] [list [file join $root tests cases logic_broken.sv]] {}
} "*does not compile*"
fails "missing image" {run_bench [file join $directory absent.vvp] [file join $directory absent.log] failures} "*stopped with an error*"

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
