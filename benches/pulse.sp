switch gate-source voltage through one program pulse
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
+ vpp fb fz0 fz1 fz2 fz3 fz4 fz5 fz6 fz7 q0 q1 q2 q3 q4 q5 q6 q7 rig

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

.control
save v(fb) v(fz6) v(fz7) v(vdd) v(vpp) v(xrig.rden) v(xrig.xdut.vl) v(xrig.xdut.xcolumn6.gate) v(xrig.xdut.xcolumn6.vls) v(xrig.xdut.xcolumn6.xbuffer.vn) v(xrig.xdut.xcolumn6.xbuffer.vp) v(xrig.xdut.xcolumn6.xread.sense) v(xrig.xdut.xcolumn6.xshift.cascode) v(xrig.xdut.xcolumn7.gate) v(xrig.xdut.xcolumn7.vls) v(xrig.xdut.xcolumn7.xbuffer.vn) v(xrig.xdut.xcolumn7.xbuffer.vp) v(xrig.xdut.xcolumn7.xread.sense) v(xrig.xdut.xcolumn7.xshift.cascode) v(xrig.xdut.xfooter.fgate)
tran 1n 13u

* switch drive, on from 100 ns after col_en, and over both edges
let vgs = v(vpp) - v(xrig.xdut.xcolumn7.gate)
meas tran vgs_min min vgs from=2.1u to=12u
meas tran vgs_max max vgs from=1.5u to=13u

* thick-oxide stress
let vgs_hv_max = 0
let step = vecmax(abs(v(xrig.xdut.xfooter.fgate)))
let vgs_hv_max = (vgs_hv_max + step + abs(vgs_hv_max - step)) / 2
let step = vecmax(abs(v(vpp) - v(xrig.xdut.xcolumn7.gate)))
let vgs_hv_max = (vgs_hv_max + step + abs(vgs_hv_max - step)) / 2
let step = vecmax(abs(v(vpp) - v(xrig.xdut.xcolumn7.xbuffer.vp)))
let vgs_hv_max = (vgs_hv_max + step + abs(vgs_hv_max - step)) / 2
let step = vecmax(abs(v(xrig.xdut.xcolumn7.xbuffer.vn) - v(xrig.xdut.vl)))
let vgs_hv_max = (vgs_hv_max + step + abs(vgs_hv_max - step)) / 2
let step = vecmax(abs(v(vpp) - v(xrig.xdut.xcolumn7.vls)))
let vgs_hv_max = (vgs_hv_max + step + abs(vgs_hv_max - step)) / 2
let step = vecmax(abs(v(xrig.xdut.xcolumn7.vls) - v(xrig.xdut.vl)))
let vgs_hv_max = (vgs_hv_max + step + abs(vgs_hv_max - step)) / 2
let step = vecmax(abs(v(vdd) - v(xrig.xdut.xcolumn7.xshift.cascode)))
let vgs_hv_max = (vgs_hv_max + step + abs(vgs_hv_max - step)) / 2
let step = vecmax(abs(v(xrig.rden) - v(xrig.xdut.xcolumn7.xread.sense)))
let vgs_hv_max = (vgs_hv_max + step + abs(vgs_hv_max - step)) / 2
let step = vecmax(abs(v(vpp) - v(xrig.xdut.xcolumn6.gate)))
let vgs_hv_max = (vgs_hv_max + step + abs(vgs_hv_max - step)) / 2
let step = vecmax(abs(v(vpp) - v(xrig.xdut.xcolumn6.xbuffer.vp)))
let vgs_hv_max = (vgs_hv_max + step + abs(vgs_hv_max - step)) / 2
let step = vecmax(abs(v(xrig.xdut.xcolumn6.xbuffer.vn) - v(xrig.xdut.vl)))
let vgs_hv_max = (vgs_hv_max + step + abs(vgs_hv_max - step)) / 2
let step = vecmax(abs(v(vpp) - v(xrig.xdut.xcolumn6.vls)))
let vgs_hv_max = (vgs_hv_max + step + abs(vgs_hv_max - step)) / 2
let step = vecmax(abs(v(xrig.xdut.xcolumn6.vls) - v(xrig.xdut.vl)))
let vgs_hv_max = (vgs_hv_max + step + abs(vgs_hv_max - step)) / 2
let step = vecmax(abs(v(vdd) - v(xrig.xdut.xcolumn6.xshift.cascode)))
let vgs_hv_max = (vgs_hv_max + step + abs(vgs_hv_max - step)) / 2
let step = vecmax(abs(v(xrig.rden) - v(xrig.xdut.xcolumn6.xread.sense)))
let vgs_hv_max = (vgs_hv_max + step + abs(vgs_hv_max - step)) / 2
let vds_hv_max = 0
let step = vecmax(abs(v(fb)))
let vds_hv_max = (vds_hv_max + step + abs(vds_hv_max - step)) / 2
let step = vecmax(abs(v(vpp) - v(fz7)))
let vds_hv_max = (vds_hv_max + step + abs(vds_hv_max - step)) / 2
let step = vecmax(abs(v(vpp) - v(xrig.xdut.xcolumn7.gate)))
let vds_hv_max = (vds_hv_max + step + abs(vds_hv_max - step)) / 2
let step = vecmax(abs(v(xrig.xdut.xcolumn7.gate) - v(xrig.xdut.vl)))
let vds_hv_max = (vds_hv_max + step + abs(vds_hv_max - step)) / 2
let step = vecmax(abs(v(xrig.xdut.xcolumn7.vls) - v(xrig.xdut.xcolumn7.xshift.cascode)))
let vds_hv_max = (vds_hv_max + step + abs(vds_hv_max - step)) / 2
let step = vecmax(abs(v(fz7) - v(xrig.xdut.xcolumn7.xread.sense)))
let vds_hv_max = (vds_hv_max + step + abs(vds_hv_max - step)) / 2
let step = vecmax(abs(v(vpp) - v(fz6)))
let vds_hv_max = (vds_hv_max + step + abs(vds_hv_max - step)) / 2
let step = vecmax(abs(v(vpp) - v(xrig.xdut.xcolumn6.gate)))
let vds_hv_max = (vds_hv_max + step + abs(vds_hv_max - step)) / 2
let step = vecmax(abs(v(xrig.xdut.xcolumn6.gate) - v(xrig.xdut.vl)))
let vds_hv_max = (vds_hv_max + step + abs(vds_hv_max - step)) / 2
let step = vecmax(abs(v(xrig.xdut.xcolumn6.vls) - v(xrig.xdut.xcolumn6.xshift.cascode)))
let vds_hv_max = (vds_hv_max + step + abs(vds_hv_max - step)) / 2
let step = vecmax(abs(v(fz6) - v(xrig.xdut.xcolumn6.xread.sense)))
let vds_hv_max = (vds_hv_max + step + abs(vds_hv_max - step)) / 2
echo "vgs_hv_max = $&vgs_hv_max"
echo "vds_hv_max = $&vds_hv_max"
.endc
.end
