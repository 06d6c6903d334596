switch gate-source voltage through one program pulse
* KLU factors the whole macro 1.3 to 2 times faster than the default sparse solver in a run alone (design notes, bench run time)
.option klu
.include benches/rig.spice

vsrc vpp_src 0 {vpp}
vsupply vdd 0 {vdd}

* awake, one pulse on column 7
vpd_in pd_in 0 0
vrden_in rden_in 0 0
vstrobe_in strobe_in 0 0
vc0 c0 0 0
vc1 c1 0 0
vc2 c2 0 0
vc3 c3 0 0
vc4 c4 0 0
vc5 c5 0 0
vc6 c6 0 0
vc7 c7 0 pwl(0 0 2u 0 2.0002u {vdd} 12u {vdd} 12.0002u 0)

xrig vpp_src vdd 0 pd_in rden_in strobe_in c0 c1 c2 c3 c4 c5 c6 c7
+ vpp fb fz0 fz1 fz2 fz3 fz4 fz5 fz6 fz7 q0 q1 q2 q3 q4 q5 q6 q7 0 0 ready rig

* fuses: the pulsed one at 100 ohm for the largest current step, and it blows
.model fuse_pulsed efuse r_intact=100
.model fuse_intact efuse r_intact=200
nf0 fz0 fb fuse_intact
nf1 fz1 fb fuse_intact
nf2 fz2 fb fuse_intact
nf3 fz3 fb fuse_intact
nf4 fz4 fb fuse_intact
nf5 fz5 fb fuse_intact
nf6 fz6 fb fuse_intact
nf7 fz7 fb fuse_pulsed

* the output latches have no reset, and from half-way they resolve faster than the time step can
* follow and overshoot the 1.8 V rating, so they start low
.ic v(xrig.xdut.xcolumn0.xread.held)=0 v(xrig.xdut.xcolumn1.xread.held)=0 v(xrig.xdut.xcolumn2.xread.held)=0 v(xrig.xdut.xcolumn3.xread.held)=0 v(xrig.xdut.xcolumn4.xread.held)=0 v(xrig.xdut.xcolumn5.xread.held)=0 v(xrig.xdut.xcolumn6.xread.held)=0 v(xrig.xdut.xcolumn7.xread.held)=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(fb) v(fz7) v(vpp) v(xrig.xdut.vl) v(xrig.xdut.xcolumn7.gate)
save xrig.gnd_program
* drain current of every switch
save @m.xrig.xdut.xcolumn0.xswitch.xm1.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xrig.xdut.xcolumn1.xswitch.xm1.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xrig.xdut.xcolumn2.xswitch.xm1.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xrig.xdut.xcolumn3.xswitch.xm1.msky130_fd_pr__pfet_g5v0d10v5[id]
save @m.xrig.xdut.xcolumn4.xswitch.xm1.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xrig.xdut.xcolumn5.xswitch.xm1.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xrig.xdut.xcolumn6.xswitch.xm1.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xrig.xdut.xcolumn7.xswitch.xm1.msky130_fd_pr__pfet_g5v0d10v5[id]
.include build/stress/pulse_save.ctl
tran 1n 13u
wrdata pulse_waves.txt vpp xrig.xdut.xcolumn7.gate fz7 fb xrig.gnd_program

* the switch counts as on 5 ns after its gate passes 90% of the drive, where the
* 2 ns edge is over and the rail kick from its gate charge has begun
let vgs = v(vpp) - v(xrig.xdut.xcolumn7.gate)
let drive = v(vpp) - v(xrig.xdut.vl)
meas tran drive_idle avg drive from=1.5u to=1.9u
let on_level = 0.9 * drive_idle
meas tran t_on when vgs = $&on_level rise=1
let t_start = t_on + 5n
meas tran vgs_min min vgs from=$&t_start to=12u
meas tran vgs_max max vgs from=1.5u to=13u

* lowest drive while any switch carries more than 100 uA; 99 when none ever does
let on = (abs(@m.xrig.xdut.xcolumn0.xswitch.xm1.msky130_fd_pr__pfet_g5v0d10v5[id]) gt 1e-4)
let on = on + (abs(@m.xrig.xdut.xcolumn1.xswitch.xm1.msky130_fd_pr__pfet_g5v0d10v5[id]) gt 1e-4)
let on = on + (abs(@m.xrig.xdut.xcolumn2.xswitch.xm1.msky130_fd_pr__pfet_g5v0d10v5[id]) gt 1e-4)
let on = on + (abs(@m.xrig.xdut.xcolumn3.xswitch.xm1.msky130_fd_pr__pfet_g5v0d10v5[id]) gt 1e-4)
let on = on + (abs(@m.xrig.xdut.xcolumn4.xswitch.xm1.msky130_fd_pr__pfet_g5v0d10v5[id]) gt 1e-4)
let on = on + (abs(@m.xrig.xdut.xcolumn5.xswitch.xm1.msky130_fd_pr__pfet_g5v0d10v5[id]) gt 1e-4)
let on = on + (abs(@m.xrig.xdut.xcolumn6.xswitch.xm1.msky130_fd_pr__pfet_g5v0d10v5[id]) gt 1e-4)
let on = on + (abs(@m.xrig.xdut.xcolumn7.xswitch.xm1.msky130_fd_pr__pfet_g5v0d10v5[id]) gt 1e-4)
let conducting = drive * (on gt 0) + 99 * (on eq 0)
let vdrv_conducting_min = vecmin(conducting)
echo "vdrv_conducting_min = $&vdrv_conducting_min"

* device stress
.include build/stress/pulse_max.ctl
.include build/stress/report.ctl
.endc
.end
