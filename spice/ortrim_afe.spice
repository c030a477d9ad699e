* Ortrim analog front end

.subckt ortrim_afe vdd vss col out vref sw_rst sw_cal cmp_clk half trim5 trim4 trim3 trim2 trim1 trim0 cmp_q

* bias
xiref vdd vss ibias ortrim_iref
xcbias vdd vss ibias ncrs ncas pcas pcrs ortrim_cbias
xcolload col ncrs ncas vss ortrim_colload

* amplifier
xota vdd vss vref sum out trimp trimn ncrs ncas pcas pcrs ortrim_ota
xcaps col sum out vss ortrim_caps
xsrst vdd vss sum out sw_rst ortrim_switch
xscal vdd vss vref sum sw_cal ortrim_switch

* offset trim
xtrimref vdd vss vref ncrs idac ortrim_trimref
xtrimdac vdd vss idac trim5 trim4 trim3 trim2 trim1 trim0 half trimp trimn ortrim_trimdac

* comparator
* The latch's tail pulls about 40 fC out of each input as it strobes. out holds about 2.3 pF, so the
* latch takes vref through 20 kOhm onto 2.3 pF of its own, and the dip is the same on both inputs.
xrlatch vref vref_latch vss sky130_fd_pr__res_high_po_0p35 L=3.5 mult=1 m=1
xclatch vref_latch vss sky130_fd_pr__cap_mim_m3_1 W=33.2 L=33.2 MF=1 m=1
xcmp vdd vss out vref_latch cmp_clk cmp_q ortrim_strongarm

* wire loads
* These are the routes between cells, which no cell's layout holds yet. The sum node is kept short
* and shielded, so 5 fF is an estimate for the route from the caps to the OTA.
cwsum sum vss 5f
cwout out vss 20f
cwvref vref vss 20f
cwbias1 ncrs vss 10f
cwbias2 ncas vss 10f
cwbias3 pcas vss 10f
cwbias4 pcrs vss 10f

.ends ortrim_afe
