v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Zaro output stage: Monticelli class-AB control and the output pair} 0 -760 0 0 0.4 0.4 {}
C {iopin.sym} 0 -680 0 0 {name=p1 lab=vdd}
C {iopin.sym} 0 -640 0 0 {name=p2 lab=vss}
C {iopin.sym} 0 -600 0 0 {name=p3 lab=op}
C {iopin.sym} 0 -560 0 0 {name=p4 lab=on}
C {opin.sym} 0 -520 0 0 {name=p5 lab=out}
C {opin.sym} 0 -480 0 0 {name=p6 lab=vcp}
C {opin.sym} 0 -440 0 0 {name=p7 lab=vcn}
C {ipin.sym} 0 -400 0 0 {name=p8 lab=nbias}
C {ipin.sym} 0 -360 0 0 {name=p9 lab=pbias}
C {opin.sym} 0 -320 0 0 {name=p10 lab=pcasc_sum}

T {output pair} 200 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 240 0 0 0 {name=M1 L=1 W=640 nf=32 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 260 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 220 0 0 0 {name=l2 lab=op}
C {lab_pin.sym} 260 30 0 1 {name=l3 lab=out}
C {lab_pin.sym} 260 0 0 1 {name=l4 lab=vdd}
T {L=1 for the VSG that the P stack needs at ff_hot, wide to stay saturated 0.15 V from vdd} 200 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 540 0 0 0 {name=M2 L=0.25 W=60 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 560 -30 0 1 {name=l5 lab=out}
C {lab_pin.sym} 520 0 0 0 {name=l6 lab=on}
C {lab_pin.sym} 560 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 560 0 0 1 {name=l8 lab=vss}
T {L=0.25 against DIBL at high vds, wide to stay saturated at 0.15 V} 500 50 0 0 0.2 0.2 {}

T {class-AB control between op and on} 200 130 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 240 250 0 0 {name=M3 L=0.5 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 260 220 0 1 {name=l9 lab=op}
C {lab_pin.sym} 220 250 0 0 {name=l10 lab=vcp}
C {lab_pin.sym} 260 280 0 1 {name=l11 lab=on}
C {lab_pin.sym} 260 250 0 1 {name=l12 lab=vdd}
T {half of Ib, equal to the stack's M6} 200 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 540 250 0 0 {name=M4 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 560 220 0 1 {name=l13 lab=op}
C {lab_pin.sym} 520 250 0 0 {name=l14 lab=vcn}
C {lab_pin.sym} 560 280 0 1 {name=l15 lab=on}
C {lab_pin.sym} 560 250 0 1 {name=l16 lab=vss}
T {half of Ib, equal to the stack's M9} 500 300 0 0 0.2 0.2 {}

T {vcp stack, sets the quiescent current with M1} 200 380 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 240 500 0 0 {name=M5 L=1 W=92 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 260 470 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 220 500 0 0 {name=l18 lab=stack_p}
C {lab_pin.sym} 260 530 0 1 {name=l19 lab=stack_p}
C {lab_pin.sym} 260 500 0 1 {name=l20 lab=vdd}
T {M1 over 7.0, sets Iq} 200 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 540 500 0 0 {name=M6 L=0.5 W=30 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 560 470 0 1 {name=l21 lab=stack_p}
C {lab_pin.sym} 520 500 0 0 {name=l22 lab=vcp}
C {lab_pin.sym} 560 530 0 1 {name=l23 lab=vcp}
C {lab_pin.sym} 560 500 0 1 {name=l24 lab=vdd}
T {density of M3 at Ib/2} 500 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 840 500 0 0 {name=M7 L=2 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 860 470 0 1 {name=l25 lab=vcp}
C {lab_pin.sym} 820 500 0 0 {name=l26 lab=nbias}
C {lab_pin.sym} 860 530 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 860 500 0 1 {name=l28 lab=vss}
T {2 Iu off nbias, the floating source copies this level for Ib} 800 550 0 0 0.2 0.2 {}

T {vcn stack} 200 630 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 240 750 0 0 {name=M8 L=0.25 W=8.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 260 720 0 1 {name=l29 lab=stack_n}
C {lab_pin.sym} 220 750 0 0 {name=l30 lab=stack_n}
C {lab_pin.sym} 260 780 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 260 750 0 1 {name=l32 lab=vss}
T {M2 over 7.3} 200 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 540 750 0 0 {name=M9 L=0.5 W=11.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 560 720 0 1 {name=l33 lab=vcn}
C {lab_pin.sym} 520 750 0 0 {name=l34 lab=vcn}
C {lab_pin.sym} 560 780 0 1 {name=l35 lab=stack_n}
C {lab_pin.sym} 560 750 0 1 {name=l36 lab=vss}
T {density of M4 at Ib/2} 500 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 840 750 0 0 {name=M10 L=2 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 860 720 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 820 750 0 0 {name=l38 lab=pbias}
C {lab_pin.sym} 860 780 0 1 {name=l39 lab=vcn}
C {lab_pin.sym} 860 750 0 1 {name=l40 lab=vdd}
T {2 Iu off pbias} 800 800 0 0 0.2 0.2 {}

T {Miller capacitors, four equal units on each side} 1100 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1140 0 0 0 {name=C1a model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {lab_pin.sym} 1140 -30 0 0 {name=l100 lab=out}
C {lab_pin.sym} 1140 30 0 0 {name=l101 lab=op_z}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1240 0 0 0 {name=C1b model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {lab_pin.sym} 1240 -30 0 0 {name=l102 lab=out}
C {lab_pin.sym} 1240 30 0 0 {name=l103 lab=op_z}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1340 0 0 0 {name=C1c model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {lab_pin.sym} 1340 -30 0 0 {name=l104 lab=out}
C {lab_pin.sym} 1340 30 0 0 {name=l105 lab=op_z}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1440 0 0 0 {name=C1d model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {lab_pin.sym} 1440 -30 0 0 {name=l106 lab=out}
C {lab_pin.sym} 1440 30 0 0 {name=l107 lab=op_z}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1540 0 0 0 {name=C2a model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {lab_pin.sym} 1540 -30 0 0 {name=l108 lab=out}
C {lab_pin.sym} 1540 30 0 0 {name=l109 lab=on_z}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1640 0 0 0 {name=C2b model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {lab_pin.sym} 1640 -30 0 0 {name=l110 lab=out}
C {lab_pin.sym} 1640 30 0 0 {name=l111 lab=on_z}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1740 0 0 0 {name=C2c model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {lab_pin.sym} 1740 -30 0 0 {name=l112 lab=out}
C {lab_pin.sym} 1740 30 0 0 {name=l113 lab=on_z}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1840 0 0 0 {name=C2d model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {lab_pin.sym} 1840 -30 0 0 {name=l114 lab=out}
C {lab_pin.sym} 1840 30 0 0 {name=l115 lab=on_z}
T {sets the unity-gain frequency with the input Gm} 1100 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1140 180 0 0 {name=R1 W=1.41 L=10.6 model=res_high_po mult=1 spiceprefix=X}
C {lab_pin.sym} 1140 150 0 0 {name=l301 lab=op_z}
C {lab_pin.sym} 1140 210 0 0 {name=l302 lab=op}
C {lab_pin.sym} 1120 180 0 0 {name=l303 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1540 180 0 0 {name=R2 W=1.41 L=10.6 model=res_high_po mult=1 spiceprefix=X}
C {lab_pin.sym} 1540 150 0 0 {name=l304 lab=on_z}
C {lab_pin.sym} 1540 210 0 0 {name=l305 lab=on}
C {lab_pin.sym} 1520 180 0 0 {name=l306 lab=vss}
T {about 2.4 kohm, puts the Miller zero in the left half-plane near the output pole} 1100 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1340 180 0 0 {name=C3a model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {lab_pin.sym} 1340 150 0 0 {name=l321 lab=op_z}
C {lab_pin.sym} 1340 210 0 0 {name=l322 lab=op}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1740 180 0 0 {name=C4a model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {lab_pin.sym} 1740 150 0 0 {name=l323 lab=on_z}
C {lab_pin.sym} 1740 210 0 0 {name=l324 lab=on}
T {about 0.4 pF across R1 and R2, so the Miller capacitors hold out again above a few hundred MHz} 1100 270 0 0 0.2 0.2 {}

T {pcasc_sum, one output VSG below vdd less the P cascode's headroom} 200 880 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 240 1000 0 0 {name=M11 L=1 W=76 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 260 970 0 1 {name=l116 lab=vdd}
C {lab_pin.sym} 220 1000 0 0 {name=l117 lab=rep_p}
C {lab_pin.sym} 260 1030 0 1 {name=l118 lab=rep_p}
C {lab_pin.sym} 260 1000 0 1 {name=l119 lab=vdd}
T {copy of M5 at about a third of its density, a little above op} 200 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 540 1000 0 0 {name=M12 L=0.35 W=340 nf=17 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 560 970 0 1 {name=l120 lab=rep_p}
C {lab_pin.sym} 520 1000 0 0 {name=l121 lab=pcasc_sum}
C {lab_pin.sym} 560 1030 0 1 {name=l122 lab=pcasc_sum}
C {lab_pin.sym} 560 1000 0 1 {name=l123 lab=vdd}
T {summing cascode at about a seventh of its density, shares the P stack's room between mirror P and M4} 500 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 840 1000 0 0 {name=M13 L=2 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 860 970 0 1 {name=l124 lab=pcasc_sum}
C {lab_pin.sym} 820 1000 0 0 {name=l125 lab=nbias}
C {lab_pin.sym} 860 1030 0 1 {name=l126 lab=vss}
C {lab_pin.sym} 860 1000 0 1 {name=l127 lab=vss}
T {a third of M7} 800 1050 0 0 0.2 0.2 {}

T {estimated wire loads} 1100 180 0 0 0.3 0.3 {}
C {capa.sym} 1140 300 0 0 {name=C3 value=10f lvs_ignore=open}
C {lab_pin.sym} 1140 270 0 0 {name=l45 lab=stack_p}
C {lab_pin.sym} 1140 330 0 0 {name=l46 lab=vss}
C {capa.sym} 1340 300 0 0 {name=C4 value=10f lvs_ignore=open}
C {lab_pin.sym} 1340 270 0 0 {name=l47 lab=stack_n}
C {lab_pin.sym} 1340 330 0 0 {name=l48 lab=vss}
C {capa.sym} 1540 300 0 0 {name=C5 value=185f lvs_ignore=open}
C {lab_pin.sym} 1540 270 0 0 {name=l311 lab=op_z}
C {lab_pin.sym} 1540 330 0 0 {name=l312 lab=vss}
C {capa.sym} 1740 300 0 0 {name=C6 value=185f lvs_ignore=open}
C {lab_pin.sym} 1740 270 0 0 {name=l313 lab=on_z}
C {lab_pin.sym} 1740 330 0 0 {name=l314 lab=vss}
