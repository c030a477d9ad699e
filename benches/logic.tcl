#!/usr/bin/env tclsh
# Logic bench of the trim search

set root [file dirname [file dirname [file normalize [info script]]]]

# read the figure from the last line of a testbench log
proc read_figure {log name} {
    set lines [split [string trimright $log "\r\n"] \n]
    set last [string trimright [lindex $lines end] \r]
    if {$last eq ""} {
        error "$name: the testbench printed nothing"
    }
    if {![regexp "^$name = (\[0-9\]+)\$" $last -> value]} {
        error "$name: the last line is not '$name = N': $last"
    }
    set value [scan $value %d]
    if {$value == 0 && [lsearch -regexp $lines {^FAIL:}] >= 0} {
        error "$name: the testbench printed FAIL lines and a zero"
    }
    return $value
}

# start compiling one testbench
proc start_compile {image sources defines} {
    puts stderr "logic: compiling [file tail [lindex $sources end]]"
    return [open |[list iverilog -g2012 {*}$defines -o $image {*}$sources 2>@1] r]
}

# wait for a compilation to end
proc finish_compile {pipe sources} {
    set message [read $pipe]
    if {[catch {close $pipe} status]} {
        if {$message eq ""} {
            set message $status
        }
        # keep the head of the message, as a wrong netlist gives an error for every instance
        set lines [split [string trimright $message] \n]
        if {[llength $lines] > 20} {
            set message "[join [lrange $lines 0 19] \n]\n([expr {[llength $lines] - 20}] more lines)"
        }
        error "[file tail [lindex $sources end]] does not compile: $message"
    }
}

# compile one testbench
proc compile_bench {image sources defines} {
    finish_compile [start_compile $image $sources $defines] $sources
}

# start one testbench
proc start_bench {image} {
    puts stderr "logic: running [file rootname [file tail $image]]"
    return [open |[list vvp -n $image 2>@1] r]
}

# read a started testbench to its end, pass its lines on as progress and keep its log
proc finish_bench {pipe image log_path name} {
    set bench [file rootname [file tail $image]]
    set log ""
    while {[gets $pipe line] >= 0} {
        puts stderr "$bench: $line"
        append log $line \n
    }
    set stopped [catch {close $pipe} message]
    set handle [open $log_path w]
    puts -nonewline $handle $log
    close $handle
    if {$stopped} {
        error "$bench stopped with an error: $message"
    }
    return [read_figure $log $name]
}

# run one testbench, pass its lines on as progress and keep its log
proc run_bench {image log_path name} {
    return [finish_bench [start_bench $image] $image $log_path $name]
}

# compile and run both testbenches, on the RTL or on a gate-level netlist
proc main {arguments} {
    global root env
    if {[llength $arguments] > 1} {
        error "usage: tclsh benches/logic.tcl ?netlist?"
    }

    set defines {}
    if {[llength $arguments] == 1} {
        set netlist [file normalize [lindex $arguments 0]]
        if {![file readable $netlist]} {
            error "cannot read the netlist $netlist"
        }
        if {![info exists env(PDK_ROOT)]} {
            error "PDK_ROOT is not set, so the cell models cannot be found"
        }
        set models [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd verilog]
        set design [list [file join $models primitives.v] [file join $models sky130_fd_sc_hd.v] $netlist]
        foreach path $design {
            if {![file readable $path]} {
                error "cannot read $path"
            }
        }
        set defines {-DFUNCTIONAL -DUNIT_DELAY=#1}
    } else {
        set design [list [file join $root rtl ortrim_cal.sv]]
    }

    if {[info exists env(SIGNOFF_DIR)]} {
        set directory $env(SIGNOFF_DIR)
    } else {
        set directory [file join $root build logic]
    }
    file mkdir $directory

    set model [file join $root model ortrim_channel.sv]
    set logic_bench [file join $root tests ortrim_logic_tb.sv]
    set track_bench [file join $root tests ortrim_track_tb.sv]
    set reset_bench [file join $root tests ortrim_reset_tb.sv]

    # The search's four sets run as two copies side by side, each with half the instances, which
    # halves the time of a netlist's run; the flow that calls it has two threads.
    set halves {}
    set compiles {}
    set sources [list {*}$design $model $logic_bench]
    foreach {first last} {0 1 2 3} {
        set image [file join $directory ortrim_logic_tb_$first$last.vvp]
        lappend compiles [start_compile $image $sources \
            [list {*}$defines -Portrim_logic_tb.FIRST_SET=$first -Portrim_logic_tb.LAST_SET=$last]]
        lappend halves $image
    }
    foreach pipe $compiles {
        finish_compile $pipe $sources
    }
    set track_image [file join $directory ortrim_track_tb.vvp]
    set reset_image [file join $directory ortrim_reset_tb.vvp]
    compile_bench $track_image [list {*}$design $model $track_bench] $defines
    compile_bench $reset_image [list {*}$design $reset_bench] $defines

    # the search's and the tracking's failures count together
    set pipes {}
    foreach image $halves {
        lappend pipes [start_bench $image]
    }
    set failures 0
    foreach pipe $pipes image $halves {
        incr failures [finish_bench $pipe $image [file rootname $image].log failures]
    }
    incr failures [run_bench $track_image [file join $directory ortrim_track_tb.log] failures]
    set unknown [run_bench $reset_image [file join $directory ortrim_reset_tb.log] unknown_outputs]

    # remove the images, which take about 0.2 GB from the RTL and 2 GB from a netlist
    file delete {*}$halves $track_image $reset_image

    puts "failures = $failures"
    puts "unknown_outputs = $unknown"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {main $argv} message]} {
        puts stderr "logic: $message"
        exit 1
    }
}
