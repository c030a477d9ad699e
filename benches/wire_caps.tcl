#!/usr/bin/env tclsh
# Wiring capacitance per net

source [file join [file dirname [file normalize [info script]]] netlist.tcl]

# read a SPICE value with its scale letter
# Letters after the scale are ignored, as in SPICE, so 3fF reads as 3f.
proc spice_value {text} {
    set scales {a 1e-18 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9 t 1e12}
    set number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?}
    if {![regexp "^($number)(meg|\[afpnumkgt\])?\[a-z\]*\$" [string tolower $text] -> mantissa scale]} {
        error "not a value: $text"
    }
    if {$scale eq ""} { return [expr {double($mantissa)}] }
    return [expr {$mantissa * [dict get $scales $scale]}]
}

# sum the capacitors that touch each net, in farads
# A capacitor with both ends on one net counts once.
proc sum_caps {text nets} {
    set totals [dict create]
    set touched [dict create]
    foreach net $nets { dict set totals [string tolower $net] 0.0 }

    foreach line [join_lines $text] {
        if {![regexp -nocase {^c} $line]} { continue }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] < 4} { error "capacitor without a value: $line" }
        lassign $fields name first second value
        set farads [spice_value $value]
        foreach net [lsort -unique [list [string tolower $first] [string tolower $second]]] {
            if {[dict exists $totals $net]} {
                dict set totals $net [expr {[dict get $totals $net] + $farads}]
                dict set touched $net 1
            }
        }
    }

    foreach net [dict keys $totals] {
        if {![dict exists $touched $net]} { error "no capacitor touches $net" }
    }
    return $totals
}

proc wire_caps {path nets} {
    if {![file isfile $path]} { error "no netlist $path" }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return [sum_caps $text $nets]
}

# print each net in fF
proc main {arguments} {
    if {[llength $arguments] < 2} { error "usage: wire_caps.tcl NETLIST NET ..." }
    set nets [lrange $arguments 1 end]
    puts "wire_caps: reading [lindex $arguments 0]"
    set totals [wire_caps [lindex $arguments 0] $nets]
    foreach net $nets {
        puts [format "%s = %.1f fF" $net [expr {[dict get $totals [string tolower $net]] * 1e15}]]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {main $argv} message]} {
        puts stderr "wire_caps: $message"
        exit 1
    }
}
