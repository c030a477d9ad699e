#!/usr/bin/env tclsh
# Tracking checks on the transistors

source [file join [file dirname [file normalize [info script]]] netlist.tcl]

set root [file dirname [file dirname [file normalize [info script]]]]

# major carries, each with the side on which its planted zero sits
# The zero sits a tenth of an LSB from the trial code across the carry, on the side away from which
# the code change kicks the offset (note: tracking waits), so a decision made before the kick has
# recovered votes wrong.
set carries {15 1 31 1 47 -1}

# read a parameter's default from ortrim_cal
proc logic_parameter {text name} {
    if {![regexp "parameter int unsigned $name = (\\d+)" $text -> value]} {
        error "no parameter $name in ortrim_cal"
    }
    return $value
}

# copy ortrim_afe with the OTA's non-inverting input on a port of its own
# The copy is ortrim_afe_planted, whose port inp follows vref, so a testbench can place a source
# between vref and the OTA.
proc planted_copy {text} {
    set lines {}
    set subcircuit 0
    set amplifier 0
    foreach line [join_lines $text] {
        set words [regexp -all -inline {\S+} $line]
        if {[string tolower [lindex $words 0]] eq ".subckt" && [lindex $words 1] eq "ortrim_afe"} {
            set position [lsearch -exact $words vref]
            if {$position < 0} {
                error "ortrim_afe has no port vref"
            }
            set line [join [linsert [lreplace $words 1 1 ortrim_afe_planted] [expr {$position + 1}] inp] " "]
            incr subcircuit
        } elseif {[string tolower [lindex $words 0]] eq ".ends"} {
            set line ".ends ortrim_afe_planted"
        } elseif {[lindex $words 0] eq "xota"} {
            if {[lindex $words 3] ne "vref" || [lindex $words end] ne "ortrim_ota"} {
                error "the OTA's non-inverting input is not vref: $line"
            }
            set line [join [lreplace $words 3 3 inp] " "]
            incr amplifier
        }
        lappend lines $line
    }
    if {$subcircuit != 1 || $amplifier != 1} {
        error "expected one ortrim_afe with one xota, found $subcircuit and $amplifier"
    }
    return [join $lines \n]
}

# lines that set the trim bits from an ngspice vector
proc code_lines {vector} {
    set lines {}
    foreach place {0 1 2 3 4 5} {
        lappend lines "let level = \$supply * (floor($vector / 2^$place) - 2 * floor($vector / 2^[expr {$place + 1}]))"
        lappend lines "alter vbit$place dc = \$&level"
    }
    return [join $lines \n]
}

# front end with its supplies, from a ramp or at DC
proc front_end {ramp} {
    if {$ramp} {
        set supplies "vsupply vsrc 0 pwl(0 0 1u {vdd})\nvrefsrc vrefsrc 0 pwl(0 0 1u 1.2)"
    } else {
        set supplies "vsupply vsrc 0 {vdd}\nvrefsrc vrefsrc 0 1.2"
    }
    return [string map [list SUPPLIES $supplies] {
* supplies
SUPPLIES
rsupply vsrc vdd 0.5
vground vss 0 0
rvref vrefsrc vref 200
cvref vref 0 10p

* column held static, no row selected
vcol colsrc 0 0.9
rcol colsrc col 10k
ccol col 0 1p

* device under test
* The source vplant sits in series with the OTA's non-inverting input.
xafe vdd vss col out vref inp sw_rst sw_cal cmp_clk half trim5 trim4 trim3 trim2 trim1 trim0 cmp_q ortrim_afe_planted
cadc out 0 2p
}]
}

# write the DC search and the operating points at the trial codes
proc write_dc {path header netlist afe carries} {
    set deck [open $path w]
    puts $deck "Ortrim tracking codes at DC"
    puts $deck ".include $header"
    puts $deck ".include $netlist"
    puts $deck ".include $afe"
    puts $deck "\n* solver\n* Without gmin stepping each operating point goes straight to source stepping, four times faster."
    puts $deck ".options klu gminsteps=0"
    puts $deck [front_end 0]
    puts $deck {vplant inp vref 0

* logic levels: S_rst closed, S_cal open, no strobe
vhigh high 0 {vdd}
vlow low 0 0
xbufrst high vss vss vdd vdd sw_rst sky130_fd_sc_hd__buf_2
xbufcal low vss vss vdd vdd sw_cal sky130_fd_sc_hd__buf_2
xbufclk low vss vss vdd vdd cmp_clk sky130_fd_sc_hd__buf_2
vhalf levelh 0 {vdd}
xbufh levelh vss vss vdd vdd half sky130_fd_sc_hd__buf_2}
    foreach place {5 4 3 2 1 0} {
        puts $deck "vbit$place level$place 0 0"
        puts $deck "xbuf$place level$place vss vss vdd vdd trim$place sky130_fd_sc_hd__buf_2"
    }
    puts $deck "rcmp cmp_q 0 1meg"
    puts $deck "\n.control\nset num_threads=1\nsave v(out) v(vref) v(vdd)"
    puts $deck {
* search the code with the half-LSB cell on, in the order and polarity of the trim search
* Each op makes a new plot, so results are kept in variables.
op
let supply = v(vdd)
set supply = $&supply
set code = 0
foreach bit 5 4 3 2 1 0
  let trial = $code + 2^$bit}
    puts $deck [code_lines trial]
    puts $deck {  op
  let offset = v(out) - v(vref)
  if offset lt 0
    let kept = $code + 2^$bit
    set code = $&kept
  end
end
echo "tracking_dc code $code"

* offsets at the held code and at each carry's trial codes, half-LSB cell off
alter vhalf dc = 0
let held = $code}
    puts $deck [code_lines held]
    puts $deck "op\nlet offset = v(out) - v(vref)\necho \"tracking_dc offset_held \$&offset\""
    foreach {carry side} $carries {
        set upper [expr {$carry + 2}]
        puts $deck "\n* carry from $carry to [expr {$carry + 1}], held at [expr {$carry + 1}]"
        foreach trial [list $carry $upper] {
            puts $deck "let trial = $trial"
            puts $deck [code_lines trial]
            puts $deck "op\nlet offset = v(out) - v(vref)\nset offset$trial = \$&offset"
        }
        puts $deck "let lsb = (\$offset$upper - \$offset$carry) / 2"
        puts $deck "let plant = $side * 0.1 * lsb - \$offset$carry"
        puts $deck "alter vplant dc = \$&plant"
        puts $deck "echo \"tracking_dc plant$carry \$&plant\""
        puts $deck "echo \"tracking_dc lsb$carry \$&lsb\""
        foreach trial [list $carry $upper] {
            puts $deck "let trial = $trial"
            puts $deck [code_lines trial]
            puts $deck "op\nlet planted = v(out) - v(vref)\necho \"tracking_dc planted$trial \$&planted\""
        }
        puts $deck "alter vplant dc = 0"
    }
    puts $deck ".endc\n.end"
    close $deck
}

# PWL text of a logic input from its list of times and levels, 2 ns edges
proc logic_wave {changes} {
    set points "0 0"
    set level 0
    foreach {time next} $changes {
        if {$next == $level} continue
        set high [expr {$next ? "{vdd}" : "0"}]
        set low [expr {$level ? "{vdd}" : "0"}]
        append points [format " %.4fu %s %.4fu %s" [expr {$time * 1e6}] $low [expr {($time + 2e-9) * 1e6}] $high]
        set level $next
    }
    return "pwl($points)"
}

# lay out the loads and checks in time
# Stimuli change 48 ns after a rising clock edge, which comes at 22.1 ns and every 100 ns after.
# Each step waits its pause, loads a code with a planted offset, waits out the recovery and makes
# one check. A step ends on the clock edge at which the logic lowers cal_busy.
proc schedule {steps hold recover} {
    set period 100e-9
    set check_cycles [expr {2 * ($hold + 20) + $recover}]
    set cycle 10
    set events {}
    foreach {code plant pause} $steps {
        incr cycle $pause
        set change [expr {$cycle * $period + 70e-9}]
        set load [expr {($cycle + 1) * $period + 70e-9}]
        set track_cycle [expr {$cycle + 1 + $recover + 4}]
        set track [expr {$track_cycle * $period + 70e-9}]
        set end [expr {($track_cycle + 1 + $check_cycles) * $period + 22.1e-9}]
        lappend events [dict create code $code plant $plant change $change load $load track $track end $end]
        set cycle [expr {$track_cycle + $check_cycles + 4}]
    }
    return $events
}

# write the transient with the logic in d_cosim
proc write_transient {path header netlist afe logic events read_times vdd} {
    set deck [open $path w]
    puts $deck "Ortrim tracking checks"
    puts $deck ".include $header"
    puts $deck ".include $netlist"
    puts $deck ".include $afe"
    puts $deck "\n* solver\n.options klu"
    puts $deck [front_end 1]
    puts $deck "* trim search and tracking\n.include $logic"
    puts $deck {atracking [code5 code4 code3 code2 code1 code0 load track] [dcode5 dcode4 dcode3 dcode2 dcode1 dcode0 dload dtrack] tologic}

    # stimulus
    puts $deck "\n* stimulus\n* phi_rst stays high, as in the blanking, so S_rst is closed whenever the logic is idle."
    puts $deck "vrst rst_n 0 pwl(0 0 0.8u 0 0.802u {vdd})\nvcal cal_en 0 0\nvphi phi_rst 0 {vdd}"
    set loads {}
    set tracks {}
    set plants "0 0"
    foreach place {5 4 3 2 1 0} {
        set bits($place) {}
    }
    foreach event $events {
        dict with event {
            lappend loads $load 1 [expr {$load + 200e-9}] 0
            lappend tracks $track 1 [expr {$track + 200e-9}] 0
            foreach place {5 4 3 2 1 0} {
                lappend bits($place) $change [expr {($code >> $place) & 1}]
            }
            append plants [format " %.4fu %s %.4fu %.9g" [expr {$change * 1e6}] \
                [lindex $plants end] [expr {($change + 100e-9) * 1e6}] $plant]
        }
    }
    puts $deck "vload load 0 [logic_wave $loads]"
    puts $deck "vtrack track 0 [logic_wave $tracks]"
    foreach place {5 4 3 2 1 0} {
        puts $deck "vcode$place code$place 0 [logic_wave $bits($place)]"
    }
    puts $deck "vplant inp vref pwl($plants)"

    set stop [expr {[dict get [lindex $events end] end] + 0.2e-6}]
    set level [expr {$vdd / 2.0}]
    puts $deck "\n.control\nset num_threads=1"
    puts $deck "save v(out) v(vref) v(cmp_clk) v(cmp_q) v(cal_busy) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)"
    puts $deck [format "tran 5n %.4fu 0 50n" [expr {$stop * 1e6}]]
    puts $deck "\n* measurements"
    puts $deck "let bits = (v(trim5) gt $level)*32 + (v(trim4) gt $level)*16 + (v(trim3) gt $level)*8 + (v(trim2) gt $level)*4 + (v(trim1) gt $level)*2 + (v(trim0) gt $level)"
    puts $deck "let offset = v(out) - v(vref)"

    # each strobe's trial code and decision, read as the latch decides and again after its reset,
    # before the logic samples it 140 ns after the strobe
    set strobes [expr {2 * [llength $events]}]
    puts $deck "let strobe = 1\nwhile strobe <= $strobes"
    puts $deck "  meas tran t_strobe when v(cmp_clk)=$level rise=\$&strobe"
    puts $deck "  meas tran trial find bits at=\$&t_strobe"
    puts $deck "  let t_read = t_strobe + 50n\n  meas tran decided find v(cmp_q) at=\$&t_read"
    puts $deck "  let t_read = t_strobe + 120n\n  meas tran kept find v(cmp_q) at=\$&t_read"
    puts $deck "  let high = decided gt $level\n  let held = kept gt $level"
    puts $deck "  echo \"tracking_strobe \$&strobe \$&trial \$&high \$&held\"\n  let strobe = strobe + 1\nend"

    # held code after each check, and the offset read after the last of the first three
    set index 1
    foreach event $events {
        puts $deck "meas tran held$index find bits at=[format %.4fu [expr {[dict get $event end] * 1e6 + 0.1}]]"
        puts $deck "echo \"tracking_tran held$index \$&held$index\""
        incr index
    }
    set index 1
    foreach time $read_times {
        puts $deck "meas tran read$index find offset at=[format %.4fu [expr {$time * 1e6}]]"
        puts $deck "echo \"tracking_tran read$index \$&read$index\""
        incr index
    }
    puts $deck ".endc\n.end"
    close $deck
}

# read the strobes: index, trial code and decision
proc read_strobes {log count} {
    set strobes {}
    foreach {all index trial high held} [regexp -all -inline -line {^tracking_strobe (\S+) (\S+) (\S+) (\S+)$} $log] {
        foreach value [list $index $trial $high $held] {
            if {![string is double -strict $value]} {
                error "strobe line not understood: $all"
            }
        }
        if {$high != $held} {
            error "the latch lost its decision at strobe $index as its clock fell"
        }
        lappend strobes [list [expr {int(round($trial))}] [expr {$high > 0.5}]]
    }
    if {[llength $strobes] != $count} {
        error "[llength $strobes] strobes in the log, not $count"
    }
    return $strobes
}

# vote of one check from its two strobes, +1 up, -1 down, 0 hold
# A decision reads high when out ended above vref, that is, the offset at the trial code is positive.
proc vote {held up down} {
    lassign $up up_trial up_high
    lassign $down down_trial down_high
    if {$up_trial != min($held + 1, 63) || $down_trial != max($held - 1, 0)} {
        error "check at code $held tried codes $up_trial and $down_trial"
    }
    set up_vote [expr {$held < 63 && !$up_high}]
    set down_vote [expr {$held > 0 && $down_high}]
    return [expr {$up_vote - $down_vote}]
}

# run the corner and print its figures
proc main {} {
    global root carries
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD} {
        if {![info exists ::env($name)]} {
            error "$name is not set"
        }
    }
    set folder $::env(SIGNOFF_DIR)
    set vdd $::env(SIGNOFF_VDD)

    # front end copy and the logic's hookup
    set handle [open [file join $root spice ortrim_afe.spice]]
    set afe [file join $folder ortrim_afe_planted.spice]
    set text [planted_copy [read $handle]]
    close $handle
    set handle [open $afe w]
    puts $handle $text
    close $handle
    set image [file join $root build ortrim_cal_cosim.vvp]
    if {![file readable $image]} {
        error "no logic image at $image; run make rtl"
    }
    # Delay the logic's outputs by 60 ns under a 50 ns step limit, where the channel bench has 30 ns
    # under 25 ns. The checks hold still for microseconds, and the longer steps cut the run by a fifth
    # with every strobe's out within 0.1 mV of the shorter steps' at tt.
    set handle [open [file join $root benches logic.inc]]
    set logic [file join $folder logic.inc]
    set text [read $handle]
    close $handle
    if {[string first {delay=30n} $text] < 0} {
        error "benches/logic.inc no longer sets delay=30n"
    }
    set text [string map [list {$ROOT} $root {delay=30n} {delay=60n}] $text]
    set handle [open $logic w]
    puts $handle $text
    close $handle
    set handle [open [file join $root rtl ortrim_cal.sv]]
    set rtl [read $handle]
    close $handle
    set hold [logic_parameter $rtl HOLD_CYCLES]
    set recover [logic_parameter $rtl RECOVER_CYCLES]

    # code and planted offsets at DC
    set deck [file join $folder dc.sp]
    write_dc $deck $::env(SIGNOFF_HEADER) $::env(SIGNOFF_NETLIST) $afe $carries
    set names {code offset_held}
    foreach {carry side} $carries {
        lappend names plant$carry lsb$carry planted$carry planted[expr {$carry + 2}]
    }
    set dc [read_figures [run_ngspice $deck dc] tracking_dc $names]
    set code [expr {int(round([dict get $dc code]))}]
    if {$code < 3 || $code > 60} {
        error "searched code $code leaves no room for loads two LSB off"
    }
    puts stderr "tracking: searched code $code"

    # loads two LSB off and back, then each carry with its planted zero
    # The first carry waits 11 us for the two reads after the third check.
    set steps [list [expr {$code + 2}] 0 0 [expr {$code - 2}] 0 0 $code 0 0]
    set pause 110
    foreach {carry side} $carries {
        lappend steps [expr {$carry + 1}] [dict get $dc plant$carry] $pause
        set pause 0
    }
    set events [schedule $steps $hold $recover]
    set last_read [dict get [lindex $events 2] end]
    set read_times [list [expr {$last_read + 0.2e-6}] [expr {$last_read + 10.2e-6}]]
    if {[dict get [lindex $events 3] change] < [lindex $read_times end]} {
        error "the reads overlap the first carry's load"
    }
    set deck [file join $folder tran.sp]
    write_transient $deck $::env(SIGNOFF_HEADER) $::env(SIGNOFF_NETLIST) $afe $logic $events $read_times $vdd
    set log [run_ngspice $deck tran]
    set strobes [read_strobes $log [expr {2 * [llength $events]}]]
    set held_names {}
    for {set index 1} {$index <= [llength $events]} {incr index} {
        lappend held_names held$index
    }
    set transient [read_figures $log tracking_tran [list {*}$held_names read1 read2]]

    # A single check never moves the code, which must still be the loaded one after each.
    set index 1
    foreach event $events {
        if {[expr {int(round([dict get $transient held$index]))}] != [dict get $event code]} {
            error "code [dict get $transient held$index] after check $index, loaded [dict get $event code]"
        }
        incr index
    }

    # votes toward the searched code from two above, two below, and a hold at it
    set astray 0
    set index 0
    foreach expected {-1 1 0} {
        set held [dict get [lindex $events $index] code]
        set result [vote $held [lindex $strobes [expr {2 * $index}]] [lindex $strobes [expr {2 * $index + 1}]]]
        puts "vote_[expr {$index + 1}] = $result"
        if {$result != $expected} {
            incr astray
        }
        incr index
    }
    puts "votes_astray = $astray"
    puts "code = $code"

    # decisions at the carries against the operating points
    set mismatches 0
    foreach {carry side} $carries {
        set held [expr {$carry + 1}]
        foreach {slot trial} [list 0 [expr {$carry + 2}] 1 $carry] {
            lassign [lindex $strobes [expr {2 * $index + $slot}]] seen high
            if {$seen != $trial} {
                error "carry $carry tried code $seen where $trial was due"
            }
            set expected [expr {[dict get $dc planted$trial] > 0}]
            if {$high != $expected} {
                incr mismatches
                puts stderr "tracking: decision at code $trial read [expr {$high ? "high" : "low"}] against the operating point's [format %.4f [expr {1e3 * [dict get $dc planted$trial]}]] mV"
            }
        }
        puts "carry_offset_$carry = [format %.5f [expr {1e3 * [dict get $dc planted$carry]}]]"
        incr index
    }
    puts "carry_mismatches = $mismatches"

    # offset after the checks, and again 10 us later
    set read1 [dict get $transient read1]
    set read2 [dict get $transient read2]
    puts "offset_mv = [format %.5f [expr {1e3 * abs($read1)}]]"
    puts "read_change_mv = [format %.5f [expr {1e3 * abs($read2 - $read1)}]]"
    puts "offset_dc_mv = [format %.5f [expr {1e3 * abs([dict get $dc offset_held])}]]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch main message]} {
        puts stderr "tracking: $message"
        exit 1
    }
}
