#!/usr/bin/env tclsh
# Ortrim datasheet plots

set root [file dirname [file dirname [file normalize [info script]]]]
set corners {tt_027C_1v80 ss_n40C_1v62 ss_125C_1v62 ff_125C_1v98}
set benches_out build/signoff/plots-benches
set trim_out build/signoff/plots-trim

# read a whole file that must hold something
proc read_text {path} {
    if {![file isfile $path]} {
        error "missing file $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    if {[string trim $text] eq ""} {
        error "empty file $path"
    }
    return $text
}

# check that a word is a finite number
proc number {word what} {
    if {![string is double -strict $word] || [string match -nocase *n* $word]} {
        error "$what is not a number: $word"
    }
    return $word
}

# collect the "NAME = VALUE" lines of an ngspice log, the last of each name
proc log_figures {text} {
    set figures {}
    foreach {all name value} [regexp -all -inline -line {^[ \t]*([A-Za-z_]\w*)[ \t]*=[ \t]*(\S+)} $text] {
        dict set figures $name $value
    }
    return $figures
}

# take one figure that must be there
proc figure {figures name} {
    if {![dict exists $figures $name]} {
        error "figure $name missing from the simulation log"
    }
    return [number [dict get $figures $name] "figure $name"]
}

# read the gain bench's points of one trim code as {out gain} pairs
proc gain_points {text code} {
    set points {}
    set pattern {^code (\S+) level \S+ V: out (\S+) V, gain (\S+) dB}
    foreach {all found out gain} [regexp -all -inline -line $pattern $text] {
        if {$found ne $code} {
            continue
        }
        lappend points [list [number $out "output level"] [number $gain "gain"]]
    }
    if {[llength $points] < 2} {
        error "fewer than two gain points at code $code in the gain log"
    }
    return $points
}

# read wrdata columns of several real vectors on one scale as {x y1 y2 ...} rows
proc wrdata_rows {text vectors} {
    set rows {}
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0} {
            continue
        }
        if {[llength $words] != 2 * $vectors} {
            error "wrdata line $line_number has [llength $words] columns, not [expr {2 * $vectors}]"
        }
        set row {}
        foreach {x y} $words {
            number $x "wrdata line $line_number"
            number $y "wrdata line $line_number"
            if {[llength $row] == 0} {
                lappend row $x
            } elseif {$x != [lindex $row 0]} {
                error "wrdata line $line_number has vectors on different scales"
            }
            lappend row $y
        }
        lappend rows $row
    }
    if {[llength $rows] == 0} {
        error "wrdata file holds no rows"
    }
    return $rows
}

# take the trim code from a run folder of a code sweep, such as tt_027C_1v80_code_5.0
proc sweep_code {folder corner} {
    if {![regexp "^[string map {. \\.} $corner]_code_(\\d+)(\\.0*)?\$" $folder -> code]} {
        error "run folder $folder is not one of a code sweep at $corner"
    }
    scan $code %d code
    if {$code > 63} {
        error "run folder $folder has a code past 63"
    }
    return $code
}

# list the cells that a run took from extracted layout
proc extracted_cells {text} {
    set cells {}
    foreach {all cell} [regexp -all -inline -line {^\* (\S+), extracted by Magic$} $text] {
        lappend cells $cell
    }
    return [lsort $cells]
}

# name what a run simulated
proc netlist_label {cells} {
    switch [llength $cells] {
        0 {return "schematics only"}
        1 {return "[lindex $cells 0] from extracted layout, the rest schematic"}
    }
    return "[join [lrange $cells 0 end-1] {, }] and [lindex $cells end] from extracted layout, the rest schematic"
}

# split one CSV line into its fields, with quoted fields
proc csv_fields {line} {
    set fields {}
    set rest [string trimright $line \r]
    while 1 {
        if {[string index $rest 0] eq "\""} {
            if {![regexp {^"((?:[^"]|"")*)"(,|$)(.*)$} $rest -> field separator rest]} {
                error "unbalanced quotes in CSV line: $line"
            }
            lappend fields [string map {\"\" \"} $field]
        } else {
            regexp {^([^,]*)(,?)(.*)$} $rest -> field separator rest
            if {[string first \" $field] >= 0} {
                error "stray quote in CSV line: $line"
            }
            lappend fields $field
        }
        if {$separator eq ""} {
            return $fields
        }
    }
}

# read the sample rows of one row of a sign-off values.csv as {corner sample value}
proc sample_values {text row} {
    set lines [split [string trim $text] \n]
    if {[string trim [lindex $lines 0]] ne "row,where,value,unit,netlist"} {
        error "values.csv does not begin with row,where,value,unit,netlist"
    }
    set values {}
    foreach line [lrange $lines 1 end] {
        set fields [csv_fields [string trim $line]]
        if {[llength $fields] != 5} {
            error "values.csv line has [llength $fields] fields: $line"
        }
        if {[lindex $fields 0] ne $row} {
            continue
        }
        if {![regexp {^(\S+) sample (\d+)$} [lindex $fields 1] -> corner sample]} {
            error "values.csv row $row is not of a sample: $line"
        }
        lappend values [list $corner $sample [number [lindex $fields 2] "$row value"]]
    }
    if {[llength $values] == 0} {
        error "values.csv has no sample rows of $row"
    }
    return $values
}

# estimate the untrimmed offset in mV from the code that the calibration found
# Codes 31 and 32 straddle zero trim, so the search lands near 31.5 minus the offset in LSBs.
proc untrimmed_mv {code lsb_mv polarity} {
    if {$code != int($code) || $code < 0 || $code > 63} {
        error "calibration code $code is not one of 0 to 63"
    }
    return [expr {(31.5 - $code) * $lsb_mv * $polarity}]
}

# read the residual offsets of the model sweep as a dict of corner to residuals in mV
proc calibration_residuals {text} {
    set lines {}
    foreach line [split $text \n] {
        if {[string trim $line] ne "" && ![string match #* $line]} {
            lappend lines [string trim $line]
        }
    }
    set header [csv_fields [lindex $lines 0]]
    foreach name {corner draw untrimmed_mv code residual_mv result} {
        if {[lsearch -exact $header $name] < 0} {
            error "calibration.csv has no column $name"
        }
    }
    set corner_column [lsearch -exact $header corner]
    set residual_column [lsearch -exact $header residual_mv]
    set residuals {}
    foreach line [lrange $lines 1 end] {
        set fields [csv_fields $line]
        if {[llength $fields] != [llength $header]} {
            error "calibration.csv line has [llength $fields] fields: $line"
        }
        dict lappend residuals [lindex $fields $corner_column] \
            [number [lindex $fields $residual_column] "residual_mv"]
    }
    if {[dict size $residuals] == 0} {
        error "calibration.csv holds no draws"
    }
    return $residuals
}

# count values in equal bins from low, as {centre count} pairs
proc histogram {values low width bins} {
    set counts [lrepeat $bins 0]
    foreach value $values {
        set bin [expr {int(floor(($value - $low) / $width))}]
        if {$bin == $bins && $value - $low <= $bins * $width * (1 + 1e-9)} {
            set bin [expr {$bins - 1}]
        }
        if {$bin < 0 || $bin >= $bins} {
            error "value $value lies outside the histogram"
        }
        lset counts $bin [expr {[lindex $counts $bin] + 1}]
    }
    set pairs {}
    for {set index 0} {$index < $bins} {incr index} {
        lappend pairs [list [expr {$low + ($index + 0.5) * $width}] [lindex $counts $index]]
    }
    return $pairs
}

# quote text for a gnuplot string
proc quoted {text} {
    return "\"[string map {\\ \\\\ \" \\\" \n \\n} $text]\""
}

# date a run by the file it left
proc run_date {path} {
    return [clock format [file mtime $path] -format "%Y-%m-%d %H:%M UTC" -gmt 1]
}

# describe a sign-off sim run by its bench, corners, date and netlist
proc describe_run {out bench corners {folders {}}} {
    if {[llength $folders] == 0} {
        set folders $corners
    }
    set folder [file join $out spec $bench [lindex $folders 0]]
    set cells [extracted_cells [read_text [file join $folder cells.spice]]]
    set latest 0
    foreach name $folders {
        set latest [expr {max($latest, [file mtime [file join $out spec $bench $name run.log]])}]
    }
    set date [clock format $latest -format "%Y-%m-%d %H:%M UTC" -gmt 1]
    return [dict create bench $bench corners $corners date $date folder $out \
        netlist [netlist_label $cells]]
}

# write gnuplot data blocks, one per corner
proc write_blocks {path blocks} {
    file mkdir [file dirname $path]
    set handle [open $path w]
    foreach {name rows} $blocks {
        puts $handle "# $name"
        foreach row $rows {
            puts $handle [join $row " "]
        }
        puts $handle "\n"
    }
    close $handle
}

# list one curve for each data block, all in one style
proc curves {data keys columns style} {
    set clauses {}
    set index 0
    foreach key $keys {
        if {$key eq ""} {
            set title notitle
        } else {
            set title "title [quoted $key]"
        }
        lappend clauses "[quoted $data] index $index using $columns with $style $title"
        incr index
    }
    return "plot [join $clauses {, }]"
}

# draw one PNG from a gnuplot body with the run named beneath the plot
proc draw {png title caption body} {
    global root
    set script [file join $root build plots [file rootname [file tail $png]].gp]
    file mkdir [file dirname $script]
    set handle [open $script w]
    puts $handle "set terminal pngcairo size 640,400 font \"sans,9\" noenhanced"
    puts $handle "set output [quoted $png]"
    puts $handle "set title [quoted $title] font \",11\""
    puts $handle "set label 100 [quoted $caption] at screen 0.01, screen 0.055 font \",7\""
    puts $handle "set bmargin 6"
    puts $handle "set grid"
    puts $handle $body
    close $handle
    file delete $png
    if {[catch {exec gnuplot $script 2>@1} output] || [regexp -nocase {warning|error} $output]} {
        error "gnuplot failed on $script: $output"
    }
    if {![file isfile $png] || [file size $png] == 0} {
        error "gnuplot wrote no $png"
    }
}

# caption a plot with its run, on two lines
proc caption {run} {
    set corners [dict get $run corners]
    if {[llength $corners] == 4} {
        set where "the four corners"
    } else {
        set where [join $corners ", "]
    }
    return "Run: [dict get $run bench] at $where, [dict get $run date], [dict get $run folder]\n[dict get $run netlist]"
}

# run benches through signoff sim, at most two at a time
proc simulate {out benches corners args} {
    puts "plots: signoff sim $benches at [join $corners ,] into $out"
    set command [list signoff sim signoff/ortrim.toml {*}$benches --corner [join $corners ,] \
        --samples 0 -j 2 --out $out {*}$args]
    if {[catch {exec {*}$command >@stdout 2>@stderr}]} {
        error "signoff sim failed for $benches, see $out"
    }
}

# plot the output step
proc plot_settle {out} {
    global corners root
    set blocks {}
    set keys {}
    foreach corner $corners {
        set folder [file join $out spec settle $corner]
        set figures [log_figures [read_text [file join $folder run.log]]]
        set settle [figure $figures settle_us]
        set rows {}
        foreach row [wrdata_rows [read_text [file join $folder settle_out.txt]] 1] {
            lassign $row time level
            if {$time >= 5e-6 && $time <= 12e-6} {
                lappend rows [list [format %.5g [expr {$time * 1e6}]] [format %.6g $level]]
            }
        }
        if {[llength $rows] < 100} {
            error "settle_out.txt at $corner has fewer than 100 points from 5 us to 12 us"
        }
        lappend blocks $corner $rows
        lappend keys "$corner, [format %.2f $settle] µs to 1 mV"
    }
    set data [file join $root build plots settle.dat]
    write_blocks $data $blocks
    set body "set xlabel \"time (µs)\"\nset ylabel \"out (V)\"\nset key center right\nset xrange \[5:12\]\n"
    append body [curves $data $keys 1:2 {lines lw 1.5}]
    set run [describe_run $out settle $corners]
    draw [file join $root doc ortrim_settle.png] "0.8 V output step into 2 pF" [caption $run] \
        $body
    return $run
}

# plot the open-loop gain over the output range
proc plot_gain {out} {
    global corners root
    set blocks {}
    set keys {}
    foreach corner $corners {
        set text [read_text [file join $out spec gain $corner run.log]]
        set least [figure [log_figures $text] gain_min_db]
        lappend blocks $corner [gain_points $text 32]
        lappend keys "$corner, least [format %.1f $least] dB from 0.40 V to 1.20 V"
    }
    set data [file join $root build plots gain.dat]
    write_blocks $data $blocks
    set body "set xlabel \"out (V)\"\nset ylabel \"open-loop DC gain (dB)\"\nset key bottom left\nset xrange \[0.35:1.3\]\n"
    append body [curves $data $keys 1:2 {linespoints pt 7 ps 0.6}]
    set run [describe_run $out gain $corners]
    draw [file join $root doc ortrim_gain.png] "OTA open-loop DC gain against output level, trim code 32" \
        [caption $run] $body
    return $run
}

# plot the loop gain and phase of the gain-of-4 loop
proc plot_loop {out} {
    global corners root
    set blocks {}
    set keys {}
    foreach corner $corners {
        set folder [file join $out spec loop $corner]
        set figures [log_figures [read_text [file join $folder run.log]]]
        set margin [figure $figures pm_deg]
        set crossing [figure $figures ugf_mhz]
        set rows [wrdata_rows [read_text [file join $folder loop_gain.txt]] 2]
        if {[llength $rows] < 20} {
            error "loop_gain.txt at $corner has fewer than 20 points"
        }
        lappend blocks $corner $rows
        lappend keys "$corner, [format %.1f $margin]° at [format %.2f $crossing] MHz"
    }
    set data [file join $root build plots loop.dat]
    write_blocks $data $blocks
    set body "set logscale x\nset xrange \[1e3:1e9\]\nset format x \"\"\nset lmargin 10\nset rmargin 3\n"
    append body "set multiplot\nset tmargin at screen 0.9\nset bmargin at screen 0.57\n"
    append body "set ylabel \"loop gain (dB)\"\nset ytics 40\nset key top right\n"
    append body [curves $data $keys 1:2 {lines lw 1.5}]
    append body "\nunset title\nunset label 100\nset tmargin at screen 0.51\nset bmargin at screen 0.18\n"
    append body "set format x \"%.0s%cHz\"\nset xlabel \"frequency\" offset 0,0.5\n"
    append body "set ylabel \"180° + phase (°)\"\nset ytics 90\n"
    append body [curves $data [lrepeat [llength $keys] {}] 1:3 {lines lw 1.5}]
    append body "\nunset multiplot"
    set run [describe_run $out loop $corners]
    draw [file join $root doc ortrim_loop.png] "Gain-of-4 loop, loop gain and phase, broken at the OTA output" \
        [caption $run] $body
    return $run
}

# plot the offset against trim code
proc plot_trim {out} {
    global corners root
    set blocks {}
    set keys {}
    set folders {}
    foreach corner $corners {
        set offsets {}
        set lsb {}
        foreach path [glob -nocomplain -directory [file join $out spec trim] -type d ${corner}_code_*] {
            set name [file tail $path]
            set code [sweep_code $name $corner]
            lappend folders $name
            set rows [wrdata_rows [read_text [file join $path trim_offsets.txt]] 4]
            if {[llength $rows] != 1} {
                error "trim_offsets.txt in $name has [llength $rows] rows, not one"
            }
            lassign [lindex $rows 0] scale offset offset31 offset32 offset63
            dict set offsets $code $offset
            if {$code == 0} {
                dict set offsets 31 $offset31
                dict set offsets 32 $offset32
                dict set offsets 63 $offset63
                set lsb [figure [log_figures [read_text [file join $path run.log]]] lsb_mv]
            }
        }
        if {$lsb eq ""} {
            error "no code 0 run of the trim sweep at $corner in $out"
        }
        set rows {}
        for {set code 0} {$code < 64} {incr code} {
            if {![dict exists $offsets $code]} {
                error "trim sweep at $corner has no run of code $code"
            }
            lappend rows [list $code [format %.6g [expr {[dict get $offsets $code] * 1e3}]]]
        }
        lappend blocks $corner $rows
        lappend keys "$corner, LSB [format %.3f $lsb] mV"
    }
    set data [file join $root build plots trim.dat]
    write_blocks $data $blocks
    set body "set xlabel \"trim code\"\nset ylabel \"input-referred offset (mV)\"\nset key top left\n"
    append body "set xrange \[0:63\]\nset xtics 0,8,64\n"
    append body [curves $data $keys 1:2 {linespoints pt 7 ps 0.4}]
    set run [describe_run $out trim $corners [lsort $folders]]
    draw [file join $root doc ortrim_trim.png] "Trim transfer without mismatch, half low" [caption $run] \
        $body
    return $run
}

# plot the output noise spectrum
proc plot_noise {out} {
    global corners root
    set blocks {}
    set keys {}
    foreach corner $corners {
        set folder [file join $out spec noise $corner]
        set total [figure [log_figures [read_text [file join $folder run.log]]] out_uv]
        set rows {}
        foreach row [wrdata_rows [read_text [file join $folder noise_spectrum.txt]] 1] {
            lassign $row frequency density
            if {$density <= 0} {
                error "noise_spectrum.txt at $corner holds a density of $density at $frequency Hz"
            }
            lappend rows [list $frequency [format %.6g [expr {$density * 1e9}]]]
        }
        if {[llength $rows] < 20} {
            error "noise_spectrum.txt at $corner has fewer than 20 points"
        }
        lappend blocks $corner $rows
        lappend keys "$corner, [format %.0f $total] µV rms"
    }
    set data [file join $root build plots noise.dat]
    write_blocks $data $blocks
    set body "set logscale xy\nset xrange \[1:1e7\]\nset format x \"%.0s%cHz\"\nset xlabel \"frequency\"\n"
    append body "set ylabel \"output noise density (nV/√Hz)\"\nset key bottom left\n"
    append body [curves $data $keys 1:2 {lines lw 1.5}]
    set run [describe_run $out noise $corners]
    set title "Output noise, rms from 1 Hz to 10 MHz without pixel reset noise"
    draw [file join $root doc ortrim_noise.png] $title [caption $run] $body
    return $run
}

# plot the offset before and after calibration over the sign-off mismatch run
proc plot_offset {signoff} {
    global corners root
    set after [sample_values [read_text [file join $signoff spec values.csv]] offset_after_cal]
    set blocks {}
    set keys {}
    foreach corner $corners {

        # average the LSB over the trim samples of the corner
        set lsbs {}
        set polarity {}
        foreach path [glob -nocomplain -directory [file join $signoff spec trim] -type d ${corner}_sample_*] {
            set figures [log_figures [read_text [file join $path run.log]]]
            lappend lsbs [figure $figures lsb_mv]
            set sign [figure $figures polarity]
            if {abs($sign) != 1 || ($polarity ne "" && $sign != $polarity)} {
                error "trim polarity at $corner is not one sign, see $path"
            }
            set polarity $sign
        }
        if {[llength $lsbs] == 0} {
            error "no trim samples at $corner in $signoff"
        }
        set lsb [expr {[tcl::mathop::+ {*}$lsbs] / [llength $lsbs]}]

        # pair each sample's code with its offset after calibration
        set rows {}
        foreach entry $after {
            lassign $entry where sample value
            if {$where ne $corner} {
                continue
            }
            set log [file join $signoff spec channel ${corner}_sample_$sample run.log]
            set code [figure [log_figures [read_text $log]] code]
            lappend rows [list [format %.4g [untrimmed_mv $code $lsb $polarity]] $value $code]
        }
        if {[llength $rows] == 0} {
            error "no offset_after_cal samples at $corner in $signoff"
        }
        lappend blocks $corner $rows
        lappend keys "$corner, [llength $rows] samples, LSB [format %.3f $lsb] mV"
    }

    set data [file join $root build plots offset.dat]
    write_blocks $data $blocks
    set body "set xlabel \"before: untrimmed offset from the code found, (31.5 − code) × LSB (mV)\"\n"
    append body "set ylabel \"after: offset after calibration (mV)\"\nset key top left Left reverse maxrows 2 samplen 1 font \",8\"\n"
    append body "set yrange \[0:*\]\nset offsets 0, 0, graph 0.25, 0\n"
    append body [curves $data $keys 1:2 {points pt 7 ps 0.6}]
    set report [file join $signoff report.json]
    read_text $report
    set channel [file join $signoff spec channel [lindex $corners 0]_sample_1 cells.spice]
    set label [netlist_label [extracted_cells [read_text $channel]]]
    set date [run_date $report]
    set caption "Run: sign-off in $signoff, $date, codes from the channel bench, LSB the mean of the trim bench's samples\n$label"
    draw [file join $root doc ortrim_offset.png] "Offset before and after calibration, mismatch run" \
        $caption $body
    return [dict create bench "channel and trim" corners $corners date $date folder $signoff netlist $label]
}

# plot the model sweep's residual offsets as a histogram per corner
proc plot_calibration {path} {
    global root
    set residuals [calibration_residuals [read_text $path]]
    set values [concat {*}[dict values $residuals]]
    set low [tcl::mathfunc::min {*}$values]
    set high [tcl::mathfunc::max {*}$values]
    set bins 24
    set width [expr {$high > $low ? ($high - $low) / $bins : 0.01}]
    set blocks {}
    set keys {}
    dict for {corner list} $residuals {
        lappend blocks $corner [histogram $list $low $width $bins]
        lappend keys "$corner, [llength $list] draws"
    }
    set data [file join $root build plots calibration.dat]
    write_blocks $data $blocks
    set body "set xlabel \"residual offset after calibration (mV)\"\nset ylabel \"draws\"\n"
    append body "set key top left Left reverse maxrows 2 samplen 2 font \",8\"\n"
    append body "set yrange \[0:*\]\nset offsets 0, 0, graph 0.25, 0\n"
    append body [curves $data $keys 1:2 {histeps lw 1.5}]
    set date [run_date $path]
    set caption "Run: model sweep in $path, $date\nmodel of the channel, not a transistor-level run"
    draw [file join $root doc ortrim_calibration.png] "Residual offset of the model sweep" $caption \
        $body
    return [dict create bench "model sweep" corners [dict keys $residuals] date $date \
        folder $path netlist "model of the channel, not a transistor-level run"]
}

# list each plot with the run that made it
proc write_list {path plots skipped} {
    set handle [open $path w]
    puts $handle "Generated by doc/plots.tcl, which lists here each plot in doc/ with the run that made it."
    foreach {png run} $plots {
        puts $handle ""
        puts $handle "$png ([file size $png] bytes)"
        puts $handle "  bench [dict get $run bench] at [join [dict get $run corners] {, }]"
        puts $handle "  run in [dict get $run folder], [dict get $run date]"
        puts $handle "  [dict get $run netlist]"
    }
    foreach line $skipped {
        puts $handle ""
        puts $handle $line
    }
    close $handle
}

# show a path from the project's root where it lies inside it
proc shown {path} {
    global root
    set path [file normalize $path]
    if {[string first $root/ $path] == 0} {
        return [string range $path [string length $root/] end]
    }
    return $path
}

# run the benches and draw every plot
proc main {arguments} {
    global root corners benches_out trim_out
    set start [clock seconds]
    set signoff build/signoff/ortrim
    set reuse 0
    foreach argument $arguments {
        switch -glob -- $argument {
            --reuse {set reuse 1}
            -* {error "usage: tclsh doc/plots.tcl ?--reuse? ?SIGNOFF_RUN_FOLDER?"}
            default {set signoff $argument}
        }
    }
    set signoff [shown $signoff]
    cd $root
    if {[auto_execok gnuplot] eq ""} {
        error "gnuplot is missing, install it with apt-get install -y --no-install-recommends gnuplot-nox"
    }
    set plots {}
    set skipped {}

    # draw from the sign-off run
    puts "plots: offset before and after calibration from the sign-off run in $signoff"
    lappend plots doc/ortrim_offset.png [plot_offset $signoff]

    # draw from the model sweep where it exists
    set sweep doc/sweep/calibration.csv
    if {[file exists $sweep]} {
        puts "plots: residual offset histogram from $sweep"
        lappend plots doc/ortrim_calibration.png [plot_calibration $sweep]
    } else {
        set message "doc/ortrim_calibration.png was not drawn, because $sweep is absent (the model sweep writes it)"
        puts "plots: skipped: $message"
        lappend skipped $message
    }

    # run the benches
    # Codes 31, 32 and 63 are measured in every run of the sweep, so the sweep leaves them out.
    set codes {}
    for {set code 0} {$code < 64} {incr code} {
        if {$code ni {31 32 63}} {
            lappend codes $code
        }
    }
    if {$reuse} {
        puts "plots: drawing from the runs left in $benches_out and $trim_out"
    } else {
        simulate $benches_out {settle gain loop noise} $corners
        simulate $trim_out trim $corners --at code=[join $codes ,]
    }

    # draw from the bench runs
    puts "plots: output step"
    lappend plots doc/ortrim_settle.png [plot_settle $benches_out]
    puts "plots: open-loop gain"
    lappend plots doc/ortrim_gain.png [plot_gain $benches_out]
    puts "plots: loop gain"
    lappend plots doc/ortrim_loop.png [plot_loop $benches_out]
    puts "plots: trim transfer"
    lappend plots doc/ortrim_trim.png [plot_trim $trim_out]
    puts "plots: output noise"
    lappend plots doc/ortrim_noise.png [plot_noise $benches_out]

    # list the plots
    write_list doc/plots.txt $plots $skipped
    foreach {png run} $plots {
        puts "plots: $png, [file size $png] bytes, [dict get $run bench], [dict get $run date]"
        if {[file size $png] > 60000} {
            puts "plots: note: $png is larger than 60 kB"
        }
    }
    puts "plots: wrote doc/plots.txt in [expr {[clock seconds] - $start}] s"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {main $argv} message]} {
        puts stderr "plots: FAILED: $message"
        exit 1
    }
}
