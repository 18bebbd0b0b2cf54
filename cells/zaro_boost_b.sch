v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Zaro Boost B: NMOS-input folded cascode for the P-side cascode} -400 -1000 0 0 0.4 0.4 {}
T {Typed out by cells/zaro_boost_b.py, edit that file and rerun it} -400 -940 0 0 0.25 0.25 {}
C {iopin.sym} -400 -800 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -760 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -720 0 0 {name=p3 lab=inp}
C {ipin.sym} -400 -680 0 0 {name=p4 lab=inn}
C {opin.sym} -400 -640 0 0 {name=p5 lab=out}
C {ipin.sym} -400 -600 0 0 {name=p6 lab=nbias}
C {ipin.sym} -400 -560 0 0 {name=p7 lab=pbias}
C {ipin.sym} -400 -520 0 0 {name=p8 lab=pcasc}
C {ipin.sym} -400 -480 0 0 {name=p9 lab=ncasc_fixed}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M1 L=2 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=tail}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=vss}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=nbias}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {nbias copy, Iu tail} 60 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -200 0 0 {name=M2 L=1 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=l5 lab=fold_p}
C {lab_pin.sym} 20 -170 0 1 {name=l6 lab=tail}
C {lab_pin.sym} -20 -200 0 0 {name=l7 lab=inp}
C {lab_pin.sym} 20 -200 0 1 {name=l8 lab=vss}
T {gm against the fold current error} 60 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -200 0 0 {name=M3 L=1 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 -230 0 1 {name=l9 lab=fold_n}
C {lab_pin.sym} 420 -170 0 1 {name=l10 lab=tail}
C {lab_pin.sym} 380 -200 0 0 {name=l11 lab=inn}
C {lab_pin.sym} 420 -200 0 1 {name=l12 lab=vss}
T {matches M2} 460 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -600 0 0 {name=M4 L=4 W=160 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -630 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 20 -570 0 1 {name=l14 lab=fold_p}
C {lab_pin.sym} -20 -600 0 0 {name=l15 lab=pbias_b}
C {lab_pin.sym} 20 -600 0 1 {name=l16 lab=vdd}
T {copy of M13, long for the booster offset} 60 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -600 0 0 {name=M5 L=4 W=160 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 -630 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 420 -570 0 1 {name=l18 lab=fold_n}
C {lab_pin.sym} 380 -600 0 0 {name=l19 lab=pbias_b}
C {lab_pin.sym} 420 -600 0 1 {name=l20 lab=vdd}
T {matches M4} 460 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -400 0 0 {name=M6 L=1.05 W=56 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -430 0 1 {name=l21 lab=fold_p}
C {lab_pin.sym} 20 -370 0 1 {name=l22 lab=mirror}
C {lab_pin.sym} -20 -400 0 0 {name=l23 lab=pcasc}
C {lab_pin.sym} 20 -400 0 1 {name=l24 lab=vdd}
T {low density, gives M4 headroom} 60 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -400 0 0 {name=M7 L=1.05 W=56 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 -430 0 1 {name=l25 lab=fold_n}
C {lab_pin.sym} 420 -370 0 1 {name=l26 lab=out}
C {lab_pin.sym} 380 -400 0 0 {name=l27 lab=pcasc}
C {lab_pin.sym} 420 -400 0 1 {name=l28 lab=vdd}
T {matches M6} 460 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 0 0 0 {name=M8 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l29 lab=mirror_n}
C {lab_pin.sym} 820 30 0 1 {name=l30 lab=vss}
C {lab_pin.sym} 780 0 0 0 {name=l31 lab=mirror}
C {lab_pin.sym} 820 0 0 1 {name=l32 lab=vss}
T {short L keeps mirror pole high} 860 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 0 0 0 {name=M9 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l33 lab=out_n}
C {lab_pin.sym} 1220 30 0 1 {name=l34 lab=vss}
C {lab_pin.sym} 1180 0 0 0 {name=l35 lab=mirror}
C {lab_pin.sym} 1220 0 0 1 {name=l36 lab=vss}
T {matches M8} 1260 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 -200 0 0 {name=M10 L=1 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 -230 0 1 {name=l37 lab=mirror}
C {lab_pin.sym} 820 -170 0 1 {name=l38 lab=mirror_n}
C {lab_pin.sym} 780 -200 0 0 {name=l39 lab=ncasc_fixed}
C {lab_pin.sym} 820 -200 0 1 {name=l40 lab=vss}
T {ncasc density, long L for gain} 860 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 -200 0 0 {name=M11 L=1 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 -230 0 1 {name=l41 lab=out}
C {lab_pin.sym} 1220 -170 0 1 {name=l42 lab=out_n}
C {lab_pin.sym} 1180 -200 0 0 {name=l43 lab=ncasc_fixed}
C {lab_pin.sym} 1220 -200 0 1 {name=l44 lab=vss}
T {matches M10} 1260 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -600 0 0 {name=M13 L=4 W=160 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 -630 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 820 -570 0 1 {name=l46 lab=pbias_b}
C {lab_pin.sym} 780 -600 0 0 {name=l47 lab=pbias_b}
C {lab_pin.sym} 820 -600 0 1 {name=l48 lab=vdd}
T {an eighth of the pbias density} 860 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 -600 0 0 {name=M14 L=2 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 -630 0 1 {name=l49 lab=pbias_b}
C {lab_pin.sym} 1220 -570 0 1 {name=l50 lab=vss}
C {lab_pin.sym} 1180 -600 0 0 {name=l51 lab=nbias}
C {lab_pin.sym} 1220 -600 0 1 {name=l52 lab=vss}
T {nbias copy, Iu} 1260 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 0 0 0 {name=M12 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l53 lab=out}
C {lab_pin.sym} 1620 30 0 1 {name=l54 lab=vss}
C {lab_pin.sym} 1580 0 0 0 {name=l55 lab=pbias_b}
C {lab_pin.sym} 1620 0 0 1 {name=l56 lab=vdd}
T {keeps out below about VDD-0.3 V in slew} 1660 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 0 0 0 {name=C6 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 2000 -30 0 0 {name=l57 lab=out}
C {lab_pin.sym} 2000 30 0 0 {name=l58 lab=comp}
T {sets the local loop's crossover below the cascode pole} 2060 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 -600 0 0 {name=M15 L=3 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2420 -630 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 2420 -570 0 1 {name=l60 lab=comp}
C {lab_pin.sym} 2380 -600 0 0 {name=l61 lab=vss}
C {lab_pin.sym} 2420 -600 0 1 {name=l62 lab=vdd}
T {fully on, about 25 kohm in series with C6 for a zero near the crossover} 2460 -610 0 0 0.2 0.2 {}
C {capa.sym} 1600 -600 0 0 {name=C1 value=5f lvs_ignore=open}
C {lab_pin.sym} 1600 -630 0 0 {name=l63 lab=fold_p}
C {lab_pin.sym} 1600 -570 0 0 {name=l64 lab=vss}
C {capa.sym} 1800 -600 0 0 {name=C2 value=5f lvs_ignore=open}
C {lab_pin.sym} 1800 -630 0 0 {name=l65 lab=fold_n}
C {lab_pin.sym} 1800 -570 0 0 {name=l66 lab=vss}
C {capa.sym} 2000 -600 0 0 {name=C3 value=5f lvs_ignore=open}
C {lab_pin.sym} 2000 -630 0 0 {name=l67 lab=mirror}
C {lab_pin.sym} 2000 -570 0 0 {name=l68 lab=vss}
C {capa.sym} 2200 -600 0 0 {name=C4 value=5f lvs_ignore=open}
C {lab_pin.sym} 2200 -630 0 0 {name=l69 lab=out}
C {lab_pin.sym} 2200 -570 0 0 {name=l70 lab=vss}
C {capa.sym} 2400 -600 0 0 {name=C5 value=3f lvs_ignore=open}
C {lab_pin.sym} 2400 -630 0 0 {name=l71 lab=tail}
C {lab_pin.sym} 2400 -570 0 0 {name=l72 lab=vss}
