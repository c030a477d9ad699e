#!/usr/bin/env tclsh
# Datasheet plot reader tests

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root doc plots.tcl]

source [file join $root tests check.tcl]

proc case {name} {
    return [read_text [file join $::root tests cases $name]]
}

proc near {value expected} {
    return [expr {abs($value - $expected) <= 1e-9 * max(1.0, abs($expected))}]
}

# read figures from ngspice logs
puts "test plots: reading figures"
set figures [log_figures [case plots_channel.log]]
check "code of the search" {[near [figure $figures code] 25]}
check "printed figure" {[near [figure $figures cal_us] 16.7541]}
check "measure with a position" {[near [figure $figures out_min] 1.189346]}
check "last of a repeated measure" {[near [figure $figures t_open] 6.054408e-6]}
fails "missing figure" {figure $figures settle_down_us} "figure settle_down_us missing*"
fails "figure not a number" {figure $figures settle_us} "*not a number*"

# read the gain bench's points
puts "test plots: reading gain points"
set points [gain_points [case plots_gain.log] 32]
check "three points at code 32" {[llength $points] == 3}
check "first point level" {[near [lindex $points 0 0] 0.399913]}
check "first point gain" {[near [lindex $points 0 1] 85.4882]}
check "last point at 1.26 V" {[near [lindex $points end 0] 1.25991] && [near [lindex $points end 1] 83.3058]}
check "other codes left out" {[near [lindex [gain_points [case plots_gain.log] 0] 1 1] 83.6646]}
fails "code without points" {gain_points [case plots_gain.log] 63} "fewer than two gain points*"
fails "garbled gain" {gain_points "code 32 level 0.4 V: out 0.4 V, gain x85 dB\ncode 32 level 0.8 V: out 0.8 V, gain 85 dB" 32} "*not a number*"

# read wrdata columns
puts "test plots: reading wrdata"
set rows [wrdata_rows [case plots_loop.txt] 2]
check "three loop rows" {[llength $rows] == 3}
check "loop frequency" {[near [lindex $rows 1 0] 1e6]}
check "loop gain" {[near [lindex $rows 1 1] 7.6612670995]}
check "loop phase" {[near [lindex $rows 1 2] 89.637424347]}
set rows [wrdata_rows [case plots_trim.txt] 4]
check "trim offsets in order with sign" {[near [lindex $rows 0 1] -14.071e-3] && [near [lindex $rows 0 4] 12.6021e-3]}
fails "short row" {wrdata_rows [case plots_loop_garbled.txt] 2} "wrdata line 2 has 3 columns, not 4"
fails "wrong vector count" {wrdata_rows [case plots_loop.txt] 1} "wrdata line 1 has 4 columns, not 2"
fails "not a number" {wrdata_rows " 1.0 nan\n" 1} "*not a number*"
fails "scales differ" {wrdata_rows " 1.0 2.0 1.5 3.0\n" 2} "*different scales"
fails "no rows" {wrdata_rows "\n\n" 1} "wrdata file holds no rows"
fails "missing file" {read_text [file join $root tests cases plots_absent.txt]} "missing file*"

# read the code of a sweep's run folder
puts "test plots: reading sweep folders"
check "code of a folder" {[sweep_code tt_027C_1v80_code_5.0 tt_027C_1v80] == 5}
check "code with leading zero" {[sweep_code ff_125C_1v98_code_08.0 ff_125C_1v98] == 8}
fails "other corner" {sweep_code tt_027C_1v80_code_5.0 ss_n40C_1v62} "*not one of a code sweep*"
fails "fractional code" {sweep_code tt_027C_1v80_code_5.5 tt_027C_1v80} "*not one of a code sweep*"
fails "code past the DAC" {sweep_code tt_027C_1v80_code_64.0 tt_027C_1v80} "*past 63"

# name the netlist of a run
puts "test plots: naming netlists"
set cells [extracted_cells [case plots_cells.spice]]
check "extracted cells" {$cells eq {ortrim_ota ortrim_trimdac}}
check "label" {[netlist_label $cells] eq "ortrim_ota and ortrim_trimdac from extracted layout, the rest schematic"}
check "schematic label" {[netlist_label {}] eq "schematics only"}

# read sign-off values
puts "test plots: reading values.csv"
set values [sample_values [case plots_values.csv] offset_after_cal]
check "three samples" {[llength $values] == 3}
check "sample fields" {[lindex $values 1 0] eq "tt_027C_1v80" && [lindex $values 1 1] == 2 && [near [lindex $values 1 2] 0.15115]}
check "quoted field" {[csv_fields {trim_range,"tt, 3sigma",-0.5,,x}] eq {trim_range {tt, 3sigma} -0.5 {} x}}
fails "row without samples" {sample_values [case plots_values.csv] settling} "*is not of a sample*"
fails "absent row" {sample_values [case plots_values.csv] drift} "values.csv has no sample rows of drift"
fails "wrong header" {sample_values "row,where,value\nx,y,1" offset_after_cal} "values.csv does not begin*"
fails "unbalanced quote" {csv_fields {a,"b,c}} "unbalanced quotes*"

# estimate the untrimmed offset from the code
puts "test plots: untrimmed offset from the code"
check "code below mid-scale" {[near [untrimmed_mv 25 0.424 1] 2.756]}
check "code above mid-scale" {[near [untrimmed_mv 40 0.424 1] -3.604]}
check "reversed polarity" {[near [untrimmed_mv 25 0.424 -1] -2.756]}
fails "code past the DAC" {untrimmed_mv 64 0.424 1} "*not one of 0 to 63"
fails "fractional code" {untrimmed_mv 25.5 0.424 1} "*not one of 0 to 63"

# read the model sweep
puts "test plots: reading calibration.csv"
set residuals [calibration_residuals [case plots_calibration.csv]]
check "two corners" {[dict keys $residuals] eq {tt_027C_1v80 ff_125C_1v98}}
check "signed residuals" {[dict get $residuals tt_027C_1v80] eq {0.10 -0.20 0.15}}
fails "missing column" {calibration_residuals "corner,draw,code,residual_mv,result\ntt,1,3,0.1,pass"} "calibration.csv has no column untrimmed_mv"
fails "short line" {calibration_residuals "corner,draw,untrimmed_mv,code,residual_mv,result\ntt,1,0.2,3,0.1"} "*has 5 fields*"
fails "garbled residual" {calibration_residuals "corner,draw,untrimmed_mv,code,residual_mv,result\ntt,1,0.2,3,x,pass"} "*not a number*"
fails "no draws" {calibration_residuals "corner,draw,untrimmed_mv,code,residual_mv,result\n"} "calibration.csv holds no draws"

# count a histogram
puts "test plots: counting a histogram"
set bins [histogram {-0.2 0.1 0.15 0.2} -0.2 0.1 4]
check "bin centres" {[near [lindex $bins 0 0] -0.15] && [near [lindex $bins 3 0] 0.15]}
check "bin counts" {[lmap pair $bins {lindex $pair 1}] eq {1 0 0 3}}
fails "value outside" {histogram {0.5} 0 0.1 4} "value 0.5 lies outside*"

# refuse a plot that gnuplot cannot draw
puts "test plots: refusing failed plots"
if {[auto_execok gnuplot] eq ""} {
    check "gnuplot is installed" 0
    puts "$passed passed, $failed failed"
    exit 1
}
file mkdir [file join $root build tests]
set empty [file join $root build tests plots_empty.dat]
close [open $empty w]
set png [file join $root build tests plots_test.png]
fails "empty data" {draw $png "empty" "none" "plot \"$empty\" using 1:2"} "gnuplot failed*"
fails "bad command" {draw $png "bad" "none" "plot sin(x) with nothing"} "gnuplot failed*"
draw $png "sine" "none" "plot sin(x)"
check "drawn plot" {[file size $png] > 1000}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
