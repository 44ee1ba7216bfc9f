v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -400 0 0 {name=p1 lab=rf}
C {iopin.sym} -300 -370 0 0 {name=p2 lab=vstore}
C {iopin.sym} -300 -340 0 0 {name=p3 lab=gnd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 -250 0 0 {name=Ca1 model=cap_mim_m3_1 W=15.66 L=15.66 MF=1 spiceprefix=X}
C {lab_pin.sym} 700 -280 0 0 {name=l1 lab=a1}
C {lab_pin.sym} 700 -220 0 0 {name=l2 lab=rf}
T {500 fF coupling, 15.66 um square} 730 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 850 0 0 0 {name=Mc1 L=0.15 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 870 -30 0 0 {name=l3 lab=gnd}
C {lab_pin.sym} 830 0 0 0 {name=l4 lab=a1}
C {lab_pin.sym} 870 30 0 0 {name=l5 lab=a1}
C {lab_pin.sym} 870 0 0 0 {name=l6 lab=a1}
T {clamp diode, W 3 at minimum L keeps a1 light, wider loses more in the match at ss_cold} 800 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 0 0 0 {name=Mp1 L=0.15 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 -30 0 0 {name=l7 lab=a1}
C {lab_pin.sym} 1080 0 0 0 {name=l8 lab=h1}
C {lab_pin.sym} 1120 30 0 0 {name=l9 lab=h1}
C {lab_pin.sym} 1120 0 0 0 {name=l10 lab=h1}
T {pump diode, W 3 as the clamp diode, its source loads the a node too} 1050 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 0 0 0 {name=Ch1 model=cap_mim_m3_1 W=11.0 L=11.0 MF=1 spiceprefix=X}
C {lab_pin.sym} 1300 -30 0 0 {name=l11 lab=h1}
C {lab_pin.sym} 1300 30 0 0 {name=l12 lab=gnd}
T {250 fF hold, ripple under 8 mV, less charge at start} 1320 -20 0 0 0.2 0.2 {}
C {capa.sym} 700 250 0 0 {name=Cw1 m=1 value=4f lvs_ignore=open}
C {lab_pin.sym} 700 220 0 0 {name=l14 lab=a1}
C {lab_pin.sym} 700 280 0 0 {name=l15 lab=gnd}
T {a1 wire and n-well estimate} 720 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 -250 0 0 {name=Ca2 model=cap_mim_m3_1 W=15.66 L=15.66 MF=1 spiceprefix=X}
C {lab_pin.sym} 1400 -280 0 0 {name=l16 lab=a2}
C {lab_pin.sym} 1400 -220 0 0 {name=l17 lab=rf}
T {500 fF coupling, 15.66 um square} 1430 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1550 0 0 0 {name=Mc2 L=0.15 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1570 -30 0 0 {name=l18 lab=h1}
C {lab_pin.sym} 1530 0 0 0 {name=l19 lab=a2}
C {lab_pin.sym} 1570 30 0 0 {name=l20 lab=a2}
C {lab_pin.sym} 1570 0 0 0 {name=l21 lab=a2}
T {clamp diode, W 3 at minimum L keeps a2 light, wider loses more in the match at ss_cold} 1500 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=Mp2 L=0.15 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 0 {name=l22 lab=a2}
C {lab_pin.sym} 1780 0 0 0 {name=l23 lab=h2}
C {lab_pin.sym} 1820 30 0 0 {name=l24 lab=h2}
C {lab_pin.sym} 1820 0 0 0 {name=l25 lab=h2}
T {pump diode, W 3 as the clamp diode, its source loads the a node too} 1750 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 0 0 0 {name=Ch2 model=cap_mim_m3_1 W=11.0 L=11.0 MF=1 spiceprefix=X}
C {lab_pin.sym} 2000 -30 0 0 {name=l26 lab=h2}
C {lab_pin.sym} 2000 30 0 0 {name=l27 lab=gnd}
T {250 fF hold, ripple under 8 mV, less charge at start} 2020 -20 0 0 0.2 0.2 {}
C {capa.sym} 1400 250 0 0 {name=Cw2 m=1 value=4f lvs_ignore=open}
C {lab_pin.sym} 1400 220 0 0 {name=l29 lab=a2}
C {lab_pin.sym} 1400 280 0 0 {name=l30 lab=gnd}
T {a2 wire and n-well estimate} 1420 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 -250 0 0 {name=Ca3 model=cap_mim_m3_1 W=15.66 L=15.66 MF=1 spiceprefix=X}
C {lab_pin.sym} 2100 -280 0 0 {name=l31 lab=a3}
C {lab_pin.sym} 2100 -220 0 0 {name=l32 lab=rf}
T {500 fF coupling, 15.66 um square} 2130 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2250 0 0 0 {name=Mc3 L=0.15 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2270 -30 0 0 {name=l33 lab=h2}
C {lab_pin.sym} 2230 0 0 0 {name=l34 lab=a3}
C {lab_pin.sym} 2270 30 0 0 {name=l35 lab=a3}
C {lab_pin.sym} 2270 0 0 0 {name=l36 lab=a3}
T {clamp diode, W 3 at minimum L keeps a3 light, wider loses more in the match at ss_cold} 2200 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 0 0 0 {name=Mp3 L=0.15 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 -30 0 0 {name=l37 lab=a3}
C {lab_pin.sym} 2480 0 0 0 {name=l38 lab=h3}
C {lab_pin.sym} 2520 30 0 0 {name=l39 lab=h3}
C {lab_pin.sym} 2520 0 0 0 {name=l40 lab=h3}
T {pump diode, W 3 as the clamp diode, its source loads the a node too} 2450 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2700 0 0 0 {name=Ch3 model=cap_mim_m3_1 W=11.0 L=11.0 MF=1 spiceprefix=X}
C {lab_pin.sym} 2700 -30 0 0 {name=l41 lab=h3}
C {lab_pin.sym} 2700 30 0 0 {name=l42 lab=gnd}
T {250 fF hold, ripple under 8 mV, less charge at start} 2720 -20 0 0 0.2 0.2 {}
C {capa.sym} 2100 250 0 0 {name=Cw3 m=1 value=4f lvs_ignore=open}
C {lab_pin.sym} 2100 220 0 0 {name=l44 lab=a3}
C {lab_pin.sym} 2100 280 0 0 {name=l45 lab=gnd}
T {a3 wire and n-well estimate} 2120 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2800 -250 0 0 {name=Ca4 model=cap_mim_m3_1 W=15.66 L=15.66 MF=1 spiceprefix=X}
C {lab_pin.sym} 2800 -280 0 0 {name=l46 lab=a4}
C {lab_pin.sym} 2800 -220 0 0 {name=l47 lab=rf}
T {500 fF coupling, 15.66 um square} 2830 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2950 0 0 0 {name=Mc4 L=0.15 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2970 -30 0 0 {name=l48 lab=h3}
C {lab_pin.sym} 2930 0 0 0 {name=l49 lab=a4}
C {lab_pin.sym} 2970 30 0 0 {name=l50 lab=a4}
C {lab_pin.sym} 2970 0 0 0 {name=l51 lab=a4}
T {clamp diode, W 3 at minimum L keeps a4 light, wider loses more in the match at ss_cold} 2900 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3200 0 0 0 {name=Mp4 L=0.15 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 -30 0 0 {name=l52 lab=a4}
C {lab_pin.sym} 3180 0 0 0 {name=l53 lab=h4}
C {lab_pin.sym} 3220 30 0 0 {name=l54 lab=h4}
C {lab_pin.sym} 3220 0 0 0 {name=l55 lab=h4}
T {pump diode, W 3 as the clamp diode, its source loads the a node too} 3150 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3400 0 0 0 {name=Ch4 model=cap_mim_m3_1 W=11.0 L=11.0 MF=1 spiceprefix=X}
C {lab_pin.sym} 3400 -30 0 0 {name=l56 lab=h4}
C {lab_pin.sym} 3400 30 0 0 {name=l57 lab=gnd}
T {250 fF hold, ripple under 8 mV, less charge at start} 3420 -20 0 0 0.2 0.2 {}
C {capa.sym} 2800 250 0 0 {name=Cw4 m=1 value=4f lvs_ignore=open}
C {lab_pin.sym} 2800 220 0 0 {name=l59 lab=a4}
C {lab_pin.sym} 2800 280 0 0 {name=l60 lab=gnd}
T {a4 wire and n-well estimate} 2820 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3500 -250 0 0 {name=Ca5 model=cap_mim_m3_1 W=15.66 L=15.66 MF=1 spiceprefix=X}
C {lab_pin.sym} 3500 -280 0 0 {name=l61 lab=a5}
C {lab_pin.sym} 3500 -220 0 0 {name=l62 lab=rf}
T {500 fF coupling, 15.66 um square} 3530 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3650 0 0 0 {name=Mc5 L=0.15 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3670 -30 0 0 {name=l63 lab=h4}
C {lab_pin.sym} 3630 0 0 0 {name=l64 lab=a5}
C {lab_pin.sym} 3670 30 0 0 {name=l65 lab=a5}
C {lab_pin.sym} 3670 0 0 0 {name=l66 lab=a5}
T {clamp diode, W 3 at minimum L keeps a5 light, wider loses more in the match at ss_cold} 3600 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3900 0 0 0 {name=Mp5 L=0.15 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3920 -30 0 0 {name=l67 lab=a5}
C {lab_pin.sym} 3880 0 0 0 {name=l68 lab=h5}
C {lab_pin.sym} 3920 30 0 0 {name=l69 lab=h5}
C {lab_pin.sym} 3920 0 0 0 {name=l70 lab=h5}
T {pump diode, W 3 as the clamp diode, its source loads the a node too} 3850 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4100 0 0 0 {name=Ch5 model=cap_mim_m3_1 W=11.0 L=11.0 MF=1 spiceprefix=X}
C {lab_pin.sym} 4100 -30 0 0 {name=l71 lab=h5}
C {lab_pin.sym} 4100 30 0 0 {name=l72 lab=gnd}
T {250 fF hold, ripple under 8 mV, less charge at start} 4120 -20 0 0 0.2 0.2 {}
C {capa.sym} 3500 250 0 0 {name=Cw5 m=1 value=4f lvs_ignore=open}
C {lab_pin.sym} 3500 220 0 0 {name=l74 lab=a5}
C {lab_pin.sym} 3500 280 0 0 {name=l75 lab=gnd}
T {a5 wire and n-well estimate} 3520 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4200 -250 0 0 {name=Ca6 model=cap_mim_m3_1 W=15.66 L=15.66 MF=1 spiceprefix=X}
C {lab_pin.sym} 4200 -280 0 0 {name=l76 lab=a6}
C {lab_pin.sym} 4200 -220 0 0 {name=l77 lab=rf}
T {500 fF coupling, 15.66 um square} 4230 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4350 0 0 0 {name=Mc6 L=0.15 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4370 -30 0 0 {name=l78 lab=h5}
C {lab_pin.sym} 4330 0 0 0 {name=l79 lab=a6}
C {lab_pin.sym} 4370 30 0 0 {name=l80 lab=a6}
C {lab_pin.sym} 4370 0 0 0 {name=l81 lab=a6}
T {clamp diode, W 3 at minimum L keeps a6 light, wider loses more in the match at ss_cold} 4300 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4600 0 0 0 {name=Mp6 L=0.15 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4620 -30 0 0 {name=l82 lab=a6}
C {lab_pin.sym} 4580 0 0 0 {name=l83 lab=h6}
C {lab_pin.sym} 4620 30 0 0 {name=l84 lab=h6}
C {lab_pin.sym} 4620 0 0 0 {name=l85 lab=h6}
T {pump diode, W 3 as the clamp diode, its source loads the a node too} 4550 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4800 0 0 0 {name=Ch6 model=cap_mim_m3_1 W=11.0 L=11.0 MF=1 spiceprefix=X}
C {lab_pin.sym} 4800 -30 0 0 {name=l86 lab=h6}
C {lab_pin.sym} 4800 30 0 0 {name=l87 lab=gnd}
T {250 fF hold, ripple under 8 mV, less charge at start} 4820 -20 0 0 0.2 0.2 {}
C {capa.sym} 4200 250 0 0 {name=Cw6 m=1 value=4f lvs_ignore=open}
C {lab_pin.sym} 4200 220 0 0 {name=l89 lab=a6}
C {lab_pin.sym} 4200 280 0 0 {name=l90 lab=gnd}
T {a6 wire and n-well estimate} 4220 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4900 -250 0 0 {name=Ca7 model=cap_mim_m3_1 W=15.66 L=15.66 MF=1 spiceprefix=X}
C {lab_pin.sym} 4900 -280 0 0 {name=l91 lab=a7}
C {lab_pin.sym} 4900 -220 0 0 {name=l92 lab=rf}
T {500 fF coupling, 15.66 um square} 4930 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5050 0 0 0 {name=Mc7 L=0.15 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5070 -30 0 0 {name=l93 lab=h6}
C {lab_pin.sym} 5030 0 0 0 {name=l94 lab=a7}
C {lab_pin.sym} 5070 30 0 0 {name=l95 lab=a7}
C {lab_pin.sym} 5070 0 0 0 {name=l96 lab=a7}
T {clamp diode, W 3 at minimum L keeps a7 light, wider loses more in the match at ss_cold} 5000 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5300 0 0 0 {name=Mp7 L=0.15 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5320 -30 0 0 {name=l97 lab=a7}
C {lab_pin.sym} 5280 0 0 0 {name=l98 lab=h7}
C {lab_pin.sym} 5320 30 0 0 {name=l99 lab=h7}
C {lab_pin.sym} 5320 0 0 0 {name=l100 lab=h7}
T {pump diode, W 3 as the clamp diode, its source loads the a node too} 5250 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5500 0 0 0 {name=Ch7 model=cap_mim_m3_1 W=11.0 L=11.0 MF=1 spiceprefix=X}
C {lab_pin.sym} 5500 -30 0 0 {name=l101 lab=h7}
C {lab_pin.sym} 5500 30 0 0 {name=l102 lab=gnd}
T {250 fF hold, ripple under 8 mV, less charge at start} 5520 -20 0 0 0.2 0.2 {}
C {capa.sym} 4900 250 0 0 {name=Cw7 m=1 value=4f lvs_ignore=open}
C {lab_pin.sym} 4900 220 0 0 {name=l104 lab=a7}
C {lab_pin.sym} 4900 280 0 0 {name=l105 lab=gnd}
T {a7 wire and n-well estimate} 4920 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5600 -250 0 0 {name=Ca8 model=cap_mim_m3_1 W=15.66 L=15.66 MF=1 spiceprefix=X}
C {lab_pin.sym} 5600 -280 0 0 {name=l106 lab=a8}
C {lab_pin.sym} 5600 -220 0 0 {name=l107 lab=rf}
T {500 fF coupling, 15.66 um square} 5630 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5750 0 0 0 {name=Mc8 L=0.15 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5770 -30 0 0 {name=l108 lab=h7}
C {lab_pin.sym} 5730 0 0 0 {name=l109 lab=a8}
C {lab_pin.sym} 5770 30 0 0 {name=l110 lab=a8}
C {lab_pin.sym} 5770 0 0 0 {name=l111 lab=a8}
T {clamp diode, W 3 at minimum L keeps a8 light, wider loses more in the match at ss_cold} 5700 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 6000 0 0 0 {name=Mp8 L=0.15 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6020 -30 0 0 {name=l112 lab=a8}
C {lab_pin.sym} 5980 0 0 0 {name=l113 lab=vstore}
C {lab_pin.sym} 6020 30 0 0 {name=l114 lab=vstore}
C {lab_pin.sym} 6020 0 0 0 {name=l115 lab=vstore}
T {pump diode, W 3 as the clamp diode, its source loads the a node too} 5950 60 0 0 0.2 0.2 {}
C {capa.sym} 5600 250 0 0 {name=Cw8 m=1 value=4f lvs_ignore=open}
C {lab_pin.sym} 5600 220 0 0 {name=l119 lab=a8}
C {lab_pin.sym} 5600 280 0 0 {name=l120 lab=gnd}
T {a8 wire and n-well estimate} 5620 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 600 0 0 {name=Cs1 model=cap_mim_m3_1 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 700 570 0 0 {name=l121 lab=vstore}
C {lab_pin.sym} 700 630 0 0 {name=l122 lab=gnd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 600 0 0 {name=Cs2 model=cap_mim_m3_1 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 900 570 0 0 {name=l123 lab=vstore}
C {lab_pin.sym} 900 630 0 0 {name=l124 lab=gnd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 600 0 0 {name=Cs3 model=cap_mim_m3_1 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 1100 570 0 0 {name=l125 lab=vstore}
C {lab_pin.sym} 1100 630 0 0 {name=l126 lab=gnd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 600 0 0 {name=Cs4 model=cap_mim_m3_1 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 1300 570 0 0 {name=l127 lab=vstore}
C {lab_pin.sym} 1300 630 0 0 {name=l128 lab=gnd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 600 0 0 {name=Cs5 model=cap_mim_m3_1 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 1500 570 0 0 {name=l129 lab=vstore}
C {lab_pin.sym} 1500 630 0 0 {name=l130 lab=gnd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 600 0 0 {name=Cs6 model=cap_mim_m3_1 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 1700 570 0 0 {name=l131 lab=vstore}
C {lab_pin.sym} 1700 630 0 0 {name=l132 lab=gnd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 600 0 0 {name=Cs7 model=cap_mim_m3_1 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 1900 570 0 0 {name=l133 lab=vstore}
C {lab_pin.sym} 1900 630 0 0 {name=l134 lab=gnd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 600 0 0 {name=Cs8 model=cap_mim_m3_1 W=24.85 L=24.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 2100 570 0 0 {name=l135 lab=vstore}
C {lab_pin.sym} 2100 630 0 0 {name=l136 lab=gnd}
T {storage 10 pF as eight 1.25 pF MIMs, 24.85 um square, also the stage 8 hold} 700 680 0 0 0.2 0.2 {}
C {capa.sym} 1300 250 0 0 {name=Cwh1 m=1 value=3f lvs_ignore=open}
C {lab_pin.sym} 1300 220 0 0 {name=lh1a lab=h1}
C {lab_pin.sym} 1300 280 0 0 {name=lh1b lab=gnd}
T {h1 wire estimate} 1320 300 0 0 0.2 0.2 {}
C {capa.sym} 2000 250 0 0 {name=Cwh2 m=1 value=3f lvs_ignore=open}
C {lab_pin.sym} 2000 220 0 0 {name=lh2a lab=h2}
C {lab_pin.sym} 2000 280 0 0 {name=lh2b lab=gnd}
T {h2 wire estimate} 2020 300 0 0 0.2 0.2 {}
C {capa.sym} 2700 250 0 0 {name=Cwh3 m=1 value=3f lvs_ignore=open}
C {lab_pin.sym} 2700 220 0 0 {name=lh3a lab=h3}
C {lab_pin.sym} 2700 280 0 0 {name=lh3b lab=gnd}
T {h3 wire estimate} 2720 300 0 0 0.2 0.2 {}
C {capa.sym} 3400 250 0 0 {name=Cwh4 m=1 value=3f lvs_ignore=open}
C {lab_pin.sym} 3400 220 0 0 {name=lh4a lab=h4}
C {lab_pin.sym} 3400 280 0 0 {name=lh4b lab=gnd}
T {h4 wire estimate} 3420 300 0 0 0.2 0.2 {}
C {capa.sym} 4100 250 0 0 {name=Cwh5 m=1 value=3f lvs_ignore=open}
C {lab_pin.sym} 4100 220 0 0 {name=lh5a lab=h5}
C {lab_pin.sym} 4100 280 0 0 {name=lh5b lab=gnd}
T {h5 wire estimate} 4120 300 0 0 0.2 0.2 {}
C {capa.sym} 4800 250 0 0 {name=Cwh6 m=1 value=3f lvs_ignore=open}
C {lab_pin.sym} 4800 220 0 0 {name=lh6a lab=h6}
C {lab_pin.sym} 4800 280 0 0 {name=lh6b lab=gnd}
T {h6 wire estimate} 4820 300 0 0 0.2 0.2 {}
C {capa.sym} 5500 250 0 0 {name=Cwh7 m=1 value=3f lvs_ignore=open}
C {lab_pin.sym} 5500 220 0 0 {name=lh7a lab=h7}
C {lab_pin.sym} 5500 280 0 0 {name=lh7b lab=gnd}
T {h7 wire estimate} 5520 300 0 0 0.2 0.2 {}
