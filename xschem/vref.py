from schematic import *
N='nfet_01v8'; NL='nfet_01v8_lvt'
wn, ln, wl, ll, sw, sl = 1, 2, 8, 2, 1, 2
d=[]
d.append(mos('nfet',N,'MH1',wn,ln,'a','a','gnd','gnd','lower diode at ib'))
d.append(mos('nfet',N,'MH2',wn,ln,'ib','ib','a','a','upper diode at ib, own p-well'))
d.append(mos('nfet',NL,'ML1',wl,ll,'vstore','ib','s1','s1','follower, 8x the density of the diodes, own p-well'))
d.append(mos('nfet',N,'MS1',sw,sl,'s1','a','gnd','gnd','follower sink, 1:1 with MH1'))
d.append(mos('nfet',NL,'ML2',2*wl,ll,'vstore','s1','vref','vref','follower at 2 units, own p-well'))
d.append(mos('nfet',N,'MS2A',sw,sl,'vref','a','gnd','gnd','output sink, 2 units so vref recovers from the start-up push'))
d.append(mos('nfet',N,'MS2B',sw,sl,'vref','a','gnd','gnd','output sink'))
d.append(capa('CW1','5f','vref','gnd','wire load'))
d.append(capa('CW2','3f','ib','gnd','wire load'))
d.append(capa('CW3','10f','s1','gnd','wire and p-well load'))
write(__file__, d, ['vstore','gnd','ib','vref'])
