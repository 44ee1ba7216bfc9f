v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Typed out by xschem/vref.py, edit that script} -600 -200 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MH1 L=2 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=a}
C {lab_pin.sym} 20 0 0 0 {name=l2 lab=gnd}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=a}
C {lab_pin.sym} 20 30 0 0 {name=l4 lab=gnd}
T {lower diode at ib} 40 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MH2 L=2 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 0 0 0 {name=l5 lab=ib}
C {lab_pin.sym} 420 0 0 0 {name=l6 lab=a}
C {lab_pin.sym} 420 -30 0 0 {name=l7 lab=ib}
C {lab_pin.sym} 420 30 0 0 {name=l8 lab=a}
T {upper diode at ib, own p-well} 440 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 0 0 0 {name=ML1 L=2 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 780 0 0 0 {name=l9 lab=ib}
C {lab_pin.sym} 820 0 0 0 {name=l10 lab=s1}
C {lab_pin.sym} 820 -30 0 0 {name=l11 lab=vstore}
C {lab_pin.sym} 820 30 0 0 {name=l12 lab=s1}
T {follower, 8x the density of the diodes, own p-well} 840 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MS1 L=2 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 0 0 0 {name=l13 lab=a}
C {lab_pin.sym} 1220 0 0 0 {name=l14 lab=gnd}
C {lab_pin.sym} 1220 -30 0 0 {name=l15 lab=s1}
C {lab_pin.sym} 1220 30 0 0 {name=l16 lab=gnd}
T {follower sink, 1:1 with MH1} 1240 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 0 0 0 {name=ML2 L=2 W=16 nf=1 mult=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1580 0 0 0 {name=l17 lab=s1}
C {lab_pin.sym} 1620 0 0 0 {name=l18 lab=vref}
C {lab_pin.sym} 1620 -30 0 0 {name=l19 lab=vstore}
C {lab_pin.sym} 1620 30 0 0 {name=l20 lab=vref}
T {follower at 2 units, own p-well} 1640 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 0 0 0 {name=MS2A L=2 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1980 0 0 0 {name=l21 lab=a}
C {lab_pin.sym} 2020 0 0 0 {name=l22 lab=gnd}
C {lab_pin.sym} 2020 -30 0 0 {name=l23 lab=vref}
C {lab_pin.sym} 2020 30 0 0 {name=l24 lab=gnd}
T {output sink, 2 units so vref recovers from the start-up push} 2040 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 0 0 0 {name=MS2B L=2 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2380 0 0 0 {name=l25 lab=a}
C {lab_pin.sym} 2420 0 0 0 {name=l26 lab=gnd}
C {lab_pin.sym} 2420 -30 0 0 {name=l27 lab=vref}
C {lab_pin.sym} 2420 30 0 0 {name=l28 lab=gnd}
T {output sink} 2440 -60 0 0 0.2 0.2 {}
C {capa.sym} 0 300 0 0 {name=CW1 m=1 value=5f lvs_ignore=open}
C {lab_pin.sym} 0 270 0 0 {name=l29 lab=vref}
C {lab_pin.sym} 0 330 0 0 {name=l30 lab=gnd}
T {wire load} 40 240 0 0 0.2 0.2 {}
C {capa.sym} 400 300 0 0 {name=CW2 m=1 value=3f lvs_ignore=open}
C {lab_pin.sym} 400 270 0 0 {name=l31 lab=ib}
C {lab_pin.sym} 400 330 0 0 {name=l32 lab=gnd}
T {wire load} 440 240 0 0 0.2 0.2 {}
C {capa.sym} 800 300 0 0 {name=CW3 m=1 value=10f lvs_ignore=open}
C {lab_pin.sym} 800 270 0 0 {name=l33 lab=s1}
C {lab_pin.sym} 800 330 0 0 {name=l34 lab=gnd}
T {wire and p-well load} 840 240 0 0 0.2 0.2 {}
C {iopin.sym} -600 -100 0 0 {name=p1 lab=vstore}
C {iopin.sym} -600 -80 0 0 {name=p2 lab=gnd}
C {iopin.sym} -600 -60 0 0 {name=p3 lab=ib}
C {iopin.sym} -600 -40 0 0 {name=p4 lab=vref}
