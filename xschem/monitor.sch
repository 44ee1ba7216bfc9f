v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Typed out by xschem/monitor.py, edit that script} -600 -200 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MD1 L=2 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=gnd}
C {lab_pin.sym} 20 0 0 0 {name=l2 lab=d1}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=d1}
C {lab_pin.sym} 20 30 0 0 {name=l4 lab=gnd}
T {divider diode, own n-well, 16 um2 for matching} 40 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 0 0 0 {name=MD2 L=2 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 380 0 0 0 {name=l5 lab=d1}
C {lab_pin.sym} 420 0 0 0 {name=l6 lab=d2}
C {lab_pin.sym} 420 -30 0 0 {name=l7 lab=d2}
C {lab_pin.sym} 420 30 0 0 {name=l8 lab=d1}
T {as MD1} 440 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 0 0 0 {name=MD3 L=2 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 780 0 0 0 {name=l9 lab=d2}
C {lab_pin.sym} 820 0 0 0 {name=l10 lab=d3}
C {lab_pin.sym} 820 -30 0 0 {name=l11 lab=d3}
C {lab_pin.sym} 820 30 0 0 {name=l12 lab=d2}
T {as MD1} 840 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 0 0 0 {name=MD4 L=2 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1180 0 0 0 {name=l13 lab=d3}
C {lab_pin.sym} 1220 0 0 0 {name=l14 lab=d4}
C {lab_pin.sym} 1220 -30 0 0 {name=l15 lab=d4}
C {lab_pin.sym} 1220 30 0 0 {name=l16 lab=d3}
T {as MD1} 1240 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 0 0 0 {name=MD5 L=2 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1580 0 0 0 {name=l17 lab=d4}
C {lab_pin.sym} 1620 0 0 0 {name=l18 lab=d5}
C {lab_pin.sym} 1620 -30 0 0 {name=l19 lab=d5}
C {lab_pin.sym} 1620 30 0 0 {name=l20 lab=d4}
T {as MD1} 1640 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 0 0 0 {name=MD6 L=2 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1980 0 0 0 {name=l21 lab=d5}
C {lab_pin.sym} 2020 0 0 0 {name=l22 lab=d6}
C {lab_pin.sym} 2020 -30 0 0 {name=l23 lab=d6}
C {lab_pin.sym} 2020 30 0 0 {name=l24 lab=d5}
T {as MD1} 2040 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 0 0 0 {name=MD7 L=2 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2380 0 0 0 {name=l25 lab=d6}
C {lab_pin.sym} 2420 0 0 0 {name=l26 lab=inp}
C {lab_pin.sym} 2420 -30 0 0 {name=l27 lab=inp}
C {lab_pin.sym} 2420 30 0 0 {name=l28 lab=d6}
T {as MD1} 2440 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2800 0 0 0 {name=MD8 L=2 W=8.7 nf=1 mult=1 ad=2.523 as=2.523 pd=17.98 ps=17.98 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2780 0 0 0 {name=l29 lab=inp}
C {lab_pin.sym} 2820 0 0 0 {name=l30 lab=d8}
C {lab_pin.sym} 2820 -30 0 0 {name=l31 lab=d8}
C {lab_pin.sym} 2820 30 0 0 {name=l32 lab=inp}
T {9 % wider above the tap, lowers Ua by about 3 %} 2840 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3200 0 0 0 {name=MD9 L=2 W=8.7 nf=1 mult=1 ad=2.523 as=2.523 pd=17.98 ps=17.98 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3180 0 0 0 {name=l33 lab=d8}
C {lab_pin.sym} 3220 0 0 0 {name=l34 lab=d9}
C {lab_pin.sym} 3220 -30 0 0 {name=l35 lab=d9}
C {lab_pin.sym} 3220 30 0 0 {name=l36 lab=d8}
T {as MD8} 3240 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3600 0 0 0 {name=MD10 L=2 W=8.7 nf=1 mult=1 ad=2.523 as=2.523 pd=17.98 ps=17.98 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3580 0 0 0 {name=l37 lab=d9}
C {lab_pin.sym} 3620 0 0 0 {name=l38 lab=d10}
C {lab_pin.sym} 3620 -30 0 0 {name=l39 lab=d10}
C {lab_pin.sym} 3620 30 0 0 {name=l40 lab=d9}
T {as MD8} 3640 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 300 0 0 {name=MD11 L=2 W=8.7 nf=1 mult=1 ad=2.523 as=2.523 pd=17.98 ps=17.98 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 300 0 0 {name=l41 lab=d10}
C {lab_pin.sym} 20 300 0 0 {name=l42 lab=d11}
C {lab_pin.sym} 20 270 0 0 {name=l43 lab=d11}
C {lab_pin.sym} 20 330 0 0 {name=l44 lab=d10}
T {as MD8} 40 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 300 0 0 {name=MD12 L=2 W=8.7 nf=1 mult=1 ad=2.523 as=2.523 pd=17.98 ps=17.98 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 380 300 0 0 {name=l45 lab=d11}
C {lab_pin.sym} 420 300 0 0 {name=l46 lab=d12}
C {lab_pin.sym} 420 270 0 0 {name=l47 lab=d12}
C {lab_pin.sym} 420 330 0 0 {name=l48 lab=d11}
T {as MD8} 440 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 300 0 0 {name=MD13 L=2 W=8.7 nf=1 mult=1 ad=2.523 as=2.523 pd=17.98 ps=17.98 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 780 300 0 0 {name=l49 lab=d12}
C {lab_pin.sym} 820 300 0 0 {name=l50 lab=d13}
C {lab_pin.sym} 820 270 0 0 {name=l51 lab=d13}
C {lab_pin.sym} 820 330 0 0 {name=l52 lab=d12}
T {as MD8} 840 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 300 0 0 {name=MD14 L=2 W=8.7 nf=1 mult=1 ad=2.523 as=2.523 pd=17.98 ps=17.98 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1180 300 0 0 {name=l53 lab=d13}
C {lab_pin.sym} 1220 300 0 0 {name=l54 lab=d14}
C {lab_pin.sym} 1220 270 0 0 {name=l55 lab=d14}
C {lab_pin.sym} 1220 330 0 0 {name=l56 lab=d13}
T {as MD8} 1240 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 300 0 0 {name=MD15 L=2 W=8.7 nf=1 mult=1 ad=2.523 as=2.523 pd=17.98 ps=17.98 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1580 300 0 0 {name=l57 lab=d14}
C {lab_pin.sym} 1620 300 0 0 {name=l58 lab=d15}
C {lab_pin.sym} 1620 270 0 0 {name=l59 lab=d15}
C {lab_pin.sym} 1620 330 0 0 {name=l60 lab=d14}
T {as MD8} 1640 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 300 0 0 {name=MD16 L=2 W=8.7 nf=1 mult=1 ad=2.523 as=2.523 pd=17.98 ps=17.98 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1980 300 0 0 {name=l61 lab=d15}
C {lab_pin.sym} 2020 300 0 0 {name=l62 lab=d16}
C {lab_pin.sym} 2020 270 0 0 {name=l63 lab=d16}
C {lab_pin.sym} 2020 330 0 0 {name=l64 lab=d15}
T {as MD8} 2040 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 300 0 0 {name=MD17 L=2 W=8.7 nf=1 mult=1 ad=2.523 as=2.523 pd=17.98 ps=17.98 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2380 300 0 0 {name=l65 lab=d16}
C {lab_pin.sym} 2420 300 0 0 {name=l66 lab=d17}
C {lab_pin.sym} 2420 270 0 0 {name=l67 lab=d17}
C {lab_pin.sym} 2420 330 0 0 {name=l68 lab=d16}
T {as MD8} 2440 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2800 300 0 0 {name=MD18 L=2 W=8.7 nf=1 mult=1 ad=2.523 as=2.523 pd=17.98 ps=17.98 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2780 300 0 0 {name=l69 lab=d17}
C {lab_pin.sym} 2820 300 0 0 {name=l70 lab=d18}
C {lab_pin.sym} 2820 270 0 0 {name=l71 lab=d18}
C {lab_pin.sym} 2820 330 0 0 {name=l72 lab=d17}
T {as MD8} 2840 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3200 300 0 0 {name=MD19 L=2 W=8.7 nf=1 mult=1 ad=2.523 as=2.523 pd=17.98 ps=17.98 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3180 300 0 0 {name=l73 lab=d18}
C {lab_pin.sym} 3220 300 0 0 {name=l74 lab=d19}
C {lab_pin.sym} 3220 270 0 0 {name=l75 lab=d19}
C {lab_pin.sym} 3220 330 0 0 {name=l76 lab=d18}
T {as MD8} 3240 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3600 300 0 0 {name=MD20 L=2 W=8.7 nf=1 mult=1 ad=2.523 as=2.523 pd=17.98 ps=17.98 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3580 300 0 0 {name=l77 lab=d19}
C {lab_pin.sym} 3620 300 0 0 {name=l78 lab=d20}
C {lab_pin.sym} 3620 270 0 0 {name=l79 lab=d20}
C {lab_pin.sym} 3620 330 0 0 {name=l80 lab=d19}
T {as MD8} 3640 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 600 0 0 {name=MD21 L=2 W=8.7 nf=1 mult=1 ad=2.523 as=2.523 pd=17.98 ps=17.98 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 600 0 0 {name=l81 lab=d20}
C {lab_pin.sym} 20 600 0 0 {name=l82 lab=d21}
C {lab_pin.sym} 20 570 0 0 {name=l83 lab=d21}
C {lab_pin.sym} 20 630 0 0 {name=l84 lab=d20}
T {as MD8} 40 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 600 0 0 {name=MD22 L=2 W=8.7 nf=1 mult=1 ad=2.523 as=2.523 pd=17.98 ps=17.98 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 380 600 0 0 {name=l85 lab=d21}
C {lab_pin.sym} 420 600 0 0 {name=l86 lab=d22}
C {lab_pin.sym} 420 570 0 0 {name=l87 lab=d22}
C {lab_pin.sym} 420 630 0 0 {name=l88 lab=d21}
T {as MD8} 440 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 600 0 0 {name=MD23 L=2 W=8.7 nf=1 mult=1 ad=2.523 as=2.523 pd=17.98 ps=17.98 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 780 600 0 0 {name=l89 lab=d22}
C {lab_pin.sym} 820 600 0 0 {name=l90 lab=d23}
C {lab_pin.sym} 820 570 0 0 {name=l91 lab=d23}
C {lab_pin.sym} 820 630 0 0 {name=l92 lab=d22}
T {as MD8} 840 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 600 0 0 {name=MD24 L=2 W=8.7 nf=1 mult=1 ad=2.523 as=2.523 pd=17.98 ps=17.98 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1180 600 0 0 {name=l93 lab=d23}
C {lab_pin.sym} 1220 600 0 0 {name=l94 lab=d24}
C {lab_pin.sym} 1220 570 0 0 {name=l95 lab=d24}
C {lab_pin.sym} 1220 630 0 0 {name=l96 lab=d23}
T {as MD8} 1240 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 600 0 0 {name=MD25 L=2 W=8.7 nf=1 mult=1 ad=2.523 as=2.523 pd=17.98 ps=17.98 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1580 600 0 0 {name=l97 lab=d24}
C {lab_pin.sym} 1620 600 0 0 {name=l98 lab=top}
C {lab_pin.sym} 1620 570 0 0 {name=l99 lab=top}
C {lab_pin.sym} 1620 630 0 0 {name=l100 lab=d24}
T {as MD8} 1640 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 600 0 0 {name=MD26 L=2 W=8.7 nf=1 mult=1 ad=2.523 as=2.523 pd=17.98 ps=17.98 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1980 600 0 0 {name=l101 lab=top}
C {lab_pin.sym} 2020 600 0 0 {name=l102 lab=d26}
C {lab_pin.sym} 2020 570 0 0 {name=l103 lab=d26}
C {lab_pin.sym} 2020 630 0 0 {name=l104 lab=top}
T {as MD8} 2040 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 600 0 0 {name=MD27 L=2 W=8.7 nf=1 mult=1 ad=2.523 as=2.523 pd=17.98 ps=17.98 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2380 600 0 0 {name=l105 lab=d26}
C {lab_pin.sym} 2420 600 0 0 {name=l106 lab=d27}
C {lab_pin.sym} 2420 570 0 0 {name=l107 lab=d27}
C {lab_pin.sym} 2420 630 0 0 {name=l108 lab=d26}
T {as MD8} 2440 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2800 600 0 0 {name=MD28 L=2 W=8.7 nf=1 mult=1 ad=2.523 as=2.523 pd=17.98 ps=17.98 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2780 600 0 0 {name=l109 lab=d27}
C {lab_pin.sym} 2820 600 0 0 {name=l110 lab=vstore}
C {lab_pin.sym} 2820 570 0 0 {name=l111 lab=vstore}
C {lab_pin.sym} 2820 630 0 0 {name=l112 lab=d27}
T {as MD8} 2840 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3200 600 0 0 {name=C1 model=cap_mim_m3_1 W=14.2 L=14.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 3200 570 0 0 {name=l113 lab=inp}
C {lab_pin.sym} 3200 630 0 0 {name=l114 lab=gnd}
T {MIM divider, 20.16 of 28 units} 3240 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3600 600 0 0 {name=C2 model=cap_mim_m3_1 W=8.37 L=8.37 MF=1 spiceprefix=X}
C {lab_pin.sym} 3600 570 0 0 {name=l115 lab=vstore}
C {lab_pin.sym} 3600 630 0 0 {name=l116 lab=inp}
T {7 of 28 units, lowers the fast-ramp Ua to match the stack} 3640 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 900 0 0 {name=C3 model=cap_mim_m3_1 W=2.9 L=2.9 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 870 0 0 {name=l117 lab=inp}
C {lab_pin.sym} 0 930 0 0 {name=l118 lab=en}
T {0.84 units driven by en, tap 7/28 to 7/25 like MH} 40 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 900 0 0 {name=MH L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 900 0 0 {name=l119 lab=enb}
C {lab_pin.sym} 420 900 0 0 {name=l120 lab=vstore}
C {lab_pin.sym} 420 870 0 0 {name=l121 lab=vstore}
C {lab_pin.sym} 420 930 0 0 {name=l122 lab=top}
T {shorts 3 top diodes while en is high, tap 7/25} 440 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 900 0 0 {name=MB1 L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 900 0 0 {name=l123 lab=ib}
C {lab_pin.sym} 820 900 0 0 {name=l124 lab=gnd}
C {lab_pin.sym} 820 870 0 0 {name=l125 lab=ib}
C {lab_pin.sym} 820 930 0 0 {name=l126 lab=gnd}
T {receives ib_mon, small gates so ib settles in 0.5 us} 840 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 900 0 0 {name=MB2 L=1 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 900 0 0 {name=l127 lab=ib}
C {lab_pin.sym} 1220 900 0 0 {name=l128 lab=gnd}
C {lab_pin.sym} 1220 870 0 0 {name=l129 lab=pbias}
C {lab_pin.sym} 1220 930 0 0 {name=l130 lab=gnd}
T {2:1 into the PMOS diode, so pbias keeps up with a 0.5 V/us ramp} 1240 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 900 0 0 {name=MB3 L=0.5 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1580 900 0 0 {name=l131 lab=pbias}
C {lab_pin.sym} 1620 900 0 0 {name=l132 lab=vstore}
C {lab_pin.sym} 1620 870 0 0 {name=l133 lab=vstore}
C {lab_pin.sym} 1620 930 0 0 {name=l134 lab=pbias}
T {PMOS bias diode, 2 units, small gates on pbias} 1640 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 900 0 0 {name=MT1 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1980 900 0 0 {name=l135 lab=pbias}
C {lab_pin.sym} 2020 900 0 0 {name=l136 lab=vstore}
C {lab_pin.sym} 2020 870 0 0 {name=l137 lab=vstore}
C {lab_pin.sym} 2020 930 0 0 {name=l138 lab=tail}
T {tail, 1 unit} 2040 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 900 0 0 {name=MT2 L=0.5 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2380 900 0 0 {name=l139 lab=pbias}
C {lab_pin.sym} 2420 900 0 0 {name=l140 lab=vstore}
C {lab_pin.sym} 2420 870 0 0 {name=l141 lab=vstore}
C {lab_pin.sym} 2420 930 0 0 {name=l142 lab=boost}
T {tail boost, 2 units while en is high} 2440 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 900 0 0 {name=MT3 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2780 900 0 0 {name=l143 lab=enb}
C {lab_pin.sym} 2820 900 0 0 {name=l144 lab=vstore}
C {lab_pin.sym} 2820 870 0 0 {name=l145 lab=boost}
C {lab_pin.sym} 2820 930 0 0 {name=l146 lab=tail}
T {boost switch} 2840 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3200 900 0 0 {name=MI1 L=2 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3180 900 0 0 {name=l147 lab=vref}
C {lab_pin.sym} 3220 900 0 0 {name=l148 lab=tail}
C {lab_pin.sym} 3220 870 0 0 {name=l149 lab=tail}
C {lab_pin.sym} 3220 930 0 0 {name=l150 lab=mirror}
T {input pair, lvt for 1.1 V at ss_cold} 3240 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3600 900 0 0 {name=MI2 L=2 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3580 900 0 0 {name=l151 lab=inp}
C {lab_pin.sym} 3620 900 0 0 {name=l152 lab=tail}
C {lab_pin.sym} 3620 870 0 0 {name=l153 lab=tail}
C {lab_pin.sym} 3620 930 0 0 {name=l154 lab=out1}
T {input pair, out1 starts high, which reads as below Ua} 3640 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=ML1 L=2 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 1200 0 0 {name=l155 lab=mirror}
C {lab_pin.sym} 20 1200 0 0 {name=l156 lab=gnd}
C {lab_pin.sym} 20 1170 0 0 {name=l157 lab=mirror}
C {lab_pin.sym} 20 1230 0 0 {name=l158 lab=gnd}
T {mirror load, L 2 keeps the mirror pole under 1 us} 40 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1200 0 0 {name=ML2 L=2 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 1200 0 0 {name=l159 lab=mirror}
C {lab_pin.sym} 420 1200 0 0 {name=l160 lab=gnd}
C {lab_pin.sym} 420 1170 0 0 {name=l161 lab=out1}
C {lab_pin.sym} 420 1230 0 0 {name=l162 lab=gnd}
T {mirror load} 440 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1200 0 0 {name=MC1 L=0.5 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 1200 0 0 {name=l163 lab=out1}
C {lab_pin.sym} 820 1200 0 0 {name=l164 lab=gnd}
C {lab_pin.sym} 820 1170 0 0 {name=l165 lab=out2}
C {lab_pin.sym} 820 1230 0 0 {name=l166 lab=gnd}
T {second stage, small gate on out1} 840 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 1200 0 0 {name=MC2 L=0.5 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1180 1200 0 0 {name=l167 lab=pbias}
C {lab_pin.sym} 1220 1200 0 0 {name=l168 lab=vstore}
C {lab_pin.sym} 1220 1170 0 0 {name=l169 lab=vstore}
C {lab_pin.sym} 1220 1230 0 0 {name=l170 lab=out2}
T {second stage load, 2 units, slews out2 near 1.5 V/us} 1240 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 1200 0 0 {name=MC3 L=0.5 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1580 1200 0 0 {name=l171 lab=pbias}
C {lab_pin.sym} 1620 1200 0 0 {name=l172 lab=vstore}
C {lab_pin.sym} 1620 1170 0 0 {name=l173 lab=vstore}
C {lab_pin.sym} 1620 1230 0 0 {name=l174 lab=boost2}
T {second stage boost, 2 units} 1640 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1200 0 0 {name=MC4 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1980 1200 0 0 {name=l175 lab=enb}
C {lab_pin.sym} 2020 1200 0 0 {name=l176 lab=vstore}
C {lab_pin.sym} 2020 1170 0 0 {name=l177 lab=boost2}
C {lab_pin.sym} 2020 1230 0 0 {name=l178 lab=out2}
T {boost switch} 2040 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 1200 0 0 {name=MRS L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2380 1200 0 0 {name=l179 lab=readyb}
C {lab_pin.sym} 2420 1200 0 0 {name=l180 lab=gnd}
C {lab_pin.sym} 2420 1170 0 0 {name=l181 lab=out2}
C {lab_pin.sym} 2420 1230 0 0 {name=l182 lab=gnd}
T {holds out2 low until ready, so the first decision starts from below Ua} 2440 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 1200 0 0 {name=MV1 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2780 1200 0 0 {name=l183 lab=out2}
C {lab_pin.sym} 2820 1200 0 0 {name=l184 lab=vstore}
C {lab_pin.sym} 2820 1170 0 0 {name=l185 lab=vstore}
C {lab_pin.sym} 2820 1230 0 0 {name=l186 lab=below}
T {below Ua when high} 2840 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 1200 0 0 {name=MV2 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3180 1200 0 0 {name=l187 lab=out2}
C {lab_pin.sym} 3220 1200 0 0 {name=l188 lab=gnd}
C {lab_pin.sym} 3220 1170 0 0 {name=l189 lab=below}
C {lab_pin.sym} 3220 1230 0 0 {name=l190 lab=gnd}
T {below inverter} 3240 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3600 1200 0 0 {name=MR1 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3580 1200 0 0 {name=l191 lab=ready}
C {lab_pin.sym} 3620 1200 0 0 {name=l192 lab=vstore}
C {lab_pin.sym} 3620 1170 0 0 {name=l193 lab=vstore}
C {lab_pin.sym} 3620 1230 0 0 {name=l194 lab=readyb}
T {ready inverter} 3640 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1500 0 0 {name=MR2 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 1500 0 0 {name=l195 lab=ready}
C {lab_pin.sym} 20 1500 0 0 {name=l196 lab=gnd}
C {lab_pin.sym} 20 1470 0 0 {name=l197 lab=readyb}
C {lab_pin.sym} 20 1530 0 0 {name=l198 lab=gnd}
T {ready inverter} 40 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1500 0 0 {name=MN1 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 1500 0 0 {name=l199 lab=below}
C {lab_pin.sym} 420 1500 0 0 {name=l200 lab=vstore}
C {lab_pin.sym} 420 1470 0 0 {name=l201 lab=vstore}
C {lab_pin.sym} 420 1530 0 0 {name=l202 lab=nor}
T {NOR pull-up} 440 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 1500 0 0 {name=MN2 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 1500 0 0 {name=l203 lab=readyb}
C {lab_pin.sym} 820 1500 0 0 {name=l204 lab=vstore}
C {lab_pin.sym} 820 1470 0 0 {name=l205 lab=nor}
C {lab_pin.sym} 820 1530 0 0 {name=l206 lab=en}
T {NOR pull-up} 840 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 1500 0 0 {name=MN3 L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1180 1500 0 0 {name=l207 lab=below}
C {lab_pin.sym} 1220 1500 0 0 {name=l208 lab=gnd}
C {lab_pin.sym} 1220 1470 0 0 {name=l209 lab=en}
C {lab_pin.sym} 1220 1530 0 0 {name=l210 lab=gnd}
T {lvt pull-downs win below 0.4 V} 1240 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 1500 0 0 {name=MN4 L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1580 1500 0 0 {name=l211 lab=readyb}
C {lab_pin.sym} 1620 1500 0 0 {name=l212 lab=gnd}
C {lab_pin.sym} 1620 1470 0 0 {name=l213 lab=en}
C {lab_pin.sym} 1620 1530 0 0 {name=l214 lab=gnd}
T {holds en low until ready} 1640 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1500 0 0 {name=MN5 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1980 1500 0 0 {name=l215 lab=en}
C {lab_pin.sym} 2020 1500 0 0 {name=l216 lab=vstore}
C {lab_pin.sym} 2020 1470 0 0 {name=l217 lab=vstore}
C {lab_pin.sym} 2020 1530 0 0 {name=l218 lab=enb}
T {enb for the tap short and the boosts} 2040 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 1500 0 0 {name=MN6 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2380 1500 0 0 {name=l219 lab=en}
C {lab_pin.sym} 2420 1500 0 0 {name=l220 lab=gnd}
C {lab_pin.sym} 2420 1470 0 0 {name=l221 lab=enb}
C {lab_pin.sym} 2420 1530 0 0 {name=l222 lab=gnd}
T {enb for the tap short and the boosts} 2440 1440 0 0 0.2 0.2 {}
C {capa.sym} 2800 1500 0 0 {name=CW1 m=1 value=3f lvs_ignore=open}
C {lab_pin.sym} 2800 1470 0 0 {name=l223 lab=inp}
C {lab_pin.sym} 2800 1530 0 0 {name=l224 lab=gnd}
T {wire load} 2840 1440 0 0 0.2 0.2 {}
C {capa.sym} 3200 1500 0 0 {name=CW2 m=1 value=3f lvs_ignore=open}
C {lab_pin.sym} 3200 1470 0 0 {name=l225 lab=out1}
C {lab_pin.sym} 3200 1530 0 0 {name=l226 lab=gnd}
T {wire load} 3240 1440 0 0 0.2 0.2 {}
C {capa.sym} 3600 1500 0 0 {name=CW3 m=1 value=3f lvs_ignore=open}
C {lab_pin.sym} 3600 1470 0 0 {name=l227 lab=out2}
C {lab_pin.sym} 3600 1530 0 0 {name=l228 lab=gnd}
T {wire load} 3640 1440 0 0 0.2 0.2 {}
C {capa.sym} 0 1800 0 0 {name=CW4 m=1 value=5f lvs_ignore=open}
C {lab_pin.sym} 0 1770 0 0 {name=l229 lab=en}
C {lab_pin.sym} 0 1830 0 0 {name=l230 lab=gnd}
T {wire load} 40 1740 0 0 0.2 0.2 {}
C {iopin.sym} -600 -100 0 0 {name=p1 lab=vstore}
C {iopin.sym} -600 -80 0 0 {name=p2 lab=gnd}
C {iopin.sym} -600 -60 0 0 {name=p3 lab=ib}
C {iopin.sym} -600 -40 0 0 {name=p4 lab=vref}
C {iopin.sym} -600 -20 0 0 {name=p5 lab=ready}
C {iopin.sym} -600 0 0 0 {name=p6 lab=en}
