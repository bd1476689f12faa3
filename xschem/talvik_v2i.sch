v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 -200 0 0 {name=p1 lab=vdda}
C {iopin.sym} 0 -180 0 0 {name=p2 lab=vssa}
C {ipin.sym} 0 -160 0 0 {name=p3 lab=vin}
C {ipin.sym} 0 -140 0 0 {name=p4 lab=fb}
C {iopin.sym} 0 -120 0 0 {name=p5 lab=src}
C {opin.sym} 0 -100 0 0 {name=p6 lab=iout}
C {ipin.sym} 0 -80 0 0 {name=p7 lab=vbp}
C {ipin.sym} 0 -60 0 0 {name=p8 lab=vbpc}
T {INPUT STAGE} 300 -20 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 0 0 0 {name=M1[14:0] W=2.4 L=5 nf=1 mult=1 ad=0.696 as=0.696 pd=5.38 ps=5.38 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l1 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 280 0 0 0 {name=l2 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 320 30 0 1 {name=l3 sig_type=std_logic lab=tail}
C {lab_pin.sym} 320 0 0 1 {name=l4 sig_type=std_logic lab=vdda}
T {tail, 15 bias units for 6 uA} 360 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 0 0 0 {name=M2 W=16 L=2 nf=1 mult=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 -30 0 1 {name=l5 sig_type=std_logic lab=tail}
C {lab_pin.sym} 680 0 0 0 {name=l6 sig_type=std_logic lab=fb}
C {lab_pin.sym} 720 30 0 1 {name=l7 sig_type=std_logic lab=first}
C {lab_pin.sym} 720 0 0 1 {name=l8 sig_type=std_logic lab=vdda}
T {n-well on vdda lifts the tail at 0.1 V} 760 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 0 0 0 {name=M3 W=16 L=2 nf=1 mult=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1120 -30 0 1 {name=l9 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1080 0 0 0 {name=l10 sig_type=std_logic lab=vin}
C {lab_pin.sym} 1120 30 0 1 {name=l11 sig_type=std_logic lab=stage1}
C {lab_pin.sym} 1120 0 0 1 {name=l12 sig_type=std_logic lab=vdda}
T {32 um2 for offset and 1/f noise} 1160 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 0 0 0 {name=M4 W=8 L=2 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=l13 sig_type=std_logic lab=first}
C {lab_pin.sym} 1480 0 0 0 {name=l14 sig_type=std_logic lab=first}
C {lab_pin.sym} 1520 30 0 1 {name=l15 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1520 0 0 1 {name=l16 sig_type=std_logic lab=vssa}
T {low Vgs keeps the pair saturated at ff_hot} 1560 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 200 0 0 {name=M5 W=8 L=2 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 170 0 1 {name=l17 sig_type=std_logic lab=stage1}
C {lab_pin.sym} 280 200 0 0 {name=l18 sig_type=std_logic lab=first}
C {lab_pin.sym} 320 230 0 1 {name=l19 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 320 200 0 1 {name=l20 sig_type=std_logic lab=vssa}
T {matches M4} 360 140 0 0 0.2 0.2 {}
T {OUTPUT STAGE} 300 380 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 400 0 0 {name=M6 W=32 L=2 nf=1 mult=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 370 0 1 {name=l21 sig_type=std_logic lab=gate}
C {lab_pin.sym} 280 400 0 0 {name=l22 sig_type=std_logic lab=stage1}
C {lab_pin.sym} 320 430 0 1 {name=l23 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 320 400 0 1 {name=l24 sig_type=std_logic lab=vssa}
T {four loads wide, no systematic offset} 360 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 400 0 0 {name=M7[29:0] W=2.4 L=5 nf=1 mult=1 ad=0.696 as=0.696 pd=5.38 ps=5.38 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 370 0 1 {name=l25 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 680 400 0 0 {name=l26 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 720 430 0 1 {name=l27 sig_type=std_logic lab=gate}
C {lab_pin.sym} 720 400 0 1 {name=l28 sig_type=std_logic lab=vdda}
T {30 bias units for 12 uA} 760 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1100 400 0 0 {name=R1 W=1 L=30 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1100 370 0 1 {name=l29 sig_type=std_logic lab=stage1}
C {lab_pin.sym} 1100 430 0 1 {name=l30 sig_type=std_logic lab=zero}
C {lab_pin.sym} 1080 400 0 0 {name=l31 sig_type=std_logic lab=vssa}
T {zero moved into the left half plane} 1160 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 400 0 0 {name=C1 model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
C {lab_pin.sym} 1500 370 0 1 {name=l32 sig_type=std_logic lab=gate}
C {lab_pin.sym} 1500 430 0 1 {name=l33 sig_type=std_logic lab=zero}
T {2 pF Miller capacitor} 1560 340 0 0 0.2 0.2 {}
T {FOLLOWER AND SENSE RESISTOR} 300 580 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 600 0 0 {name=M8 W=20 L=0.5 nf=1 mult=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 570 0 1 {name=l34 sig_type=std_logic lab=drain}
C {lab_pin.sym} 280 600 0 0 {name=l35 sig_type=std_logic lab=gate}
C {lab_pin.sym} 320 630 0 1 {name=l36 sig_type=std_logic lab=src}
C {lab_pin.sym} 320 600 0 1 {name=l37 sig_type=std_logic lab=vssa}
T {low Vgs leaves gate drive at ss_cold} 360 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 700 600 0 0 {name=R2 W=1 L=152.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 700 570 0 1 {name=l38 sig_type=std_logic lab=src}
C {lab_pin.sym} 700 630 0 1 {name=l39 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 680 600 0 0 {name=l40 sig_type=std_logic lab=vssa}
T {50 kohm sense} 760 540 0 0 0.2 0.2 {}
T {OUTPUT MIRROR} 300 780 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 800 0 0 {name=M9[3:0] W=10 L=7.5 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 770 0 1 {name=l41 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 280 800 0 0 {name=l42 sig_type=std_logic lab=drain}
C {lab_pin.sym} 320 830 0 1 {name=l43 sig_type=std_logic lab=mid}
C {lab_pin.sym} 320 800 0 1 {name=l44 sig_type=std_logic lab=vdda}
T {diode, 300 um2 gate for 1/f noise} 360 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 800 0 0 {name=M12[3:0] W=15 L=5 nf=1 mult=1 ad=4.35 as=4.35 pd=30.58 ps=30.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 770 0 1 {name=l45 sig_type=std_logic lab=mid}
C {lab_pin.sym} 680 800 0 0 {name=l46 sig_type=std_logic lab=cascode}
C {lab_pin.sym} 720 830 0 1 {name=l47 sig_type=std_logic lab=drain}
C {lab_pin.sym} 720 800 0 1 {name=l48 sig_type=std_logic lab=vdda}
T {gives the diode the same Vsd as the copy} 760 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 800 0 0 {name=M10[4:0] W=10 L=7.5 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1120 770 0 1 {name=l49 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1080 800 0 0 {name=l50 sig_type=std_logic lab=drain}
C {lab_pin.sym} 1120 830 0 1 {name=l51 sig_type=std_logic lab=copy}
C {lab_pin.sym} 1120 800 0 1 {name=l52 sig_type=std_logic lab=vdda}
T {five units for M = 1.25} 1160 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 800 0 0 {name=M11[4:0] W=15 L=5 nf=1 mult=1 ad=4.35 as=4.35 pd=30.58 ps=30.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 770 0 1 {name=l53 sig_type=std_logic lab=copy}
C {lab_pin.sym} 1480 800 0 0 {name=l54 sig_type=std_logic lab=cascode}
C {lab_pin.sym} 1520 830 0 1 {name=l55 sig_type=std_logic lab=iout}
C {lab_pin.sym} 1520 800 0 1 {name=l56 sig_type=std_logic lab=vdda}
T {long cascode, low DIBL keeps copy on mid} 1560 740 0 0 0.2 0.2 {}
T {MIRROR CASCODE BIAS} 300 980 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 1000 0 0 {name=M13[3:0] W=2.4 L=5 nf=1 mult=1 ad=0.696 as=0.696 pd=5.38 ps=5.38 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 970 0 1 {name=l57 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 280 1000 0 0 {name=l58 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 320 1030 0 1 {name=l59 sig_type=std_logic lab=unit}
C {lab_pin.sym} 320 1000 0 1 {name=l60 sig_type=std_logic lab=vdda}
T {four bias units for 1.6 uA} 360 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 1000 0 0 {name=M14[3:0] W=2.4 L=0.5 nf=1 mult=1 ad=0.696 as=0.696 pd=5.38 ps=5.38 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 970 0 1 {name=l61 sig_type=std_logic lab=unit}
C {lab_pin.sym} 680 1000 0 0 {name=l62 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 720 1030 0 1 {name=l63 sig_type=std_logic lab=sink}
C {lab_pin.sym} 720 1000 0 1 {name=l64 sig_type=std_logic lab=vdda}
T {bias unit cascodes} 760 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 1000 0 0 {name=M15 W=4 L=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1120 970 0 1 {name=l65 sig_type=std_logic lab=sink}
C {lab_pin.sym} 1080 1000 0 0 {name=l66 sig_type=std_logic lab=sink}
C {lab_pin.sym} 1120 1030 0 1 {name=l67 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1120 1000 0 1 {name=l68 sig_type=std_logic lab=vssa}
T {long for matching with M16} 1160 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 1000 0 0 {name=M16[1:0] W=4 L=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 970 0 1 {name=l69 sig_type=std_logic lab=cascode}
C {lab_pin.sym} 1480 1000 0 0 {name=l70 sig_type=std_logic lab=sink}
C {lab_pin.sym} 1520 1030 0 1 {name=l71 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1520 1000 0 1 {name=l72 sig_type=std_logic lab=vssa}
T {3.2 uA through R3} 1560 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 1200 0 0 {name=R3 W=1 L=210 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 1170 0 1 {name=l73 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 300 1230 0 1 {name=l74 sig_type=std_logic lab=shift}
C {lab_pin.sym} 280 1200 0 0 {name=l75 sig_type=std_logic lab=vssa}
T {3.2 uA sets the mirror Vsd near 0.2 V} 360 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 1200 0 0 {name=M17[1:0] W=15 L=5 nf=1 mult=1 ad=4.35 as=4.35 pd=30.58 ps=30.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 1170 0 1 {name=l76 sig_type=std_logic lab=shift}
C {lab_pin.sym} 680 1200 0 0 {name=l77 sig_type=std_logic lab=cascode}
C {lab_pin.sym} 720 1230 0 1 {name=l78 sig_type=std_logic lab=cascode}
C {lab_pin.sym} 720 1200 0 1 {name=l79 sig_type=std_logic lab=vdda}
T {replica of two cascode units} 760 1140 0 0 0.2 0.2 {}
T {WIRING} 300 1380 0 0 0.3 0.3 {}
C {capa.sym} 300 1400 0 0 {name=C2 m=1 value=20f}
C {lab_pin.sym} 300 1370 0 1 {name=l80 sig_type=std_logic lab=iout}
C {lab_pin.sym} 300 1430 0 1 {name=l81 sig_type=std_logic lab=vssa}
T {wire estimate} 360 1340 0 0 0.2 0.2 {}
C {capa.sym} 700 1400 0 0 {name=C3 m=1 value=5f}
C {lab_pin.sym} 700 1370 0 1 {name=l82 sig_type=std_logic lab=src}
C {lab_pin.sym} 700 1430 0 1 {name=l83 sig_type=std_logic lab=vssa}
T {wire estimate} 760 1340 0 0 0.2 0.2 {}
C {capa.sym} 1100 1400 0 0 {name=C4 m=1 value=5f}
C {lab_pin.sym} 1100 1370 0 1 {name=l84 sig_type=std_logic lab=drain}
C {lab_pin.sym} 1100 1430 0 1 {name=l85 sig_type=std_logic lab=vssa}
T {wire estimate} 1160 1340 0 0 0.2 0.2 {}
