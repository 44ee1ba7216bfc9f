from schematic import *
N='nfet_01v8'; NL='nfet_01v8_lvt'; P='pfet_01v8'; PL='pfet_01v8_lvt'; NV='nfet_03v3_nvt'
wp, lp = 0.42, 2       # PMOS mirror unit on pg, small gates so the core settles fast
d=[]

# CORE
d.append(mos('pfet',PL,'MP1',wp,lp,'na','pg','vstore','vstore','core mirror'))
d.append(mos('pfet',PL,'MP2',wp,lp,'pg','pg','vstore','vstore','core mirror diode'))
d.append(mos('nfet',N,'MN1',1,1,'na','na','gnd','gnd','unit device'))
d.append(mos('nfet',NV,'MC',1,0.8,'pg','na','dn','gnd','native cascode, holds MN2 drain near na whatever vstore does'))
d.append(mos('nfet',N,'MN2',4,1,'dn','na','sr','gnd','K = 4, 47 mV of ln K keeps the core alive under mismatch'))
d.append(res('R1',2000,'sr','r1','gnd','2 x 2000 um, short for a small RC'))
d.append(res('R2',2000,'r1','gnd','gnd','second segment'))

# OUTPUTS
d.append(mos('pfet',PL,'MO1',wp,lp,'ib_ref','pg','vstore','vstore','ib_ref output, 1:1'))
d.append(mos('pfet',PL,'MO2',wp,2*lp,'ib_clamp','pg','vstore','vstore','ib_clamp output, about 1:2'))
d.append(mos('pfet',PL,'MO3',wp,2*lp,'ib_mon','pg','vstore','vstore','ib_mon output, about 1:2'))

# START-UP
d.append(mos('pfet',PL,'MSP',wp,4*lp,'z','pg','vstore','vstore','PMOS side copy, about 1/4'))
d.append(mos('nfet',N,'MSN',2,1,'z','na','gnd','gnd','NMOS side copy, 2x, wins once na is up'))
d.append(mos('pfet',P,'MI1',0.42,4,'zb','z','vstore','vstore','weak pull-up, low trip point'))
d.append(mos('nfet',NL,'MI2',0.42,1,'zb','z','gnd','gnd','lvt for a low trip point at ss_cold'))
d.append(mos('pfet',P,'MI3',0.42,0.5,'kick','zb','vstore','vstore','kick buffer'))
d.append(mos('nfet',N,'MI4',0.42,0.5,'kick','zb','gnd','gnd','kick buffer'))
d.append(mos('pfet',PL,'MK',0.42,8,'na','zb','vstore','vstore','injects into na, long L limits overshoot'))
d.append(mos('nfet',N,'MKP',0.42,16,'pg','kick','gnd','gnd','pulls the mirror gates down while kick is high, long L bounds it'))
d.append(mos('nfet',N,'MKS',0.42,0.5,'sr','kick','gnd','gnd','holds the resistor top at gnd during the kick, so its capacitance is not charged'))
d.append(mos('pfet',PL,'MKR',0.42,8,'ib_ref','zb','vstore','vstore','precharges the vref input diode'))

# CORE RUNNING
# stb falls once the core conducts, kicked or not, so that a slow supply
# ramp that wakes the core without a kick still gets a ready. MUV only
# conducts once vstore is one lvt Vsg and one nfet Vgs up, about 0.55 V at tt,
# where the reference can work
d.append(mos('pfet',PL,'MUP',wp,8*lp,'stb','pg','vstore','vstore','weak copy, about 1/8'))
d.append(mos('nfet',N,'MUN',1,0.5,'stb','na','un','gnd','NMOS copy, about 2 units, wins once the core runs'))
d.append(mos('nfet',N,'MUV',2,0.5,'un','lv','gnd','gnd','supply level gate'))
d.append(mos('pfet',PL,'MLV1',4,1,'lv','lv','vstore','vstore','lv sits one lvt Vsg under vstore, wide for a small Vsg'))
d.append(mos('nfet',N,'MLV2',0.42,4,'lv','na','gnd','gnd','about 0.1 unit through MLV1'))
d.append(mim('CSTB',2,2,'vstore','stb','holds stb high on a fast power-up'))

# READY
# y is charged by a copy of the core current once the core runs and the kick
# has ended, so ready follows the core out of the kick at every corner. y
# carries only device and wire capacitance, because every node that follows
# vstore after ready is paid for in the cold start. MRL latches ready, so a
# later supply ramp cannot pull y under the trip point
d.append(mos('pfet',PL,'MYC',wp,1,'yc','pg','vstore','vstore','about two units, small gate on pg'))
d.append(mos('nfet',NL,'MYS',0.42,0.15,'y','zb','yc','gnd','off while zb is low, so the delay starts at the end of the kick'))
d.append(mos('nfet',N,'MYR',0.42,0.15,'y','kick','gnd','gnd','clears the delay while kick is high'))
d.append(mos('nfet',NL,'MYL',1,0.5,'y','stb','gnd','gnd','holds y low until the core runs'))
d.append(mos('pfet',PL,'MR1',0.42,2,'yb','y','vstore','vstore','ready inverter, weak pull-up for a trip point under vstore/2'))
d.append(mos('nfet',NL,'MR2',1,0.5,'yb','y','gnd','gnd','ready inverter'))
d.append(mos('pfet',PL,'MRL',0.42,4,'y','yb','vstore','vstore','latches y high once ready, weaker than MYR and MYL'))
d.append(mos('pfet',P,'MR3',0.84,0.15,'ready','yb','vstore','vstore','ready driver'))
d.append(mos('nfet',NL,'MR4',0.42,0.15,'ready','yb','gnd','gnd','ready driver, lvt so ready is held low at low vstore'))

# WIRE LOADS
d.append(capa('CW1','5f','pg','vstore','wire load, PMOS line referenced to vstore'))
d.append(capa('CW2','3f','na','gnd','wire load'))
d.append(capa('CW3','5f','ready','gnd','wire load'))
d.append(capa('CW4','3f','y','gnd','wire load'))
d.append(capa('CW5','2f','yb','gnd','wire load'))
write(__file__, d, ['vstore','gnd','ib_ref','ib_clamp','ib_mon','ready'])
