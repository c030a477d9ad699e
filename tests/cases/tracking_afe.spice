* front end for the tracking bench's tests
.subckt ortrim_afe vdd vss col out vref sw_rst sw_cal cmp_clk half trim5 trim4 trim3 trim2 trim1 trim0
+ cmp_q
xota vdd vss vref sum out trimp trimn ncrs ncas pcas pcrs ortrim_ota
xscal vdd vss vref sum sw_cal ortrim_switch
xcmp vdd vss out vref cmp_clk cmp_q ortrim_strongarm
.ends ortrim_afe
