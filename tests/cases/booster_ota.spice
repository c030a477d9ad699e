* OTA netlist for the booster bench tests
.subckt other a b
R1 a b 1k
.ends
.subckt ortrim_ota vdd vss inp inn out trimp trimn ncrs ncas pcas pcrs
XMpcn out pgate trimn vdd sky130_fd_pr__pfet_01v8_lvt l=1 w=135
+ nf=9
X12 out pgate trimn vdd sky130_fd_pr__pfet_01v8_lvt l=1 w=15
XMncn out ngate sinkn vss sky130_fd_pr__nfet_01v8 l=1 w=30 nf=3
XMbpb pgate trimn bptail vss sky130_fd_pr__nfet_01v8 l=2 w=1 nf=1
C3 pgate vss 1.5f
.ends ortrim_ota
