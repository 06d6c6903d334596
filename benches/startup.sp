startup: bias start-up from the zero state, at power-down release and in a slow VPP ramp, whole macro
.include benches/rig.spice

vsupply vdd 0 pwl(0 0 0.5u 0 1.5u {vdd})

* release case: supplies up while asleep, pd released at 10 us
vsrc_r vpp_src_r 0 pwl(0 0 1u 0 3u {vpp})
vpd_r pd_in_r 0 pwl(0 0 0.5u 0 1.5u {vdd} 10u {vdd} 10.001u 0)
xrig_r vpp_src_r vdd 0 pd_in_r 0 0 0 0 0 0 0 0 0 0
+ vpp_r fb_r fz0_r fz1_r fz2_r fz3_r fz4_r fz5_r fz6_r fz7_r
+ q0_r q1_r q2_r q3_r q4_r q5_r q6_r q7_r rig

* ramp case: awake, VPP ramps over 100 us
vsrc_m vpp_src_m 0 pwl(0 0 1u 0 101u {vpp})
vpd_m pd_in_m 0 0
xrig_m vpp_src_m vdd 0 pd_in_m 0 0 0 0 0 0 0 0 0 0
+ vpp_m fb_m fz0_m fz1_m fz2_m fz3_m fz4_m fz5_m fz6_m fz7_m
+ q0_m q1_m q2_m q3_m q4_m q5_m q6_m q7_m rig

* intact fuses, no column selected, no read
.model fuse_intact efuse r_intact=200
nf0_r fz0_r fb_r fuse_intact
nf1_r fz1_r fb_r fuse_intact
nf2_r fz2_r fb_r fuse_intact
nf3_r fz3_r fb_r fuse_intact
nf4_r fz4_r fb_r fuse_intact
nf5_r fz5_r fb_r fuse_intact
nf6_r fz6_r fb_r fuse_intact
nf7_r fz7_r fb_r fuse_intact
nf0_m fz0_m fb_m fuse_intact
nf1_m fz1_m fb_m fuse_intact
nf2_m fz2_m fb_m fuse_intact
nf3_m fz3_m fb_m fuse_intact
nf4_m fz4_m fb_m fuse_intact
nf5_m fz5_m fb_m fuse_intact
nf6_m fz6_m fb_m fuse_intact
nf7_m fz7_m fb_m fuse_intact

.control
set num_threads=1
save xrig_r.xdut.vr xrig_m.xdut.vr fb_r fz0_r vdd vpp_r xrig_r.rden xrig_r.vref xrig_r.xdut.en
+ xrig_r.xdut.va xrig_r.xdut.vb xrig_r.xdut.vbn_ls xrig_r.xdut.vbp xrig_r.xdut.vl xrig_r.xdut.xbias.dcut
+ xrig_r.xdut.xbias.enb xrig_r.xdut.xbias.g2 xrig_r.xdut.xbias.g3 xrig_r.xdut.xbias.go xrig_r.xdut.xbias.ob
+ xrig_r.xdut.xbias.om xrig_r.xdut.xbias.om1 xrig_r.xdut.xbias.rcut xrig_r.xdut.xbias.scut
+ xrig_r.xdut.xbias.sdet xrig_r.xdut.xbias.tail xrig_r.xdut.xbias.vrr xrig_r.xdut.vrs
+ xrig_r.xdut.xbias.x xrig_r.xdut.xbias.xr xrig_r.xdut.xbias.xr3 xrig_r.xdut.xcolumn0.gate
+ xrig_r.xdut.xcolumn0.vls xrig_r.xdut.xcolumn0.xbuffer.nand xrig_r.xdut.xcolumn0.xbuffer.nor
+ xrig_r.xdut.xcolumn0.xbuffer.pull_down_late xrig_r.xdut.xcolumn0.xbuffer.pull_up_late
+ xrig_r.xdut.xcolumn0.xbuffer.request xrig_r.xdut.xcolumn0.xbuffer.vn xrig_r.xdut.xcolumn0.xbuffer.vn_bar
+ xrig_r.xdut.xcolumn0.xbuffer.vn_rc xrig_r.xdut.xcolumn0.xbuffer.vn_slow_bar xrig_r.xdut.xcolumn0.xbuffer.vp
+ xrig_r.xdut.xcolumn0.xbuffer.vp_bar xrig_r.xdut.xcolumn0.xbuffer.vp_rc
+ xrig_r.xdut.xcolumn0.xbuffer.vp_slow_bar xrig_r.xdut.xcolumn0.xread.reference
+ xrig_r.xdut.xcolumn0.xread.reference_top xrig_r.xdut.xcolumn0.xread.sense
+ xrig_r.xdut.xcolumn0.xshift.cascode xrig_r.xdut.xcolumn0.xshift.mirror xrig_r.xdut.xfooter.fgate
+ xrig_r.xdut.xrail.bd xrig_r.xdut.xrail.ca xrig_r.xdut.xrail.cc xrig_r.xdut.xrail.hold xrig_r.xdut.xrail.k1
+ xrig_r.xdut.xrail.k2 xrig_r.xdut.xrail.k3 xrig_r.xdut.xrail.rm xrig_r.xdut.sg xrig_r.xdut.xrail.ssrc
+ xrig_r.xdut.xrail.tail xrig_r.xdut.xrail.vc fb_m fz0_m vpp_m xrig_m.rden xrig_m.vref xrig_m.xdut.en
+ xrig_m.xdut.va xrig_m.xdut.vb xrig_m.xdut.vbn_ls xrig_m.xdut.vbp xrig_m.xdut.vl xrig_m.xdut.xbias.dcut
+ xrig_m.xdut.xbias.enb xrig_m.xdut.xbias.g2 xrig_m.xdut.xbias.g3 xrig_m.xdut.xbias.go xrig_m.xdut.xbias.ob
+ xrig_m.xdut.xbias.om xrig_m.xdut.xbias.om1 xrig_m.xdut.xbias.rcut xrig_m.xdut.xbias.scut
+ xrig_m.xdut.xbias.sdet xrig_m.xdut.xbias.tail xrig_m.xdut.xbias.vrr xrig_m.xdut.vrs
+ xrig_m.xdut.xbias.x xrig_m.xdut.xbias.xr xrig_m.xdut.xbias.xr3 xrig_m.xdut.xcolumn0.gate
+ xrig_m.xdut.xcolumn0.vls xrig_m.xdut.xcolumn0.xbuffer.nand xrig_m.xdut.xcolumn0.xbuffer.nor
+ xrig_m.xdut.xcolumn0.xbuffer.pull_down_late xrig_m.xdut.xcolumn0.xbuffer.pull_up_late
+ xrig_m.xdut.xcolumn0.xbuffer.request xrig_m.xdut.xcolumn0.xbuffer.vn xrig_m.xdut.xcolumn0.xbuffer.vn_bar
+ xrig_m.xdut.xcolumn0.xbuffer.vn_rc xrig_m.xdut.xcolumn0.xbuffer.vn_slow_bar xrig_m.xdut.xcolumn0.xbuffer.vp
+ xrig_m.xdut.xcolumn0.xbuffer.vp_bar xrig_m.xdut.xcolumn0.xbuffer.vp_rc
+ xrig_m.xdut.xcolumn0.xbuffer.vp_slow_bar xrig_m.xdut.xcolumn0.xread.reference
+ xrig_m.xdut.xcolumn0.xread.reference_top xrig_m.xdut.xcolumn0.xread.sense
+ xrig_m.xdut.xcolumn0.xshift.cascode xrig_m.xdut.xcolumn0.xshift.mirror xrig_m.xdut.xfooter.fgate
+ xrig_m.xdut.xrail.bd xrig_m.xdut.xrail.ca xrig_m.xdut.xrail.cc xrig_m.xdut.xrail.hold xrig_m.xdut.xrail.k1
+ xrig_m.xdut.xrail.k2 xrig_m.xdut.xrail.k3 xrig_m.xdut.xrail.rm xrig_m.xdut.sg xrig_m.xdut.xrail.ssrc
+ xrig_m.xdut.xrail.tail xrig_m.xdut.xrail.vc
tran 10n 111u uic

* I0 within 1 % of final, from the release and from the end of the ramp
let final_r = xrig_r.xdut.vr[length(time) - 1]
let final_m = xrig_m.xdut.vr[length(time) - 1]
let off_r = abs(v(xrig_r.xdut.vr) - final_r) / final_r
let late_r = vecmax(time * (off_r gt 0.01))
let off_m = abs(v(xrig_m.xdut.vr) - final_m) / final_m
let late_m = vecmax(time * (off_m gt 0.01))
let t_release_us = 1e6 * (late_r - 10u)
let t_ramp_us = 1e6 * (late_m - 101u)
* a case that never reaches VREF on R1 counts as not started
if abs(final_r - 1.2) > 0.06
  let t_release_us = 1000
end
if abs(final_m - 1.2) > 0.06
  let t_ramp_us = 1000
end

* settled before the end of the ramp counts as zero
if t_ramp_us < 0
  let t_ramp_us = 0
end
let t_bias_us = t_release_us
if t_ramp_us > t_bias_us
  let t_bias_us = t_ramp_us
end

* worst vgs and vds over the thick-oxide devices of both cases; the eight columns are driven alike,
* so column 0 stands for all of them
let vgs_hv_max = 0
let step = vecmax(abs(v(xrig_r.vref) - v(xrig_r.xdut.en)))
let vgs_hv_max = (vgs_hv_max + step + abs(vgs_hv_max - step)) / 2
let step = vecmax(abs(v(xrig_r.xdut.en)))
let vgs_hv_max = (vgs_hv_max + step + abs(vgs_hv_max - step)) / 2
let step = vecmax(abs(v(vpp_r) - v(xrig_r.xdut.vbp)))
let vgs_hv_max = (vgs_hv_max + step + abs(vgs_hv_max - step)) / 2
let step = vecmax(abs(v(xrig_r.vref) - v(xrig_r.xdut.xbias.tail)))
let vgs_hv_max = (vgs_hv_max + step + abs(vgs_hv_max - step)) / 2
let step = vecmax(abs(v(xrig_r.xdut.xbias.tail) - v(xrig_r.xdut.vrs)))
let vgs_hv_max = (vgs_hv_max + step + abs(vgs_hv_max - step)) / 2
let step = vecmax(abs(v(xrig_r.xdut.xbias.om) - v(xrig_r.xdut.xbias.om1)))
let vgs_hv_max = (vgs_hv_max + step + abs(vgs_hv_max - step)) / 2
let step = vecmax(abs(v(xrig_r.xdut.xbias.om1)))
let vgs_hv_max = (vgs_hv_max + step + abs(vgs_hv_max - step)) / 2
let step = vecmax(abs(v(xrig_r.xdut.xbias.ob) - v(xrig_r.xdut.xbias.om)))
let vgs_hv_max = (vgs_hv_max + step + abs(vgs_hv_max - step)) / 2
let step = vecmax(abs(v(xrig_r.xdut.xbias.enb)))
let vgs_hv_max = (vgs_hv_max + step + abs(vgs_hv_max - step)) / 2
let step = vecmax(abs(v(xrig_r.xdut.xbias.go) - v(xrig_r.xdut.vr)))
let vgs_hv_max = (vgs_hv_max + step + abs(vgs_hv_max - step)) / 2
let step = vecmax(abs(v(xrig_r.xdut.xbias.g2) - v(xrig_r.xdut.xbias.x)))
let vgs_hv_max = (vgs_hv_max + step + abs(vgs_hv_max - step)) / 2
let step = vecmax(abs(v(xrig_r.xdut.xbias.g3) - v(xrig_r.xdut.xbias.xr3)))
let vgs_hv_max = (vgs_hv_max + step + abs(vgs_hv_max - step)) / 2
let step = vecmax(abs(v(xrig_r.xdut.xbias.g2) - v(xrig_r.xdut.xbias.xr)))
let vgs_hv_max = (vgs_hv_max + step + abs(vgs_hv_max - step)) / 2
let step = vecmax(abs(v(xrig_r.xdut.xbias.go) - v(xrig_r.xdut.xbias.vrr)))
let vgs_hv_max = (vgs_hv_max + step + abs(vgs_hv_max - step)) / 2
let step = vecmax(abs(v(xrig_r.xdut.vbn_ls)))
let vgs_hv_max = (vgs_hv_max + step + abs(vgs_hv_max - step)) / 2
let step = vecmax(abs(v(vdd)))
let vgs_hv_max = (vgs_hv_max + step + abs(vgs_hv_max - step)) / 2
let step = vecmax(abs(v(xrig_r.xdut.vr)))
let vgs_hv_max = (vgs_hv_max + step + abs(vgs_hv_max - step)) / 2
let step = vecmax(abs(v(xrig_r.xdut.xbias.scut) - v(xrig_r.xdut.xbias.sdet)))
let vgs_hv_max = (vgs_hv_max + step + abs(vgs_hv_max - step)) / 2
let step = vecmax(abs(v(xrig_r.xdut.va) - v(xrig_r.xdut.xrail.tail)))
let vgs_hv_max = (vgs_hv_max + step + abs(vgs_hv_max - step)) / 2
let step = vecmax(abs(v(xrig_r.xdut.xrail.tail) - v(xrig_r.xdut.xrail.vc)))
let vgs_hv_max = (vgs_hv_max + step + abs(vgs_hv_max - step)) / 2
let step = vecmax(abs(v(xrig_r.xdut.vb) - v(xrig_r.xdut.xrail.ca)))
let vgs_hv_max = (vgs_hv_max + step + abs(vgs_hv_max - step)) / 2
let step = vecmax(abs(v(xrig_r.xdut.vb) - v(xrig_r.xdut.xrail.cc)))
let vgs_hv_max = (vgs_hv_max + step + abs(vgs_hv_max - step)) / 2
let step = vecmax(abs(v(xrig_r.xdut.xrail.rm)))
let vgs_hv_max = (vgs_hv_max + step + abs(vgs_hv_max - step)) / 2
let step = vecmax(abs(v(xrig_r.xdut.sg) - v(xrig_r.xdut.xrail.ssrc)))
let vgs_hv_max = (vgs_hv_max + step + abs(vgs_hv_max - step)) / 2
let step = vecmax(abs(v(xrig_r.xdut.xrail.k1) - v(xrig_r.xdut.sg)))
let vgs_hv_max = (vgs_hv_max + step + abs(vgs_hv_max - step)) / 2
let step = vecmax(abs(v(xrig_r.xdut.xrail.k1) - v(xrig_r.xdut.xrail.k2)))
let vgs_hv_max = (vgs_hv_max + step + abs(vgs_hv_max - step)) / 2
let step = vecmax(abs(v(xrig_r.xdut.xrail.k2) - v(xrig_r.xdut.xrail.k3)))
let vgs_hv_max = (vgs_hv_max + step + abs(vgs_hv_max - step)) / 2
let step = vecmax(abs(v(xrig_r.xdut.xrail.k3)))
let vgs_hv_max = (vgs_hv_max + step + abs(vgs_hv_max - step)) / 2
let step = vecmax(abs(v(xrig_r.xdut.xrail.hold)))
let vgs_hv_max = (vgs_hv_max + step + abs(vgs_hv_max - step)) / 2
let step = vecmax(abs(v(xrig_r.xdut.xrail.bd)))
let vgs_hv_max = (vgs_hv_max + step + abs(vgs_hv_max - step)) / 2
let step = vecmax(abs(v(xrig_r.xdut.xfooter.fgate)))
let vgs_hv_max = (vgs_hv_max + step + abs(vgs_hv_max - step)) / 2
let step = vecmax(abs(v(vdd) - v(xrig_r.xdut.xcolumn0.xshift.cascode)))
let vgs_hv_max = (vgs_hv_max + step + abs(vgs_hv_max - step)) / 2
let step = vecmax(abs(v(vpp_r) - v(xrig_r.xdut.xcolumn0.vls)))
let vgs_hv_max = (vgs_hv_max + step + abs(vgs_hv_max - step)) / 2
let step = vecmax(abs(v(xrig_r.xdut.vl) - v(xrig_r.xdut.xcolumn0.vls)))
let vgs_hv_max = (vgs_hv_max + step + abs(vgs_hv_max - step)) / 2
let step = vecmax(abs(v(vpp_r) - v(xrig_r.xdut.xcolumn0.xbuffer.request)))
let vgs_hv_max = (vgs_hv_max + step + abs(vgs_hv_max - step)) / 2
let step = vecmax(abs(v(xrig_r.xdut.xcolumn0.xbuffer.nor) - v(xrig_r.xdut.xcolumn0.xbuffer.pull_down_late)))
let vgs_hv_max = (vgs_hv_max + step + abs(vgs_hv_max - step)) / 2
let step = vecmax(abs(v(xrig_r.xdut.vl) - v(xrig_r.xdut.xcolumn0.xbuffer.request)))
let vgs_hv_max = (vgs_hv_max + step + abs(vgs_hv_max - step)) / 2
let step = vecmax(abs(v(xrig_r.xdut.vl) - v(xrig_r.xdut.xcolumn0.xbuffer.pull_down_late)))
let vgs_hv_max = (vgs_hv_max + step + abs(vgs_hv_max - step)) / 2
let step = vecmax(abs(v(vpp_r) - v(xrig_r.xdut.xcolumn0.xbuffer.vp_bar)))
let vgs_hv_max = (vgs_hv_max + step + abs(vgs_hv_max - step)) / 2
let step = vecmax(abs(v(xrig_r.xdut.vl) - v(xrig_r.xdut.xcolumn0.xbuffer.vp_bar)))
let vgs_hv_max = (vgs_hv_max + step + abs(vgs_hv_max - step)) / 2
let step = vecmax(abs(v(vpp_r) - v(xrig_r.xdut.xcolumn0.xbuffer.pull_up_late)))
let vgs_hv_max = (vgs_hv_max + step + abs(vgs_hv_max - step)) / 2
let step = vecmax(abs(v(xrig_r.xdut.xcolumn0.xbuffer.nand) - v(xrig_r.xdut.xcolumn0.xbuffer.request)))
let vgs_hv_max = (vgs_hv_max + step + abs(vgs_hv_max - step)) / 2
let step = vecmax(abs(v(xrig_r.xdut.vl) - v(xrig_r.xdut.xcolumn0.xbuffer.pull_up_late)))
let vgs_hv_max = (vgs_hv_max + step + abs(vgs_hv_max - step)) / 2
let step = vecmax(abs(v(vpp_r) - v(xrig_r.xdut.xcolumn0.xbuffer.vn_bar)))
let vgs_hv_max = (vgs_hv_max + step + abs(vgs_hv_max - step)) / 2
let step = vecmax(abs(v(xrig_r.xdut.vl) - v(xrig_r.xdut.xcolumn0.xbuffer.vn_bar)))
let vgs_hv_max = (vgs_hv_max + step + abs(vgs_hv_max - step)) / 2
let step = vecmax(abs(v(vpp_r) - v(xrig_r.xdut.xcolumn0.xbuffer.vp)))
let vgs_hv_max = (vgs_hv_max + step + abs(vgs_hv_max - step)) / 2
let step = vecmax(abs(v(xrig_r.xdut.vl) - v(xrig_r.xdut.xcolumn0.xbuffer.vp)))
let vgs_hv_max = (vgs_hv_max + step + abs(vgs_hv_max - step)) / 2
let step = vecmax(abs(v(vpp_r) - v(xrig_r.xdut.xcolumn0.xbuffer.vp_rc)))
let vgs_hv_max = (vgs_hv_max + step + abs(vgs_hv_max - step)) / 2
let step = vecmax(abs(v(xrig_r.xdut.vl) - v(xrig_r.xdut.xcolumn0.xbuffer.vp_rc)))
let vgs_hv_max = (vgs_hv_max + step + abs(vgs_hv_max - step)) / 2
let step = vecmax(abs(v(vpp_r) - v(xrig_r.xdut.xcolumn0.xbuffer.vn)))
let vgs_hv_max = (vgs_hv_max + step + abs(vgs_hv_max - step)) / 2
let step = vecmax(abs(v(xrig_r.xdut.vl) - v(xrig_r.xdut.xcolumn0.xbuffer.vn)))
let vgs_hv_max = (vgs_hv_max + step + abs(vgs_hv_max - step)) / 2
let step = vecmax(abs(v(vpp_r) - v(xrig_r.xdut.xcolumn0.xbuffer.vn_rc)))
let vgs_hv_max = (vgs_hv_max + step + abs(vgs_hv_max - step)) / 2
let step = vecmax(abs(v(xrig_r.xdut.vl) - v(xrig_r.xdut.xcolumn0.xbuffer.vn_rc)))
let vgs_hv_max = (vgs_hv_max + step + abs(vgs_hv_max - step)) / 2
let step = vecmax(abs(v(vpp_r) - v(xrig_r.xdut.xcolumn0.gate)))
let vgs_hv_max = (vgs_hv_max + step + abs(vgs_hv_max - step)) / 2
let step = vecmax(abs(v(xrig_r.rden) - v(xrig_r.xdut.xcolumn0.xread.sense)))
let vgs_hv_max = (vgs_hv_max + step + abs(vgs_hv_max - step)) / 2
let step = vecmax(abs(v(xrig_r.rden) - v(xrig_r.xdut.xcolumn0.xread.reference)))
let vgs_hv_max = (vgs_hv_max + step + abs(vgs_hv_max - step)) / 2
let step = vecmax(abs(v(xrig_m.vref) - v(xrig_m.xdut.en)))
let vgs_hv_max = (vgs_hv_max + step + abs(vgs_hv_max - step)) / 2
let step = vecmax(abs(v(xrig_m.xdut.en)))
let vgs_hv_max = (vgs_hv_max + step + abs(vgs_hv_max - step)) / 2
let step = vecmax(abs(v(vpp_m) - v(xrig_m.xdut.vbp)))
let vgs_hv_max = (vgs_hv_max + step + abs(vgs_hv_max - step)) / 2
let step = vecmax(abs(v(xrig_m.vref) - v(xrig_m.xdut.xbias.tail)))
let vgs_hv_max = (vgs_hv_max + step + abs(vgs_hv_max - step)) / 2
let step = vecmax(abs(v(xrig_m.xdut.xbias.tail) - v(xrig_m.xdut.vrs)))
let vgs_hv_max = (vgs_hv_max + step + abs(vgs_hv_max - step)) / 2
let step = vecmax(abs(v(xrig_m.xdut.xbias.om) - v(xrig_m.xdut.xbias.om1)))
let vgs_hv_max = (vgs_hv_max + step + abs(vgs_hv_max - step)) / 2
let step = vecmax(abs(v(xrig_m.xdut.xbias.om1)))
let vgs_hv_max = (vgs_hv_max + step + abs(vgs_hv_max - step)) / 2
let step = vecmax(abs(v(xrig_m.xdut.xbias.ob) - v(xrig_m.xdut.xbias.om)))
let vgs_hv_max = (vgs_hv_max + step + abs(vgs_hv_max - step)) / 2
let step = vecmax(abs(v(xrig_m.xdut.xbias.enb)))
let vgs_hv_max = (vgs_hv_max + step + abs(vgs_hv_max - step)) / 2
let step = vecmax(abs(v(xrig_m.xdut.xbias.go) - v(xrig_m.xdut.vr)))
let vgs_hv_max = (vgs_hv_max + step + abs(vgs_hv_max - step)) / 2
let step = vecmax(abs(v(xrig_m.xdut.xbias.g2) - v(xrig_m.xdut.xbias.x)))
let vgs_hv_max = (vgs_hv_max + step + abs(vgs_hv_max - step)) / 2
let step = vecmax(abs(v(xrig_m.xdut.xbias.g3) - v(xrig_m.xdut.xbias.xr3)))
let vgs_hv_max = (vgs_hv_max + step + abs(vgs_hv_max - step)) / 2
let step = vecmax(abs(v(xrig_m.xdut.xbias.g2) - v(xrig_m.xdut.xbias.xr)))
let vgs_hv_max = (vgs_hv_max + step + abs(vgs_hv_max - step)) / 2
let step = vecmax(abs(v(xrig_m.xdut.xbias.go) - v(xrig_m.xdut.xbias.vrr)))
let vgs_hv_max = (vgs_hv_max + step + abs(vgs_hv_max - step)) / 2
let step = vecmax(abs(v(xrig_m.xdut.vbn_ls)))
let vgs_hv_max = (vgs_hv_max + step + abs(vgs_hv_max - step)) / 2
let step = vecmax(abs(v(vdd)))
let vgs_hv_max = (vgs_hv_max + step + abs(vgs_hv_max - step)) / 2
let step = vecmax(abs(v(xrig_m.xdut.vr)))
let vgs_hv_max = (vgs_hv_max + step + abs(vgs_hv_max - step)) / 2
let step = vecmax(abs(v(xrig_m.xdut.xbias.scut) - v(xrig_m.xdut.xbias.sdet)))
let vgs_hv_max = (vgs_hv_max + step + abs(vgs_hv_max - step)) / 2
let step = vecmax(abs(v(xrig_m.xdut.va) - v(xrig_m.xdut.xrail.tail)))
let vgs_hv_max = (vgs_hv_max + step + abs(vgs_hv_max - step)) / 2
let step = vecmax(abs(v(xrig_m.xdut.xrail.tail) - v(xrig_m.xdut.xrail.vc)))
let vgs_hv_max = (vgs_hv_max + step + abs(vgs_hv_max - step)) / 2
let step = vecmax(abs(v(xrig_m.xdut.vb) - v(xrig_m.xdut.xrail.ca)))
let vgs_hv_max = (vgs_hv_max + step + abs(vgs_hv_max - step)) / 2
let step = vecmax(abs(v(xrig_m.xdut.vb) - v(xrig_m.xdut.xrail.cc)))
let vgs_hv_max = (vgs_hv_max + step + abs(vgs_hv_max - step)) / 2
let step = vecmax(abs(v(xrig_m.xdut.xrail.rm)))
let vgs_hv_max = (vgs_hv_max + step + abs(vgs_hv_max - step)) / 2
let step = vecmax(abs(v(xrig_m.xdut.sg) - v(xrig_m.xdut.xrail.ssrc)))
let vgs_hv_max = (vgs_hv_max + step + abs(vgs_hv_max - step)) / 2
let step = vecmax(abs(v(xrig_m.xdut.xrail.k1) - v(xrig_m.xdut.sg)))
let vgs_hv_max = (vgs_hv_max + step + abs(vgs_hv_max - step)) / 2
let step = vecmax(abs(v(xrig_m.xdut.xrail.k1) - v(xrig_m.xdut.xrail.k2)))
let vgs_hv_max = (vgs_hv_max + step + abs(vgs_hv_max - step)) / 2
let step = vecmax(abs(v(xrig_m.xdut.xrail.k2) - v(xrig_m.xdut.xrail.k3)))
let vgs_hv_max = (vgs_hv_max + step + abs(vgs_hv_max - step)) / 2
let step = vecmax(abs(v(xrig_m.xdut.xrail.k3)))
let vgs_hv_max = (vgs_hv_max + step + abs(vgs_hv_max - step)) / 2
let step = vecmax(abs(v(xrig_m.xdut.xrail.hold)))
let vgs_hv_max = (vgs_hv_max + step + abs(vgs_hv_max - step)) / 2
let step = vecmax(abs(v(xrig_m.xdut.xrail.bd)))
let vgs_hv_max = (vgs_hv_max + step + abs(vgs_hv_max - step)) / 2
let step = vecmax(abs(v(xrig_m.xdut.xfooter.fgate)))
let vgs_hv_max = (vgs_hv_max + step + abs(vgs_hv_max - step)) / 2
let step = vecmax(abs(v(vdd) - v(xrig_m.xdut.xcolumn0.xshift.cascode)))
let vgs_hv_max = (vgs_hv_max + step + abs(vgs_hv_max - step)) / 2
let step = vecmax(abs(v(vpp_m) - v(xrig_m.xdut.xcolumn0.vls)))
let vgs_hv_max = (vgs_hv_max + step + abs(vgs_hv_max - step)) / 2
let step = vecmax(abs(v(xrig_m.xdut.vl) - v(xrig_m.xdut.xcolumn0.vls)))
let vgs_hv_max = (vgs_hv_max + step + abs(vgs_hv_max - step)) / 2
let step = vecmax(abs(v(vpp_m) - v(xrig_m.xdut.xcolumn0.xbuffer.request)))
let vgs_hv_max = (vgs_hv_max + step + abs(vgs_hv_max - step)) / 2
let step = vecmax(abs(v(xrig_m.xdut.xcolumn0.xbuffer.nor) - v(xrig_m.xdut.xcolumn0.xbuffer.pull_down_late)))
let vgs_hv_max = (vgs_hv_max + step + abs(vgs_hv_max - step)) / 2
let step = vecmax(abs(v(xrig_m.xdut.vl) - v(xrig_m.xdut.xcolumn0.xbuffer.request)))
let vgs_hv_max = (vgs_hv_max + step + abs(vgs_hv_max - step)) / 2
let step = vecmax(abs(v(xrig_m.xdut.vl) - v(xrig_m.xdut.xcolumn0.xbuffer.pull_down_late)))
let vgs_hv_max = (vgs_hv_max + step + abs(vgs_hv_max - step)) / 2
let step = vecmax(abs(v(vpp_m) - v(xrig_m.xdut.xcolumn0.xbuffer.vp_bar)))
let vgs_hv_max = (vgs_hv_max + step + abs(vgs_hv_max - step)) / 2
let step = vecmax(abs(v(xrig_m.xdut.vl) - v(xrig_m.xdut.xcolumn0.xbuffer.vp_bar)))
let vgs_hv_max = (vgs_hv_max + step + abs(vgs_hv_max - step)) / 2
let step = vecmax(abs(v(vpp_m) - v(xrig_m.xdut.xcolumn0.xbuffer.pull_up_late)))
let vgs_hv_max = (vgs_hv_max + step + abs(vgs_hv_max - step)) / 2
let step = vecmax(abs(v(xrig_m.xdut.xcolumn0.xbuffer.nand) - v(xrig_m.xdut.xcolumn0.xbuffer.request)))
let vgs_hv_max = (vgs_hv_max + step + abs(vgs_hv_max - step)) / 2
let step = vecmax(abs(v(xrig_m.xdut.vl) - v(xrig_m.xdut.xcolumn0.xbuffer.pull_up_late)))
let vgs_hv_max = (vgs_hv_max + step + abs(vgs_hv_max - step)) / 2
let step = vecmax(abs(v(vpp_m) - v(xrig_m.xdut.xcolumn0.xbuffer.vn_bar)))
let vgs_hv_max = (vgs_hv_max + step + abs(vgs_hv_max - step)) / 2
let step = vecmax(abs(v(xrig_m.xdut.vl) - v(xrig_m.xdut.xcolumn0.xbuffer.vn_bar)))
let vgs_hv_max = (vgs_hv_max + step + abs(vgs_hv_max - step)) / 2
let step = vecmax(abs(v(vpp_m) - v(xrig_m.xdut.xcolumn0.xbuffer.vp)))
let vgs_hv_max = (vgs_hv_max + step + abs(vgs_hv_max - step)) / 2
let step = vecmax(abs(v(xrig_m.xdut.vl) - v(xrig_m.xdut.xcolumn0.xbuffer.vp)))
let vgs_hv_max = (vgs_hv_max + step + abs(vgs_hv_max - step)) / 2
let step = vecmax(abs(v(vpp_m) - v(xrig_m.xdut.xcolumn0.xbuffer.vp_rc)))
let vgs_hv_max = (vgs_hv_max + step + abs(vgs_hv_max - step)) / 2
let step = vecmax(abs(v(xrig_m.xdut.vl) - v(xrig_m.xdut.xcolumn0.xbuffer.vp_rc)))
let vgs_hv_max = (vgs_hv_max + step + abs(vgs_hv_max - step)) / 2
let step = vecmax(abs(v(vpp_m) - v(xrig_m.xdut.xcolumn0.xbuffer.vn)))
let vgs_hv_max = (vgs_hv_max + step + abs(vgs_hv_max - step)) / 2
let step = vecmax(abs(v(xrig_m.xdut.vl) - v(xrig_m.xdut.xcolumn0.xbuffer.vn)))
let vgs_hv_max = (vgs_hv_max + step + abs(vgs_hv_max - step)) / 2
let step = vecmax(abs(v(vpp_m) - v(xrig_m.xdut.xcolumn0.xbuffer.vn_rc)))
let vgs_hv_max = (vgs_hv_max + step + abs(vgs_hv_max - step)) / 2
let step = vecmax(abs(v(xrig_m.xdut.vl) - v(xrig_m.xdut.xcolumn0.xbuffer.vn_rc)))
let vgs_hv_max = (vgs_hv_max + step + abs(vgs_hv_max - step)) / 2
let step = vecmax(abs(v(vpp_m) - v(xrig_m.xdut.xcolumn0.gate)))
let vgs_hv_max = (vgs_hv_max + step + abs(vgs_hv_max - step)) / 2
let step = vecmax(abs(v(xrig_m.rden) - v(xrig_m.xdut.xcolumn0.xread.sense)))
let vgs_hv_max = (vgs_hv_max + step + abs(vgs_hv_max - step)) / 2
let step = vecmax(abs(v(xrig_m.rden) - v(xrig_m.xdut.xcolumn0.xread.reference)))
let vgs_hv_max = (vgs_hv_max + step + abs(vgs_hv_max - step)) / 2
let step = vecmax(abs(v(xrig_m.vref) - v(xrig_m.xdut.xbias.enb)))
let vds_hv_max = 0
let step = vecmax(abs(v(xrig_r.vref) - v(xrig_r.xdut.xbias.enb)))
let vds_hv_max = (vds_hv_max + step + abs(vds_hv_max - step)) / 2
let step = vecmax(abs(v(xrig_r.xdut.xbias.enb)))
let vds_hv_max = (vds_hv_max + step + abs(vds_hv_max - step)) / 2
let step = vecmax(abs(v(vpp_r) - v(xrig_r.xdut.xbias.tail)))
let vds_hv_max = (vds_hv_max + step + abs(vds_hv_max - step)) / 2
let step = vecmax(abs(v(xrig_r.xdut.xbias.om) - v(xrig_r.xdut.xbias.tail)))
let vds_hv_max = (vds_hv_max + step + abs(vds_hv_max - step)) / 2
let step = vecmax(abs(v(xrig_r.xdut.xbias.go) - v(xrig_r.xdut.xbias.tail)))
let vds_hv_max = (vds_hv_max + step + abs(vds_hv_max - step)) / 2
let step = vecmax(abs(v(xrig_r.xdut.xbias.om) - v(xrig_r.xdut.xbias.om1)))
let vds_hv_max = (vds_hv_max + step + abs(vds_hv_max - step)) / 2
let step = vecmax(abs(v(xrig_r.xdut.xbias.om1)))
let vds_hv_max = (vds_hv_max + step + abs(vds_hv_max - step)) / 2
let step = vecmax(abs(v(xrig_r.xdut.xbias.go) - v(xrig_r.xdut.xbias.ob)))
let vds_hv_max = (vds_hv_max + step + abs(vds_hv_max - step)) / 2
let step = vecmax(abs(v(xrig_r.xdut.xbias.ob)))
let vds_hv_max = (vds_hv_max + step + abs(vds_hv_max - step)) / 2
let step = vecmax(abs(v(xrig_r.xdut.xbias.go)))
let vds_hv_max = (vds_hv_max + step + abs(vds_hv_max - step)) / 2
let step = vecmax(abs(v(xrig_r.xdut.vr) - v(xrig_r.xdut.xbias.x)))
let vds_hv_max = (vds_hv_max + step + abs(vds_hv_max - step)) / 2
let step = vecmax(abs(v(xrig_r.xdut.vb) - v(xrig_r.xdut.xbias.x)))
let vds_hv_max = (vds_hv_max + step + abs(vds_hv_max - step)) / 2
let step = vecmax(abs(v(xrig_r.xdut.xbias.dcut)))
let vds_hv_max = (vds_hv_max + step + abs(vds_hv_max - step)) / 2
let step = vecmax(abs(v(vpp_r) - v(xrig_r.xdut.vbp)))
let vds_hv_max = (vds_hv_max + step + abs(vds_hv_max - step)) / 2
let step = vecmax(abs(v(xrig_r.xdut.vbp) - v(xrig_r.xdut.xbias.xr3)))
let vds_hv_max = (vds_hv_max + step + abs(vds_hv_max - step)) / 2
let step = vecmax(abs(v(xrig_r.xdut.xbias.xr) - v(xrig_r.xdut.xbias.xr3)))
let vds_hv_max = (vds_hv_max + step + abs(vds_hv_max - step)) / 2
let step = vecmax(abs(v(xrig_r.xdut.xbias.vrr) - v(xrig_r.xdut.xbias.xr)))
let vds_hv_max = (vds_hv_max + step + abs(vds_hv_max - step)) / 2
let step = vecmax(abs(v(xrig_r.xdut.xbias.rcut)))
let vds_hv_max = (vds_hv_max + step + abs(vds_hv_max - step)) / 2
let step = vecmax(abs(v(vpp_r) - v(xrig_r.xdut.vbn_ls)))
let vds_hv_max = (vds_hv_max + step + abs(vds_hv_max - step)) / 2
let step = vecmax(abs(v(xrig_r.xdut.vbn_ls)))
let vds_hv_max = (vds_hv_max + step + abs(vds_hv_max - step)) / 2
let step = vecmax(abs(v(vdd) - v(xrig_r.xdut.xbias.sdet)))
let vds_hv_max = (vds_hv_max + step + abs(vds_hv_max - step)) / 2
let step = vecmax(abs(v(xrig_r.xdut.xbias.sdet)))
let vds_hv_max = (vds_hv_max + step + abs(vds_hv_max - step)) / 2
let step = vecmax(abs(v(xrig_r.xdut.vbp) - v(xrig_r.xdut.xbias.scut)))
let vds_hv_max = (vds_hv_max + step + abs(vds_hv_max - step)) / 2
let step = vecmax(abs(v(xrig_r.xdut.xbias.scut)))
let vds_hv_max = (vds_hv_max + step + abs(vds_hv_max - step)) / 2
let step = vecmax(abs(v(vpp_r) - v(xrig_r.xdut.xrail.tail)))
let vds_hv_max = (vds_hv_max + step + abs(vds_hv_max - step)) / 2
let step = vecmax(abs(v(xrig_r.xdut.xrail.ca) - v(xrig_r.xdut.xrail.tail)))
let vds_hv_max = (vds_hv_max + step + abs(vds_hv_max - step)) / 2
let step = vecmax(abs(v(xrig_r.xdut.xrail.cc) - v(xrig_r.xdut.xrail.tail)))
let vds_hv_max = (vds_hv_max + step + abs(vds_hv_max - step)) / 2
let step = vecmax(abs(v(xrig_r.xdut.xrail.ca) - v(xrig_r.xdut.sg)))
let vds_hv_max = (vds_hv_max + step + abs(vds_hv_max - step)) / 2
let step = vecmax(abs(v(xrig_r.xdut.xrail.cc) - v(xrig_r.xdut.xrail.rm)))
let vds_hv_max = (vds_hv_max + step + abs(vds_hv_max - step)) / 2
let step = vecmax(abs(v(xrig_r.xdut.xrail.rm)))
let vds_hv_max = (vds_hv_max + step + abs(vds_hv_max - step)) / 2
let step = vecmax(abs(v(xrig_r.xdut.sg)))
let vds_hv_max = (vds_hv_max + step + abs(vds_hv_max - step)) / 2
let step = vecmax(abs(v(xrig_r.xdut.vl) - v(xrig_r.xdut.xrail.ssrc)))
let vds_hv_max = (vds_hv_max + step + abs(vds_hv_max - step)) / 2
let step = vecmax(abs(v(xrig_r.xdut.xrail.ssrc)))
let vds_hv_max = (vds_hv_max + step + abs(vds_hv_max - step)) / 2
let step = vecmax(abs(v(xrig_r.xdut.xrail.k1) - v(xrig_r.xdut.sg)))
let vds_hv_max = (vds_hv_max + step + abs(vds_hv_max - step)) / 2
let step = vecmax(abs(v(xrig_r.xdut.xrail.k1) - v(xrig_r.xdut.xrail.k2)))
let vds_hv_max = (vds_hv_max + step + abs(vds_hv_max - step)) / 2
let step = vecmax(abs(v(xrig_r.xdut.xrail.k2) - v(xrig_r.xdut.xrail.k3)))
let vds_hv_max = (vds_hv_max + step + abs(vds_hv_max - step)) / 2
let step = vecmax(abs(v(xrig_r.xdut.xrail.k3)))
let vds_hv_max = (vds_hv_max + step + abs(vds_hv_max - step)) / 2
let step = vecmax(abs(v(vdd) - v(xrig_r.xdut.xrail.hold)))
let vds_hv_max = (vds_hv_max + step + abs(vds_hv_max - step)) / 2
let step = vecmax(abs(v(xrig_r.xdut.xrail.hold)))
let vds_hv_max = (vds_hv_max + step + abs(vds_hv_max - step)) / 2
let step = vecmax(abs(v(xrig_r.xdut.xrail.bd)))
let vds_hv_max = (vds_hv_max + step + abs(vds_hv_max - step)) / 2
let step = vecmax(abs(v(vpp_r) - v(xrig_r.xdut.xrail.bd)))
let vds_hv_max = (vds_hv_max + step + abs(vds_hv_max - step)) / 2
let step = vecmax(abs(v(vpp_r) - v(xrig_r.xdut.vl)))
let vds_hv_max = (vds_hv_max + step + abs(vds_hv_max - step)) / 2
let step = vecmax(abs(v(fb_r)))
let vds_hv_max = (vds_hv_max + step + abs(vds_hv_max - step)) / 2
let step = vecmax(abs(v(xrig_r.xdut.xcolumn0.xshift.mirror)))
let vds_hv_max = (vds_hv_max + step + abs(vds_hv_max - step)) / 2
let step = vecmax(abs(v(xrig_r.xdut.xcolumn0.vls) - v(xrig_r.xdut.xcolumn0.xshift.cascode)))
let vds_hv_max = (vds_hv_max + step + abs(vds_hv_max - step)) / 2
let step = vecmax(abs(v(vpp_r) - v(xrig_r.xdut.xcolumn0.xbuffer.request)))
let vds_hv_max = (vds_hv_max + step + abs(vds_hv_max - step)) / 2
let step = vecmax(abs(v(xrig_r.xdut.vl) - v(xrig_r.xdut.xcolumn0.xbuffer.request)))
let vds_hv_max = (vds_hv_max + step + abs(vds_hv_max - step)) / 2
let step = vecmax(abs(v(vpp_r) - v(xrig_r.xdut.xcolumn0.xbuffer.nor)))
let vds_hv_max = (vds_hv_max + step + abs(vds_hv_max - step)) / 2
let step = vecmax(abs(v(xrig_r.xdut.xcolumn0.xbuffer.nor) - v(xrig_r.xdut.xcolumn0.xbuffer.vp_bar)))
let vds_hv_max = (vds_hv_max + step + abs(vds_hv_max - step)) / 2
let step = vecmax(abs(v(xrig_r.xdut.vl) - v(xrig_r.xdut.xcolumn0.xbuffer.vp_bar)))
let vds_hv_max = (vds_hv_max + step + abs(vds_hv_max - step)) / 2
let step = vecmax(abs(v(vpp_r) - v(xrig_r.xdut.xcolumn0.xbuffer.vp)))
let vds_hv_max = (vds_hv_max + step + abs(vds_hv_max - step)) / 2
let step = vecmax(abs(v(xrig_r.xdut.vl) - v(xrig_r.xdut.xcolumn0.xbuffer.vp)))
let vds_hv_max = (vds_hv_max + step + abs(vds_hv_max - step)) / 2
let step = vecmax(abs(v(vpp_r) - v(xrig_r.xdut.xcolumn0.xbuffer.vn_bar)))
let vds_hv_max = (vds_hv_max + step + abs(vds_hv_max - step)) / 2
let step = vecmax(abs(v(xrig_r.xdut.xcolumn0.xbuffer.nand) - v(xrig_r.xdut.xcolumn0.xbuffer.vn_bar)))
let vds_hv_max = (vds_hv_max + step + abs(vds_hv_max - step)) / 2
let step = vecmax(abs(v(xrig_r.xdut.vl) - v(xrig_r.xdut.xcolumn0.xbuffer.nand)))
let vds_hv_max = (vds_hv_max + step + abs(vds_hv_max - step)) / 2
let step = vecmax(abs(v(vpp_r) - v(xrig_r.xdut.xcolumn0.xbuffer.vn)))
let vds_hv_max = (vds_hv_max + step + abs(vds_hv_max - step)) / 2
let step = vecmax(abs(v(xrig_r.xdut.vl) - v(xrig_r.xdut.xcolumn0.xbuffer.vn)))
let vds_hv_max = (vds_hv_max + step + abs(vds_hv_max - step)) / 2
let step = vecmax(abs(v(vpp_r) - v(xrig_r.xdut.xcolumn0.xbuffer.vp_slow_bar)))
let vds_hv_max = (vds_hv_max + step + abs(vds_hv_max - step)) / 2
let step = vecmax(abs(v(xrig_r.xdut.vl) - v(xrig_r.xdut.xcolumn0.xbuffer.vp_slow_bar)))
let vds_hv_max = (vds_hv_max + step + abs(vds_hv_max - step)) / 2
let step = vecmax(abs(v(vpp_r) - v(xrig_r.xdut.xcolumn0.xbuffer.pull_up_late)))
let vds_hv_max = (vds_hv_max + step + abs(vds_hv_max - step)) / 2
let step = vecmax(abs(v(xrig_r.xdut.vl) - v(xrig_r.xdut.xcolumn0.xbuffer.pull_up_late)))
let vds_hv_max = (vds_hv_max + step + abs(vds_hv_max - step)) / 2
let step = vecmax(abs(v(vpp_r) - v(xrig_r.xdut.xcolumn0.xbuffer.vn_slow_bar)))
let vds_hv_max = (vds_hv_max + step + abs(vds_hv_max - step)) / 2
let step = vecmax(abs(v(xrig_r.xdut.vl) - v(xrig_r.xdut.xcolumn0.xbuffer.vn_slow_bar)))
let vds_hv_max = (vds_hv_max + step + abs(vds_hv_max - step)) / 2
let step = vecmax(abs(v(vpp_r) - v(xrig_r.xdut.xcolumn0.xbuffer.pull_down_late)))
let vds_hv_max = (vds_hv_max + step + abs(vds_hv_max - step)) / 2
let step = vecmax(abs(v(xrig_r.xdut.vl) - v(xrig_r.xdut.xcolumn0.xbuffer.pull_down_late)))
let vds_hv_max = (vds_hv_max + step + abs(vds_hv_max - step)) / 2
let step = vecmax(abs(v(vpp_r) - v(xrig_r.xdut.xcolumn0.gate)))
let vds_hv_max = (vds_hv_max + step + abs(vds_hv_max - step)) / 2
let step = vecmax(abs(v(xrig_r.xdut.vl) - v(xrig_r.xdut.xcolumn0.gate)))
let vds_hv_max = (vds_hv_max + step + abs(vds_hv_max - step)) / 2
let step = vecmax(abs(v(fz0_r) - v(vpp_r)))
let vds_hv_max = (vds_hv_max + step + abs(vds_hv_max - step)) / 2
let step = vecmax(abs(v(fz0_r) - v(xrig_r.xdut.xcolumn0.xread.sense)))
let vds_hv_max = (vds_hv_max + step + abs(vds_hv_max - step)) / 2
let step = vecmax(abs(v(xrig_r.xdut.xcolumn0.xread.reference) - v(xrig_r.xdut.xcolumn0.xread.reference_top)))
let vds_hv_max = (vds_hv_max + step + abs(vds_hv_max - step)) / 2
let vds_hv_max = (vds_hv_max + step + abs(vds_hv_max - step)) / 2
let step = vecmax(abs(v(xrig_m.xdut.xbias.enb)))
let vds_hv_max = (vds_hv_max + step + abs(vds_hv_max - step)) / 2
let step = vecmax(abs(v(vpp_m) - v(xrig_m.xdut.xbias.tail)))
let vds_hv_max = (vds_hv_max + step + abs(vds_hv_max - step)) / 2
let step = vecmax(abs(v(xrig_m.xdut.xbias.om) - v(xrig_m.xdut.xbias.tail)))
let vds_hv_max = (vds_hv_max + step + abs(vds_hv_max - step)) / 2
let step = vecmax(abs(v(xrig_m.xdut.xbias.go) - v(xrig_m.xdut.xbias.tail)))
let vds_hv_max = (vds_hv_max + step + abs(vds_hv_max - step)) / 2
let step = vecmax(abs(v(xrig_m.xdut.xbias.om) - v(xrig_m.xdut.xbias.om1)))
let vds_hv_max = (vds_hv_max + step + abs(vds_hv_max - step)) / 2
let step = vecmax(abs(v(xrig_m.xdut.xbias.om1)))
let vds_hv_max = (vds_hv_max + step + abs(vds_hv_max - step)) / 2
let step = vecmax(abs(v(xrig_m.xdut.xbias.go) - v(xrig_m.xdut.xbias.ob)))
let vds_hv_max = (vds_hv_max + step + abs(vds_hv_max - step)) / 2
let step = vecmax(abs(v(xrig_m.xdut.xbias.ob)))
let vds_hv_max = (vds_hv_max + step + abs(vds_hv_max - step)) / 2
let step = vecmax(abs(v(xrig_m.xdut.xbias.go)))
let vds_hv_max = (vds_hv_max + step + abs(vds_hv_max - step)) / 2
let step = vecmax(abs(v(xrig_m.xdut.vr) - v(xrig_m.xdut.xbias.x)))
let vds_hv_max = (vds_hv_max + step + abs(vds_hv_max - step)) / 2
let step = vecmax(abs(v(xrig_m.xdut.vb) - v(xrig_m.xdut.xbias.x)))
let vds_hv_max = (vds_hv_max + step + abs(vds_hv_max - step)) / 2
let step = vecmax(abs(v(xrig_m.xdut.xbias.dcut)))
let vds_hv_max = (vds_hv_max + step + abs(vds_hv_max - step)) / 2
let step = vecmax(abs(v(vpp_m) - v(xrig_m.xdut.vbp)))
let vds_hv_max = (vds_hv_max + step + abs(vds_hv_max - step)) / 2
let step = vecmax(abs(v(xrig_m.xdut.vbp) - v(xrig_m.xdut.xbias.xr3)))
let vds_hv_max = (vds_hv_max + step + abs(vds_hv_max - step)) / 2
let step = vecmax(abs(v(xrig_m.xdut.xbias.xr) - v(xrig_m.xdut.xbias.xr3)))
let vds_hv_max = (vds_hv_max + step + abs(vds_hv_max - step)) / 2
let step = vecmax(abs(v(xrig_m.xdut.xbias.vrr) - v(xrig_m.xdut.xbias.xr)))
let vds_hv_max = (vds_hv_max + step + abs(vds_hv_max - step)) / 2
let step = vecmax(abs(v(xrig_m.xdut.xbias.rcut)))
let vds_hv_max = (vds_hv_max + step + abs(vds_hv_max - step)) / 2
let step = vecmax(abs(v(vpp_m) - v(xrig_m.xdut.vbn_ls)))
let vds_hv_max = (vds_hv_max + step + abs(vds_hv_max - step)) / 2
let step = vecmax(abs(v(xrig_m.xdut.vbn_ls)))
let vds_hv_max = (vds_hv_max + step + abs(vds_hv_max - step)) / 2
let step = vecmax(abs(v(vdd) - v(xrig_m.xdut.xbias.sdet)))
let vds_hv_max = (vds_hv_max + step + abs(vds_hv_max - step)) / 2
let step = vecmax(abs(v(xrig_m.xdut.xbias.sdet)))
let vds_hv_max = (vds_hv_max + step + abs(vds_hv_max - step)) / 2
let step = vecmax(abs(v(xrig_m.xdut.vbp) - v(xrig_m.xdut.xbias.scut)))
let vds_hv_max = (vds_hv_max + step + abs(vds_hv_max - step)) / 2
let step = vecmax(abs(v(xrig_m.xdut.xbias.scut)))
let vds_hv_max = (vds_hv_max + step + abs(vds_hv_max - step)) / 2
let step = vecmax(abs(v(vpp_m) - v(xrig_m.xdut.xrail.tail)))
let vds_hv_max = (vds_hv_max + step + abs(vds_hv_max - step)) / 2
let step = vecmax(abs(v(xrig_m.xdut.xrail.ca) - v(xrig_m.xdut.xrail.tail)))
let vds_hv_max = (vds_hv_max + step + abs(vds_hv_max - step)) / 2
let step = vecmax(abs(v(xrig_m.xdut.xrail.cc) - v(xrig_m.xdut.xrail.tail)))
let vds_hv_max = (vds_hv_max + step + abs(vds_hv_max - step)) / 2
let step = vecmax(abs(v(xrig_m.xdut.xrail.ca) - v(xrig_m.xdut.sg)))
let vds_hv_max = (vds_hv_max + step + abs(vds_hv_max - step)) / 2
let step = vecmax(abs(v(xrig_m.xdut.xrail.cc) - v(xrig_m.xdut.xrail.rm)))
let vds_hv_max = (vds_hv_max + step + abs(vds_hv_max - step)) / 2
let step = vecmax(abs(v(xrig_m.xdut.xrail.rm)))
let vds_hv_max = (vds_hv_max + step + abs(vds_hv_max - step)) / 2
let step = vecmax(abs(v(xrig_m.xdut.sg)))
let vds_hv_max = (vds_hv_max + step + abs(vds_hv_max - step)) / 2
let step = vecmax(abs(v(xrig_m.xdut.vl) - v(xrig_m.xdut.xrail.ssrc)))
let vds_hv_max = (vds_hv_max + step + abs(vds_hv_max - step)) / 2
let step = vecmax(abs(v(xrig_m.xdut.xrail.ssrc)))
let vds_hv_max = (vds_hv_max + step + abs(vds_hv_max - step)) / 2
let step = vecmax(abs(v(xrig_m.xdut.xrail.k1) - v(xrig_m.xdut.sg)))
let vds_hv_max = (vds_hv_max + step + abs(vds_hv_max - step)) / 2
let step = vecmax(abs(v(xrig_m.xdut.xrail.k1) - v(xrig_m.xdut.xrail.k2)))
let vds_hv_max = (vds_hv_max + step + abs(vds_hv_max - step)) / 2
let step = vecmax(abs(v(xrig_m.xdut.xrail.k2) - v(xrig_m.xdut.xrail.k3)))
let vds_hv_max = (vds_hv_max + step + abs(vds_hv_max - step)) / 2
let step = vecmax(abs(v(xrig_m.xdut.xrail.k3)))
let vds_hv_max = (vds_hv_max + step + abs(vds_hv_max - step)) / 2
let step = vecmax(abs(v(vdd) - v(xrig_m.xdut.xrail.hold)))
let vds_hv_max = (vds_hv_max + step + abs(vds_hv_max - step)) / 2
let step = vecmax(abs(v(xrig_m.xdut.xrail.hold)))
let vds_hv_max = (vds_hv_max + step + abs(vds_hv_max - step)) / 2
let step = vecmax(abs(v(xrig_m.xdut.xrail.bd)))
let vds_hv_max = (vds_hv_max + step + abs(vds_hv_max - step)) / 2
let step = vecmax(abs(v(vpp_m) - v(xrig_m.xdut.xrail.bd)))
let vds_hv_max = (vds_hv_max + step + abs(vds_hv_max - step)) / 2
let step = vecmax(abs(v(vpp_m) - v(xrig_m.xdut.vl)))
let vds_hv_max = (vds_hv_max + step + abs(vds_hv_max - step)) / 2
let step = vecmax(abs(v(fb_m)))
let vds_hv_max = (vds_hv_max + step + abs(vds_hv_max - step)) / 2
let step = vecmax(abs(v(xrig_m.xdut.xcolumn0.xshift.mirror)))
let vds_hv_max = (vds_hv_max + step + abs(vds_hv_max - step)) / 2
let step = vecmax(abs(v(xrig_m.xdut.xcolumn0.vls) - v(xrig_m.xdut.xcolumn0.xshift.cascode)))
let vds_hv_max = (vds_hv_max + step + abs(vds_hv_max - step)) / 2
let step = vecmax(abs(v(vpp_m) - v(xrig_m.xdut.xcolumn0.xbuffer.request)))
let vds_hv_max = (vds_hv_max + step + abs(vds_hv_max - step)) / 2
let step = vecmax(abs(v(xrig_m.xdut.vl) - v(xrig_m.xdut.xcolumn0.xbuffer.request)))
let vds_hv_max = (vds_hv_max + step + abs(vds_hv_max - step)) / 2
let step = vecmax(abs(v(vpp_m) - v(xrig_m.xdut.xcolumn0.xbuffer.nor)))
let vds_hv_max = (vds_hv_max + step + abs(vds_hv_max - step)) / 2
let step = vecmax(abs(v(xrig_m.xdut.xcolumn0.xbuffer.nor) - v(xrig_m.xdut.xcolumn0.xbuffer.vp_bar)))
let vds_hv_max = (vds_hv_max + step + abs(vds_hv_max - step)) / 2
let step = vecmax(abs(v(xrig_m.xdut.vl) - v(xrig_m.xdut.xcolumn0.xbuffer.vp_bar)))
let vds_hv_max = (vds_hv_max + step + abs(vds_hv_max - step)) / 2
let step = vecmax(abs(v(vpp_m) - v(xrig_m.xdut.xcolumn0.xbuffer.vp)))
let vds_hv_max = (vds_hv_max + step + abs(vds_hv_max - step)) / 2
let step = vecmax(abs(v(xrig_m.xdut.vl) - v(xrig_m.xdut.xcolumn0.xbuffer.vp)))
let vds_hv_max = (vds_hv_max + step + abs(vds_hv_max - step)) / 2
let step = vecmax(abs(v(vpp_m) - v(xrig_m.xdut.xcolumn0.xbuffer.vn_bar)))
let vds_hv_max = (vds_hv_max + step + abs(vds_hv_max - step)) / 2
let step = vecmax(abs(v(xrig_m.xdut.xcolumn0.xbuffer.nand) - v(xrig_m.xdut.xcolumn0.xbuffer.vn_bar)))
let vds_hv_max = (vds_hv_max + step + abs(vds_hv_max - step)) / 2
let step = vecmax(abs(v(xrig_m.xdut.vl) - v(xrig_m.xdut.xcolumn0.xbuffer.nand)))
let vds_hv_max = (vds_hv_max + step + abs(vds_hv_max - step)) / 2
let step = vecmax(abs(v(vpp_m) - v(xrig_m.xdut.xcolumn0.xbuffer.vn)))
let vds_hv_max = (vds_hv_max + step + abs(vds_hv_max - step)) / 2
let step = vecmax(abs(v(xrig_m.xdut.vl) - v(xrig_m.xdut.xcolumn0.xbuffer.vn)))
let vds_hv_max = (vds_hv_max + step + abs(vds_hv_max - step)) / 2
let step = vecmax(abs(v(vpp_m) - v(xrig_m.xdut.xcolumn0.xbuffer.vp_slow_bar)))
let vds_hv_max = (vds_hv_max + step + abs(vds_hv_max - step)) / 2
let step = vecmax(abs(v(xrig_m.xdut.vl) - v(xrig_m.xdut.xcolumn0.xbuffer.vp_slow_bar)))
let vds_hv_max = (vds_hv_max + step + abs(vds_hv_max - step)) / 2
let step = vecmax(abs(v(vpp_m) - v(xrig_m.xdut.xcolumn0.xbuffer.pull_up_late)))
let vds_hv_max = (vds_hv_max + step + abs(vds_hv_max - step)) / 2
let step = vecmax(abs(v(xrig_m.xdut.vl) - v(xrig_m.xdut.xcolumn0.xbuffer.pull_up_late)))
let vds_hv_max = (vds_hv_max + step + abs(vds_hv_max - step)) / 2
let step = vecmax(abs(v(vpp_m) - v(xrig_m.xdut.xcolumn0.xbuffer.vn_slow_bar)))
let vds_hv_max = (vds_hv_max + step + abs(vds_hv_max - step)) / 2
let step = vecmax(abs(v(xrig_m.xdut.vl) - v(xrig_m.xdut.xcolumn0.xbuffer.vn_slow_bar)))
let vds_hv_max = (vds_hv_max + step + abs(vds_hv_max - step)) / 2
let step = vecmax(abs(v(vpp_m) - v(xrig_m.xdut.xcolumn0.xbuffer.pull_down_late)))
let vds_hv_max = (vds_hv_max + step + abs(vds_hv_max - step)) / 2
let step = vecmax(abs(v(xrig_m.xdut.vl) - v(xrig_m.xdut.xcolumn0.xbuffer.pull_down_late)))
let vds_hv_max = (vds_hv_max + step + abs(vds_hv_max - step)) / 2
let step = vecmax(abs(v(vpp_m) - v(xrig_m.xdut.xcolumn0.gate)))
let vds_hv_max = (vds_hv_max + step + abs(vds_hv_max - step)) / 2
let step = vecmax(abs(v(xrig_m.xdut.vl) - v(xrig_m.xdut.xcolumn0.gate)))
let vds_hv_max = (vds_hv_max + step + abs(vds_hv_max - step)) / 2
let step = vecmax(abs(v(fz0_m) - v(vpp_m)))
let vds_hv_max = (vds_hv_max + step + abs(vds_hv_max - step)) / 2
let step = vecmax(abs(v(fz0_m) - v(xrig_m.xdut.xcolumn0.xread.sense)))
let vds_hv_max = (vds_hv_max + step + abs(vds_hv_max - step)) / 2
let step = vecmax(abs(v(xrig_m.xdut.xcolumn0.xread.reference) - v(xrig_m.xdut.xcolumn0.xread.reference_top)))
let vds_hv_max = (vds_hv_max + step + abs(vds_hv_max - step)) / 2

echo "t_release_us = $&t_release_us"
echo "t_ramp_us = $&t_ramp_us"
echo "t_bias_us = $&t_bias_us"
echo "vr_release_v = $&final_r"
echo "vr_ramp_v = $&final_m"
echo "vgs_hv_max = $&vgs_hv_max"
echo "vds_hv_max = $&vds_hv_max"
.endc
.end
