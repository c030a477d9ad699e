* The cells of bench settle
* ortrim_ota, extracted by Magic
.subckt ortrim_ota vdd vss inp inn out trimp trimn ncrs ncas pcas pcrs
X0 trimp inp tail vss sky130_fd_pr__nfet_01v8 ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10 l=1
.ends ortrim_ota
* ortrim_trimdac, extracted by Magic
.subckt ortrim_trimdac vdd vss idac trim5 trim4 trim3 trim2 trim1 trim0 half trimp trimn
.ends ortrim_trimdac
* ortrim_iref
.subckt ortrim_iref vdd vss iout
.ends ortrim_iref
