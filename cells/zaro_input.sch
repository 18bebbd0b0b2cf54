v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Zaro input stage: complementary pairs with two tail current switches} 0 -760 0 0 0.4 0.4 {}
C {iopin.sym} 0 -680 0 0 {name=p1 lab=vdd}
C {iopin.sym} 0 -640 0 0 {name=p2 lab=vss}
C {ipin.sym} 0 -600 0 0 {name=p3 lab=inp}
C {ipin.sym} 0 -560 0 0 {name=p4 lab=inn}
C {iopin.sym} 0 -520 0 0 {name=p5 lab=px1}
C {iopin.sym} 0 -480 0 0 {name=p6 lab=px2}
C {iopin.sym} 0 -440 0 0 {name=p7 lab=nx1}
C {iopin.sym} 0 -400 0 0 {name=p8 lab=nx2}
C {ipin.sym} 0 -360 0 0 {name=p9 lab=nbias}
C {ipin.sym} 0 -320 0 0 {name=p10 lab=pbias}
C {ipin.sym} 0 -280 0 0 {name=p11 lab=vsw_p}
C {ipin.sym} 0 -240 0 0 {name=p12 lab=vsw_n}

T {n pair} 200 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 240 0 0 0 {name=M1 L=2 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 260 -30 0 1 {name=l1 lab=px1}
C {lab_pin.sym} 220 0 0 0 {name=l2 lab=inn}
C {lab_pin.sym} 260 30 0 1 {name=l3 lab=tail_n}
C {lab_pin.sym} 260 0 0 1 {name=l4 lab=vss}
T {40 um2 for 0.9 mV sigma, weak inversion} 200 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 540 0 0 0 {name=M2 L=2 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 560 -30 0 1 {name=l5 lab=px2}
C {lab_pin.sym} 520 0 0 0 {name=l6 lab=inp}
C {lab_pin.sym} 560 30 0 1 {name=l7 lab=tail_n}
C {lab_pin.sym} 560 0 0 1 {name=l8 lab=vss}
T {matches M1} 500 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 840 0 0 0 {name=M3 L=2 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 860 -30 0 1 {name=l9 lab=tail_n}
C {lab_pin.sym} 820 0 0 0 {name=l10 lab=nt_g}
C {lab_pin.sym} 860 30 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 860 0 0 1 {name=l12 lab=vss}
T {tail, 2 Iu at a quarter of nbias density, saturated at 0.15 V} 800 50 0 0 0.2 0.2 {}

T {p pair} 200 180 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 240 300 0 0 {name=M4 L=2 W=80 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 260 270 0 1 {name=l13 lab=tail_p}
C {lab_pin.sym} 220 300 0 0 {name=l14 lab=inn}
C {lab_pin.sym} 260 330 0 1 {name=l15 lab=nx1}
C {lab_pin.sym} 260 300 0 1 {name=l16 lab=tail_p}
T {160 um2, pfet matching is twice as poor; well on tail_p against body effect} 200 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 540 300 0 0 {name=M5 L=2 W=80 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 560 270 0 1 {name=l17 lab=tail_p}
C {lab_pin.sym} 520 300 0 0 {name=l18 lab=inp}
C {lab_pin.sym} 560 330 0 1 {name=l19 lab=nx2}
C {lab_pin.sym} 560 300 0 1 {name=l20 lab=tail_p}
T {matches M4} 500 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 840 300 0 0 {name=M6 L=1 W=60 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 860 270 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 820 300 0 0 {name=l22 lab=pt_g}
C {lab_pin.sym} 860 330 0 1 {name=l23 lab=tail_p}
C {lab_pin.sym} 860 300 0 1 {name=l24 lab=vdd}
T {tail, 2 Iu at a sixth of pbias density, saturated at VDD-0.15 V} 800 350 0 0 0.2 0.2 {}

T {n-side switch: n tail to p tail below vsw_n} 200 480 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 240 600 0 0 {name=M7 L=1 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 260 570 0 1 {name=l25 lab=steer_n}
C {lab_pin.sym} 220 600 0 0 {name=l26 lab=vsw_n}
C {lab_pin.sym} 260 630 0 1 {name=l27 lab=tail_n}
C {lab_pin.sym} 260 600 0 1 {name=l28 lab=vss}
T {wide and short for a narrow handover} 200 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 540 600 0 0 {name=M8 L=2 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 560 570 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 520 600 0 0 {name=l30 lab=steer_n}
C {lab_pin.sym} 560 630 0 1 {name=l31 lab=steer_n}
C {lab_pin.sym} 560 600 0 1 {name=l32 lab=vdd}
T {steering mirror input} 500 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 840 600 0 0 {name=M9 L=2 W=35 nf=7 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 860 570 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 820 600 0 0 {name=l34 lab=steer_n}
C {lab_pin.sym} 860 630 0 1 {name=l35 lab=tail_p}
C {lab_pin.sym} 860 600 0 1 {name=l36 lab=vdd}
T {k = 1.75 in 5 um fingers, flattest unity-gain frequency} 800 650 0 0 0.2 0.2 {}

T {p-side switch: p tail to n tail above vsw_p} 200 780 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 240 900 0 0 {name=M10 L=1 W=65 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 260 870 0 1 {name=l37 lab=tail_p}
C {lab_pin.sym} 220 900 0 0 {name=l38 lab=vsw_p}
C {lab_pin.sym} 260 930 0 1 {name=l39 lab=steer_p}
C {lab_pin.sym} 260 900 0 1 {name=l40 lab=vdd}
T {wide and short for a narrow handover} 200 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 540 900 0 0 {name=M11 L=2 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 560 870 0 1 {name=l41 lab=steer_p}
C {lab_pin.sym} 520 900 0 0 {name=l42 lab=steer_p}
C {lab_pin.sym} 560 930 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 560 900 0 1 {name=l44 lab=vss}
T {steering mirror input} 500 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 840 900 0 0 {name=M12 L=2 W=15 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 860 870 0 1 {name=l45 lab=tail_n}
C {lab_pin.sym} 820 900 0 0 {name=l46 lab=steer_p}
C {lab_pin.sym} 860 930 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 860 900 0 1 {name=l48 lab=vss}
T {k = 1.5 in 5 um fingers, flattest unity-gain frequency} 800 950 0 0 0.2 0.2 {}

T {local tail bias: low-density diodes, so both tails keep their room near the rails} 200 1080 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 240 1200 0 0 {name=M13 L=2 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 260 1170 0 1 {name=l57 lab=nt_g}
C {lab_pin.sym} 220 1200 0 0 {name=l58 lab=nt_g}
C {lab_pin.sym} 260 1230 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 260 1200 0 1 {name=l60 lab=vss}
T {n tail diode, Iu at a quarter of nbias density} 200 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 540 1200 0 0 {name=M14 L=2 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 560 1170 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} 520 1200 0 0 {name=l62 lab=pbias}
C {lab_pin.sym} 560 1230 0 1 {name=l63 lab=nt_g}
C {lab_pin.sym} 560 1200 0 1 {name=l64 lab=vdd}
T {feeds Iu, copy of pbias} 500 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 840 1200 0 0 {name=M15 L=1 W=30 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 860 1170 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} 820 1200 0 0 {name=l66 lab=pt_g}
C {lab_pin.sym} 860 1230 0 1 {name=l67 lab=pt_g}
C {lab_pin.sym} 860 1200 0 1 {name=l68 lab=vdd}
T {p tail diode, Iu at a sixth of pbias density} 800 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1140 1200 0 0 {name=M16 L=2 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1160 1170 0 1 {name=l69 lab=pt_g}
C {lab_pin.sym} 1120 1200 0 0 {name=l70 lab=nbias}
C {lab_pin.sym} 1160 1230 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 1160 1200 0 1 {name=l72 lab=vss}
T {sinks Iu, copy of nbias} 1100 1250 0 0 0.2 0.2 {}

T {estimated wire loads} 1100 -120 0 0 0.3 0.3 {}
C {capa.sym} 1140 0 0 0 {name=C1 value=20f lvs_ignore=open}
C {lab_pin.sym} 1140 -30 0 0 {name=l49 lab=tail_n}
C {lab_pin.sym} 1140 30 0 0 {name=l50 lab=vss}
C {capa.sym} 1340 0 0 0 {name=C2 value=30f lvs_ignore=open}
C {lab_pin.sym} 1340 -30 0 0 {name=l51 lab=tail_p}
C {lab_pin.sym} 1340 30 0 0 {name=l52 lab=vss}
C {capa.sym} 1140 300 0 0 {name=C3 value=10f lvs_ignore=open}
C {lab_pin.sym} 1140 270 0 0 {name=l53 lab=steer_n}
C {lab_pin.sym} 1140 330 0 0 {name=l54 lab=vss}
C {capa.sym} 1340 300 0 0 {name=C4 value=10f lvs_ignore=open}
C {lab_pin.sym} 1340 270 0 0 {name=l55 lab=steer_p}
C {lab_pin.sym} 1340 330 0 0 {name=l56 lab=vss}
