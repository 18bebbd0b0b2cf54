v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Zaro Boost A: PMOS-input folded cascode for the N-side cascode} 0 -760 0 0 0.4 0.4 {}
C {iopin.sym} 0 -680 0 0 {name=p1 lab=vdd}
C {iopin.sym} 0 -640 0 0 {name=p2 lab=vss}
C {ipin.sym} 0 -600 0 0 {name=p3 lab=inp}
C {ipin.sym} 0 -560 0 0 {name=p4 lab=inn}
C {opin.sym} 0 -520 0 0 {name=p5 lab=out}
C {ipin.sym} 0 -480 0 0 {name=p6 lab=nbias}
C {ipin.sym} 0 -440 0 0 {name=p7 lab=pbias}
C {ipin.sym} 0 -400 0 0 {name=p8 lab=pcasc}
C {ipin.sym} 0 -360 0 0 {name=p9 lab=ncasc_fixed}

T {input pair and tail} 300 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 560 -220 0 0 {name=M1 L=2 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 340 -60 0 0 {name=M2 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 820 -60 0 1 {name=M3 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 260 -300 580 -300 {lab=vdd}
C {lab_pin.sym} 260 -300 0 0 {name=l1 lab=vdd}
N 580 -300 580 -250 {lab=vdd}
N 480 -220 540 -220 {lab=pbias}
C {lab_pin.sym} 480 -220 0 0 {name=l2 lab=pbias}
N 580 -220 690 -220 {lab=vdd}
C {lab_pin.sym} 690 -220 0 1 {name=l3 lab=vdd}
T {pbias copy, Iu tail} 600 -185 0 0 0.2 0.2 {}
N 580 -190 580 -140 {lab=tail}
N 360 -140 580 -140 {lab=tail}
N 580 -140 800 -140 {lab=tail}
N 360 -140 360 -90 {lab=tail}
N 800 -140 800 -90 {lab=tail}
N 580 -140 580 -120 {lab=tail}
C {lab_pin.sym} 580 -120 0 1 {name=l4 lab=tail}
N 280 -60 320 -60 {lab=inp}
C {lab_pin.sym} 280 -60 0 0 {name=l5 lab=inp}
N 840 -60 880 -60 {lab=inn}
C {lab_pin.sym} 880 -60 0 1 {name=l6 lab=inn}
N 360 -60 470 -60 {lab=vdd}
C {lab_pin.sym} 470 -60 0 1 {name=l7 lab=vdd}
N 690 -60 800 -60 {lab=vdd}
C {lab_pin.sym} 690 -60 0 0 {name=l8 lab=vdd}
T {sets booster bandwidth} 380 -25 0 0 0.2 0.2 {}
T {matches M2} 780 -25 0 1 0.2 0.2 {}
N 360 -30 360 40 {lab=fold_p}
C {lab_pin.sym} 360 40 0 0 {name=l9 lab=fold_p}
N 800 -30 800 40 {lab=fold_n}
C {lab_pin.sym} 800 40 0 1 {name=l10 lab=fold_n}

T {PMOS sources and cascodes, NMOS mirror and cascodes at the folding nodes} 1100 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 -220 0 1 {name=M8 L=2 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 -220 0 0 {name=M9 L=2 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 -60 0 1 {name=M10 L=1 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 -60 0 0 {name=M11 L=1 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 100 0 1 {name=M6 L=1 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1700 100 0 0 {name=M7 L=1 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 260 0 1 {name=M4 L=1 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1700 260 0 0 {name=M5 L=1 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
N 580 -300 1280 -300 {lab=vdd}
N 1280 -300 1720 -300 {lab=vdd}
N 1280 -300 1280 -250 {lab=vdd}
N 1720 -300 1720 -250 {lab=vdd}
N 1320 -220 1500 -220 {lab=pbias}
N 1500 -220 1680 -220 {lab=pbias}
N 1500 -240 1500 -220 {lab=pbias}
C {lab_pin.sym} 1500 -240 0 1 {name=l11 lab=pbias}
N 1170 -220 1280 -220 {lab=vdd}
C {lab_pin.sym} 1170 -220 0 0 {name=l12 lab=vdd}
N 1720 -220 1830 -220 {lab=vdd}
C {lab_pin.sym} 1830 -220 0 1 {name=l13 lab=vdd}
T {pbias copy, sets pull-up slew} 1260 -185 0 1 0.2 0.2 {}
T {matches M8} 1740 -185 0 0 0.2 0.2 {}
N 1280 -190 1280 -140 {lab=top_p}
N 1280 -140 1280 -90 {lab=top_p}
C {lab_pin.sym} 1280 -140 0 0 {name=l14 lab=top_p}
N 1720 -190 1720 -140 {lab=top_n}
N 1720 -140 1720 -90 {lab=top_n}
C {lab_pin.sym} 1720 -140 0 1 {name=l15 lab=top_n}
N 1320 -60 1500 -60 {lab=pcasc}
N 1500 -60 1680 -60 {lab=pcasc}
N 1500 -80 1500 -60 {lab=pcasc}
C {lab_pin.sym} 1500 -80 0 1 {name=l16 lab=pcasc}
N 1170 -60 1280 -60 {lab=vdd}
C {lab_pin.sym} 1170 -60 0 0 {name=l17 lab=vdd}
N 1720 -60 1830 -60 {lab=vdd}
C {lab_pin.sym} 1830 -60 0 1 {name=l18 lab=vdd}
T {long L for output resistance} 1260 -25 0 1 0.2 0.2 {}
T {matches M10} 1740 -25 0 0 0.2 0.2 {}
N 1280 -30 1280 20 {lab=mirror}
N 1280 20 1280 70 {lab=mirror}
N 1280 20 1500 20 {lab=mirror}
C {lab_pin.sym} 1280 20 0 0 {name=l19 lab=mirror}
N 1500 20 1500 260 {lab=mirror}
N 1720 -30 1720 20 {lab=out}
N 1720 20 1720 70 {lab=out}
N 1320 100 1360 100 {lab=ncasc_fixed}
C {lab_pin.sym} 1360 100 0 1 {name=l20 lab=ncasc_fixed}
N 1640 100 1680 100 {lab=ncasc_fixed}
C {lab_pin.sym} 1640 100 0 0 {name=l21 lab=ncasc_fixed}
N 1170 100 1280 100 {lab=vss}
C {lab_pin.sym} 1170 100 0 0 {name=l22 lab=vss}
N 1720 100 1830 100 {lab=vss}
C {lab_pin.sym} 1830 100 0 1 {name=l23 lab=vss}
T {holds fold node near 0.3 V} 1260 135 0 1 0.2 0.2 {}
T {matches M6} 1740 135 0 0 0.2 0.2 {}
N 1280 130 1280 180 {lab=fold_p}
N 1280 180 1280 230 {lab=fold_p}
N 1220 180 1280 180 {lab=fold_p}
C {lab_pin.sym} 1220 180 0 0 {name=l24 lab=fold_p}
N 1720 130 1720 180 {lab=fold_n}
N 1720 180 1720 230 {lab=fold_n}
N 1720 180 1780 180 {lab=fold_n}
C {lab_pin.sym} 1780 180 0 1 {name=l25 lab=fold_n}
N 1320 260 1500 260 {lab=mirror}
N 1500 260 1680 260 {lab=mirror}
N 1170 260 1280 260 {lab=vss}
C {lab_pin.sym} 1170 260 0 0 {name=l26 lab=vss}
N 1720 260 1830 260 {lab=vss}
C {lab_pin.sym} 1830 260 0 1 {name=l27 lab=vss}
T {short L keeps mirror pole high} 1260 295 0 1 0.2 0.2 {}
T {matches M4} 1740 295 0 0 0.2 0.2 {}
N 1280 290 1280 340 {lab=vss}
N 1720 290 1720 340 {lab=vss}

T {clamp for recovery after slew, output compensation} 2000 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 -120 0 0 {name=M12 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 50 0 0 {name=C6 model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
N 1720 -300 2120 -300 {lab=vdd}
N 2120 -300 2120 -150 {lab=vdd}
N 2040 -120 2080 -120 {lab=tail}
C {lab_pin.sym} 2040 -120 0 0 {name=l28 lab=tail}
N 2120 -120 2230 -120 {lab=vss}
C {lab_pin.sym} 2230 -120 0 1 {name=l29 lab=vss}
T {keeps out above about 0.4 V in slew} 2140 -85 0 0 0.2 0.2 {}
N 2120 -90 2120 20 {lab=out}
N 1720 20 2120 20 {lab=out}
N 2120 20 2400 20 {lab=out}
N 2400 20 2560 20 {lab=out}
C {lab_pin.sym} 2560 20 0 1 {name=l30 lab=out}
T {sets the local loop's crossover} 2420 95 0 0 0.2 0.2 {}
T {below the cascode pole} 2420 115 0 0 0.2 0.2 {}
N 2400 80 2400 340 {lab=vss}
N 260 340 1280 340 {lab=vss}
N 1280 340 1720 340 {lab=vss}
N 1720 340 2400 340 {lab=vss}
C {lab_pin.sym} 260 340 0 0 {name=l31 lab=vss}

T {estimated wire loads} 300 460 0 0 0.3 0.3 {}
C {capa.sym} 340 580 0 0 {name=C1 value=5f lvs_ignore=open}
N 340 530 340 550 {lab=fold_p}
C {lab_pin.sym} 340 530 0 0 {name=l32 lab=fold_p}
N 340 610 340 630 {lab=vss}
C {lab_pin.sym} 340 630 0 0 {name=l33 lab=vss}
C {capa.sym} 540 580 0 0 {name=C2 value=5f lvs_ignore=open}
N 540 530 540 550 {lab=fold_n}
C {lab_pin.sym} 540 530 0 0 {name=l34 lab=fold_n}
N 540 610 540 630 {lab=vss}
C {lab_pin.sym} 540 630 0 0 {name=l35 lab=vss}
C {capa.sym} 740 580 0 0 {name=C3 value=5f lvs_ignore=open}
N 740 530 740 550 {lab=mirror}
C {lab_pin.sym} 740 530 0 0 {name=l36 lab=mirror}
N 740 610 740 630 {lab=vss}
C {lab_pin.sym} 740 630 0 0 {name=l37 lab=vss}
C {capa.sym} 940 580 0 0 {name=C4 value=5f lvs_ignore=open}
N 940 530 940 550 {lab=out}
C {lab_pin.sym} 940 530 0 0 {name=l38 lab=out}
N 940 610 940 630 {lab=vss}
C {lab_pin.sym} 940 630 0 0 {name=l39 lab=vss}
C {capa.sym} 1140 580 0 0 {name=C5 value=3f lvs_ignore=open}
N 1140 530 1140 550 {lab=tail}
C {lab_pin.sym} 1140 530 0 0 {name=l40 lab=tail}
N 1140 610 1140 630 {lab=vss}
C {lab_pin.sym} 1140 630 0 0 {name=l41 lab=vss}
