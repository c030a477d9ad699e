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

# compile one testbench
proc compile_bench {image sources defines} {
    puts stderr "logic: compiling [file tail [lindex $sources end]]"
    if {[catch {exec iverilog -g2012 {*}$defines -o $image {*}$sources 2>@1} message]} {
        # keep the head of the message, as a wrong netlist gives an error for every instance
        set lines [split $message \n]
        if {[llength $lines] > 20} {
            set message "[join [lrange $lines 0 19] \n]\n([expr {[llength $lines] - 20}] more lines)"
        }
        error "[file tail [lindex $sources end]] does not compile: $message"
    }
}

# run one testbench, pass its lines on as progress and keep its log
proc run_bench {image log_path name} {
    set bench [file rootname [file tail $image]]
    puts stderr "logic: running $bench"
    set pipe [open |[list vvp -n $image 2>@1] r]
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

    set logic_image [file join $directory ortrim_logic_tb.vvp]
    set track_image [file join $directory ortrim_track_tb.vvp]
    set reset_image [file join $directory ortrim_reset_tb.vvp]
    compile_bench $logic_image [list {*}$design $model $logic_bench] $defines
    compile_bench $track_image [list {*}$design $model $track_bench] $defines
    compile_bench $reset_image [list {*}$design $reset_bench] $defines

    # the search's and the tracking's failures count together
    set failures [run_bench $logic_image [file join $directory ortrim_logic_tb.log] failures]
    incr failures [run_bench $track_image [file join $directory ortrim_track_tb.log] failures]
    set unknown [run_bench $reset_image [file join $directory ortrim_reset_tb.log] unknown_outputs]

    # remove the images, which take about 0.2 GB from the RTL and 0.8 GB from a netlist
    file delete $logic_image $track_image $reset_image

    puts "failures = $failures"
    puts "unknown_outputs = $unknown"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {main $argv} message]} {
        puts stderr "logic: $message"
        exit 1
    }
}
