Ortrim settling of a 0.8 V output step into 2 pF

* solver
.options klu

.include $ROOT/spice/ortrim_afe.spice

* supplies
vsupply vsrc 0 pwl(0 0 1u {vdd})
rsupply vsrc vdd 0.5
vground vss 0 0
vrefsrc vrefsrc 0 pwl(0 0 1u 1.2)
rvref vrefsrc vref 200
cvref vref 0 10p

* column stand-in
* The column steps up by 0.2 V, as at a pixel reset, and back down,
* then by 2.5 mV, a 10 mV step of out whose overshoot is compared with the phase margin.
vcolsrc colsrc 0 pwl(0 0.75 5.5u 0.75 5.52u 0.95 8.5u 0.95 8.52u 0.75 12u 0.75 12.02u 0.7525)
rcol colsrc col 10k
ccol col 0 1p

* device under test
xafe vdd vss col out vref sw_rst sw_cal cmp_clk half trim5 trim4 trim3 trim2 trim1 trim0 cmp_q ortrim_afe
cadc out 0 2p

* controls
vrst rst_src 0 pwl(0 0 0.1u 0 0.102u {vdd} 5u {vdd} 5.002u 0)
vlow low 0 0
vhigh high 0 {vdd}
xbufrst rst_src vss vss vdd vdd sw_rst sky130_fd_sc_hd__buf_2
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
save v(out)
tran 2n 14u 0 5n

* measurements
meas tran out_low find v(out) at=8.45u
meas tran out_high find v(out) at=11.45u
let error_down = abs(v(out) - out_low)
let error_up = abs(v(out) - out_high)
meas tran t_down when error_down=1m fall=last from=5.5u to=8.45u
meas tran t_up when error_up=1m fall=last from=8.5u to=11.45u
let settle_down_us = (t_down - 5.5u) * 1e6
let settle_up_us = (t_up - 8.5u) * 1e6
let settle_us = max(settle_down_us, settle_up_us)
let step_v = out_high - out_low
print settle_down_us settle_up_us settle_us step_v
meas tran out_before find v(out) at=11.95u
meas tran out_after find v(out) at=13.95u
meas tran out_min min v(out) from=12u to=13.95u
let small_step_mv = (out_before - out_after) * 1e3
let overshoot_pct = (out_after - out_min) / (out_before - out_after) * 100
print small_step_mv overshoot_pct
* write out for the datasheet plot
wrdata settle_out.txt v(out)
.endc
.end
