v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -270 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 -240 0 0 {name=p3 lab=iin}
C {opin.sym} -400 -210 0 0 {name=p4 lab=ncrs}
C {opin.sym} -400 -180 0 0 {name=p5 lab=ncas}
C {opin.sym} -400 -150 0 0 {name=p6 lab=pcas}
C {opin.sym} -400 -120 0 0 {name=p7 lab=pcrs}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=Mdiode L=2 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l1 lab=iin}
C {lab_pin.sym} -20 200 0 0 {name=l2 lab=iin}
C {lab_pin.sym} 20 200 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 230 0 0 {name=l4 lab=vss}
T {unit density of every NMOS sink, 5 uA} 40 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} -150 100 0 0 {name=Rncrs L=7 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} -150 70 0 0 {name=l5 lab=iin}
C {lab_pin.sym} -150 130 0 0 {name=l6 lab=ncrs}
C {lab_pin.sym} -170 100 0 0 {name=l7 lab=vss}
T {Carries no DC current. It separates the ncrs port from iin and filters the line with its gate load.} -400 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 250 200 0 0 {name=Mnpcrs L=2 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 270 170 0 0 {name=l8 lab=pcrs}
C {lab_pin.sym} 230 200 0 0 {name=l9 lab=ncrs}
C {lab_pin.sym} 270 200 0 0 {name=l10 lab=vss}
C {lab_pin.sym} 270 230 0 0 {name=l11 lab=vss}
T {copy of Mdiode} 290 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 250 0 0 0 {name=Mpcrs L=1.5 W=72 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 270 -30 0 0 {name=l12 lab=vdd}
C {lab_pin.sym} 230 0 0 0 {name=l13 lab=pcrs}
C {lab_pin.sym} 270 0 0 0 {name=l14 lab=vdd}
C {lab_pin.sym} 270 30 0 0 {name=l15 lab=pcrs}
T {one fifth of an OTA PMOS source, at its length} 290 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 0 0 0 {name=Mpncas L=1.5 W=72 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 -30 0 0 {name=l16 lab=vdd}
C {lab_pin.sym} 480 0 0 0 {name=l17 lab=pcrs}
C {lab_pin.sym} 520 0 0 0 {name=l18 lab=vdd}
C {lab_pin.sym} 520 30 0 0 {name=l19 lab=ncas}
T {copy of Mpcrs} 540 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 200 0 0 {name=Mncas L=1 W=1.1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 170 0 0 {name=l20 lab=ncas}
C {lab_pin.sym} 480 200 0 0 {name=l22 lab=ncas}
C {lab_pin.sym} 520 200 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 520 230 0 0 {name=l24 lab=vss}
T {W=1.1 balances the sink and cascode margins at 0.40 V over the corners and crossings} 540 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 750 200 0 0 {name=Mnpcas L=2 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 770 170 0 0 {name=l25 lab=pcas}
C {lab_pin.sym} 730 200 0 0 {name=l26 lab=ncrs}
C {lab_pin.sym} 770 200 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 770 230 0 0 {name=l28 lab=vss}
T {copy of Mdiode} 790 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 750 0 0 0 {name=Mpcas L=1 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 770 -30 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 730 0 0 0 {name=l30 lab=pcas}
C {lab_pin.sym} 770 0 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 770 30 0 0 {name=l32 lab=pcas}
T {W=5 splits the 0.36 V above 1.26 V evenly between the PMOS source and its cascode when hot} 790 10 0 0 0.2 0.2 {}
C {capa.sym} 1000 -100 0 0 {name=Cwncrs m=1 value=10f footprint=1206 device="wire load"}
C {lab_pin.sym} 1000 -130 0 0 {name=l33 lab=ncrs}
C {lab_pin.sym} 1000 -70 0 0 {name=l34 lab=vss}
C {capa.sym} 1100 -100 0 0 {name=Cwncas m=1 value=10f footprint=1206 device="wire load"}
C {lab_pin.sym} 1100 -130 0 0 {name=l35 lab=ncas}
C {lab_pin.sym} 1100 -70 0 0 {name=l36 lab=vss}
C {capa.sym} 1200 -100 0 0 {name=Cwpcas m=1 value=10f footprint=1206 device="wire load"}
C {lab_pin.sym} 1200 -130 0 0 {name=l37 lab=pcas}
C {lab_pin.sym} 1200 -70 0 0 {name=l38 lab=vss}
C {capa.sym} 1300 -100 0 0 {name=Cwpcrs m=1 value=10f footprint=1206 device="wire load"}
C {lab_pin.sym} 1300 -130 0 0 {name=l39 lab=pcrs}
C {lab_pin.sym} 1300 -70 0 0 {name=l40 lab=vss}
T {wire loads, bias lines to the OTA and column load} 1000 -180 0 0 0.2 0.2 {}
