v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MP1 L=4 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=na}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=pg}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=vstore}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vstore}
T {mirror, lvt for headroom} 40 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 0 0 0 {name=MP2 L=4 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 30 0 0 {name=l5 lab=pg}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=pg}
C {lab_pin.sym} 420 -30 0 0 {name=l7 lab=vstore}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=vstore}
T {mirror diode} 440 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MN1 L=2 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l9 lab=na}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=na}
C {lab_pin.sym} 820 30 0 0 {name=l11 lab=gnd}
C {lab_pin.sym} 820 0 0 0 {name=l12 lab=gnd}
T {unit device} 840 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MN2 L=2 W=16 nf=1 mult=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l13 lab=pg}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=na}
C {lab_pin.sym} 1220 30 0 0 {name=l15 lab=sr}
C {lab_pin.sym} 1220 0 0 0 {name=l16 lab=gnd}
T {K = 8, sets delta Vgs} 1240 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1600 0 0 0 {name=R1 L=2000 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1600 -30 0 0 {name=l17 lab=sr}
C {lab_pin.sym} 1600 30 0 0 {name=l18 lab=r1}
C {lab_pin.sym} 1580 0 0 0 {name=l19 lab=gnd}
T {loop resistor, 5 segments} 1640 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2000 0 0 0 {name=R2 L=2000 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2000 -30 0 0 {name=l20 lab=r1}
C {lab_pin.sym} 2000 30 0 0 {name=l21 lab=r2}
C {lab_pin.sym} 1980 0 0 0 {name=l22 lab=gnd}
C {sky130_fd_pr/res_high_po_0p35.sym} 2400 0 0 0 {name=R3 L=2000 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2400 -30 0 0 {name=l23 lab=r2}
C {lab_pin.sym} 2400 30 0 0 {name=l24 lab=r3}
C {lab_pin.sym} 2380 0 0 0 {name=l25 lab=gnd}
C {sky130_fd_pr/res_high_po_0p35.sym} 2800 0 0 0 {name=R4 L=2000 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2800 -30 0 0 {name=l26 lab=r3}
C {lab_pin.sym} 2800 30 0 0 {name=l27 lab=r4}
C {lab_pin.sym} 2780 0 0 0 {name=l28 lab=gnd}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 300 0 0 {name=R5 L=2000 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 270 0 0 {name=l29 lab=r4}
C {lab_pin.sym} 0 330 0 0 {name=l30 lab=gnd}
C {lab_pin.sym} -20 300 0 0 {name=l31 lab=gnd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 300 0 0 {name=MO1 L=4 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 330 0 0 {name=l32 lab=ib_ref}
C {lab_pin.sym} 380 300 0 0 {name=l33 lab=pg}
C {lab_pin.sym} 420 270 0 0 {name=l34 lab=vstore}
C {lab_pin.sym} 420 300 0 0 {name=l35 lab=vstore}
T {ib_ref output} 440 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 300 0 0 {name=MO2 L=4 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 330 0 0 {name=l36 lab=ib_clamp}
C {lab_pin.sym} 780 300 0 0 {name=l37 lab=pg}
C {lab_pin.sym} 820 270 0 0 {name=l38 lab=vstore}
C {lab_pin.sym} 820 300 0 0 {name=l39 lab=vstore}
T {ib_clamp output} 840 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 300 0 0 {name=MO3 L=4 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 330 0 0 {name=l40 lab=ib_mon}
C {lab_pin.sym} 1180 300 0 0 {name=l41 lab=pg}
C {lab_pin.sym} 1220 270 0 0 {name=l42 lab=vstore}
C {lab_pin.sym} 1220 300 0 0 {name=l43 lab=vstore}
T {ib_mon output} 1240 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 300 0 0 {name=MX L=4 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 330 0 0 {name=l44 lab=x}
C {lab_pin.sym} 1580 300 0 0 {name=l45 lab=pg}
C {lab_pin.sym} 1620 270 0 0 {name=l46 lab=vstore}
C {lab_pin.sym} 1620 300 0 0 {name=l47 lab=vstore}
T {core-on sense copy} 1640 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 300 0 0 {name=CX model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 2000 270 0 0 {name=l48 lab=x}
C {lab_pin.sym} 2000 330 0 0 {name=l49 lab=gnd}
T {holds start-up on} 2040 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 300 0 0 {name=MI1 L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 330 0 0 {name=l50 lab=kick}
C {lab_pin.sym} 2380 300 0 0 {name=l51 lab=x}
C {lab_pin.sym} 2420 270 0 0 {name=l52 lab=vstore}
C {lab_pin.sym} 2420 300 0 0 {name=l53 lab=vstore}
T {start-up inverter} 2440 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 300 0 0 {name=MI2 L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 270 0 0 {name=l54 lab=kick}
C {lab_pin.sym} 2780 300 0 0 {name=l55 lab=x}
C {lab_pin.sym} 2820 330 0 0 {name=l56 lab=gnd}
C {lab_pin.sym} 2820 300 0 0 {name=l57 lab=gnd}
T {start-up inverter} 2840 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 600 0 0 {name=MK L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l58 lab=pg}
C {lab_pin.sym} -20 600 0 0 {name=l59 lab=kick}
C {lab_pin.sym} 20 630 0 0 {name=l60 lab=gnd}
C {lab_pin.sym} 20 600 0 0 {name=l61 lab=gnd}
T {injects uA, lvt to fire early} 40 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 600 0 0 {name=MY L=4 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 630 0 0 {name=l62 lab=y}
C {lab_pin.sym} 380 600 0 0 {name=l63 lab=pg}
C {lab_pin.sym} 420 570 0 0 {name=l64 lab=vstore}
C {lab_pin.sym} 420 600 0 0 {name=l65 lab=vstore}
T {4x copy charges delay cap} 440 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 600 0 0 {name=MYR L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 570 0 0 {name=l66 lab=y}
C {lab_pin.sym} 780 600 0 0 {name=l67 lab=kick}
C {lab_pin.sym} 820 630 0 0 {name=l68 lab=gnd}
C {lab_pin.sym} 820 600 0 0 {name=l69 lab=gnd}
T {holds delay while start-up on} 840 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 600 0 0 {name=CY model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 570 0 0 {name=l70 lab=y}
C {lab_pin.sym} 1200 630 0 0 {name=l71 lab=gnd}
T {ready delay} 1240 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 600 0 0 {name=MR1 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 630 0 0 {name=l72 lab=yb}
C {lab_pin.sym} 1580 600 0 0 {name=l73 lab=y}
C {lab_pin.sym} 1620 570 0 0 {name=l74 lab=vstore}
C {lab_pin.sym} 1620 600 0 0 {name=l75 lab=vstore}
C {sky130_fd_pr/nfet_01v8.sym} 2000 600 0 0 {name=MR2 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 570 0 0 {name=l76 lab=yb}
C {lab_pin.sym} 1980 600 0 0 {name=l77 lab=y}
C {lab_pin.sym} 2020 630 0 0 {name=l78 lab=gnd}
C {lab_pin.sym} 2020 600 0 0 {name=l79 lab=gnd}
C {sky130_fd_pr/pfet_01v8.sym} 2400 600 0 0 {name=MR3 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 630 0 0 {name=l80 lab=ready}
C {lab_pin.sym} 2380 600 0 0 {name=l81 lab=yb}
C {lab_pin.sym} 2420 570 0 0 {name=l82 lab=vstore}
C {lab_pin.sym} 2420 600 0 0 {name=l83 lab=vstore}
T {ready driver} 2440 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 600 0 0 {name=MR4 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 570 0 0 {name=l84 lab=ready}
C {lab_pin.sym} 2780 600 0 0 {name=l85 lab=yb}
C {lab_pin.sym} 2820 630 0 0 {name=l86 lab=gnd}
C {lab_pin.sym} 2820 600 0 0 {name=l87 lab=gnd}
C {capa.sym} 0 900 0 0 {name=CW1 m=1 value=5f lvs_ignore=open}
C {lab_pin.sym} 0 870 0 0 {name=l88 lab=pg}
C {lab_pin.sym} 0 930 0 0 {name=l89 lab=gnd}
T {wire load} 40 840 0 0 0.2 0.2 {}
C {capa.sym} 400 900 0 0 {name=CW2 m=1 value=3f lvs_ignore=open}
C {lab_pin.sym} 400 870 0 0 {name=l90 lab=na}
C {lab_pin.sym} 400 930 0 0 {name=l91 lab=gnd}
C {capa.sym} 800 900 0 0 {name=CW3 m=1 value=5f lvs_ignore=open}
C {lab_pin.sym} 800 870 0 0 {name=l92 lab=ready}
C {lab_pin.sym} 800 930 0 0 {name=l93 lab=gnd}
C {iopin.sym} -600 -100 0 0 {name=p1 lab=vstore}
C {iopin.sym} -600 -80 0 0 {name=p2 lab=gnd}
C {iopin.sym} -600 -60 0 0 {name=p3 lab=ib_ref}
C {iopin.sym} -600 -40 0 0 {name=p4 lab=ib_clamp}
C {iopin.sym} -600 -20 0 0 {name=p5 lab=ib_mon}
C {iopin.sym} -600 0 0 0 {name=p6 lab=ready}
