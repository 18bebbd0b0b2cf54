* Hand-written netlist for the device finder of zaro.saturation
* The answers are in tests/test_saturation.py: found (xm1), fingers (x0, x1, x2),
* missing (no pfet between a and vss), twice (xleft.xm1 and xright.xm1).

.subckt leaf d g s
XM1 d g s s sky130_fd_pr__nfet_01v8_lvt L=1 W=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29'
+ m = 1
.ends

.subckt block vdd vss a b c
XM1 a g1 vss vss sky130_fd_pr__nfet_01v8_lvt L=1 W=4 nf=1

* three fingers in parallel, the middle one with drain and source swapped
X0 b g2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35
X1 vdd g2 b vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35
X2 b g2
+ vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35

* the same nets in two instances
xleft c g3 vss leaf
xright c g3 vss leaf

* not a transistor
XR1 a b vss sky130_fd_pr__res_high_po W=0.35 L=8
.ends

.subckt bench vdd vss a b c
xdut vdd vss a b c block
.ends
