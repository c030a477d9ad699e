#!/usr/bin/env tclsh
# Ortrim model against transistors

source [file join [file dirname [file normalize [info script]]] netlist.tcl]

set root [file dirname [file dirname [file normalize [info script]]]]

# parameters of model/ortrim_channel.sv that the block runs give
set parameter_names {
    GAIN GM SLEW_RISE SLEW_FALL TAU CS CF CIN LOAD OFFSET LSB HALF_STEP INJECTION
}

# write the OTA in unity gain at codes 0, 31, 32 and 63, and at 32 with the half-LSB cell
# Each code has its own copy from the start. A code change kicks the DAC's gate line, which then
# takes microseconds to recover. A copy stepped through the codes read the LSB 1.6 % high and the half
# step 14 % high at tt.
proc unity_copies {} {
    set lines {}
    foreach {name msb rest half} {0 0 0 0  31 0 1 0  32 1 0 0  63 1 1 0  h 1 0 1} {
        lappend lines "xiref$name vdd vss iin$name ortrim_iref"
        lappend lines "xcbias$name vdd vss iin$name ncrs$name ncas$name pcas$name pcrs$name ortrim_cbias"
        lappend lines "xota$name vdd vss vref out$name out$name trimp$name trimn$name ncrs$name ncas$name pcas$name pcrs$name ortrim_ota"
        lappend lines "xtrimref$name vdd vss vref ncrs$name idac$name ortrim_trimref"
        lappend lines "xtrimdac$name vdd vss idac$name msb$name [lrepeat 5 rest$name] half$name trimp$name trimn$name ortrim_trimdac"
        lappend lines "cload$name out$name 0 2p"
        foreach {bit level} [list msb $msb rest $rest half $half] {
            set high [expr {$level ? "{vdd}" : "0"}]
            lappend lines "v$bit$name ${bit}src$name 0 pwl(0 0 1u $high)"
            lappend lines "xbuf$bit$name ${bit}src$name vss vss vdd vdd $bit$name sky130_fd_sc_hd__buf_2"
        }
        lappend lines ""
    }
    return "* OTA in unity gain at each code\n[join $lines \n]"
}

# kit buffers that hold the trim code at 32 with the half-LSB cell off, from the nodes high and low
proc code_32_buffers {} {
    set lines {}
    foreach place {5 4 3 2 1 0} {
        set level [expr {$place == 5 ? "high" : "low"}]
        lappend lines "xbuf$place $level vss vss vdd vdd trim$place sky130_fd_sc_hd__buf_2"
    }
    lappend lines "xbufh low vss vss vdd vdd half sky130_fd_sc_hd__buf_2"
    return [join $lines \n]
}

# write the block runs: OTA, trim DAC, capacitors and switch, each with the kit's bias
# One transient from a supply ramp steps every block through its phases. An operating point of the
# boosted OTA needs source stepping that takes half a minute for each point, where the transient
# tracks each slow change from the last one.
proc write_blocks {path header netlist} {
    set deck [open $path w]
    puts $deck "Ortrim model parameters from block runs"
    puts $deck ".include $header"
    puts $deck ".include $netlist"
    puts $deck {
* solver
.options klu

* supplies
vsupply vdd 0 pwl(0 0 1u {vdd})
vss vss 0 0
vrefsrc vrefsrc 0 pwl(0 0 1u 1.2)
rref vrefsrc vref 100
vlow low 0 0
vhigh high 0 {vdd}

* bias
* Each OTA has a bias network of its own, as in the channel. Shared by all seven, the PCRS line carried
* seven times the source gates that one network drives, and at ss, -40 C it had not risen 3 us after
* the ramp ended.

* code 32 for the amplifier copies}
    puts $deck [code_32_buffers]
    puts $deck {
* OTA with its output held
* Output 1.2 V and then 0.6 V, each with the input at +1 mV and -1 mV, give gain and transconductance.
* Then the input is overdriven both ways for the slew currents, and stepped for its capacitance.
xirefm vdd vss iinm ortrim_iref
xcbiasm vdd vss iinm ncrsm ncasm pcasm pcrsm ortrim_cbias
xotam vdd vss inpm innm outm trimpm trimnm ncrsm ncasm pcasm pcrsm ortrim_ota
xtrimrefm vdd vss vref ncrsm idacm ortrim_trimref
xtrimdacm vdd vss idacm trim5 trim4 trim3 trim2 trim1 trim0 half trimpm trimnm ortrim_trimdac
vhold outm 0 pwl(0 0 1u 1.2 6u 1.2 6.1u 0.6 8u 0.6 8.1u 0.9)
vdiff inpm vref pwl(0 0 4u 0 4.01u 1m 5u 1m 5.01u -1m 6u -1m 6.01u 1m 7u 1m 7.01u -1m 8u -1m 8.1u 0.3 9u 0.3 9.1u -0.3 10u -0.3 10.1u 0)
vinput innm vref pwl(0 0 10.3u 0 10.5u 10m)}
    puts $deck [unity_copies]
    puts $deck {
* capacitors on sum, with both switches open, stepped from col, out and sum in turn
* Each step takes 0.2 us, because a 10 ns step lost 0.8 % of its charge at the 5 ns time step.
xcapsc colc sumc outc vss ortrim_caps
xsrstc vdd vss sumc outc low ortrim_switch
xscalc vdd vss refc sumc low ortrim_switch
cwsumc sumc vss 5f
vsumc sumc 0 pwl(0 0 1u 1.2 6.3u 1.2 6.5u 1.3)
vcolc colc 0 pwl(0 0 1u 0.75 4.3u 0.75 4.5u 0.85)
voutc outc 0 pwl(0 0 1u 1.2 5.3u 1.2 5.5u 1.3)
vrefc refc 0 pwl(0 0 1u 1.2)

* gain-of-4 loop for its time constant, reset until 4 us, then a 2.5 mV column step at 5 us
xirefl vdd vss iinl ortrim_iref
xcbiasl vdd vss iinl ncrsl ncasl pcasl pcrsl ortrim_cbias
xotal vdd vss vref suml outl trimpl trimnl ncrsl ncasl pcasl pcrsl ortrim_ota
xtrimrefl vdd vss vref ncrsl idacl ortrim_trimref
xtrimdacl vdd vss idacl trim5 trim4 trim3 trim2 trim1 trim0 half trimpl trimnl ortrim_trimdac
xcapsl coll suml outl vss ortrim_caps
xsrstl vdd vss suml outl rst ortrim_switch
xscall vdd vss vref suml low ortrim_switch
cwsuml suml vss 5f
cwoutl outl vss 20f
xcmpl vdd vss outl vref low cmpl ortrim_strongarm
cloadl outl 0 2p
vcoll coll 0 pwl(0 0 1u 0.75 5u 0.75 5.001u 0.7525)
vrst rstsrc 0 pwl(0 0 1u {vdd} 4u {vdd} 4.0002u 0)
xbufrst rstsrc vss vss vdd vdd rst sky130_fd_sc_hd__buf_2

* charge that S_rst leaves on sum as it opens at 4 us
* The output side is the 2 pF load driven through about 1/gm, as the OTA holds it.
xcapsi coli sumi outi vss ortrim_caps
xsrsti vdd vss sumi outi rst ortrim_switch
xscali vdd vss refi sumi low ortrim_switch
cwsumi sumi vss 5f
vcoli coli 0 pwl(0 0 1u 0.75)
vouti outsrci 0 pwl(0 0 1u 1.2)
routi outsrci outi 5k
cloadi outi 0 2p
vrefi refi 0 pwl(0 0 1u 1.2)

.control
set num_threads=1
save v(vref) v(out0) v(out31) v(out32) v(out63) v(outh) i(vhold) i(vinput) i(vsumc) v(outl) v(sumi)
tran 1n 11u 0 5n

* transconductance and the input at zero output current, at 1.2 V and 0.6 V out
meas tran plus_high find i(vhold) at=4.95u
meas tran minus_high find i(vhold) at=5.95u
meas tran plus_low find i(vhold) at=6.95u
meas tran minus_low find i(vhold) at=7.95u
let gm_high = (minus_high - plus_high) / 2m
let gm_low = (minus_low - plus_low) / 2m
let zero_high = 1m - 2m * plus_high / (plus_high - minus_high)
let zero_low = 1m - 2m * plus_low / (plus_low - minus_low)
let gain = 0.6 / (zero_high - zero_low)
let gm = abs(gm_high + gm_low) / 2
meas tran slew_rise find i(vhold) at=8.95u
meas tran slew_fall find i(vhold) at=9.95u
meas tran input_charge integ i(vinput) from=10.25u to=10.95u

* offsets at the codes
foreach code 0 31 32 63 h
  let offset = v(out$code) - v(vref)
  meas tran offset$code find offset at=10.95u
end

* capacitances from the charge of each step
meas tran cs_charge integ i(vsumc) from=4.25u to=4.95u
meas tran cf_charge integ i(vsumc) from=5.25u to=5.95u
meas tran sum_charge integ i(vsumc) from=6.25u to=6.95u

* closed-loop time constant from the 63 % point of the step
meas tran before find v(outl) at=4.99u
meas tran after find v(outl) at=6.9u
let level63 = before + 0.632 * (after - before)
meas tran crossing when v(outl) = level63 cross=1 from=5u
let tau = crossing - 5.0005u

* switch charge
meas tran sum_closed find v(sumi) at=3.95u
meas tran sum_open find v(sumi) at=4.5u

* parameters
let cs = abs(cs_charge) / 0.1
let cf = abs(cf_charge) / 0.1
let cin = abs(sum_charge) / 0.1 - cs - cf + abs(input_charge) / 10m
let ct = cs + cf + cin
let load = tau * gm * cf / ct - cf * (cs + cin) / ct
let offset_untrimmed = (offset31 + offset32) / 2
let lsb = (offset63 - offset0) / 63
let half_step = offseth - offset32
let injection = (sum_open - sum_closed) * abs(sum_charge) / 0.1
let slew_rise = abs(slew_rise)
let slew_fall = abs(slew_fall)
echo "model_parameter GAIN $&gain"
echo "model_parameter GM $&gm"
echo "model_parameter SLEW_RISE $&slew_rise"
echo "model_parameter SLEW_FALL $&slew_fall"
echo "model_parameter TAU $&tau"
echo "model_parameter CS $&cs"
echo "model_parameter CF $&cf"
echo "model_parameter CIN $&cin"
echo "model_parameter LOAD $&load"
echo "model_parameter OFFSET $&offset_untrimmed"
echo "model_parameter LSB $&lsb"
echo "model_parameter HALF_STEP $&half_step"
echo "model_parameter INJECTION $&injection"
.endc
.end}
    close $deck
}

# write the transistor channel with the same step as the model's testbench
proc write_step {path header netlist root} {
    set deck [open $path w]
    puts $deck "Ortrim channel step for the model"
    puts $deck ".include $header"
    puts $deck ".include $netlist"
    puts $deck ".include [file join $root spice ortrim_afe.spice]"
    puts $deck {
* solver
.options klu

* supplies
vsupply vsrc 0 pwl(0 0 1u {vdd})
rsupply vsrc vdd 0.5
vground vss 0 0
vrefsrc vrefsrc 0 pwl(0 0 1u 1.2)
rvref vrefsrc vref 200
cvref vref 0 10p

* column
* A stiff source gives col the same edge in both runs.
vcolsrc colsrc 0 pwl(0 0.75 4u 0.75 4.02u 0.9)
rcol colsrc col 100
ccol col 0 1p

* device under test at code 32
xafe vdd vss col out vref sw_rst sw_cal cmp_clk half trim5 trim4 trim3 trim2 trim1 trim0 cmp_q ortrim_afe
cadc out 0 2p
vrst rstsrc 0 pwl(0 0 0.1u 0 0.102u {vdd} 3u {vdd} 3.002u 0)
vlow low 0 0
vhigh high 0 {vdd}
xbufrst rstsrc vss vss vdd vdd sw_rst sky130_fd_sc_hd__buf_2
xbufcal low vss vss vdd vdd sw_cal sky130_fd_sc_hd__buf_2
xbufclk low vss vss vdd vdd cmp_clk sky130_fd_sc_hd__buf_2
xbufhalf low vss vss vdd vdd half sky130_fd_sc_hd__buf_2
xbuf5 high vss vss vdd vdd trim5 sky130_fd_sc_hd__buf_2
xbuf4 low vss vss vdd vdd trim4 sky130_fd_sc_hd__buf_2
xbuf3 low vss vss vdd vdd trim3 sky130_fd_sc_hd__buf_2
xbuf2 low vss vss vdd vdd trim2 sky130_fd_sc_hd__buf_2
xbuf1 low vss vss vdd vdd trim1 sky130_fd_sc_hd__buf_2
xbuf0 low vss vss vdd vdd trim0 sky130_fd_sc_hd__buf_2
rcmp cmp_q 0 1meg

.control
set num_threads=1
save v(out) v(vref)
tran 2n 7u 0 5n
meas tran reset_level find v(out) at=2.95u
meas tran settled find v(out) at=6.9u
echo "model_step reset_level $&reset_level"
echo "model_step settled $&settled"
.endc
.end}
    close $deck
}

# copy the latch's input pair and tail device into a subcircuit of their own
# Every device with a terminal on the tail node is kept, so the copy follows a drawn latch too.
proc latch_pair {netlist} {
    set inside 0
    set devices {}
    set found 0
    foreach line [join_lines $netlist] {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt" && [lindex $words 1] eq "ortrim_strongarm"} {
            set inside 1
            set found 1
            continue
        }
        if {!$inside} {
            continue
        }
        if {$first eq ".ends"} {
            break
        }
        if {[regexp {^[xm]} $first] && [lsearch -exact [lrange $words 1 4] tail] >= 0} {
            lappend devices $line
        }
    }
    if {!$found} {
        error "no subcircuit ortrim_strongarm in the netlist"
    }
    foreach gate {inp inn clki} {
        set count 0
        foreach line $devices {
            if {[lindex [regexp -all -inline {\S+} $line] 2] eq $gate} {
                incr count
            }
        }
        if {$count == 0} {
            error "no device of the latch's pair or tail has its gate on $gate"
        }
    }
    return ".subckt ortrim_strongarm_pair vdd vss inp inn clki fp fn\n[join $devices \n]\n.ends"
}

# write the OTA of an integrate phase, for .noise
# The OTA holds the operating point of a reset through a 1 TH inductor from out to sum, which is
# open at every analysed frequency. S_cal ties sum to vref through 1 F, so the OTA integrates on its
# load as in the search.
proc write_ota_noise {path header netlist} {
    set deck [open $path w]
    puts $deck "Ortrim OTA noise in an integrate phase, estimated from .noise"
    puts $deck ".include $header"
    puts $deck ".include $netlist"
    puts $deck {
* solver
* KLU gives wrong .noise results, so the default sparse solver is named here.
.options sparse

* supplies
vsupply vdd 0 {vdd}
vss vss 0 0
vrefsrc vrefsrc 0 1.2
rref vrefsrc vref 100
vlow low 0 0
vhigh high 0 {vdd}

* code 32}
    puts $deck [code_32_buffers]
    puts $deck {
* OTA integrating on its load
xiref vdd vss iin ortrim_iref
xcbias vdd vss iin ncrs ncas pcas pcrs ortrim_cbias
vinput inp vref dc 0 ac 1
xota vdd vss inp sum out trimp trimn ncrs ncas pcas pcrs ortrim_ota
xtrimref vdd vss vref ncrs idac ortrim_trimref
xtrimdac vdd vss idac trim5 trim4 trim3 trim2 trim1 trim0 half trimp trimn ortrim_trimdac
xcaps vref sum out vss ortrim_caps
lreset out sum 1e12
xscal vdd vss held sum high ortrim_switch
chold held vref 1
cload out 0 2p

.control
set num_threads=1

* input-referred and output spectra, in V per root Hz, in the plot noise1
* The range starts at 1 Hz, as in the noise bench, so flicker noise that changes little from one
* frame to the next is counted as if each phase drew it afresh.
noise v(out) vinput dec 100 1 10meg
wrdata ota_noise.txt noise1.inoise_spectrum noise1.onoise_spectrum
.endc
.end}
    close $deck
}

# write the latch's input pair at the start of its evaluation, for .noise, and the whole latch
# The pair's drains sit at vdd and its tail device is on. Its drain currents are read as volts.
proc write_latch_noise {path header netlist pair} {
    set deck [open $path w]
    puts $deck "Ortrim latch input noise, estimated from .noise of its input pair"
    puts $deck ".include $header"
    puts $deck ".include $netlist"
    puts $deck $pair
    puts $deck {
* solver
* KLU gives wrong .noise results, so the default sparse solver is named here.
.options sparse

* supplies
vsupply vdd 0 {vdd}
vss vss 0 0
vref vref 0 1.2

* input pair
vpair pairp vref dc 0 ac 1
vfp vdd fp 0
vfn vdd fn 0
xpair vdd vss pairp vref vdd fp fn ortrim_strongarm_pair
hfp currentp 0 vfp 1
hfn currentn 0 vfn 1

* whole latch for its integration time
vlatch latchp vref 1m
vclock clock 0 pulse(0 {vdd} 1n 20p 20p 10n 20n)
xlatch vdd vss latchp vref clock latchq ortrim_strongarm
rlatch latchq 0 1meg

.control
set num_threads=1

* input-referred and output spectra, in V per root Hz
noise v(currentp,currentn) vpair dec 50 1 100g
wrdata latch_noise.txt noise1.inoise_spectrum noise1.onoise_spectrum

* The pair integrates until the outputs have fallen by about the lvt PMOS threshold, 0.4 V, when
* the cross-coupled pair takes over. The save comes after .noise, which keeps no spectra otherwise.
save v(clock) v(xlatch.outp) v(xlatch.outn) v(vdd)
tran 1p 3n
let common = (v(xlatch.outp) + v(xlatch.outn)) / 2
let edge_level = v(vdd)[0] / 2
let regenerate_level = v(vdd)[0] - 0.4
meas tran edge when v(clock) = $&edge_level rise=1
meas tran regenerate when common = $&regenerate_level fall=1
let window = regenerate - edge
echo "decision_noise LATCH_WINDOW $&window"
.endc
.end}
    close $deck
}

# read a wrdata file of input-referred and output spectra: frequency, input, output
proc read_spectrum {text} {
    set spectrum {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0} {
            continue
        }
        if {[llength $words] != 4} {
            error "spectrum line not understood: $line"
        }
        foreach word $words {
            if {![string is double -strict $word] || [string match -nocase *n* $word]} {
                error "spectrum line not understood: $line"
            }
        }
        lassign $words frequency input - output
        lappend spectrum [list $frequency $input $output]
    }
    if {[llength $spectrum] < 2} {
        error "spectrum has [llength $spectrum] points"
    }
    return $spectrum
}

# rms of the input noise averaged over a window of T seconds
# The average's power weight is |sin(pi f T) / (pi f T)|^2, taken by the trapezoid rule.
proc window_noise {spectrum window} {
    set pi [expr {acos(-1)}]
    set total 0.0
    set previous {}
    foreach point $spectrum {
        lassign $point frequency input
        set phase [expr {$pi * $frequency * $window}]
        set weight [expr {$phase == 0 ? 1.0 : (sin($phase) / $phase) ** 2}]
        set power [expr {$input ** 2 * $weight}]
        if {$previous ne ""} {
            lassign $previous last_frequency last_power
            if {$frequency <= $last_frequency} {
                error "spectrum frequencies do not rise at $frequency Hz"
            }
            set total [expr {$total + ($frequency - $last_frequency) * ($power + $last_power) / 2.0}]
        }
        set previous [list $frequency $power]
    }
    return [expr {sqrt($total)}]
}

# decision noise referred to the OTA input, from the OTA's windowed noise and the latch's own
# The latch sees the input offset multiplied by the integration gain GM T / (LOAD + CF).
proc decision_noise {ota latch parameters window} {
    set gain [expr {[dict get $parameters GM] * $window / ([dict get $parameters LOAD] + [dict get $parameters CF])}]
    return [expr {sqrt($ota ** 2 + ($latch / $gain) ** 2)}]
}

# estimate the decision noise of an integrate phase from .noise of the OTA and the latch
# ngspice has no periodic noise analysis, so both figures are estimates from .noise at fixed
# operating points. The latch's is the simpler one: its input pair at the start of evaluation,
# averaged over the time that the pair integrates.
proc measure_decision_noise {folder header netlist parameters} {
    # The search's integrate phase is 18 cycles at 10 MHz, and S_cal closes half a cycle into it.
    set integrate_time 1.75e-6

    # run both decks
    set handle [open $netlist]
    set pair [latch_pair [read $handle]]
    close $handle
    file delete [file join $folder ota_noise.txt] [file join $folder latch_noise.txt]
    set deck [file join $folder ota_noise.sp]
    write_ota_noise $deck $header $netlist
    run_ngspice $deck ota_noise
    set deck [file join $folder latch_noise.sp]
    write_latch_noise $deck $header $netlist $pair
    set window [dict get [read_figures [run_ngspice $deck latch_noise] decision_noise LATCH_WINDOW] LATCH_WINDOW]
    if {$window < 5e-12 || $window > 2e-9} {
        error "the latch's integration time of $window s is not plausible"
    }
    foreach name {ota latch} {
        set path [file join $folder ${name}_noise.txt]
        if {![file readable $path]} {
            error "the $name noise deck wrote no spectrum, see [file rootname $path].log"
        }
        set handle [open $path]
        set spectrum($name) [read_spectrum [read $handle]]
        close $handle
    }

    # A gain below 60 dB at 1 Hz means that the OTA's operating point is not a reset's.
    lassign [lindex $spectrum(ota) 0] - input output
    if {$output < 1000 * $input} {
        error "the OTA in the noise deck has a gain of [expr {$output / $input}] at 1 Hz"
    }

    # windowed noise of each, referred to the OTA input
    set ota [window_noise $spectrum(ota) $integrate_time]
    set latch [window_noise $spectrum(latch) $window]
    return [dict create decision [decision_noise $ota $latch $parameters $integrate_time] \
        ota $ota latch $latch window $window]
}

# give a testbench's top-level parameters their values, as iverilog options
proc parameter_overrides {top parameters} {
    set overrides {}
    dict for {name value} $parameters {
        lappend overrides -P$top.$name=$value
    }
    return $overrides
}

# compile and run the model's step testbench with the given parameters
proc run_model {folder root parameters} {
    set overrides [parameter_overrides ortrim_model_step $parameters]
    set image [file join $folder model_step.vvp]
    set sources [list [file join $root model ortrim_channel.sv] [file join $root benches model_step.sv]]
    puts stderr "model: compiling the model"
    if {[catch {exec iverilog -g2012 -I [file join $root model] -s ortrim_model_step {*}$overrides -o $image {*}$sources 2>@1} message]} {
        error "the model does not compile: $message"
    }
    puts stderr "model: running the model"
    if {[catch {exec vvp -n $image 2>@1} log]} {
        error "the model stopped with an error: $log"
    }
    set handle [open [file join $folder model_step.log] w]
    puts $handle $log
    close $handle
    return $log
}

# difference of the settled outputs, in mV
proc settled_error {transistor model} {
    return [expr {1e3 * abs([dict get $transistor settled] - [dict get $model settled])}]
}

# run the corner and print its figures
proc main {} {
    global root parameter_names
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
        if {![info exists ::env($name)]} {
            error "$name is not set"
        }
    }
    set folder $::env(SIGNOFF_DIR)

    set deck [file join $folder blocks.sp]
    write_blocks $deck $::env(SIGNOFF_HEADER) $::env(SIGNOFF_NETLIST)
    set parameters [read_figures [run_ngspice $deck blocks] model_parameter $parameter_names]

    set deck [file join $folder step.sp]
    write_step $deck $::env(SIGNOFF_HEADER) $::env(SIGNOFF_NETLIST) $root
    set transistor [read_figures [run_ngspice $deck step] model_step {reset_level settled}]

    set model [read_figures [run_model $folder $root $parameters] model_step {reset_level settled}]

    set noise [measure_decision_noise $folder $::env(SIGNOFF_HEADER) $::env(SIGNOFF_NETLIST) $parameters]
    set handle [open [file join $folder decision_noise.log] w]
    puts $handle "model_parameter DECISION_NOISE [dict get $noise decision]"
    close $handle

    puts "error_mv = [settled_error $transistor $model]"
    puts "reset_error_mv = [expr {1e3 * abs([dict get $transistor reset_level] - [dict get $model reset_level])}]"
    puts "gain_db = [expr {20 * log10([dict get $parameters GAIN])}]"
    puts "gm_us = [expr {1e6 * [dict get $parameters GM]}]"
    puts "tau_ns = [expr {1e9 * [dict get $parameters TAU]}]"
    puts "cap_ratio = [expr {[dict get $parameters CS] / [dict get $parameters CF]}]"
    puts "cin_ff = [expr {1e15 * [dict get $parameters CIN]}]"
    puts "load_pf = [expr {1e12 * [dict get $parameters LOAD]}]"
    puts "offset_mv = [expr {1e3 * [dict get $parameters OFFSET]}]"
    puts "lsb_mv = [expr {1e3 * [dict get $parameters LSB]}]"
    puts "half_mv = [expr {1e3 * [dict get $parameters HALF_STEP]}]"
    puts "injection_fc = [expr {1e15 * [dict get $parameters INJECTION]}]"
    puts "slew_rise_ua = [expr {1e6 * [dict get $parameters SLEW_RISE]}]"
    puts "slew_fall_ua = [expr {1e6 * [dict get $parameters SLEW_FALL]}]"
    puts "decision_noise_uv = [expr {1e6 * [dict get $noise decision]}]"
    puts "ota_window_noise_uv = [expr {1e6 * [dict get $noise ota]}]"
    puts "latch_noise_uv = [expr {1e6 * [dict get $noise latch]}]"
    puts "latch_window_ps = [expr {1e12 * [dict get $noise window]}]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch main message]} {
        puts stderr "model: $message"
        exit 1
    }
}
