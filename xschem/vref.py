from schematic import *
N='nfet_01v8'; NL='nfet_01v8_lvt'; PL='pfet_01v8_lvt'; NV='nfet_03v3_nvt'
wn, ln = 1, 2          # nfet_01v8 diodes MH2 and MH3
wm, lm = 2, 2          # MH1 and the sinks, 4 um2 for matching
wl, ll = 4.1, 2        # lvt followers, 4.1x the width of a diode at the same current
wp, lp = 0.84, 8       # PMOS feeds, L 8 against vstore and for matching
d=[]

# STAGE 1
d.append(mos('nfet',N,'MH1',wm,lm,'ib','ib','gnd','gnd','takes ib, master of every sink'))
d.append(mos('nfet',NL,'ML1',wl,ll,'x1','ib','s1','gnd','follower, s1 = ib - Vgs_lvt'))
d.append(mos('nfet',NV,'MC1',0.42,0.8,'pf','ib','x1','gnd','native cascode, holds ML1 drain near ib, narrow for little drain capacitance on pf'))
d.append(mos('pfet',PL,'MPF',wp,lp,'pf','pf','vstore','vstore','feed diode, carries the ML1 current'))
d.append(mos('nfet',N,'MS1A',wm,lm,'s1','ib','gnd','gnd','s1 sink, 2 units: ML1 and the MH2 feed, so ML1 settles at one unit'))
d.append(mos('nfet',N,'MS1B',wm,lm,'s1','ib','gnd','gnd','as MS1A'))

# STAGE 2
d.append(mos('pfet',PL,'MF2',wp,lp,'c2','pf','vstore','vstore','feed into MH2, copy of ML1'))
d.append(mos('nfet',N,'MH2',wn,ln,'c2','c2','s1','gnd','diode on s1, body at gnd'))
d.append(mos('nfet',NV,'MC2',0.42,0.8,'vstore','c2','x2','gnd','native cascode, keeps vstore off ML2, narrow for a small gate on c2'))
d.append(mos('nfet',NL,'ML2',wl,ll,'x2','c2','s2','gnd','follower, s2 = c2 - Vgs_lvt'))
d.append(mos('nfet',N,'MS2A',wm,lm,'s2','ib','gnd','gnd','s2 sink, 2 units: ML2 and the MH3 feed'))
d.append(mos('nfet',N,'MS2B',wm,lm,'s2','ib','gnd','gnd','as MS2A'))

# STAGE 3
d.append(mos('pfet',PL,'MF3',wp,lp,'c3','pf','vstore','vstore','feed into MH3, copy of ML1'))
d.append(mos('nfet',N,'MH3',wn,ln,'c3','c3','s2','gnd','diode on s2, body at gnd'))
d.append(mos('nfet',NV,'MC3',0.42,0.8,'vstore','c3','x3','gnd','native cascode, keeps vstore off ML3, narrow for a small gate on c3'))
d.append(mos('nfet',NL,'ML3',wl,ll,'x3','c3','vref','gnd','output follower'))
d.append(mos('nfet',N,'MS3',wm,lm,'vref','ib','gnd','gnd','output sink, one unit'))

# START-UP
# natives from vstore lift c2 and c3 to about the stage before while they
# are below it, so the feeds only add the last 0.16 V; once settled they
# sit 0.16 V under threshold
d.append(mos('nfet',NV,'MK2',0.42,0.9,'vstore','ib','c2','gnd','precharges c2 to about ib'))
d.append(mos('nfet',NV,'MK3',0.42,0.9,'vstore','c2','c3','gnd','precharges c3 to about c2'))

# WIRE LOADS
d.append(capa('CW1','5f','vref','gnd','wire load'))
d.append(capa('CW2','3f','ib','gnd','wire load'))
d.append(capa('CW3','3f','s1','gnd','wire load'))
d.append(capa('CW4','3f','s2','gnd','wire load'))
d.append(capa('CW5','3f','pf','vstore','wire load, PMOS line referenced to vstore'))
write(__file__, d, ['vstore','gnd','ib','vref'])
