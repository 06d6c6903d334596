brownout: VDD lost and restored while awake, with edges of 1 and 10 us, mid-pulse and idle, whole macro
* KLU factors the whole macro 1.3 to 2 times faster than the default sparse solver in a run alone (design notes, bench run time)
.option klu
.include benches/rig.spice

* awake at the corner's VPP, which rises in 1 us before VDD: col_en7 high from 1 us, before the wake, and held through;
* VDD lost in 1 us at 8 us, off for 4 us and back in 1 us (b), or down and up again in 10 us each
* from 7 us with a column on (c) and idle (d)
vsrc_b vpp_src_b 0 pwl(0 0 0.2u 0 1.2u {vpp})
vpd_b pd_in_b 0 0
vc7_b c7_b 0 pwl(0 0 1u 0 1.001u {vdd})
vsupply_b vdd_b 0 pwl(0 0 0.5u 0 1.5u {vdd} 8u {vdd} 9u 0 13u 0 14u {vdd})
vsupply_c vdd_c 0 pwl(0 0 0.5u 0 1.5u {vdd} 7u {vdd} 17u 0 27u {vdd})
xrig_b vpp_src_b vdd_b 0 pd_in_b 0 0 0 0 0 0 0 0 0 c7_b
+ vpp_b fb_b fz0_b fz1_b fz2_b fz3_b fz4_b fz5_b fz6_b fz7_b
+ q0_b q1_b q2_b q3_b q4_b q5_b q6_b q7_b 0 0 ready_b rig
xrig_c vpp_src_b vdd_c 0 pd_in_b 0 0 0 0 0 0 0 0 0 c7_b
+ vpp_c fb_c fz0_c fz1_c fz2_c fz3_c fz4_c fz5_c fz6_c fz7_c
+ q0_c q1_c q2_c q3_c q4_c q5_c q6_c q7_c 0 0 ready_c rig
xrig_d vpp_src_b vdd_c 0 pd_in_b 0 0 0 0 0 0 0 0 0 0
+ vpp_d fb_d fz0_d fz1_d fz2_d fz3_d fz4_d fz5_d fz6_d fz7_d
+ q0_d q1_d q2_d q3_d q4_d q5_d q6_d q7_d 0 0 ready_d rig

.model fuse_intact efuse r_intact=200
nf0_b fz0_b fb_b fuse_intact
nf1_b fz1_b fb_b fuse_intact
nf2_b fz2_b fb_b fuse_intact
nf3_b fz3_b fb_b fuse_intact
nf4_b fz4_b fb_b fuse_intact
nf5_b fz5_b fb_b fuse_intact
nf6_b fz6_b fb_b fuse_intact
nf7_b fz7_b fb_b fuse_intact
nf0_c fz0_c fb_c fuse_intact
nf1_c fz1_c fb_c fuse_intact
nf2_c fz2_c fb_c fuse_intact
nf3_c fz3_c fb_c fuse_intact
nf4_c fz4_c fb_c fuse_intact
nf5_c fz5_c fb_c fuse_intact
nf6_c fz6_c fb_c fuse_intact
nf7_c fz7_c fb_c fuse_intact
nf0_d fz0_d fb_d fuse_intact
nf1_d fz1_d fb_d fuse_intact
nf2_d fz2_d fb_d fuse_intact
nf3_d fz3_d fb_d fuse_intact
nf4_d fz4_d fb_d fuse_intact
nf5_d fz5_d fb_d fuse_intact
nf6_d fz6_d fb_d fuse_intact
nf7_d fz7_d fb_d fuse_intact

.control
set num_threads=1
save vpp_b xrig_b.xdut.vl vpp_c xrig_c.xdut.vl vpp_d xrig_d.xdut.vl
* drain current of every switch
save @m.xrig_b.xdut.xcolumn0.xswitch.xm1.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xrig_b.xdut.xcolumn1.xswitch.xm1.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xrig_b.xdut.xcolumn2.xswitch.xm1.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xrig_b.xdut.xcolumn3.xswitch.xm1.msky130_fd_pr__pfet_g5v0d10v5[id]
save @m.xrig_b.xdut.xcolumn4.xswitch.xm1.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xrig_b.xdut.xcolumn5.xswitch.xm1.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xrig_b.xdut.xcolumn6.xswitch.xm1.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xrig_b.xdut.xcolumn7.xswitch.xm1.msky130_fd_pr__pfet_g5v0d10v5[id]
save @m.xrig_c.xdut.xcolumn0.xswitch.xm1.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xrig_c.xdut.xcolumn1.xswitch.xm1.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xrig_c.xdut.xcolumn2.xswitch.xm1.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xrig_c.xdut.xcolumn3.xswitch.xm1.msky130_fd_pr__pfet_g5v0d10v5[id]
save @m.xrig_c.xdut.xcolumn4.xswitch.xm1.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xrig_c.xdut.xcolumn5.xswitch.xm1.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xrig_c.xdut.xcolumn6.xswitch.xm1.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xrig_c.xdut.xcolumn7.xswitch.xm1.msky130_fd_pr__pfet_g5v0d10v5[id]
save @m.xrig_d.xdut.xcolumn0.xswitch.xm1.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xrig_d.xdut.xcolumn1.xswitch.xm1.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xrig_d.xdut.xcolumn2.xswitch.xm1.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xrig_d.xdut.xcolumn3.xswitch.xm1.msky130_fd_pr__pfet_g5v0d10v5[id]
save @m.xrig_d.xdut.xcolumn4.xswitch.xm1.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xrig_d.xdut.xcolumn5.xswitch.xm1.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xrig_d.xdut.xcolumn6.xswitch.xm1.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xrig_d.xdut.xcolumn7.xswitch.xm1.msky130_fd_pr__pfet_g5v0d10v5[id]
.include build/stress/brownout_save.ctl
tran 5n 36u uic

let drive_b = v(vpp_b) - v(xrig_b.xdut.vl)
let drive_c = v(vpp_c) - v(xrig_c.xdut.vl)
let drive_d = v(vpp_d) - v(xrig_d.xdut.vl)
meas tran peak_fast max drive_b from=3u to=36u
meas tran peak_slow max drive_c from=3u to=36u
meas tran peak_idle max drive_d from=3u to=36u
meas tran vl_low_fast min xrig_b.xdut.vl from=3u to=36u
meas tran vl_low_slow min xrig_c.xdut.vl from=3u to=36u
meas tran vl_low_idle min xrig_d.xdut.vl from=3u to=36u

let vdrv_peak = peak_fast
if peak_slow gt vdrv_peak
  let vdrv_peak = peak_slow
end
if peak_idle gt vdrv_peak
  let vdrv_peak = peak_idle
end
let vl_low = vl_low_fast
if vl_low_slow lt vl_low
  let vl_low = vl_low_slow
end
if vl_low_idle lt vl_low
  let vl_low = vl_low_idle
end
echo "vdrv_peak = $&vdrv_peak"
echo "vl_low = $&vl_low"

* lowest drive while any switch carries more than 100 uA; 99 when none ever does
let vdrv_conducting_min = 99
let on = (abs(@m.xrig_b.xdut.xcolumn0.xswitch.xm1.msky130_fd_pr__pfet_g5v0d10v5[id]) gt 1e-4)
let on = on + (abs(@m.xrig_b.xdut.xcolumn1.xswitch.xm1.msky130_fd_pr__pfet_g5v0d10v5[id]) gt 1e-4)
let on = on + (abs(@m.xrig_b.xdut.xcolumn2.xswitch.xm1.msky130_fd_pr__pfet_g5v0d10v5[id]) gt 1e-4)
let on = on + (abs(@m.xrig_b.xdut.xcolumn3.xswitch.xm1.msky130_fd_pr__pfet_g5v0d10v5[id]) gt 1e-4)
let on = on + (abs(@m.xrig_b.xdut.xcolumn4.xswitch.xm1.msky130_fd_pr__pfet_g5v0d10v5[id]) gt 1e-4)
let on = on + (abs(@m.xrig_b.xdut.xcolumn5.xswitch.xm1.msky130_fd_pr__pfet_g5v0d10v5[id]) gt 1e-4)
let on = on + (abs(@m.xrig_b.xdut.xcolumn6.xswitch.xm1.msky130_fd_pr__pfet_g5v0d10v5[id]) gt 1e-4)
let on = on + (abs(@m.xrig_b.xdut.xcolumn7.xswitch.xm1.msky130_fd_pr__pfet_g5v0d10v5[id]) gt 1e-4)
let conducting = drive_b * (on gt 0) + 99 * (on eq 0)
if vecmin(conducting) lt vdrv_conducting_min
  let vdrv_conducting_min = vecmin(conducting)
end
let on = (abs(@m.xrig_c.xdut.xcolumn0.xswitch.xm1.msky130_fd_pr__pfet_g5v0d10v5[id]) gt 1e-4)
let on = on + (abs(@m.xrig_c.xdut.xcolumn1.xswitch.xm1.msky130_fd_pr__pfet_g5v0d10v5[id]) gt 1e-4)
let on = on + (abs(@m.xrig_c.xdut.xcolumn2.xswitch.xm1.msky130_fd_pr__pfet_g5v0d10v5[id]) gt 1e-4)
let on = on + (abs(@m.xrig_c.xdut.xcolumn3.xswitch.xm1.msky130_fd_pr__pfet_g5v0d10v5[id]) gt 1e-4)
let on = on + (abs(@m.xrig_c.xdut.xcolumn4.xswitch.xm1.msky130_fd_pr__pfet_g5v0d10v5[id]) gt 1e-4)
let on = on + (abs(@m.xrig_c.xdut.xcolumn5.xswitch.xm1.msky130_fd_pr__pfet_g5v0d10v5[id]) gt 1e-4)
let on = on + (abs(@m.xrig_c.xdut.xcolumn6.xswitch.xm1.msky130_fd_pr__pfet_g5v0d10v5[id]) gt 1e-4)
let on = on + (abs(@m.xrig_c.xdut.xcolumn7.xswitch.xm1.msky130_fd_pr__pfet_g5v0d10v5[id]) gt 1e-4)
let conducting = drive_c * (on gt 0) + 99 * (on eq 0)
if vecmin(conducting) lt vdrv_conducting_min
  let vdrv_conducting_min = vecmin(conducting)
end
let on = (abs(@m.xrig_d.xdut.xcolumn0.xswitch.xm1.msky130_fd_pr__pfet_g5v0d10v5[id]) gt 1e-4)
let on = on + (abs(@m.xrig_d.xdut.xcolumn1.xswitch.xm1.msky130_fd_pr__pfet_g5v0d10v5[id]) gt 1e-4)
let on = on + (abs(@m.xrig_d.xdut.xcolumn2.xswitch.xm1.msky130_fd_pr__pfet_g5v0d10v5[id]) gt 1e-4)
let on = on + (abs(@m.xrig_d.xdut.xcolumn3.xswitch.xm1.msky130_fd_pr__pfet_g5v0d10v5[id]) gt 1e-4)
let on = on + (abs(@m.xrig_d.xdut.xcolumn4.xswitch.xm1.msky130_fd_pr__pfet_g5v0d10v5[id]) gt 1e-4)
let on = on + (abs(@m.xrig_d.xdut.xcolumn5.xswitch.xm1.msky130_fd_pr__pfet_g5v0d10v5[id]) gt 1e-4)
let on = on + (abs(@m.xrig_d.xdut.xcolumn6.xswitch.xm1.msky130_fd_pr__pfet_g5v0d10v5[id]) gt 1e-4)
let on = on + (abs(@m.xrig_d.xdut.xcolumn7.xswitch.xm1.msky130_fd_pr__pfet_g5v0d10v5[id]) gt 1e-4)
let conducting = drive_d * (on gt 0) + 99 * (on eq 0)
if vecmin(conducting) lt vdrv_conducting_min
  let vdrv_conducting_min = vecmin(conducting)
end
echo "vdrv_conducting_min = $&vdrv_conducting_min"

* device stress, every case
.include build/stress/brownout_max.ctl
.include build/stress/report.ctl
.endc
.end
