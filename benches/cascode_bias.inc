* Ortrim cascode bias copy for the drawn cells' own benches

* reference current
* The constant-gm reference gives 4.82 uA at tt, 3.63 uA at ss and -40 C, 5.34 uA at ss and 125 C
* and 6.81 uA at ff and 1.98 V (iref bench of the channel). The deck picks its corner's value from
* the supply and the temperature, because this bench may hold no cell that is not drawn.
biref vdd ncrs i='vdd > 1.9 ? 6.805u : (vdd > 1.7 ? 4.8174u : (temper < 50 ? 3.6265u : 5.3407u))'

* bias generator
* A copy of the channel's cascode bias in kit transistors, at the sizes of ortrim_cbias. Its filter
* resistor on ncrs carries no current and is left out.
.param wnmirror=10 wpcrs=72 wncas=1.1 wpcas=5
xmdiode ncrs ncrs vss vss sky130_fd_pr__nfet_01v8 L=2 W={wnmirror} nf=1 ad={0.29*wnmirror} as={0.29*wnmirror} pd={2*(wnmirror+0.29)} ps={2*(wnmirror+0.29)} nrd={0.29/wnmirror} nrs={0.29/wnmirror} sa=0 sb=0 sd=0 mult=1
xmnpcrs pcrs ncrs vss vss sky130_fd_pr__nfet_01v8 L=2 W={wnmirror} nf=1 ad={0.29*wnmirror} as={0.29*wnmirror} pd={2*(wnmirror+0.29)} ps={2*(wnmirror+0.29)} nrd={0.29/wnmirror} nrs={0.29/wnmirror} sa=0 sb=0 sd=0 mult=1
xmpcrs pcrs pcrs vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1.5 W={wpcrs} nf=1 ad={0.29*wpcrs} as={0.29*wpcrs} pd={2*(wpcrs+0.29)} ps={2*(wpcrs+0.29)} nrd={0.29/wpcrs} nrs={0.29/wpcrs} sa=0 sb=0 sd=0 mult=1
xmpncas ncas pcrs vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1.5 W={wpcrs} nf=1 ad={0.29*wpcrs} as={0.29*wpcrs} pd={2*(wpcrs+0.29)} ps={2*(wpcrs+0.29)} nrd={0.29/wpcrs} nrs={0.29/wpcrs} sa=0 sb=0 sd=0 mult=1
xmncas ncas ncas vss vss sky130_fd_pr__nfet_01v8 L=1 W={wncas} nf=1 ad={0.29*wncas} as={0.29*wncas} pd={2*(wncas+0.29)} ps={2*(wncas+0.29)} nrd={0.29/wncas} nrs={0.29/wncas} sa=0 sb=0 sd=0 mult=1
xmnpcas pcas ncrs vss vss sky130_fd_pr__nfet_01v8 L=2 W={wnmirror} nf=1 ad={0.29*wnmirror} as={0.29*wnmirror} pd={2*(wnmirror+0.29)} ps={2*(wnmirror+0.29)} nrd={0.29/wnmirror} nrs={0.29/wnmirror} sa=0 sb=0 sd=0 mult=1
xmpcas pcas pcas vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W={wpcas} nf=1 ad={0.29*wpcas} as={0.29*wpcas} pd={2*(wpcas+0.29)} ps={2*(wpcas+0.29)} nrd={0.29/wpcas} nrs={0.29/wpcas} sa=0 sb=0 sd=0 mult=1
