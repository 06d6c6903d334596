startup: bias start-up from the zero state, at power-down release and in a slow VPP ramp, whole macro
* KLU factors the whole macro 1.3 to 2 times faster than the default sparse solver in a run alone (design notes, bench run time)
.option klu
.include benches/rig.spice

vsupply vdd 0 pwl(0 0 0.5u 0 1.5u {vdd})
.model fuse_intact efuse r_intact=200

* release case: supplies up while asleep, pd released at 10 us
vsrc_release vpp_src_release 0 pwl(0 0 1u 0 3u {vpp})
vpd_release pd_in_release 0 pwl(0 0 0.5u 0 1.5u {vdd} 10u {vdd} 10.001u 0)
xrig_release vpp_src_release vdd 0 pd_in_release 0 0 0 0 0 0 0 0 0 0
+ vpp_release fb_release fz0_release fz1_release fz2_release fz3_release fz4_release fz5_release fz6_release fz7_release
+ q0_release q1_release q2_release q3_release q4_release q5_release q6_release q7_release 0 0 ready_release rig
nf0_release fz0_release fb_release fuse_intact
nf1_release fz1_release fb_release fuse_intact
nf2_release fz2_release fb_release fuse_intact
nf3_release fz3_release fb_release fuse_intact
nf4_release fz4_release fb_release fuse_intact
nf5_release fz5_release fb_release fuse_intact
nf6_release fz6_release fb_release fuse_intact
nf7_release fz7_release fb_release fuse_intact

* ramp case: awake, VPP ramps over 100 us
vsrc_ramp vpp_src_ramp 0 pwl(0 0 1u 0 101u {vpp})
vpd_ramp pd_in_ramp 0 0
xrig_ramp vpp_src_ramp vdd 0 pd_in_ramp 0 0 0 0 0 0 0 0 0 0
+ vpp_ramp fb_ramp fz0_ramp fz1_ramp fz2_ramp fz3_ramp fz4_ramp fz5_ramp fz6_ramp fz7_ramp
+ q0_ramp q1_ramp q2_ramp q3_ramp q4_ramp q5_ramp q6_ramp q7_ramp 0 0 ready_ramp rig
nf0_ramp fz0_ramp fb_ramp fuse_intact
nf1_ramp fz1_ramp fb_ramp fuse_intact
nf2_ramp fz2_ramp fb_ramp fuse_intact
nf3_ramp fz3_ramp fb_ramp fuse_intact
nf4_ramp fz4_ramp fb_ramp fuse_intact
nf5_ramp fz5_ramp fb_ramp fuse_intact
nf6_ramp fz6_ramp fb_ramp fuse_intact
nf7_ramp fz7_ramp fb_ramp fuse_intact

.control
set num_threads=1
save xrig_release.xdut.vr xrig_ramp.xdut.vr
.include build/stress/startup_save.ctl
* steps up to 50 ns through the long quiet spans; every event starts at a source breakpoint
tran 10n 111u 0 50n uic

* bias start-up: I0 within 1 % of final, from each case's last change of pd or VPP
let start_release = 10u
let start_ramp = 101u
let t_bias_us = 0
foreach case release ramp
  let final = v(xrig_{$case}.xdut.vr)[length(time) - 1]
  let off = abs(v(xrig_{$case}.xdut.vr) - final) / final
  let t_case = 1e6 * (vecmax(time * (off gt 0.01)) - start_{$case})

  * settled before its start counts as zero, and never reaching VREF on R1 as not started
  if t_case < 0
    let t_case = 0
  end
  if abs(final - 1.2) > 0.06
    let t_case = 1000
  end
  if t_case > t_bias_us
    let t_bias_us = t_case
  end
  echo "t_{$case}_us = $&t_case"
  echo "vr_{$case}_v = $&final"
end
echo "t_bias_us = $&t_bias_us"

* device stress, both cases
.include build/stress/startup_max.ctl
.include build/stress/report.ctl
.endc
.end
