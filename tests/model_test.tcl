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

# run the model's drift and decision noise on a known channel
# At code 32 the untrimmed offset of 0 reads +0.25 mV, which the drift moves by +0.3 mV at -40 C
# and by -0.6 mV at 125 C, half of each at -6.5 C and 76 C.
puts "test model: drift and decision noise"
set image [file join $folder channel_tb.vvp]
set sources [list [file join $root model ortrim_channel.sv] [file join $here ortrim_channel_tb.sv]]
if {[catch {exec iverilog -g2012 -o $image {*}$sources 2>@1} message]} {
    error "the channel testbench does not compile: $message"
}
set log [exec vvp -n $image]
set drift {}
foreach {all temperature value} [regexp -all -inline -line {^drift (\S+) (\S+)$} $log] {
    dict set drift $temperature $value
}
foreach {temperature expected} {-40.0 0.55e-3 -6.5 0.40e-3 27.0 0.25e-3 76.0 -0.05e-3 125.0 -0.35e-3} {
    check "offset at $temperature C" {[dict exists $drift $temperature] && abs([dict get $drift $temperature] - $expected) < 1e-9}
}

# The first two splitmix64 numbers from state 0 are 0xe220a8397b1dcdaf and 0x6e789e6aa1b965f4.
set first [expr {double(0xe220a8397b1dcdaf >> 11) / 2**53}]
set second [expr {double(0x6e789e6aa1b965f4 >> 11) / 2**53}]
set normal [expr {sqrt(-2.0 * log(1.0 - $first)) * cos(2 * acos(-1) * $second)}]
check "first draw printed" {[regexp -line {^first (\S+) (\S+)$} $log -> drawn implied]}
check "first draw is the Box-Muller number of splitmix64" {abs($drawn - 1e-3 * $normal) < 1e-12}
check "the phase integrates offset plus the draw" {abs($implied - $drawn) < 1e-9}
check "noise statistics printed" {[regexp -line {^noise (\S+) (\S+)$} $log -> mean rms]}
check "mean of 2000 draws near zero" {abs($mean) < 0.1e-3}
check "rms of 2000 draws near 1 mV" {abs($rms - 1e-3) < 0.05e-3}
if {[catch {exec iverilog -g2012 -Portrim_channel_tb.DECISION_NOISE=0 -o $image {*}$sources 2>@1} message]} {
    error "the channel testbench does not compile: $message"
}
set log [exec vvp -n $image]
check "no noise without DECISION_NOISE" {[regexp -line {^first (\S+) (\S+)$} $log -> drawn implied] && $drawn == 0 && abs($implied) < 1e-10}

# copy the latch's input pair from a netlist
puts "test model: copying the latch's input pair"
set handle [open [file join $here cases model_latch.spice]]
set netlist [read $handle]
close $handle
set pair [latch_pair $netlist]
set names [lmap line [lrange [split $pair \n] 1 end-1] {lindex $line 0}]
check "tail and both inputs kept" {$names eq {XMtail XM1 XM2}}
check "continuation lines joined" {[string match "*w=8  nf=4*" $pair] || [string match "*w=8 nf=4*" $pair]}
check "ports of the copy" {[lindex [split $pair \n] 0] eq ".subckt ortrim_strongarm_pair vdd vss inp inn clki fp fn"}
fails "no latch in the netlist" {latch_pair [string map {ortrim_strongarm ortrim_latch} $netlist]} "no subcircuit ortrim_strongarm*"
fails "no tail device" {latch_pair [string map {"XMtail tail clki" "XMtail tail2 clki"} $netlist]} "*gate on clki*"

# read a spectrum that ngspice's wrdata wrote
puts "test model: reading noise spectra"
set handle [open [file join $here cases model_noise.txt]]
set text [read $handle]
close $handle
set spectrum [read_spectrum $text]
check "three points" {[llength $spectrum] == 3}
check "input noise of the first point" {[lindex $spectrum 0 1] == 6.1363522215e-06}
check "output noise of the last point" {[lindex $spectrum 2 2] == 1.4310000000e-01}
fails "garbled spectrum" {read_spectrum [string map {6.0772225493e-06 6.07x2e-06} $text]} "spectrum line not understood*"
fails "short spectrum line" {read_spectrum "$text 1.1 2e-6\n"} "spectrum line not understood*"
fails "one point" {read_spectrum [lindex [split $text \n] 0]} "spectrum has 1 points"

# average a flat density over a window
# A flat 10 nV per root Hz averaged over 1 us has a variance of 1e-16 / (2 us), 7.07 uV rms;
# the grid stops at 100 MHz, which leaves out 0.1 % of the variance.
puts "test model: windowed noise"
set flat {}
for {set index 0} {$index <= 10000} {incr index} {
    lappend flat [list [expr {$index * 1e4}] 10e-9 0]
}
set rms [window_noise $flat 1e-6]
check "flat density over 1 us" {abs($rms - 7.0711e-6 * sqrt(0.999)) < 0.01e-6}
check "a window twice as long" {abs([window_noise $flat 2e-6] / $rms - sqrt(0.5)) < 0.01}
fails "falling frequencies" {window_noise [lreverse $flat] 1e-6} "*do not rise*"

# refer the latch's noise to the input through the integration gain
# GM T / (LOAD + CF) = 1.3e-4 * 1.75e-6 / 1.75e-12 = 130, so 1.3 mV at the latch is 10 uV.
set known {GM 1.3e-4 LOAD 1.5e-12 CF 0.25e-12}
check "latch divided by the integration gain" {abs([decision_noise 30e-6 1.3e-3 $known 1.75e-6] - sqrt(1e-9)) < 1e-12}
check "OTA alone" {abs([decision_noise 30e-6 0 $known 1.75e-6] - 30e-6) < 1e-15}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
