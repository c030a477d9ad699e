#!/usr/bin/env tclsh
# Model bench tests

set here [file dirname [file normalize [info script]]]
source [file join $here check.tcl]
source [file join [file dirname $here] benches model.tcl]

# read the block parameters
puts "test model: reading block parameters"
set handle [open [file join $here cases model_blocks.log]]
set log [read $handle]
close $handle
set parameters [read_figures $log model_parameter $parameter_names]
check "gain kept" {[dict get $parameters GAIN] == 28562.3}
check "exponent kept" {[dict get $parameters CF] == 2.49985e-13}
check "negative offset kept" {[dict get $parameters OFFSET] == -0.000715554}
fails "missing parameter" {read_figures [string map {"model_parameter LSB" "model_parameter LSBX"} $log] model_parameter $parameter_names} "figure LSB missing*"
fails "garbled parameter" {read_figures [string map {"0.000430157" "0.00043o157"} $log] model_parameter $parameter_names} "*not a number*"
fails "step lines are not parameters" {read_figures "model_step settled 0.6\n" model_parameter {GAIN}} "figure GAIN missing*"

# compare settled outputs in both orders
puts "test model: comparing settled outputs"
check "error of a 2 mV lower model" {abs([settled_error {settled 0.601} {settled 0.599}] - 2.0) < 1e-9}
check "error of a 2 mV higher model" {abs([settled_error {settled 0.599} {settled 0.601}] - 2.0) < 1e-9}
fails "missing settled output" {settled_error {reset_level 1.2} {settled 0.6}} "*settled*"

# run the model's step testbench on a known channel
# An ideal amplifier with Cs = 4 Cf moves out by -0.6 V for the 0.15 V step, from vref plus the
# offset at code 32, which is half an LSB above the untrimmed offset.
puts "test model: running the model on a known channel"
set folder [file join [file dirname $here] build tests model]
file mkdir $folder
set known {GAIN 1e9 GM 200e-6 SLEW_RISE 20e-6 SLEW_FALL 20e-6 TAU 70e-9 CS 1e-12 CF 0.25e-12
    CIN 0.1e-12 LOAD 2.2e-12 OFFSET 1e-3 LSB 0.4e-3 HALF_STEP -0.2e-3 INJECTION 0}
set figures [read_figures [run_model $folder $root $known] model_step {reset_level settled}]
check "reset level is vref plus the trimmed offset" {abs([dict get $figures reset_level] - 1.2012) < 1e-6}
check "settled output is four steps below it" {abs([dict get $figures settled] - 0.6012) < 1e-5}
dict set known CF 0.5e-12
set figures [read_figures [run_model $folder $root $known] model_step {reset_level settled}]
check "a doubled Cf halves the step" {abs([dict get $figures settled] - 0.9012) < 1e-5}
dict set known CF 0.25e-12
dict set known INJECTION 25e-18
set figures [read_figures [run_model $folder $root $known] model_step {reset_level settled}]
check "charge left on sum moves out by minus Q over Cf" {abs([dict get $figures settled] - 0.6011) < 2e-6}
fails "a parameter the model lacks" {run_model $folder $root {NOTHING 1}} "the model does not compile*NOTHING*"

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
