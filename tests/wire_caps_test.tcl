#!/usr/bin/env tclsh
# Wiring capacitance tests

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root benches wire_caps.tcl]
source $script

source [file join $root tests check.tcl]

proc femtofarads {totals net} {
    return [expr {[dict get $totals $net] * 1e15}]
}

proc near {value expected} {
    return [expr {abs($value - $expected) < 1e-6}]
}

# read values with each scale
puts "test wire_caps: reading values"
check "femto" {[near [expr {[spice_value 10f] * 1e15}] 10]}
check "atto" {[near [expr {[spice_value 2000a] * 1e15}] 2]}
check "pico" {[near [expr {[spice_value 0.5p] * 1e15}] 500]}
check "exponent" {[near [expr {[spice_value 2.6081e-13] * 1e15}] 260.81]}
check "unit letters ignored" {[near [expr {[spice_value 3fF] * 1e15}] 3]}
check "mega is not milli" {[spice_value 1meg] == 1e6}
fails "garbled value" {spice_value f10} "not a value*"

# sum a known netlist
set case [file join $root tests cases wire_caps.spice]
puts "test wire_caps: summing a known netlist"
set totals [wire_caps $case {a b c vss}]
check "a with its own capacitor once" {[near [femtofarads $totals a] 512.5]}
check "b across a continuation line" {[near [femtofarads $totals b] 504]}
check "c named in capitals" {[near [femtofarads $totals c] 6.5]}
check "comments and other devices left out" {[near [femtofarads $totals vss] 15]}

# refuse what cannot be measured
puts "test wire_caps: refusing bad input"
fails "missing file" {wire_caps [file join $root tests cases no_such.spice] {a}} "no netlist*"
fails "missing net" {wire_caps $case {a trimp}} "no capacitor touches trimp*"
fails "capacitor without a value" {sum_caps "C1 a b\n" {a}} "capacitor without a value*"

# run it as a command
puts "test wire_caps: running the command"
set output [exec tclsh $script $case a c]
check "command prints each net" {[string match "*a = 512.5 fF*c = 6.5 fF*" $output]}
check "command fails on a missing net" {[catch {exec tclsh $script $case d 2>@1}]}
check "command fails on a missing file" {[catch {exec tclsh $script no_such.spice a 2>@1}]}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
