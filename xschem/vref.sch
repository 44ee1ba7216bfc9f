v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MH1 L=4 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=ib}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ib}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=gnd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=gnd}
T {stage 1 diode, takes ib} 40 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 0 0 0 {name=ML1 L=4 W=16 nf=1 mult=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l5 lab=vstore}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=ib}
C {lab_pin.sym} 420 30 0 0 {name=l7 lab=s1}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=gnd}
T {stage 1 follower, K = 8} 440 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MS1A L=4 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l9 lab=s1}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=ib}
C {lab_pin.sym} 820 30 0 0 {name=l11 lab=gnd}
C {lab_pin.sym} 820 0 0 0 {name=l12 lab=gnd}
T {stage 1 sink, 2 units} 840 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MS1B L=4 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l13 lab=s1}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=ib}
C {lab_pin.sym} 1220 30 0 0 {name=l15 lab=gnd}
C {lab_pin.sym} 1220 0 0 0 {name=l16 lab=gnd}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=MNP L=4 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l17 lab=pb}
C {lab_pin.sym} 1580 0 0 0 {name=l18 lab=ib}
C {lab_pin.sym} 1620 30 0 0 {name=l19 lab=gnd}
C {lab_pin.sym} 1620 0 0 0 {name=l20 lab=gnd}
T {feeds pmos diode} 1640 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 0 0 0 {name=MPD L=4 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 30 0 0 {name=l21 lab=pb}
C {lab_pin.sym} 1980 0 0 0 {name=l22 lab=pb}
C {lab_pin.sym} 2020 -30 0 0 {name=l23 lab=vstore}
C {lab_pin.sym} 2020 0 0 0 {name=l24 lab=vstore}
T {pmos diode} 2040 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 0 0 0 {name=MPS L=4 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2420 30 0 0 {name=l25 lab=g2}
C {lab_pin.sym} 2380 0 0 0 {name=l26 lab=pb}
C {lab_pin.sym} 2420 -30 0 0 {name=l27 lab=vstore}
C {lab_pin.sym} 2420 0 0 0 {name=l28 lab=vstore}
T {stage 2 diode current} 2440 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 0 0 0 {name=MH2 L=4 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 -30 0 0 {name=l29 lab=g2}
C {lab_pin.sym} 2780 0 0 0 {name=l30 lab=g2}
C {lab_pin.sym} 2820 30 0 0 {name=l31 lab=s1}
C {lab_pin.sym} 2820 0 0 0 {name=l32 lab=gnd}
T {stage 2 diode} 2840 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 300 0 0 {name=ML2 L=4 W=16 nf=1 mult=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l33 lab=vstore}
C {lab_pin.sym} -20 300 0 0 {name=l34 lab=g2}
C {lab_pin.sym} 20 330 0 0 {name=l35 lab=vref}
C {lab_pin.sym} 20 300 0 0 {name=l36 lab=gnd}
T {stage 2 follower} 40 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=MS2 L=4 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 270 0 0 {name=l37 lab=vref}
C {lab_pin.sym} 380 300 0 0 {name=l38 lab=ib}
C {lab_pin.sym} 420 330 0 0 {name=l39 lab=gnd}
C {lab_pin.sym} 420 300 0 0 {name=l40 lab=gnd}
T {output sink} 440 240 0 0 0.2 0.2 {}
C {capa.sym} 800 300 0 0 {name=CW1 m=1 value=5f lvs_ignore=open}
C {lab_pin.sym} 800 270 0 0 {name=l41 lab=vref}
C {lab_pin.sym} 800 330 0 0 {name=l42 lab=gnd}
T {wire load} 840 240 0 0 0.2 0.2 {}
C {capa.sym} 1200 300 0 0 {name=CW2 m=1 value=3f lvs_ignore=open}
C {lab_pin.sym} 1200 270 0 0 {name=l43 lab=ib}
C {lab_pin.sym} 1200 330 0 0 {name=l44 lab=gnd}
C {iopin.sym} -600 -100 0 0 {name=p1 lab=vstore}
C {iopin.sym} -600 -80 0 0 {name=p2 lab=gnd}
C {iopin.sym} -600 -60 0 0 {name=p3 lab=ib}
C {iopin.sym} -600 -40 0 0 {name=p4 lab=vref}
