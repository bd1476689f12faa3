v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=vdda}
C {iopin.sym} -400 -280 0 0 {name=p2 lab=vssa}
C {ipin.sym} -400 -260 0 0 {name=p3 lab=ictl}
C {opin.sym} -400 -240 0 0 {name=p4 lab=out}
T {BIAS} -400 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -300 0 0 0 {name=MND W=6.72 L=0.42 nf=16 mult=1 ad=0.9744 as=1.0962 pd=11.36 ps=12.78 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -280 -30 0 1 {name=l1 lab=ictl}
C {lab_pin.sym} -320 0 0 0 {name=l2 lab=ictl}
C {lab_pin.sym} -280 30 0 1 {name=l3 lab=vssa}
C {lab_pin.sym} -280 0 0 1 {name=l4 lab=vssa}
T {LVT unit of 2.82 um2, the starvers' own unit so the ratio holds over ictl. Four times the first unit's area for the 1/f of the bias} -260 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -100 0 0 0 {name=MNC W=3.36 L=0.42 nf=8 mult=1 ad=0.4872 as=0.609 pd=5.68 ps=7.1 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -80 -30 0 1 {name=l5 lab=vpb}
C {lab_pin.sym} -120 0 0 0 {name=l6 lab=ictl}
C {lab_pin.sym} -80 30 0 1 {name=l7 lab=vssa}
C {lab_pin.sym} -80 0 0 1 {name=l8 lab=vssa}
T {half the diode, half of ictl into the PMOS diode} -60 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -100 -200 0 0 {name=MPD W=1.68 L=0.42 nf=2 mult=1 ad=0.2436 as=0.4872 pd=2.26 ps=4.52 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -80 -230 0 1 {name=l9 lab=vdda}
C {lab_pin.sym} -120 -200 0 0 {name=l10 lab=vpb}
C {lab_pin.sym} -80 -170 0 1 {name=l11 lab=vpb}
C {lab_pin.sym} -80 -200 0 1 {name=l12 lab=vdda}
T {half a PMOS starver, so the starvers carry ictl} -60 -160 0 0 0.2 0.2 {}
T {STAGE 0} 160 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -240 0 0 {name=MPS0 W=3.36 L=0.42 nf=4 mult=1 ad=0.4872 as=0.7308 pd=4.52 ps=6.78 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -270 0 1 {name=l13 lab=vdda}
C {lab_pin.sym} 180 -240 0 0 {name=l14 lab=vpb}
C {lab_pin.sym} 220 -210 0 1 {name=l15 lab=ps0}
C {lab_pin.sym} 220 -240 0 1 {name=l16 lab=vdda}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -120 0 0 {name=MPW0 W=2 L=0.35 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 -150 0 1 {name=l17 lab=ps0}
C {lab_pin.sym} 180 -120 0 0 {name=l18 lab=out}
C {lab_pin.sym} 220 -90 0 1 {name=l19 lab=n1}
C {lab_pin.sym} 220 -120 0 1 {name=l20 lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 40 0 0 {name=MNW0 W=2 L=0.15 nf=2 mult=1 ad=0.29 as=0.58 pd=2.58 ps=5.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 10 0 1 {name=l21 lab=n1}
C {lab_pin.sym} 180 40 0 0 {name=l22 lab=out}
C {lab_pin.sym} 220 70 0 1 {name=l23 lab=ns0}
C {lab_pin.sym} 220 40 0 1 {name=l24 lab=vssa}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 160 0 0 {name=MNS0 W=6.72 L=0.42 nf=16 mult=1 ad=0.9744 as=1.0962 pd=11.36 ps=12.78 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 130 0 1 {name=l25 lab=ns0}
C {lab_pin.sym} 180 160 0 0 {name=l26 lab=ictl}
C {lab_pin.sym} 220 190 0 1 {name=l27 lab=vssa}
C {lab_pin.sym} 220 160 0 1 {name=l28 lab=vssa}
C {sky130_fd_pr/cap_mim_m3_1.sym} 350 300 0 0 {name=C0 model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
C {lab_pin.sym} 350 270 0 1 {name=l29 lab=n1}
C {lab_pin.sym} 350 330 0 1 {name=l30 lab=vssa}
C {capa.sym} 450 300 0 0 {name=CW0 m=1 value=14f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 450 270 0 1 {name=l31 lab=n1}
C {lab_pin.sym} 450 330 0 1 {name=l32 lab=vssa}
T {PMOS unit of 1.41 um2} 240 -290 0 0 0.2 0.2 {}
T {LVT so it conducts well above vssa at ss_cold. Only 2 um wide, because its leakage and gate raise the charge per cycle at ff_hot} 240 -170 0 0 0.2 0.2 {}
T {LVT, wide, short: fast turn-on} 240 70 0 0 0.2 0.2 {}
T {NMOS unit of the diode} 240 190 0 0 0.2 0.2 {}
T {minimum MIM, since the drawn wiring adds about 13 to 15 fF per node} 330 350 0 0 0.2 0.2 {}
T {wire load of the drawn node, from its extraction} 430 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 460 0 0 {name=MDN0 W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 430 0 1 {name=l33 lab=vssa}
C {lab_pin.sym} 280 460 0 0 {name=l34 lab=n1}
C {lab_pin.sym} 320 490 0 1 {name=l35 lab=vssa}
C {lab_pin.sym} 320 460 0 1 {name=l36 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 300 580 0 0 {name=MDP0 W=0.84 L=0.5 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 550 0 1 {name=l37 lab=vdda}
C {lab_pin.sym} 280 580 0 0 {name=l38 lab=n1}
C {lab_pin.sym} 320 610 0 1 {name=l39 lab=vdda}
C {lab_pin.sym} 320 580 0 1 {name=l40 lab=vdda}
T {dummy of the buffer input} 340 500 0 0 0.2 0.2 {}
T {dummy of the buffer input} 340 620 0 0 0.2 0.2 {}
T {STAGE 1} 560 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -240 0 0 {name=MPS1 W=3.36 L=0.42 nf=4 mult=1 ad=0.4872 as=0.7308 pd=4.52 ps=6.78 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -270 0 1 {name=l41 lab=vdda}
C {lab_pin.sym} 580 -240 0 0 {name=l42 lab=vpb}
C {lab_pin.sym} 620 -210 0 1 {name=l43 lab=ps1}
C {lab_pin.sym} 620 -240 0 1 {name=l44 lab=vdda}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -120 0 0 {name=MPW1 W=2 L=0.35 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 -150 0 1 {name=l45 lab=ps1}
C {lab_pin.sym} 580 -120 0 0 {name=l46 lab=n1}
C {lab_pin.sym} 620 -90 0 1 {name=l47 lab=n2}
C {lab_pin.sym} 620 -120 0 1 {name=l48 lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 40 0 0 {name=MNW1 W=2 L=0.15 nf=2 mult=1 ad=0.29 as=0.58 pd=2.58 ps=5.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 10 0 1 {name=l49 lab=n2}
C {lab_pin.sym} 580 40 0 0 {name=l50 lab=n1}
C {lab_pin.sym} 620 70 0 1 {name=l51 lab=ns1}
C {lab_pin.sym} 620 40 0 1 {name=l52 lab=vssa}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 160 0 0 {name=MNS1 W=6.72 L=0.42 nf=16 mult=1 ad=0.9744 as=1.0962 pd=11.36 ps=12.78 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 130 0 1 {name=l53 lab=ns1}
C {lab_pin.sym} 580 160 0 0 {name=l54 lab=ictl}
C {lab_pin.sym} 620 190 0 1 {name=l55 lab=vssa}
C {lab_pin.sym} 620 160 0 1 {name=l56 lab=vssa}
C {sky130_fd_pr/cap_mim_m3_1.sym} 750 300 0 0 {name=C1 model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
C {lab_pin.sym} 750 270 0 1 {name=l57 lab=n2}
C {lab_pin.sym} 750 330 0 1 {name=l58 lab=vssa}
C {capa.sym} 850 300 0 0 {name=CW1 m=1 value=14f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 850 270 0 1 {name=l59 lab=n2}
C {lab_pin.sym} 850 330 0 1 {name=l60 lab=vssa}
T {PMOS unit of 1.41 um2} 640 -290 0 0 0.2 0.2 {}
T {LVT so it conducts well above vssa at ss_cold. Only 2 um wide, because its leakage and gate raise the charge per cycle at ff_hot} 640 -170 0 0 0.2 0.2 {}
T {LVT, wide, short: fast turn-on} 640 70 0 0 0.2 0.2 {}
T {NMOS unit of the diode} 640 190 0 0 0.2 0.2 {}
T {minimum MIM, since the drawn wiring adds about 13 to 15 fF per node} 730 350 0 0 0.2 0.2 {}
T {wire load of the drawn node, from its extraction} 830 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 460 0 0 {name=MDN1 W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 430 0 1 {name=l61 lab=vssa}
C {lab_pin.sym} 680 460 0 0 {name=l62 lab=n2}
C {lab_pin.sym} 720 490 0 1 {name=l63 lab=vssa}
C {lab_pin.sym} 720 460 0 1 {name=l64 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 700 580 0 0 {name=MDP1 W=0.84 L=0.5 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 550 0 1 {name=l65 lab=vdda}
C {lab_pin.sym} 680 580 0 0 {name=l66 lab=n2}
C {lab_pin.sym} 720 610 0 1 {name=l67 lab=vdda}
C {lab_pin.sym} 720 580 0 1 {name=l68 lab=vdda}
T {dummy of the buffer input} 740 500 0 0 0.2 0.2 {}
T {dummy of the buffer input} 740 620 0 0 0.2 0.2 {}
T {STAGE 2} 960 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -240 0 0 {name=MPS2 W=3.36 L=0.42 nf=4 mult=1 ad=0.4872 as=0.7308 pd=4.52 ps=6.78 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -270 0 1 {name=l69 lab=vdda}
C {lab_pin.sym} 980 -240 0 0 {name=l70 lab=vpb}
C {lab_pin.sym} 1020 -210 0 1 {name=l71 lab=ps2}
C {lab_pin.sym} 1020 -240 0 1 {name=l72 lab=vdda}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 -120 0 0 {name=MPW2 W=2 L=0.35 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 -150 0 1 {name=l73 lab=ps2}
C {lab_pin.sym} 980 -120 0 0 {name=l74 lab=n2}
C {lab_pin.sym} 1020 -90 0 1 {name=l75 lab=n3}
C {lab_pin.sym} 1020 -120 0 1 {name=l76 lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 40 0 0 {name=MNW2 W=2 L=0.15 nf=2 mult=1 ad=0.29 as=0.58 pd=2.58 ps=5.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 10 0 1 {name=l77 lab=n3}
C {lab_pin.sym} 980 40 0 0 {name=l78 lab=n2}
C {lab_pin.sym} 1020 70 0 1 {name=l79 lab=ns2}
C {lab_pin.sym} 1020 40 0 1 {name=l80 lab=vssa}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 160 0 0 {name=MNS2 W=6.72 L=0.42 nf=16 mult=1 ad=0.9744 as=1.0962 pd=11.36 ps=12.78 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 130 0 1 {name=l81 lab=ns2}
C {lab_pin.sym} 980 160 0 0 {name=l82 lab=ictl}
C {lab_pin.sym} 1020 190 0 1 {name=l83 lab=vssa}
C {lab_pin.sym} 1020 160 0 1 {name=l84 lab=vssa}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1150 300 0 0 {name=C2 model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
C {lab_pin.sym} 1150 270 0 1 {name=l85 lab=n3}
C {lab_pin.sym} 1150 330 0 1 {name=l86 lab=vssa}
C {capa.sym} 1250 300 0 0 {name=CW2 m=1 value=14f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1250 270 0 1 {name=l87 lab=n3}
C {lab_pin.sym} 1250 330 0 1 {name=l88 lab=vssa}
T {PMOS unit of 1.41 um2} 1040 -290 0 0 0.2 0.2 {}
T {LVT so it conducts well above vssa at ss_cold. Only 2 um wide, because its leakage and gate raise the charge per cycle at ff_hot} 1040 -170 0 0 0.2 0.2 {}
T {LVT, wide, short: fast turn-on} 1040 70 0 0 0.2 0.2 {}
T {NMOS unit of the diode} 1040 190 0 0 0.2 0.2 {}
T {minimum MIM, since the drawn wiring adds about 13 to 15 fF per node} 1130 350 0 0 0.2 0.2 {}
T {wire load of the drawn node, from its extraction} 1230 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 460 0 0 {name=MDN2 W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 430 0 1 {name=l89 lab=vssa}
C {lab_pin.sym} 1080 460 0 0 {name=l90 lab=n3}
C {lab_pin.sym} 1120 490 0 1 {name=l91 lab=vssa}
C {lab_pin.sym} 1120 460 0 1 {name=l92 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 1100 580 0 0 {name=MDP2 W=0.84 L=0.5 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 550 0 1 {name=l93 lab=vdda}
C {lab_pin.sym} 1080 580 0 0 {name=l94 lab=n3}
C {lab_pin.sym} 1120 610 0 1 {name=l95 lab=vdda}
C {lab_pin.sym} 1120 580 0 1 {name=l96 lab=vdda}
T {dummy of the buffer input} 1140 500 0 0 0.2 0.2 {}
T {dummy of the buffer input} 1140 620 0 0 0.2 0.2 {}
T {STAGE 3} 1360 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -240 0 0 {name=MPS3 W=3.36 L=0.42 nf=4 mult=1 ad=0.4872 as=0.7308 pd=4.52 ps=6.78 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -270 0 1 {name=l97 lab=vdda}
C {lab_pin.sym} 1380 -240 0 0 {name=l98 lab=vpb}
C {lab_pin.sym} 1420 -210 0 1 {name=l99 lab=ps3}
C {lab_pin.sym} 1420 -240 0 1 {name=l100 lab=vdda}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 -120 0 0 {name=MPW3 W=2 L=0.35 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 -150 0 1 {name=l101 lab=ps3}
C {lab_pin.sym} 1380 -120 0 0 {name=l102 lab=n3}
C {lab_pin.sym} 1420 -90 0 1 {name=l103 lab=n4}
C {lab_pin.sym} 1420 -120 0 1 {name=l104 lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 40 0 0 {name=MNW3 W=2 L=0.15 nf=2 mult=1 ad=0.29 as=0.58 pd=2.58 ps=5.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 10 0 1 {name=l105 lab=n4}
C {lab_pin.sym} 1380 40 0 0 {name=l106 lab=n3}
C {lab_pin.sym} 1420 70 0 1 {name=l107 lab=ns3}
C {lab_pin.sym} 1420 40 0 1 {name=l108 lab=vssa}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 160 0 0 {name=MNS3 W=6.72 L=0.42 nf=16 mult=1 ad=0.9744 as=1.0962 pd=11.36 ps=12.78 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 130 0 1 {name=l109 lab=ns3}
C {lab_pin.sym} 1380 160 0 0 {name=l110 lab=ictl}
C {lab_pin.sym} 1420 190 0 1 {name=l111 lab=vssa}
C {lab_pin.sym} 1420 160 0 1 {name=l112 lab=vssa}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1550 300 0 0 {name=C3 model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
C {lab_pin.sym} 1550 270 0 1 {name=l113 lab=n4}
C {lab_pin.sym} 1550 330 0 1 {name=l114 lab=vssa}
C {capa.sym} 1650 300 0 0 {name=CW3 m=1 value=14f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1650 270 0 1 {name=l115 lab=n4}
C {lab_pin.sym} 1650 330 0 1 {name=l116 lab=vssa}
T {PMOS unit of 1.41 um2} 1440 -290 0 0 0.2 0.2 {}
T {LVT so it conducts well above vssa at ss_cold. Only 2 um wide, because its leakage and gate raise the charge per cycle at ff_hot} 1440 -170 0 0 0.2 0.2 {}
T {LVT, wide, short: fast turn-on} 1440 70 0 0 0.2 0.2 {}
T {NMOS unit of the diode} 1440 190 0 0 0.2 0.2 {}
T {minimum MIM, since the drawn wiring adds about 13 to 15 fF per node} 1530 350 0 0 0.2 0.2 {}
T {wire load of the drawn node, from its extraction} 1630 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 460 0 0 {name=MDN3 W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 430 0 1 {name=l117 lab=vssa}
C {lab_pin.sym} 1480 460 0 0 {name=l118 lab=n4}
C {lab_pin.sym} 1520 490 0 1 {name=l119 lab=vssa}
C {lab_pin.sym} 1520 460 0 1 {name=l120 lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 1500 580 0 0 {name=MDP3 W=0.84 L=0.5 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 550 0 1 {name=l121 lab=vdda}
C {lab_pin.sym} 1480 580 0 0 {name=l122 lab=n4}
C {lab_pin.sym} 1520 610 0 1 {name=l123 lab=vdda}
C {lab_pin.sym} 1520 580 0 1 {name=l124 lab=vdda}
T {dummy of the buffer input} 1540 500 0 0 0.2 0.2 {}
T {dummy of the buffer input} 1540 620 0 0 0.2 0.2 {}
T {STAGE 4} 1760 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -240 0 0 {name=MPS4 W=3.36 L=0.42 nf=4 mult=1 ad=0.4872 as=0.7308 pd=4.52 ps=6.78 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -270 0 1 {name=l125 lab=vdda}
C {lab_pin.sym} 1780 -240 0 0 {name=l126 lab=vpb}
C {lab_pin.sym} 1820 -210 0 1 {name=l127 lab=ps4}
C {lab_pin.sym} 1820 -240 0 1 {name=l128 lab=vdda}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 -120 0 0 {name=MPW4 W=2 L=0.35 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 -150 0 1 {name=l129 lab=ps4}
C {lab_pin.sym} 1780 -120 0 0 {name=l130 lab=n4}
C {lab_pin.sym} 1820 -90 0 1 {name=l131 lab=out}
C {lab_pin.sym} 1820 -120 0 1 {name=l132 lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 40 0 0 {name=MNW4 W=2 L=0.15 nf=2 mult=1 ad=0.29 as=0.58 pd=2.58 ps=5.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 10 0 1 {name=l133 lab=out}
C {lab_pin.sym} 1780 40 0 0 {name=l134 lab=n4}
C {lab_pin.sym} 1820 70 0 1 {name=l135 lab=ns4}
C {lab_pin.sym} 1820 40 0 1 {name=l136 lab=vssa}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 160 0 0 {name=MNS4 W=6.72 L=0.42 nf=16 mult=1 ad=0.9744 as=1.0962 pd=11.36 ps=12.78 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 130 0 1 {name=l137 lab=ns4}
C {lab_pin.sym} 1780 160 0 0 {name=l138 lab=ictl}
C {lab_pin.sym} 1820 190 0 1 {name=l139 lab=vssa}
C {lab_pin.sym} 1820 160 0 1 {name=l140 lab=vssa}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1950 300 0 0 {name=C4 model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
C {lab_pin.sym} 1950 270 0 1 {name=l141 lab=out}
C {lab_pin.sym} 1950 330 0 1 {name=l142 lab=vssa}
C {capa.sym} 2050 300 0 0 {name=CW4 m=1 value=14f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2050 270 0 1 {name=l143 lab=out}
C {lab_pin.sym} 2050 330 0 1 {name=l144 lab=vssa}
T {PMOS unit of 1.41 um2} 1840 -290 0 0 0.2 0.2 {}
T {LVT so it conducts well above vssa at ss_cold. Only 2 um wide, because its leakage and gate raise the charge per cycle at ff_hot} 1840 -170 0 0 0.2 0.2 {}
T {LVT, wide, short: fast turn-on} 1840 70 0 0 0.2 0.2 {}
T {NMOS unit of the diode} 1840 190 0 0 0.2 0.2 {}
T {minimum MIM, since the drawn wiring adds about 13 to 15 fF per node} 1930 350 0 0 0.2 0.2 {}
T {wire load of the drawn node, from its extraction} 2030 380 0 0 0.2 0.2 {}
