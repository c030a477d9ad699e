v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=col}
C {ipin.sym} -300 -170 0 0 {name=p2 lab=ncrs}
C {ipin.sym} -300 -140 0 0 {name=p3 lab=ncas}
C {iopin.sym} -300 -110 0 0 {name=p4 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=Mcas L=1 W=7 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=col}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ncas}
C {lab_pin.sym} 20 0 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 30 0 0 {name=l4 lab=sink}
T {one third of the OTA sink cascode, same density} 40 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=Msink L=4 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l5 lab=sink}
C {lab_pin.sym} -20 200 0 0 {name=l6 lab=ncrs}
C {lab_pin.sym} 20 200 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 20 230 0 0 {name=l8 lab=vss}
T {ncrs diode at four times its area, so 5 uA} 40 210 0 0 0.2 0.2 {}
