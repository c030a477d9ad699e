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
* track, load and code_in stay low, so the logic searches and holds.
.include $ROOT/benches/logic.inc
atracking [0 0 0 0 0 0 0 0] [dcode5 dcode4 dcode3 dcode2 dcode1 dcode0 dload dtrack] tologic

* stimulus
* Enable comes exactly at the end of the supply ramp, before the bias has settled.
vrst rst_n 0 pwl(0 0 0.8u 0 0.802u {vdd})
vcal cal_en 0 pwl(0 0 1u 0 1.002u {vdd})
vphi phi_rst 0 pwl(0 0 18u 0 18.002u {vdd} 19.5u {vdd} 19.502u 0)
vprst prst_src 0 pwl(0 0 16u 0 16.002u {vdd} 20u {vdd} 20.002u 0 20.5u 0 20.502u {vdd})
vsel sel_src 0 pwl(0 0 18u 0 18.002u {vdd})
xbufprst prst_src vss vss vdd vdd prst_n sky130_fd_sc_hd__buf_2
xbufsel sel_src vss vss vdd vdd sel sky130_fd_sc_hd__buf_2
