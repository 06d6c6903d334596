snapfuse VPP ramp with the core supply absent
* KLU factors the whole macro 1.3 to 2 times faster than the default sparse solver in a run alone (design notes, bench run time)
.option klu
.include benches/rig.spice

* VDD missing: every enable and the footer are low, whatever the corner
vsrc vpp_src 0 pwl(0 0 10u {vpp} 40u {vpp})
vsupply vdd 0 0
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

.model fuse_intact efuse r_intact=200
vs0 fz0 f0 0
nf0 f0 fb fuse_intact
nf1 fz1 fb fuse_intact
nf2 fz2 fb fuse_intact
nf3 fz3 fb fuse_intact
nf4 fz4 fb fuse_intact
nf5 fz5 fb fuse_intact
nf6 fz6 fb fuse_intact
nf7 fz7 fb fuse_intact

.control
set num_threads=1
save vpp fb fz0 xrig.xdut.vl xrig.xdut.xcolumn0.gate i(vs0)
.include build/stress/nosupply_save.ctl
tran 20n 40u uic
let drive = vpp - xrig.xdut.vl
meas tran vdrv_max max drive
meas tran ifuse_max max i(vs0)
let ifuse_ua = ifuse_max*1e6
echo "ifuse_ua = $&ifuse_ua"

* device stress
.include build/stress/nosupply_max.ctl
.include build/stress/report.ctl
.endc
.end
