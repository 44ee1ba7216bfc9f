* test tag load, bench only
.subckt tag_load vstore en gnd
xswitch mid en gnd gnd sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
xload vstore mid gnd sky130_fd_pr__res_high_po_0p35 l=260 mult=1
.ends
