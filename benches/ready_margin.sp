ready_margin: power-down release to ready, the drive while ready is high, and the settled drive less ready's set
* KLU factors the whole macro 1.3 to 2 times faster than the default sparse solver in a run alone (design notes, bench run time)
.option klu
* level, whole macro
.include benches/rig.spice

* VPP ramps while asleep, so VL floats up; pd released at 30 us, 40 us before the end of the run
vsrc vpp_src 0 pwl(0 0 2u 0 12u {vpp})
vsupply vdd 0 pwl(0 0 1u {vdd})
vpd pd_in 0 pwl(0 0 1u {vdd} 30u {vdd} 30.001u 0)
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

.control
set num_threads=1
save vpp vdd ready xrig.xdut.vl xrig.xdut.xready.vset xrig.xdut.xready.vclear
* steps up to 50 ns; every event starts at a source breakpoint
tran 10n 70u 0 50n uic

* levels as drives: VPP less VL, and VPP less each tap of ready's string, averaged over the last 5 us
let vdrv = v(vpp) - v(xrig.xdut.vl)
let vsetl = v(vpp) - v(xrig.xdut.xready.vset)
let vclearl = v(vpp) - v(xrig.xdut.xready.vclear)
meas tran vdrv_settled avg vdrv from=65u to=70u
meas tran set_level avg vsetl from=65u to=70u
meas tran clear_level avg vclearl from=65u to=70u
let set_margin_mv = 1000 * (vdrv_settled - set_level)
echo "vdrv_settled = $&vdrv_settled"
echo "set_level = $&set_level"
echo "clear_level = $&clear_level"
echo "set_margin_mv = $&set_margin_mv"

* ready: first time after the release that it is high; 1000 us when it never rises
let ready_high = v(ready) gt 0.5 * v(vdd)
let t_first = vecmin(time + 1 * ((ready_high * (time gt 30u)) eq 0))
let t_ready_us = 1000
if t_first < 1
  let t_ready_us = 1e6 * (t_first - 30u)
end
echo "t_ready_us = $&t_ready_us"

* lowest drive while ready is high after the release, since a col_en then turns its switch on; 99 when never high
let ready_after = ready_high * (time gt 30u)
let drive_when_ready = vdrv * ready_after + 99 * (ready_after eq 0)
let vdrv_ready_min = vecmin(drive_when_ready)
echo "vdrv_ready_min = $&vdrv_ready_min"
.endc
.end
