drive: VPP - VL over VPP 5.5 to 9.0 V, whole macro awake, idle, programming, and programming on a shared ground
.include benches/rig.spice

vsrc vpp_src 0 {vpp}
vsupply vdd 0 {vdd}

* awake, no read; column 7 is raised below for the programming state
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

* intact fuses; column 7's at the worst resistance for program current
.model fuse_intact efuse r_intact=200
.model fuse_programmed efuse r_intact=300
nf0 fz0 fb fuse_intact
nf1 fz1 fb fuse_intact
nf2 fz2 fb fuse_intact
nf3 fz3 fb fuse_intact
nf4 fz4 fb fuse_intact
nf5 fz5 fb fuse_intact
nf6 fz6 fb fuse_intact
nf7 fz7 fb fuse_programmed

* unit resistor for the current read-out, not part of the macro
xunit unit_top 0 0 sky130_fd_pr__res_high_po w=1 l=45
vunit unit_top 0 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vdd vpp xrig.xdut.vl xrig.xdut.va xrig.xdut.vr fz7 fb vunit#branch
op
let runit = -1 / vunit#branch
let vdd_now = v(vdd)
set vdd_level = "$&vdd_now"

* idle
dc vsrc 5.5 9.0 0.5
let vdrv = v(vpp) - v(xrig.xdut.vl)
let idle_min = vecmin(vdrv)
let idle_max = vecmax(vdrv)
wrdata drive_idle.txt vpp vdrv
let last = length(vdrv) - 1
let i_top_ua = 1e6 * (v(vpp)[last] - v(xrig.xdut.va)[last]) / (15 * op1.runit)
let i_bot_ua = 1e6 * v(xrig.xdut.vr)[last] / (8 * op1.runit)
print vdrv
echo "vdrv_idle_min = $&idle_min"
echo "vdrv_idle_max = $&idle_max"
echo "i_top_ua = $&i_top_ua"
echo "i_bot_ua = $&i_bot_ua"

* column 7 on into its intact fuse, steady state
alter vc7 dc = $vdd_level
dc vsrc 5.5 9.0 0.5
let vdrv = v(vpp) - v(xrig.xdut.vl)
let program_min = vecmin(vdrv)
let program_max = vecmax(vdrv)
wrdata drive_program.txt vpp vdrv
let ifuse = 1e3 * (v(fz7) - v(fb)) / 300
let ifuse_min_ma = vecmin(ifuse)
let ifuse_max_ma = vecmax(ifuse)
print vdrv

let vdrv_min = dc1.idle_min
if program_min lt vdrv_min
  let vdrv_min = program_min
end
let vdrv_max = dc1.idle_max
if program_max gt vdrv_max
  let vdrv_max = program_max
end
echo "vdrv_program_min = $&program_min"
echo "vdrv_program_max = $&program_max"
echo "ifuse_min_ma = $&ifuse_min_ma"
echo "ifuse_max_ma = $&ifuse_max_ma"

* the programming state again with 0.5 ohm of grid shared ahead of VSS and PGND
alter r.xrig.rgrid_shared = 0.5
dc vsrc 5.5 9.0 0.5
let vdrv = v(vpp) - v(xrig.xdut.vl)
let shared_min = vecmin(vdrv)
let shared_max = vecmax(vdrv)
let shift_mv = 1e3 * (vdrv - dc2.vdrv)
let shared_ground_shift_mv = vecmax(shift_mv)
if -vecmin(shift_mv) gt shared_ground_shift_mv
  let shared_ground_shift_mv = vecmin(shift_mv)
end
print vdrv shift_mv

let vdrv_min = dc2.vdrv_min
if shared_min lt vdrv_min
  let vdrv_min = shared_min
end
let vdrv_max = dc2.vdrv_max
if shared_max gt vdrv_max
  let vdrv_max = shared_max
end
echo "vdrv_min = $&vdrv_min"
echo "vdrv_max = $&vdrv_max"
echo "vdrv_shared_min = $&shared_min"
echo "vdrv_shared_max = $&shared_max"
echo "shared_ground_shift_mv = $&shared_ground_shift_mv"
.endc
.end
