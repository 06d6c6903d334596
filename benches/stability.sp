stability: rail and bias loop gain through Tian probes, whole macro
* KLU factors the whole macro 1.3 to 2 times faster than the default sparse solver in a run alone (design notes, bench run time)
.option klu
.include benches/rig.spice

vsrc vpp_src 0 {vpp}
vsupply vdd 0 {vdd}

* awake; column 7 is raised below for the programming states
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

* intact fuses; column 7's at the worst resistance, as in the row, and held intact through the load steps
.model fuse_intact efuse r_intact=200
.model fuse_programmed efuse r_intact=300 e_blow=1
nf0 fz0 fb fuse_intact
nf1 fz1 fb fuse_intact
nf2 fz2 fb fuse_intact
nf3 fz3 fb fuse_intact
nf4 fz4 fb fuse_intact
nf5 fz5 fb fuse_intact
nf6 fz6 fb fuse_intact
nf7 fz7 fb fuse_programmed

* probes across the met1 links above the blocks; the links are opened below, so each loop closes through its probe
vrail_probe xrig.xdut.sg xrig.xdut.ao dc 0 ac 0
irail_probe 0 xrig.xdut.ao dc 0 ac 0
* load step on VL, 20 uA from VPP for 4 us
iload_rail vpp xrig.xdut.vl dc 0 pulse(0 20u 2u 20n 20n 4u 100u)

vbias_probe xrig.xdut.vrs xrig.xdut.vr dc 0 ac 0
ibias_probe 0 xrig.xdut.vr dc 0 ac 0

.control
set num_threads=1
save xrig.xdut.sg vrail_probe#branch xrig.xdut.vrs vbias_probe#branch
+ vdd vpp xrig.xdut.vl fz7 fb
set wr_singlescale
set wr_vecnames
let link_rail = @r.xrig.xdut.rrail_link[resistance]
let link_bias = @r.xrig.xdut.rbias_link[resistance]
set link_rail_value = "$&link_rail"
set link_bias_value = "$&link_bias"
alter r.xrig.xdut.rrail_link resistance = 1e15
alter r.xrig.xdut.rbias_link resistance = 1e15
op
let vdd_now = v(vdd)
set vdd_level = "$&vdd_now"
let vdrv_idle = v(vpp) - v(xrig.xdut.vl)
echo "vdrv_idle = $&vdrv_idle"

* bias loop
alter vbias_probe acmag = 1
ac dec 20 10 1g
wrdata bias_v.txt v(xrig.xdut.vrs) i(vbias_probe)
alter vbias_probe acmag = 0
alter ibias_probe acmag = 1
ac dec 20 10 1g
wrdata bias_i.txt v(xrig.xdut.vrs) i(vbias_probe)
alter ibias_probe acmag = 0

* rail loop, no column selected
alter vrail_probe acmag = 1
ac dec 20 10 1g
wrdata rail_idle_v.txt v(xrig.xdut.sg) i(vrail_probe)
alter vrail_probe acmag = 0
alter irail_probe acmag = 1
ac dec 20 10 1g
wrdata rail_idle_i.txt v(xrig.xdut.sg) i(vrail_probe)
alter irail_probe acmag = 0

* rail loop, VL light: no wire along the row
alter c.xrig.xdut.cvl capacitance = 1f
alter vrail_probe acmag = 1
ac dec 20 10 1g
wrdata rail_light_v.txt v(xrig.xdut.sg) i(vrail_probe)
alter vrail_probe acmag = 0
alter irail_probe acmag = 1
ac dec 20 10 1g
wrdata rail_light_i.txt v(xrig.xdut.sg) i(vrail_probe)
alter irail_probe acmag = 0
alter c.xrig.xdut.cvl capacitance = 400f

* rail loop, column 7 programming: its switch on, its fuse drawing current, its keeper on VL
alter vc7 dc = $vdd_level
op
let vdrv_program = v(vpp) - v(xrig.xdut.vl)
let ifuse_program_ma = 1e3 * (v(fz7) - v(fb)) / 300
echo "vdrv_program = $&vdrv_program"
echo "ifuse_program_ma = $&ifuse_program_ma"
alter vrail_probe acmag = 1
ac dec 20 10 1g
wrdata rail_switch_v.txt v(xrig.xdut.sg) i(vrail_probe)
alter vrail_probe acmag = 0
alter irail_probe acmag = 1
ac dec 20 10 1g
wrdata rail_switch_i.txt v(xrig.xdut.sg) i(vrail_probe)
alter irail_probe acmag = 0

* rail loop, VL heavy: column 7 programming and twice the wire
alter c.xrig.xdut.cvl capacitance = 800f
alter vrail_probe acmag = 1
ac dec 20 10 1g
wrdata rail_heavy_v.txt v(xrig.xdut.sg) i(vrail_probe)
alter vrail_probe acmag = 0
alter irail_probe acmag = 1
ac dec 20 10 1g
wrdata rail_heavy_i.txt v(xrig.xdut.sg) i(vrail_probe)
alter irail_probe acmag = 0
alter c.xrig.xdut.cvl capacitance = 400f

* load steps with both loops closed, programming and then idle
alter r.xrig.xdut.rrail_link resistance = $link_rail_value
alter r.xrig.xdut.rbias_link resistance = $link_bias_value
tran 5n 7u
wrdata step_program.txt v(vpp) - v(xrig.xdut.vl)
alter vc7 dc = 0
tran 5n 7u
wrdata step_idle.txt v(vpp) - v(xrig.xdut.vl)
.endc
.end
