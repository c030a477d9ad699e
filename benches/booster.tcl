#!/usr/bin/env tclsh
# Booster loop margins of ortrim_ota

source [file join [file dirname [file normalize [info script]]] netlist.tcl]

# copy the OTA with each booster output split from the cascode gates that it drives
# The copy is named ortrim_ota_open and gains the ports pgate pgate_load ngate ngate_load, so a
# testbench can put a voltage source in series at each booster output.
proc open_boosters {text} {
    set inside 0
    set found 0
    set opened {pgate 0 ngate 0}
    set body {}
    foreach line [join_lines $text] {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {!$inside} {
            if {$first eq ".subckt" && [lindex $words 1] eq "ortrim_ota"} {
                set inside 1
                set found 1
                lappend body ".subckt ortrim_ota_open [lrange $words 2 end] pgate pgate_load ngate ngate_load"
            }
            continue
        }
        if {$first eq ".ends"} {
            lappend body ".ends ortrim_ota_open"
            set inside 0
            continue
        }
        set model [lsearch -regexp $words {^sky130_fd_pr__[np]fet_}]
        if {[string index $first 0] in {x m} && $model >= 0} {
            if {$model != 5} {
                error "device line without drain, gate, source and bulk: $line"
            }
            set gate [lindex $words 2]
            if {[dict exists $opened $gate]} {
                lset words 2 ${gate}_load
                dict incr opened $gate
                set line [join $words " "]
            }
        }
        lappend body $line
    }
    if {!$found} {
        error "no subcircuit ortrim_ota in the netlist"
    }
    if {$inside} {
        error "subcircuit ortrim_ota has no .ends"
    }
    dict for {net count} $opened {
        if {$count == 0} {
            error "no device gate on $net in ortrim_ota"
        }
    }
    return [join $body \n]
}

# write the testbench of the gain-of-4 loop with both boosters open
proc write_deck {path header netlist opened} {
    set deck [open $path w]
    puts $deck "Ortrim booster loops in the gain-of-4 loop"
    puts $deck ".include $header"
    puts $deck ".include $netlist"
    puts $deck $opened
    puts $deck {
* supplies
vdd vdd 0 {vdd}
vss vss 0 0

* bias
xiref vdd vss iin ortrim_iref
xcbias vdd vss iin ncrs ncas pcas pcrs ortrim_cbias

* stimulus
vref vrefsrc 0 1.2
rref vrefsrc vref 100
vcolumn colsrc 0 {vdd - 0.80}

* device under test in the gain-of-4 loop with S_rst open
xota vdd vss vref sum out trimp trimn ncrs ncas pcas pcrs pdrive pload ndrive nload ortrim_ota_open
xcaps col sum out vss ortrim_caps
rbleed sum out 1e12
csum sum 0 10f
rcolumn colsrc col 10k
ccolumn col 0 1p
xcolload col ncrs ncas vss ortrim_colload
cload out 0 2p
clatch out 0 20f

* offset trim at code 32
xtrimref vdd vss vref ncrs idac ortrim_trimref
xtrimdac vdd vss idac trim5 trim4 trim3 trim2 trim1 trim0 half trimp trimn ortrim_trimdac
xbuf5 vdd vss vss vdd vdd trim5 sky130_fd_sc_hd__buf_2
xbuf4 vss vss vss vdd vdd trim4 sky130_fd_sc_hd__buf_2
xbuf3 vss vss vss vdd vdd trim3 sky130_fd_sc_hd__buf_2
xbuf2 vss vss vss vdd vdd trim2 sky130_fd_sc_hd__buf_2
xbuf1 vss vss vss vdd vdd trim1 sky130_fd_sc_hd__buf_2
xbuf0 vss vss vss vdd vdd trim0 sky130_fd_sc_hd__buf_2
xbufh vss vss vss vdd vdd half sky130_fd_sc_hd__buf_2

* loop breaks at the booster outputs, voltage and current injection
vinjp pload pdrive dc 0 ac 1
iinjp 0 pdrive dc 0 ac 0
vinjn nload ndrive dc 0 ac 0
iinjn 0 ndrive dc 0 ac 0
.nodeset v(sum)=1.2 v(out)=1.2

.control
set num_threads=1
save v(out) v(vref) v(pdrive) v(pload) v(ndrive) v(nload) i(vinjp) i(vinjn)
op
let error = 1000 * abs(v(out) - v(vref))
echo "booster_figure out_dc_error_mv $&error"

* PMOS booster, voltage then current injection
ac dec 20 1k 1g
let tv = -v(pdrive) / v(pload)
alter vinjp acmag=0
alter iinjp acmag=1
ac dec 20 1k 1g
let forward = -i(vinjp)
let ti = (1 - forward) / forward
let loop = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)
let gain = db(loop)
let phase = 180 + 180 / pi * cph(loop)
meas ac ugf_p when gain = 0
meas ac pm_p find phase at = ugf_p
echo "booster_figure pm_pbooster_deg $&pm_p"
echo "booster_figure ugf_pbooster_mhz $&ugf_p"

* NMOS booster, voltage then current injection
alter iinjp acmag=0
alter vinjn acmag=1
ac dec 20 1k 1g
let tvn = -v(ndrive) / v(nload)
alter vinjn acmag=0
alter iinjn acmag=1
ac dec 20 1k 1g
let forwardn = -i(vinjn)
let tin = (1 - forwardn) / forwardn
let loopn = (ac3.tvn * tin - 1) / (ac3.tvn + tin + 2)
let gainn = db(loopn)
let phasen = 180 + 180 / pi * cph(loopn)
meas ac ugf_n when gainn = 0
meas ac pm_n find phasen at = ugf_n
echo "booster_figure pm_nbooster_deg $&pm_n"
echo "booster_figure ugf_nbooster_mhz $&ugf_n"
.endc
.end}
    close $deck
}

# run the corner and print its figures
proc main {} {
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
        if {![info exists ::env($name)]} {
            error "$name is not set"
        }
    }
    set handle [open $::env(SIGNOFF_NETLIST)]
    set netlist [read $handle]
    close $handle
    set opened [open_boosters $netlist]

    set deck [file join $::env(SIGNOFF_DIR) booster.sp]
    write_deck $deck $::env(SIGNOFF_HEADER) $::env(SIGNOFF_NETLIST) $opened
    set log [run_ngspice $deck booster]

    set names {out_dc_error_mv pm_pbooster_deg ugf_pbooster_mhz pm_nbooster_deg ugf_nbooster_mhz}
    set figures [read_figures $log booster_figure $names]
    foreach name $names {
        set value [dict get $figures $name]
        if {[string match ugf_* $name]} {
            set value [expr {$value / 1e6}]
        }
        puts "$name = $value"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch main message]} {
        puts stderr "booster: $message"
        exit 1
    }
}
