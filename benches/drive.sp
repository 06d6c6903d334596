drive: VPP - VL over VPP 5.5 to 9.0 V, whole macro awake, idle, programming, and programming on a shared ground
* KLU factors the whole macro 1.3 to 2 times faster than the default sparse solver in a run alone (design notes, bench run time)
.option klu
.include benches/rig.spice

* VPP in eight steps of 0.5 V from 5.5 to 9.0 V, each held t_hold and read at its end. In a DC sweep the
* whole macro's solution falls back on gmin stepping at every point, about 6 to 13 s each; a stepped
* transient costs under a minute a run, and with 60 us steps it met the DC sweep within 11 uV at tt and
* 125 C (design notes, drive bench run time). settle_mv, the largest change over the last t_check of a
* step, is each run's own check that its steps have settled.
.param t_hold = 100u
.param t_edge = 1u
.param t_check = 10u
vsrc vpp_src 0 pwl(0 5.5
+ {1*t_hold} 5.5 {1*t_hold+t_edge} 6.0
+ {2*t_hold} 6.0 {2*t_hold+t_edge} 6.5
+ {3*t_hold} 6.5 {3*t_hold+t_edge} 7.0
+ {4*t_hold} 7.0 {4*t_hold+t_edge} 7.5
+ {5*t_hold} 7.5 {5*t_hold+t_edge} 8.0
+ {6*t_hold} 8.0 {6*t_hold+t_edge} 8.5
+ {7*t_hold} 8.5 {7*t_hold+t_edge} 9.0
+ {8*t_hold} 9.0)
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

* intact fuses as their resistance, column 7's at the worst for program current; the fuse model would blow
* under 20 mA held for the 480 us of a state
rf0 fz0 fb 200
rf1 fz1 fb 200
rf2 fz2 fb 200
rf3 fz3 fb 200
rf4 fz4 fb 200
rf5 fz5 fb 200
rf6 fz6 fb 200
rf7 fz7 fb 300

* unit resistor for the current read-out, not part of the macro
xunit unit_top 0 0 sky130_fd_pr__res_high_po w=1 l=45
vunit unit_top 0 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vdd vpp xrig.xdut.vl xrig.xdut.va xrig.xdut.vr fz7 fb vunit#branch
* these match t_hold and t_check above; they sit in the constants plot, which every plot sees
let hold = 100e-6
let check = 10e-6
let steps = 8
let span = steps * hold
* the run goes 1 us past the last step's end, so that a measure at that end lies inside it
let stop = span + 1e-6
let order_idle = 0
let order_program = 1
let order_shared = 2

* one plot for the steps' values of all three states
setplot new
set results = $curplot

foreach state idle program shared
  if order_$state eq 1
    alter vc7 dc = $vdd_level
  end
  if order_$state eq 2
    * the programming state again with 0.5 ohm of grid shared ahead of VSS and PGND
    alter r.xrig.rgrid_shared = 0.5
  end
  tran 1u $&stop
  set run = $curplot
  let vdrv = v(vpp) - v(xrig.xdut.vl)
  let ifuse = 1e3 * (v(fz7) - v(fb)) / 300
  let level = vector(steps)
  let supply = vector(steps)
  let fuse = vector(steps)
  let change = vector(steps)
  let k = 0
  while k < steps
    let t_end = (k + 1) * hold
    let t_early = t_end - check
    meas tran at_end find vdrv at=$&t_end
    meas tran at_early find vdrv at=$&t_early
    meas tran vpp_end find v(vpp) at=$&t_end
    meas tran ifuse_end find ifuse at=$&t_end
    let level[k] = at_end
    let supply[k] = vpp_end
    let fuse[k] = ifuse_end
    let change[k] = 1e3 * abs(at_end - at_early)
    let k = k + 1
  end
  let vdd_now = v(vdd)[0]
  set vdd_level = "$&vdd_now"
  let runit = -1 / vunit#branch[0]
  let last = length(vdrv) - 1
  let i_top = 1e6 * (v(vpp)[last] - v(xrig.xdut.va)[last]) / (15 * runit)
  let i_bot = 1e6 * v(xrig.xdut.vr)[last] / (8 * runit)
  setplot $results
  let vpp = {$run}.supply
  let vdrv = {$run}.level
  let vdrv_$state = {$run}.level
  let ifuse_$state = {$run}.fuse
  let settle_$state = vecmax({$run}.change)
  let i_top_$state = {$run}.i_top
  let i_bot_$state = {$run}.i_bot
  if order_$state lt 2
    wrdata drive_{$state}.txt vpp vdrv
  end
  print vpp vdrv
end

let vdrv_idle_min = vecmin(vdrv_idle)
let vdrv_idle_max = vecmax(vdrv_idle)
let vdrv_program_min = vecmin(vdrv_program)
let vdrv_program_max = vecmax(vdrv_program)
let vdrv_shared_min = vecmin(vdrv_shared)
let vdrv_shared_max = vecmax(vdrv_shared)
let ifuse_min_ma = vecmin(ifuse_program)
let ifuse_max_ma = vecmax(ifuse_program)
let vdrv_min = vdrv_idle_min
if vdrv_program_min lt vdrv_min
  let vdrv_min = vdrv_program_min
end
if vdrv_shared_min lt vdrv_min
  let vdrv_min = vdrv_shared_min
end
let vdrv_max = vdrv_idle_max
if vdrv_program_max gt vdrv_max
  let vdrv_max = vdrv_program_max
end
if vdrv_shared_max gt vdrv_max
  let vdrv_max = vdrv_shared_max
end
let shift_mv = 1e3 * (vdrv_shared - vdrv_program)
let shared_ground_shift_mv = vecmax(shift_mv)
if -vecmin(shift_mv) gt shared_ground_shift_mv
  let shared_ground_shift_mv = vecmin(shift_mv)
end
let settle_mv = settle_idle
if settle_program gt settle_mv
  let settle_mv = settle_program
end
if settle_shared gt settle_mv
  let settle_mv = settle_shared
end
print shift_mv
echo "vdrv_idle_min = $&vdrv_idle_min"
echo "vdrv_idle_max = $&vdrv_idle_max"
echo "i_top_ua = $&i_top_idle"
echo "i_bot_ua = $&i_bot_idle"
echo "vdrv_program_min = $&vdrv_program_min"
echo "vdrv_program_max = $&vdrv_program_max"
echo "ifuse_min_ma = $&ifuse_min_ma"
echo "ifuse_max_ma = $&ifuse_max_ma"
echo "vdrv_min = $&vdrv_min"
echo "vdrv_max = $&vdrv_max"
echo "vdrv_shared_min = $&vdrv_shared_min"
echo "vdrv_shared_max = $&vdrv_shared_max"
echo "shared_ground_shift_mv = $&shared_ground_shift_mv"
echo "settle_mv = $&settle_mv"
.endc
.end
