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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 0 0 0 {name=M1 W=19.2 L=5 nf=8 mult=1 ad=5.568 as=5.568 pd=43.04 ps=43.04 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l1 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 280 0 0 0 {name=l2 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 320 30 0 1 {name=l3 sig_type=std_logic lab=tail}
C {lab_pin.sym} 320 0 0 1 {name=l4 sig_type=std_logic lab=vdda}
T {tail, eight bias units for 3.2 uA: slews the Miller capacitor at 3 V/us after power-up} 360 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 0 0 0 {name=M2 W=16 L=2 nf=4 mult=1 ad=4.64 as=4.64 pd=34.32 ps=34.32 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 -30 0 1 {name=l5 sig_type=std_logic lab=tail}
C {lab_pin.sym} 680 0 0 0 {name=l6 sig_type=std_logic lab=fb}
C {lab_pin.sym} 720 30 0 1 {name=l7 sig_type=std_logic lab=first}
C {lab_pin.sym} 720 0 0 1 {name=l8 sig_type=std_logic lab=vdda}
T {n-well on vdda lifts the tail at 0.1 V} 760 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 0 0 0 {name=M3 W=16 L=2 nf=4 mult=1 ad=4.64 as=4.64 pd=34.32 ps=34.32 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1120 -30 0 1 {name=l9 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1080 0 0 0 {name=l10 sig_type=std_logic lab=vin}
C {lab_pin.sym} 1120 30 0 1 {name=l11 sig_type=std_logic lab=stage1}
C {lab_pin.sym} 1120 0 0 1 {name=l12 sig_type=std_logic lab=vdda}
T {32 um2 for offset and 1/f noise} 1160 -60 0 0 0.2 0.2 {}
T {M2 and M3 in four fingers each, drawn ABBA} 1160 -40 0 0 0.2 0.2 {}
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 400 0 0 {name=M6 W=24 L=2 nf=1 mult=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 370 0 1 {name=l21 sig_type=std_logic lab=gate}
C {lab_pin.sym} 280 400 0 0 {name=l22 sig_type=std_logic lab=stage1}
C {lab_pin.sym} 320 430 0 1 {name=l23 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 320 400 0 1 {name=l24 sig_type=std_logic lab=vssa}
T {three loads wide, no systematic offset} 360 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 400 0 0 {name=M7 W=28.8 L=5 nf=12 mult=1 ad=8.352 as=8.352 pd=64.56 ps=64.56 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 370 0 1 {name=l25 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 680 400 0 0 {name=l26 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 720 430 0 1 {name=l27 sig_type=std_logic lab=gate}
C {lab_pin.sym} 720 400 0 1 {name=l28 sig_type=std_logic lab=vdda}
T {twelve bias units for 4.8 uA, three times the tail's half} 760 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1100 400 0 0 {name=R1A W=1 L=14.405 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1080 400 0 0 {name=l29 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1100 370 0 1 {name=l30 sig_type=std_logic lab=stage1}
C {lab_pin.sym} 1100 430 0 1 {name=l31 sig_type=std_logic lab=r1_mid}
C {sky130_fd_pr/res_high_po.sym} 1220 400 0 0 {name=R1B W=1 L=14.405 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 400 0 0 {name=l135 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1220 370 0 1 {name=l136 sig_type=std_logic lab=r1_mid}
C {lab_pin.sym} 1220 430 0 1 {name=l137 sig_type=std_logic lab=zero}
T {zero moved into the left half plane} 1160 340 0 0 0.2 0.2 {}
T {two segments of 14.405 um, the 30 um of one with a second head} 1160 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 400 0 0 {name=C1 model=cap_mim_m3_1 W=22.6 L=22.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 1500 370 0 1 {name=l32 sig_type=std_logic lab=gate}
C {lab_pin.sym} 1500 430 0 1 {name=l33 sig_type=std_logic lab=zero}
T {1 pF Miller capacitor, small enough to slew with the bias} 1560 340 0 0 0.2 0.2 {}
T {FOLLOWER AND SENSE RESISTOR} 300 580 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 600 0 0 {name=M8 W=20 L=0.5 nf=1 mult=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 570 0 1 {name=l34 sig_type=std_logic lab=drain}
C {lab_pin.sym} 280 600 0 0 {name=l35 sig_type=std_logic lab=gate}
C {lab_pin.sym} 320 630 0 1 {name=l36 sig_type=std_logic lab=src}
C {lab_pin.sym} 320 600 0 1 {name=l37 sig_type=std_logic lab=vssa}
T {low Vgs leaves gate drive at ss_cold} 360 540 0 0 0.2 0.2 {}
T {OUTPUT MIRROR} 300 780 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 800 0 0 {name=M9 W=150 L=2 nf=10 mult=1 ad=43.5 as=43.5 pd=305.8 ps=305.8 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 770 0 1 {name=l41 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 280 800 0 0 {name=l42 sig_type=std_logic lab=drain}
C {lab_pin.sym} 320 830 0 1 {name=l43 sig_type=std_logic lab=drain}
C {lab_pin.sym} 320 800 0 1 {name=l44 sig_type=std_logic lab=vdda}
T {diode, 300 um2 for 1/f noise, wide for a low Vsg} 360 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 800 0 0 {name=M10 W=210 L=2 nf=14 mult=1 ad=60.9 as=60.9 pd=428.12 ps=428.12 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 770 0 1 {name=l45 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 680 800 0 0 {name=l46 sig_type=std_logic lab=drain}
C {lab_pin.sym} 720 830 0 1 {name=l47 sig_type=std_logic lab=copy}
C {lab_pin.sym} 720 800 0 1 {name=l48 sig_type=std_logic lab=vdda}
T {14 diode fingers, M = 1.4} 760 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 800 0 0 {name=M11 W=40 L=0.5 nf=4 mult=1 ad=11.6 as=11.6 pd=82.32 ps=82.32 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1120 770 0 1 {name=l49 sig_type=std_logic lab=copy}
C {lab_pin.sym} 1080 800 0 0 {name=l50 sig_type=std_logic lab=cascode}
C {lab_pin.sym} 1120 830 0 1 {name=l51 sig_type=std_logic lab=iout}
C {lab_pin.sym} 1120 800 0 1 {name=l52 sig_type=std_logic lab=copy}
T {wide, well on source: low Vsg at ss_cold} 1160 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_m1.sym} 1500 800 0 0 {name=R3 W=1 L=1 model=res_generic_m1 mult=1}
C {lab_pin.sym} 1500 770 0 1 {name=l53 sig_type=std_logic lab=copy}
C {lab_pin.sym} 1500 830 0 1 {name=l54 sig_type=std_logic lab=sense}
T {sense line, the loop bench breaks it} 1560 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 1000 0 0 {name=C7 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 970 0 1 {name=l55 sig_type=std_logic lab=drain}
C {lab_pin.sym} 300 1030 0 1 {name=l56 sig_type=std_logic lab=vssa}
T {1 pF holds the diode gate low as vdda ramps} 360 940 0 0 0.2 0.2 {}
T {CASCODE AMPLIFIER} 300 1180 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 1200 0 0 {name=M12 W=2.4 L=5 nf=1 mult=1 ad=0.696 as=0.696 pd=5.38 ps=5.38 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 1170 0 1 {name=l57 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 280 1200 0 0 {name=l58 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 320 1230 0 1 {name=l59 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 320 1200 0 1 {name=l60 sig_type=std_logic lab=vdda}
T {one bias unit, 0.4 uA} 360 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 1200 0 0 {name=M13 W=1 L=2 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 1170 0 1 {name=l61 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 680 1200 0 0 {name=l62 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 720 1230 0 1 {name=l63 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 720 1200 0 1 {name=l64 sig_type=std_logic lab=vssa}
T {small gate, ready soon after vbp} 760 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 1200 0 0 {name=M14 W=2 L=2 nf=2 mult=1 ad=0.58 as=0.58 pd=5.16 ps=5.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1120 1170 0 1 {name=l65 sig_type=std_logic lab=atail}
C {lab_pin.sym} 1080 1200 0 0 {name=l66 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1120 1230 0 1 {name=l67 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1120 1200 0 1 {name=l68 sig_type=std_logic lab=vssa}
T {two sinks, 0.8 uA tail for slew} 1160 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 1200 0 0 {name=M15 W=1 L=4 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 1170 0 1 {name=l69 sig_type=std_logic lab=apush}
C {lab_pin.sym} 1480 1200 0 0 {name=l70 sig_type=std_logic lab=drain}
C {lab_pin.sym} 1520 1230 0 1 {name=l71 sig_type=std_logic lab=atail}
C {lab_pin.sym} 1520 1200 0 1 {name=l72 sig_type=std_logic lab=vssa}
T {long and narrow, low gm/I for slew} 1560 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 1400 0 0 {name=M16 W=1 L=4 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 1370 0 1 {name=l73 sig_type=std_logic lab=apull}
C {lab_pin.sym} 280 1400 0 0 {name=l74 sig_type=std_logic lab=sense}
C {lab_pin.sym} 320 1430 0 1 {name=l75 sig_type=std_logic lab=atail}
C {lab_pin.sym} 320 1400 0 1 {name=l76 sig_type=std_logic lab=vssa}
T {matches M15} 360 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 1400 0 0 {name=M17 W=1 L=2 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 1370 0 1 {name=l77 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 680 1400 0 0 {name=l78 sig_type=std_logic lab=apush}
C {lab_pin.sym} 720 1430 0 1 {name=l79 sig_type=std_logic lab=apush}
C {lab_pin.sym} 720 1400 0 1 {name=l80 sig_type=std_logic lab=vdda}
T {small, mirror pole above 30 MHz} 760 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 1400 0 0 {name=M18 W=1 L=2 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1120 1370 0 1 {name=l81 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1080 1400 0 0 {name=l82 sig_type=std_logic lab=apull}
C {lab_pin.sym} 1120 1430 0 1 {name=l83 sig_type=std_logic lab=apull}
C {lab_pin.sym} 1120 1400 0 1 {name=l84 sig_type=std_logic lab=vdda}
T {matches M17} 1160 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 1400 0 0 {name=M19 W=1 L=2 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 1370 0 1 {name=l85 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1480 1400 0 0 {name=l86 sig_type=std_logic lab=apush}
C {lab_pin.sym} 1520 1430 0 1 {name=l87 sig_type=std_logic lab=cascode}
C {lab_pin.sym} 1520 1400 0 1 {name=l88 sig_type=std_logic lab=vdda}
T {output pull-up, swings to 0.1 V from vdda} 1560 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 1600 0 0 {name=M20 W=1 L=2 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 1570 0 1 {name=l89 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 280 1600 0 0 {name=l90 sig_type=std_logic lab=apull}
C {lab_pin.sym} 320 1630 0 1 {name=l91 sig_type=std_logic lab=asink}
C {lab_pin.sym} 320 1600 0 1 {name=l92 sig_type=std_logic lab=vdda}
T {matches M18} 360 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 1600 0 0 {name=M21 W=1 L=2 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 1570 0 1 {name=l93 sig_type=std_logic lab=asink}
C {lab_pin.sym} 680 1600 0 0 {name=l94 sig_type=std_logic lab=asink}
C {lab_pin.sym} 720 1630 0 1 {name=l95 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 720 1600 0 1 {name=l96 sig_type=std_logic lab=vssa}
T {small, mirror pole above 30 MHz} 760 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 1600 0 0 {name=M22 W=1 L=2 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1120 1570 0 1 {name=l97 sig_type=std_logic lab=cascode}
C {lab_pin.sym} 1080 1600 0 0 {name=l98 sig_type=std_logic lab=asink}
C {lab_pin.sym} 1120 1630 0 1 {name=l99 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1120 1600 0 1 {name=l100 sig_type=std_logic lab=vssa}
T {output pull-down, swings to 0.1 V} 1160 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 1600 0 0 {name=C2 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 1500 1570 0 1 {name=l101 sig_type=std_logic lab=cascode}
C {lab_pin.sym} 1500 1630 0 1 {name=l102 sig_type=std_logic lab=vdda}
T {0.2 pF, dominant pole of the loop} 1560 1540 0 0 0.2 0.2 {}
T {WIRING} 300 1780 0 0 0.3 0.3 {}
C {capa.sym} 300 1800 0 0 {name=C3 m=1 value=20f}
C {lab_pin.sym} 300 1770 0 1 {name=l103 sig_type=std_logic lab=iout}
C {lab_pin.sym} 300 1830 0 1 {name=l104 sig_type=std_logic lab=vssa}
T {wire estimate} 360 1740 0 0 0.2 0.2 {}
C {capa.sym} 700 1800 0 0 {name=C4 m=1 value=5f}
C {lab_pin.sym} 700 1770 0 1 {name=l105 sig_type=std_logic lab=src}
C {lab_pin.sym} 700 1830 0 1 {name=l106 sig_type=std_logic lab=vssa}
T {wire estimate} 760 1740 0 0 0.2 0.2 {}
C {capa.sym} 1100 1800 0 0 {name=C5 m=1 value=5f}
C {lab_pin.sym} 1100 1770 0 1 {name=l107 sig_type=std_logic lab=drain}
C {lab_pin.sym} 1100 1830 0 1 {name=l108 sig_type=std_logic lab=vssa}
T {wire estimate} 1160 1740 0 0 0.2 0.2 {}
C {capa.sym} 1500 1800 0 0 {name=C6 m=1 value=5f}
C {lab_pin.sym} 1500 1770 0 1 {name=l109 sig_type=std_logic lab=copy}
C {lab_pin.sym} 1500 1830 0 1 {name=l110 sig_type=std_logic lab=vssa}
T {wire estimate} 1560 1740 0 0 0.2 0.2 {}
T {SENSE RESISTOR} 300 1920 0 0 0.3 0.3 {}
T {50 kohm sense, eight matched segments of 18.06 um for 152.8 um with seven more heads} 360 1940 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 2000 0 0 {name=R2A W=1 L=18.06 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 280 2000 0 0 {name=l111 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 300 1970 0 1 {name=l112 sig_type=std_logic lab=src}
C {lab_pin.sym} 300 2030 0 1 {name=l113 sig_type=std_logic lab=r2_1}
C {sky130_fd_pr/res_high_po.sym} 420 2000 0 0 {name=R2B W=1 L=18.06 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 2000 0 0 {name=l114 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 420 1970 0 1 {name=l115 sig_type=std_logic lab=r2_1}
C {lab_pin.sym} 420 2030 0 1 {name=l116 sig_type=std_logic lab=r2_2}
C {sky130_fd_pr/res_high_po.sym} 540 2000 0 0 {name=R2C W=1 L=18.06 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 520 2000 0 0 {name=l117 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 540 1970 0 1 {name=l118 sig_type=std_logic lab=r2_2}
C {lab_pin.sym} 540 2030 0 1 {name=l119 sig_type=std_logic lab=r2_3}
C {sky130_fd_pr/res_high_po.sym} 660 2000 0 0 {name=R2D W=1 L=18.06 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 640 2000 0 0 {name=l120 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 660 1970 0 1 {name=l121 sig_type=std_logic lab=r2_3}
C {lab_pin.sym} 660 2030 0 1 {name=l122 sig_type=std_logic lab=r2_4}
C {sky130_fd_pr/res_high_po.sym} 780 2000 0 0 {name=R2E W=1 L=18.06 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 760 2000 0 0 {name=l123 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 780 1970 0 1 {name=l124 sig_type=std_logic lab=r2_4}
C {lab_pin.sym} 780 2030 0 1 {name=l125 sig_type=std_logic lab=r2_5}
C {sky130_fd_pr/res_high_po.sym} 900 2000 0 0 {name=R2F W=1 L=18.06 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 880 2000 0 0 {name=l126 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 900 1970 0 1 {name=l127 sig_type=std_logic lab=r2_5}
C {lab_pin.sym} 900 2030 0 1 {name=l128 sig_type=std_logic lab=r2_6}
C {sky130_fd_pr/res_high_po.sym} 1020 2000 0 0 {name=R2G W=1 L=18.06 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000 2000 0 0 {name=l129 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1020 1970 0 1 {name=l130 sig_type=std_logic lab=r2_6}
C {lab_pin.sym} 1020 2030 0 1 {name=l131 sig_type=std_logic lab=r2_7}
C {sky130_fd_pr/res_high_po.sym} 1140 2000 0 0 {name=R2H W=1 L=18.06 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1120 2000 0 0 {name=l132 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1140 1970 0 1 {name=l133 sig_type=std_logic lab=r2_7}
C {lab_pin.sym} 1140 2030 0 1 {name=l134 sig_type=std_logic lab=vssa}
