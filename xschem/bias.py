from schematic import *
N='nfet_01v8'; NL='nfet_01v8_lvt'; P='pfet_01v8'; PL='pfet_01v8_lvt'
d=[]
# core
d.append(mos('pfet',PL,'MP1',0.42,1,'na','pg','vstore','vstore','core mirror, lvt for wake-up near 0.7 V'))
d.append(mos('pfet',PL,'MP2',0.42,1,'pg','pg','vstore','vstore','core mirror diode, small gate keeps pg fast'))
d.append(mos('nfet',N,'MN1',1,1,'na','na','gnd','gnd','unit device'))
d.append(mos('nfet',N,'MN2',4,1,'pg','na','sr','gnd','K = 4, 47 mV of ln K keeps the core alive under mismatch'))
d.append(res('R1',2000,'sr','r1','gnd','2 x 2000 um, short for a small RC'))
d.append(res('R2',2000,'r1','gnd','gnd','second segment'))
# outputs
d.append(mos('pfet',PL,'MO1',0.42,1,'ib_ref','pg','vstore','vstore','ib_ref output, 1:1'))
d.append(mos('pfet',PL,'MO2',0.42,2,'ib_clamp','pg','vstore','vstore','ib_clamp output, about 1:2'))
d.append(mos('pfet',PL,'MO3',0.42,2,'ib_mon','pg','vstore','vstore','ib_mon output, about 1:2'))
# start-up
d.append(mos('pfet',PL,'MSP',0.42,2,'z','pg','vstore','vstore','PMOS side copy, about 1/2'))
d.append(mos('nfet',N,'MSN',2,1,'z','na','gnd','gnd','NMOS side copy, 2x, wins once na is up'))
d.append(mos('pfet',P,'MI1',0.42,4,'zb','z','vstore','vstore','weak pull-up, low trip point'))
d.append(mos('nfet',NL,'MI2',0.42,1,'zb','z','gnd','gnd','lvt for a low trip point at ss_cold'))
d.append(mos('pfet',P,'MI3',0.42,0.5,'kick','zb','vstore','vstore','kick buffer'))
d.append(mos('nfet',N,'MI4',0.42,0.5,'kick','zb','gnd','gnd','kick buffer'))
d.append(mos('pfet',PL,'MK',0.42,8,'na','zb','vstore','vstore','injects into na, long L limits overshoot'))
d.append(mos('pfet',PL,'MKR',0.42,8,'ib_ref','zb','vstore','vstore','precharges the vref input diode'))
# ready
d.append(mos('pfet',PL,'MY',1.68,1,'yd','pg','vstore','vstore','ready delay, 4x copy'))
d.append(mos('pfet',PL,'MYD',0.42,1,'y','y','yd','yd','level shift, y settles one Vsg below vstore, own n-well'))
d.append(mos('nfet',N,'MYR',0.42,0.15,'y','kick','gnd','gnd','clears the delay while kick is high'))
d.append(mos('pfet',P,'MR1',0.42,0.5,'yb','y','vstore','vstore','ready inverter'))
d.append(mos('nfet',NL,'MR2',0.42,0.5,'yb','y','gnd','gnd','lvt, trips near 0.4 V'))
d.append(mos('pfet',P,'MR3',0.84,0.15,'ready','yb','vstore','vstore','ready driver'))
d.append(mos('nfet',N,'MR4',0.42,0.15,'ready','yb','gnd','gnd','ready driver'))
# ready delay
d.append(mim('CY',6,6,'y','gnd','77 fF holds ready about 1 us after the kick, while vref comes back from its start-up overshoot'))
# wire loads
d.append(capa('CW1','5f','pg','gnd','wire load'))
d.append(capa('CW2','3f','na','gnd','wire load'))
d.append(capa('CW3','5f','ready','gnd','wire load'))
d.append(capa('CW4','3f','y','gnd','wire load'))
write(__file__, d, ['vstore','gnd','ib_ref','ib_clamp','ib_mon','ready'])
