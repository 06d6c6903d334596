ramp: VPP plugged in and lost within 1 us, awake and asleep, and stepped between its limits while awake, whole macro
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

* awake at 5.5 V, stepped to 9.0 V in 1 us at 8 us and back at 14 us
vsrc_t vpp_src_t 0 pwl(0 0 1u 5.5 8u 5.5 9u 9.0 14u 9.0 15u 5.5)
vpd_t pd_in_t 0 pwl(0 0 0.5u 0 1.5u {vdd} 2u {vdd} 2.001u 0)
xrig_t vpp_src_t vdd 0 pd_in_t 0 0 0 0 0 0 0 0 0 0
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
.include build/stress/ramp_save.ctl
tran 5n 20u uic

let drive_a = v(vpp_a) - v(xrig_a.xdut.vl)
let drive_s = v(vpp_s) - v(xrig_s.xdut.vl)
let drive_t = v(vpp_t) - v(xrig_t.xdut.vl)
meas tran peak_awake max drive_a from=3u to=20u
meas tran peak_asleep max drive_s from=3u to=20u
meas tran peak_step max drive_t from=5u to=20u
meas tran vl_low_awake min xrig_a.xdut.vl from=3u to=20u
meas tran vl_low_asleep min xrig_s.xdut.vl from=3u to=20u
meas tran vl_low_step min xrig_t.xdut.vl from=5u to=20u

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

* device stress, all three cases
.include build/stress/ramp_max.ctl
.include build/stress/report.ctl
.endc
.end
