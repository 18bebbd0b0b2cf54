v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Zaro bias generator with the ncasc servo} 0 -760 0 0 0.4 0.4 {}
C {iopin.sym} 0 -680 0 0 {name=p1 lab=vdd}
C {iopin.sym} 0 -640 0 0 {name=p2 lab=vss}
C {opin.sym} 0 -600 0 0 {name=p3 lab=nbias}
C {opin.sym} 0 -560 0 0 {name=p4 lab=pbias}
C {opin.sym} 0 -520 0 0 {name=p5 lab=pcasc}
C {opin.sym} 0 -480 0 0 {name=p6 lab=pcasc_a}
C {opin.sym} 0 -440 0 0 {name=p7 lab=ncasc_fixed}
C {opin.sym} 0 -400 0 0 {name=p8 lab=vref_a}
C {opin.sym} 0 -360 0 0 {name=p9 lab=vsw_p}
C {opin.sym} 0 -320 0 0 {name=p10 lab=vsw_n}
C {ipin.sym} 0 -280 0 0 {name=p11 lab=nx1}
C {opin.sym} 0 -240 0 0 {name=p12 lab=ncasc}

T {beta multiplier} 400 -340 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -120 0 1 {name=M3 L=2 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 -120 0 0 {name=M4 L=2 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 200 0 1 {name=M1 L=2 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 200 0 0 {name=M2 L=2 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 1020 360 0 0 {name=R1 W=0.35 L=8.8 model=res_high_po mult=1 spiceprefix=X}
N 300 -200 580 -200 {lab=vdd}
C {lab_pin.sym} 300 -200 0 0 {name=l1 lab=vdd}
N 580 -200 1020 -200 {lab=vdd}
N 580 -200 580 -150 {lab=vdd}
N 1020 -200 1020 -150 {lab=vdd}
N 620 -120 880 -120 {lab=pbias}
N 880 -120 980 -120 {lab=pbias}
N 1020 -90 1020 -40 {lab=pbias}
N 1020 -40 1020 40 {lab=pbias}
N 1020 40 1020 170 {lab=pbias}
N 880 -40 1020 -40 {lab=pbias}
N 880 -120 880 -40 {lab=pbias}
C {lab_pin.sym} 1020 40 0 1 {name=l2 lab=pbias}
N 580 -90 580 40 {lab=nbias}
N 580 40 580 120 {lab=nbias}
N 580 120 580 170 {lab=nbias}
N 580 120 720 120 {lab=nbias}
N 720 120 720 200 {lab=nbias}
N 620 200 720 200 {lab=nbias}
N 720 200 980 200 {lab=nbias}
C {lab_pin.sym} 580 40 0 0 {name=l3 lab=nbias}
N 580 230 580 440 {lab=vss}
N 1020 230 1020 280 {lab=core_s}
N 1020 280 1020 330 {lab=core_s}
C {lab_pin.sym} 1020 280 0 1 {name=l4 lab=core_s}
N 1020 390 1020 440 {lab=vss}
N 300 440 580 440 {lab=vss}
C {lab_pin.sym} 300 440 0 0 {name=l5 lab=vss}
N 580 440 1020 440 {lab=vss}
N 470 -120 580 -120 {lab=vdd}
C {lab_pin.sym} 470 -120 0 0 {name=l6 lab=vdd}
N 1020 -120 1130 -120 {lab=vdd}
C {lab_pin.sym} 1130 -120 0 1 {name=l7 lab=vdd}
N 470 200 580 200 {lab=vss}
C {lab_pin.sym} 470 200 0 0 {name=l8 lab=vss}
N 1020 200 1130 200 {lab=vss}
C {lab_pin.sym} 1130 200 0 1 {name=l9 lab=vss}
N 960 360 1000 360 {lab=vss}
C {lab_pin.sym} 960 360 0 0 {name=l10 lab=vss}
T {unit pfet density} 560 -85 0 1 0.2 0.2 {}
T {pbias diode, unit density} 1040 -85 0 0 0.2 0.2 {}
T {nbias diode, unit density} 560 235 0 1 0.2 0.2 {}
T {four times M1} 1040 235 0 0 0.2 0.2 {}
T {sets Iu} 1040 395 0 0 0.2 0.2 {}

T {start-up} 1400 -340 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 -120 0 0 {name=M5 L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 40 0 0 {name=M27 L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 200 0 0 {name=M6 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1860 120 0 0 {name=M7 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
N 1020 -200 1520 -200 {lab=vdd}
N 1520 -200 1520 -150 {lab=vdd}
N 1520 -90 1520 -40 {lab=startup_m}
N 1520 -40 1520 10 {lab=startup_m}
C {lab_pin.sym} 1520 -40 0 0 {name=l11 lab=startup_m}
N 1520 70 1520 120 {lab=startup}
N 1520 120 1520 170 {lab=startup}
N 1520 120 1840 120 {lab=startup}
C {lab_pin.sym} 1520 120 0 0 {name=l12 lab=startup}
N 1520 230 1520 440 {lab=vss}
N 1020 440 1520 440 {lab=vss}
N 1420 -120 1480 -120 {lab=vss}
C {lab_pin.sym} 1420 -120 0 0 {name=l13 lab=vss}
N 1420 40 1480 40 {lab=vss}
C {lab_pin.sym} 1420 40 0 0 {name=l14 lab=vss}
N 1420 200 1480 200 {lab=nbias}
C {lab_pin.sym} 1420 200 0 0 {name=l15 lab=nbias}
N 1520 -120 1630 -120 {lab=vdd}
C {lab_pin.sym} 1630 -120 0 1 {name=l16 lab=vdd}
N 1520 40 1630 40 {lab=vdd}
C {lab_pin.sym} 1630 40 0 1 {name=l17 lab=vdd}
N 1520 200 1630 200 {lab=vss}
C {lab_pin.sym} 1630 200 0 1 {name=l18 lab=vss}
T {two in series, pull-up under 1 uA} 1540 -85 0 0 0.2 0.2 {}
T {two in series, pull-up under 1 uA} 1540 75 0 0 0.2 0.2 {}
T {overrides pull-up once running} 1540 235 0 0 0.2 0.2 {}
N 1880 60 1880 90 {lab=pbias}
C {lab_pin.sym} 1880 60 0 1 {name=l19 lab=pbias}
N 1880 150 1880 440 {lab=vss}
N 1520 440 1880 440 {lab=vss}
N 1880 120 1990 120 {lab=vss}
C {lab_pin.sym} 1990 120 0 1 {name=l20 lab=vss}
T {kicks pbias low} 1900 155 0 0 0.2 0.2 {}
T {at zero current} 1900 175 0 0 0.2 0.2 {}

T {pcasc (Boost B) and pcasc_a (Boost A)} 2100 -340 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 2270 -120 0 0 {name=R2 W=0.35 L=47 model=res_high_po mult=1 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2250 40 0 0 {name=M8 L=0.5 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2250 200 0 0 {name=M9 L=2 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2250 360 0 0 {name=M10 L=2 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
N 2270 -200 2270 -150 {lab=vdd}
N 2270 -90 2270 -40 {lab=pcasc_s}
N 2270 -40 2270 10 {lab=pcasc_s}
C {lab_pin.sym} 2270 -40 0 0 {name=l21 lab=pcasc_s}
N 2270 70 2270 120 {lab=pcasc}
N 2270 120 2270 170 {lab=pcasc}
N 2190 40 2230 40 {lab=pcasc}
N 2190 40 2190 120 {lab=pcasc}
N 2190 120 2270 120 {lab=pcasc}
N 2270 120 2330 120 {lab=pcasc}
C {lab_pin.sym} 2330 120 0 1 {name=l22 lab=pcasc}
N 2270 230 2270 280 {lab=pcasc_m}
N 2270 280 2270 330 {lab=pcasc_m}
C {lab_pin.sym} 2270 280 0 0 {name=l23 lab=pcasc_m}
N 2270 390 2270 440 {lab=vss}
N 2210 -120 2250 -120 {lab=vss}
C {lab_pin.sym} 2210 -120 0 0 {name=l24 lab=vss}
N 2170 200 2230 200 {lab=nbias}
C {lab_pin.sym} 2170 200 0 0 {name=l25 lab=nbias}
N 2170 360 2230 360 {lab=nbias}
C {lab_pin.sym} 2170 360 0 0 {name=l26 lab=nbias}
N 2270 40 2380 40 {lab=vdd}
C {lab_pin.sym} 2380 40 0 1 {name=l27 lab=vdd}
N 2270 200 2380 200 {lab=vss}
C {lab_pin.sym} 2380 200 0 1 {name=l28 lab=vss}
N 2270 360 2380 360 {lab=vss}
C {lab_pin.sym} 2380 360 0 1 {name=l29 lab=vss}
T {fold nodes of Boost B high} 2290 -85 0 0 0.2 0.2 {}
T {enough for bb at ff_hot} 2290 -65 0 0 0.2 0.2 {}
T {top cascode density at Iu/2} 2290 75 0 0 0.2 0.2 {}
T {stacked pair sinks Iu/2} 2290 235 0 0 0.2 0.2 {}
T {stacked pair sinks Iu/2} 2290 395 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2720 -120 0 0 {name=R7 W=0.35 L=84 model=res_high_po mult=1 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2700 40 0 0 {name=M28 L=0.5 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2700 200 0 0 {name=M29 L=2 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2700 360 0 0 {name=M30 L=2 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
N 2720 -200 2720 -150 {lab=vdd}
N 2720 -90 2720 -40 {lab=pcasc_a_s}
N 2720 -40 2720 10 {lab=pcasc_a_s}
C {lab_pin.sym} 2720 -40 0 0 {name=l30 lab=pcasc_a_s}
N 2720 70 2720 120 {lab=pcasc_a}
N 2720 120 2720 170 {lab=pcasc_a}
N 2640 40 2680 40 {lab=pcasc_a}
N 2640 40 2640 120 {lab=pcasc_a}
N 2640 120 2720 120 {lab=pcasc_a}
N 2720 120 2780 120 {lab=pcasc_a}
C {lab_pin.sym} 2780 120 0 1 {name=l31 lab=pcasc_a}
N 2720 230 2720 280 {lab=pcasc_a_m}
N 2720 280 2720 330 {lab=pcasc_a_m}
C {lab_pin.sym} 2720 280 0 0 {name=l32 lab=pcasc_a_m}
N 2720 390 2720 440 {lab=vss}
N 2660 -120 2700 -120 {lab=vss}
C {lab_pin.sym} 2660 -120 0 0 {name=l33 lab=vss}
N 2620 200 2680 200 {lab=nbias}
C {lab_pin.sym} 2620 200 0 0 {name=l34 lab=nbias}
N 2620 360 2680 360 {lab=nbias}
C {lab_pin.sym} 2620 360 0 0 {name=l35 lab=nbias}
N 2720 40 2830 40 {lab=vdd}
C {lab_pin.sym} 2830 40 0 1 {name=l36 lab=vdd}
N 2720 200 2830 200 {lab=vss}
C {lab_pin.sym} 2830 200 0 1 {name=l37 lab=vss}
N 2720 360 2830 360 {lab=vss}
C {lab_pin.sym} 2830 360 0 1 {name=l38 lab=vss}
T {Boost A's top sources} 2740 -85 0 0 0.2 0.2 {}
T {saturated at every corner} 2740 -65 0 0 0.2 0.2 {}
T {as M8} 2740 75 0 0 0.2 0.2 {}
T {stacked pair sinks Iu/2} 2740 235 0 0 0.2 0.2 {}
T {stacked pair sinks Iu/2} 2740 395 0 0 0.2 0.2 {}
N 1520 -200 2270 -200 {lab=vdd}
N 2270 -200 2720 -200 {lab=vdd}
N 1880 440 2270 440 {lab=vss}
N 2270 440 2720 440 {lab=vss}

T {ncasc_fixed and vref_a} 3050 -340 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3150 -120 0 0 {name=M11 L=2 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3150 40 0 0 {name=M12 L=2 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3150 200 0 0 {name=M13 L=0.5 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 3170 360 0 0 {name=R3 W=0.35 L=69.3 model=res_high_po mult=1 spiceprefix=X}
N 2720 -200 3170 -200 {lab=vdd}
N 3170 -200 3170 -150 {lab=vdd}
N 3170 -90 3170 -40 {lab=ncasc_m}
N 3170 -40 3170 10 {lab=ncasc_m}
C {lab_pin.sym} 3170 -40 0 0 {name=l39 lab=ncasc_m}
N 3170 70 3170 120 {lab=ncasc_fixed}
N 3170 120 3170 170 {lab=ncasc_fixed}
N 3090 200 3130 200 {lab=ncasc_fixed}
N 3090 120 3090 200 {lab=ncasc_fixed}
N 3090 120 3170 120 {lab=ncasc_fixed}
N 3170 120 3230 120 {lab=ncasc_fixed}
C {lab_pin.sym} 3230 120 0 1 {name=l40 lab=ncasc_fixed}
N 3170 230 3170 280 {lab=vref_a}
N 3170 280 3170 330 {lab=vref_a}
N 3170 280 3230 280 {lab=vref_a}
C {lab_pin.sym} 3230 280 0 1 {name=l41 lab=vref_a}
N 3170 390 3170 440 {lab=vss}
N 2720 440 3170 440 {lab=vss}
N 3070 -120 3130 -120 {lab=pbias}
C {lab_pin.sym} 3070 -120 0 0 {name=l42 lab=pbias}
N 3070 40 3130 40 {lab=pbias}
C {lab_pin.sym} 3070 40 0 0 {name=l43 lab=pbias}
N 3170 -120 3280 -120 {lab=vdd}
C {lab_pin.sym} 3280 -120 0 1 {name=l44 lab=vdd}
N 3170 40 3280 40 {lab=vdd}
C {lab_pin.sym} 3280 40 0 1 {name=l45 lab=vdd}
N 3170 200 3280 200 {lab=vss}
C {lab_pin.sym} 3280 200 0 1 {name=l46 lab=vss}
N 3110 360 3150 360 {lab=vss}
C {lab_pin.sym} 3110 360 0 0 {name=l47 lab=vss}
T {stacked pair sources Iu/2} 3190 -85 0 0 0.2 0.2 {}
T {stacked pair sources Iu/2} 3190 75 0 0 0.2 0.2 {}
T {bottom cascode density at Iu/2} 3190 235 0 0 0.2 0.2 {}
T {0.30 V at Iu/2} 3190 395 0 0 0.2 0.2 {}

T {switch levels} 400 740 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 960 0 0 {name=M14 L=2 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 1120 0 0 {name=M15 L=2 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 620 1280 0 0 {name=R4 W=0.35 L=40.2 model=res_high_po mult=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 1440 0 0 {name=M16 L=2 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
N 300 880 620 880 {lab=vdd}
C {lab_pin.sym} 300 880 0 0 {name=l48 lab=vdd}
N 620 880 620 930 {lab=vdd}
N 620 990 620 1040 {lab=vsw_n_m}
N 620 1040 620 1090 {lab=vsw_n_m}
C {lab_pin.sym} 620 1040 0 0 {name=l49 lab=vsw_n_m}
N 620 1150 620 1200 {lab=vsw_n}
N 620 1200 620 1250 {lab=vsw_n}
N 620 1200 680 1200 {lab=vsw_n}
C {lab_pin.sym} 680 1200 0 1 {name=l50 lab=vsw_n}
N 620 1310 620 1360 {lab=vsw_n_g}
N 620 1360 620 1410 {lab=vsw_n_g}
N 540 1440 580 1440 {lab=vsw_n_g}
N 540 1360 540 1440 {lab=vsw_n_g}
N 540 1360 620 1360 {lab=vsw_n_g}
C {lab_pin.sym} 540 1360 0 0 {name=l51 lab=vsw_n_g}
N 620 1470 620 1520 {lab=vss}
N 300 1520 620 1520 {lab=vss}
C {lab_pin.sym} 300 1520 0 0 {name=l52 lab=vss}
N 520 960 580 960 {lab=pbias}
C {lab_pin.sym} 520 960 0 0 {name=l53 lab=pbias}
N 520 1120 580 1120 {lab=pbias}
C {lab_pin.sym} 520 1120 0 0 {name=l54 lab=pbias}
N 620 960 730 960 {lab=vdd}
C {lab_pin.sym} 730 960 0 1 {name=l55 lab=vdd}
N 620 1120 730 1120 {lab=vdd}
C {lab_pin.sym} 730 1120 0 1 {name=l56 lab=vdd}
N 620 1440 730 1440 {lab=vss}
C {lab_pin.sym} 730 1440 0 1 {name=l57 lab=vss}
N 560 1280 600 1280 {lab=vss}
C {lab_pin.sym} 560 1280 0 0 {name=l58 lab=vss}
T {stacked pair sources Iu/2} 640 995 0 0 0.2 0.2 {}
T {stacked pair sources Iu/2} 640 1155 0 0 0.2 0.2 {}
T {tail headroom, retune here} 640 1315 0 0 0.2 0.2 {}
T {n pair density at Iu/2} 640 1475 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 960 0 0 {name=M17 L=2 W=32.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 1120 1120 0 0 {name=R5 W=0.35 L=35.8 model=res_high_po mult=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 1280 0 0 {name=M18 L=2 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 1440 0 0 {name=M19 L=2 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
N 620 880 1120 880 {lab=vdd}
N 1120 880 1120 930 {lab=vdd}
N 1120 990 1120 1040 {lab=vsw_p_g}
N 1120 1040 1120 1090 {lab=vsw_p_g}
N 1040 960 1080 960 {lab=vsw_p_g}
N 1040 960 1040 1040 {lab=vsw_p_g}
N 1040 1040 1120 1040 {lab=vsw_p_g}
C {lab_pin.sym} 1040 1040 0 0 {name=l59 lab=vsw_p_g}
N 1120 1150 1120 1200 {lab=vsw_p}
N 1120 1200 1120 1250 {lab=vsw_p}
N 1120 1200 1180 1200 {lab=vsw_p}
C {lab_pin.sym} 1180 1200 0 1 {name=l60 lab=vsw_p}
N 1120 1310 1120 1360 {lab=vsw_p_m}
N 1120 1360 1120 1410 {lab=vsw_p_m}
C {lab_pin.sym} 1120 1360 0 0 {name=l61 lab=vsw_p_m}
N 1120 1470 1120 1520 {lab=vss}
N 620 1520 1120 1520 {lab=vss}
N 1020 1280 1080 1280 {lab=nbias}
C {lab_pin.sym} 1020 1280 0 0 {name=l62 lab=nbias}
N 1020 1440 1080 1440 {lab=nbias}
C {lab_pin.sym} 1020 1440 0 0 {name=l63 lab=nbias}
N 1120 960 1230 960 {lab=vdd}
C {lab_pin.sym} 1230 960 0 1 {name=l64 lab=vdd}
N 1120 1280 1230 1280 {lab=vss}
C {lab_pin.sym} 1230 1280 0 1 {name=l65 lab=vss}
N 1120 1440 1230 1440 {lab=vss}
C {lab_pin.sym} 1230 1440 0 1 {name=l66 lab=vss}
N 1060 1120 1100 1120 {lab=vss}
C {lab_pin.sym} 1060 1120 0 0 {name=l67 lab=vss}
T {p pair density at Iu/2} 1140 995 0 0 0.2 0.2 {}
T {tail headroom, retune here} 1140 1155 0 0 0.2 0.2 {}
T {stacked pair sinks Iu/2} 1140 1315 0 0 0.2 0.2 {}
T {stacked pair sinks Iu/2} 1140 1475 0 0 0.2 0.2 {}

T {ncasc servo amplifier, holds nx1 at vref_a} 1600 740 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1980 960 0 0 {name=M20 L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 1120 0 0 {name=M21 L=4 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 1120 0 1 {name=M22 L=4 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1840 1280 0 1 {name=M23 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2160 1280 0 0 {name=M24 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
N 1120 880 2000 880 {lab=vdd}
N 2000 880 2000 930 {lab=vdd}
N 2000 990 2000 1040 {lab=servo_tail}
N 1820 1040 2000 1040 {lab=servo_tail}
N 2000 1040 2180 1040 {lab=servo_tail}
N 2000 1040 2000 1070 {lab=servo_tail}
N 1820 1040 1820 1090 {lab=servo_tail}
N 2180 1040 2180 1090 {lab=servo_tail}
C {lab_pin.sym} 2000 1070 0 1 {name=l68 lab=servo_tail}
N 1900 960 1960 960 {lab=pbias}
C {lab_pin.sym} 1900 960 0 0 {name=l69 lab=pbias}
N 2000 960 2110 960 {lab=vdd}
C {lab_pin.sym} 2110 960 0 1 {name=l70 lab=vdd}
T {small tail, slow loop} 2020 995 0 0 0.2 0.2 {}
N 1720 1120 1780 1120 {lab=nx1}
C {lab_pin.sym} 1720 1120 0 0 {name=l71 lab=nx1}
N 2220 1120 2280 1120 {lab=vref_a}
C {lab_pin.sym} 2280 1120 0 1 {name=l72 lab=vref_a}
N 1820 1120 1930 1120 {lab=vdd}
C {lab_pin.sym} 1930 1120 0 1 {name=l73 lab=vdd}
N 2070 1120 2180 1120 {lab=vdd}
C {lab_pin.sym} 2070 1120 0 0 {name=l74 lab=vdd}
T {pmos in for 0.3 V,} 1720 1150 0 1 0.2 0.2 {}
T {large for offset} 1720 1170 0 1 0.2 0.2 {}
T {pmos in for 0.3 V,} 2240 1150 0 0 0.2 0.2 {}
T {large for offset} 2240 1170 0 0 0.2 0.2 {}
N 1820 1150 1820 1200 {lab=servo_d}
N 1820 1200 1820 1250 {lab=servo_d}
N 1820 1200 2000 1200 {lab=servo_d}
N 2000 1200 2000 1280 {lab=servo_d}
C {lab_pin.sym} 1820 1200 0 0 {name=l75 lab=servo_d}
N 1860 1280 2000 1280 {lab=servo_d}
N 2000 1280 2140 1280 {lab=servo_d}
N 1820 1310 1820 1520 {lab=vss}
N 2180 1310 2180 1520 {lab=vss}
N 1710 1280 1820 1280 {lab=vss}
C {lab_pin.sym} 1710 1280 0 0 {name=l76 lab=vss}
N 2180 1280 2290 1280 {lab=vss}
C {lab_pin.sym} 2290 1280 0 1 {name=l77 lab=vss}
T {mirror load, long for offset} 1800 1315 0 1 0.2 0.2 {}
T {mirror load, long for offset} 2200 1315 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2800 960 0 0 {name=M26 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2800 1280 0 0 {name=M25 L=4 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2560 1080 0 0 {name=C1 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 2560 1200 2 0 {name=R6 W=0.35 L=20 model=res_high_po mult=1 spiceprefix=X}
N 2180 1150 2180 1240 {lab=servo_o1}
N 2180 1240 2180 1250 {lab=servo_o1}
N 2180 1240 2300 1240 {lab=servo_o1}
N 2300 1240 2560 1240 {lab=servo_o1}
N 2300 1210 2300 1240 {lab=servo_o1}
N 2560 1240 2740 1240 {lab=servo_o1}
N 2740 1240 2740 1280 {lab=servo_o1}
N 2740 1280 2780 1280 {lab=servo_o1}
N 2560 1230 2560 1240 {lab=servo_o1}
C {lab_pin.sym} 2300 1210 0 1 {name=l78 lab=servo_o1}
N 2560 1140 2560 1170 {lab=servo_z}
N 2560 1110 2560 1140 {lab=servo_z}
C {lab_pin.sym} 2560 1140 0 0 {name=l79 lab=servo_z}
N 2580 1200 2620 1200 {lab=vss}
C {lab_pin.sym} 2620 1200 0 1 {name=l80 lab=vss}
N 2560 1040 2560 1050 {lab=ncasc}
N 2560 1040 2820 1040 {lab=ncasc}
N 2000 880 2820 880 {lab=vdd}
N 2820 880 2820 930 {lab=vdd}
N 2820 990 2820 1040 {lab=ncasc}
N 2820 1040 2820 1120 {lab=ncasc}
N 2820 1120 2820 1250 {lab=ncasc}
C {lab_pin.sym} 2820 1120 0 1 {name=l81 lab=ncasc}
N 2820 1310 2820 1520 {lab=vss}
N 1120 1520 1820 1520 {lab=vss}
N 1820 1520 2180 1520 {lab=vss}
N 2180 1520 2820 1520 {lab=vss}
N 2720 960 2780 960 {lab=pbias}
C {lab_pin.sym} 2720 960 0 0 {name=l82 lab=pbias}
N 2820 960 2930 960 {lab=vdd}
C {lab_pin.sym} 2930 960 0 1 {name=l83 lab=vdd}
N 2820 1280 2930 1280 {lab=vss}
C {lab_pin.sym} 2930 1280 0 1 {name=l84 lab=vss}
T {second stage load} 2840 995 0 0 0.2 0.2 {}
T {M23 density,} 2840 1315 0 0 0.2 0.2 {}
T {no systematic offset} 2840 1335 0 0 0.2 0.2 {}
T {Miller cap, sets servo UGF} 2540 1020 0 1 0.2 0.2 {}
T {moves Miller zero left} 2540 1250 0 1 0.2 0.2 {}

T {estimated wire loads} 3300 740 0 0 0.3 0.3 {}
C {capa.sym} 3400 960 0 0 {name=C2 value=20f lvs_ignore=open}
N 3400 910 3400 930 {lab=nbias}
C {lab_pin.sym} 3400 910 0 0 {name=l85 lab=nbias}
N 3400 990 3400 1010 {lab=vss}
C {lab_pin.sym} 3400 1010 0 0 {name=l86 lab=vss}
C {capa.sym} 3600 960 0 0 {name=C3 value=20f lvs_ignore=open}
N 3600 910 3600 930 {lab=pbias}
C {lab_pin.sym} 3600 910 0 0 {name=l87 lab=pbias}
N 3600 990 3600 1010 {lab=vss}
C {lab_pin.sym} 3600 1010 0 0 {name=l88 lab=vss}
C {capa.sym} 3800 960 0 0 {name=C4 value=10f lvs_ignore=open}
N 3800 910 3800 930 {lab=vref_a}
C {lab_pin.sym} 3800 910 0 0 {name=l89 lab=vref_a}
N 3800 990 3800 1010 {lab=vss}
C {lab_pin.sym} 3800 1010 0 0 {name=l90 lab=vss}
C {capa.sym} 3400 1200 0 0 {name=C5 value=10f lvs_ignore=open}
N 3400 1150 3400 1170 {lab=ncasc}
C {lab_pin.sym} 3400 1150 0 0 {name=l91 lab=ncasc}
N 3400 1230 3400 1250 {lab=vss}
C {lab_pin.sym} 3400 1250 0 0 {name=l92 lab=vss}
C {capa.sym} 3600 1200 0 0 {name=C6 value=5f lvs_ignore=open}
N 3600 1150 3600 1170 {lab=servo_o1}
C {lab_pin.sym} 3600 1150 0 0 {name=l93 lab=servo_o1}
N 3600 1230 3600 1250 {lab=vss}
C {lab_pin.sym} 3600 1250 0 0 {name=l94 lab=vss}
C {capa.sym} 3800 1200 0 0 {name=C7 value=3f lvs_ignore=open}
N 3800 1150 3800 1170 {lab=startup}
C {lab_pin.sym} 3800 1150 0 0 {name=l95 lab=startup}
N 3800 1230 3800 1250 {lab=vss}
C {lab_pin.sym} 3800 1250 0 0 {name=l96 lab=vss}
