snapfuse awake idle VPP current
* KLU factors the whole macro 1.3 to 2 times faster than the default sparse solver in a run alone (design notes, bench run time)
.option klu
.include benches/rig.spice

vsrc vpp_src 0 {vpp}
vsupply vdd 0 {vdd}
vpd pd_in 0 0
vrden rden_in 0 0
vstrobe strobe_in 0 0
vc0 c0 0 0
vc1 c1 0 0
vc2 c2 0 0
vc3 c3 0 0
vc4 c4 0 0
vc5 c5 0 0
vc6 c6 0 0
vc7 c7 0 0

xrig vpp_src vdd 0 pd_in rden_in strobe_in c0 c1 c2 c3 c4 c5 c6 c7
+ vpp fb fz0 fz1 fz2 fz3 fz4 fz5 fz6 fz7 q0 q1 q2 q3 q4 q5 q6 q7 0 0 ready rig

* intact fuses
.model fuse_intact efuse r_intact=200
nf0 fz0 fb fuse_intact
nf1 fz1 fb fuse_intact
nf2 fz2 fb fuse_intact
nf3 fz3 fb fuse_intact
nf4 fz4 fb fuse_intact
nf5 fz5 fb fuse_intact
nf6 fz6 fb fuse_intact
nf7 fz7 fb fuse_intact

* the output latches have no reset, and from half-way they resolve faster than the time step can
* follow and overshoot the 1.8 V rating, so they start low
.ic v(xrig.xdut.xcolumn0.xread.held)=0 v(xrig.xdut.xcolumn1.xread.held)=0 v(xrig.xdut.xcolumn2.xread.held)=0 v(xrig.xdut.xcolumn3.xread.held)=0 v(xrig.xdut.xcolumn4.xread.held)=0 v(xrig.xdut.xcolumn5.xread.held)=0 v(xrig.xdut.xcolumn6.xread.held)=0 v(xrig.xdut.xcolumn7.xread.held)=0

.control
set num_threads=1
save vpp fb fz0 xrig.xdut.vl xrig.xdut.xcolumn0.gate i(vsrc)
.include build/stress/idle_save.ctl
tran 10n 30u
meas tran iavg avg i(vsrc) from=25u to=30u
meas tran vl_end avg xrig.xdut.vl from=25u to=30u
meas tran vpp_end avg vpp from=25u to=30u
let ivpp_ua = -iavg*1e6
let vdrv = vpp_end - vl_end
echo "ivpp_ua = $&ivpp_ua"
echo "vdrv = $&vdrv"

* device stress
.include build/stress/idle_max.ctl
.include build/stress/report.ctl
.endc
.end
