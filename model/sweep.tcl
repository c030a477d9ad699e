#!/usr/bin/env tclsh
# Ortrim calibration records on the model

# The model bench gives parameter_names, parameter_overrides and the netlist procedures.
source [file join [file dirname [file dirname [file normalize [info script]]]] benches model.tcl]

set corners {tt_027C_1v80 ss_n40C_1v62 ss_125C_1v62 ff_125C_1v98}
set draws 2000
set seed 1
set limit_mv 1.0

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

# record every corner
proc main {arguments} {
    global root corners parameter_names draws seed limit_mv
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

    set calibration_rows [list "corner,draw,untrimmed_mv,code,residual_mv,result"]
    set transfer_rows [list "corner,col_v,out_v,error_mv"]
    set summary {}
    foreach corner $corners {
        set blocks [file join $run spec model $corner blocks.log]
        if {![file readable $blocks]} {
            error "no model parameters at $blocks"
        }
        set handle [open $blocks]
        set parameters [read_figures [read $handle] model_parameter $parameter_names]
        close $handle

        # The trim bench's bounds are mean plus and minus three sigma over the half range.
        lassign [read_trim_bounds $values $corner] low high
        set half_range [expr {31.5 * [dict get $parameters LSB]}]
        set mean [expr {($low + $high) / 2.0 * $half_range}]
        set sigma [expr {($high - $low) / 6.0 * $half_range}]
        dict set parameters OFFSET $mean

        puts "sweep $corner: $draws offsets, mean [format %.3f [expr {$mean * 1e3}]] mV, sigma [format %.3f [expr {$sigma * 1e3}]] mV"
        set offsets [draw_normal $draws $mean $sigma $seed]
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

    # write the records
    set folder [file join $root doc sweep]
    file mkdir $folder
    foreach {name rows} [list calibration.csv $calibration_rows transfer.csv $transfer_rows] {
        set handle [open [file join $folder $name] w]
        puts $handle [join $rows \n]
        close $handle
    }
    set handle [open [file join $folder README.md] w]
    puts $handle "# Calibration records on the model"
    puts $handle ""
    puts $handle "This file and the two CSV files beside it are written by model/sweep.tcl (`make sweep`). Each corner's model takes its parameters from the model bench of the sign-off run in `$label` (values.csv dated [clock format [file mtime $values_path] -format {%Y-%m-%d %H:%M} -gmt 1] UTC), and $draws untrimmed offsets are drawn with seed $seed from that run's trim_range mean and sigma at the corner. A calibration fails when the residual offset read with S_rst closed exceeds $limit_mv mV or cal_done does not rise. The transfer ramps col by 0.2 V after a reset, so out falls by 0.8 V."
    puts $handle ""
    puts $handle "| Corner | Mean (mV) | Sigma (mV) | Worst residual (mV) | Failures | Gain | Output swing (V) | Nonlinearity (mV) |"
    puts $handle "|---|---|---|---|---|---|---|---|"
    foreach row $summary {
        lassign $row corner mean sigma worst failures gain swing nonlinearity
        puts $handle [format "| %s | %.3f | %.3f | %.3f | %d of %d | %.4f | %.3f | %.3f |" \
            $corner $mean $sigma $worst $failures $draws $gain $swing $nonlinearity]
    }
    close $handle
    puts "sweep: records written to doc/sweep"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {main $argv} message]} {
        puts stderr "sweep: $message"
        exit 1
    }
}
