ramp: VPP plugged in and lost within 1 us, awake and asleep, and stepped between its limits while awake, then VDD
* KLU factors the whole macro 1.3 to 2 times faster than the default sparse solver in a run alone (design notes, bench run time)
.option klu
* lost and restored awake and idle, whole macro
.include benches/rig.spice

vsupply vdd 0 pwl(0 0 0.5u 0 1.5u {vdd})

* awake: VPP up in 1 us at 3 us, lost in 1 us at 15 us
vsrc_a vpp_src_a 0 pwl(0 0 3u 0 4u {vpp} 15u {vpp} 16u 0)
vpd_a pd_in_a 0 pwl(0 0 0.5u 0 1.5u {vdd} 2u {vdd} 2.001u 0)
xrig_a vpp_src_a vdd 0 pd_in_a 0 0 0 0 0 0 0 0 0 0
+ vpp_a fb_a fz0_a fz1_a fz2_a fz3_a fz4_a fz5_a fz6_a fz7_a
+ q0_a q1_a q2_a q3_a q4_a q5_a q6_a q7_a 0 0 ready_a rig

* asleep: the same VPP
vsrc_s vpp_src_s 0 pwl(0 0 3u 0 4u {vpp} 15u {vpp} 16u 0)
vpd_s pd_in_s 0 pwl(0 0 0.5u 0 1.5u {vdd})
xrig_s vpp_src_s vdd 0 pd_in_s 0 0 0 0 0 0 0 0 0 0
+ vpp_s fb_s fz0_s fz1_s fz2_s fz3_s fz4_s fz5_s fz6_s fz7_s
+ q0_s q1_s q2_s q3_s q4_s q5_s q6_s q7_s 0 0 ready_s rig

* awake at 5.5 V, stepped to 9.0 V in 1 us at 8 us and back at 14 us; then VDD lost in 1 us at 17 us,
* off for 4 us and back in 1 us, idle
vsrc_t vpp_src_t 0 pwl(0 0 1u 5.5 8u 5.5 9u 9.0 14u 9.0 15u 5.5)
vsupply_t vdd_t 0 pwl(0 0 0.5u 0 1.5u {vdd} 17u {vdd} 18u 0 22u 0 23u {vdd})
vpd_t pd_in_t 0 pwl(0 0 0.5u 0 1.5u {vdd} 2u {vdd} 2.001u 0)
xrig_t vpp_src_t vdd_t 0 pd_in_t 0 0 0 0 0 0 0 0 0 0
+ vpp_t fb_t fz0_t fz1_t fz2_t fz3_t fz4_t fz5_t fz6_t fz7_t
+ q0_t q1_t q2_t q3_t q4_t q5_t q6_t q7_t 0 0 ready_t rig

.model fuse_intact efuse r_intact=200
nf0_a fz0_a fb_a fuse_intact
nf1_a fz1_a fb_a fuse_intact
nf2_a fz2_a fb_a fuse_intact
nf3_a fz3_a fb_a fuse_intact
nf4_a fz4_a fb_a fuse_intact
nf5_a fz5_a fb_a fuse_intact
nf6_a fz6_a fb_a fuse_intact
nf7_a fz7_a fb_a fuse_intact
nf0_s fz0_s fb_s fuse_intact
nf1_s fz1_s fb_s fuse_intact
nf2_s fz2_s fb_s fuse_intact
nf3_s fz3_s fb_s fuse_intact
nf4_s fz4_s fb_s fuse_intact
nf5_s fz5_s fb_s fuse_intact
nf6_s fz6_s fb_s fuse_intact
nf7_s fz7_s fb_s fuse_intact
nf0_t fz0_t fb_t fuse_intact
nf1_t fz1_t fb_t fuse_intact
nf2_t fz2_t fb_t fuse_intact
nf3_t fz3_t fb_t fuse_intact
nf4_t fz4_t fb_t fuse_intact
nf5_t fz5_t fb_t fuse_intact
nf6_t fz6_t fb_t fuse_intact
nf7_t fz7_t fb_t fuse_intact

.control
set num_threads=1
save vpp_a xrig_a.xdut.vl vpp_s xrig_s.xdut.vl vpp_t xrig_t.xdut.vl
* drain current of every switch
save @m.xrig_a.xdut.xcolumn0.xswitch.xm1.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xrig_a.xdut.xcolumn1.xswitch.xm1.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xrig_a.xdut.xcolumn2.xswitch.xm1.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xrig_a.xdut.xcolumn3.xswitch.xm1.msky130_fd_pr__pfet_g5v0d10v5[id]
save @m.xrig_a.xdut.xcolumn4.xswitch.xm1.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xrig_a.xdut.xcolumn5.xswitch.xm1.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xrig_a.xdut.xcolumn6.xswitch.xm1.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xrig_a.xdut.xcolumn7.xswitch.xm1.msky130_fd_pr__pfet_g5v0d10v5[id]
save @m.xrig_s.xdut.xcolumn0.xswitch.xm1.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xrig_s.xdut.xcolumn1.xswitch.xm1.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xrig_s.xdut.xcolumn2.xswitch.xm1.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xrig_s.xdut.xcolumn3.xswitch.xm1.msky130_fd_pr__pfet_g5v0d10v5[id]
save @m.xrig_s.xdut.xcolumn4.xswitch.xm1.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xrig_s.xdut.xcolumn5.xswitch.xm1.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xrig_s.xdut.xcolumn6.xswitch.xm1.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xrig_s.xdut.xcolumn7.xswitch.xm1.msky130_fd_pr__pfet_g5v0d10v5[id]
save @m.xrig_t.xdut.xcolumn0.xswitch.xm1.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xrig_t.xdut.xcolumn1.xswitch.xm1.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xrig_t.xdut.xcolumn2.xswitch.xm1.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xrig_t.xdut.xcolumn3.xswitch.xm1.msky130_fd_pr__pfet_g5v0d10v5[id]
save @m.xrig_t.xdut.xcolumn4.xswitch.xm1.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xrig_t.xdut.xcolumn5.xswitch.xm1.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xrig_t.xdut.xcolumn6.xswitch.xm1.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xrig_t.xdut.xcolumn7.xswitch.xm1.msky130_fd_pr__pfet_g5v0d10v5[id]
.include build/stress/ramp_save.ctl
tran 5n 32u uic

let drive_a = v(vpp_a) - v(xrig_a.xdut.vl)
let drive_s = v(vpp_s) - v(xrig_s.xdut.vl)
let drive_t = v(vpp_t) - v(xrig_t.xdut.vl)
meas tran peak_awake max drive_a from=3u to=32u
meas tran peak_asleep max drive_s from=3u to=32u
meas tran peak_step max drive_t from=5u to=32u
meas tran vl_low_awake min xrig_a.xdut.vl from=3u to=32u
meas tran vl_low_asleep min xrig_s.xdut.vl from=3u to=32u
meas tran vl_low_step min xrig_t.xdut.vl from=5u to=32u

let vdrv_peak = peak_awake
if peak_asleep gt vdrv_peak
  let vdrv_peak = peak_asleep
end
if peak_step gt vdrv_peak
  let vdrv_peak = peak_step
end
let vl_low = vl_low_awake
if vl_low_asleep lt vl_low
  let vl_low = vl_low_asleep
end
if vl_low_step lt vl_low
  let vl_low = vl_low_step
end
echo "vdrv_peak = $&vdrv_peak"
echo "vl_low = $&vl_low"

* lowest drive while any switch carries more than 100 uA; 99 when none ever does
let vdrv_conducting_min = 99
let on = (abs(@m.xrig_a.xdut.xcolumn0.xswitch.xm1.msky130_fd_pr__pfet_g5v0d10v5[id]) gt 1e-4)
let on = on + (abs(@m.xrig_a.xdut.xcolumn1.xswitch.xm1.msky130_fd_pr__pfet_g5v0d10v5[id]) gt 1e-4)
let on = on + (abs(@m.xrig_a.xdut.xcolumn2.xswitch.xm1.msky130_fd_pr__pfet_g5v0d10v5[id]) gt 1e-4)
let on = on + (abs(@m.xrig_a.xdut.xcolumn3.xswitch.xm1.msky130_fd_pr__pfet_g5v0d10v5[id]) gt 1e-4)
let on = on + (abs(@m.xrig_a.xdut.xcolumn4.xswitch.xm1.msky130_fd_pr__pfet_g5v0d10v5[id]) gt 1e-4)
let on = on + (abs(@m.xrig_a.xdut.xcolumn5.xswitch.xm1.msky130_fd_pr__pfet_g5v0d10v5[id]) gt 1e-4)
let on = on + (abs(@m.xrig_a.xdut.xcolumn6.xswitch.xm1.msky130_fd_pr__pfet_g5v0d10v5[id]) gt 1e-4)
let on = on + (abs(@m.xrig_a.xdut.xcolumn7.xswitch.xm1.msky130_fd_pr__pfet_g5v0d10v5[id]) gt 1e-4)
let conducting = drive_a * (on gt 0) + 99 * (on eq 0)
if vecmin(conducting) lt vdrv_conducting_min
  let vdrv_conducting_min = vecmin(conducting)
end
let on = (abs(@m.xrig_s.xdut.xcolumn0.xswitch.xm1.msky130_fd_pr__pfet_g5v0d10v5[id]) gt 1e-4)
let on = on + (abs(@m.xrig_s.xdut.xcolumn1.xswitch.xm1.msky130_fd_pr__pfet_g5v0d10v5[id]) gt 1e-4)
let on = on + (abs(@m.xrig_s.xdut.xcolumn2.xswitch.xm1.msky130_fd_pr__pfet_g5v0d10v5[id]) gt 1e-4)
let on = on + (abs(@m.xrig_s.xdut.xcolumn3.xswitch.xm1.msky130_fd_pr__pfet_g5v0d10v5[id]) gt 1e-4)
let on = on + (abs(@m.xrig_s.xdut.xcolumn4.xswitch.xm1.msky130_fd_pr__pfet_g5v0d10v5[id]) gt 1e-4)
let on = on + (abs(@m.xrig_s.xdut.xcolumn5.xswitch.xm1.msky130_fd_pr__pfet_g5v0d10v5[id]) gt 1e-4)
let on = on + (abs(@m.xrig_s.xdut.xcolumn6.xswitch.xm1.msky130_fd_pr__pfet_g5v0d10v5[id]) gt 1e-4)
let on = on + (abs(@m.xrig_s.xdut.xcolumn7.xswitch.xm1.msky130_fd_pr__pfet_g5v0d10v5[id]) gt 1e-4)
let conducting = drive_s * (on gt 0) + 99 * (on eq 0)
if vecmin(conducting) lt vdrv_conducting_min
  let vdrv_conducting_min = vecmin(conducting)
end
let on = (abs(@m.xrig_t.xdut.xcolumn0.xswitch.xm1.msky130_fd_pr__pfet_g5v0d10v5[id]) gt 1e-4)
let on = on + (abs(@m.xrig_t.xdut.xcolumn1.xswitch.xm1.msky130_fd_pr__pfet_g5v0d10v5[id]) gt 1e-4)
let on = on + (abs(@m.xrig_t.xdut.xcolumn2.xswitch.xm1.msky130_fd_pr__pfet_g5v0d10v5[id]) gt 1e-4)
let on = on + (abs(@m.xrig_t.xdut.xcolumn3.xswitch.xm1.msky130_fd_pr__pfet_g5v0d10v5[id]) gt 1e-4)
let on = on + (abs(@m.xrig_t.xdut.xcolumn4.xswitch.xm1.msky130_fd_pr__pfet_g5v0d10v5[id]) gt 1e-4)
let on = on + (abs(@m.xrig_t.xdut.xcolumn5.xswitch.xm1.msky130_fd_pr__pfet_g5v0d10v5[id]) gt 1e-4)
let on = on + (abs(@m.xrig_t.xdut.xcolumn6.xswitch.xm1.msky130_fd_pr__pfet_g5v0d10v5[id]) gt 1e-4)
let on = on + (abs(@m.xrig_t.xdut.xcolumn7.xswitch.xm1.msky130_fd_pr__pfet_g5v0d10v5[id]) gt 1e-4)
let conducting = drive_t * (on gt 0) + 99 * (on eq 0)
if vecmin(conducting) lt vdrv_conducting_min
  let vdrv_conducting_min = vecmin(conducting)
end
echo "vdrv_conducting_min = $&vdrv_conducting_min"

* device stress, every case
.include build/stress/ramp_max.ctl
.include build/stress/report.ctl
.endc
.end
