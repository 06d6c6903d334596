model check: VPP - VL of the whole macro over VPP 5.5 to 9.0 V, idle and with column 7 programming
.include @HEADER@
.include @NETLIST@
.include @KIT@

@RIG@

vsrc vpp_src 0 {vpp}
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

* intact fuses, column 7's at the worst resistance for program current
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
* drive by up to 2 mV between VPP points, so more steps are taken
option gminsteps=20
save vpp xrig.xdut.vl
dc vsrc 5.5 9.0 0.5
wrdata macro_idle.txt v(vpp) v(xrig.xdut.vl)
alter vc7 dc = @VDD@
dc vsrc 5.5 9.0 0.5
wrdata macro_program.txt v(vpp) v(xrig.xdut.vl)
echo "deck done"
.endc
.end
