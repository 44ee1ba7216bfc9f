* RF-to-DC harvester, upper level
.subckt harvester rf vstore en gnd
xmult rf vstore gnd multiplier
xbias vstore gnd ib_ref ib_clamp ib_mon ready bias
xvref vstore gnd ib_ref vref vref
xclamp vstore gnd ib_clamp vref ready clamp
xmon vstore gnd ib_mon vref ready en monitor
.ends
