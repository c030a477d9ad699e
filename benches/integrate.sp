Ortrim open-loop integration of a 0.2 mV input offset in one calibration integrate phase

* solver
.options klu

* supplies
vsupply vsrc 0 pwl(0 0 1u {vdd})
rsupply vsrc vdd 0.5
vground vss 0 0
vrefsrc vrefsrc 0 pwl(0 0 1u 1.2)
rvref vrefsrc vref 200
cvref vref 0 10p

* bias
xiref vdd vss ibias ortrim_iref
xcbias vdd vss ibias ncrs ncas pcas pcrs ortrim_cbias

* device under test
* The known offset sits in series with the OTA's non-inverting input, and S_cal holds sum at vref,
* as in the search. Col rests at a static level with the row deselected.
vadded shifted vref 0
xota vdd vss shifted sum out trimp trimn ncrs ncas pcas pcrs ortrim_ota
xcaps col sum out vss ortrim_caps
xsrst vdd vss sum out sw_rst ortrim_switch
xscal vdd vss vref sum sw_cal ortrim_switch
cwsum sum vss 5f
cwout out vss 20f

* offset trim at the search's first trial code, with the half-LSB cell on
xtrimref vdd vss vref ncrs idac ortrim_trimref
xtrimdac vdd vss idac trim5 trim4 trim3 trim2 trim1 trim0 half trimp trimn ortrim_trimdac

* loads
vcolsrc colsrc 0 pwl(0 0 1u 0.9)
rcol colsrc col 10k
ccol col 0 1p
xcmp vdd vss out vref cmp_clk cmp_q ortrim_strongarm
cadc out 0 2p
rcmp cmp_q 0 1meg

* controls
* S_rst opens at 5 us, and S_cal closes half a clock cycle later, as the search drives them.
vrst rst_src 0 pwl(0 0 0.1u 0 0.102u {vdd} 5u {vdd} 5.002u 0)
vcal cal_src 0 pwl(0 0 5.05u 0 5.052u {vdd})
vlow low 0 0
vhigh high 0 {vdd}
xbufrst rst_src vss vss vdd vdd sw_rst sky130_fd_sc_hd__buf_2
xbufcal cal_src vss vss vdd vdd sw_cal sky130_fd_sc_hd__buf_2
xbufclk low vss vss vdd vdd cmp_clk sky130_fd_sc_hd__buf_2
xbufhalf high vss vss vdd vdd half sky130_fd_sc_hd__buf_2
xbuf5 high vss vss vdd vdd trim5 sky130_fd_sc_hd__buf_2
xbuf4 low vss vss vdd vdd trim4 sky130_fd_sc_hd__buf_2
xbuf3 low vss vss vdd vdd trim3 sky130_fd_sc_hd__buf_2
xbuf2 low vss vss vdd vdd trim2 sky130_fd_sc_hd__buf_2
xbuf1 low vss vss vdd vdd trim1 sky130_fd_sc_hd__buf_2
xbuf0 low vss vss vdd vdd trim0 sky130_fd_sc_hd__buf_2

.control
set num_threads=1
save v(out) v(vref)

* The offset of the OTA itself also integrates, so the phase is run with and without the added
* 0.2 mV, and the difference of out at the strobe is the move that the 0.2 mV alone makes.
tran 2n 6.9u 0 5n
meas tran out_reset find v(out) at=4.95u
meas tran out_plain find v(out) at=6.8u
* keep the first run's figures, because the second run opens a new plot
set reset_v = $&out_reset
set plain_v = $&out_plain
alter vadded dc=0.2m
tran 2n 6.9u 0 5n
meas tran out_added find v(out) at=6.8u

* measurements
* The strobe comes 18 clock cycles, 1.8 us, after S_rst opens.
let own_move_mv = ($plain_v - $reset_v) * 1e3
let step_mv = (out_added - $plain_v) * 1e3
let integration_gain = step_mv / 0.2
print own_move_mv step_mv integration_gain
.endc
.end
