v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Top plates (c0) on sum, the high-impedance node} -120 -300 0 0 0.3 0.3 {}
T {11.03 um square for 250 fF, one unit each} -120 -270 0 0 0.3 0.3 {}
T {Dummies shorted on vss, as drawn around Cf} -120 -240 0 0 0.3 0.3 {}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=col}
C {iopin.sym} -300 -170 0 0 {name=p2 lab=sum}
C {iopin.sym} -300 -140 0 0 {name=p3 lab=out}
C {iopin.sym} -300 -110 0 0 {name=p4 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=Cs1 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=sum}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=col}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 0 0 0 {name=Cs2 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {lab_pin.sym} 100 -30 0 0 {name=l3 lab=sum}
C {lab_pin.sym} 100 30 0 0 {name=l4 lab=col}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 0 0 0 {name=Cs3 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 -30 0 0 {name=l5 lab=sum}
C {lab_pin.sym} 200 30 0 0 {name=l6 lab=col}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 0 0 0 {name=Cs4 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 -30 0 0 {name=l7 lab=sum}
C {lab_pin.sym} 300 30 0 0 {name=l8 lab=col}
C {sky130_fd_pr/cap_mim_m3_1.sym} 450 0 0 0 {name=Cf1 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {lab_pin.sym} 450 -30 0 0 {name=l9 lab=sum}
C {lab_pin.sym} 450 30 0 0 {name=l10 lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 0 0 0 {name=Cd1 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 -30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 600 30 0 0 {name=l12 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 0 0 0 {name=Cd2 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {lab_pin.sym} 700 -30 0 0 {name=l13 lab=vss}
C {lab_pin.sym} 700 30 0 0 {name=l14 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 0 0 0 {name=Cd3 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 800 30 0 0 {name=l16 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 0 0 0 {name=Cd4 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {lab_pin.sym} 900 -30 0 0 {name=l17 lab=vss}
C {lab_pin.sym} 900 30 0 0 {name=l18 lab=vss}
