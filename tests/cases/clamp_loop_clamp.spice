.subckt clamp vstore gnd ib vref ready
XM15 mirror tap tail tail sky130_fd_pr__pfet_01v8_lvt l=2 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1 m=1
XM16 shunt_gate vref tail tail sky130_fd_pr__pfet_01v8_lvt l=2 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1 m=1
XM19 vstore shunt_gate gnd gnd sky130_fd_pr__nfet_01v8 l=0.15 w=40 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 mult=1 m=1
XC10 shunt_gate vstore sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5 mf=1 m=1
.ends clamp
