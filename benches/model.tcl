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

* code 32 for the amplifier copies
xbuf5 high vss vss vdd vdd trim5 sky130_fd_sc_hd__buf_2
xbuf4 low vss vss vdd vdd trim4 sky130_fd_sc_hd__buf_2
xbuf3 low vss vss vdd vdd trim3 sky130_fd_sc_hd__buf_2
xbuf2 low vss vss vdd vdd trim2 sky130_fd_sc_hd__buf_2
xbuf1 low vss vss vdd vdd trim1 sky130_fd_sc_hd__buf_2
xbuf0 low vss vss vdd vdd trim0 sky130_fd_sc_hd__buf_2
xbufh low vss vss vdd vdd half sky130_fd_sc_hd__buf_2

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
xcapsc colc sumc outc ortrim_caps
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
xcapsl coll suml outl ortrim_caps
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
xcapsi coli sumi outi ortrim_caps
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
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch main message]} {
        puts stderr "model: $message"
        exit 1
    }
}
