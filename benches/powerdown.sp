snapfuse power-down VPP current
* KLU factors the whole macro 1.3 to 2 times faster than the default sparse solver in a run alone (design notes, bench run time)
.option klu
.include benches/rig.spice

vsrc vpp_src 0 {vpp}
vsupply vdd 0 {vdd}
vpd pd_in 0 {vdd}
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

* intact fuses, each with a probe for the switch leakage it returns
.model fuse_intact efuse r_intact=200
vs0 fz0 f0 0
vs1 fz1 f1 0
vs2 fz2 f2 0
vs3 fz3 f3 0
vs4 fz4 f4 0
vs5 fz5 f5 0
vs6 fz6 f6 0
vs7 fz7 f7 0
nf0 f0 fb fuse_intact
nf1 f1 fb fuse_intact
nf2 f2 fb fuse_intact
nf3 f3 fb fuse_intact
nf4 f4 fb fuse_intact
nf5 f5 fb fuse_intact
nf6 f6 fb fuse_intact
nf7 f7 fb fuse_intact

* the output latches have no reset, and from half-way they resolve faster than the time step can
* follow and overshoot the 1.8 V rating, so they start low
.ic v(xrig.xdut.xcolumn0.xread.held)=0 v(xrig.xdut.xcolumn1.xread.held)=0 v(xrig.xdut.xcolumn2.xread.held)=0 v(xrig.xdut.xcolumn3.xread.held)=0 v(xrig.xdut.xcolumn4.xread.held)=0 v(xrig.xdut.xcolumn5.xread.held)=0 v(xrig.xdut.xcolumn6.xread.held)=0 v(xrig.xdut.xcolumn7.xread.held)=0

* FB takes hundreds of microseconds to float up, so the run starts from the operating point
.control
set num_threads=1
save vpp fb fz0 xrig.xdut.vl xrig.xdut.xcolumn0.gate i(vsrc) i(vs0) i(vs1) i(vs2) i(vs3) i(vs4) i(vs5) i(vs6) i(vs7)
.include build/stress/powerdown_save.ctl
tran 10n 20u
meas tran iavg avg i(vsrc) from=10u to=20u
let iswitch = i(vs0)+i(vs1)+i(vs2)+i(vs3)+i(vs4)+i(vs5)+i(vs6)+i(vs7)
meas tran isw avg iswitch from=10u to=20u
meas tran fb_start find fb at=0
meas tran fb_end find fb at=20u
let ivpp_ua = -iavg*1e6
let i_switches_ua = isw*1e6
let i_rest_ua = ivpp_ua - i_switches_ua
let fb_drift_mv = (fb_end - fb_start)*1e3
echo "ivpp_ua = $&ivpp_ua"
echo "i_switches_ua = $&i_switches_ua"
echo "i_rest_ua = $&i_rest_ua"
echo "v_fb = $&fb_end"
echo "fb_drift_mv = $&fb_drift_mv"

* device stress
.include build/stress/powerdown_max.ctl
.include build/stress/report.ctl
.endc
.end
