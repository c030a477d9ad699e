#!/usr/bin/env tclsh
# Booster bench tests

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches booster.tcl]

source [file join $root tests check.tcl]

# open the boosters of a known netlist
set handle [open [file join $root tests cases booster_ota.spice]]
set netlist [read $handle]
close $handle
puts "test booster: opening a known netlist"
set opened [open_boosters $netlist]
set lines [split $opened \n]
check "ports appended" {[lindex $lines 0] eq ".subckt ortrim_ota_open vdd vss inp inn out trimp trimn ncrs ncas pcas pcrs pgate pgate_load ngate ngate_load"}
check "both cascode gates on pgate moved" {[llength [lsearch -all $lines "* pgate_load trimn vdd *"]] == 2}
check "continuation kept" {[lsearch $lines "XMpcn out pgate_load trimn vdd * nf=9"] >= 0}
check "ngate moved" {[lsearch $lines "XMncn out ngate_load sinkn vss *"] >= 0}
check "booster drain stays on pgate" {[lsearch $lines "XMbpb pgate trimn bptail vss *"] >= 0}
check "wire capacitance stays on pgate" {[lsearch $lines "C3 pgate vss 1.5f"] >= 0}
check "other subcircuits left out" {[string first "R1 a b" $opened] < 0}
check "ends renamed" {[lindex $lines end] eq ".ends ortrim_ota_open"}

# refuse netlists that cannot be opened
puts "test booster: refusing bad netlists"
fails "missing subcircuit" {open_boosters ".subckt other a b\n.ends"} "no subcircuit ortrim_ota*"
fails "missing ends" {open_boosters ".subckt ortrim_ota a b\nXM1 a pgate b b sky130_fd_pr__nfet_01v8 w=1"} "*no .ends*"
fails "garbled device line" {open_boosters ".subckt ortrim_ota a b\nXM1 a pgate sky130_fd_pr__nfet_01v8 w=1\n.ends"} "device line without*"
fails "no gate on ngate" {open_boosters ".subckt ortrim_ota a b\nXM1 a pgate b b sky130_fd_pr__nfet_01v8 w=1\n.ends"} "no device gate on ngate*"

# read figures from a log
puts "test booster: reading figures"
set log "Note: x\nbooster_figure pm_pbooster_deg 85.97\nbooster_figure ugf_pbooster_mhz 3.48943E+06\n"
set figures [read_figures $log booster_figure {pm_pbooster_deg ugf_pbooster_mhz}]
check "known figure" {[dict get $figures pm_pbooster_deg] == 85.97}
check "exponent kept" {[dict get $figures ugf_pbooster_mhz] == 3.48943e6}
fails "missing figure" {read_figures $log booster_figure {pm_nbooster_deg}} "figure pm_nbooster_deg missing*"
fails "empty figure" {read_figures "booster_figure pm_nbooster_deg \n" booster_figure {pm_nbooster_deg}} "figure pm_nbooster_deg missing*"
fails "not a number" {read_figures "booster_figure pm_nbooster_deg NaN\n" booster_figure {pm_nbooster_deg}} "*not a number*"
fails "garbled figure" {read_figures "booster_figure pm_nbooster_deg nan(0x1)\n" booster_figure {pm_nbooster_deg}} "*not a number*"

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
