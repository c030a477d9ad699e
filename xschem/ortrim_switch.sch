v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -270 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 -240 0 0 {name=p3 lab=a}
C {iopin.sym} -400 -210 0 0 {name=p4 lab=b}
C {ipin.sym} -400 -180 0 0 {name=p5 lab=en}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -200 0 0 {name=Mip L=0.35 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -230 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -200 0 0 {name=l2 lab=en}
C {lab_pin.sym} 20 -200 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 -170 0 0 {name=l4 lab=enb}
T {with Min, gives enb edges as fast as en} 40 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=Min L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l5 lab=enb}
C {lab_pin.sym} -20 0 0 0 {name=l6 lab=en}
C {lab_pin.sym} 20 0 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 20 30 0 0 {name=l8 lab=vss}
T {with Mip, gives enb edges as fast as en} 40 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 250 0 0 0 {name=Mn L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 270 -30 0 0 {name=l9 lab=a}
C {lab_pin.sym} 230 0 0 0 {name=l10 lab=en}
C {lab_pin.sym} 270 0 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 270 30 0 0 {name=l12 lab=b}
T {carries the switch below 0.9 V} 290 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 250 -200 0 0 {name=Mp L=0.5 W=3.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 270 -230 0 0 {name=l13 lab=b}
C {lab_pin.sym} 230 -200 0 0 {name=l14 lab=enb}
C {lab_pin.sym} 270 -200 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 270 -170 0 0 {name=l16 lab=a}
T {lvt for 4.4 kOhm at 1.20 V on 1.62 V, W=3 so mismatch leaves under 0.4 fC, L=0.5 to cut leakage hot} 290 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 0 0 0 {name=Mnda L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -30 0 0 {name=l17 lab=a}
C {lab_pin.sym} 480 0 0 0 {name=l18 lab=enb}
C {lab_pin.sym} 520 0 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 520 30 0 0 {name=l20 lab=a}
T {half of Mn, absorbs its channel charge on a} 540 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 750 0 0 0 {name=Mndb L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 770 -30 0 0 {name=l21 lab=b}
C {lab_pin.sym} 730 0 0 0 {name=l22 lab=enb}
C {lab_pin.sym} 770 0 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 770 30 0 0 {name=l24 lab=b}
T {half of Mn, absorbs its channel charge on b} 790 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 -200 0 0 {name=Mpda L=0.5 W=1.56 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 -230 0 0 {name=l25 lab=a}
C {lab_pin.sym} 480 -200 0 0 {name=l26 lab=end}
C {lab_pin.sym} 520 -200 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 520 -170 0 0 {name=l28 lab=a}
T {just under half of Mp, trimmed on the drawn switch for least charge on a} 540 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 750 -200 0 0 {name=Mpdb L=0.5 W=1.56 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 770 -230 0 0 {name=l29 lab=b}
C {lab_pin.sym} 730 -200 0 0 {name=l30 lab=end}
C {lab_pin.sym} 770 -200 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 770 -170 0 0 {name=l32 lab=b}
T {just under half of Mp, trimmed on the drawn switch for least charge on b} 790 -220 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -450 0 0 {name=Mip2 L=0.35 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -480 0 0 {name=l101 lab=vdd}
C {lab_pin.sym} -20 -450 0 0 {name=l102 lab=enb}
C {lab_pin.sym} 20 -450 0 0 {name=l103 lab=vdd}
C {lab_pin.sym} 20 -420 0 0 {name=l104 lab=end}
T {second stage, so the PMOS dummies turn on only after Mp has turned off} 40 -470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -330 0 0 {name=Min2 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -360 0 0 {name=l105 lab=end}
C {lab_pin.sym} -20 -330 0 0 {name=l106 lab=enb}
C {lab_pin.sym} 20 -330 0 0 {name=l107 lab=vss}
C {lab_pin.sym} 20 -300 0 0 {name=l108 lab=vss}
T {matches Min} 40 -350 0 0 0.2 0.2 {}