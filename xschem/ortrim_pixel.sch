v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -270 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 -240 0 0 {name=p3 lab=pd}
C {ipin.sym} -400 -210 0 0 {name=p4 lab=rst_n}
C {ipin.sym} -400 -180 0 0 {name=p5 lab=sel}
C {iopin.sym} -400 -150 0 0 {name=p6 lab=col}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 -200 0 0 {name=Mrst L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 20 -230 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -200 0 0 {name=l2 lab=rst_n}
C {lab_pin.sym} 20 -200 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 -170 0 0 {name=l4 lab=pd}
T {hvt, L=0.35 keeps it off at 125 C} 40 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 250 -200 0 0 {name=Msf L=0.3 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 270 -230 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 230 -200 0 0 {name=l6 lab=pd}
C {lab_pin.sym} 270 -200 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 270 -170 0 0 {name=l8 lab=sfs}
T {wide and short: less flicker, small select pedestal} 290 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 250 0 0 0 {name=Msel L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 270 -30 0 0 {name=l9 lab=sfs}
C {lab_pin.sym} 230 0 0 0 {name=l10 lab=sel}
C {lab_pin.sym} 270 0 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 270 30 0 0 {name=l12 lab=col}
T {wide, keeps col headroom at ss, -40 C} 290 -20 0 0 0.2 0.2 {}
