v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=vdda}
C {iopin.sym} -400 -280 0 0 {name=p2 lab=vssa}
C {ipin.sym} -400 -260 0 0 {name=p3 lab=in}
C {opin.sym} -400 -240 0 0 {name=p4 lab=out}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=MP1 W=0.84 L=0.5 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -70 0 1 {name=l1 lab=x1}
C {lab_pin.sym} -20 -100 0 0 {name=l2 lab=in}
C {lab_pin.sym} 20 -130 0 1 {name=l3 lab=vdda}
C {lab_pin.sym} 20 -100 0 1 {name=l4 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=MN1 W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l5 lab=x1}
C {lab_pin.sym} -20 100 0 0 {name=l6 lab=in}
C {lab_pin.sym} 20 130 0 1 {name=l7 lab=vssa}
C {lab_pin.sym} 20 100 0 1 {name=l8 lab=vssa}
T {long channel limits crowbar on the slow edge} 40 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -100 0 0 {name=MP2 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -70 0 1 {name=l9 lab=x2}
C {lab_pin.sym} 280 -100 0 0 {name=l10 lab=x1}
C {lab_pin.sym} 320 -130 0 1 {name=l11 lab=vdda}
C {lab_pin.sym} 320 -100 0 1 {name=l12 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 300 100 0 0 {name=MN2 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 70 0 1 {name=l13 lab=x2}
C {lab_pin.sym} 280 100 0 0 {name=l14 lab=x1}
C {lab_pin.sym} 320 130 0 1 {name=l15 lab=vssa}
C {lab_pin.sym} 320 100 0 1 {name=l16 lab=vssa}
T {minimum size, sharpens the edge at little load} 340 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -100 0 0 {name=MP3 W=1.68 L=0.15 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -70 0 1 {name=l17 lab=out}
C {lab_pin.sym} 580 -100 0 0 {name=l18 lab=x2}
C {lab_pin.sym} 620 -130 0 1 {name=l19 lab=vdda}
C {lab_pin.sym} 620 -100 0 1 {name=l20 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 600 100 0 0 {name=MN3 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 70 0 1 {name=l21 lab=out}
C {lab_pin.sym} 580 100 0 0 {name=l22 lab=x2}
C {lab_pin.sym} 620 130 0 1 {name=l23 lab=vssa}
C {lab_pin.sym} 620 100 0 1 {name=l24 lab=vssa}
T {drives seven flop clocks} 640 140 0 0 0.2 0.2 {}
