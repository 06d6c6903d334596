wake: drive after power-down release from a long sleep, whole macro, and a second macro whose col_en7 rises
* KLU factors the whole macro 1.3 to 2 times faster than the default sparse solver in a run alone (design notes, bench run time)
.option klu
* before the release
.include benches/rig.spice

* VPP ramps while asleep, so VL floats up to VPP; pd released at 80 us
vsrc vpp_src 0 pwl(0 0 2u 0 22u {vpp})
vsupply vdd 0 pwl(0 0 1u {vdd})
vpd pd_in 0 pwl(0 0 1u {vdd} 80u {vdd} 80.001u 0 85u 0)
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

* early: col_en7 high from 70 us, before the release, to 95 us
vc7_e c7_e 0 pwl(0 0 70u 0 70.001u {vdd} 95u {vdd} 95.001u 0)
xrig_e vpp_src vdd 0 pd_in rden_in strobe_in c0 c1 c2 c3 c4 c5 c6 c7_e
+ vpp_e fb_e fz0_e fz1_e fz2_e fz3_e fz4_e fz5_e fz6_e fz7_e q0_e q1_e q2_e q3_e q4_e q5_e q6_e q7_e 0 0 ready_e rig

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
nf0_e fz0_e fb_e fuse_intact
nf1_e fz1_e fb_e fuse_intact
nf2_e fz2_e fb_e fuse_intact
nf3_e fz3_e fb_e fuse_intact
nf4_e fz4_e fb_e fuse_intact
nf5_e fz5_e fb_e fuse_intact
nf6_e fz6_e fb_e fuse_intact
nf7_e fz7_e fb_e fuse_intact

* breakpoints every 2 ns from 82.5 to 87 us, across ready's rise (3.0 to 5.8 us after the release at the
* corners): at the steps of up to 40 ns that the solver took there, column 7's request edge left the floating
* inner node of its dead-time buffer's NOR 8 V below VPP in the solution at ss_cold, where 1 ns steps keep it
* 2.1 V below VPP
vcomb comb 0 pulse(0 1 82.5u 2n 2n 2n 8n 563)
rcomb comb 0 1k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vpp xrig.xdut.vl vpp_e xrig_e.xdut.vl ready
save xrig.pd
* drain current of every switch
save @m.xrig.xdut.xcolumn0.xswitch.xm1.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xrig.xdut.xcolumn1.xswitch.xm1.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xrig.xdut.xcolumn2.xswitch.xm1.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xrig.xdut.xcolumn3.xswitch.xm1.msky130_fd_pr__pfet_g5v0d10v5[id]
save @m.xrig.xdut.xcolumn4.xswitch.xm1.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xrig.xdut.xcolumn5.xswitch.xm1.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xrig.xdut.xcolumn6.xswitch.xm1.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xrig.xdut.xcolumn7.xswitch.xm1.msky130_fd_pr__pfet_g5v0d10v5[id]
save @m.xrig_e.xdut.xcolumn0.xswitch.xm1.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xrig_e.xdut.xcolumn1.xswitch.xm1.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xrig_e.xdut.xcolumn2.xswitch.xm1.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xrig_e.xdut.xcolumn3.xswitch.xm1.msky130_fd_pr__pfet_g5v0d10v5[id]
save @m.xrig_e.xdut.xcolumn4.xswitch.xm1.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xrig_e.xdut.xcolumn5.xswitch.xm1.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xrig_e.xdut.xcolumn6.xswitch.xm1.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xrig_e.xdut.xcolumn7.xswitch.xm1.msky130_fd_pr__pfet_g5v0d10v5[id]
.include build/stress/wake_save.ctl
* steps up to 50 ns through the long sleep; every event starts at a source breakpoint
tran 10n 140u 0 50n uic

* drive after the release at 80 us: final is the mean of the last 10 us, and the run goes on
* 55 us past the 5 us mark so that a slow tail shows
let vdrv = v(vpp) - v(xrig.xdut.vl)
wrdata wake_waves.txt vpp xrig.xdut.vl vdrv xrig.pd ready
meas tran vdrv_final avg vdrv from=130u to=140u
meas tran vdrv_before avg vdrv from=115u to=125u
let vdrv_drift_pct = 100 * abs(vdrv_before - vdrv_final) / vdrv_final
let error_pct = 100 * abs(vdrv - vdrv_final) / vdrv_final
let settle_err_pct = vecmax(error_pct * (time ge 85u))
let vdrv_peak = vecmax(vdrv * (time gt 80u))

* settling: last entry into the band, in us after release
foreach band 2 1
  meas tran t_band_$band when error_pct=$band cross=last from=80u
  let settle_us = 1e6 * (t_band_{$band} - 80u)
  if error_pct[length(time) - 1] > $band
    let settle_us = 1000
  end
  echo "settle_{$band}pct_us = $&settle_us"
end
echo "settle_err_pct = $&settle_err_pct"
echo "vdrv_peak = $&vdrv_peak"
echo "vdrv_drift_pct = $&vdrv_drift_pct"

* ready: first time after the release that it is high, and the drive then; 1000 us when it never rises
let ready_high = v(ready) gt 0.5 * vdd
let t_first = vecmin(time + 1 * ((ready_high * (time gt 80u)) eq 0))
let t_ready_us = 1000
let vdrv_at_ready = 0
if t_first < 1
  let t_ready_us = 1e6 * (t_first - 80u)
  meas tran vdrv_ready find vdrv at=$&t_first
  let vdrv_at_ready = vdrv_ready
end
echo "t_ready_us = $&t_ready_us"
echo "vdrv_at_ready = $&vdrv_at_ready"

* lowest drive while any switch of either macro carries more than 100 uA; 99 when none ever does
let vdrv_e = v(vpp_e) - v(xrig_e.xdut.vl)
let on = (abs(@m.xrig.xdut.xcolumn0.xswitch.xm1.msky130_fd_pr__pfet_g5v0d10v5[id]) gt 1e-4)
let on = on + (abs(@m.xrig.xdut.xcolumn1.xswitch.xm1.msky130_fd_pr__pfet_g5v0d10v5[id]) gt 1e-4)
let on = on + (abs(@m.xrig.xdut.xcolumn2.xswitch.xm1.msky130_fd_pr__pfet_g5v0d10v5[id]) gt 1e-4)
let on = on + (abs(@m.xrig.xdut.xcolumn3.xswitch.xm1.msky130_fd_pr__pfet_g5v0d10v5[id]) gt 1e-4)
let on = on + (abs(@m.xrig.xdut.xcolumn4.xswitch.xm1.msky130_fd_pr__pfet_g5v0d10v5[id]) gt 1e-4)
let on = on + (abs(@m.xrig.xdut.xcolumn5.xswitch.xm1.msky130_fd_pr__pfet_g5v0d10v5[id]) gt 1e-4)
let on = on + (abs(@m.xrig.xdut.xcolumn6.xswitch.xm1.msky130_fd_pr__pfet_g5v0d10v5[id]) gt 1e-4)
let on = on + (abs(@m.xrig.xdut.xcolumn7.xswitch.xm1.msky130_fd_pr__pfet_g5v0d10v5[id]) gt 1e-4)
let on_e = (abs(@m.xrig_e.xdut.xcolumn0.xswitch.xm1.msky130_fd_pr__pfet_g5v0d10v5[id]) gt 1e-4)
let on_e = on_e + (abs(@m.xrig_e.xdut.xcolumn1.xswitch.xm1.msky130_fd_pr__pfet_g5v0d10v5[id]) gt 1e-4)
let on_e = on_e + (abs(@m.xrig_e.xdut.xcolumn2.xswitch.xm1.msky130_fd_pr__pfet_g5v0d10v5[id]) gt 1e-4)
let on_e = on_e + (abs(@m.xrig_e.xdut.xcolumn3.xswitch.xm1.msky130_fd_pr__pfet_g5v0d10v5[id]) gt 1e-4)
let on_e = on_e + (abs(@m.xrig_e.xdut.xcolumn4.xswitch.xm1.msky130_fd_pr__pfet_g5v0d10v5[id]) gt 1e-4)
let on_e = on_e + (abs(@m.xrig_e.xdut.xcolumn5.xswitch.xm1.msky130_fd_pr__pfet_g5v0d10v5[id]) gt 1e-4)
let on_e = on_e + (abs(@m.xrig_e.xdut.xcolumn6.xswitch.xm1.msky130_fd_pr__pfet_g5v0d10v5[id]) gt 1e-4)
let on_e = on_e + (abs(@m.xrig_e.xdut.xcolumn7.xswitch.xm1.msky130_fd_pr__pfet_g5v0d10v5[id]) gt 1e-4)
let conducting = vdrv * (on gt 0) + 99 * (on eq 0)
let conducting_e = vdrv_e * (on_e gt 0) + 99 * (on_e eq 0)
let vdrv_conducting_min = vecmin(conducting)
if vecmin(conducting_e) lt vdrv_conducting_min
  let vdrv_conducting_min = vecmin(conducting_e)
end
echo "vdrv_conducting_min = $&vdrv_conducting_min"

* device stress
.include build/stress/wake_max.ctl
.include build/stress/report.ctl
.endc
.end
