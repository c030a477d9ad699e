v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Constant-gm reference} -400 -420 0 0 0.2 0.2 {}
C {iopin.sym} -400 -360 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -330 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 -300 0 0 {name=p3 lab=iout}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M1 L=1 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l1 lab=nbias}
C {lab_pin.sym} 20 230 0 0 {name=l2 lab=vss}
C {lab_pin.sym} -20 200 0 0 {name=l3 lab=nbias}
C {lab_pin.sym} 20 200 0 0 {name=l4 lab=vss}
T {W=10 L=1 is the gm device, half of an OTA input} 40 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 200 0 0 {name=M2 L=1 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 170 0 0 {name=l5 lab=drain2}
C {lab_pin.sym} 320 230 0 0 {name=l6 lab=degen}
C {lab_pin.sym} 280 200 0 0 {name=l7 lab=nbias}
C {lab_pin.sym} 320 200 0 0 {name=l8 lab=vss}
T {four copies of M1, same finger for the same Vth} 340 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 320 320 0 0 {name=R1 L=9.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 320 290 0 0 {name=l9 lab=degen}
C {lab_pin.sym} 320 350 0 0 {name=l10 lab=vss}
C {lab_pin.sym} 300 320 0 0 {name=l11 lab=vss}
T {one trim unit segment, sets gm of M1 near 1/R} 340 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 60 0 0 {name=Mc L=0.5 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 30 0 0 {name=l12 lab=pbias}
C {lab_pin.sym} 320 90 0 0 {name=l13 lab=drain2}
C {lab_pin.sym} 280 60 0 0 {name=l14 lab=cascode}
C {lab_pin.sym} 320 60 0 0 {name=l15 lab=vss}
T {cascode keeps the supply off the L=1u M2} 340 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -120 0 0 {name=M3 L=8 W=24 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -150 0 0 {name=l16 lab=vdd}
C {lab_pin.sym} 20 -90 0 0 {name=l17 lab=nbias}
C {lab_pin.sym} -20 -120 0 0 {name=l18 lab=pbias}
C {lab_pin.sym} 20 -120 0 0 {name=l19 lab=vdd}
T {L=8u for ro, so the mirror ignores the supply} 40 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -120 0 0 {name=M4 L=8 W=24 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 -150 0 0 {name=l20 lab=vdd}
C {lab_pin.sym} 320 -90 0 0 {name=l21 lab=pbias}
C {lab_pin.sym} 280 -120 0 0 {name=l22 lab=pbias}
C {lab_pin.sym} 320 -120 0 0 {name=l23 lab=vdd}
T {matches M3} 340 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -120 0 0 {name=M5 L=8 W=24 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 -150 0 0 {name=l24 lab=vdd}
C {lab_pin.sym} 620 -90 0 0 {name=l25 lab=iout}
C {lab_pin.sym} 580 -120 0 0 {name=l26 lab=pbias}
C {lab_pin.sym} 620 -120 0 0 {name=l27 lab=vdd}
T {matches M3, sources iout} 640 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -120 0 0 {name=M6 L=8 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 -150 0 0 {name=l28 lab=vdd}
C {lab_pin.sym} 920 -90 0 0 {name=l29 lab=cascode}
C {lab_pin.sym} 880 -120 0 0 {name=l30 lab=pbias}
C {lab_pin.sym} 920 -120 0 0 {name=l31 lab=vdd}
T {one eighth of M4} 940 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 60 0 0 {name=M7 L=8 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 30 0 0 {name=l32 lab=cascode}
C {lab_pin.sym} 920 90 0 0 {name=l33 lab=vss}
C {lab_pin.sym} 880 60 0 0 {name=l34 lab=cascode}
C {lab_pin.sym} 920 60 0 0 {name=l35 lab=vss}
T {weak diode puts the cascode gate a Vdsat above M2} 940 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 -120 0 0 {name=Cs model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 -150 0 0 {name=l36 lab=start}
C {lab_pin.sym} 1200 -90 0 0 {name=l37 lab=vdd}
T {keeps start near vdd through a ramp of any length, bottom plate on vdd} 1220 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 60 0 0 {name=Mi L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 30 0 0 {name=l38 lab=start}
C {lab_pin.sym} 1220 90 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 1180 60 0 0 {name=l40 lab=nbias}
C {lab_pin.sym} 1220 60 0 0 {name=l41 lab=vss}
T {sinks the ramp coupling once nbias is up} 1240 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 60 0 0 {name=Ms L=2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 30 0 0 {name=l42 lab=pbias}
C {lab_pin.sym} 1520 90 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 1480 60 0 0 {name=l44 lab=start}
C {lab_pin.sym} 1520 60 0 0 {name=l45 lab=vss}
T {weak pull, limits the overshoot at start} 1540 40 0 0 0.2 0.2 {}
T {Once the reference is up, Mi holds start at vss and Ms is off, so the start-up draws no current.} 1200 -220 0 0 0.2 0.2 {}
C {capa.sym} -200 200 0 0 {name=Cw1 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} -200 170 0 0 {name=l46 lab=nbias}
C {lab_pin.sym} -200 230 0 0 {name=l47 lab=vss}
T {wire load} -180 180 0 0 0.2 0.2 {}
C {capa.sym} -200 -120 0 0 {name=Cw2 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} -200 -150 0 0 {name=l48 lab=pbias}
C {lab_pin.sym} -200 -90 0 0 {name=l49 lab=vss}
T {wire load} -180 -140 0 0 0.2 0.2 {}
C {capa.sym} 600 60 0 0 {name=Cw3 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 600 30 0 0 {name=l50 lab=iout}
C {lab_pin.sym} 600 90 0 0 {name=l51 lab=vss}
T {wire load, route to the bias network} 620 40 0 0 0.2 0.2 {}
