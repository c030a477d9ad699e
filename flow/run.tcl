#!/usr/bin/env tclsh
# Trim search through OpenROAD-flow-scripts

package require json

set flow_dir [file dirname [file normalize [info script]]]
set project_dir [file dirname $flow_dir]
set build_dir [file join $project_dir build flow]
set corners {slow fast}

proc progress {message} {
    puts stderr "flow: $message"
}

proc read_text {path} {
    if {![file isfile $path]} {
        error "$path is missing"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# check that a figure is a plain decimal number
proc number {name value} {
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
        error "$name is not a number: '$value'"
    }
    return [expr {double($value)}]
}

# read the lines 'slack CORNER setup|hold NS' that flow/slack.tcl prints
proc read_slacks {text corners} {
    set slacks {}
    foreach line [split $text \n] {
        if {![string match "slack *" $line]} continue
        if {![regexp {^slack (\S+) (setup|hold) (\S+)\s*$} $line -> corner check value]} {
            error "garbled slack line: '$line'"
        }
        set value [number "$check slack at $corner" $value]
        # OpenSTA gives about 1e30 where no path ends
        if {abs($value) >= 1e6} {
            error "no $check path was timed at $corner"
        }
        dict set slacks $corner $check $value
    }
    foreach corner $corners {
        foreach check {setup hold} {
            if {![dict exists $slacks $corner $check]} {
                error "no $check slack for the $corner corner"
            }
        }
    }
    return $slacks
}

# take the least slack of each check over the corners
proc worst_slacks {slacks} {
    if {![dict size $slacks]} {
        error "no corner was timed"
    }
    set worst {}
    dict for {corner checks} $slacks {
        dict for {check value} $checks {
            if {![dict exists $worst $check] || $value < [dict get $worst $check]} {
                dict set worst $check $value
            }
        }
    }
    return $worst
}

# add up routing and antenna violations from the detailed router's metrics
proc read_violations {text} {
    if {[catch {json::json2dict $text} metrics] || [catch {dict size $metrics}]} {
        error "route metrics are not JSON"
    }
    set total 0
    foreach key {detailedroute__route__drc_errors detailedroute__antenna__violating__nets} {
        if {![dict exists $metrics $key]} {
            error "route metrics have no $key"
        }
        set count [dict get $metrics $key]
        if {![string is entier -strict $count] || $count < 0} {
            error "$key is not a count: '$count'"
        }
        incr total $count
    }
    return $total
}

# read the count that the logic bench prints as 'failures = N'
proc read_failures {text} {
    set lines [regexp -all -inline -line {^failures = .*$} $text]
    if {![llength $lines]} {
        error "the logic bench printed no failure count"
    }
    if {[llength $lines] > 1} {
        error "the logic bench printed [llength $lines] failure counts"
    }
    if {![regexp {^failures = ([0-9]+)\s*$} [lindex $lines 0] -> count]} {
        error "garbled failure count: '[lindex $lines 0]'"
    }
    return $count
}

proc results_dir {} {
    return [file join $::build_dir results sky130hd ortrim_cal base]
}

# path of the routed netlist, for gate-level simulation
proc final_netlist {} {
    set path [file join [results_dir] 6_final.v]
    if {![file isfile $path]} {
        error "the flow left no final netlist at $path"
    }
    return $path
}

# run a target of the stock flow in build/flow
proc make_flow {log args} {
    set command [list make -C $::build_dir -f [file join $::env(FLOW_HOME) Makefile] \
        DESIGN_CONFIG=[file join $::flow_dir config.mk] WORK_HOME=$::build_dir {*}$args]
    if {[catch {exec {*}$command >& $log}]} {
        set tail [lrange [split [string trimright [read_text $log]] \n] end-20 end]
        set target [expr {[llength $args] ? "make [lindex $args 0]" : "the flow"}]
        error "$target stopped, see $log:\n[join $tail \n]"
    }
}

# run the logic bench on the routed netlist with the kit's cell models
# benches/logic.tcl compiles the cell models with the netlist and prints 'failures = N' on stdout.
proc gate_failures {netlist} {
    set bench [file join $::project_dir benches logic.tcl]
    if {[catch {exec tclsh $bench $netlist 2>@ stderr} output]} {
        error "the logic bench stopped on $netlist: $output"
    }
    return [read_failures $output]
}

proc check_setup {} {
    if {![info exists ::env(FLOW_HOME)] || $::env(FLOW_HOME) eq ""} {
        error "FLOW_HOME is not set; point it at OpenROAD-flow-scripts' flow folder"
    }
    if {![file isfile [file join $::env(FLOW_HOME) Makefile]]} {
        error "FLOW_HOME ($::env(FLOW_HOME)) has no Makefile"
    }
    if {![info exists ::env(PDK_ROOT)] || ![file isdirectory [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib]]} {
        error "PDK_ROOT is not set or holds no sky130_fd_sc_hd Liberty"
    }
    foreach tool {make yosys openroad klayout iverilog vvp} {
        if {[auto_execok $tool] eq ""} {
            error "$tool is not on PATH"
        }
    }
}

proc main {} {
    check_setup
    # Yosys's abc can hang with a long TMPDIR.
    set ::env(TMPDIR) /tmp
    if {![info exists ::env(NUM_CORES)]} {
        set ::env(NUM_CORES) 2
    }

    # Build from a clean folder
    file delete -force $::build_dir
    file mkdir $::build_dir
    progress "running the flow on $::env(NUM_CORES) cores, log in build/flow/flow.log"
    set start [clock seconds]
    make_flow [file join $::build_dir flow.log]
    progress "flow finished in [expr {[clock seconds] - $start}] s"
    final_netlist

    # Time each corner alone
    # Slack is read from one openroad session for each corner on 6_final.odb and 6_final.spef
    # (flow/slack.tcl), as sign-off loads corners, and the violations from 5_2_route.json.
    set text ""
    foreach corner $::corners {
        progress "timing the final layout at the $corner corner"
        set ::env(SLACK_CORNER) $corner
        set log [file join $::build_dir slack_$corner.log]
        make_flow $log run RUN_SCRIPT=[file join $::flow_dir slack.tcl] RUN_LOG_NAME_STEM=slack_$corner
        append text [read_text $log]
    }
    set worst [worst_slacks [read_slacks $text $::corners]]

    set route [file join $::build_dir logs sky130hd ortrim_cal base 5_2_route.json]
    set violations [read_violations [read_text $route]]

    # Simulate the routed netlist
    progress "running the logic bench on [final_netlist]"
    set start [clock seconds]
    set failures [gate_failures [final_netlist]]
    progress "logic bench finished in [expr {[clock seconds] - $start}] s"

    puts "setup_slack_ns = [dict get $worst setup]"
    puts "hold_slack_ns = [dict get $worst hold]"
    puts "violations = $violations"
    puts "gate_failures = $failures"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch main message]} {
        puts stderr "flow: $message"
        exit 1
    }
}
