.subckt multiplier rf vstore gnd
XCa1 a1 rf sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66 MF=1 m=1
XMc1 a1 a1 gnd a1 sky130_fd_pr__pfet_01v8 L=0.15 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 mult=1 m=1
XMp1 h1 h1 a1 h1 sky130_fd_pr__pfet_01v8 L=0.15 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 mult=1 m=1
XCh1 h1 gnd sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66 MF=1 m=1
Cw8 a8 gnd 4f m=1
XCs1 vstore gnd sky130_fd_pr__cap_mim_m3_1 W=24.85 L=24.85 MF=1 m=1
.ends
