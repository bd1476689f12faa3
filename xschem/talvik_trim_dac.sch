v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 -200 0 0 {name=p1 lab=vdda}
C {iopin.sym} 0 -180 0 0 {name=p2 lab=vssa}
C {ipin.sym} 0 -160 0 0 {name=p3 lab=vbp}
C {ipin.sym} 0 -140 0 0 {name=p4 lab=vbpc}
C {ipin.sym} 0 -120 0 0 {name=p5 lab=trim0}
C {ipin.sym} 0 -100 0 0 {name=p6 lab=trim1}
C {ipin.sym} 0 -80 0 0 {name=p7 lab=trim2}
C {ipin.sym} 0 -60 0 0 {name=p8 lab=trim3}
C {ipin.sym} 0 -40 0 0 {name=p9 lab=trim4}
C {opin.sym} 0 -20 0 0 {name=p10 lab=iout}
T {BASE UNITS} 300 -20 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 0 0 0 {name=M1 W=48 L=5 nf=20 mult=1 ad=6.96 as=6.96 pd=53.8 ps=53.8 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l1 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 280 0 0 0 {name=l2 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 320 30 0 1 {name=l3 sig_type=std_logic lab=base}
C {lab_pin.sym} 320 0 0 1 {name=l4 sig_type=std_logic lab=vdda}
T {20 base units of 0.40 uA, 12 um2 each, so the slowest ff_hot seeds still reach 80 MHz. The half copy in the ring pays for them in supply} 360 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 0 0 0 {name=M2 W=48 L=0.5 nf=20 mult=1 ad=6.96 as=6.96 pd=53.8 ps=53.8 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 -30 0 1 {name=l5 sig_type=std_logic lab=base}
C {lab_pin.sym} 680 0 0 0 {name=l6 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 720 30 0 1 {name=l7 sig_type=std_logic lab=iout}
C {lab_pin.sym} 720 0 0 1 {name=l8 sig_type=std_logic lab=vdda}
T {cascodes hold the units Vsd} 760 -60 0 0 0.2 0.2 {}
T {DUMP} 1100 -20 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 0 0 0 {name=M3 W=3.36 L=0.42 nf=8 mult=1 ad=0.4872 as=0.609 pd=5.68 ps=7.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1120 -30 0 1 {name=l171 sig_type=std_logic lab=dump}
C {lab_pin.sym} 1080 0 0 0 {name=l172 sig_type=std_logic lab=dump}
C {lab_pin.sym} 1120 30 0 1 {name=l173 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 1120 0 0 1 {name=l174 sig_type=std_logic lab=vssa}
T {half the ring's diode, so the dump stays within 50 mV of ictl at codes 0 and 13 and a cascode's drain barely moves when its bit is steered} 1160 -60 0 0 0.2 0.2 {}
T {BIT 0} 300 180 0 0 0.3 0.3 {}
T {Every unit stays on vbp and its current is steered below the cascode, so neither a code change nor a supply ramp waits for a unit gate to settle} 300 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 200 0 0 {name=M10 W=2.4 L=5 nf=1 mult=1 ad=0.696 as=0.696 pd=5.38 ps=5.38 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 170 0 1 {name=l9 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 280 200 0 0 {name=l10 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 320 230 0 1 {name=l11 sig_type=std_logic lab=node0}
C {lab_pin.sym} 320 200 0 1 {name=l12 sig_type=std_logic lab=vdda}
T {fingers of the base unit, one per 0.40 uA} 360 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 200 0 0 {name=M11 W=2.4 L=0.5 nf=1 mult=1 ad=0.696 as=0.696 pd=5.38 ps=5.38 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 170 0 1 {name=l13 sig_type=std_logic lab=node0}
C {lab_pin.sym} 680 200 0 0 {name=l14 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 720 230 0 1 {name=l15 sig_type=std_logic lab=steer0}
C {lab_pin.sym} 720 200 0 1 {name=l16 sig_type=std_logic lab=vdda}
T {cascode fingers, one per unit} 760 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 200 0 0 {name=M12 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1120 170 0 1 {name=l131 sig_type=std_logic lab=steer0}
C {lab_pin.sym} 1080 200 0 0 {name=l132 sig_type=std_logic lab=trim0}
C {lab_pin.sym} 1120 230 0 1 {name=l133 sig_type=std_logic lab=iout}
C {lab_pin.sym} 1120 200 0 1 {name=l134 sig_type=std_logic lab=vssa}
T {0.42 um, the narrowest LVT NMOS with a model. Drops 7 mV at ss_cold and the highest ictl (code 31, vin 0.5 V)} 1160 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 200 0 0 {name=M13 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 170 0 1 {name=l135 sig_type=std_logic lab=steer0}
C {lab_pin.sym} 1480 200 0 0 {name=l136 sig_type=std_logic lab=trim0_b}
C {lab_pin.sym} 1520 230 0 1 {name=l137 sig_type=std_logic lab=dump}
C {lab_pin.sym} 1520 200 0 1 {name=l138 sig_type=std_logic lab=vssa}
T {the same as the switch to iout} 1560 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 400 0 0 {name=M14 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 370 0 1 {name=l25 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 280 400 0 0 {name=l26 sig_type=std_logic lab=trim0}
C {lab_pin.sym} 320 430 0 1 {name=l27 sig_type=std_logic lab=trim0_b}
C {lab_pin.sym} 320 400 0 1 {name=l28 sig_type=std_logic lab=vdda}
T {static inverter, minimum size} 360 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 400 0 0 {name=M15 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 370 0 1 {name=l29 sig_type=std_logic lab=trim0_b}
C {lab_pin.sym} 680 400 0 0 {name=l30 sig_type=std_logic lab=trim0}
C {lab_pin.sym} 720 430 0 1 {name=l31 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 720 400 0 1 {name=l32 sig_type=std_logic lab=vssa}
T {static inverter, minimum size} 760 340 0 0 0.2 0.2 {}
T {BIT 1} 300 580 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 600 0 0 {name=M20 W=4.8 L=5 nf=2 mult=1 ad=0.696 as=0.696 pd=5.38 ps=5.38 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 570 0 1 {name=l33 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 280 600 0 0 {name=l34 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 320 630 0 1 {name=l35 sig_type=std_logic lab=node1}
C {lab_pin.sym} 320 600 0 1 {name=l36 sig_type=std_logic lab=vdda}
T {fingers of the base unit, one per 0.40 uA} 360 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 600 0 0 {name=M21 W=4.8 L=0.5 nf=2 mult=1 ad=0.696 as=0.696 pd=5.38 ps=5.38 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 570 0 1 {name=l37 sig_type=std_logic lab=node1}
C {lab_pin.sym} 680 600 0 0 {name=l38 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 720 630 0 1 {name=l39 sig_type=std_logic lab=steer1}
C {lab_pin.sym} 720 600 0 1 {name=l40 sig_type=std_logic lab=vdda}
T {cascode fingers, one per unit} 760 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 600 0 0 {name=M22 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1120 570 0 1 {name=l139 sig_type=std_logic lab=steer1}
C {lab_pin.sym} 1080 600 0 0 {name=l140 sig_type=std_logic lab=trim1}
C {lab_pin.sym} 1120 630 0 1 {name=l141 sig_type=std_logic lab=iout}
C {lab_pin.sym} 1120 600 0 1 {name=l142 sig_type=std_logic lab=vssa}
T {0.84 um, 5 mV. 0.42 um dropped 14 mV, and 34 mV on the kit's binned ss models} 1160 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 600 0 0 {name=M23 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 570 0 1 {name=l143 sig_type=std_logic lab=steer1}
C {lab_pin.sym} 1480 600 0 0 {name=l144 sig_type=std_logic lab=trim1_b}
C {lab_pin.sym} 1520 630 0 1 {name=l145 sig_type=std_logic lab=dump}
C {lab_pin.sym} 1520 600 0 1 {name=l146 sig_type=std_logic lab=vssa}
T {the same as the switch to iout} 1560 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 800 0 0 {name=M24 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 770 0 1 {name=l49 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 280 800 0 0 {name=l50 sig_type=std_logic lab=trim1}
C {lab_pin.sym} 320 830 0 1 {name=l51 sig_type=std_logic lab=trim1_b}
C {lab_pin.sym} 320 800 0 1 {name=l52 sig_type=std_logic lab=vdda}
T {static inverter, minimum size} 360 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 800 0 0 {name=M25 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 770 0 1 {name=l53 sig_type=std_logic lab=trim1_b}
C {lab_pin.sym} 680 800 0 0 {name=l54 sig_type=std_logic lab=trim1}
C {lab_pin.sym} 720 830 0 1 {name=l55 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 720 800 0 1 {name=l56 sig_type=std_logic lab=vssa}
T {static inverter, minimum size} 760 740 0 0 0.2 0.2 {}
T {BIT 2} 300 980 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 1000 0 0 {name=M30 W=9.6 L=5 nf=4 mult=1 ad=1.392 as=1.392 pd=10.76 ps=10.76 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 970 0 1 {name=l57 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 280 1000 0 0 {name=l58 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 320 1030 0 1 {name=l59 sig_type=std_logic lab=node2}
C {lab_pin.sym} 320 1000 0 1 {name=l60 sig_type=std_logic lab=vdda}
T {fingers of the base unit, one per 0.40 uA} 360 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 1000 0 0 {name=M31 W=9.6 L=0.5 nf=4 mult=1 ad=1.392 as=1.392 pd=10.76 ps=10.76 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 970 0 1 {name=l61 sig_type=std_logic lab=node2}
C {lab_pin.sym} 680 1000 0 0 {name=l62 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 720 1030 0 1 {name=l63 sig_type=std_logic lab=steer2}
C {lab_pin.sym} 720 1000 0 1 {name=l64 sig_type=std_logic lab=vdda}
T {cascode fingers, one per unit} 760 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 1000 0 0 {name=M32 W=1.68 L=0.15 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1120 970 0 1 {name=l147 sig_type=std_logic lab=steer2}
C {lab_pin.sym} 1080 1000 0 0 {name=l148 sig_type=std_logic lab=trim2}
C {lab_pin.sym} 1120 1030 0 1 {name=l149 sig_type=std_logic lab=iout}
C {lab_pin.sym} 1120 1000 0 1 {name=l150 sig_type=std_logic lab=vssa}
T {1.68 um, 4 mV. A 0.84 um finger dropped 10 mV, and 43 mV on the kit's binned ss models} 1160 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 1000 0 0 {name=M33 W=1.68 L=0.15 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 970 0 1 {name=l151 sig_type=std_logic lab=steer2}
C {lab_pin.sym} 1480 1000 0 0 {name=l152 sig_type=std_logic lab=trim2_b}
C {lab_pin.sym} 1520 1030 0 1 {name=l153 sig_type=std_logic lab=dump}
C {lab_pin.sym} 1520 1000 0 1 {name=l154 sig_type=std_logic lab=vssa}
T {the same as the switch to iout} 1560 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1200 0 0 {name=M34 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1170 0 1 {name=l73 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 280 1200 0 0 {name=l74 sig_type=std_logic lab=trim2}
C {lab_pin.sym} 320 1230 0 1 {name=l75 sig_type=std_logic lab=trim2_b}
C {lab_pin.sym} 320 1200 0 1 {name=l76 sig_type=std_logic lab=vdda}
T {static inverter, minimum size} 360 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 1200 0 0 {name=M35 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 1170 0 1 {name=l77 sig_type=std_logic lab=trim2_b}
C {lab_pin.sym} 680 1200 0 0 {name=l78 sig_type=std_logic lab=trim2}
C {lab_pin.sym} 720 1230 0 1 {name=l79 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 720 1200 0 1 {name=l80 sig_type=std_logic lab=vssa}
T {static inverter, minimum size} 760 1140 0 0 0.2 0.2 {}
T {BIT 3} 300 1380 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 1400 0 0 {name=M40 W=19.2 L=5 nf=8 mult=1 ad=2.784 as=2.784 pd=21.52 ps=21.52 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 1370 0 1 {name=l81 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 280 1400 0 0 {name=l82 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 320 1430 0 1 {name=l83 sig_type=std_logic lab=node3}
C {lab_pin.sym} 320 1400 0 1 {name=l84 sig_type=std_logic lab=vdda}
T {fingers of the base unit, one per 0.40 uA} 360 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 1400 0 0 {name=M41 W=19.2 L=0.5 nf=8 mult=1 ad=2.784 as=2.784 pd=21.52 ps=21.52 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 1370 0 1 {name=l85 sig_type=std_logic lab=node3}
C {lab_pin.sym} 680 1400 0 0 {name=l86 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 720 1430 0 1 {name=l87 sig_type=std_logic lab=steer3}
C {lab_pin.sym} 720 1400 0 1 {name=l88 sig_type=std_logic lab=vdda}
T {cascode fingers, one per unit} 760 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 1400 0 0 {name=M42 W=1.68 L=0.15 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1120 1370 0 1 {name=l155 sig_type=std_logic lab=steer3}
C {lab_pin.sym} 1080 1400 0 0 {name=l156 sig_type=std_logic lab=trim3}
C {lab_pin.sym} 1120 1430 0 1 {name=l157 sig_type=std_logic lab=iout}
C {lab_pin.sym} 1120 1400 0 1 {name=l158 sig_type=std_logic lab=vssa}
T {1.68 um, 8 mV} 1160 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 1400 0 0 {name=M43 W=1.68 L=0.15 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 1370 0 1 {name=l159 sig_type=std_logic lab=steer3}
C {lab_pin.sym} 1480 1400 0 0 {name=l160 sig_type=std_logic lab=trim3_b}
C {lab_pin.sym} 1520 1430 0 1 {name=l161 sig_type=std_logic lab=dump}
C {lab_pin.sym} 1520 1400 0 1 {name=l162 sig_type=std_logic lab=vssa}
T {the same as the switch to iout} 1560 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1600 0 0 {name=M44 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1570 0 1 {name=l97 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 280 1600 0 0 {name=l98 sig_type=std_logic lab=trim3}
C {lab_pin.sym} 320 1630 0 1 {name=l99 sig_type=std_logic lab=trim3_b}
C {lab_pin.sym} 320 1600 0 1 {name=l100 sig_type=std_logic lab=vdda}
T {static inverter, minimum size} 360 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 1600 0 0 {name=M45 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 1570 0 1 {name=l101 sig_type=std_logic lab=trim3_b}
C {lab_pin.sym} 680 1600 0 0 {name=l102 sig_type=std_logic lab=trim3}
C {lab_pin.sym} 720 1630 0 1 {name=l103 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 720 1600 0 1 {name=l104 sig_type=std_logic lab=vssa}
T {static inverter, minimum size} 760 1540 0 0 0.2 0.2 {}
T {BIT 4} 300 1780 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 1800 0 0 {name=M50 W=38.4 L=5 nf=16 mult=1 ad=5.568 as=5.568 pd=43.04 ps=43.04 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 1770 0 1 {name=l105 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 280 1800 0 0 {name=l106 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 320 1830 0 1 {name=l107 sig_type=std_logic lab=node4}
C {lab_pin.sym} 320 1800 0 1 {name=l108 sig_type=std_logic lab=vdda}
T {fingers of the base unit, one per 0.40 uA} 360 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 1800 0 0 {name=M51 W=38.4 L=0.5 nf=16 mult=1 ad=5.568 as=5.568 pd=43.04 ps=43.04 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 1770 0 1 {name=l109 sig_type=std_logic lab=node4}
C {lab_pin.sym} 680 1800 0 0 {name=l110 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 720 1830 0 1 {name=l111 sig_type=std_logic lab=steer4}
C {lab_pin.sym} 720 1800 0 1 {name=l112 sig_type=std_logic lab=vdda}
T {cascode fingers, one per unit} 760 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 1800 0 0 {name=M52 W=3.36 L=0.15 nf=2 mult=1 ad=0.4872 as=0.9744 pd=3.94 ps=7.88 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1120 1770 0 1 {name=l163 sig_type=std_logic lab=steer4}
C {lab_pin.sym} 1080 1800 0 0 {name=l164 sig_type=std_logic lab=trim4}
C {lab_pin.sym} 1120 1830 0 1 {name=l165 sig_type=std_logic lab=iout}
C {lab_pin.sym} 1120 1800 0 1 {name=l166 sig_type=std_logic lab=vssa}
T {two fingers of the bit 3 switch} 1160 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 1800 0 0 {name=M53 W=3.36 L=0.15 nf=2 mult=1 ad=0.4872 as=0.9744 pd=3.94 ps=7.88 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 1770 0 1 {name=l167 sig_type=std_logic lab=steer4}
C {lab_pin.sym} 1480 1800 0 0 {name=l168 sig_type=std_logic lab=trim4_b}
C {lab_pin.sym} 1520 1830 0 1 {name=l169 sig_type=std_logic lab=dump}
C {lab_pin.sym} 1520 1800 0 1 {name=l170 sig_type=std_logic lab=vssa}
T {the same as the switch to iout} 1560 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 2000 0 0 {name=M54 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1970 0 1 {name=l121 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 280 2000 0 0 {name=l122 sig_type=std_logic lab=trim4}
C {lab_pin.sym} 320 2030 0 1 {name=l123 sig_type=std_logic lab=trim4_b}
C {lab_pin.sym} 320 2000 0 1 {name=l124 sig_type=std_logic lab=vdda}
T {static inverter, minimum size} 360 1940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 2000 0 0 {name=M55 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 1970 0 1 {name=l125 sig_type=std_logic lab=trim4_b}
C {lab_pin.sym} 680 2000 0 0 {name=l126 sig_type=std_logic lab=trim4}
C {lab_pin.sym} 720 2030 0 1 {name=l127 sig_type=std_logic lab=vssa}
C {lab_pin.sym} 720 2000 0 1 {name=l128 sig_type=std_logic lab=vssa}
T {static inverter, minimum size} 760 1940 0 0 0.2 0.2 {}
T {WIRING} 300 2180 0 0 0.3 0.3 {}
C {capa.sym} 300 2200 0 0 {name=C1 m=1 value=20f}
C {lab_pin.sym} 300 2170 0 1 {name=l129 sig_type=std_logic lab=iout}
C {lab_pin.sym} 300 2230 0 1 {name=l130 sig_type=std_logic lab=vssa}
T {wire estimate} 360 2140 0 0 0.2 0.2 {}
