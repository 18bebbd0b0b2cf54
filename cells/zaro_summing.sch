v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Zaro summing stage: cascoded mirrors P and N with a floating current source} 0 -760 0 0 0.4 0.4 {}
C {iopin.sym} 0 -680 0 0 {name=p1 lab=vdd}
C {iopin.sym} 0 -640 0 0 {name=p2 lab=vss}
C {iopin.sym} 0 -600 0 0 {name=p3 lab=px1}
C {iopin.sym} 0 -560 0 0 {name=p4 lab=px2}
C {iopin.sym} 0 -520 0 0 {name=p5 lab=nx1}
C {iopin.sym} 0 -480 0 0 {name=p6 lab=nx2}
C {iopin.sym} 0 -440 0 0 {name=p7 lab=op}
C {iopin.sym} 0 -400 0 0 {name=p8 lab=on}
C {ipin.sym} 0 -360 0 0 {name=p9 lab=pcasc}
C {ipin.sym} 0 -320 0 0 {name=p10 lab=ncasc}
C {ipin.sym} 0 -280 0 0 {name=p11 lab=ba}
C {ipin.sym} 0 -240 0 0 {name=p12 lab=bb}
C {ipin.sym} 0 -200 0 0 {name=p13 lab=nbias}
C {ipin.sym} 0 -160 0 0 {name=p14 lab=pbias}
C {iopin.sym} 0 -120 0 0 {name=p15 lab=pg}
C {iopin.sym} 0 -80 0 0 {name=p16 lab=ng}

T {mirror P and its cascodes} 200 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 240 0 0 0 {name=M1 L=1.25 W=288 nf=24 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 260 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 220 0 0 0 {name=l2 lab=pg}
C {lab_pin.sym} 260 30 0 1 {name=l3 lab=px1}
C {lab_pin.sym} 260 0 0 1 {name=l4 lab=vdd}
T {360 um2 for matching, L=1.25 for 0.14 V of saturation at 63 uA at ff_hot} 200 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 540 0 0 0 {name=M2 L=1.25 W=288 nf=24 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 560 -30 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 520 0 0 0 {name=l6 lab=pg}
C {lab_pin.sym} 560 30 0 1 {name=l7 lab=px2}
C {lab_pin.sym} 560 0 0 1 {name=l8 lab=vdd}
T {matches M1} 500 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 240 200 0 0 {name=M3 L=0.35 W=80 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 260 170 0 1 {name=l9 lab=px1}
C {lab_pin.sym} 220 200 0 0 {name=l10 lab=pcasc}
C {lab_pin.sym} 260 230 0 1 {name=l11 lab=pg}
C {lab_pin.sym} 260 200 0 1 {name=l12 lab=vdd}
T {wide and short, fits between px1 and pg at ff_hot, 10 um fingers} 200 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 540 200 0 0 {name=M4 L=0.5 W=84 nf=7 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 560 170 0 1 {name=l13 lab=px2}
C {lab_pin.sym} 520 200 0 0 {name=l14 lab=bb}
C {lab_pin.sym} 560 230 0 1 {name=l15 lab=op}
C {lab_pin.sym} 560 200 0 1 {name=l16 lab=vdd}
T {L=0.5 keeps bb low enough for Boost B's output cascode, 12 um fingers} 500 250 0 0 0.2 0.2 {}

T {floating current source, a copy of the class-AB control} 200 330 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 240 450 0 0 {name=M5 L=0.5 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 260 420 0 1 {name=l17 lab=pg}
C {lab_pin.sym} 220 450 0 0 {name=l18 lab=vfp}
C {lab_pin.sym} 260 480 0 1 {name=l19 lab=ng}
C {lab_pin.sym} 260 450 0 1 {name=l20 lab=vdd}
T {carries half of Ib, copied by M12} 200 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 540 450 0 0 {name=M6 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 560 420 0 1 {name=l21 lab=pg}
C {lab_pin.sym} 520 450 0 0 {name=l22 lab=vfn}
C {lab_pin.sym} 560 480 0 1 {name=l23 lab=ng}
C {lab_pin.sym} 560 450 0 1 {name=l24 lab=vss}
T {carries half of Ib, copied by M15} 500 500 0 0 0.2 0.2 {}

T {mirror N and its cascodes} 200 580 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 240 700 0 0 {name=M7 L=0.5 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 260 670 0 1 {name=l25 lab=ng}
C {lab_pin.sym} 220 700 0 0 {name=l26 lab=ncasc}
C {lab_pin.sym} 260 730 0 1 {name=l27 lab=nx1}
C {lab_pin.sym} 260 700 0 1 {name=l28 lab=vss}
T {gate from the servo, holds nx1 at vref_a} 200 750 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 540 700 0 0 {name=M8 L=0.5 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 560 670 0 1 {name=l29 lab=on}
C {lab_pin.sym} 520 700 0 0 {name=l30 lab=ba}
C {lab_pin.sym} 560 730 0 1 {name=l31 lab=nx2}
C {lab_pin.sym} 560 700 0 1 {name=l32 lab=vss}
T {matches M7, gate from Boost A} 500 750 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 240 900 0 0 {name=M9 L=2 W=24 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 260 870 0 1 {name=l33 lab=nx1}
C {lab_pin.sym} 220 900 0 0 {name=l34 lab=ng}
C {lab_pin.sym} 260 930 0 1 {name=l35 lab=degen1}
C {lab_pin.sym} 260 900 0 1 {name=l36 lab=vss}
T {48 um2, degenerated below} 200 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 540 900 0 0 {name=M10 L=2 W=24 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 560 870 0 1 {name=l37 lab=nx2}
C {lab_pin.sym} 520 900 0 0 {name=l38 lab=ng}
C {lab_pin.sym} 560 930 0 1 {name=l39 lab=degen2}
C {lab_pin.sym} 560 900 0 1 {name=l40 lab=vss}
T {matches M9} 500 950 0 0 0.2 0.2 {}

T {mirror N degeneration, cuts its share of the input offset by about 2} 200 1030 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 240 1150 0 0 {name=R1 W=2.85 L=11.4 model=res_high_po mult=1 spiceprefix=X}
C {lab_pin.sym} 240 1120 0 0 {name=l45 lab=degen1}
C {lab_pin.sym} 240 1180 0 0 {name=l46 lab=vss}
C {lab_pin.sym} 220 1150 0 0 {name=l47 lab=vss}
T {about 1.7 kohm, at a generator width} 300 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 540 1150 0 0 {name=R2 W=2.85 L=11.4 model=res_high_po mult=1 spiceprefix=X}
C {lab_pin.sym} 540 1120 0 0 {name=l48 lab=degen2}
C {lab_pin.sym} 540 1180 0 0 {name=l49 lab=vss}
C {lab_pin.sym} 520 1150 0 0 {name=l50 lab=vss}
T {matches R1} 600 1140 0 0 0.2 0.2 {}

T {floating source bias, replicas of mirror P, mirror N and the floating pair at Iu} 200 1250 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 240 1370 0 0 {name=M11 L=2 W=144 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 260 1340 0 1 {name=l201 lab=vdd}
C {lab_pin.sym} 220 1370 0 0 {name=l202 lab=fp_s}
C {lab_pin.sym} 260 1400 0 1 {name=l203 lab=fp_s}
C {lab_pin.sym} 260 1370 0 1 {name=l204 lab=vdd}
T {L=2 against mirror P at L=1.25, which sets Ib a quarter higher} 200 1420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 540 1370 0 0 {name=M12 L=0.5 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 560 1340 0 1 {name=l205 lab=fp_s}
C {lab_pin.sym} 520 1370 0 0 {name=l206 lab=vfp}
C {lab_pin.sym} 560 1400 0 1 {name=l207 lab=vfp}
C {lab_pin.sym} 560 1370 0 1 {name=l208 lab=vdd}
T {copy of M5} 500 1420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 840 1370 0 0 {name=M13 L=2 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 860 1340 0 1 {name=l209 lab=vfp}
C {lab_pin.sym} 820 1370 0 0 {name=l210 lab=nbias}
C {lab_pin.sym} 860 1400 0 1 {name=l211 lab=vss}
C {lab_pin.sym} 860 1370 0 1 {name=l212 lab=vss}
T {1.2 Iu, sets Ib} 800 1420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 240 1620 0 0 {name=M14 L=2 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 260 1590 0 1 {name=l213 lab=vdd}
C {lab_pin.sym} 220 1620 0 0 {name=l214 lab=pbias}
C {lab_pin.sym} 260 1650 0 1 {name=l215 lab=vfn}
C {lab_pin.sym} 260 1620 0 1 {name=l216 lab=vdd}
T {1.2 Iu, sets Ib} 200 1670 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 540 1620 0 0 {name=M15 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 560 1590 0 1 {name=l217 lab=vfn}
C {lab_pin.sym} 520 1620 0 0 {name=l218 lab=vfn}
C {lab_pin.sym} 560 1650 0 1 {name=l219 lab=fn_s}
C {lab_pin.sym} 560 1620 0 1 {name=l220 lab=vss}
T {copy of M6} 500 1670 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 840 1620 0 0 {name=M16 L=2 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 860 1590 0 1 {name=l221 lab=fn_s}
C {lab_pin.sym} 820 1620 0 0 {name=l222 lab=fn_s}
C {lab_pin.sym} 860 1650 0 1 {name=l223 lab=fn_r}
C {lab_pin.sym} 860 1620 0 1 {name=l224 lab=vss}
T {mirror N at its density with Ib} 800 1670 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1140 1620 0 0 {name=R3 W=1.41 L=11.4 model=res_high_po mult=1 spiceprefix=X}
C {lab_pin.sym} 1140 1590 0 0 {name=l225 lab=fn_r}
C {lab_pin.sym} 1140 1650 0 0 {name=l226 lab=vss}
C {lab_pin.sym} 1120 1620 0 0 {name=l227 lab=vss}
T {twice R1 at half its current} 1200 1610 0 0 0.2 0.2 {}

T {bb clamp: without it Boost B comes back from its rail after a rising slew} 200 1780 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 240 1900 0 0 {name=M17 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 260 1870 0 1 {name=l300 lab=bb}
C {lab_pin.sym} 220 1900 0 0 {name=l301 lab=pcasc}
C {lab_pin.sym} 260 1930 0 1 {name=l302 lab=pcasc}
C {lab_pin.sym} 260 1900 0 1 {name=l303 lab=vdd}
T {takes bb toward pcasc_sum once it is a threshold above it, M4 just off} 200 1950 0 0 0.2 0.2 {}

T {estimated wire loads} 800 -120 0 0 0.3 0.3 {}
C {capa.sym} 840 0 0 0 {name=C1 value=260f lvs_ignore=open}
C {lab_pin.sym} 840 -30 0 0 {name=l41 lab=pg}
C {lab_pin.sym} 840 30 0 0 {name=l42 lab=vss}
C {capa.sym} 1040 0 0 0 {name=C2 value=95f lvs_ignore=open}
C {lab_pin.sym} 1040 -30 0 0 {name=l43 lab=ng}
C {lab_pin.sym} 1040 30 0 0 {name=l44 lab=vss}
