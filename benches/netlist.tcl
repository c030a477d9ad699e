# SPICE netlists and ngspice runs

# join continuation lines of a SPICE netlist
proc join_lines {text} {
    set lines {}
    foreach line [split $text \n] {
        if {[string match +* $line] && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

# read the figures that a deck echoes as "PREFIX NAME VALUE"
proc read_figures {text prefix names} {
    set figures {}
    foreach {all name value} [regexp -all -inline -line "^$prefix (\\S+) (\\S+)\$" $text] {
        if {![string is double -strict $value] || [string match -nocase *n* $value]} {
            error "figure $name is not a number: $value"
        }
        dict set figures $name $value
    }
    foreach name $names {
        if {![dict exists $figures $name]} {
            error "figure $name missing from the simulation log"
        }
    }
    return $figures
}

# run a deck in its folder with the sign-off's own start-up file and keep its log
# Starting ngspice with the sign-off's settings makes it read the kit's models alike.
proc run_ngspice {deck name} {
    set folder [file dirname $deck]
    set init [open [file join $folder .spiceinit] w]
    puts $init "set ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa"
    close $init
    puts stderr "$name: running $deck"
    set here [pwd]
    cd $folder
    set failed [catch {exec ngspice -b [file tail $deck] 2>@1} log]
    cd $here
    set handle [open [file join $folder $name.log] w]
    puts $handle $log
    close $handle
    if {$failed} {
        error "ngspice failed on $deck: [string range $log end-2000 end]"
    }
    return $log
}
