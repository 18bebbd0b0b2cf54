* hand-written LVS netlist for the device comparison tests
.subckt pair d1 d2 g s vss
XM1 d1 g s vss sky130_fd_pr__pfet_01v8_lvt L=0.35 W=24 nf=2 m=1
XM2 d2 g s vss sky130_fd_pr__nfet_01v8_lvt L=2 W=20 nf=2 m=1
XR1 d1 d2 vss sky130_fd_pr__res_high_po W=2.85 L=11.4 mult=1 m=1
XC1 d1 vss sky130_fd_pr__cap_mim_m3_1 W=16 L=16 m=1
.ends
