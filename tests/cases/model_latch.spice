* The cells of bench model
.subckt ortrim_other vdd vss a tail
XMx a a tail vss sky130_fd_pr__nfet_01v8 l=1 w=1 nf=1
.ends ortrim_other

.subckt ortrim_strongarm vdd vss inp inn clk q
XMc2n clki clkb vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1
XMtail tail clki vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29'
+ as='int((nf+2)/2) * W/nf * 0.29'
XM1 fp inp tail vss sky130_fd_pr__nfet_01v8 l=0.5 w=8
+ nf=4
XM2 fn inn tail vss sky130_fd_pr__nfet_01v8 l=0.5 w=8 nf=4
XM3 outn outp fp vss sky130_fd_pr__nfet_01v8 l=0.3 w=2 nf=1
Cw1 outn vss 1f m=1
.ends ortrim_strongarm
