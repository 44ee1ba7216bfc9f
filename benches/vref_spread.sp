vref_spread: voltage reference at the corner's storage node level

.param vdd=1.5

* STORAGE NODE
vsupply supply 0 pwl(0 0 1u {vdd})
rsource supply vstore 1k

* BLOCKS
xbias vstore 0 ib_ref ib_clamp ib_mon ready bias
xvref vstore 0 ib_ref vref vref

* RECEIVER LOADS
xclampdiode ib_clamp ib_clamp 0 0 sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
xmondiode ib_mon ib_mon 0 0 sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
* the clamp's and the monitor's input gates, as inverted gate capacitors
xclampgate vstore vref vstore vstore sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
xmongate vstore vref vstore vstore sky130_fd_pr__pfet_01v8_lvt L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
cwire vref 0 20f

.control
set num_threads=1
save v(vref)
* the reference is taken from a transient, long after start-up, and not from .op
tran 10n 20u 0 20n uic
meas tran vref_v avg v(vref) from=18u to=20u
echo "vref_v = $&vref_v"
.endc
.end
