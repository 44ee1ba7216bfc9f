v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {M1-M9 lvt W 1 L 3, one well each: nine equal drops put the tap at 2/9, tens of pA} 0 -120 0 0 0.2 0.2 {}
T {C1-C2 over C3-C9, 6x6 units (75 fF): same 2/9 ratio, so the tap follows fast edges. Smaller units let the pair's gate lift the tap, 7 % at ss_cold with 3x3} 0 200 0 0 0.2 0.2 {}
T {M10 W 1, M11 W 0.5, L 1: half of ib into the tail mirror, for idle draw, small gates so ib settles in 0.5 us} 0 660 0 0 0.2 0.2 {}
T {M12 lvt W 0.5 L 1: diode of the tail mirror, small gates so pbias follows a fast ramp} 380 660 0 0 0.2 0.2 {}
T {M14 lvt W 0.5 L 1: tail, half of ib, runs from 0.6 V. On from wake-up, so the tail climbs with the tap and M16 does not pull vref up when ready rises} 780 660 0 0 0.2 0.2 {}
T {M15, M16 lvt W 4 L 2: pair works from 1.0 V, area for offset} 980 660 0 0 0.2 0.2 {}
T {M17, M18 W 2 L 2: mirror load} 1380 660 0 0 0.2 0.2 {}
T {M19 W 60 L 0.15: 2.2 mA to 7.8 mA at 1.95 V, small gate swing in an overload} -60 960 0 0 0.2 0.2 {}
T {C10 6x6 (75 fF): Miller. Its current lifts the shunt gate against the tail ahead of the crossing, which holds the first approach at -10 dBm below 1.9 V} 180 960 0 0 0.2 0.2 {}
T {M20 W 0.42 L 1: tail boost once the shunt gate rises} 360 1000 0 0 0.2 0.2 {}
T {M22 lvt, M23, W 0.42 L 0.5: ready inverter, drives readyb from 0.4 V} 760 1000 0 0 0.2 0.2 {}
T {M24 W 1 L 0.15: shunt gate low until ready} 1160 960 0 0 0.2 0.2 {}
T {M21 W 20 L 0.15: tail boost while ov_gate is up, small gate so ov_gate follows C11. An lvt device leaks enough at ff_hot to fail clamp_idle} 560 960 0 0 0.2 0.2 {}
T {M25 W 10 L 0.15: slew-triggered shunt, no DC, small gate so ov_gate follows C11} -60 1260 0 0 0.2 0.2 {}
T {C11 11x11 (250 fF), R1 + R2 L 2400 (2.7 Mohm): RC 0.67 us holds a fast rise near 1.2 V/us. A longer bleed with a smaller C11 is slower once the poly's own load is counted} 180 1260 0 0 0.2 0.2 {}
T {C17 1x1, the least MIM: takes back 0.4 % of the lift that the pair couples onto the tap at start-up. More puts the fast ratio low at ff_hot} 1800 200 0 0 0.2 0.2 {}
T {wire loads, with R1 and R2 over field (0.14 fF/um) as C15 at their joint and C16 at ov_gate} 580 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=M1 L=3 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=gnd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=gnd}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=div1}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=div1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 0 0 0 {name=M2 L=3 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 30 0 0 {name=l5 lab=div1}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=div1}
C {lab_pin.sym} 220 -30 0 0 {name=l7 lab=tap}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=tap}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 0 0 0 {name=M3 L=3 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 30 0 0 {name=l9 lab=tap}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=tap}
C {lab_pin.sym} 420 -30 0 0 {name=l11 lab=div3}
C {lab_pin.sym} 420 0 0 0 {name=l12 lab=div3}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 0 0 0 {name=M4 L=3 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 30 0 0 {name=l13 lab=div3}
C {lab_pin.sym} 580 0 0 0 {name=l14 lab=div3}
C {lab_pin.sym} 620 -30 0 0 {name=l15 lab=div4}
C {lab_pin.sym} 620 0 0 0 {name=l16 lab=div4}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 0 0 0 {name=M5 L=3 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 30 0 0 {name=l17 lab=div4}
C {lab_pin.sym} 780 0 0 0 {name=l18 lab=div4}
C {lab_pin.sym} 820 -30 0 0 {name=l19 lab=div5}
C {lab_pin.sym} 820 0 0 0 {name=l20 lab=div5}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 0 0 0 {name=M6 L=3 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 30 0 0 {name=l21 lab=div5}
C {lab_pin.sym} 980 0 0 0 {name=l22 lab=div5}
C {lab_pin.sym} 1020 -30 0 0 {name=l23 lab=div6}
C {lab_pin.sym} 1020 0 0 0 {name=l24 lab=div6}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 0 0 0 {name=M7 L=3 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 30 0 0 {name=l25 lab=div6}
C {lab_pin.sym} 1180 0 0 0 {name=l26 lab=div6}
C {lab_pin.sym} 1220 -30 0 0 {name=l27 lab=div7}
C {lab_pin.sym} 1220 0 0 0 {name=l28 lab=div7}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 0 0 0 {name=M8 L=3 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 30 0 0 {name=l29 lab=div7}
C {lab_pin.sym} 1380 0 0 0 {name=l30 lab=div7}
C {lab_pin.sym} 1420 -30 0 0 {name=l31 lab=div8}
C {lab_pin.sym} 1420 0 0 0 {name=l32 lab=div8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 0 0 0 {name=M9 L=3 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 30 0 0 {name=l33 lab=div8}
C {lab_pin.sym} 1580 0 0 0 {name=l34 lab=div8}
C {lab_pin.sym} 1620 -30 0 0 {name=l35 lab=vstore}
C {lab_pin.sym} 1620 0 0 0 {name=l36 lab=vstore}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 300 0 0 {name=C1 model=cap_mim_m3_1 W=6 L=6 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 270 0 0 {name=l37 lab=tap}
C {lab_pin.sym} 0 330 0 0 {name=l38 lab=vstore}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 300 0 0 {name=C2 model=cap_mim_m3_1 W=6 L=6 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 270 0 0 {name=l39 lab=tap}
C {lab_pin.sym} 200 330 0 0 {name=l40 lab=vstore}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 300 0 0 {name=C3 model=cap_mim_m3_1 W=6 L=6 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 270 0 0 {name=l41 lab=tap}
C {lab_pin.sym} 400 330 0 0 {name=l42 lab=gnd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 300 0 0 {name=C4 model=cap_mim_m3_1 W=6 L=6 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 270 0 0 {name=l43 lab=tap}
C {lab_pin.sym} 600 330 0 0 {name=l44 lab=gnd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 300 0 0 {name=C5 model=cap_mim_m3_1 W=6 L=6 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 270 0 0 {name=l45 lab=tap}
C {lab_pin.sym} 800 330 0 0 {name=l46 lab=gnd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 300 0 0 {name=C6 model=cap_mim_m3_1 W=6 L=6 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 270 0 0 {name=l47 lab=tap}
C {lab_pin.sym} 1000 330 0 0 {name=l48 lab=gnd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 300 0 0 {name=C7 model=cap_mim_m3_1 W=6 L=6 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 270 0 0 {name=l49 lab=tap}
C {lab_pin.sym} 1200 330 0 0 {name=l50 lab=gnd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 300 0 0 {name=C8 model=cap_mim_m3_1 W=6 L=6 MF=1 spiceprefix=X}
C {lab_pin.sym} 1400 270 0 0 {name=l51 lab=tap}
C {lab_pin.sym} 1400 330 0 0 {name=l52 lab=gnd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 300 0 0 {name=C9 model=cap_mim_m3_1 W=6 L=6 MF=1 spiceprefix=X}
C {lab_pin.sym} 1600 270 0 0 {name=l53 lab=tap}
C {lab_pin.sym} 1600 330 0 0 {name=l54 lab=gnd}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=M10 L=1 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l55 lab=ib}
C {lab_pin.sym} -20 600 0 0 {name=l56 lab=ib}
C {lab_pin.sym} 20 630 0 0 {name=l57 lab=gnd}
C {lab_pin.sym} 20 600 0 0 {name=l58 lab=gnd}
C {sky130_fd_pr/nfet_01v8.sym} 200 600 0 0 {name=M11 L=1 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 570 0 0 {name=l59 lab=pbias}
C {lab_pin.sym} 180 600 0 0 {name=l60 lab=ib}
C {lab_pin.sym} 220 630 0 0 {name=l61 lab=gnd}
C {lab_pin.sym} 220 600 0 0 {name=l62 lab=gnd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 600 0 0 {name=M12 L=1 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 570 0 0 {name=l63 lab=vstore}
C {lab_pin.sym} 380 600 0 0 {name=l64 lab=pbias}
C {lab_pin.sym} 420 630 0 0 {name=l65 lab=pbias}
C {lab_pin.sym} 420 600 0 0 {name=l66 lab=vstore}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 600 0 0 {name=M14 L=1 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 570 0 0 {name=l71 lab=vstore}
C {lab_pin.sym} 780 600 0 0 {name=l72 lab=pbias}
C {lab_pin.sym} 820 630 0 0 {name=l73 lab=tail}
C {lab_pin.sym} 820 600 0 0 {name=l74 lab=vstore}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 600 0 0 {name=M15 L=2 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 570 0 0 {name=l75 lab=tail}
C {lab_pin.sym} 980 600 0 0 {name=l76 lab=tap}
C {lab_pin.sym} 1020 630 0 0 {name=l77 lab=mirror}
C {lab_pin.sym} 1020 600 0 0 {name=l78 lab=tail}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 600 0 0 {name=M16 L=2 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 570 0 0 {name=l79 lab=tail}
C {lab_pin.sym} 1180 600 0 0 {name=l80 lab=vref}
C {lab_pin.sym} 1220 630 0 0 {name=l81 lab=shunt_gate}
C {lab_pin.sym} 1220 600 0 0 {name=l82 lab=tail}
C {sky130_fd_pr/nfet_01v8.sym} 1400 600 0 0 {name=M17 L=2 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 570 0 0 {name=l83 lab=mirror}
C {lab_pin.sym} 1380 600 0 0 {name=l84 lab=mirror}
C {lab_pin.sym} 1420 630 0 0 {name=l85 lab=gnd}
C {lab_pin.sym} 1420 600 0 0 {name=l86 lab=gnd}
C {sky130_fd_pr/nfet_01v8.sym} 1600 600 0 0 {name=M18 L=2 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 570 0 0 {name=l87 lab=shunt_gate}
C {lab_pin.sym} 1580 600 0 0 {name=l88 lab=mirror}
C {lab_pin.sym} 1620 630 0 0 {name=l89 lab=gnd}
C {lab_pin.sym} 1620 600 0 0 {name=l90 lab=gnd}
C {sky130_fd_pr/nfet_01v8.sym} 0 900 0 0 {name=M19 L=0.15 W=60 nf=1 mult=1 ad=17.4 as=17.4 pd=120.58 ps=120.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 870 0 0 {name=l91 lab=vstore}
C {lab_pin.sym} -20 900 0 0 {name=l92 lab=shunt_gate}
C {lab_pin.sym} 20 930 0 0 {name=l93 lab=gnd}
C {lab_pin.sym} 20 900 0 0 {name=l94 lab=gnd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 900 0 0 {name=C10 model=cap_mim_m3_1 W=6 L=6 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 870 0 0 {name=l95 lab=shunt_gate}
C {lab_pin.sym} 200 930 0 0 {name=l96 lab=vstore}
C {sky130_fd_pr/nfet_01v8.sym} 400 900 0 0 {name=M20 L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 870 0 0 {name=l97 lab=pbias}
C {lab_pin.sym} 380 900 0 0 {name=l98 lab=shunt_gate}
C {lab_pin.sym} 420 930 0 0 {name=l99 lab=gnd}
C {lab_pin.sym} 420 900 0 0 {name=l100 lab=gnd}
C {sky130_fd_pr/nfet_01v8.sym} 600 900 0 0 {name=M21 L=0.15 W=20 nf=1 mult=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 870 0 0 {name=l101 lab=pbias}
C {lab_pin.sym} 580 900 0 0 {name=l102 lab=ov_gate}
C {lab_pin.sym} 620 930 0 0 {name=l103 lab=gnd}
C {lab_pin.sym} 620 900 0 0 {name=l104 lab=gnd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 900 0 0 {name=M22 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 870 0 0 {name=l105 lab=vstore}
C {lab_pin.sym} 780 900 0 0 {name=l106 lab=ready}
C {lab_pin.sym} 820 930 0 0 {name=l107 lab=readyb}
C {lab_pin.sym} 820 900 0 0 {name=l108 lab=vstore}
C {sky130_fd_pr/nfet_01v8.sym} 1000 900 0 0 {name=M23 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 870 0 0 {name=l109 lab=readyb}
C {lab_pin.sym} 980 900 0 0 {name=l110 lab=ready}
C {lab_pin.sym} 1020 930 0 0 {name=l111 lab=gnd}
C {lab_pin.sym} 1020 900 0 0 {name=l112 lab=gnd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 900 0 0 {name=M24 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 870 0 0 {name=l113 lab=shunt_gate}
C {lab_pin.sym} 1180 900 0 0 {name=l114 lab=readyb}
C {lab_pin.sym} 1220 930 0 0 {name=l115 lab=gnd}
C {lab_pin.sym} 1220 900 0 0 {name=l116 lab=gnd}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=M25 L=0.15 W=10 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l117 lab=vstore}
C {lab_pin.sym} -20 1200 0 0 {name=l118 lab=ov_gate}
C {lab_pin.sym} 20 1230 0 0 {name=l119 lab=gnd}
C {lab_pin.sym} 20 1200 0 0 {name=l120 lab=gnd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 1200 0 0 {name=C11 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 1170 0 0 {name=l121 lab=ov_gate}
C {lab_pin.sym} 200 1230 0 0 {name=l122 lab=vstore}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 1200 0 0 {name=R1 L=1200 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 400 1170 0 0 {name=l123 lab=ov_gate}
C {lab_pin.sym} 400 1230 0 0 {name=l124 lab=bleed}
C {lab_pin.sym} 380 1200 0 0 {name=l125 lab=gnd}
C {capa.sym} 600 1200 0 0 {name=C12 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 600 1170 0 0 {name=l126 lab=shunt_gate}
C {lab_pin.sym} 600 1230 0 0 {name=l127 lab=gnd}
C {capa.sym} 700 1200 0 0 {name=C13 m=1 value=1f lvs_ignore=open}
C {lab_pin.sym} 700 1170 0 0 {name=l128 lab=tap}
C {lab_pin.sym} 700 1230 0 0 {name=l129 lab=gnd}
C {capa.sym} 800 1200 0 0 {name=C14 m=1 value=2f lvs_ignore=open}
C {lab_pin.sym} 800 1170 0 0 {name=l130 lab=ov_gate}
C {lab_pin.sym} 800 1230 0 0 {name=l131 lab=gnd}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 1400 0 0 {name=R2 L=1200 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 400 1370 0 0 {name=l132 lab=bleed}
C {lab_pin.sym} 400 1430 0 0 {name=l133 lab=gnd}
C {lab_pin.sym} 380 1400 0 0 {name=l134 lab=gnd}
C {capa.sym} 900 1200 0 0 {name=C15 m=1 value=165f lvs_ignore=open}
C {lab_pin.sym} 900 1170 0 0 {name=l135 lab=bleed}
C {lab_pin.sym} 900 1230 0 0 {name=l136 lab=gnd}
C {capa.sym} 1000 1200 0 0 {name=C16 m=1 value=82f lvs_ignore=open}
C {lab_pin.sym} 1000 1170 0 0 {name=l137 lab=ov_gate}
C {lab_pin.sym} 1000 1230 0 0 {name=l138 lab=gnd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 300 0 0 {name=C17 model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
C {lab_pin.sym} 1800 270 0 0 {name=l139 lab=tap}
C {lab_pin.sym} 1800 330 0 0 {name=l140 lab=gnd}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=vstore}
C {iopin.sym} -400 -180 0 0 {name=p2 lab=gnd}
C {iopin.sym} -400 -160 0 0 {name=p3 lab=ib}
C {iopin.sym} -400 -140 0 0 {name=p4 lab=vref}
C {iopin.sym} -400 -120 0 0 {name=p5 lab=ready}
