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
C {ipin.sym} -400 -180 0 0 {name=p5 lab=clk}
C {opin.sym} -400 -150 0 0 {name=p6 lab=q}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -500 -400 0 0 {name=Mc1p L=0.35 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -480 -430 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -520 -400 0 0 {name=l2 lab=clk}
C {lab_pin.sym} -480 -400 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} -480 -370 0 0 {name=l4 lab=clkb}
T {local clock, sharp edge from any driver} -460 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -500 -200 0 0 {name=Mc1n L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -480 -230 0 0 {name=l5 lab=clkb}
C {lab_pin.sym} -520 -200 0 0 {name=l6 lab=clk}
C {lab_pin.sym} -480 -200 0 0 {name=l7 lab=vss}
C {lab_pin.sym} -480 -170 0 0 {name=l8 lab=vss}
T {local clock, sharp edge from any driver} -460 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -250 -400 0 0 {name=Mc2p L=0.35 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -230 -430 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} -270 -400 0 0 {name=l10 lab=clkb}
C {lab_pin.sym} -230 -400 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} -230 -370 0 0 {name=l12 lab=clki}
T {drives the tail and four precharge gates fast} -210 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -250 -200 0 0 {name=Mc2n L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -230 -230 0 0 {name=l13 lab=clki}
C {lab_pin.sym} -270 -200 0 0 {name=l14 lab=clkb}
C {lab_pin.sym} -230 -200 0 0 {name=l15 lab=vss}
C {lab_pin.sym} -230 -170 0 0 {name=l16 lab=vss}
T {drives the tail and four precharge gates fast} -210 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=Mtail L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l17 lab=tail}
C {lab_pin.sym} -20 200 0 0 {name=l18 lab=clki}
C {lab_pin.sym} 20 200 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 20 230 0 0 {name=l20 lab=vss}
T {strong tail for a fast first phase} 40 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=0.5 W=16 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l21 lab=fp}
C {lab_pin.sym} -20 0 0 0 {name=l22 lab=inp}
C {lab_pin.sym} 20 0 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 20 30 0 0 {name=l24 lab=tail}
T {W*L of 8 um2 for 2.2 mV offset sigma, eight fingers for the common centroid} 40 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 250 0 0 0 {name=M2 L=0.5 W=16 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 270 -30 0 0 {name=l25 lab=fn}
C {lab_pin.sym} 230 0 0 0 {name=l26 lab=inn}
C {lab_pin.sym} 270 0 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 270 30 0 0 {name=l28 lab=tail}
T {W*L of 8 um2 for 2.2 mV offset sigma, eight fingers for the common centroid} 290 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -200 0 0 {name=M3 L=0.3 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -230 0 0 {name=l29 lab=outn}
C {lab_pin.sym} -20 -200 0 0 {name=l30 lab=outp}
C {lab_pin.sym} 20 -200 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 20 -170 0 0 {name=l32 lab=fp}
T {L=0.3 because its mismatch adds to the offset, two fingers for the common centroid, 2 um each as narrower fingers mismatch more} 40 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 250 -200 0 0 {name=M4 L=0.3 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 270 -230 0 0 {name=l33 lab=outp}
C {lab_pin.sym} 230 -200 0 0 {name=l34 lab=outn}
C {lab_pin.sym} 270 -200 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 270 -170 0 0 {name=l36 lab=fn}
T {L=0.3 because its mismatch adds to the offset, two fingers for the common centroid, 2 um each as narrower fingers mismatch more} 290 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -400 0 0 {name=M5 L=0.35 W=2 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -430 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} -20 -400 0 0 {name=l38 lab=outp}
C {lab_pin.sym} 20 -400 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 20 -370 0 0 {name=l40 lab=outn}
T {lvt, regenerates at 1.62 V, two fingers for the common centroid, 1 um each as narrower fingers mismatch more} 40 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 250 -400 0 0 {name=M6 L=0.35 W=2 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 270 -430 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 230 -400 0 0 {name=l42 lab=outn}
C {lab_pin.sym} 270 -400 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 270 -370 0 0 {name=l44 lab=outp}
T {lvt, regenerates at 1.62 V, two fingers for the common centroid, 1 um each as narrower fingers mismatch more} 290 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 -400 0 0 {name=M7 L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 -430 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} 480 -400 0 0 {name=l46 lab=clki}
C {lab_pin.sym} 520 -400 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 520 -370 0 0 {name=l48 lab=outn}
T {small, precharge has 50 ns at least} 540 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 750 -400 0 0 {name=M8 L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 770 -430 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 730 -400 0 0 {name=l50 lab=clki}
C {lab_pin.sym} 770 -400 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 770 -370 0 0 {name=l52 lab=outp}
T {small, precharge has 50 ns at least} 790 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 -200 0 0 {name=M9 L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 -230 0 0 {name=l53 lab=vdd}
C {lab_pin.sym} 480 -200 0 0 {name=l54 lab=clki}
C {lab_pin.sym} 520 -200 0 0 {name=l55 lab=vdd}
C {lab_pin.sym} 520 -170 0 0 {name=l56 lab=fp}
T {clears the last decision from fp and fn} 540 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 750 -200 0 0 {name=M10 L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 770 -230 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} 730 -200 0 0 {name=l58 lab=clki}
C {lab_pin.sym} 770 -200 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 770 -170 0 0 {name=l60 lab=fn}
T {clears the last decision from fp and fn} 790 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 -400 0 0 {name=M19 L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 -430 0 0 {name=l61 lab=vdd}
C {lab_pin.sym} 980 -400 0 0 {name=l62 lab=outn}
C {lab_pin.sym} 1020 -400 0 0 {name=l63 lab=vdd}
C {lab_pin.sym} 1020 -370 0 0 {name=l64 lab=setq}
T {weak, keeps the threshold low against the common-mode dip} 1040 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -200 0 0 {name=M20 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -230 0 0 {name=l65 lab=setq}
C {lab_pin.sym} 980 -200 0 0 {name=l66 lab=outn}
C {lab_pin.sym} 1020 -200 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 1020 -170 0 0 {name=l68 lab=vss}
T {same load on outn and outp whatever q holds} 1040 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1250 -400 0 0 {name=M21 L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1270 -430 0 0 {name=l69 lab=vdd}
C {lab_pin.sym} 1230 -400 0 0 {name=l70 lab=outp}
C {lab_pin.sym} 1270 -400 0 0 {name=l71 lab=vdd}
C {lab_pin.sym} 1270 -370 0 0 {name=l72 lab=clrq}
T {weak, keeps the threshold low against the common-mode dip} 1290 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1250 -200 0 0 {name=M22 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1270 -230 0 0 {name=l73 lab=clrq}
C {lab_pin.sym} 1230 -200 0 0 {name=l74 lab=outp}
C {lab_pin.sym} 1270 -200 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 1270 -170 0 0 {name=l76 lab=vss}
T {same load on outn and outp whatever q holds} 1290 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 -400 0 0 {name=M11 L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 -430 0 0 {name=l77 lab=vdd}
C {lab_pin.sym} 1480 -400 0 0 {name=l78 lab=clrq}
C {lab_pin.sym} 1520 -400 0 0 {name=l79 lab=vdd}
C {lab_pin.sym} 1520 -370 0 0 {name=l80 lab=sr1}
T {lvt at minimum length, q has a clock period to settle} 1540 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 -200 0 0 {name=M12 L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 -230 0 0 {name=l81 lab=sr1}
C {lab_pin.sym} 1480 -200 0 0 {name=l82 lab=qb}
C {lab_pin.sym} 1520 -200 0 0 {name=l83 lab=vdd}
C {lab_pin.sym} 1520 -170 0 0 {name=l84 lab=q}
T {lvt at minimum length, q has a clock period to settle} 1540 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1750 0 0 0 {name=M13 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1770 -30 0 0 {name=l85 lab=q}
C {lab_pin.sym} 1730 0 0 0 {name=l86 lab=clrq}
C {lab_pin.sym} 1770 0 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 1770 30 0 0 {name=l88 lab=vss}
T {minimum, q has a clock period to settle} 1790 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 0 0 0 {name=M14 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 0 {name=l89 lab=q}
C {lab_pin.sym} 1980 0 0 0 {name=l90 lab=qb}
C {lab_pin.sym} 2020 0 0 0 {name=l91 lab=vss}
C {lab_pin.sym} 2020 30 0 0 {name=l92 lab=vss}
T {minimum, q has a clock period to settle} 2040 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2250 -400 0 0 {name=M15 L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2270 -430 0 0 {name=l93 lab=vdd}
C {lab_pin.sym} 2230 -400 0 0 {name=l94 lab=setq}
C {lab_pin.sym} 2270 -400 0 0 {name=l95 lab=vdd}
C {lab_pin.sym} 2270 -370 0 0 {name=l96 lab=sr2}
T {lvt at minimum length, q has a clock period to settle} 2290 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2250 -200 0 0 {name=M16 L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2270 -230 0 0 {name=l97 lab=sr2}
C {lab_pin.sym} 2230 -200 0 0 {name=l98 lab=q}
C {lab_pin.sym} 2270 -200 0 0 {name=l99 lab=vdd}
C {lab_pin.sym} 2270 -170 0 0 {name=l100 lab=qb}
T {lvt at minimum length, q has a clock period to settle} 2290 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 0 0 0 {name=M17 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 -30 0 0 {name=l101 lab=qb}
C {lab_pin.sym} 2480 0 0 0 {name=l102 lab=setq}
C {lab_pin.sym} 2520 0 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 2520 30 0 0 {name=l104 lab=vss}
T {minimum, q has a clock period to settle} 2540 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2750 0 0 0 {name=M18 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2770 -30 0 0 {name=l105 lab=qb}
C {lab_pin.sym} 2730 0 0 0 {name=l106 lab=q}
C {lab_pin.sym} 2770 0 0 0 {name=l107 lab=vss}
C {lab_pin.sym} 2770 30 0 0 {name=l108 lab=vss}
T {minimum, q has a clock period to settle} 2790 -20 0 0 0.2 0.2 {}
