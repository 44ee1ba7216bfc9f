v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Typed out by xschem/vref.py, edit that script} -600 -200 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MH1 L=2 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=ib}
C {lab_pin.sym} 20 0 0 0 {name=l2 lab=gnd}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=ib}
C {lab_pin.sym} 20 30 0 0 {name=l4 lab=gnd}
T {takes ib, master of every sink} 40 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 0 0 0 {name=ML1 L=2 W=4.1 nf=1 mult=1 ad=1.189 as=1.189 pd=8.78 ps=8.78 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 380 0 0 0 {name=l5 lab=ib}
C {lab_pin.sym} 420 0 0 0 {name=l6 lab=gnd}
C {lab_pin.sym} 420 -30 0 0 {name=l7 lab=x1}
C {lab_pin.sym} 420 30 0 0 {name=l8 lab=s1}
T {follower, s1 = ib - Vgs_lvt} 440 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 800 0 0 0 {name=MC1 L=0.8 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 780 0 0 0 {name=l9 lab=ib}
C {lab_pin.sym} 820 0 0 0 {name=l10 lab=gnd}
C {lab_pin.sym} 820 -30 0 0 {name=l11 lab=pf}
C {lab_pin.sym} 820 30 0 0 {name=l12 lab=x1}
T {native cascode, holds ML1 drain near ib, narrow for little drain capacitance on pf} 840 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 0 0 0 {name=MPF L=8 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1180 0 0 0 {name=l13 lab=pf}
C {lab_pin.sym} 1220 0 0 0 {name=l14 lab=vstore}
C {lab_pin.sym} 1220 -30 0 0 {name=l15 lab=vstore}
C {lab_pin.sym} 1220 30 0 0 {name=l16 lab=pf}
T {feed diode, carries the ML1 current} 1240 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=MS1A L=2 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 0 0 0 {name=l17 lab=ib}
C {lab_pin.sym} 1620 0 0 0 {name=l18 lab=gnd}
C {lab_pin.sym} 1620 -30 0 0 {name=l19 lab=s1}
C {lab_pin.sym} 1620 30 0 0 {name=l20 lab=gnd}
T {s1 sink, 2 units: ML1 and the MH2 feed, so ML1 settles at one unit} 1640 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 0 0 0 {name=MS1B L=2 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1980 0 0 0 {name=l21 lab=ib}
C {lab_pin.sym} 2020 0 0 0 {name=l22 lab=gnd}
C {lab_pin.sym} 2020 -30 0 0 {name=l23 lab=s1}
C {lab_pin.sym} 2020 30 0 0 {name=l24 lab=gnd}
T {as MS1A} 2040 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 0 0 0 {name=MF2 L=8 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2380 0 0 0 {name=l25 lab=pf}
C {lab_pin.sym} 2420 0 0 0 {name=l26 lab=vstore}
C {lab_pin.sym} 2420 -30 0 0 {name=l27 lab=vstore}
C {lab_pin.sym} 2420 30 0 0 {name=l28 lab=c2}
T {feed into MH2, copy of ML1} 2440 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MH2 L=2 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 300 0 0 {name=l29 lab=c2}
C {lab_pin.sym} 20 300 0 0 {name=l30 lab=gnd}
C {lab_pin.sym} 20 270 0 0 {name=l31 lab=c2}
C {lab_pin.sym} 20 330 0 0 {name=l32 lab=s1}
T {diode on s1, body at gnd} 40 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 400 300 0 0 {name=MC2 L=0.8 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 380 300 0 0 {name=l33 lab=c2}
C {lab_pin.sym} 420 300 0 0 {name=l34 lab=gnd}
C {lab_pin.sym} 420 270 0 0 {name=l35 lab=vstore}
C {lab_pin.sym} 420 330 0 0 {name=l36 lab=x2}
T {native cascode, keeps vstore off ML2, narrow for a small gate on c2} 440 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 300 0 0 {name=ML2 L=2 W=4.1 nf=1 mult=1 ad=1.189 as=1.189 pd=8.78 ps=8.78 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 780 300 0 0 {name=l37 lab=c2}
C {lab_pin.sym} 820 300 0 0 {name=l38 lab=gnd}
C {lab_pin.sym} 820 270 0 0 {name=l39 lab=x2}
C {lab_pin.sym} 820 330 0 0 {name=l40 lab=s2}
T {follower, s2 = c2 - Vgs_lvt} 840 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 300 0 0 {name=MS2A L=2 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 300 0 0 {name=l41 lab=ib}
C {lab_pin.sym} 1220 300 0 0 {name=l42 lab=gnd}
C {lab_pin.sym} 1220 270 0 0 {name=l43 lab=s2}
C {lab_pin.sym} 1220 330 0 0 {name=l44 lab=gnd}
T {s2 sink, 2 units: ML2 and the MH3 feed} 1240 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 300 0 0 {name=MS2B L=2 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 300 0 0 {name=l45 lab=ib}
C {lab_pin.sym} 1620 300 0 0 {name=l46 lab=gnd}
C {lab_pin.sym} 1620 270 0 0 {name=l47 lab=s2}
C {lab_pin.sym} 1620 330 0 0 {name=l48 lab=gnd}
T {as MS2A} 1640 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 300 0 0 {name=MF3 L=8 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1980 300 0 0 {name=l49 lab=pf}
C {lab_pin.sym} 2020 300 0 0 {name=l50 lab=vstore}
C {lab_pin.sym} 2020 270 0 0 {name=l51 lab=vstore}
C {lab_pin.sym} 2020 330 0 0 {name=l52 lab=c3}
T {feed into MH3, copy of ML1} 2040 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 300 0 0 {name=MH3 L=2 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2380 300 0 0 {name=l53 lab=c3}
C {lab_pin.sym} 2420 300 0 0 {name=l54 lab=gnd}
C {lab_pin.sym} 2420 270 0 0 {name=l55 lab=c3}
C {lab_pin.sym} 2420 330 0 0 {name=l56 lab=s2}
T {diode on s2, body at gnd} 2440 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 0 600 0 0 {name=MC3 L=0.8 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} -20 600 0 0 {name=l57 lab=c3}
C {lab_pin.sym} 20 600 0 0 {name=l58 lab=gnd}
C {lab_pin.sym} 20 570 0 0 {name=l59 lab=vstore}
C {lab_pin.sym} 20 630 0 0 {name=l60 lab=x3}
T {native cascode, keeps vstore off ML3, narrow for a small gate on c3} 40 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 600 0 0 {name=ML3 L=2 W=4.1 nf=1 mult=1 ad=1.189 as=1.189 pd=8.78 ps=8.78 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 380 600 0 0 {name=l61 lab=c3}
C {lab_pin.sym} 420 600 0 0 {name=l62 lab=gnd}
C {lab_pin.sym} 420 570 0 0 {name=l63 lab=x3}
C {lab_pin.sym} 420 630 0 0 {name=l64 lab=vref}
T {output follower} 440 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 600 0 0 {name=MS3 L=2 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 600 0 0 {name=l65 lab=ib}
C {lab_pin.sym} 820 600 0 0 {name=l66 lab=gnd}
C {lab_pin.sym} 820 570 0 0 {name=l67 lab=vref}
C {lab_pin.sym} 820 630 0 0 {name=l68 lab=gnd}
T {output sink, one unit} 840 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1200 600 0 0 {name=MK2 L=0.9 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 1180 600 0 0 {name=l69 lab=ib}
C {lab_pin.sym} 1220 600 0 0 {name=l70 lab=gnd}
C {lab_pin.sym} 1220 570 0 0 {name=l71 lab=vstore}
C {lab_pin.sym} 1220 630 0 0 {name=l72 lab=c2}
T {precharges c2 to about ib} 1240 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1600 600 0 0 {name=MK3 L=0.9 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 1580 600 0 0 {name=l73 lab=c2}
C {lab_pin.sym} 1620 600 0 0 {name=l74 lab=gnd}
C {lab_pin.sym} 1620 570 0 0 {name=l75 lab=vstore}
C {lab_pin.sym} 1620 630 0 0 {name=l76 lab=c3}
T {precharges c3 to about c2} 1640 540 0 0 0.2 0.2 {}
C {capa.sym} 2000 600 0 0 {name=CW1 m=1 value=5f lvs_ignore=open}
C {lab_pin.sym} 2000 570 0 0 {name=l77 lab=vref}
C {lab_pin.sym} 2000 630 0 0 {name=l78 lab=gnd}
T {wire load} 2040 540 0 0 0.2 0.2 {}
C {capa.sym} 2400 600 0 0 {name=CW2 m=1 value=3f lvs_ignore=open}
C {lab_pin.sym} 2400 570 0 0 {name=l79 lab=ib}
C {lab_pin.sym} 2400 630 0 0 {name=l80 lab=gnd}
T {wire load} 2440 540 0 0 0.2 0.2 {}
C {capa.sym} 0 900 0 0 {name=CW3 m=1 value=3f lvs_ignore=open}
C {lab_pin.sym} 0 870 0 0 {name=l81 lab=s1}
C {lab_pin.sym} 0 930 0 0 {name=l82 lab=gnd}
T {wire load} 40 840 0 0 0.2 0.2 {}
C {capa.sym} 400 900 0 0 {name=CW4 m=1 value=3f lvs_ignore=open}
C {lab_pin.sym} 400 870 0 0 {name=l83 lab=s2}
C {lab_pin.sym} 400 930 0 0 {name=l84 lab=gnd}
T {wire load} 440 840 0 0 0.2 0.2 {}
C {capa.sym} 800 900 0 0 {name=CW5 m=1 value=3f lvs_ignore=open}
C {lab_pin.sym} 800 870 0 0 {name=l85 lab=pf}
C {lab_pin.sym} 800 930 0 0 {name=l86 lab=vstore}
T {wire load, PMOS line referenced to vstore} 840 840 0 0 0.2 0.2 {}
C {iopin.sym} -600 -100 0 0 {name=p1 lab=vstore}
C {iopin.sym} -600 -80 0 0 {name=p2 lab=gnd}
C {iopin.sym} -600 -60 0 0 {name=p3 lab=ib}
C {iopin.sym} -600 -40 0 0 {name=p4 lab=vref}
