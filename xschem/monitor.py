from schematic import *
N='nfet_01v8'; NL='nfet_01v8_lvt'; P='pfet_01v8'; PL='pfet_01v8_lvt'
d=[]

# DIVIDER
nodes=['gnd']+[f'd{i}' for i in range(1,28)]+['vstore']
names={7:'inp',25:'top'}
nodes=[names.get(i,n) for i,n in enumerate(nodes)]
for i in range(28):
    low,high=nodes[i],nodes[i+1]
    if i<7:
        d.append(mos('pfet',PL,f'MD{i+1}',8,2,low,low,high,high,'divider diode, own n-well, 16 um2 for matching' if i==0 else 'as MD1'))
    elif i<25:
        d.append(mos('pfet',PL,f'MD{i+1}',8.94,2,low,low,high,high,'12 % wider above the tap, sets Umin at ff_hot where the stack leads' if i==7 else 'as MD8'))
    else:
        d.append(mos('pfet',PL,f'MD{i+1}',7.9,2,low,low,high,high,'narrower, so the three diodes that MH shorts set Ua at ff_hot' if i==25 else 'as MD26'))
d.append(mim('C1',7.0,7.0,'inp','gnd','98 fF, swamps the 3 fF wire and the MI2 gate on the tap'))
d.append(mim('C2',4.18,4.18,'vstore','inp','35 fF, sets Ua at tt and ss_cold, where the capacitors lead on a 1 V/ms ramp'))
d.append(mim('C3',1.4,1.4,'inp','en','4 fF driven by en, moves the capacitive ratio with MH'))
d.append(mos('pfet',P,'MH',0.42,0.15,'top','enb','vstore','vstore','shorts 3 top diodes while en is high, tap 7/25'))

# BIAS
d.append(mos('nfet',N,'MB1',0.42,1,'ib','ib','gnd','gnd','receives ib_mon, small gates so ib settles in 0.5 us'))
d.append(mos('nfet',N,'MB2',0.84,1,'pbias','ib','gnd','gnd','2:1 into the PMOS diode, so pbias keeps up with a 0.5 V/us ramp'))
d.append(mos('pfet',PL,'MB3',0.84,1,'pbias','pbias','vstore','vstore','PMOS bias diode, 2 units'))

# FIRST STAGE
for i in range(2):
    d.append(mos('pfet',PL,f'MT{i+1}',0.42,1,'tail','pbias','vstore','vstore','standing tail, 2 units, about 10 nA' if i==0 else 'as MT1'))
d.append(mos('pfet',PL,'MI1',1.84,2.17,'mirror','vref','tail','tail','input pair, lvt for 1.1 V at ss_cold, 4 um2 trades the Ua spread against the charge its gate pushes into vref on a ramp, W/L 0.85 leaves the boosted tail headroom at a falling crossing near 1.1 V'))
d.append(mos('pfet',PL,'MI2',1.84,2.17,'out1','inp','tail','tail','input pair, out1 high reads as below Ua'))
d.append(mos('nfet',N,'ML1',1,4,'mirror','mirror','gnd','gnd','mirror load, 4 um2 for matching'))
d.append(mos('nfet',N,'ML2',1,4,'out1','mirror','gnd','gnd','mirror load'))
d.append(mos('nfet',N,'MCL',0.42,1,'out1','out1','gnd','gnd','holds out1 near 0.45 V, just above the MC1 threshold, so the rising decision swings little'))
d.append(mos('pfet',P,'MQ',0.42,0.15,'out1','ready','tail','vstore','holds out1 at below Ua until ready, so the stage leaves reset settled'))

# RISE BOOST
# The rise line is referenced to gnd on purpose. CS draws CS*dv/dt through MSD
# while vstore rises, and the copies add that current to the tail and the
# second-stage load. With vstore still or falling the line sits near vstore
# and the copies are off, so the boost costs no standing current. MSW keeps
# the tail copies off until ready, because before ready out2 is held low and
# the boost would only cost charge. The copies on out2 wait for MSW2, which
# stays off while MZ holds out2 low.
d.append(mos('pfet',PL,'MSD',0.42,1,'rise','rise','vstore','vstore','rise sensor diode, unit of the copies'))
d.append(mim('CS',2.5,2.5,'rise','gnd','12.5 fF, about 7 nA at 0.5 V/us'))
d.append(mos('pfet',P,'MSW',0.84,0.15,'rs','readyb','vstore','vstore','no boost before ready'))
for i in range(8):
    d.append(mos('pfet',PL,f'MST{i+1}',0.42,1,'tail','rise','rs','vstore','8 copies, about 50 nA of tail at 0.36 V/us, the fewest that keep the cold-start enable at tt' if i==0 else 'as MST1'))
for i in range(14):
    d.append(mos('pfet',PL,f'MSC{i+1}',0.42,1,'out2','rise','rs2','vstore','14 copies on out2, the second stage sets most of the rising delay' if i==0 else 'as MSC1'))

# FALL BOOST
# While vstore falls, CF pulls fall below gnd level and MF passes CF*dv/dt
# from the PMOS diode, whose copies add it to the tail. MFB keeps fall near
# gnd while vstore rises. Whatever level MFB leaves on fall after a rise is
# dead time on the next fall, so MFB is wide and lvt, and MF is two units of
# MB1 to conduct from about 30 mV above gnd.
# The boost only serves the release, so while en is low MFP parks fall on
# vstore and MFE opens the path of MFB. CF then takes no charge on the cold
# start, and pays CF*vstore once when en rises, through MK below. MFE sits
# above MFB, because a switch under it leaves their middle node floating
# high while en is low.
d.append(mim('CF',5.4,5.4,'vstore','fall','58 fF, 29 nA at 0.5 V/us, sized on the release at tt now that the pair no longer kicks vref'))
d.append(mos('nfet',N,'MF',0.84,1,'pfall','ib','fall','gnd','fall sensor, gate on the ib line, 2 units of MB1 so it conducts before fall reaches gnd'))
d.append(mos('nfet',N,'MFE',0.42,4,'fall','en','fe','gnd','MFB path only while en is high'))
d.append(mos('nfet',NL,'MFB',2,0.5,'fe','fe','gnd','gnd','holds fall near gnd while vstore rises, lvt and wide so it sits low'))
d.append(mos('pfet',P,'MFP',0.42,0.15,'fall','en','vstore','vstore','fall on vstore while en is low'))
d.append(mos('pfet',PL,'MFD',0.42,1,'pfall','pfall','vstore','vstore','fall sensor diode, unit of the copies'))
for i in range(14):
    d.append(mos('pfet',PL,f'MFT{i+1}',0.42,1,'tail','pfall','vstore','vstore','14 copies, about 270 nA of tail at 0.5 V/us' if i==0 else 'as MFT1'))

# SECOND STAGE
d.append(mos('nfet',NL,'MC1',0.42,0.5,'out2','out1','gnd','gnd','lvt, holds out2 low from 0.3 V of vstore up'))
d.append(mos('pfet',PL,'MC2',0.42,2,'out2','pbias','vstore','vstore','standing load, about 2 nA, L 2 against DIBL'))

# STAGE ALIVE
# out1 reads as above Ua both past the crossing and while the first stage
# carries no current, for example when ready rises with the tail still
# settling at a low storage node. The rise copies would then pull out2 up.
# MZ holds out2 low until the mirror side carries a few nanoamps.
d.append(mos('nfet',N,'MA',0.84,1,'live','mirror','gnd','gnd','short copy of ML1, about 3 times its current, so live falls ahead of the crossing, 0.84 um2 so mismatch cannot hold live high'))
d.append(mos('pfet',PL,'MAP',0.42,4,'live','pbias','vstore','vstore','weak pull-up, half of MC2'))
d.append(mos('pfet',P,'MAR',0.42,0.15,'live','ready','vstore','vstore','live starts high at ready'))
d.append(mos('pfet',P,'MSW2',0.84,0.15,'rs2','live','vstore','vstore','no boost on out2 while MZ holds it'))
d.append(mos('nfet',NL,'MZ',0.42,0.5,'out2','live','gnd','gnd','holds out2 low while the mirror side is off'))
d.append(mos('nfet',N,'MRS',0.42,0.5,'out2','readyb','gnd','gnd','holds out2 low until ready'))

# OUTPUT: en = NOR(below, readyb)
d.append(mos('pfet',P,'MV1',0.42,0.5,'below','out2','vstore','vstore','below Ua when high'))
d.append(mos('nfet',N,'MV2',0.42,0.5,'below','out2','gnd','gnd','below inverter'))
d.append(mos('pfet',P,'MR1',0.42,0.5,'readyb','ready','vstore','vstore','ready inverter'))
d.append(mos('nfet',N,'MR2',0.42,0.5,'readyb','ready','gnd','gnd','ready inverter'))
d.append(mos('pfet',P,'MN1',0.42,0.5,'nor','below','vstore','vstore','NOR pull-up'))
d.append(mos('pfet',P,'MN2',0.42,0.5,'en','readyb','nor','vstore','NOR pull-up'))
d.append(mos('nfet',NL,'MN3',1,0.5,'en','below','gnd','gnd','lvt pull-downs win below 0.4 V'))
d.append(mos('nfet',NL,'MN4',1,0.5,'en','readyb','gnd','gnd','holds en low until ready'))
d.append(mos('pfet',P,'MN5',0.84,0.15,'enb','en','vstore','vstore','enb for the tap short'))
d.append(mos('nfet',N,'MN6',0.42,0.15,'enb','en','gnd','gnd','enb for the tap short'))

# FALL RESET
# MFB alone brings a parked fall node down too slowly, so after a cold-start
# enable the boost missed the first release. CK lifts kick as en rises, MK
# pulls fall to gnd within nanoseconds, and MKB bleeds kick away in a few
# tenths of a microsecond. MKP holds the fall copies off meanwhile, because
# the boost onset lifts the tail and, through MI1, vref. While out2 is still
# settling that made en chatter at Ua, and near the falling crossing it
# makes a false start, so the reset ends well before any release.
d.append(mim('CK',1.4,1.4,'en','kick','4 fF, lifts kick about 1 V as en rises'))
d.append(mos('nfet',N,'MKB',0.84,1,'kick','ib','gnd','gnd','bleeds kick at 2 ib, about 0.4 us at ss_cold'))
d.append(mos('nfet',N,'MK',0.42,0.5,'fall','kick','gnd','gnd','pulls fall to gnd while kick is high'))
d.append(mos('nfet',N,'MKN',0.42,0.5,'kickb','kick','gnd','gnd','kick inverter'))
d.append(mos('pfet',PL,'MKU',0.42,0.5,'kickb','pbias','vstore','vstore','current-source pull-up, about 2 ib'))
d.append(mos('pfet',P,'MKP',0.42,1,'pfall','kickb','vstore','vstore','fall copies off while kick is high, L 1 against leakage at ff_hot'))

# WIRE LOADS
d.append(capa('CW1','3f','inp','gnd','wire load'))
d.append(capa('CW2','3f','out1','gnd','wire load'))
d.append(capa('CW3','3f','out2','gnd','wire load'))
d.append(capa('CW4','5f','en','gnd','wire load'))
write(__file__, d, ['vstore','gnd','ib','vref','ready','en'], per_row=10)
