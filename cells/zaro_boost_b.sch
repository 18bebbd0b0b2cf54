v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Zaro Boost B: NMOS-input folded cascode for the P-side cascode} 0 -760 0 0 0.4 0.4 {}
C {iopin.sym} 0 -680 0 0 {name=p1 lab=vdd}
C {iopin.sym} 0 -640 0 0 {name=p2 lab=vss}
C {ipin.sym} 0 -600 0 0 {name=p3 lab=inp}
C {ipin.sym} 0 -560 0 0 {name=p4 lab=inn}
C {opin.sym} 0 -520 0 0 {name=p5 lab=out}
C {ipin.sym} 0 -480 0 0 {name=p6 lab=nbias}
C {ipin.sym} 0 -440 0 0 {name=p7 lab=pbias}
C {ipin.sym} 0 -400 0 0 {name=p8 lab=pcasc}
C {ipin.sym} 0 -360 0 0 {name=p9 lab=ncasc_fixed}

T {local source bias} 300 -420 0 0 0.3 0.3 {}
T {lower saturation voltage of M4 and M5 lets bb rise} 300 -380 0 0 0.2 0.2 {}
T {to about 1.5 V at ff_hot, where the P cascode needs it} 300 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 380 -220 0 0 {name=M13 L=4 W=160 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 380 260 0 0 {name=M14 L=2 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
N 260 -300 400 -300 {lab=vdd}
C {lab_pin.sym} 260 -300 0 0 {name=l1 lab=vdd}
N 400 -300 400 -250 {lab=vdd}
N 320 -220 360 -220 {lab=pbias_b}
N 320 -220 320 -140 {lab=pbias_b}
N 320 -140 400 -140 {lab=pbias_b}
N 400 -190 400 -140 {lab=pbias_b}
N 400 -140 400 20 {lab=pbias_b}
N 400 20 400 230 {lab=pbias_b}
C {lab_pin.sym} 400 20 0 1 {name=l2 lab=pbias_b}
N 400 -220 510 -220 {lab=vdd}
C {lab_pin.sym} 510 -220 0 1 {name=l3 lab=vdd}
T {an eighth of the pbias density} 420 -185 0 0 0.2 0.2 {}
N 300 260 360 260 {lab=nbias}
C {lab_pin.sym} 300 260 0 0 {name=l4 lab=nbias}
N 400 260 510 260 {lab=vss}
C {lab_pin.sym} 510 260 0 1 {name=l5 lab=vss}
T {nbias copy, Iu} 420 295 0 0 0.2 0.2 {}
N 400 290 400 340 {lab=vss}

T {input pair and tail} 700 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 760 100 0 0 {name=M2 L=1 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1240 100 0 1 {name=M3 L=1 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 980 260 0 0 {name=M1 L=2 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
N 780 -20 780 70 {lab=fold_p}
C {lab_pin.sym} 780 -20 0 0 {name=l6 lab=fold_p}
N 1220 -20 1220 70 {lab=fold_n}
C {lab_pin.sym} 1220 -20 0 1 {name=l7 lab=fold_n}
N 700 100 740 100 {lab=inp}
C {lab_pin.sym} 700 100 0 0 {name=l8 lab=inp}
N 1260 100 1300 100 {lab=inn}
C {lab_pin.sym} 1300 100 0 1 {name=l9 lab=inn}
N 780 100 890 100 {lab=vss}
C {lab_pin.sym} 890 100 0 1 {name=l10 lab=vss}
N 1110 100 1220 100 {lab=vss}
C {lab_pin.sym} 1110 100 0 0 {name=l11 lab=vss}
T {gm against the fold current error} 800 135 0 0 0.2 0.2 {}
T {matches M2} 1200 135 0 1 0.2 0.2 {}
N 780 130 780 180 {lab=tail}
N 780 180 1000 180 {lab=tail}
N 1000 180 1220 180 {lab=tail}
N 1220 130 1220 180 {lab=tail}
N 1000 180 1000 205 {lab=tail}
N 1000 205 1000 230 {lab=tail}
C {lab_pin.sym} 1000 205 0 1 {name=l12 lab=tail}
N 920 260 960 260 {lab=nbias}
C {lab_pin.sym} 920 260 0 0 {name=l13 lab=nbias}
N 1000 260 1110 260 {lab=vss}
C {lab_pin.sym} 1110 260 0 1 {name=l14 lab=vss}
T {nbias copy, Iu tail} 1020 295 0 0 0.2 0.2 {}
N 1000 290 1000 340 {lab=vss}

T {PMOS sources and cascodes at the folding nodes, NMOS mirror and cascodes} 1500 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 -220 0 1 {name=M4 L=4 W=160 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 -220 0 0 {name=M5 L=4 W=160 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 -60 0 1 {name=M6 L=1.05 W=56 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 -60 0 0 {name=M7 L=1.05 W=56 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1700 100 0 1 {name=M10 L=1 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 100 0 0 {name=M11 L=1 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1700 260 0 1 {name=M8 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 260 0 0 {name=M9 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
N 400 -300 1680 -300 {lab=vdd}
N 1680 -300 2120 -300 {lab=vdd}
N 1680 -300 1680 -250 {lab=vdd}
N 2120 -300 2120 -250 {lab=vdd}
N 1720 -220 1900 -220 {lab=pbias_b}
N 1900 -220 2080 -220 {lab=pbias_b}
N 1900 -240 1900 -220 {lab=pbias_b}
C {lab_pin.sym} 1900 -240 0 1 {name=l15 lab=pbias_b}
N 1570 -220 1680 -220 {lab=vdd}
C {lab_pin.sym} 1570 -220 0 0 {name=l16 lab=vdd}
N 2120 -220 2230 -220 {lab=vdd}
C {lab_pin.sym} 2230 -220 0 1 {name=l17 lab=vdd}
T {copy of M13, long for the booster offset} 1660 -185 0 1 0.2 0.2 {}
T {matches M4} 2140 -185 0 0 0.2 0.2 {}
N 1680 -190 1680 -140 {lab=fold_p}
N 1680 -140 1680 -90 {lab=fold_p}
N 1620 -140 1680 -140 {lab=fold_p}
C {lab_pin.sym} 1620 -140 0 0 {name=l18 lab=fold_p}
N 2120 -190 2120 -140 {lab=fold_n}
N 2120 -140 2120 -90 {lab=fold_n}
N 2120 -140 2180 -140 {lab=fold_n}
C {lab_pin.sym} 2180 -140 0 1 {name=l19 lab=fold_n}
N 1720 -60 1900 -60 {lab=pcasc}
N 1900 -60 2080 -60 {lab=pcasc}
N 1900 -80 1900 -60 {lab=pcasc}
C {lab_pin.sym} 1900 -80 0 1 {name=l20 lab=pcasc}
N 1570 -60 1680 -60 {lab=vdd}
C {lab_pin.sym} 1570 -60 0 0 {name=l21 lab=vdd}
N 2120 -60 2230 -60 {lab=vdd}
C {lab_pin.sym} 2230 -60 0 1 {name=l22 lab=vdd}
T {low density, gives M4 headroom} 1660 -25 0 1 0.2 0.2 {}
T {matches M6} 2140 -25 0 0 0.2 0.2 {}
N 1680 -30 1680 20 {lab=mirror}
N 1680 20 1680 70 {lab=mirror}
N 1680 20 1900 20 {lab=mirror}
C {lab_pin.sym} 1680 20 0 0 {name=l23 lab=mirror}
N 1900 20 1900 260 {lab=mirror}
N 2120 -30 2120 20 {lab=out}
N 2120 20 2120 70 {lab=out}
N 1720 100 1760 100 {lab=ncasc_fixed}
C {lab_pin.sym} 1760 100 0 1 {name=l24 lab=ncasc_fixed}
N 2040 100 2080 100 {lab=ncasc_fixed}
C {lab_pin.sym} 2040 100 0 0 {name=l25 lab=ncasc_fixed}
N 1570 100 1680 100 {lab=vss}
C {lab_pin.sym} 1570 100 0 0 {name=l26 lab=vss}
N 2120 100 2230 100 {lab=vss}
C {lab_pin.sym} 2230 100 0 1 {name=l27 lab=vss}
T {ncasc density, long L for gain} 1660 135 0 1 0.2 0.2 {}
T {matches M10} 2140 135 0 0 0.2 0.2 {}
N 1680 130 1680 180 {lab=mirror_n}
N 1680 180 1680 230 {lab=mirror_n}
C {lab_pin.sym} 1680 180 0 0 {name=l28 lab=mirror_n}
N 2120 130 2120 180 {lab=out_n}
N 2120 180 2120 230 {lab=out_n}
C {lab_pin.sym} 2120 180 0 1 {name=l29 lab=out_n}
N 1720 260 1900 260 {lab=mirror}
N 1900 260 2080 260 {lab=mirror}
N 1570 260 1680 260 {lab=vss}
C {lab_pin.sym} 1570 260 0 0 {name=l30 lab=vss}
N 2120 260 2230 260 {lab=vss}
C {lab_pin.sym} 2230 260 0 1 {name=l31 lab=vss}
T {short L keeps mirror pole high} 1660 295 0 1 0.2 0.2 {}
T {matches M8} 2140 295 0 0 0.2 0.2 {}
N 1680 290 1680 340 {lab=vss}
N 2120 290 2120 340 {lab=vss}

T {clamp for recovery after slew, output compensation} 2400 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2500 100 0 0 {name=M12 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2780 -220 0 0 {name=M15 L=3 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2800 -50 2 0 {name=C6 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
N 2120 20 2520 20 {lab=out}
N 2520 20 2520 70 {lab=out}
N 2520 20 2800 20 {lab=out}
N 2800 -20 2800 20 {lab=out}
N 2800 20 2960 20 {lab=out}
C {lab_pin.sym} 2960 20 0 1 {name=l32 lab=out}
N 2440 100 2480 100 {lab=pbias_b}
C {lab_pin.sym} 2440 100 0 0 {name=l33 lab=pbias_b}
N 2520 100 2630 100 {lab=vdd}
C {lab_pin.sym} 2630 100 0 1 {name=l34 lab=vdd}
T {keeps out below about VDD-0.3 V in slew} 2540 135 0 0 0.2 0.2 {}
N 2520 130 2520 340 {lab=vss}
N 2120 -300 2800 -300 {lab=vdd}
N 2800 -300 2800 -250 {lab=vdd}
N 2720 -220 2760 -220 {lab=vss}
C {lab_pin.sym} 2720 -220 0 0 {name=l35 lab=vss}
N 2800 -220 2910 -220 {lab=vdd}
C {lab_pin.sym} 2910 -220 0 1 {name=l36 lab=vdd}
T {fully on, about 25 kohm in series with C6} 2820 -185 0 0 0.2 0.2 {}
T {for a zero near the crossover} 2820 -165 0 0 0.2 0.2 {}
N 2800 -190 2800 -130 {lab=comp}
N 2800 -130 2800 -80 {lab=comp}
C {lab_pin.sym} 2800 -130 0 1 {name=l37 lab=comp}
T {sets the local loop's crossover} 2930 -65 0 0 0.2 0.2 {}
T {below the cascode pole} 2930 -45 0 0 0.2 0.2 {}
N 400 340 1000 340 {lab=vss}
N 1000 340 1680 340 {lab=vss}
N 1680 340 2120 340 {lab=vss}
N 2120 340 2520 340 {lab=vss}
C {lab_pin.sym} 260 340 0 0 {name=l38 lab=vss}
N 260 340 400 340 {lab=vss}

T {estimated wire loads} 300 460 0 0 0.3 0.3 {}
C {capa.sym} 340 580 0 0 {name=C1 value=5f lvs_ignore=open}
N 340 530 340 550 {lab=fold_p}
C {lab_pin.sym} 340 530 0 0 {name=l39 lab=fold_p}
N 340 610 340 630 {lab=vss}
C {lab_pin.sym} 340 630 0 0 {name=l40 lab=vss}
C {capa.sym} 540 580 0 0 {name=C2 value=5f lvs_ignore=open}
N 540 530 540 550 {lab=fold_n}
C {lab_pin.sym} 540 530 0 0 {name=l41 lab=fold_n}
N 540 610 540 630 {lab=vss}
C {lab_pin.sym} 540 630 0 0 {name=l42 lab=vss}
C {capa.sym} 740 580 0 0 {name=C3 value=5f lvs_ignore=open}
N 740 530 740 550 {lab=mirror}
C {lab_pin.sym} 740 530 0 0 {name=l43 lab=mirror}
N 740 610 740 630 {lab=vss}
C {lab_pin.sym} 740 630 0 0 {name=l44 lab=vss}
C {capa.sym} 940 580 0 0 {name=C4 value=5f lvs_ignore=open}
N 940 530 940 550 {lab=out}
C {lab_pin.sym} 940 530 0 0 {name=l45 lab=out}
N 940 610 940 630 {lab=vss}
C {lab_pin.sym} 940 630 0 0 {name=l46 lab=vss}
C {capa.sym} 1140 580 0 0 {name=C5 value=3f lvs_ignore=open}
N 1140 530 1140 550 {lab=tail}
C {lab_pin.sym} 1140 530 0 0 {name=l47 lab=tail}
N 1140 610 1140 630 {lab=vss}
C {lab_pin.sym} 1140 630 0 0 {name=l48 lab=vss}
