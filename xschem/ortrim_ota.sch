v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -270 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -240 0 0 {name=p3 lab=inp}
C {ipin.sym} -400 -210 0 0 {name=p4 lab=inn}
C {opin.sym} -400 -180 0 0 {name=p5 lab=out}
C {iopin.sym} -400 -150 0 0 {name=p6 lab=trimp}
C {iopin.sym} -400 -120 0 0 {name=p7 lab=trimn}
C {ipin.sym} -400 -90 0 0 {name=p8 lab=ncrs}
C {ipin.sym} -400 -60 0 0 {name=p9 lab=ncas}
C {ipin.sym} -400 -30 0 0 {name=p10 lab=pcas}
C {ipin.sym} -400 0 0 0 {name=p11 lab=pcrs}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=Mtail L=2 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l1 lab=tail}
C {lab_pin.sym} -20 400 0 0 {name=l2 lab=ncrs}
C {lab_pin.sym} 20 400 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 430 0 0 {name=l4 lab=vss}
T {four copies of the ncrs diode density for 20 uA} 40 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 250 200 0 0 {name=Minp L=1 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 270 170 0 0 {name=l5 lab=trimp}
C {lab_pin.sym} 230 200 0 0 {name=l6 lab=inp}
C {lab_pin.sym} 270 200 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 270 230 0 0 {name=l8 lab=tail}
T {20 um2 for offset, twice the density of the reference gm device} 290 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 200 0 0 {name=Minn L=1 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 170 0 0 {name=l9 lab=trimn}
C {lab_pin.sym} 480 200 0 0 {name=l10 lab=inn}
C {lab_pin.sym} 520 200 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 520 230 0 0 {name=l12 lab=tail}
T {matches Minp} 540 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 750 -200 0 0 {name=Mpsp L=1.5 W=360 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 770 -230 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 730 -200 0 0 {name=l14 lab=pcrs}
C {lab_pin.sym} 770 -200 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 770 -170 0 0 {name=l16 lab=trimp}
T {L=1.5 for matching, as the largest share of the untrimmed offset; W/L=240 keeps 50 mV above Vdsat at 1.62 V when fast and hot} 790 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 -200 0 0 {name=Mpsn L=1.5 W=360 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1120 -230 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 1080 -200 0 0 {name=l18 lab=pcrs}
C {lab_pin.sym} 1120 -200 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 1120 -170 0 0 {name=l20 lab=trimn}
T {matches Mpsp} 1140 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 750 0 0 0 {name=Mpcp L=1 W=135 nf=9 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 770 -30 0 0 {name=l21 lab=trimp}
C {lab_pin.sym} 730 0 0 0 {name=l22 lab=pcas}
C {lab_pin.sym} 770 0 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 770 30 0 0 {name=l24 lab=left}
T {W=135 shares the 0.36 V above 1.26 V with the source; L=1 keeps the folding pole high} 790 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 0 0 0 {name=Mpcn L=1 W=135 nf=9 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1120 -30 0 0 {name=l25 lab=trimn}
C {lab_pin.sym} 1080 0 0 0 {name=l26 lab=pgate}
C {lab_pin.sym} 1120 0 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 1120 30 0 0 {name=l28 lab=out}
T {matches Mpcp; its gate is boosted} 1140 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 750 200 0 0 {name=Mncp L=1 W=30 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 770 170 0 0 {name=l29 lab=left}
C {lab_pin.sym} 730 200 0 0 {name=l30 lab=ncas}
C {lab_pin.sym} 770 200 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 770 230 0 0 {name=l32 lab=sinkp}
T {W=30 for 50 mV of margin at 0.40 V, slow and hot with low-resistance poly} 790 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 200 0 0 {name=Mncn L=1 W=30 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 170 0 0 {name=l33 lab=out}
C {lab_pin.sym} 1080 200 0 0 {name=l34 lab=ngate}
C {lab_pin.sym} 1120 200 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 1120 230 0 0 {name=l36 lab=sinkn}
T {matches Mncp; its gate is boosted} 1140 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 750 400 0 0 {name=Mnsp L=2 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 770 370 0 0 {name=l37 lab=sinkp}
C {lab_pin.sym} 730 400 0 0 {name=l38 lab=left}
C {lab_pin.sym} 770 400 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 770 430 0 0 {name=l40 lab=vss}
T {L=2 for ro; W=40 leaves room for it at 0.40 V} 790 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 400 0 0 {name=Mnsn L=2 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 370 0 0 {name=l41 lab=sinkn}
C {lab_pin.sym} 1080 400 0 0 {name=l42 lab=left}
C {lab_pin.sym} 1120 400 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 1120 430 0 0 {name=l44 lab=vss}
T {matches Mnsp} 1140 410 0 0 0.2 0.2 {}
T {Boosters hold trimn at trimp and sinkn at sinkp, which lifts the output resistance where the stack has only 0.36 V.} 1900 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 200 0 0 {name=Mbpa L=8 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 170 0 0 {name=l101 lab=bpa}
C {lab_pin.sym} 1880 200 0 0 {name=l102 lab=trimp}
C {lab_pin.sym} 1920 200 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 1920 230 0 0 {name=l104 lab=bptail}
T {booster pair at 0.5 uA; L=8 lowers its gm, which keeps the booster's crossover below the loop's, and lifts Vgs so bptail stays below pgate when cold} 1940 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2150 200 0 0 {name=Mbpb L=8 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2170 170 0 0 {name=l105 lab=pgate}
C {lab_pin.sym} 2130 200 0 0 {name=l106 lab=trimn}
C {lab_pin.sym} 2170 200 0 0 {name=l107 lab=vss}
C {lab_pin.sym} 2170 230 0 0 {name=l108 lab=bptail}
T {matches Mbpa} 2190 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1900 0 0 0 {name=Mbpla L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1920 -30 0 0 {name=l109 lab=vdd}
C {lab_pin.sym} 1880 0 0 0 {name=l110 lab=bpa}
C {lab_pin.sym} 1920 0 0 0 {name=l111 lab=vdd}
C {lab_pin.sym} 1920 30 0 0 {name=l112 lab=bpa}
T {booster load; L=2 for gain, which cuts the booster's own offset, at the gate area of W=2 L=1} 1940 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2150 0 0 0 {name=Mbplb L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2170 -30 0 0 {name=l113 lab=vdd}
C {lab_pin.sym} 2130 0 0 0 {name=l114 lab=bpa}
C {lab_pin.sym} 2170 0 0 0 {name=l115 lab=vdd}
C {lab_pin.sym} 2170 30 0 0 {name=l116 lab=pgate}
T {matches Mbpla} 2190 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2025 400 0 0 {name=Mbpt L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2045 370 0 0 {name=l117 lab=bptail}
C {lab_pin.sym} 2005 400 0 0 {name=l118 lab=ncrs}
C {lab_pin.sym} 2045 400 0 0 {name=l119 lab=vss}
C {lab_pin.sym} 2045 430 0 0 {name=l120 lab=vss}
T {one fifth of the ncrs diode, 1 uA} 2065 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2500 400 0 0 {name=Mlsp L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2520 370 0 0 {name=l121 lab=lsp}
C {lab_pin.sym} 2480 400 0 0 {name=l122 lab=sinkp}
C {lab_pin.sym} 2520 400 0 0 {name=l123 lab=vdd}
C {lab_pin.sym} 2520 430 0 0 {name=l124 lab=vss}
T {follower lifts sinkp by a Vsg, so an NMOS pair can sense it} 2540 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2750 400 0 0 {name=Mlsn L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2770 370 0 0 {name=l125 lab=lsn}
C {lab_pin.sym} 2730 400 0 0 {name=l126 lab=sinkn}
C {lab_pin.sym} 2770 400 0 0 {name=l127 lab=vdd}
C {lab_pin.sym} 2770 430 0 0 {name=l128 lab=vss}
T {matches Mlsp} 2790 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2500 200 0 0 {name=Mlspbias L=1 W=4.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2520 170 0 0 {name=l129 lab=vdd}
C {lab_pin.sym} 2480 200 0 0 {name=l130 lab=pcrs}
C {lab_pin.sym} 2520 200 0 0 {name=l131 lab=vdd}
C {lab_pin.sym} 2520 230 0 0 {name=l132 lab=lsp}
T {about a thirtieth of a PMOS source's current; L=1 keeps lsp light for the NMOS booster's margin} 2540 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2750 200 0 0 {name=Mlsnbias L=1 W=4.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2770 170 0 0 {name=l133 lab=vdd}
C {lab_pin.sym} 2730 200 0 0 {name=l134 lab=pcrs}
C {lab_pin.sym} 2770 200 0 0 {name=l135 lab=vdd}
C {lab_pin.sym} 2770 230 0 0 {name=l136 lab=lsn}
T {matches Mlspbias} 2790 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3100 200 0 0 {name=Mbna L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3120 170 0 0 {name=l137 lab=bna}
C {lab_pin.sym} 3080 200 0 0 {name=l138 lab=lsp}
C {lab_pin.sym} 3120 200 0 0 {name=l139 lab=vss}
C {lab_pin.sym} 3120 230 0 0 {name=l140 lab=bntail}
T {booster pair at 0.5 uA} 3140 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3350 200 0 0 {name=Mbnb L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3370 170 0 0 {name=l141 lab=ngate}
C {lab_pin.sym} 3330 200 0 0 {name=l142 lab=lsn}
C {lab_pin.sym} 3370 200 0 0 {name=l143 lab=vss}
C {lab_pin.sym} 3370 230 0 0 {name=l144 lab=bntail}
T {matches Mbna} 3390 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3100 0 0 0 {name=Mbnla L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3120 -30 0 0 {name=l145 lab=vdd}
C {lab_pin.sym} 3080 0 0 0 {name=l146 lab=bna}
C {lab_pin.sym} 3120 0 0 0 {name=l147 lab=vdd}
C {lab_pin.sym} 3120 30 0 0 {name=l148 lab=bna}
T {booster load} 3140 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3350 0 0 0 {name=Mbnlb L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3370 -30 0 0 {name=l149 lab=vdd}
C {lab_pin.sym} 3330 0 0 0 {name=l150 lab=bna}
C {lab_pin.sym} 3370 0 0 0 {name=l151 lab=vdd}
C {lab_pin.sym} 3370 30 0 0 {name=l152 lab=ngate}
T {matches Mbnla} 3390 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3225 400 0 0 {name=Mbnt L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3245 370 0 0 {name=l153 lab=bntail}
C {lab_pin.sym} 3205 400 0 0 {name=l154 lab=ncrs}
C {lab_pin.sym} 3245 400 0 0 {name=l155 lab=vss}
C {lab_pin.sym} 3245 430 0 0 {name=l156 lab=vss}
T {one fifth of the ncrs diode, 1 uA} 3265 410 0 0 0.2 0.2 {}
