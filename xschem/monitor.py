from schematic import *
N='nfet_01v8'; NL='nfet_01v8_lvt'; P='pfet_01v8'; PL='pfet_01v8_lvt'
d=[]

nodes=['gnd']+[f'd{i}' for i in range(1,28)]+['vstore']
names={7:'inp',25:'top'}
nodes=[names.get(i,n) for i,n in enumerate(nodes)]
for i in range(28):
    low,high=nodes[i],nodes[i+1]
    if i<7:
        d.append(mos('pfet',PL,f'MD{i+1}',8,2,low,low,high,high,'divider diode, own n-well, 16 um2 for matching' if i==0 else 'as MD1'))
    else:
        d.append(mos('pfet',PL,f'MD{i+1}',8.7,2,low,low,high,high,'9 % wider above the tap, lowers Ua by about 3 %' if i==7 else 'as MD8'))
d.append(mim('C1',14.2,14.2,'inp','gnd','MIM divider, 20.16 of 28 units'))
d.append(mim('C2',8.37,8.37,'vstore','inp','7 of 28 units, lowers the fast-ramp Ua to match the stack'))
d.append(mim('C3',2.9,2.9,'inp','en','0.84 units driven by en, tap 7/28 to 7/25 like MH'))
d.append(mos('pfet',P,'MH',0.42,0.15,'top','enb','vstore','vstore','shorts 3 top diodes while en is high, tap 7/25'))
# bias
d.append(mos('nfet',N,'MB1',0.42,1,'ib','ib','gnd','gnd','receives ib_mon, small gates so ib settles in 0.5 us'))
d.append(mos('nfet',N,'MB2',0.84,1,'pbias','ib','gnd','gnd','2:1 into the PMOS diode, so pbias keeps up with a 0.5 V/us ramp'))
d.append(mos('pfet',PL,'MB3',0.84,0.5,'pbias','pbias','vstore','vstore','PMOS bias diode, 2 units, small gates on pbias'))
# first stage
d.append(mos('pfet',PL,'MT1',0.42,0.5,'tail','pbias','vstore','vstore','tail, 1 unit'))
d.append(mos('pfet',PL,'MT2',0.84,0.5,'boost','pbias','vstore','vstore','tail boost, 2 units while en is high'))
d.append(mos('pfet',P,'MT3',1,0.15,'tail','enb','boost','vstore','boost switch'))
d.append(mos('pfet',PL,'MI1',4,2,'mirror','vref','tail','tail','input pair, lvt for 1.1 V at ss_cold'))
d.append(mos('pfet',PL,'MI2',4,2,'out1','inp','tail','tail','input pair, out1 starts high, which reads as below Ua'))
d.append(mos('nfet',N,'ML1',1,2,'mirror','mirror','gnd','gnd','mirror load, L 2 keeps the mirror pole under 1 us'))
d.append(mos('nfet',N,'ML2',1,2,'out1','mirror','gnd','gnd','mirror load'))
# second stage
d.append(mos('nfet',N,'MC1',0.5,0.5,'out2','out1','gnd','gnd','second stage, small gate on out1'))
d.append(mos('pfet',PL,'MC2',0.84,0.5,'out2','pbias','vstore','vstore','second stage load, 2 units, slews out2 near 1.5 V/us'))
d.append(mos('pfet',PL,'MC3',0.84,0.5,'boost2','pbias','vstore','vstore','second stage boost, 2 units'))
d.append(mos('pfet',P,'MC4',1,0.15,'out2','enb','boost2','vstore','boost switch'))
# output: en = NOR(below, readyb)
d.append(mos('nfet',N,'MRS',0.42,0.5,'out2','readyb','gnd','gnd','holds out2 low until ready, so the first decision starts from below Ua'))
d.append(mos('pfet',P,'MV1',0.42,0.5,'below','out2','vstore','vstore','below Ua when high'))
d.append(mos('nfet',N,'MV2',0.42,0.5,'below','out2','gnd','gnd','below inverter'))
d.append(mos('pfet',P,'MR1',0.42,0.5,'readyb','ready','vstore','vstore','ready inverter'))
d.append(mos('nfet',N,'MR2',0.42,0.5,'readyb','ready','gnd','gnd','ready inverter'))
d.append(mos('pfet',P,'MN1',0.42,0.5,'nor','below','vstore','vstore','NOR pull-up'))
d.append(mos('pfet',P,'MN2',0.42,0.5,'en','readyb','nor','vstore','NOR pull-up'))
d.append(mos('nfet',NL,'MN3',1,0.5,'en','below','gnd','gnd','lvt pull-downs win below 0.4 V'))
d.append(mos('nfet',NL,'MN4',1,0.5,'en','readyb','gnd','gnd','holds en low until ready'))
d.append(mos('pfet',P,'MN5',0.84,0.15,'enb','en','vstore','vstore','enb for the tap short and the boosts'))
d.append(mos('nfet',N,'MN6',0.42,0.15,'enb','en','gnd','gnd','enb for the tap short and the boosts'))
# wire loads
d.append(capa('CW1','3f','inp','gnd','wire load'))
d.append(capa('CW2','3f','out1','gnd','wire load'))
d.append(capa('CW3','3f','out2','gnd','wire load'))
d.append(capa('CW4','5f','en','gnd','wire load'))
write(__file__, d, ['vstore','gnd','ib','vref','ready','en'], per_row=10)
