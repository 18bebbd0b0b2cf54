v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Zaro bias generator with the ncasc servo} -400 -1000 0 0 0.4 0.4 {}
T {Typed out by cells/zaro_bias.py, edit that file and rerun it} -400 -940 0 0 0.25 0.25 {}
C {iopin.sym} -400 -800 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -760 0 0 {name=p2 lab=vss}
C {opin.sym} -400 -720 0 0 {name=p3 lab=nbias}
C {opin.sym} -400 -680 0 0 {name=p4 lab=pbias}
C {opin.sym} -400 -640 0 0 {name=p5 lab=pcasc}
C {opin.sym} -400 -600 0 0 {name=p6 lab=pcasc_a}
C {opin.sym} -400 -560 0 0 {name=p7 lab=ncasc_fixed}
C {opin.sym} -400 -520 0 0 {name=p8 lab=vref_a}
C {opin.sym} -400 -480 0 0 {name=p9 lab=vsw_p}
C {opin.sym} -400 -440 0 0 {name=p10 lab=vsw_n}
C {ipin.sym} -400 -400 0 0 {name=p11 lab=nx1}
C {opin.sym} -400 -360 0 0 {name=p12 lab=ncasc}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 0 0 0 {name=M1 L=2 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l1 lab=nbias}
C {lab_pin.sym} 320 30 0 1 {name=l2 lab=vss}
C {lab_pin.sym} 280 0 0 0 {name=l3 lab=nbias}
C {lab_pin.sym} 320 0 0 1 {name=l4 lab=vss}
T {nbias diode, unit density} 360 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 0 0 0 {name=M2 L=2 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 -30 0 1 {name=l5 lab=pbias}
C {lab_pin.sym} 720 30 0 1 {name=l6 lab=core_s}
C {lab_pin.sym} 680 0 0 0 {name=l7 lab=nbias}
C {lab_pin.sym} 720 0 0 1 {name=l8 lab=vss}
T {four times M1} 760 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1100 0 0 0 {name=R1 W=0.35 L=8.8 model=res_high_po mult=1 spiceprefix=X}
C {lab_pin.sym} 1100 -30 0 0 {name=l9 lab=core_s}
C {lab_pin.sym} 1100 30 0 0 {name=l10 lab=vss}
C {lab_pin.sym} 1080 0 0 0 {name=l11 lab=vss}
T {sets Iu} 1160 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 0 0 0 {name=M3 L=2 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=l12 lab=vdd}
C {lab_pin.sym} 1520 30 0 1 {name=l13 lab=nbias}
C {lab_pin.sym} 1480 0 0 0 {name=l14 lab=pbias}
C {lab_pin.sym} 1520 0 0 1 {name=l15 lab=vdd}
T {unit pfet density} 1560 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1900 0 0 0 {name=M4 L=2 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1920 -30 0 1 {name=l16 lab=vdd}
C {lab_pin.sym} 1920 30 0 1 {name=l17 lab=pbias}
C {lab_pin.sym} 1880 0 0 0 {name=l18 lab=pbias}
C {lab_pin.sym} 1920 0 0 1 {name=l19 lab=vdd}
T {pbias diode, unit density} 1960 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 200 0 0 {name=M5 L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 170 0 1 {name=l20 lab=vdd}
C {lab_pin.sym} 320 230 0 1 {name=l21 lab=startup_m}
C {lab_pin.sym} 280 200 0 0 {name=l22 lab=vss}
C {lab_pin.sym} 320 200 0 1 {name=l23 lab=vdd}
T {two in series, pull-up under 1 uA} 360 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 200 0 0 {name=M27 L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 170 0 1 {name=l24 lab=startup_m}
C {lab_pin.sym} 720 230 0 1 {name=l25 lab=startup}
C {lab_pin.sym} 680 200 0 0 {name=l26 lab=vss}
C {lab_pin.sym} 720 200 0 1 {name=l27 lab=vdd}
T {two in series, pull-up under 1 uA} 760 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 200 0 0 {name=M6 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1120 170 0 1 {name=l28 lab=startup}
C {lab_pin.sym} 1120 230 0 1 {name=l29 lab=vss}
C {lab_pin.sym} 1080 200 0 0 {name=l30 lab=nbias}
C {lab_pin.sym} 1120 200 0 1 {name=l31 lab=vss}
T {overrides pull-up once running} 1160 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 200 0 0 {name=M7 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 170 0 1 {name=l32 lab=pbias}
C {lab_pin.sym} 1520 230 0 1 {name=l33 lab=vss}
C {lab_pin.sym} 1480 200 0 0 {name=l34 lab=startup}
C {lab_pin.sym} 1520 200 0 1 {name=l35 lab=vss}
T {kicks pbias low at zero current} 1560 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 400 0 0 {name=R2 W=0.35 L=47 model=res_high_po mult=1 spiceprefix=X}
C {lab_pin.sym} 300 370 0 0 {name=l36 lab=vdd}
C {lab_pin.sym} 300 430 0 0 {name=l37 lab=pcasc_s}
C {lab_pin.sym} 280 400 0 0 {name=l38 lab=vss}
T {fold nodes of Boost B high enough for bb at ff_hot} 360 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 400 0 0 {name=M8 L=0.5 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 370 0 1 {name=l39 lab=pcasc_s}
C {lab_pin.sym} 720 430 0 1 {name=l40 lab=pcasc}
C {lab_pin.sym} 680 400 0 0 {name=l41 lab=pcasc}
C {lab_pin.sym} 720 400 0 1 {name=l42 lab=vdd}
T {top cascode density at Iu/2} 760 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 400 0 0 {name=M9 L=2 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1120 370 0 1 {name=l43 lab=pcasc}
C {lab_pin.sym} 1120 430 0 1 {name=l44 lab=pcasc_m}
C {lab_pin.sym} 1080 400 0 0 {name=l45 lab=nbias}
C {lab_pin.sym} 1120 400 0 1 {name=l46 lab=vss}
T {stacked pair sinks Iu/2} 1160 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 400 0 0 {name=M10 L=2 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 370 0 1 {name=l47 lab=pcasc_m}
C {lab_pin.sym} 1520 430 0 1 {name=l48 lab=vss}
C {lab_pin.sym} 1480 400 0 0 {name=l49 lab=nbias}
C {lab_pin.sym} 1520 400 0 1 {name=l50 lab=vss}
T {stacked pair sinks Iu/2} 1560 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1900 400 0 0 {name=R7 W=0.35 L=84 model=res_high_po mult=1 spiceprefix=X}
C {lab_pin.sym} 1900 370 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 1900 430 0 0 {name=l52 lab=pcasc_a_s}
C {lab_pin.sym} 1880 400 0 0 {name=l53 lab=vss}
T {Boost A's top sources saturated at every corner} 1960 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2300 400 0 0 {name=M28 L=0.5 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2320 370 0 1 {name=l54 lab=pcasc_a_s}
C {lab_pin.sym} 2320 430 0 1 {name=l55 lab=pcasc_a}
C {lab_pin.sym} 2280 400 0 0 {name=l56 lab=pcasc_a}
C {lab_pin.sym} 2320 400 0 1 {name=l57 lab=vdd}
T {as M8} 2360 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2700 400 0 0 {name=M29 L=2 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2720 370 0 1 {name=l58 lab=pcasc_a}
C {lab_pin.sym} 2720 430 0 1 {name=l59 lab=pcasc_a_m}
C {lab_pin.sym} 2680 400 0 0 {name=l60 lab=nbias}
C {lab_pin.sym} 2720 400 0 1 {name=l61 lab=vss}
T {stacked pair sinks Iu/2} 2760 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3100 400 0 0 {name=M30 L=2 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3120 370 0 1 {name=l62 lab=pcasc_a_m}
C {lab_pin.sym} 3120 430 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 3080 400 0 0 {name=l64 lab=nbias}
C {lab_pin.sym} 3120 400 0 1 {name=l65 lab=vss}
T {stacked pair sinks Iu/2} 3160 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 600 0 0 {name=M11 L=2 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 570 0 1 {name=l66 lab=vdd}
C {lab_pin.sym} 320 630 0 1 {name=l67 lab=ncasc_m}
C {lab_pin.sym} 280 600 0 0 {name=l68 lab=pbias}
C {lab_pin.sym} 320 600 0 1 {name=l69 lab=vdd}
T {stacked pair sources Iu/2} 360 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 600 0 0 {name=M12 L=2 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 570 0 1 {name=l70 lab=ncasc_m}
C {lab_pin.sym} 720 630 0 1 {name=l71 lab=ncasc_fixed}
C {lab_pin.sym} 680 600 0 0 {name=l72 lab=pbias}
C {lab_pin.sym} 720 600 0 1 {name=l73 lab=vdd}
T {stacked pair sources Iu/2} 760 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 600 0 0 {name=M13 L=0.5 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1120 570 0 1 {name=l74 lab=ncasc_fixed}
C {lab_pin.sym} 1120 630 0 1 {name=l75 lab=vref_a}
C {lab_pin.sym} 1080 600 0 0 {name=l76 lab=ncasc_fixed}
C {lab_pin.sym} 1120 600 0 1 {name=l77 lab=vss}
T {bottom cascode density at Iu/2} 1160 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1500 600 0 0 {name=R3 W=0.35 L=69.3 model=res_high_po mult=1 spiceprefix=X}
C {lab_pin.sym} 1500 570 0 0 {name=l78 lab=vref_a}
C {lab_pin.sym} 1500 630 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 1480 600 0 0 {name=l80 lab=vss}
T {0.30 V at Iu/2} 1560 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 800 0 0 {name=M14 L=2 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 770 0 1 {name=l81 lab=vdd}
C {lab_pin.sym} 320 830 0 1 {name=l82 lab=vsw_n_m}
C {lab_pin.sym} 280 800 0 0 {name=l83 lab=pbias}
C {lab_pin.sym} 320 800 0 1 {name=l84 lab=vdd}
T {stacked pair sources Iu/2} 360 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 800 0 0 {name=M15 L=2 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 770 0 1 {name=l85 lab=vsw_n_m}
C {lab_pin.sym} 720 830 0 1 {name=l86 lab=vsw_n}
C {lab_pin.sym} 680 800 0 0 {name=l87 lab=pbias}
C {lab_pin.sym} 720 800 0 1 {name=l88 lab=vdd}
T {stacked pair sources Iu/2} 760 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1100 800 0 0 {name=R4 W=0.35 L=40.2 model=res_high_po mult=1 spiceprefix=X}
C {lab_pin.sym} 1100 770 0 0 {name=l89 lab=vsw_n}
C {lab_pin.sym} 1100 830 0 0 {name=l90 lab=vsw_n_g}
C {lab_pin.sym} 1080 800 0 0 {name=l91 lab=vss}
T {tail headroom, retune here} 1160 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 800 0 0 {name=M16 L=2 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 770 0 1 {name=l92 lab=vsw_n_g}
C {lab_pin.sym} 1520 830 0 1 {name=l93 lab=vss}
C {lab_pin.sym} 1480 800 0 0 {name=l94 lab=vsw_n_g}
C {lab_pin.sym} 1520 800 0 1 {name=l95 lab=vss}
T {n pair density at Iu/2} 1560 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1900 800 0 0 {name=M17 L=2 W=32.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1920 770 0 1 {name=l96 lab=vdd}
C {lab_pin.sym} 1920 830 0 1 {name=l97 lab=vsw_p_g}
C {lab_pin.sym} 1880 800 0 0 {name=l98 lab=vsw_p_g}
C {lab_pin.sym} 1920 800 0 1 {name=l99 lab=vdd}
T {p pair density at Iu/2} 1960 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2300 800 0 0 {name=R5 W=0.35 L=35.8 model=res_high_po mult=1 spiceprefix=X}
C {lab_pin.sym} 2300 770 0 0 {name=l100 lab=vsw_p_g}
C {lab_pin.sym} 2300 830 0 0 {name=l101 lab=vsw_p}
C {lab_pin.sym} 2280 800 0 0 {name=l102 lab=vss}
T {tail headroom, retune here} 2360 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2700 800 0 0 {name=M18 L=2 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2720 770 0 1 {name=l103 lab=vsw_p}
C {lab_pin.sym} 2720 830 0 1 {name=l104 lab=vsw_p_m}
C {lab_pin.sym} 2680 800 0 0 {name=l105 lab=nbias}
C {lab_pin.sym} 2720 800 0 1 {name=l106 lab=vss}
T {stacked pair sinks Iu/2} 2760 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3100 800 0 0 {name=M19 L=2 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3120 770 0 1 {name=l107 lab=vsw_p_m}
C {lab_pin.sym} 3120 830 0 1 {name=l108 lab=vss}
C {lab_pin.sym} 3080 800 0 0 {name=l109 lab=nbias}
C {lab_pin.sym} 3120 800 0 1 {name=l110 lab=vss}
T {stacked pair sinks Iu/2} 3160 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 1000 0 0 {name=M20 L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 970 0 1 {name=l111 lab=vdd}
C {lab_pin.sym} 320 1030 0 1 {name=l112 lab=servo_tail}
C {lab_pin.sym} 280 1000 0 0 {name=l113 lab=pbias}
C {lab_pin.sym} 320 1000 0 1 {name=l114 lab=vdd}
T {small tail, slow loop} 360 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 1000 0 0 {name=M21 L=4 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 970 0 1 {name=l115 lab=servo_tail}
C {lab_pin.sym} 720 1030 0 1 {name=l116 lab=servo_d}
C {lab_pin.sym} 680 1000 0 0 {name=l117 lab=nx1}
C {lab_pin.sym} 720 1000 0 1 {name=l118 lab=vdd}
T {pmos in for 0.3 V, large for offset} 760 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 1000 0 0 {name=M22 L=4 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1120 970 0 1 {name=l119 lab=servo_tail}
C {lab_pin.sym} 1120 1030 0 1 {name=l120 lab=servo_o1}
C {lab_pin.sym} 1080 1000 0 0 {name=l121 lab=vref_a}
C {lab_pin.sym} 1120 1000 0 1 {name=l122 lab=vdd}
T {pmos in for 0.3 V, large for offset} 1160 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 1000 0 0 {name=M23 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 970 0 1 {name=l123 lab=servo_d}
C {lab_pin.sym} 1520 1030 0 1 {name=l124 lab=vss}
C {lab_pin.sym} 1480 1000 0 0 {name=l125 lab=servo_d}
C {lab_pin.sym} 1520 1000 0 1 {name=l126 lab=vss}
T {mirror load, long for offset} 1560 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1900 1000 0 0 {name=M24 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1920 970 0 1 {name=l127 lab=servo_o1}
C {lab_pin.sym} 1920 1030 0 1 {name=l128 lab=vss}
C {lab_pin.sym} 1880 1000 0 0 {name=l129 lab=servo_d}
C {lab_pin.sym} 1920 1000 0 1 {name=l130 lab=vss}
T {mirror load, long for offset} 1960 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2300 1000 0 0 {name=M25 L=4 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2320 970 0 1 {name=l131 lab=ncasc}
C {lab_pin.sym} 2320 1030 0 1 {name=l132 lab=vss}
C {lab_pin.sym} 2280 1000 0 0 {name=l133 lab=servo_o1}
C {lab_pin.sym} 2320 1000 0 1 {name=l134 lab=vss}
T {M23 density, no systematic offset} 2360 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2700 1000 0 0 {name=M26 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2720 970 0 1 {name=l135 lab=vdd}
C {lab_pin.sym} 2720 1030 0 1 {name=l136 lab=ncasc}
C {lab_pin.sym} 2680 1000 0 0 {name=l137 lab=pbias}
C {lab_pin.sym} 2720 1000 0 1 {name=l138 lab=vdd}
T {second stage load} 2760 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3100 1000 0 0 {name=R6 W=0.35 L=20 model=res_high_po mult=1 spiceprefix=X}
C {lab_pin.sym} 3100 970 0 0 {name=l139 lab=servo_o1}
C {lab_pin.sym} 3100 1030 0 0 {name=l140 lab=servo_z}
C {lab_pin.sym} 3080 1000 0 0 {name=l141 lab=vss}
T {moves Miller zero left} 3160 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3500 1000 0 0 {name=C1 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {lab_pin.sym} 3500 970 0 0 {name=l142 lab=ncasc}
C {lab_pin.sym} 3500 1030 0 0 {name=l143 lab=servo_z}
T {Miller cap, sets servo UGF} 3560 990 0 0 0.2 0.2 {}
C {capa.sym} 300 1200 0 0 {name=C2 value=20f lvs_ignore=open}
C {lab_pin.sym} 300 1170 0 0 {name=l144 lab=nbias}
C {lab_pin.sym} 300 1230 0 0 {name=l145 lab=vss}
C {capa.sym} 500 1200 0 0 {name=C3 value=20f lvs_ignore=open}
C {lab_pin.sym} 500 1170 0 0 {name=l146 lab=pbias}
C {lab_pin.sym} 500 1230 0 0 {name=l147 lab=vss}
C {capa.sym} 700 1200 0 0 {name=C4 value=10f lvs_ignore=open}
C {lab_pin.sym} 700 1170 0 0 {name=l148 lab=vref_a}
C {lab_pin.sym} 700 1230 0 0 {name=l149 lab=vss}
C {capa.sym} 900 1200 0 0 {name=C5 value=10f lvs_ignore=open}
C {lab_pin.sym} 900 1170 0 0 {name=l150 lab=ncasc}
C {lab_pin.sym} 900 1230 0 0 {name=l151 lab=vss}
C {capa.sym} 1100 1200 0 0 {name=C6 value=5f lvs_ignore=open}
C {lab_pin.sym} 1100 1170 0 0 {name=l152 lab=servo_o1}
C {lab_pin.sym} 1100 1230 0 0 {name=l153 lab=vss}
C {capa.sym} 1300 1200 0 0 {name=C7 value=3f lvs_ignore=open}
C {lab_pin.sym} 1300 1170 0 0 {name=l154 lab=startup}
C {lab_pin.sym} 1300 1230 0 0 {name=l155 lab=vss}
