v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 -200 0 0 {name=p1 lab=vdda}
C {iopin.sym} 0 -180 0 0 {name=p2 lab=vssa}
C {iopin.sym} 0 -160 0 0 {name=p3 lab=ibias}
C {opin.sym} 0 -140 0 0 {name=p4 lab=vbp}
C {opin.sym} 0 -120 0 0 {name=p5 lab=vbpc}
T {REFERENCE DIODE} 300 -20 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 0 0 0 {name=M1 W=28.8 L=5 nf=12 mult=1 ad=8.352 as=8.352 pd=64.56 ps=64.56 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l1 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 280 0 0 0 {name=l2 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 320 30 0 1 {name=l3 sig_type=std_logic lab=top}
C {lab_pin.sym} 320 0 0 1 {name=l4 sig_type=std_logic lab=vdda}
T {12 DAC units at 4.8 uA, 144 um2 gate} 360 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 0 0 0 {name=M2 W=28.8 L=0.5 nf=12 mult=1 ad=8.352 as=8.352 pd=64.56 ps=64.56 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 -30 0 1 {name=l5 sig_type=std_logic lab=top}
C {lab_pin.sym} 680 0 0 0 {name=l6 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 720 30 0 1 {name=l7 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 720 0 0 1 {name=l8 sig_type=std_logic lab=vdda}
T {cascode units, copies see the same Vsd} 760 -60 0 0 0.2 0.2 {}
T {CASCODE GATE DROP} 300 180 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 300 200 0 0 {name=R1A W=1 L=17.86 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 280 200 0 0 {name=l9 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 300 170 0 1 {name=l10 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 300 230 0 1 {name=l11 sig_type=std_logic lab=r1_1}
C {sky130_fd_pr/res_high_po.sym} 400 200 0 0 {name=R1B W=1 L=17.86 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 380 200 0 0 {name=l21 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 400 170 0 1 {name=l22 sig_type=std_logic lab=r1_1}
C {lab_pin.sym} 400 230 0 1 {name=l23 sig_type=std_logic lab=r1_2}
C {sky130_fd_pr/res_high_po.sym} 500 200 0 0 {name=R1C W=1 L=17.86 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 480 200 0 0 {name=l24 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 500 170 0 1 {name=l25 sig_type=std_logic lab=r1_2}
C {lab_pin.sym} 500 230 0 1 {name=l26 sig_type=std_logic lab=r1_3}
C {sky130_fd_pr/res_high_po.sym} 600 200 0 0 {name=R1D W=1 L=17.86 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 580 200 0 0 {name=l27 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 600 170 0 1 {name=l28 sig_type=std_logic lab=r1_3}
C {lab_pin.sym} 600 230 0 1 {name=l29 sig_type=std_logic lab=ibias}
T {drop sets the copies Vsd near 0.3 V} 360 140 0 0 0.2 0.2 {}
T {four segments of 17.86 um, the 75 um of one with three more heads} 360 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 700 200 0 0 {name=R2 W=1 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 680 200 0 0 {name=l12 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 700 170 0 1 {name=l13 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 700 230 0 1 {name=l14 sig_type=std_logic lab=vbpc}
T {no DC current, keeps the pin off the gates} 760 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 200 0 0 {name=C1 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 1100 170 0 1 {name=l15 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 1100 230 0 1 {name=l16 sig_type=std_logic lab=vdda}
T {filters the cascode gate line} 1160 140 0 0 0.2 0.2 {}
T {WIRING} 300 380 0 0 0.3 0.3 {}
C {capa.sym} 300 400 0 0 {name=C2 m=1 value=20f}
C {lab_pin.sym} 300 370 0 1 {name=l17 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 300 430 0 1 {name=l18 sig_type=std_logic lab=vssa}
T {wire estimate} 360 340 0 0 0.2 0.2 {}
C {capa.sym} 700 400 0 0 {name=C3 m=1 value=20f}
C {lab_pin.sym} 700 370 0 1 {name=l19 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 700 430 0 1 {name=l20 sig_type=std_logic lab=vssa}
T {wire estimate} 760 340 0 0 0.2 0.2 {}
