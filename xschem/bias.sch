v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Typed out by xschem/bias.py, edit that script} -600 -200 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MP1 L=2 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=pg}
C {lab_pin.sym} 20 0 0 0 {name=l2 lab=vstore}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=vstore}
C {lab_pin.sym} 20 30 0 0 {name=l4 lab=na}
T {core mirror} 40 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 0 0 0 {name=MP2 L=2 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 380 0 0 0 {name=l5 lab=pg}
C {lab_pin.sym} 420 0 0 0 {name=l6 lab=vstore}
C {lab_pin.sym} 420 -30 0 0 {name=l7 lab=vstore}
C {lab_pin.sym} 420 30 0 0 {name=l8 lab=pg}
T {core mirror diode} 440 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MN1 L=1 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 0 0 0 {name=l9 lab=na}
C {lab_pin.sym} 820 0 0 0 {name=l10 lab=gnd}
C {lab_pin.sym} 820 -30 0 0 {name=l11 lab=na}
C {lab_pin.sym} 820 30 0 0 {name=l12 lab=gnd}
T {unit device} 840 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1200 0 0 0 {name=MC L=0.8 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 1180 0 0 0 {name=l13 lab=na}
C {lab_pin.sym} 1220 0 0 0 {name=l14 lab=gnd}
C {lab_pin.sym} 1220 -30 0 0 {name=l15 lab=pg}
C {lab_pin.sym} 1220 30 0 0 {name=l16 lab=dn}
T {native cascode, holds MN2 drain near na whatever vstore does} 1240 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=MN2 L=1 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 0 0 0 {name=l17 lab=na}
C {lab_pin.sym} 1620 0 0 0 {name=l18 lab=gnd}
C {lab_pin.sym} 1620 -30 0 0 {name=l19 lab=dn}
C {lab_pin.sym} 1620 30 0 0 {name=l20 lab=sr}
T {K = 4, 47 mV of ln K keeps the core alive under mismatch} 1640 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2000 0 0 0 {name=R1 L=2000 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2000 -30 0 0 {name=l21 lab=sr}
C {lab_pin.sym} 2000 30 0 0 {name=l22 lab=r1}
C {lab_pin.sym} 1980 0 0 0 {name=l23 lab=gnd}
T {2 x 2000 um, short for a small RC} 2040 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2400 0 0 0 {name=R2 L=2000 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2400 -30 0 0 {name=l24 lab=r1}
C {lab_pin.sym} 2400 30 0 0 {name=l25 lab=gnd}
C {lab_pin.sym} 2380 0 0 0 {name=l26 lab=gnd}
T {second segment} 2440 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 300 0 0 {name=MO1 L=2 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 300 0 0 {name=l27 lab=pg}
C {lab_pin.sym} 20 300 0 0 {name=l28 lab=vstore}
C {lab_pin.sym} 20 270 0 0 {name=l29 lab=vstore}
C {lab_pin.sym} 20 330 0 0 {name=l30 lab=ib_ref}
T {ib_ref output, 1:1} 40 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 300 0 0 {name=MO2 L=4 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 380 300 0 0 {name=l31 lab=pg}
C {lab_pin.sym} 420 300 0 0 {name=l32 lab=vstore}
C {lab_pin.sym} 420 270 0 0 {name=l33 lab=vstore}
C {lab_pin.sym} 420 330 0 0 {name=l34 lab=ib_clamp}
T {ib_clamp output, about 1:2} 440 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 300 0 0 {name=MO3 L=4 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 780 300 0 0 {name=l35 lab=pg}
C {lab_pin.sym} 820 300 0 0 {name=l36 lab=vstore}
C {lab_pin.sym} 820 270 0 0 {name=l37 lab=vstore}
C {lab_pin.sym} 820 330 0 0 {name=l38 lab=ib_mon}
T {ib_mon output, about 1:2} 840 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 300 0 0 {name=MSP L=8 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1180 300 0 0 {name=l39 lab=pg}
C {lab_pin.sym} 1220 300 0 0 {name=l40 lab=vstore}
C {lab_pin.sym} 1220 270 0 0 {name=l41 lab=vstore}
C {lab_pin.sym} 1220 330 0 0 {name=l42 lab=z}
T {PMOS side copy, about 1/4} 1240 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 300 0 0 {name=MSN L=1 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 300 0 0 {name=l43 lab=na}
C {lab_pin.sym} 1620 300 0 0 {name=l44 lab=gnd}
C {lab_pin.sym} 1620 270 0 0 {name=l45 lab=z}
C {lab_pin.sym} 1620 330 0 0 {name=l46 lab=gnd}
T {NMOS side copy, 2x, wins once na is up} 1640 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 300 0 0 {name=MI1 L=4 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1980 300 0 0 {name=l47 lab=z}
C {lab_pin.sym} 2020 300 0 0 {name=l48 lab=vstore}
C {lab_pin.sym} 2020 270 0 0 {name=l49 lab=vstore}
C {lab_pin.sym} 2020 330 0 0 {name=l50 lab=zb}
T {weak pull-up, low trip point} 2040 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 300 0 0 {name=MI2 L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2380 300 0 0 {name=l51 lab=z}
C {lab_pin.sym} 2420 300 0 0 {name=l52 lab=gnd}
C {lab_pin.sym} 2420 270 0 0 {name=l53 lab=zb}
C {lab_pin.sym} 2420 330 0 0 {name=l54 lab=gnd}
T {lvt for a low trip point at ss_cold} 2440 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=MI3 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 600 0 0 {name=l55 lab=zb}
C {lab_pin.sym} 20 600 0 0 {name=l56 lab=vstore}
C {lab_pin.sym} 20 570 0 0 {name=l57 lab=vstore}
C {lab_pin.sym} 20 630 0 0 {name=l58 lab=kick}
T {kick buffer} 40 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 600 0 0 {name=MI4 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 600 0 0 {name=l59 lab=zb}
C {lab_pin.sym} 420 600 0 0 {name=l60 lab=gnd}
C {lab_pin.sym} 420 570 0 0 {name=l61 lab=kick}
C {lab_pin.sym} 420 630 0 0 {name=l62 lab=gnd}
T {kick buffer} 440 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 600 0 0 {name=MK L=8 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 780 600 0 0 {name=l63 lab=zb}
C {lab_pin.sym} 820 600 0 0 {name=l64 lab=vstore}
C {lab_pin.sym} 820 570 0 0 {name=l65 lab=vstore}
C {lab_pin.sym} 820 630 0 0 {name=l66 lab=na}
T {injects into na, long L limits overshoot} 840 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 600 0 0 {name=MKP L=16 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 600 0 0 {name=l67 lab=kick}
C {lab_pin.sym} 1220 600 0 0 {name=l68 lab=gnd}
C {lab_pin.sym} 1220 570 0 0 {name=l69 lab=pg}
C {lab_pin.sym} 1220 630 0 0 {name=l70 lab=gnd}
T {pulls the mirror gates down while kick is high, long L bounds it} 1240 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 600 0 0 {name=MKS L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 600 0 0 {name=l71 lab=kick}
C {lab_pin.sym} 1620 600 0 0 {name=l72 lab=gnd}
C {lab_pin.sym} 1620 570 0 0 {name=l73 lab=sr}
C {lab_pin.sym} 1620 630 0 0 {name=l74 lab=gnd}
T {holds the resistor top at gnd during the kick, so its capacitance is not charged} 1640 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 600 0 0 {name=MKR L=8 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1980 600 0 0 {name=l75 lab=zb}
C {lab_pin.sym} 2020 600 0 0 {name=l76 lab=vstore}
C {lab_pin.sym} 2020 570 0 0 {name=l77 lab=vstore}
C {lab_pin.sym} 2020 630 0 0 {name=l78 lab=ib_ref}
T {precharges the vref input diode} 2040 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 600 0 0 {name=MUP L=16 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2380 600 0 0 {name=l79 lab=pg}
C {lab_pin.sym} 2420 600 0 0 {name=l80 lab=vstore}
C {lab_pin.sym} 2420 570 0 0 {name=l81 lab=vstore}
C {lab_pin.sym} 2420 630 0 0 {name=l82 lab=stb}
T {weak copy, about 1/8} 2440 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 900 0 0 {name=MUN L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 900 0 0 {name=l83 lab=na}
C {lab_pin.sym} 20 900 0 0 {name=l84 lab=gnd}
C {lab_pin.sym} 20 870 0 0 {name=l85 lab=stb}
C {lab_pin.sym} 20 930 0 0 {name=l86 lab=un}
T {NMOS copy, about 2 units, wins once the core runs} 40 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 900 0 0 {name=MUV L=0.5 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 900 0 0 {name=l87 lab=lv}
C {lab_pin.sym} 420 900 0 0 {name=l88 lab=gnd}
C {lab_pin.sym} 420 870 0 0 {name=l89 lab=un}
C {lab_pin.sym} 420 930 0 0 {name=l90 lab=gnd}
T {supply level gate} 440 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 900 0 0 {name=MLV1 L=1 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 780 900 0 0 {name=l91 lab=lv}
C {lab_pin.sym} 820 900 0 0 {name=l92 lab=vstore}
C {lab_pin.sym} 820 870 0 0 {name=l93 lab=vstore}
C {lab_pin.sym} 820 930 0 0 {name=l94 lab=lv}
T {lv sits one lvt Vsg under vstore, wide for a small Vsg} 840 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 900 0 0 {name=MLV2 L=4 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 900 0 0 {name=l95 lab=na}
C {lab_pin.sym} 1220 900 0 0 {name=l96 lab=gnd}
C {lab_pin.sym} 1220 870 0 0 {name=l97 lab=lv}
C {lab_pin.sym} 1220 930 0 0 {name=l98 lab=gnd}
T {about 0.1 unit through MLV1} 1240 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 900 0 0 {name=CSTB model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 1600 870 0 0 {name=l99 lab=vstore}
C {lab_pin.sym} 1600 930 0 0 {name=l100 lab=stb}
T {holds stb high on a fast power-up} 1640 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 900 0 0 {name=MYC L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1980 900 0 0 {name=l101 lab=pg}
C {lab_pin.sym} 2020 900 0 0 {name=l102 lab=vstore}
C {lab_pin.sym} 2020 870 0 0 {name=l103 lab=vstore}
C {lab_pin.sym} 2020 930 0 0 {name=l104 lab=yc}
T {about two units, small gate on pg} 2040 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 900 0 0 {name=MYS L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2380 900 0 0 {name=l105 lab=zb}
C {lab_pin.sym} 2420 900 0 0 {name=l106 lab=gnd}
C {lab_pin.sym} 2420 870 0 0 {name=l107 lab=y}
C {lab_pin.sym} 2420 930 0 0 {name=l108 lab=yc}
T {off while zb is low, so the delay starts at the end of the kick} 2440 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=MYR L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 1200 0 0 {name=l109 lab=kick}
C {lab_pin.sym} 20 1200 0 0 {name=l110 lab=gnd}
C {lab_pin.sym} 20 1170 0 0 {name=l111 lab=y}
C {lab_pin.sym} 20 1230 0 0 {name=l112 lab=gnd}
T {clears the delay while kick is high} 40 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 1200 0 0 {name=MYL L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 380 1200 0 0 {name=l113 lab=stb}
C {lab_pin.sym} 420 1200 0 0 {name=l114 lab=gnd}
C {lab_pin.sym} 420 1170 0 0 {name=l115 lab=y}
C {lab_pin.sym} 420 1230 0 0 {name=l116 lab=gnd}
T {holds y low until the core runs} 440 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 1200 0 0 {name=MR1 L=2 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 780 1200 0 0 {name=l117 lab=y}
C {lab_pin.sym} 820 1200 0 0 {name=l118 lab=vstore}
C {lab_pin.sym} 820 1170 0 0 {name=l119 lab=vstore}
C {lab_pin.sym} 820 1230 0 0 {name=l120 lab=yb}
T {ready inverter, weak pull-up for a trip point under vstore/2} 840 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 1200 0 0 {name=MR2 L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1180 1200 0 0 {name=l121 lab=y}
C {lab_pin.sym} 1220 1200 0 0 {name=l122 lab=gnd}
C {lab_pin.sym} 1220 1170 0 0 {name=l123 lab=yb}
C {lab_pin.sym} 1220 1230 0 0 {name=l124 lab=gnd}
T {ready inverter} 1240 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 1200 0 0 {name=MRL L=4 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1580 1200 0 0 {name=l125 lab=yb}
C {lab_pin.sym} 1620 1200 0 0 {name=l126 lab=vstore}
C {lab_pin.sym} 1620 1170 0 0 {name=l127 lab=vstore}
C {lab_pin.sym} 1620 1230 0 0 {name=l128 lab=y}
T {latches y high once ready, weaker than MYR and MYL} 1640 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1200 0 0 {name=MR3 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1980 1200 0 0 {name=l129 lab=yb}
C {lab_pin.sym} 2020 1200 0 0 {name=l130 lab=vstore}
C {lab_pin.sym} 2020 1170 0 0 {name=l131 lab=vstore}
C {lab_pin.sym} 2020 1230 0 0 {name=l132 lab=ready}
T {ready driver} 2040 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 1200 0 0 {name=MR4 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2380 1200 0 0 {name=l133 lab=yb}
C {lab_pin.sym} 2420 1200 0 0 {name=l134 lab=gnd}
C {lab_pin.sym} 2420 1170 0 0 {name=l135 lab=ready}
C {lab_pin.sym} 2420 1230 0 0 {name=l136 lab=gnd}
T {ready driver, lvt so ready is held low at low vstore} 2440 1140 0 0 0.2 0.2 {}
C {capa.sym} 0 1500 0 0 {name=CW1 m=1 value=5f lvs_ignore=open}
C {lab_pin.sym} 0 1470 0 0 {name=l137 lab=pg}
C {lab_pin.sym} 0 1530 0 0 {name=l138 lab=vstore}
T {wire load, PMOS line referenced to vstore} 40 1440 0 0 0.2 0.2 {}
C {capa.sym} 400 1500 0 0 {name=CW2 m=1 value=3f lvs_ignore=open}
C {lab_pin.sym} 400 1470 0 0 {name=l139 lab=na}
C {lab_pin.sym} 400 1530 0 0 {name=l140 lab=gnd}
T {wire load} 440 1440 0 0 0.2 0.2 {}
C {capa.sym} 800 1500 0 0 {name=CW3 m=1 value=5f lvs_ignore=open}
C {lab_pin.sym} 800 1470 0 0 {name=l141 lab=ready}
C {lab_pin.sym} 800 1530 0 0 {name=l142 lab=gnd}
T {wire load} 840 1440 0 0 0.2 0.2 {}
C {capa.sym} 1200 1500 0 0 {name=CW4 m=1 value=3f lvs_ignore=open}
C {lab_pin.sym} 1200 1470 0 0 {name=l143 lab=y}
C {lab_pin.sym} 1200 1530 0 0 {name=l144 lab=gnd}
T {wire load} 1240 1440 0 0 0.2 0.2 {}
C {capa.sym} 1600 1500 0 0 {name=CW5 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 1600 1470 0 0 {name=l145 lab=yb}
C {lab_pin.sym} 1600 1530 0 0 {name=l146 lab=gnd}
T {wire load} 1640 1440 0 0 0.2 0.2 {}
C {iopin.sym} -600 -100 0 0 {name=p1 lab=vstore}
C {iopin.sym} -600 -80 0 0 {name=p2 lab=gnd}
C {iopin.sym} -600 -60 0 0 {name=p3 lab=ib_ref}
C {iopin.sym} -600 -40 0 0 {name=p4 lab=ib_clamp}
C {iopin.sym} -600 -20 0 0 {name=p5 lab=ib_mon}
C {iopin.sym} -600 0 0 0 {name=p6 lab=ready}
