* Ortrim channel testbench circuit

.include $ROOT/spice/ortrim_afe.spice

* solver
* KLU factors the extracted channel three times faster than the default sparse solver, with the same
* figures. The noise testbench must not use it.
.options klu

* supplies
vsupply vsrc 0 pwl(0 0 1u {vdd})
rsupply vsrc vdd 0.5
vground vss 0 0
vrefsrc vrefsrc 0 pwl(0 0 1u 1.2)
rvref vrefsrc vref 200
cvref vref 0 10p

* pixel, photodiode and column line
xpixel vdd vss pd prst_n sel col ortrim_pixel
cpd pd 0 10f
.param photo=1.7n
iphoto pd 0 pulse(0 {photo} 16.5u 20n 20n 1u 100u)
ccol col 0 1p

* device under test
xafe vdd vss col out vref sw_rst sw_cal cmp_clk half trim5 trim4 trim3 trim2 trim1 trim0 cmp_q ortrim_afe
cadc out 0 2p

* trim search
.model search d_cosim simulation="ivlng" sim_args=["$ROOT/build/ortrim_cal_cosim.vvp"]
.model tologic adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=100p fall_delay=100p
.model fromlogic dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n
xbufq cmp_q vss vss vdd vdd cmp_qb sky130_fd_sc_hd__buf_2
ainputs [clk rst_n cal_en phi_rst cmp_qb] [dclk drst_n dcal_en dphi_rst dcmp_q] tologic
alogic [dclk drst_n dcal_en dphi_rst dcmp_q] [dtrim5 dtrim4 dtrim3 dtrim2 dtrim1 dtrim0 dhalf dsw_rst dsw_cal dcmp_clk dcal_busy dcal_done] search
aoutputs [dtrim5 dtrim4 dtrim3 dtrim2 dtrim1 dtrim0 dhalf dsw_rst dsw_cal dcmp_clk dcal_busy dcal_done]
+ [ltrim5 ltrim4 ltrim3 ltrim2 ltrim1 ltrim0 lhalf lsw_rst lsw_cal lcmp_clk cal_busy cal_done] fromlogic
* A held code can replace the search's, so that a run can be repeated at another temperature.
.param force=0 bit5=0 bit4=0 bit3=0 bit2=0 bit1=0 bit0=0
vforce force 0 {force*vdd}
vheld5 held5 0 {bit5*vdd}
vheld4 held4 0 {bit4*vdd}
vheld3 held3 0 {bit3*vdd}
vheld2 held2 0 {bit2*vdd}
vheld1 held1 0 {bit1*vdd}
vheld0 held0 0 {bit0*vdd}
xmux5 ltrim5 held5 force vss vss vdd vdd trim5 sky130_fd_sc_hd__mux2_1
xmux4 ltrim4 held4 force vss vss vdd vdd trim4 sky130_fd_sc_hd__mux2_1
xmux3 ltrim3 held3 force vss vss vdd vdd trim3 sky130_fd_sc_hd__mux2_1
xmux2 ltrim2 held2 force vss vss vdd vdd trim2 sky130_fd_sc_hd__mux2_1
xmux1 ltrim1 held1 force vss vss vdd vdd trim1 sky130_fd_sc_hd__mux2_1
xmux0 ltrim0 held0 force vss vss vdd vdd trim0 sky130_fd_sc_hd__mux2_1
xbufhalf lhalf vss vss vdd vdd half sky130_fd_sc_hd__buf_2
xbufrst lsw_rst vss vss vdd vdd sw_rst sky130_fd_sc_hd__buf_2
xbufcal lsw_cal vss vss vdd vdd sw_cal sky130_fd_sc_hd__buf_2
xbufclk lcmp_clk vss vss vdd vdd cmp_clk sky130_fd_sc_hd__buf_2
rbusy cal_busy 0 1meg
rdone cal_done 0 1meg

* stimulus
* Enable comes exactly at the end of the supply ramp, before the bias has settled.
vclk clk 0 pulse(0 {vdd} 50n 2n 2n 48n 100n)
vrst rst_n 0 pwl(0 0 0.8u 0 0.802u {vdd})
vcal cal_en 0 pwl(0 0 1u 0 1.002u {vdd})
vphi phi_rst 0 pwl(0 0 18u 0 18.002u {vdd} 19.5u {vdd} 19.502u 0)
vprst prst_src 0 pwl(0 0 16u 0 16.002u {vdd} 20u {vdd} 20.002u 0 20.5u 0 20.502u {vdd})
vsel sel_src 0 pwl(0 0 18u 0 18.002u {vdd})
xbufprst prst_src vss vss vdd vdd prst_n sky130_fd_sc_hd__buf_2
xbufsel sel_src vss vss vdd vdd sel sky130_fd_sc_hd__buf_2
