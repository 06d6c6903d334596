ramp: VPP plugged in and lost within 1 us, awake and asleep, stepped between its limits while awake, and VDD lost
* and restored awake, idle and with a column on, whole macro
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

* brownouts awake at the corner's VPP, which rises in 1 us before VDD: col_en7 high from 1 us, before the wake, and held through;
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
save vpp_a xrig_a.xdut.vl vpp_s xrig_s.xdut.vl vpp_t xrig_t.xdut.vl
save vpp_b xrig_b.xdut.vl vpp_c xrig_c.xdut.vl vpp_d xrig_d.xdut.vl
* drain current of every switch
save @m.xrig_a.xdut.xcolumn0.xswitch.xm1.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xrig_a.xdut.xcolumn1.xswitch.xm1.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xrig_a.xdut.xcolumn2.xswitch.xm1.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xrig_a.xdut.xcolumn3.xswitch.xm1.msky130_fd_pr__pfet_g5v0d10v5[id]
save @m.xrig_a.xdut.xcolumn4.xswitch.xm1.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xrig_a.xdut.xcolumn5.xswitch.xm1.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xrig_a.xdut.xcolumn6.xswitch.xm1.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xrig_a.xdut.xcolumn7.xswitch.xm1.msky130_fd_pr__pfet_g5v0d10v5[id]
save @m.xrig_s.xdut.xcolumn0.xswitch.xm1.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xrig_s.xdut.xcolumn1.xswitch.xm1.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xrig_s.xdut.xcolumn2.xswitch.xm1.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xrig_s.xdut.xcolumn3.xswitch.xm1.msky130_fd_pr__pfet_g5v0d10v5[id]
save @m.xrig_s.xdut.xcolumn4.xswitch.xm1.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xrig_s.xdut.xcolumn5.xswitch.xm1.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xrig_s.xdut.xcolumn6.xswitch.xm1.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xrig_s.xdut.xcolumn7.xswitch.xm1.msky130_fd_pr__pfet_g5v0d10v5[id]
save @m.xrig_t.xdut.xcolumn0.xswitch.xm1.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xrig_t.xdut.xcolumn1.xswitch.xm1.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xrig_t.xdut.xcolumn2.xswitch.xm1.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xrig_t.xdut.xcolumn3.xswitch.xm1.msky130_fd_pr__pfet_g5v0d10v5[id]
save @m.xrig_t.xdut.xcolumn4.xswitch.xm1.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xrig_t.xdut.xcolumn5.xswitch.xm1.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xrig_t.xdut.xcolumn6.xswitch.xm1.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xrig_t.xdut.xcolumn7.xswitch.xm1.msky130_fd_pr__pfet_g5v0d10v5[id]
save @m.xrig_b.xdut.xcolumn0.xswitch.xm1.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xrig_b.xdut.xcolumn1.xswitch.xm1.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xrig_b.xdut.xcolumn2.xswitch.xm1.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xrig_b.xdut.xcolumn3.xswitch.xm1.msky130_fd_pr__pfet_g5v0d10v5[id]
save @m.xrig_b.xdut.xcolumn4.xswitch.xm1.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xrig_b.xdut.xcolumn5.xswitch.xm1.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xrig_b.xdut.xcolumn6.xswitch.xm1.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xrig_b.xdut.xcolumn7.xswitch.xm1.msky130_fd_pr__pfet_g5v0d10v5[id]
save @m.xrig_c.xdut.xcolumn0.xswitch.xm1.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xrig_c.xdut.xcolumn1.xswitch.xm1.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xrig_c.xdut.xcolumn2.xswitch.xm1.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xrig_c.xdut.xcolumn3.xswitch.xm1.msky130_fd_pr__pfet_g5v0d10v5[id]
save @m.xrig_c.xdut.xcolumn4.xswitch.xm1.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xrig_c.xdut.xcolumn5.xswitch.xm1.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xrig_c.xdut.xcolumn6.xswitch.xm1.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xrig_c.xdut.xcolumn7.xswitch.xm1.msky130_fd_pr__pfet_g5v0d10v5[id]
save @m.xrig_d.xdut.xcolumn0.xswitch.xm1.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xrig_d.xdut.xcolumn1.xswitch.xm1.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xrig_d.xdut.xcolumn2.xswitch.xm1.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xrig_d.xdut.xcolumn3.xswitch.xm1.msky130_fd_pr__pfet_g5v0d10v5[id]
save @m.xrig_d.xdut.xcolumn4.xswitch.xm1.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xrig_d.xdut.xcolumn5.xswitch.xm1.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xrig_d.xdut.xcolumn6.xswitch.xm1.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xrig_d.xdut.xcolumn7.xswitch.xm1.msky130_fd_pr__pfet_g5v0d10v5[id]
.include build/stress/ramp_save.ctl
tran 5n 32u uic

let drive_a = v(vpp_a) - v(xrig_a.xdut.vl)
let drive_s = v(vpp_s) - v(xrig_s.xdut.vl)
let drive_t = v(vpp_t) - v(xrig_t.xdut.vl)
let drive_b = v(vpp_b) - v(xrig_b.xdut.vl)
let drive_c = v(vpp_c) - v(xrig_c.xdut.vl)
let drive_d = v(vpp_d) - v(xrig_d.xdut.vl)
meas tran peak_awake max drive_a from=3u to=32u
meas tran peak_asleep max drive_s from=3u to=32u
meas tran peak_step max drive_t from=5u to=32u
meas tran peak_brownout max drive_b from=3u to=32u
meas tran peak_brownout_slow max drive_c from=3u to=32u
meas tran peak_brownout_idle max drive_d from=3u to=32u
meas tran vl_low_awake min xrig_a.xdut.vl from=3u to=32u
meas tran vl_low_asleep min xrig_s.xdut.vl from=3u to=32u
meas tran vl_low_step min xrig_t.xdut.vl from=5u to=32u
meas tran vl_low_brownout min xrig_b.xdut.vl from=3u to=32u
meas tran vl_low_brownout_slow min xrig_c.xdut.vl from=3u to=32u
meas tran vl_low_brownout_idle min xrig_d.xdut.vl from=3u to=32u

let vdrv_peak = peak_awake
if peak_asleep gt vdrv_peak
  let vdrv_peak = peak_asleep
end
if peak_step gt vdrv_peak
  let vdrv_peak = peak_step
end
if peak_brownout gt vdrv_peak
  let vdrv_peak = peak_brownout
end
if peak_brownout_slow gt vdrv_peak
  let vdrv_peak = peak_brownout_slow
end
if peak_brownout_idle gt vdrv_peak
  let vdrv_peak = peak_brownout_idle
end
let vl_low = vl_low_awake
if vl_low_asleep lt vl_low
  let vl_low = vl_low_asleep
end
if vl_low_step lt vl_low
  let vl_low = vl_low_step
end
if vl_low_brownout lt vl_low
  let vl_low = vl_low_brownout
end
if vl_low_brownout_slow lt vl_low
  let vl_low = vl_low_brownout_slow
end
if vl_low_brownout_idle lt vl_low
  let vl_low = vl_low_brownout_idle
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
.include build/stress/ramp_max.ctl
.include build/stress/report.ctl
.endc
.end
