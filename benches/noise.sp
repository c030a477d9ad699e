Ortrim output noise of pixel follower, column and gain stage, estimated from .noise

* supplies
vsupply vdd 0 {vdd}
vground vss 0 0
vrefsrc vrefsrc 0 1.2
rvref vrefsrc vref 200
cvref vref 0 10p

* pixel and column line
* The photodiode is held by a noiseless 1 TOhm, so pixel reset noise stays out of the figure.
vpdsrc pdsrc 0 {vdd - 0.1} ac 1
rpd pdsrc pd 1e12 noisy=0
cpd pd 0 10f
xpixel vdd vss pd prst_n sel col ortrim_pixel
ccol col 0 1p

* bias
xiref vdd vss ibias ortrim_iref
xcbias vdd vss ibias ncrs ncas pcas pcrs ortrim_cbias
xcolload col ncrs ncas vss ortrim_colload

* amplifier with S_rst open
* A noiseless 1 TOhm across Cf sets the operating point in place of the open S_rst. The open
* switches are left out, because their junction leakage through the 1 TOhm would move out by
* hundreds of millivolts, and 10 fF stands in for them on sum.
xota vdd vss vref sum out trimp trimn ncrs ncas pcas pcrs ortrim_ota
xcaps col sum out ortrim_caps
rbleed sum out 1e12 noisy=0
csum sum vss 10f

* offset trim at mid code
xtrimref vdd vss vref ncrs idac ortrim_trimref
xtrimdac vdd vss idac trim5 trim4 trim3 trim2 trim1 trim0 half trimp trimn ortrim_trimdac

* loads
xcmp vdd vss out vref cmp_clk cmp_q ortrim_strongarm
cadc out 0 2p
rcmp cmp_q 0 1meg

* controls
vlow low 0 0
vhigh high 0 {vdd}
xbufsel high vss vss vdd vdd sel sky130_fd_sc_hd__buf_2
xbufprst high vss vss vdd vdd prst_n sky130_fd_sc_hd__buf_2
xbufclk low vss vss vdd vdd cmp_clk sky130_fd_sc_hd__buf_2
xbufhalf low vss vss vdd vdd half sky130_fd_sc_hd__buf_2
xbuf5 high vss vss vdd vdd trim5 sky130_fd_sc_hd__buf_2
xbuf4 low vss vss vdd vdd trim4 sky130_fd_sc_hd__buf_2
xbuf3 low vss vss vdd vdd trim3 sky130_fd_sc_hd__buf_2
xbuf2 low vss vss vdd vdd trim2 sky130_fd_sc_hd__buf_2
xbuf1 low vss vss vdd vdd trim1 sky130_fd_sc_hd__buf_2
xbuf0 low vss vss vdd vdd trim0 sky130_fd_sc_hd__buf_2

.control
set num_threads=1
op
let out_dc = v(out)
let out_dc_error_mv = abs(v(out) - v(vref)) * 1e3
print out_dc out_dc_error_mv

* measurements
noise v(out) vpdsrc dec 20 1 10meg
setplot noise2
let out_uv = onoise_total * 1e6
print out_uv
.endc
.end
