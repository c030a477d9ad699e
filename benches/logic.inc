* Ortrim trim search in d_cosim, with its bridges and output buffers

* The 10 MHz clock is an XSPICE oscillator, so the analog solver takes no steps at its edges. d_cosim runs
* the search only on accepted time points, so its outputs are delayed by 30 ns, more than the 25 ns step
* limit. The clock therefore rises at 22.1 ns and every 100 ns after, 30 ns ahead of the edges at 51.1 ns
* that the stimuli are timed against, and each output still changes 1 ns after such an edge.
.model search d_cosim simulation="ivlng" delay=30n sim_args=["$ROOT/build/ortrim_cal_cosim.vvp"]
.model clock d_osc(cntl_array=[0 1] freq_array=[10e6 10e6] duty_cycle=0.5 init_phase=100.44 rise_delay=1p fall_delay=1p)
.model tologic adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=100p fall_delay=100p
.model fromlogic dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n
vclock clock_control 0 0
aclock clock_control dclk clock
xbufq cmp_q vss vss vdd vdd cmp_qb sky130_fd_sc_hd__buf_2
ainputs [rst_n cal_en phi_rst cmp_qb] [drst_n dcal_en dphi_rst dcmp_q] tologic
alogic [dcode5 dcode4 dcode3 dcode2 dcode1 dcode0 dload dtrack dclk drst_n dcal_en dphi_rst dcmp_q]
+ [dtrim_end dtrim5 dtrim4 dtrim3 dtrim2 dtrim1 dtrim0 dhalf dsw_rst dsw_cal dcmp_clk dcal_busy dcal_done] search
aoutputs [dtrim5 dtrim4 dtrim3 dtrim2 dtrim1 dtrim0 dhalf dsw_rst dsw_cal dcmp_clk dcal_busy dcal_done]
+ [ltrim5 ltrim4 ltrim3 ltrim2 ltrim1 ltrim0 lhalf lsw_rst lsw_cal lcmp_clk cal_busy cal_done] fromlogic
xbuf5 ltrim5 vss vss vdd vdd trim5 sky130_fd_sc_hd__buf_2
xbuf4 ltrim4 vss vss vdd vdd trim4 sky130_fd_sc_hd__buf_2
xbuf3 ltrim3 vss vss vdd vdd trim3 sky130_fd_sc_hd__buf_2
xbuf2 ltrim2 vss vss vdd vdd trim2 sky130_fd_sc_hd__buf_2
xbuf1 ltrim1 vss vss vdd vdd trim1 sky130_fd_sc_hd__buf_2
xbuf0 ltrim0 vss vss vdd vdd trim0 sky130_fd_sc_hd__buf_2
xbufhalf lhalf vss vss vdd vdd half sky130_fd_sc_hd__buf_2
xbufrst lsw_rst vss vss vdd vdd sw_rst sky130_fd_sc_hd__buf_2
xbufcal lsw_cal vss vss vdd vdd sw_cal sky130_fd_sc_hd__buf_2
xbufclk lcmp_clk vss vss vdd vdd cmp_clk sky130_fd_sc_hd__buf_2
rbusy cal_busy 0 1meg
rdone cal_done 0 1meg
