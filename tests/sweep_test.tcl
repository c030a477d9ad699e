#!/usr/bin/env tclsh
# Model sweep tests

set here [file dirname [file normalize [info script]]]
source [file join $here check.tcl]
source [file join [file dirname $here] model sweep.tcl]

# read the trim bounds of a corner
puts "test sweep: reading trim bounds"
set handle [open [file join $here cases sweep_values.csv]]
set values [read $handle]
close $handle
lassign [read_trim_bounds $values tt_027C_1v80] low high
check "low bound at tt" {$low == -0.5466423699606114}
check "high bound at tt" {$high == 0.4900665590272781}
lassign [read_trim_bounds $values ff_125C_1v98] low high
check "bounds sorted when the high comes first" {$low < 0 && $high > 0}
fails "one bound only" {read_trim_bounds $values ss_n40C_1v62} "*1 bounds, not 2*"
fails "corner absent" {read_trim_bounds $values ss_125C_1v62} "*0 bounds, not 2*"
fails "garbled bound" {read_trim_bounds [string map {-0.5466423699606114 -0.54x} $values] tt_027C_1v80} "*not a number*"
fails "garbled line" {read_trim_bounds "trim_range,tt_027C_1v80,0.1\n" tt_027C_1v80} "*not understood*"

# draw normal offsets
puts "test sweep: drawing offsets"
set draws [draw_normal 2000 1.0 2.0 1]
set sum 0.0
foreach value $draws { set sum [expr {$sum + $value}] }
set mean [expr {$sum / 2000}]
set squares 0.0
foreach value $draws { set squares [expr {$squares + ($value - $mean) ** 2}] }
set sigma [expr {sqrt($squares / 1999)}]
check "2000 draws" {[llength $draws] == 2000}
check "mean near 1" {abs($mean - 1.0) < 0.15}
check "sigma near 2" {abs($sigma - 2.0) < 0.15}
check "same seed, same draws" {[draw_normal 5 1.0 2.0 1] eq [lrange $draws 0 4]}
check "another seed, other draws" {[draw_normal 5 1.0 2.0 2] ne [lrange $draws 0 4]}

# read the testbench records
puts "test sweep: reading records"
set log "calibration 0 -0.339516 32 -0.124438 167\ncalibration 1 -1.6 35 0.2 167\ntransfer 0.75 1.1997\ntransfer 0.95 0.3997\n"
lassign [read_records $log 2] calibrations transfer
check "two calibrations" {[llength $calibrations] == 2}
check "code of the second" {[lindex $calibrations 1 2] == 35}
check "transfer end" {[lindex $transfer end 1] == 0.3997}
fails "a calibration missing" {read_records $log 3} "*2 calibrations in the log, not 3*"
fails "garbled calibration" {read_records [string map {" 35 " " 3x5 "} $log] 2} "calibration line not understood*"
fails "short transfer line" {read_records "$log\ntransfer 0.8\n" 2} "transfer line not understood*"
fails "no transfer" {read_records "calibration 0 0.1 32 0.1 167\n" 1} "no transfer*"

# temperatures from corner names
puts "test sweep: corner temperatures"
check "typical at 27 C" {[corner_temperature tt_027C_1v80] == 27}
check "cold corner below zero" {[corner_temperature ss_n40C_1v62] == -40}
check "hot corner" {[corner_temperature ff_125C_1v98] == 125}
fails "corner without a temperature" {corner_temperature typical} "no temperature*"

# read the drift bench's samples
# Samples 1, 2 and 10 change by +0.1, +0.2 and +0.3 mV to -40 C and by -0.2, -0.1 and -0.3 mV to
# 125 C: means +0.2 and -0.2 mV, sigmas 0.1 mV, correlation -0.5.
puts "test sweep: reading drift samples"
set cases [file join $here cases sweep_drift]
set samples [read_drift_samples $cases tt_027C_1v80]
check "three samples at tt" {[llength $samples] == 3}
check "samples in their order" {[lindex $samples 2] eq {3.0000000000e-01 -3.0000000000e-01}}
check "cold change first" {[lindex $samples 0 0] == 0.1 && [lindex $samples 0 1] == -0.2}
set statistics [drift_statistics $samples]
check "cold mean" {abs([dict get $statistics mean_cold] - 0.2) < 1e-12}
check "hot mean" {abs([dict get $statistics mean_hot] + 0.2) < 1e-12}
check "cold sigma" {abs([dict get $statistics sigma_cold] - 0.1) < 1e-12}
check "hot sigma" {abs([dict get $statistics sigma_hot] - 0.1) < 1e-12}
check "correlation" {abs([dict get $statistics correlation] + 0.5) < 1e-12}
fails "one sample" {drift_statistics {{0.1 -0.2}}} "1 drift samples*"
fails "samples that do not vary" {drift_statistics {{0.1 -0.2} {0.1 -0.3}}} "*do not vary"
fails "no samples at a corner" {read_drift_samples $cases ff_125C_1v98} "no drift samples*"
set broken [file join [file dirname $here] build tests sweep_drift]
file delete -force $broken
file copy $cases $broken
set path [file join $broken tt_027C_1v80_sample_2 run.log]
set handle [open $path]
set text [read $handle]
close $handle
foreach {name changed pattern} [list \
    "missing hot change" [regsub -line {^drift_hot_mv = .*$} $text ""] "*drift_hot_mv 0 times*" \
    "garbled cold change" [string map {"drift_cold_mv = 2.0000000000e-01" "drift_cold_mv = 2.0x"} $text] "*not a number*"] {
    set handle [open $path w]
    puts -nonewline $handle $changed
    close $handle
    fails $name {read_drift_samples $broken tt_027C_1v80} $pattern
}
file delete $path
fails "sample without a log" {read_drift_samples $broken tt_027C_1v80} "*sample 2 has no run.log"

# draw correlated drifts
puts "test sweep: drawing drifts"
set known {mean_cold 0.2 mean_hot -0.4 sigma_cold 0.1 sigma_hot 0.2 correlation -0.6}
set drawn [drift_statistics [draw_drifts 20000 $known 3]]
check "cold mean of 20000 draws" {abs([dict get $drawn mean_cold] - 0.2) < 0.005}
check "hot mean of 20000 draws" {abs([dict get $drawn mean_hot] + 0.4) < 0.01}
check "cold sigma of 20000 draws" {abs([dict get $drawn sigma_cold] / 0.1 - 1) < 0.03}
check "hot sigma of 20000 draws" {abs([dict get $drawn sigma_hot] / 0.2 - 1) < 0.03}
check "correlation of 20000 draws" {abs([dict get $drawn correlation] + 0.6) < 0.03}
check "same seed, same drifts" {[draw_drifts 3 $known 3] eq [draw_drifts 3 $known 3]}

# read and summarize the tracking records
puts "test sweep: reading tracking records"
set log "warmup: calibrated 3 columns at -40.0 C in 167 cycles
warmup: each check took 175 cycles
warmup 0 -0.1 0.2 -0.4 31 32 1 50 0.300000 49
warmup 1 1.2 0.1 -0.3 29 30 2 20 1.200000 140
warmup 2 -1.6 0.3 -0.5 35 34 1 80 0.700000 100
"
lassign [read_tracking $log warmup 3] columns cycles
check "three columns" {[llength $columns] == 3}
check "check length" {$cycles == 175}
check "worst of the second column" {[lindex $columns 1 8] == 1.2}
fails "a column missing" {read_tracking $log warmup 4} "3 warmup lines in the log, not 4"
fails "garbled column" {read_tracking [string map {" 29 30 " " 29 3o "} $log] warmup 3} "warmup line not understood*"
fails "short column" {read_tracking "$log\nwarmup 3 0.1\n" warmup 4} "warmup line not understood*"
fails "no check length" {read_tracking [regsub -line {^.*each check.*$} $log ""] warmup 3} "*no check length"
foreach order {forward reversed} {
    set list [expr {$order eq "forward" ? $columns : [lreverse $columns]}]
    set summary [summarize_warmup $list 0.6 1.0]
    check "worst column, $order" {[dict get $summary worst] == 1.2 && [dict get $summary column] == 1 && [dict get $summary frame] == 140}
    check "within 0.6 mV, $order" {[dict get $summary within] == 1}
    check "above 1.0 mV, $order" {[dict get $summary failures] == 1}
    check "code moves, $order" {[dict get $summary moves] == 4}
}
set stable "stable: each check took 175 cycles
stable 0 -0.1 0 0 31 31 0 -1 0.200000 -1
stable 1 1.2 0 0 29 30 2 7003 0.250000 12
stable 2 -1.6 0 0 35 35 0 -1 0.100000 5
"
set summary [summarize_stable [lindex [read_tracking $stable stable 3] 0]]
check "code changes counted" {[dict get $summary changes] == 2 && [dict get $summary failures] == 1}
check "worst offset of the hold" {[dict get $summary worst] == 0.25}

# run the tracking testbench on three known columns in Icarus
# With an LSB of 0.5 mV, offsets of +1.1 and -1.1 mV end on codes 29 and 34, 0.15 mV from zero.
# The third column, 0.1 mV at 27 C and 0.1 mV more for each degree, ends on 31 at -0.15 mV and
# moves down one code after each four checks in which c - 1 reads above zero: at frames 10, 15,
# 20 and 25, with 0.75 mV just before each move.
puts "test sweep: tracking three known columns"
set folder [file join [file dirname $here] build tests sweep_tracking]
file mkdir $folder
set columns_path [file join $folder columns.txt]
set handle [open $columns_path w]
puts $handle "1.1e-3 0 0\n-1.1e-3 0 0\n0.1e-3 0 9.8e-3"
close $handle
set known {COLUMNS 3 LSB 0.5e-3 HALF_STEP -0.25e-3 DECISION_NOISE 0}
set sources [list [file join $root rtl ortrim_cal.sv] [file join $root model ortrim_channel.sv] \
    [file join $root model ortrim_tracking_tb.sv]]
set image [file join $folder tracking.vvp]
exec iverilog -g2012 -I [file join $root model] -s ortrim_tracking_tb \
    {*}[parameter_overrides ortrim_tracking_tb $known] -o $image {*}$sources
set arguments [list +columns=$columns_path +first=0 +record=warmup +frames=30 +start=27 +rise=1 +seed=1]
lassign [read_tracking [exec vvp -n $image {*}$arguments] warmup 3] columns cycles
lassign [lindex $columns 0] - - - - start end moves - worst
check "positive offset ends on 29" {$start == 29 && $end == 29 && $moves == 0 && abs($worst - 0.15) < 1e-6}
lassign [lindex $columns 1] - - - - start end moves - worst
check "negative offset ends on 34" {$start == 34 && $end == 34 && $moves == 0 && abs($worst - 0.15) < 1e-6}
lassign [lindex $columns 2] - - - - start end moves first worst
check "warming column follows down to 27" {$start == 31 && $end == 27 && $moves == 4 && $first == 10}
check "warming column's worst offset" {abs($worst - 0.75) < 1e-6}
fails "too few columns in the file" {exec vvp -n $image {*}[string map [list $columns_path [file join $cases .. sweep_values.csv]] $arguments]} "*fewer than 3 columns*"

# run lanes of commands side by side
puts "test sweep: lanes of commands"
set results [run_lanes [list first {{echo one} {echo two}} second {{echo three}}]]
check "each lane's output in order" {[dict get $results first] eq "one\ntwo\n" && [dict get $results second] eq "three\n"}
fails "a failing command" {run_lanes [list good {{echo fine}} bad {{sh -c {echo broken; exit 3}} {echo never}}]} "bad: *broken*"
check "a lane ends at its failure" {![string match *never* $::output(bad)]}

# the same testbench in Verilator draws the same noise and makes the same decisions as in Icarus
puts "test sweep: Verilator against Icarus"
set noisy {COLUMNS 3 LSB 0.5e-3 HALF_STEP -0.25e-3 DECISION_NOISE 0.3e-3 OFFSET -0.2e-3}
set handle [open $columns_path w]
puts $handle "0.37e-3 0.2e-3 -0.4e-3\n-1.1e-3 0.1e-3 -0.9e-3\n0.1e-3 0 9.8e-3"
close $handle
exec iverilog -g2012 -I [file join $root model] -s ortrim_tracking_tb \
    {*}[parameter_overrides ortrim_tracking_tb $noisy] -o $image {*}$sources
set arguments [list +columns=$columns_path +first=0 +record=warmup +frames=40 +start=-40 +rise=5 +seed=4]
set icarus [read_tracking [exec vvp -n $image {*}$arguments] warmup 3]
if {[catch {exec {*}[build_tracking $folder $noisy -O0] 2>@1} message]} {
    error "the tracking testbench does not build in Verilator: [string range $message end-2000 end]"
}
set verilator [read_tracking [exec [file join $folder obj tracking] {*}$arguments] warmup 3]
check "same records in both" {$icarus eq $verilator}

# A batch of one column from the third line on gives the third column's record again.
dict set noisy COLUMNS 1
exec iverilog -g2012 -I [file join $root model] -s ortrim_tracking_tb \
    {*}[parameter_overrides ortrim_tracking_tb $noisy] -o $image {*}$sources
set single [read_tracking [exec vvp -n $image {*}[string map {+first=0 +first=2} $arguments]] warmup 1]
check "a later batch keeps its columns' draws" {[lindex $single 0 0] eq [lindex $icarus 0 2]}
dict set noisy COLUMNS 3
dict set noisy DECISION_NOISE 0
exec iverilog -g2012 -I [file join $root model] -s ortrim_tracking_tb \
    {*}[parameter_overrides ortrim_tracking_tb $noisy] -o $image {*}$sources
check "the noise reaches the decisions" {[read_tracking [exec vvp -n $image {*}$arguments] warmup 3] ne $icarus}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
