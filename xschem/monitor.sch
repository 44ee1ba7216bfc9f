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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2800 0 0 0 {name=MD8 L=2 W=8.94 nf=1 mult=1 ad=2.5926 as=2.5926 pd=18.46 ps=18.46 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2780 0 0 0 {name=l29 lab=inp}
C {lab_pin.sym} 2820 0 0 0 {name=l30 lab=d8}
C {lab_pin.sym} 2820 -30 0 0 {name=l31 lab=d8}
C {lab_pin.sym} 2820 30 0 0 {name=l32 lab=inp}
T {12 % wider above the tap, sets Umin at ff_hot where the stack leads} 2840 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3200 0 0 0 {name=MD9 L=2 W=8.94 nf=1 mult=1 ad=2.5926 as=2.5926 pd=18.46 ps=18.46 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3180 0 0 0 {name=l33 lab=d8}
C {lab_pin.sym} 3220 0 0 0 {name=l34 lab=d9}
C {lab_pin.sym} 3220 -30 0 0 {name=l35 lab=d9}
C {lab_pin.sym} 3220 30 0 0 {name=l36 lab=d8}
T {as MD8} 3240 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3600 0 0 0 {name=MD10 L=2 W=8.94 nf=1 mult=1 ad=2.5926 as=2.5926 pd=18.46 ps=18.46 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3580 0 0 0 {name=l37 lab=d9}
C {lab_pin.sym} 3620 0 0 0 {name=l38 lab=d10}
C {lab_pin.sym} 3620 -30 0 0 {name=l39 lab=d10}
C {lab_pin.sym} 3620 30 0 0 {name=l40 lab=d9}
T {as MD8} 3640 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 300 0 0 {name=MD11 L=2 W=8.94 nf=1 mult=1 ad=2.5926 as=2.5926 pd=18.46 ps=18.46 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 300 0 0 {name=l41 lab=d10}
C {lab_pin.sym} 20 300 0 0 {name=l42 lab=d11}
C {lab_pin.sym} 20 270 0 0 {name=l43 lab=d11}
C {lab_pin.sym} 20 330 0 0 {name=l44 lab=d10}
T {as MD8} 40 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 300 0 0 {name=MD12 L=2 W=8.94 nf=1 mult=1 ad=2.5926 as=2.5926 pd=18.46 ps=18.46 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 380 300 0 0 {name=l45 lab=d11}
C {lab_pin.sym} 420 300 0 0 {name=l46 lab=d12}
C {lab_pin.sym} 420 270 0 0 {name=l47 lab=d12}
C {lab_pin.sym} 420 330 0 0 {name=l48 lab=d11}
T {as MD8} 440 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 300 0 0 {name=MD13 L=2 W=8.94 nf=1 mult=1 ad=2.5926 as=2.5926 pd=18.46 ps=18.46 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 780 300 0 0 {name=l49 lab=d12}
C {lab_pin.sym} 820 300 0 0 {name=l50 lab=d13}
C {lab_pin.sym} 820 270 0 0 {name=l51 lab=d13}
C {lab_pin.sym} 820 330 0 0 {name=l52 lab=d12}
T {as MD8} 840 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 300 0 0 {name=MD14 L=2 W=8.94 nf=1 mult=1 ad=2.5926 as=2.5926 pd=18.46 ps=18.46 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1180 300 0 0 {name=l53 lab=d13}
C {lab_pin.sym} 1220 300 0 0 {name=l54 lab=d14}
C {lab_pin.sym} 1220 270 0 0 {name=l55 lab=d14}
C {lab_pin.sym} 1220 330 0 0 {name=l56 lab=d13}
T {as MD8} 1240 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 300 0 0 {name=MD15 L=2 W=8.94 nf=1 mult=1 ad=2.5926 as=2.5926 pd=18.46 ps=18.46 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1580 300 0 0 {name=l57 lab=d14}
C {lab_pin.sym} 1620 300 0 0 {name=l58 lab=d15}
C {lab_pin.sym} 1620 270 0 0 {name=l59 lab=d15}
C {lab_pin.sym} 1620 330 0 0 {name=l60 lab=d14}
T {as MD8} 1640 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 300 0 0 {name=MD16 L=2 W=8.94 nf=1 mult=1 ad=2.5926 as=2.5926 pd=18.46 ps=18.46 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1980 300 0 0 {name=l61 lab=d15}
C {lab_pin.sym} 2020 300 0 0 {name=l62 lab=d16}
C {lab_pin.sym} 2020 270 0 0 {name=l63 lab=d16}
C {lab_pin.sym} 2020 330 0 0 {name=l64 lab=d15}
T {as MD8} 2040 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 300 0 0 {name=MD17 L=2 W=8.94 nf=1 mult=1 ad=2.5926 as=2.5926 pd=18.46 ps=18.46 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2380 300 0 0 {name=l65 lab=d16}
C {lab_pin.sym} 2420 300 0 0 {name=l66 lab=d17}
C {lab_pin.sym} 2420 270 0 0 {name=l67 lab=d17}
C {lab_pin.sym} 2420 330 0 0 {name=l68 lab=d16}
T {as MD8} 2440 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2800 300 0 0 {name=MD18 L=2 W=8.94 nf=1 mult=1 ad=2.5926 as=2.5926 pd=18.46 ps=18.46 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2780 300 0 0 {name=l69 lab=d17}
C {lab_pin.sym} 2820 300 0 0 {name=l70 lab=d18}
C {lab_pin.sym} 2820 270 0 0 {name=l71 lab=d18}
C {lab_pin.sym} 2820 330 0 0 {name=l72 lab=d17}
T {as MD8} 2840 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3200 300 0 0 {name=MD19 L=2 W=8.94 nf=1 mult=1 ad=2.5926 as=2.5926 pd=18.46 ps=18.46 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3180 300 0 0 {name=l73 lab=d18}
C {lab_pin.sym} 3220 300 0 0 {name=l74 lab=d19}
C {lab_pin.sym} 3220 270 0 0 {name=l75 lab=d19}
C {lab_pin.sym} 3220 330 0 0 {name=l76 lab=d18}
T {as MD8} 3240 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3600 300 0 0 {name=MD20 L=2 W=8.94 nf=1 mult=1 ad=2.5926 as=2.5926 pd=18.46 ps=18.46 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3580 300 0 0 {name=l77 lab=d19}
C {lab_pin.sym} 3620 300 0 0 {name=l78 lab=d20}
C {lab_pin.sym} 3620 270 0 0 {name=l79 lab=d20}
C {lab_pin.sym} 3620 330 0 0 {name=l80 lab=d19}
T {as MD8} 3640 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 600 0 0 {name=MD21 L=2 W=8.94 nf=1 mult=1 ad=2.5926 as=2.5926 pd=18.46 ps=18.46 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 600 0 0 {name=l81 lab=d20}
C {lab_pin.sym} 20 600 0 0 {name=l82 lab=d21}
C {lab_pin.sym} 20 570 0 0 {name=l83 lab=d21}
C {lab_pin.sym} 20 630 0 0 {name=l84 lab=d20}
T {as MD8} 40 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 600 0 0 {name=MD22 L=2 W=8.94 nf=1 mult=1 ad=2.5926 as=2.5926 pd=18.46 ps=18.46 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 380 600 0 0 {name=l85 lab=d21}
C {lab_pin.sym} 420 600 0 0 {name=l86 lab=d22}
C {lab_pin.sym} 420 570 0 0 {name=l87 lab=d22}
C {lab_pin.sym} 420 630 0 0 {name=l88 lab=d21}
T {as MD8} 440 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 600 0 0 {name=MD23 L=2 W=8.94 nf=1 mult=1 ad=2.5926 as=2.5926 pd=18.46 ps=18.46 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 780 600 0 0 {name=l89 lab=d22}
C {lab_pin.sym} 820 600 0 0 {name=l90 lab=d23}
C {lab_pin.sym} 820 570 0 0 {name=l91 lab=d23}
C {lab_pin.sym} 820 630 0 0 {name=l92 lab=d22}
T {as MD8} 840 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 600 0 0 {name=MD24 L=2 W=8.94 nf=1 mult=1 ad=2.5926 as=2.5926 pd=18.46 ps=18.46 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1180 600 0 0 {name=l93 lab=d23}
C {lab_pin.sym} 1220 600 0 0 {name=l94 lab=d24}
C {lab_pin.sym} 1220 570 0 0 {name=l95 lab=d24}
C {lab_pin.sym} 1220 630 0 0 {name=l96 lab=d23}
T {as MD8} 1240 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 600 0 0 {name=MD25 L=2 W=8.94 nf=1 mult=1 ad=2.5926 as=2.5926 pd=18.46 ps=18.46 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1580 600 0 0 {name=l97 lab=d24}
C {lab_pin.sym} 1620 600 0 0 {name=l98 lab=top}
C {lab_pin.sym} 1620 570 0 0 {name=l99 lab=top}
C {lab_pin.sym} 1620 630 0 0 {name=l100 lab=d24}
T {as MD8} 1640 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 600 0 0 {name=MD26 L=2 W=7.9 nf=1 mult=1 ad=2.291 as=2.291 pd=16.38 ps=16.38 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1980 600 0 0 {name=l101 lab=top}
C {lab_pin.sym} 2020 600 0 0 {name=l102 lab=d26}
C {lab_pin.sym} 2020 570 0 0 {name=l103 lab=d26}
C {lab_pin.sym} 2020 630 0 0 {name=l104 lab=top}
T {narrower, so the three diodes that MH shorts set Ua at ff_hot} 2040 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 600 0 0 {name=MD27 L=2 W=7.9 nf=1 mult=1 ad=2.291 as=2.291 pd=16.38 ps=16.38 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2380 600 0 0 {name=l105 lab=d26}
C {lab_pin.sym} 2420 600 0 0 {name=l106 lab=d27}
C {lab_pin.sym} 2420 570 0 0 {name=l107 lab=d27}
C {lab_pin.sym} 2420 630 0 0 {name=l108 lab=d26}
T {as MD26} 2440 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2800 600 0 0 {name=MD28 L=2 W=7.9 nf=1 mult=1 ad=2.291 as=2.291 pd=16.38 ps=16.38 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2780 600 0 0 {name=l109 lab=d27}
C {lab_pin.sym} 2820 600 0 0 {name=l110 lab=vstore}
C {lab_pin.sym} 2820 570 0 0 {name=l111 lab=vstore}
C {lab_pin.sym} 2820 630 0 0 {name=l112 lab=d27}
T {as MD26} 2840 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3200 600 0 0 {name=C1 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_pin.sym} 3200 570 0 0 {name=l113 lab=inp}
C {lab_pin.sym} 3200 630 0 0 {name=l114 lab=gnd}
T {98 fF, swamps the 3 fF wire and the MI2 gate on the tap} 3240 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3600 600 0 0 {name=C2 model=cap_mim_m3_1 W=4.18 L=4.18 MF=1 spiceprefix=X}
C {lab_pin.sym} 3600 570 0 0 {name=l115 lab=vstore}
C {lab_pin.sym} 3600 630 0 0 {name=l116 lab=inp}
T {35 fF, sets Ua at tt and ss_cold, where the capacitors lead on a 1 V/ms ramp} 3640 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 900 0 0 {name=C3 model=cap_mim_m3_1 W=1.4 L=1.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 870 0 0 {name=l117 lab=inp}
C {lab_pin.sym} 0 930 0 0 {name=l118 lab=en}
T {4 fF driven by en, moves the capacitive ratio with MH} 40 840 0 0 0.2 0.2 {}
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 900 0 0 {name=MB3 L=1 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1580 900 0 0 {name=l131 lab=pbias}
C {lab_pin.sym} 1620 900 0 0 {name=l132 lab=vstore}
C {lab_pin.sym} 1620 870 0 0 {name=l133 lab=vstore}
C {lab_pin.sym} 1620 930 0 0 {name=l134 lab=pbias}
T {PMOS bias diode, 2 units} 1640 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 900 0 0 {name=MT1 L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1980 900 0 0 {name=l135 lab=pbias}
C {lab_pin.sym} 2020 900 0 0 {name=l136 lab=vstore}
C {lab_pin.sym} 2020 870 0 0 {name=l137 lab=vstore}
C {lab_pin.sym} 2020 930 0 0 {name=l138 lab=tail}
T {standing tail, 2 units, about 10 nA} 2040 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 900 0 0 {name=MT2 L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2380 900 0 0 {name=l139 lab=pbias}
C {lab_pin.sym} 2420 900 0 0 {name=l140 lab=vstore}
C {lab_pin.sym} 2420 870 0 0 {name=l141 lab=vstore}
C {lab_pin.sym} 2420 930 0 0 {name=l142 lab=tail}
T {as MT1} 2440 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2800 900 0 0 {name=MI1 L=2.17 W=1.84 nf=1 mult=1 ad=0.5336 as=0.5336 pd=4.26 ps=4.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2780 900 0 0 {name=l143 lab=vref}
C {lab_pin.sym} 2820 900 0 0 {name=l144 lab=tail}
C {lab_pin.sym} 2820 870 0 0 {name=l145 lab=tail}
C {lab_pin.sym} 2820 930 0 0 {name=l146 lab=mirror}
T {input pair, lvt for 1.1 V at ss_cold, 4 um2 trades the Ua spread against the charge its gate pushes into vref on a ramp, W/L 0.85 leaves the boosted tail headroom at a falling crossing near 1.1 V} 2840 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3200 900 0 0 {name=MI2 L=2.17 W=1.84 nf=1 mult=1 ad=0.5336 as=0.5336 pd=4.26 ps=4.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3180 900 0 0 {name=l147 lab=inp}
C {lab_pin.sym} 3220 900 0 0 {name=l148 lab=tail}
C {lab_pin.sym} 3220 870 0 0 {name=l149 lab=tail}
C {lab_pin.sym} 3220 930 0 0 {name=l150 lab=out1}
T {input pair, out1 high reads as below Ua} 3240 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 900 0 0 {name=ML1 L=4 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3580 900 0 0 {name=l151 lab=mirror}
C {lab_pin.sym} 3620 900 0 0 {name=l152 lab=gnd}
C {lab_pin.sym} 3620 870 0 0 {name=l153 lab=mirror}
C {lab_pin.sym} 3620 930 0 0 {name=l154 lab=gnd}
T {mirror load, 4 um2 for matching} 3640 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=ML2 L=4 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 1200 0 0 {name=l155 lab=mirror}
C {lab_pin.sym} 20 1200 0 0 {name=l156 lab=gnd}
C {lab_pin.sym} 20 1170 0 0 {name=l157 lab=out1}
C {lab_pin.sym} 20 1230 0 0 {name=l158 lab=gnd}
T {mirror load} 40 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1200 0 0 {name=MCL L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 1200 0 0 {name=l159 lab=out1}
C {lab_pin.sym} 420 1200 0 0 {name=l160 lab=gnd}
C {lab_pin.sym} 420 1170 0 0 {name=l161 lab=out1}
C {lab_pin.sym} 420 1230 0 0 {name=l162 lab=gnd}
T {holds out1 near 0.45 V, just above the MC1 threshold, so the rising decision swings little} 440 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 1200 0 0 {name=MQ L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 1200 0 0 {name=l163 lab=ready}
C {lab_pin.sym} 820 1200 0 0 {name=l164 lab=vstore}
C {lab_pin.sym} 820 1170 0 0 {name=l165 lab=tail}
C {lab_pin.sym} 820 1230 0 0 {name=l166 lab=out1}
T {holds out1 at below Ua until ready, so the stage leaves reset settled} 840 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 1200 0 0 {name=MSD L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1180 1200 0 0 {name=l167 lab=rise}
C {lab_pin.sym} 1220 1200 0 0 {name=l168 lab=vstore}
C {lab_pin.sym} 1220 1170 0 0 {name=l169 lab=vstore}
C {lab_pin.sym} 1220 1230 0 0 {name=l170 lab=rise}
T {rise sensor diode, unit of the copies} 1240 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 1200 0 0 {name=CS model=cap_mim_m3_1 W=2.5 L=2.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1600 1170 0 0 {name=l171 lab=rise}
C {lab_pin.sym} 1600 1230 0 0 {name=l172 lab=gnd}
T {12.5 fF, about 7 nA at 0.5 V/us} 1640 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1200 0 0 {name=MSW L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1980 1200 0 0 {name=l173 lab=readyb}
C {lab_pin.sym} 2020 1200 0 0 {name=l174 lab=vstore}
C {lab_pin.sym} 2020 1170 0 0 {name=l175 lab=vstore}
C {lab_pin.sym} 2020 1230 0 0 {name=l176 lab=rs}
T {no boost before ready} 2040 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 1200 0 0 {name=MST1 L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2380 1200 0 0 {name=l177 lab=rise}
C {lab_pin.sym} 2420 1200 0 0 {name=l178 lab=vstore}
C {lab_pin.sym} 2420 1170 0 0 {name=l179 lab=rs}
C {lab_pin.sym} 2420 1230 0 0 {name=l180 lab=tail}
T {8 copies, about 50 nA of tail at 0.36 V/us, the fewest that keep the cold-start enable at tt} 2440 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2800 1200 0 0 {name=MST2 L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2780 1200 0 0 {name=l181 lab=rise}
C {lab_pin.sym} 2820 1200 0 0 {name=l182 lab=vstore}
C {lab_pin.sym} 2820 1170 0 0 {name=l183 lab=rs}
C {lab_pin.sym} 2820 1230 0 0 {name=l184 lab=tail}
T {as MST1} 2840 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3200 1200 0 0 {name=MST3 L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3180 1200 0 0 {name=l185 lab=rise}
C {lab_pin.sym} 3220 1200 0 0 {name=l186 lab=vstore}
C {lab_pin.sym} 3220 1170 0 0 {name=l187 lab=rs}
C {lab_pin.sym} 3220 1230 0 0 {name=l188 lab=tail}
T {as MST1} 3240 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3600 1200 0 0 {name=MST4 L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3580 1200 0 0 {name=l189 lab=rise}
C {lab_pin.sym} 3620 1200 0 0 {name=l190 lab=vstore}
C {lab_pin.sym} 3620 1170 0 0 {name=l191 lab=rs}
C {lab_pin.sym} 3620 1230 0 0 {name=l192 lab=tail}
T {as MST1} 3640 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1500 0 0 {name=MST5 L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 1500 0 0 {name=l193 lab=rise}
C {lab_pin.sym} 20 1500 0 0 {name=l194 lab=vstore}
C {lab_pin.sym} 20 1470 0 0 {name=l195 lab=rs}
C {lab_pin.sym} 20 1530 0 0 {name=l196 lab=tail}
T {as MST1} 40 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 1500 0 0 {name=MST6 L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 380 1500 0 0 {name=l197 lab=rise}
C {lab_pin.sym} 420 1500 0 0 {name=l198 lab=vstore}
C {lab_pin.sym} 420 1470 0 0 {name=l199 lab=rs}
C {lab_pin.sym} 420 1530 0 0 {name=l200 lab=tail}
T {as MST1} 440 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 1500 0 0 {name=MST7 L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 780 1500 0 0 {name=l201 lab=rise}
C {lab_pin.sym} 820 1500 0 0 {name=l202 lab=vstore}
C {lab_pin.sym} 820 1470 0 0 {name=l203 lab=rs}
C {lab_pin.sym} 820 1530 0 0 {name=l204 lab=tail}
T {as MST1} 840 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 1500 0 0 {name=MST8 L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1180 1500 0 0 {name=l205 lab=rise}
C {lab_pin.sym} 1220 1500 0 0 {name=l206 lab=vstore}
C {lab_pin.sym} 1220 1470 0 0 {name=l207 lab=rs}
C {lab_pin.sym} 1220 1530 0 0 {name=l208 lab=tail}
T {as MST1} 1240 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 1500 0 0 {name=MSC1 L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1580 1500 0 0 {name=l209 lab=rise}
C {lab_pin.sym} 1620 1500 0 0 {name=l210 lab=vstore}
C {lab_pin.sym} 1620 1470 0 0 {name=l211 lab=rs2}
C {lab_pin.sym} 1620 1530 0 0 {name=l212 lab=out2}
T {14 copies on out2, the second stage sets most of the rising delay} 1640 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 1500 0 0 {name=MSC2 L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1980 1500 0 0 {name=l213 lab=rise}
C {lab_pin.sym} 2020 1500 0 0 {name=l214 lab=vstore}
C {lab_pin.sym} 2020 1470 0 0 {name=l215 lab=rs2}
C {lab_pin.sym} 2020 1530 0 0 {name=l216 lab=out2}
T {as MSC1} 2040 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 1500 0 0 {name=MSC3 L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2380 1500 0 0 {name=l217 lab=rise}
C {lab_pin.sym} 2420 1500 0 0 {name=l218 lab=vstore}
C {lab_pin.sym} 2420 1470 0 0 {name=l219 lab=rs2}
C {lab_pin.sym} 2420 1530 0 0 {name=l220 lab=out2}
T {as MSC1} 2440 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2800 1500 0 0 {name=MSC4 L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2780 1500 0 0 {name=l221 lab=rise}
C {lab_pin.sym} 2820 1500 0 0 {name=l222 lab=vstore}
C {lab_pin.sym} 2820 1470 0 0 {name=l223 lab=rs2}
C {lab_pin.sym} 2820 1530 0 0 {name=l224 lab=out2}
T {as MSC1} 2840 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3200 1500 0 0 {name=MSC5 L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3180 1500 0 0 {name=l225 lab=rise}
C {lab_pin.sym} 3220 1500 0 0 {name=l226 lab=vstore}
C {lab_pin.sym} 3220 1470 0 0 {name=l227 lab=rs2}
C {lab_pin.sym} 3220 1530 0 0 {name=l228 lab=out2}
T {as MSC1} 3240 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3600 1500 0 0 {name=MSC6 L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3580 1500 0 0 {name=l229 lab=rise}
C {lab_pin.sym} 3620 1500 0 0 {name=l230 lab=vstore}
C {lab_pin.sym} 3620 1470 0 0 {name=l231 lab=rs2}
C {lab_pin.sym} 3620 1530 0 0 {name=l232 lab=out2}
T {as MSC1} 3640 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1800 0 0 {name=MSC7 L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 1800 0 0 {name=l233 lab=rise}
C {lab_pin.sym} 20 1800 0 0 {name=l234 lab=vstore}
C {lab_pin.sym} 20 1770 0 0 {name=l235 lab=rs2}
C {lab_pin.sym} 20 1830 0 0 {name=l236 lab=out2}
T {as MSC1} 40 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 1800 0 0 {name=MSC8 L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 380 1800 0 0 {name=l237 lab=rise}
C {lab_pin.sym} 420 1800 0 0 {name=l238 lab=vstore}
C {lab_pin.sym} 420 1770 0 0 {name=l239 lab=rs2}
C {lab_pin.sym} 420 1830 0 0 {name=l240 lab=out2}
T {as MSC1} 440 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 1800 0 0 {name=MSC9 L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 780 1800 0 0 {name=l241 lab=rise}
C {lab_pin.sym} 820 1800 0 0 {name=l242 lab=vstore}
C {lab_pin.sym} 820 1770 0 0 {name=l243 lab=rs2}
C {lab_pin.sym} 820 1830 0 0 {name=l244 lab=out2}
T {as MSC1} 840 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 1800 0 0 {name=MSC10 L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1180 1800 0 0 {name=l245 lab=rise}
C {lab_pin.sym} 1220 1800 0 0 {name=l246 lab=vstore}
C {lab_pin.sym} 1220 1770 0 0 {name=l247 lab=rs2}
C {lab_pin.sym} 1220 1830 0 0 {name=l248 lab=out2}
T {as MSC1} 1240 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 1800 0 0 {name=MSC11 L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1580 1800 0 0 {name=l249 lab=rise}
C {lab_pin.sym} 1620 1800 0 0 {name=l250 lab=vstore}
C {lab_pin.sym} 1620 1770 0 0 {name=l251 lab=rs2}
C {lab_pin.sym} 1620 1830 0 0 {name=l252 lab=out2}
T {as MSC1} 1640 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 1800 0 0 {name=MSC12 L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1980 1800 0 0 {name=l253 lab=rise}
C {lab_pin.sym} 2020 1800 0 0 {name=l254 lab=vstore}
C {lab_pin.sym} 2020 1770 0 0 {name=l255 lab=rs2}
C {lab_pin.sym} 2020 1830 0 0 {name=l256 lab=out2}
T {as MSC1} 2040 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 1800 0 0 {name=MSC13 L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2380 1800 0 0 {name=l257 lab=rise}
C {lab_pin.sym} 2420 1800 0 0 {name=l258 lab=vstore}
C {lab_pin.sym} 2420 1770 0 0 {name=l259 lab=rs2}
C {lab_pin.sym} 2420 1830 0 0 {name=l260 lab=out2}
T {as MSC1} 2440 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2800 1800 0 0 {name=MSC14 L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2780 1800 0 0 {name=l261 lab=rise}
C {lab_pin.sym} 2820 1800 0 0 {name=l262 lab=vstore}
C {lab_pin.sym} 2820 1770 0 0 {name=l263 lab=rs2}
C {lab_pin.sym} 2820 1830 0 0 {name=l264 lab=out2}
T {as MSC1} 2840 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3200 1800 0 0 {name=CF model=cap_mim_m3_1 W=5.4 L=5.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 3200 1770 0 0 {name=l265 lab=vstore}
C {lab_pin.sym} 3200 1830 0 0 {name=l266 lab=fall}
T {58 fF, 29 nA at 0.5 V/us, sized on the release at tt now that the pair no longer kicks vref} 3240 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 1800 0 0 {name=MF L=1 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3580 1800 0 0 {name=l267 lab=ib}
C {lab_pin.sym} 3620 1800 0 0 {name=l268 lab=gnd}
C {lab_pin.sym} 3620 1770 0 0 {name=l269 lab=pfall}
C {lab_pin.sym} 3620 1830 0 0 {name=l270 lab=fall}
T {fall sensor, gate on the ib line, 2 units of MB1 so it conducts before fall reaches gnd} 3640 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2100 0 0 {name=MFE L=4 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 2100 0 0 {name=l271 lab=en}
C {lab_pin.sym} 20 2100 0 0 {name=l272 lab=gnd}
C {lab_pin.sym} 20 2070 0 0 {name=l273 lab=fall}
C {lab_pin.sym} 20 2130 0 0 {name=l274 lab=fe}
T {MFB path only while en is high} 40 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 2100 0 0 {name=MFB L=0.5 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 380 2100 0 0 {name=l275 lab=fe}
C {lab_pin.sym} 420 2100 0 0 {name=l276 lab=gnd}
C {lab_pin.sym} 420 2070 0 0 {name=l277 lab=fe}
C {lab_pin.sym} 420 2130 0 0 {name=l278 lab=gnd}
T {holds fall near gnd while vstore rises, lvt and wide so it sits low} 440 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 2100 0 0 {name=MFP L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 2100 0 0 {name=l279 lab=en}
C {lab_pin.sym} 820 2100 0 0 {name=l280 lab=vstore}
C {lab_pin.sym} 820 2070 0 0 {name=l281 lab=vstore}
C {lab_pin.sym} 820 2130 0 0 {name=l282 lab=fall}
T {fall on vstore while en is low} 840 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 2100 0 0 {name=MFD L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1180 2100 0 0 {name=l283 lab=pfall}
C {lab_pin.sym} 1220 2100 0 0 {name=l284 lab=vstore}
C {lab_pin.sym} 1220 2070 0 0 {name=l285 lab=vstore}
C {lab_pin.sym} 1220 2130 0 0 {name=l286 lab=pfall}
T {fall sensor diode, unit of the copies} 1240 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 2100 0 0 {name=MFT1 L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1580 2100 0 0 {name=l287 lab=pfall}
C {lab_pin.sym} 1620 2100 0 0 {name=l288 lab=vstore}
C {lab_pin.sym} 1620 2070 0 0 {name=l289 lab=vstore}
C {lab_pin.sym} 1620 2130 0 0 {name=l290 lab=tail}
T {14 copies, about 270 nA of tail at 0.5 V/us} 1640 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 2100 0 0 {name=MFT2 L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1980 2100 0 0 {name=l291 lab=pfall}
C {lab_pin.sym} 2020 2100 0 0 {name=l292 lab=vstore}
C {lab_pin.sym} 2020 2070 0 0 {name=l293 lab=vstore}
C {lab_pin.sym} 2020 2130 0 0 {name=l294 lab=tail}
T {as MFT1} 2040 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 2100 0 0 {name=MFT3 L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2380 2100 0 0 {name=l295 lab=pfall}
C {lab_pin.sym} 2420 2100 0 0 {name=l296 lab=vstore}
C {lab_pin.sym} 2420 2070 0 0 {name=l297 lab=vstore}
C {lab_pin.sym} 2420 2130 0 0 {name=l298 lab=tail}
T {as MFT1} 2440 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2800 2100 0 0 {name=MFT4 L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2780 2100 0 0 {name=l299 lab=pfall}
C {lab_pin.sym} 2820 2100 0 0 {name=l300 lab=vstore}
C {lab_pin.sym} 2820 2070 0 0 {name=l301 lab=vstore}
C {lab_pin.sym} 2820 2130 0 0 {name=l302 lab=tail}
T {as MFT1} 2840 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3200 2100 0 0 {name=MFT5 L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3180 2100 0 0 {name=l303 lab=pfall}
C {lab_pin.sym} 3220 2100 0 0 {name=l304 lab=vstore}
C {lab_pin.sym} 3220 2070 0 0 {name=l305 lab=vstore}
C {lab_pin.sym} 3220 2130 0 0 {name=l306 lab=tail}
T {as MFT1} 3240 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3600 2100 0 0 {name=MFT6 L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3580 2100 0 0 {name=l307 lab=pfall}
C {lab_pin.sym} 3620 2100 0 0 {name=l308 lab=vstore}
C {lab_pin.sym} 3620 2070 0 0 {name=l309 lab=vstore}
C {lab_pin.sym} 3620 2130 0 0 {name=l310 lab=tail}
T {as MFT1} 3640 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 2400 0 0 {name=MFT7 L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 2400 0 0 {name=l311 lab=pfall}
C {lab_pin.sym} 20 2400 0 0 {name=l312 lab=vstore}
C {lab_pin.sym} 20 2370 0 0 {name=l313 lab=vstore}
C {lab_pin.sym} 20 2430 0 0 {name=l314 lab=tail}
T {as MFT1} 40 2340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 2400 0 0 {name=MFT8 L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 380 2400 0 0 {name=l315 lab=pfall}
C {lab_pin.sym} 420 2400 0 0 {name=l316 lab=vstore}
C {lab_pin.sym} 420 2370 0 0 {name=l317 lab=vstore}
C {lab_pin.sym} 420 2430 0 0 {name=l318 lab=tail}
T {as MFT1} 440 2340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 2400 0 0 {name=MFT9 L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 780 2400 0 0 {name=l319 lab=pfall}
C {lab_pin.sym} 820 2400 0 0 {name=l320 lab=vstore}
C {lab_pin.sym} 820 2370 0 0 {name=l321 lab=vstore}
C {lab_pin.sym} 820 2430 0 0 {name=l322 lab=tail}
T {as MFT1} 840 2340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 2400 0 0 {name=MFT10 L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1180 2400 0 0 {name=l323 lab=pfall}
C {lab_pin.sym} 1220 2400 0 0 {name=l324 lab=vstore}
C {lab_pin.sym} 1220 2370 0 0 {name=l325 lab=vstore}
C {lab_pin.sym} 1220 2430 0 0 {name=l326 lab=tail}
T {as MFT1} 1240 2340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 2400 0 0 {name=MFT11 L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1580 2400 0 0 {name=l327 lab=pfall}
C {lab_pin.sym} 1620 2400 0 0 {name=l328 lab=vstore}
C {lab_pin.sym} 1620 2370 0 0 {name=l329 lab=vstore}
C {lab_pin.sym} 1620 2430 0 0 {name=l330 lab=tail}
T {as MFT1} 1640 2340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 2400 0 0 {name=MFT12 L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1980 2400 0 0 {name=l331 lab=pfall}
C {lab_pin.sym} 2020 2400 0 0 {name=l332 lab=vstore}
C {lab_pin.sym} 2020 2370 0 0 {name=l333 lab=vstore}
C {lab_pin.sym} 2020 2430 0 0 {name=l334 lab=tail}
T {as MFT1} 2040 2340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 2400 0 0 {name=MFT13 L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2380 2400 0 0 {name=l335 lab=pfall}
C {lab_pin.sym} 2420 2400 0 0 {name=l336 lab=vstore}
C {lab_pin.sym} 2420 2370 0 0 {name=l337 lab=vstore}
C {lab_pin.sym} 2420 2430 0 0 {name=l338 lab=tail}
T {as MFT1} 2440 2340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2800 2400 0 0 {name=MFT14 L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2780 2400 0 0 {name=l339 lab=pfall}
C {lab_pin.sym} 2820 2400 0 0 {name=l340 lab=vstore}
C {lab_pin.sym} 2820 2370 0 0 {name=l341 lab=vstore}
C {lab_pin.sym} 2820 2430 0 0 {name=l342 lab=tail}
T {as MFT1} 2840 2340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3200 2400 0 0 {name=MC1 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3180 2400 0 0 {name=l343 lab=out1}
C {lab_pin.sym} 3220 2400 0 0 {name=l344 lab=gnd}
C {lab_pin.sym} 3220 2370 0 0 {name=l345 lab=out2}
C {lab_pin.sym} 3220 2430 0 0 {name=l346 lab=gnd}
T {lvt, holds out2 low from 0.3 V of vstore up} 3240 2340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3600 2400 0 0 {name=MC2 L=2 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3580 2400 0 0 {name=l347 lab=pbias}
C {lab_pin.sym} 3620 2400 0 0 {name=l348 lab=vstore}
C {lab_pin.sym} 3620 2370 0 0 {name=l349 lab=vstore}
C {lab_pin.sym} 3620 2430 0 0 {name=l350 lab=out2}
T {standing load, about 2 nA, L 2 against DIBL} 3640 2340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2700 0 0 {name=MA L=1 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 2700 0 0 {name=l351 lab=mirror}
C {lab_pin.sym} 20 2700 0 0 {name=l352 lab=gnd}
C {lab_pin.sym} 20 2670 0 0 {name=l353 lab=live}
C {lab_pin.sym} 20 2730 0 0 {name=l354 lab=gnd}
T {short copy of ML1, about 3 times its current, so live falls ahead of the crossing, 0.84 um2 so mismatch cannot hold live high} 40 2640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 2700 0 0 {name=MAP L=4 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 380 2700 0 0 {name=l355 lab=pbias}
C {lab_pin.sym} 420 2700 0 0 {name=l356 lab=vstore}
C {lab_pin.sym} 420 2670 0 0 {name=l357 lab=vstore}
C {lab_pin.sym} 420 2730 0 0 {name=l358 lab=live}
T {weak pull-up, half of MC2} 440 2640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 2700 0 0 {name=MAR L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 2700 0 0 {name=l359 lab=ready}
C {lab_pin.sym} 820 2700 0 0 {name=l360 lab=vstore}
C {lab_pin.sym} 820 2670 0 0 {name=l361 lab=vstore}
C {lab_pin.sym} 820 2730 0 0 {name=l362 lab=live}
T {live starts high at ready} 840 2640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 2700 0 0 {name=MSW2 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 2700 0 0 {name=l363 lab=live}
C {lab_pin.sym} 1220 2700 0 0 {name=l364 lab=vstore}
C {lab_pin.sym} 1220 2670 0 0 {name=l365 lab=vstore}
C {lab_pin.sym} 1220 2730 0 0 {name=l366 lab=rs2}
T {no boost on out2 while MZ holds it} 1240 2640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 2700 0 0 {name=MZ L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1580 2700 0 0 {name=l367 lab=live}
C {lab_pin.sym} 1620 2700 0 0 {name=l368 lab=gnd}
C {lab_pin.sym} 1620 2670 0 0 {name=l369 lab=out2}
C {lab_pin.sym} 1620 2730 0 0 {name=l370 lab=gnd}
T {holds out2 low while the mirror side is off} 1640 2640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 2700 0 0 {name=MRS L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1980 2700 0 0 {name=l371 lab=readyb}
C {lab_pin.sym} 2020 2700 0 0 {name=l372 lab=gnd}
C {lab_pin.sym} 2020 2670 0 0 {name=l373 lab=out2}
C {lab_pin.sym} 2020 2730 0 0 {name=l374 lab=gnd}
T {holds out2 low until ready} 2040 2640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 2700 0 0 {name=MV1 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2380 2700 0 0 {name=l375 lab=out2}
C {lab_pin.sym} 2420 2700 0 0 {name=l376 lab=vstore}
C {lab_pin.sym} 2420 2670 0 0 {name=l377 lab=vstore}
C {lab_pin.sym} 2420 2730 0 0 {name=l378 lab=below}
T {below Ua when high} 2440 2640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 2700 0 0 {name=MV2 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2780 2700 0 0 {name=l379 lab=out2}
C {lab_pin.sym} 2820 2700 0 0 {name=l380 lab=gnd}
C {lab_pin.sym} 2820 2670 0 0 {name=l381 lab=below}
C {lab_pin.sym} 2820 2730 0 0 {name=l382 lab=gnd}
T {below inverter} 2840 2640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3200 2700 0 0 {name=MR1 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3180 2700 0 0 {name=l383 lab=ready}
C {lab_pin.sym} 3220 2700 0 0 {name=l384 lab=vstore}
C {lab_pin.sym} 3220 2670 0 0 {name=l385 lab=vstore}
C {lab_pin.sym} 3220 2730 0 0 {name=l386 lab=readyb}
T {ready inverter} 3240 2640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 2700 0 0 {name=MR2 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3580 2700 0 0 {name=l387 lab=ready}
C {lab_pin.sym} 3620 2700 0 0 {name=l388 lab=gnd}
C {lab_pin.sym} 3620 2670 0 0 {name=l389 lab=readyb}
C {lab_pin.sym} 3620 2730 0 0 {name=l390 lab=gnd}
T {ready inverter} 3640 2640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 3000 0 0 {name=MN1 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 3000 0 0 {name=l391 lab=below}
C {lab_pin.sym} 20 3000 0 0 {name=l392 lab=vstore}
C {lab_pin.sym} 20 2970 0 0 {name=l393 lab=vstore}
C {lab_pin.sym} 20 3030 0 0 {name=l394 lab=nor}
T {NOR pull-up} 40 2940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 3000 0 0 {name=MN2 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 3000 0 0 {name=l395 lab=readyb}
C {lab_pin.sym} 420 3000 0 0 {name=l396 lab=vstore}
C {lab_pin.sym} 420 2970 0 0 {name=l397 lab=nor}
C {lab_pin.sym} 420 3030 0 0 {name=l398 lab=en}
T {NOR pull-up} 440 2940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 3000 0 0 {name=MN3 L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 780 3000 0 0 {name=l399 lab=below}
C {lab_pin.sym} 820 3000 0 0 {name=l400 lab=gnd}
C {lab_pin.sym} 820 2970 0 0 {name=l401 lab=en}
C {lab_pin.sym} 820 3030 0 0 {name=l402 lab=gnd}
T {lvt pull-downs win below 0.4 V} 840 2940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 3000 0 0 {name=MN4 L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1180 3000 0 0 {name=l403 lab=readyb}
C {lab_pin.sym} 1220 3000 0 0 {name=l404 lab=gnd}
C {lab_pin.sym} 1220 2970 0 0 {name=l405 lab=en}
C {lab_pin.sym} 1220 3030 0 0 {name=l406 lab=gnd}
T {holds en low until ready} 1240 2940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 3000 0 0 {name=MN5 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 3000 0 0 {name=l407 lab=en}
C {lab_pin.sym} 1620 3000 0 0 {name=l408 lab=vstore}
C {lab_pin.sym} 1620 2970 0 0 {name=l409 lab=vstore}
C {lab_pin.sym} 1620 3030 0 0 {name=l410 lab=enb}
T {enb for the tap short} 1640 2940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 3000 0 0 {name=MN6 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1980 3000 0 0 {name=l411 lab=en}
C {lab_pin.sym} 2020 3000 0 0 {name=l412 lab=gnd}
C {lab_pin.sym} 2020 2970 0 0 {name=l413 lab=enb}
C {lab_pin.sym} 2020 3030 0 0 {name=l414 lab=gnd}
T {enb for the tap short} 2040 2940 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 3000 0 0 {name=CK model=cap_mim_m3_1 W=1.4 L=1.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 2400 2970 0 0 {name=l415 lab=en}
C {lab_pin.sym} 2400 3030 0 0 {name=l416 lab=kick}
T {4 fF, lifts kick about 1 V as en rises} 2440 2940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 3000 0 0 {name=MKB L=1 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2780 3000 0 0 {name=l417 lab=ib}
C {lab_pin.sym} 2820 3000 0 0 {name=l418 lab=gnd}
C {lab_pin.sym} 2820 2970 0 0 {name=l419 lab=kick}
C {lab_pin.sym} 2820 3030 0 0 {name=l420 lab=gnd}
T {bleeds kick at 2 ib, about 0.4 us at ss_cold} 2840 2940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 3000 0 0 {name=MK L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3180 3000 0 0 {name=l421 lab=kick}
C {lab_pin.sym} 3220 3000 0 0 {name=l422 lab=gnd}
C {lab_pin.sym} 3220 2970 0 0 {name=l423 lab=fall}
C {lab_pin.sym} 3220 3030 0 0 {name=l424 lab=gnd}
T {pulls fall to gnd while kick is high} 3240 2940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 3000 0 0 {name=MKN L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3580 3000 0 0 {name=l425 lab=kick}
C {lab_pin.sym} 3620 3000 0 0 {name=l426 lab=gnd}
C {lab_pin.sym} 3620 2970 0 0 {name=l427 lab=kickb}
C {lab_pin.sym} 3620 3030 0 0 {name=l428 lab=gnd}
T {kick inverter} 3640 2940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 3300 0 0 {name=MKU L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 3300 0 0 {name=l429 lab=pbias}
C {lab_pin.sym} 20 3300 0 0 {name=l430 lab=vstore}
C {lab_pin.sym} 20 3270 0 0 {name=l431 lab=vstore}
C {lab_pin.sym} 20 3330 0 0 {name=l432 lab=kickb}
T {current-source pull-up, about 2 ib} 40 3240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 3300 0 0 {name=MKP L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 3300 0 0 {name=l433 lab=kickb}
C {lab_pin.sym} 420 3300 0 0 {name=l434 lab=vstore}
C {lab_pin.sym} 420 3270 0 0 {name=l435 lab=vstore}
C {lab_pin.sym} 420 3330 0 0 {name=l436 lab=pfall}
T {fall copies off while kick is high, L 1 against leakage at ff_hot} 440 3240 0 0 0.2 0.2 {}
C {capa.sym} 800 3300 0 0 {name=CW1 m=1 value=3f lvs_ignore=open}
C {lab_pin.sym} 800 3270 0 0 {name=l437 lab=inp}
C {lab_pin.sym} 800 3330 0 0 {name=l438 lab=gnd}
T {wire load} 840 3240 0 0 0.2 0.2 {}
C {capa.sym} 1200 3300 0 0 {name=CW2 m=1 value=3f lvs_ignore=open}
C {lab_pin.sym} 1200 3270 0 0 {name=l439 lab=out1}
C {lab_pin.sym} 1200 3330 0 0 {name=l440 lab=gnd}
T {wire load} 1240 3240 0 0 0.2 0.2 {}
C {capa.sym} 1600 3300 0 0 {name=CW3 m=1 value=3f lvs_ignore=open}
C {lab_pin.sym} 1600 3270 0 0 {name=l441 lab=out2}
C {lab_pin.sym} 1600 3330 0 0 {name=l442 lab=gnd}
T {wire load} 1640 3240 0 0 0.2 0.2 {}
C {capa.sym} 2000 3300 0 0 {name=CW4 m=1 value=5f lvs_ignore=open}
C {lab_pin.sym} 2000 3270 0 0 {name=l443 lab=en}
C {lab_pin.sym} 2000 3330 0 0 {name=l444 lab=gnd}
T {wire load} 2040 3240 0 0 0.2 0.2 {}
C {iopin.sym} -600 -100 0 0 {name=p1 lab=vstore}
C {iopin.sym} -600 -80 0 0 {name=p2 lab=gnd}
C {iopin.sym} -600 -60 0 0 {name=p3 lab=ib}
C {iopin.sym} -600 -40 0 0 {name=p4 lab=vref}
C {iopin.sym} -600 -20 0 0 {name=p5 lab=ready}
C {iopin.sym} -600 0 0 0 {name=p6 lab=en}
