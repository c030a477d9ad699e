#!/usr/bin/env tclsh
# Ortrim calibration and tracking records on the model

# The model bench gives parameter_names, parameter_overrides and the netlist procedures.
source [file join [file dirname [file dirname [file normalize [info script]]]] benches model.tcl]

set corners {tt_027C_1v80 ss_n40C_1v62 ss_125C_1v62 ff_125C_1v98}
set draws 2000
set seed 1
set limit_mv 1.0

# long records on Verilator, in batches of columns
set batch 250
set aim_mv 0.6
set warmup_start -40.0
set warmup_end 125.0
set stable_frames 10000
set drift_corner tt_027C_1v80
set drift_seed 3

# read the two three-sigma bounds of trim_range at a corner, in units of the half range
proc read_trim_bounds {text corner} {
    set bounds {}
    foreach line [split $text \n] {
        if {![string match "trim_range,*" $line]} {
            continue
        }
        if {![regexp {^trim_range,"([^,"]+), 3sigma of \d+ samples",([^,]*),} $line -> where value]} {
            error "trim_range line not understood: $line"
        }
        if {$where ne $corner} {
            continue
        }
        if {![string is double -strict $value]} {
            error "trim_range at $corner is not a number: $value"
        }
        lappend bounds $value
    }
    if {[llength $bounds] != 2} {
        error "trim_range at $corner has [llength $bounds] bounds, not 2"
    }
    return [lsort -real $bounds]
}

# draw normal numbers with a fixed seed, by the Box-Muller method
proc draw_normal {count mean sigma seed} {
    expr {srand($seed)}
    set values {}
    while {[llength $values] < $count} {
        set radius [expr {sqrt(-2.0 * log(1.0 - rand()))}]
        set angle [expr {2.0 * acos(-1) * rand()}]
        lappend values [expr {$mean + $sigma * $radius * cos($angle)}]
        lappend values [expr {$mean + $sigma * $radius * sin($angle)}]
    }
    return [lrange $values 0 [expr {$count - 1}]]
}

# temperature of a corner from its name, such as ss_n40C_1v62
proc corner_temperature {corner} {
    if {![regexp {^[a-z]+_(n?)(\d+)C_\d+v\d+$} $corner -> sign degrees]} {
        error "no temperature in the corner name $corner"
    }
    set degrees [scan $degrees %d]
    return [expr {$sign eq "n" ? -$degrees : $degrees}]
}

# read the drift bench's signed changes, in mV, from each sample's log under a run's spec/drift
proc read_drift_samples {folder corner} {
    set runs {}
    foreach path [glob -nocomplain -type d [file join $folder ${corner}_sample_*]] {
        if {![regexp {_sample_(\d+)$} $path -> sample]} {
            continue
        }
        lappend runs [list [scan $sample %d] $path]
    }
    if {[llength $runs] == 0} {
        error "no drift samples at $corner in $folder"
    }
    set samples {}
    foreach run [lsort -integer -index 0 $runs] {
        lassign $run sample path
        set log [file join $path run.log]
        if {![file readable $log]} {
            error "drift sample $sample has no run.log"
        }
        set handle [open $log]
        set text [read $handle]
        close $handle
        set values {}
        foreach name {drift_cold_mv drift_hot_mv} {
            set found [regexp -all -inline -line "^$name = (\\S+)\$" $text]
            if {[llength $found] != 2} {
                error "drift sample $sample prints $name [expr {[llength $found] / 2}] times, not once"
            }
            set value [lindex $found 1]
            if {![string is double -strict $value] || [string match -nocase *n* $value]} {
                error "drift sample $sample: $name is not a number: $value"
            }
            lappend values $value
        }
        lappend samples $values
    }
    return $samples
}

# mean, sigma and correlation of the cold and hot changes
proc drift_statistics {samples} {
    set count [llength $samples]
    if {$count < 2} {
        error "$count drift samples, at least 2 are needed"
    }
    set mean_cold 0.0
    set mean_hot 0.0
    foreach sample $samples {
        lassign $sample cold hot
        set mean_cold [expr {$mean_cold + $cold / $count}]
        set mean_hot [expr {$mean_hot + $hot / $count}]
    }
    set cold_squares 0.0
    set hot_squares 0.0
    set products 0.0
    foreach sample $samples {
        lassign $sample cold hot
        set cold_squares [expr {$cold_squares + ($cold - $mean_cold) ** 2}]
        set hot_squares [expr {$hot_squares + ($hot - $mean_hot) ** 2}]
        set products [expr {$products + ($cold - $mean_cold) * ($hot - $mean_hot)}]
    }
    if {$cold_squares == 0 || $hot_squares == 0} {
        error "the drift samples do not vary"
    }
    return [dict create count $count mean_cold $mean_cold mean_hot $mean_hot \
        sigma_cold [expr {sqrt($cold_squares / ($count - 1))}] \
        sigma_hot [expr {sqrt($hot_squares / ($count - 1))}] \
        correlation [expr {$products / sqrt($cold_squares * $hot_squares)}]]
}

# draw correlated cold and hot changes from their statistics
proc draw_drifts {count statistics seed} {
    foreach name {mean_cold mean_hot sigma_cold sigma_hot correlation} {
        set $name [dict get $statistics $name]
    }
    set first [draw_normal $count 0.0 1.0 $seed]
    set second [draw_normal $count 0.0 1.0 [expr {$seed + 1000}]]
    set drifts {}
    foreach a $first b $second {
        lappend drifts [list [expr {$mean_cold + $sigma_cold * $a}] \
            [expr {$mean_hot + $sigma_hot * ($correlation * $a + sqrt(max(0.0, 1.0 - $correlation ** 2)) * $b)}]]
    }
    return $drifts
}

# read the column lines of a tracking record and the length of its checks
proc read_tracking {log record count} {
    set columns {}
    set check_cycles {}
    foreach line [split $log \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] eq "$record:" && [regexp {each check took (\d+) cycles} $line -> cycles]} {
            set check_cycles $cycles
        }
        if {[lindex $words 0] ne $record} {
            continue
        }
        if {[llength $words] != 11} {
            error "$record line not understood: $line"
        }
        foreach word [lrange $words 1 end] {
            if {![string is double -strict $word]} {
                error "$record line not understood: $line"
            }
        }
        lappend columns [lrange $words 1 end]
    }
    if {[llength $columns] != $count} {
        error "[llength $columns] $record lines in the log, not $count"
    }
    if {$check_cycles eq ""} {
        error "the $record log gives no check length"
    }
    return [list $columns $check_cycles]
}

# worst offset of a warm-up, the columns within the aim and those beyond the limit
proc summarize_warmup {columns aim limit} {
    set worst -1.0
    set within 0
    set failures 0
    set moves 0
    foreach record $columns {
        lassign $record column - - - - - moved - offset frame
        if {$offset > $worst} {
            set worst $offset
            set worst_column $column
            set worst_frame $frame
        }
        if {$offset <= $aim} {
            incr within
        }
        if {$offset > $limit} {
            incr failures
        }
        incr moves $moved
    }
    return [dict create worst $worst column $worst_column frame $worst_frame within $within \
        failures $failures moves $moves]
}

# code changes of a record in which the code must hold
proc summarize_stable {columns} {
    set changes 0
    set failures 0
    set worst 0.0
    foreach record $columns {
        lassign $record - - - - - - moved - offset
        incr changes $moved
        if {$moved > 0} {
            incr failures
        }
        set worst [expr {max($worst, $offset)}]
    }
    return [dict create changes $changes failures $failures worst $worst]
}

# give a testbench's top-level parameters their values, as Verilator options
proc verilator_overrides {parameters} {
    set overrides {}
    dict for {name value} $parameters {
        lappend overrides -G$name=$value
    }
    return $overrides
}

# build the tracking testbench in Verilator, on one core
proc build_tracking {folder parameters {optimize -O2}} {
    global root
    file mkdir $folder
    set sources [list [file join $root rtl ortrim_cal.sv] [file join $root model ortrim_channel.sv] \
        [file join $root model ortrim_tracking_tb.sv]]
    return [list verilator --binary --timing -j 1 -Wno-fatal -Mdir [file join $folder obj] \
        -MAKEFLAGS "OPT_FAST=$optimize OPT_SLOW=$optimize OPT_GLOBAL=$optimize" \
        -I[file join $root model] --top-module ortrim_tracking_tb {*}[verilator_overrides $parameters] \
        {*}$sources -o tracking]
}

# run a lane of commands for each name, the lanes side by side and each lane's commands in turn
# Each progress line of the testbenches (a name and a colon first) is passed on. A command that
# fails ends its lane, and the sweep stops once every lane has ended.
proc run_lanes {lanes} {
    set ::pending 0
    foreach {name commands} $lanes {
        set ::queue($name) $commands
        set ::output($name) ""
        set ::status($name) ""
        incr ::pending
        start_next $name
    }
    while {$::pending > 0} {
        vwait ::pending
    }
    set results {}
    set failed {}
    foreach {name commands} $lanes {
        if {$::status($name) ne ""} {
            lappend failed "$name: $::status($name)\n[string range $::output($name) end-1500 end]"
        }
        dict set results $name $::output($name)
    }
    if {[llength $failed] > 0} {
        error [join $failed \n]
    }
    return $results
}

proc start_next {name} {
    if {$::status($name) ne "" || [llength $::queue($name)] == 0} {
        incr ::pending -1
        return
    }
    set command [lindex $::queue($name) 0]
    set ::queue($name) [lrange $::queue($name) 1 end]
    if {[catch {open |[list {*}$command 2>@1] r} pipe]} {
        set ::status($name) $pipe
        incr ::pending -1
        return
    }
    fconfigure $pipe -blocking 0 -buffering line
    fileevent $pipe readable [list collect_output $pipe $name]
}

proc collect_output {pipe name} {
    while {[gets $pipe line] >= 0} {
        append ::output($name) $line \n
        if {[regexp {^\w+: } $line]} {
            puts "sweep $name: $line"
        }
    }
    if {[eof $pipe]} {
        fconfigure $pipe -blocking 1
        if {[catch {close $pipe} message]} {
            set ::status($name) $message
        }
        start_next $name
    }
}

# processor seconds of this process and every child it has waited for
proc processor_seconds {} {
    set handle [open /proc/self/stat]
    set fields [split [lindex [split [read $handle] )] end]]
    close $handle
    set ticks [exec getconf CLK_TCK]
    set total 0
    foreach index {12 13 14 15} {
        incr total [lindex $fields $index]
    }
    return [expr {double($total) / $ticks}]
}

# read the calibration and transfer lines that the testbench prints
proc read_records {log count} {
    set calibrations {}
    set transfer {}
    foreach line [split $log \n] {
        set words [regexp -all -inline {\S+} $line]
        switch -- [lindex $words 0] {
            calibration {
                if {[llength $words] != 6} {
                    error "calibration line not understood: $line"
                }
                foreach word [lrange $words 1 end] {
                    if {![string is double -strict $word]} {
                        error "calibration line not understood: $line"
                    }
                }
                lappend calibrations [lrange $words 1 end]
            }
            transfer {
                if {[llength $words] != 3 || ![string is double -strict [lindex $words 1]]
                    || ![string is double -strict [lindex $words 2]]} {
                    error "transfer line not understood: $line"
                }
                lappend transfer [lrange $words 1 end]
            }
        }
    }
    if {[llength $calibrations] != $count} {
        error "[llength $calibrations] calibrations in the log, not $count"
    }
    if {[llength $transfer] < 2} {
        error "no transfer in the log"
    }
    return [list $calibrations $transfer]
}

# run the testbench at one corner's parameters on a list of offsets
proc run_corner {folder parameters offsets} {
    global root
    file mkdir $folder
    set path [file join $folder offsets.txt]
    set handle [open $path w]
    puts $handle [join $offsets \n]
    close $handle

    set overrides [parameter_overrides ortrim_sweep_tb $parameters]
    set image [file join $folder sweep.vvp]
    set sources [list [file join $root rtl ortrim_cal.sv] [file join $root model ortrim_channel.sv] \
        [file join $root model ortrim_sweep_tb.sv]]
    if {[catch {exec iverilog -g2012 -I [file join $root model] -s ortrim_sweep_tb {*}$overrides -o $image {*}$sources 2>@1} message]} {
        error "the sweep testbench does not compile: $message"
    }
    if {[catch {exec vvp -n $image +offsets=$path 2>@1} log]} {
        error "the sweep testbench stopped: [string range $log end-1000 end]"
    }
    return $log
}

# write a record's rows to a CSV file in doc/sweep
proc write_rows {folder name rows} {
    set handle [open [file join $folder $name] w]
    puts $handle [join $rows \n]
    close $handle
}

# record every corner
proc main {arguments} {
    global root corners parameter_names draws seed limit_mv aim_mv warmup_start warmup_end
    global stable_frames drift_corner drift_seed batch
    set started [clock seconds]
    set label build/signoff/ortrim
    if {[llength $arguments] > 0} {
        set label [lindex $arguments 0]
    }
    set run [file join $root $label]
    set values_path [file join $run spec values.csv]
    if {![file readable $values_path]} {
        error "no sign-off figures at $values_path; run signoff first or name a run folder"
    }
    set handle [open $values_path]
    set values [read $handle]
    close $handle

    # read the drift bench's samples before any record runs
    set drift_folder [file join $run spec drift]
    set drift [drift_statistics [read_drift_samples $drift_folder $drift_corner]]
    set drift_logs [glob [file join $drift_folder ${drift_corner}_sample_* run.log]]
    set drift_date [clock format [tcl::mathfunc::max {*}[lmap path $drift_logs {file mtime $path}]] \
        -format {%Y-%m-%d %H:%M} -gmt 1]
    puts [format "sweep: drift of %d samples at %s, cold %.3f +- %.3f mV, hot %.3f +- %.3f mV, correlation %.3f" \
        [dict get $drift count] $drift_corner [dict get $drift mean_cold] [dict get $drift sigma_cold] \
        [dict get $drift mean_hot] [dict get $drift sigma_hot] [dict get $drift correlation]]
    set drifts [draw_drifts $draws $drift $drift_seed]

    set calibration_rows [list "corner,draw,untrimmed_mv,code,residual_mv,result"]
    set transfer_rows [list "corner,col_v,out_v,error_mv"]
    set summary {}
    set model_dates {}
    foreach corner $corners {
        set blocks [file join $run spec model $corner blocks.log]
        set noise_log [file join $run spec model $corner decision_noise.log]
        foreach path [list $blocks $noise_log] {
            if {![file readable $path]} {
                error "no model parameters at $path"
            }
        }
        set handle [open $blocks]
        set parameters [read_figures [read $handle] model_parameter $parameter_names]
        close $handle
        set handle [open $noise_log]
        set decision_noise($corner) [dict get [read_figures [read $handle] model_parameter DECISION_NOISE] DECISION_NOISE]
        close $handle
        lappend model_dates [file mtime $blocks]

        # The trim bench's bounds are mean plus and minus three sigma over the half range.
        lassign [read_trim_bounds $values $corner] low high
        set half_range [expr {31.5 * [dict get $parameters LSB]}]
        set mean [expr {($low + $high) / 2.0 * $half_range}]
        set sigma [expr {($high - $low) / 6.0 * $half_range}]
        dict set parameters OFFSET $mean
        set corner_parameters($corner) $parameters

        puts "sweep $corner: $draws offsets, mean [format %.3f [expr {$mean * 1e3}]] mV, sigma [format %.3f [expr {$sigma * 1e3}]] mV"
        set offsets [draw_normal $draws $mean $sigma $seed]
        set corner_offsets($corner) $offsets
        set log [run_corner [file join $root build sweep $corner] $parameters $offsets]
        lassign [read_records $log $draws] calibrations transfer

        set failures 0
        set worst 0.0
        foreach record $calibrations {
            lassign $record draw untrimmed code residual cycles
            set result pass
            if {abs($residual) > $limit_mv || $cycles < 0} {
                set result fail
                incr failures
            }
            set worst [expr {max($worst, abs($residual))}]
            lappend calibration_rows "$corner,$draw,$untrimmed,$code,$residual,$result"
        }

        # error from the straight line through the ends of the transfer
        lassign [lindex $transfer 0] col_first out_first
        lassign [lindex $transfer end] col_last out_last
        set slope [expr {($out_last - $out_first) / ($col_last - $col_first)}]
        set nonlinearity 0.0
        foreach point $transfer {
            lassign $point col out
            set error [expr {1e3 * ($out - $out_first - $slope * ($col - $col_first))}]
            set nonlinearity [expr {max($nonlinearity, abs($error))}]
            lappend transfer_rows "$corner,$col,$out,[format %.4f $error]"
        }
        lappend summary [list $corner [expr {$mean * 1e3}] [expr {$sigma * 1e3}] $worst $failures \
            [expr {-$slope}] [expr {$out_first - $out_last}] $nonlinearity]
        puts "sweep $corner: worst residual [format %.3f $worst] mV, $failures of $draws above $limit_mv mV"
    }

    # build the tracking testbench for each corner, each column with its own offset and drift
    if {$draws % $batch != 0} {
        error "$draws columns do not make whole batches of $batch"
    }
    set builds {}
    foreach corner $corners {
        set folder [file join $root build sweep $corner tracking]
        file mkdir $folder
        set handle [open [file join $folder columns.txt] w]
        foreach offset $corner_offsets($corner) pair $drifts {
            lassign $pair cold hot
            puts $handle [format "%.9e %.9e %.9e" $offset [expr {$cold * 1e-3}] [expr {$hot * 1e-3}]]
        }
        close $handle
        set parameters $corner_parameters($corner)
        dict set parameters DECISION_NOISE $decision_noise($corner)
        dict set parameters COLUMNS $batch
        puts "sweep $corner: building the tracking testbench in Verilator"
        lappend builds $corner [list [build_tracking $folder $parameters]]
    }
    run_lanes $builds

    # warm up from a calibration at the cold end, one check and one read for each degree
    set frames [expr {int($warmup_end - $warmup_start) + 1}]
    set warmups {}
    set stables {}
    foreach corner $corners {
        set folder [file join $root build sweep $corner tracking]
        set program [file join $folder obj tracking]
        set columns_file [file join $folder columns.txt]
        set warmup {}
        set stable {}
        for {set first 0} {$first < $draws} {incr first $batch} {
            lappend warmup [list $program +columns=$columns_file +first=$first +record=warmup \
                +frames=$frames +start=$warmup_start +rise=1 +seed=1]
            lappend stable [list $program +columns=$columns_file +first=$first +record=stable \
                +frames=$stable_frames +start=[corner_temperature $corner] +rise=0 +seed=2]
        }
        lappend warmups $corner $warmup
        lappend stables $corner $stable
    }
    puts "sweep: warm-up from $warmup_start C to $warmup_end C, $frames frames of $draws columns at each corner"
    set warmup_logs [run_lanes $warmups]
    puts "sweep: $stable_frames frames of $draws columns at each corner's temperature"
    set stable_logs [run_lanes $stables]

    set warmup_rows [list "corner,column,untrimmed_mv,drift_cold_mv,drift_hot_mv,start_code,end_code,moves,worst_offset_mv,worst_temperature_c,result"]
    set stable_rows [list "corner,column,untrimmed_mv,code,changes,first_change_frame,worst_offset_mv,result"]
    set warmup_summary {}
    set stable_summary {}
    foreach corner $corners {
        lassign [read_tracking [dict get $warmup_logs $corner] warmup $draws] columns check_cycles
        set result [summarize_warmup $columns $aim_mv $limit_mv]
        foreach record $columns {
            lassign $record column untrimmed cold hot start_code end_code moves - offset frame
            set temperature [expr {$frame < 0 ? "" : $warmup_start + $frame}]
            lappend warmup_rows "$corner,$column,$untrimmed,$cold,$hot,$start_code,$end_code,$moves,$offset,$temperature,[expr {$offset > $limit_mv ? "fail" : "pass"}]"
        }
        lappend warmup_summary [list $corner $result $check_cycles]
        puts [format "sweep %s: warm-up worst offset %.3f mV (column %d at %.0f C), %d of %d columns within %.1f mV, %d above %.1f mV" \
            $corner [dict get $result worst] [dict get $result column] \
            [expr {$warmup_start + [dict get $result frame]}] [dict get $result within] $draws \
            $aim_mv [dict get $result failures] $limit_mv]

        lassign [read_tracking [dict get $stable_logs $corner] stable $draws] columns -
        set result [summarize_stable $columns]
        foreach record $columns {
            lassign $record column untrimmed - - - code moves first offset
            lappend stable_rows "$corner,$column,$untrimmed,$code,$moves,[expr {$first < 0 ? "" : $first}],$offset,[expr {$moves > 0 ? "fail" : "pass"}]"
        }
        lappend stable_summary [list $corner $result]
        puts "sweep $corner: $stable_frames frames, [dict get $result changes] code changes in [dict get $result failures] columns"
    }

    # write the records
    set folder [file join $root doc sweep]
    file mkdir $folder
    write_rows $folder calibration.csv $calibration_rows
    write_rows $folder transfer.csv $transfer_rows
    write_rows $folder warmup.csv $warmup_rows
    write_rows $folder stable.csv $stable_rows

    set wall [expr {[clock seconds] - $started}]
    set processor [processor_seconds]
    set date [clock format $started -format {%Y-%m-%d %H:%M} -gmt 1]
    set model_date [clock format [tcl::mathfunc::max {*}$model_dates] -format {%Y-%m-%d %H:%M} -gmt 1]
    set handle [open [file join $folder README.md] w]
    puts $handle "# Calibration and tracking records on the model"
    puts $handle ""
    puts $handle "This file and the four CSV files beside it are written by model/sweep.tcl (`make sweep`) from the sign-off run in `$label`. Each corner's model takes its parameters, DECISION_NOISE included, from that run's model bench (logs dated up to $model_date UTC), and $draws untrimmed offsets are drawn with seed $seed from the run's trim_range mean and sigma at the corner (values.csv dated [clock format [file mtime $values_path] -format {%Y-%m-%d %H:%M} -gmt 1] UTC). Every figure here comes from the model, not from a transistor run."
    puts $handle ""
    puts $handle "## Calibration and transfer"
    puts $handle ""
    puts $handle "calibration.csv and transfer.csv are run in Icarus Verilog. A calibration fails when the residual offset read with S_rst closed exceeds $limit_mv mV or cal_done does not rise. The transfer ramps col by 0.2 V after a reset, so out falls by 0.8 V."
    puts $handle ""
    puts $handle "| Corner | Mean (mV) | Sigma (mV) | Worst residual (mV) | Failures | Gain | Output swing (V) | Nonlinearity (mV) |"
    puts $handle "|---|---|---|---|---|---|---|---|"
    foreach row $summary {
        lassign $row corner mean sigma worst failures gain swing nonlinearity
        puts $handle [format "| %s | %.3f | %.3f | %.3f | %d of %d | %.4f | %.3f | %.3f |" \
            $corner $mean $sigma $worst $failures $draws $gain $swing $nonlinearity]
    }
    puts $handle ""
    puts $handle "## Tracking"
    puts $handle ""
    puts $handle "warmup.csv and stable.csv are run in Verilator, $draws columns at each corner in batches of $batch side by side in one testbench (model/ortrim_tracking_tb.sv), with the same untrimmed offsets as the calibrations. Each column is calibrated by a search, and each frame then holds one check (a rising edge of track, which took [lindex $warmup_summary 0 2] cycles) and one read of out - vref with S_rst closed. Every integrate phase adds one normal draw of the corner's DECISION_NOISE, an estimate from .noise, to the offset. The offset's drift from 27 C is drawn for each column from a normal distribution with the mean, sigma and correlation of the [dict get $drift count] samples of the drift bench at $drift_corner in the same run (logs dated up to $drift_date UTC), with seed $drift_seed. The same drifts are used at every corner, on top of the corner's own parameters."
    puts $handle ""
    puts $handle "| Drift from 27 C | Mean (mV) | Sigma (mV) |"
    puts $handle "|---|---|---|"
    puts $handle [format "| to -40 C | %.3f | %.3f |" [dict get $drift mean_cold] [dict get $drift sigma_cold]]
    puts $handle [format "| to 125 C | %.3f | %.3f |" [dict get $drift mean_hot] [dict get $drift sigma_hot]]
    puts $handle ""
    puts $handle [format "The correlation of the two changes is %.3f." [dict get $drift correlation]]
    puts $handle ""
    puts $handle "### Warm-up"
    puts $handle ""
    puts $handle "Each column is calibrated at $warmup_start C and warmed by 1 C for each frame up to $warmup_end C ($frames frames). A column fails when its offset exceeds $limit_mv mV in any frame, and the aim is $aim_mv mV."
    puts $handle ""
    puts $handle "| Corner | LSB (mV) | Decision noise (uV) | Worst offset (mV) | Column | At (C) | Within $aim_mv mV | Failures | Code moves |"
    puts $handle "|---|---|---|---|---|---|---|---|---|"
    foreach row $warmup_summary {
        lassign $row corner result
        puts $handle [format "| %s | %.3f | %.1f | %.3f | %d | %.0f | %d of %d | %d | %d |" $corner \
            [expr {1e3 * [dict get $corner_parameters($corner) LSB]}] [expr {1e6 * $decision_noise($corner)}] \
            [dict get $result worst] [dict get $result column] [expr {$warmup_start + [dict get $result frame]}] \
            [dict get $result within] $draws [dict get $result failures] [dict get $result moves]]
    }
    puts $handle ""
    puts $handle "### Hold at the corner's temperature"
    puts $handle ""
    puts $handle "Each column is calibrated at the corner's temperature and then checked in $stable_frames frames at that temperature. Any change of the held code is a failure."
    puts $handle ""
    puts $handle "| Corner | Frames | Code changes | Columns that changed | Worst offset (mV) |"
    puts $handle "|---|---|---|---|---|"
    foreach row $stable_summary {
        lassign $row corner result
        puts $handle [format "| %s | %d | %d | %d of %d | %.3f |" $corner $stable_frames \
            [dict get $result changes] [dict get $result failures] $draws [dict get $result worst]]
    }
    puts $handle ""
    puts $handle "## Run time"
    puts $handle ""
    puts $handle [format "The sweep started %s UTC and took %d s of wall time and %.1f processor minutes, with at most four processes at a time (one for each corner) on a machine of %d cores shared with other work." \
        $date $wall [expr {$processor / 60.0}] [exec nproc]]
    close $handle
    puts "sweep: records written to doc/sweep in $wall s, [format %.1f [expr {$processor / 60.0}]] processor minutes"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {main $argv} message]} {
        puts stderr "sweep: $message"
        exit 1
    }
}
