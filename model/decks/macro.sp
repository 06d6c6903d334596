model check: VPP - VL of the whole macro over VPP 5.5 to 9.0 V, idle and with column 7 programming
.include @HEADER@
.include @NETLIST@
.include @KIT@

@RIG@

* VPP in eight steps of 0.5 V from 5.5 to 9.0 V, each held 100 us and read at its end, as in the drive bench:
* in a DC sweep the whole macro falls back on gmin stepping at every point (design notes, drive bench run time)
vsrc vpp_src 0 pwl(0 5.5 100u 5.5 101u 6.0 200u 6.0 201u 6.5 300u 6.5 301u 7.0 400u 7.0 401u 7.5
+ 500u 7.5 501u 8.0 600u 8.0 601u 8.5 700u 8.5 701u 9.0 800u 9.0)
vsupply vdd 0 {vdd}

* awake, no read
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
* under 20 mA held for the 800 us of a state
rf0 fz0 fb 200
rf1 fz1 fb 200
rf2 fz2 fb 200
rf3 fz3 fb 200
rf4 fz4 fb 200
rf5 fz5 fb 200
rf6 fz6 fb 200
rf7 fz7 fb 300

* the output latches start from a held 0; left alone the operating point finds them balanced at mid-supply,
* where their 56 uA each lifts the core ground and moves the drive by about 2 mV
.nodeset v(xrig.xdut.xcolumn0.xread.held)=0 v(xrig.xdut.xcolumn0.xread.held_bar)={vdd} v(xrig.xdut.xcolumn1.xread.held)=0 v(xrig.xdut.xcolumn1.xread.held_bar)={vdd} v(xrig.xdut.xcolumn2.xread.held)=0 v(xrig.xdut.xcolumn2.xread.held_bar)={vdd} v(xrig.xdut.xcolumn3.xread.held)=0 v(xrig.xdut.xcolumn3.xread.held_bar)={vdd} v(xrig.xdut.xcolumn4.xread.held)=0 v(xrig.xdut.xcolumn4.xread.held_bar)={vdd} v(xrig.xdut.xcolumn5.xread.held)=0 v(xrig.xdut.xcolumn5.xread.held_bar)={vdd} v(xrig.xdut.xcolumn6.xread.held)=0 v(xrig.xdut.xcolumn6.xread.held_bar)={vdd} v(xrig.xdut.xcolumn7.xread.held)=0 v(xrig.xdut.xcolumn7.xread.held_bar)={vdd}

.control
pre_osdi @OSDI@
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
* nodes between off devices let the default gmin steps land on false operating points, which moved the
* drive by up to 2 mV between the points of the DC sweep this deck once ran; the operating point at the start of
* each transient still takes more steps
option gminsteps=20
save vpp xrig.xdut.vl
* step times in the constants plot, which every plot sees; they match the source above
let hold = 100e-6
let steps = 8
let stop = steps * hold + 1e-6
let order_idle = 0
let order_program = 1
setplot new
set results = $curplot
foreach state idle program
  if order_$state eq 1
    alter vc7 dc = @VDD@
  end
  tran 1u $&stop
  set run = $curplot
  let pin = vector(steps)
  let rail = vector(steps)
  let k = 0
  while k < steps
    let t_end = (k + 1) * hold
    meas tran pin_end find v(vpp) at=$&t_end
    meas tran rail_end find v(xrig.xdut.vl) at=$&t_end
    let pin[k] = pin_end
    let rail[k] = rail_end
    let k = k + 1
  end
  setplot $results
  * the source's level first, as the scale of the table
  let level = 5.5 + 0.5 * vector(steps)
  let pin = {$run}.pin
  let vl = {$run}.rail
  wrdata macro_{$state}.txt pin vl
end
echo "deck done"
.endc
.end
