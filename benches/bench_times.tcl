#!/usr/bin/env tclsh
# Processor time of each bench in a sign-off run

# Each simulation runs on one thread in a folder of its own, from its command file
# (run.log.cmd) to the last line of its log (run.log), so the sum of those spans is
# the processor time of a bench as long as no run waits for a core; on a machine with
# fewer cores than parallel runs it is more. A command bench (model, logic, flow, booster)
# is counted from command.log.cmd to command.log in the same way, though the flow runs
# OpenROAD on two threads, so its processor time can be up to twice its span. A fault is
# counted from its patch, its build and the runs in its own copy; the run.log of the
# fault's folder spans those runs as they were made in parallel, so it is left out.

# the logs that each span one run: NAME.log.cmd to NAME.log
set run_logs {run command}

# pair each NAME.log.cmd in a folder, of the names given, with its NAME.log
proc folder_spans {folder names} {
    set spans {}
    foreach name $names {
        set cmd [file join $folder $name.log.cmd]
        if {[file exists $cmd]} {
            lappend spans [list $cmd [file join $folder $name.log]]
        }
    }
    return $spans
}

# list every run of a bench folder as a pair of command file and log
proc bench_spans {folder} {
    set spans [folder_spans $folder $::run_logs]
    foreach child [lsort [glob -nocomplain -type d -directory $folder *]] {
        lappend spans {*}[bench_spans $child]
    }
    return $spans
}

# list the runs of a fault: its patch and build, then the runs in its copy
proc fault_spans {folder} {
    set spans [folder_spans $folder {patch build}]
    set copy [file join $folder run spec]
    if {[file isdirectory $copy]} {
        lappend spans {*}[bench_spans $copy]
    }
    return $spans
}

# pair each run with its bench, or with its fault
proc collect {folder} {
    set runs {}
    foreach bench [lsort [glob -nocomplain -type d -directory [file join $folder spec] *]] {
        foreach span [bench_spans $bench] {
            lappend runs [list [file tail $bench] {*}$span]
        }
    }
    foreach fault [lsort [glob -nocomplain -type d -directory [file join $folder faults] *]] {
        foreach span [fault_spans $fault] {
            lappend runs [list "fault [file tail $fault]" {*}$span]
        }
    }
    return $runs
}

# sum the run spans of each bench in one sign-off folder
proc bench_times {folder} {
    if {![file isdirectory [file join $folder spec]]} {
        error "$folder holds no sign-off run (no spec folder)"
    }
    set totals [dict create]
    foreach run [collect $folder] {
        lassign $run bench cmd log
        if {![file exists $log]} {
            error "[file dirname $log] has no [file tail $log], so the run did not finish"
        }
        set span [expr {[file mtime $log] - [file mtime $cmd]}]
        if {$span < 0} {
            error "[file dirname $log] ended before it started"
        }
        dict update totals $bench entry {
            if {![info exists entry]} { set entry {0 0} }
            lassign $entry count seconds
            set entry [list [incr count] [expr {$seconds + $span}]]
        }
    }
    if {[dict size $totals] == 0} {
        error "$folder holds no runs"
    }
    return $totals
}

# print one line a bench, the largest first, then the total
proc report {folder totals} {
    set rows {}
    set all 0
    dict for {bench entry} $totals {
        lassign $entry count seconds
        lappend rows [list $bench $count $seconds]
        incr all $seconds
    }
    puts "bench_times: [file tail $folder] (sums of run spans, one thread a run)"
    foreach row [lsort -integer -decreasing -index 2 $rows] {
        lassign $row bench count seconds
        puts [format "  %-28s %4d runs %7.1f processor minutes" $bench $count [expr {$seconds / 60.0}]]
    }
    puts [format "  %-28s %9s %7.1f processor minutes" total "" [expr {$all / 60.0}]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {$argc == 0} {
        puts stderr "usage: tclsh benches/bench_times.tcl SIGNOFF_FOLDER ..."
        exit 2
    }
    foreach folder $argv {
        if {[catch {report $folder [bench_times $folder]} message]} {
            puts stderr "bench_times: $message"
            exit 1
        }
    }
}
