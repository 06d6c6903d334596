read_margin: worst intact and blown fuses read once, at the corner's VDD with VPP present
.include benches/rig.spice

vsrc vpp_src 0 {vpp}
vsupply vdd 0 {vdd}

* asleep, rden then strobe one 50 MHz clock later, capture three clocks after strobe
vpd_in pd_in 0 {vdd}
vrden_in rden_in 0 pwl(0 0 20n 0 20.2n {vdd})
vstrobe_in strobe_in 0 pwl(0 0 40n 0 40.2n {vdd})
vc0 c0 0 0
vc1 c1 0 0
vc2 c2 0 0
vc3 c3 0 0
vc4 c4 0 0
vc5 c5 0 0
vc6 c6 0 0
vc7 c7 0 0

xrig vpp_src vdd 0 pd_in rden_in strobe_in c0 c1 c2 c3 c4 c5 c6 c7
+ vpp fb fz0 fz1 fz2 fz3 fz4 fz5 fz6 fz7 q0 q1 q2 q3 q4 q5 q6 q7 rig

* fuses at the read's worst: blown to exactly 5 kohm, intact at 300 ohm, pattern 10110010 from q7
.model fuse_blown efuse r_intact=300 r_blown=5k e0=0.4u
.model fuse_intact efuse r_intact=300
nf0 fz0 fb fuse_intact
nf1 fz1 fb fuse_blown
nf2 fz2 fb fuse_intact
nf3 fz3 fb fuse_intact
nf4 fz4 fb fuse_blown
nf5 fz5 fb fuse_blown
nf6 fz6 fb fuse_intact
nf7 fz7 fb fuse_blown

* each latch starts at the opposite of its bit, so every q must move
.ic v(xrig.xdut.xcolumn0.xread.held)={vdd} v(xrig.xdut.xcolumn1.xread.held)=0 v(xrig.xdut.xcolumn2.xread.held)={vdd} v(xrig.xdut.xcolumn3.xread.held)={vdd} v(xrig.xdut.xcolumn4.xread.held)=0 v(xrig.xdut.xcolumn5.xread.held)=0 v(xrig.xdut.xcolumn6.xread.held)={vdd} v(xrig.xdut.xcolumn7.xread.held)=0

.control
save v(fb) v(fz0) v(fz1) v(fz2) v(fz3) v(fz4) v(fz5) v(fz6) v(fz7) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(vdd) v(vpp) v(xrig.rden) v(xrig.strobe) v(xrig.xdut.vl) v(xrig.xdut.xcolumn0.gate) v(xrig.xdut.xcolumn0.vls) v(xrig.xdut.xcolumn0.xbuffer.vn) v(xrig.xdut.xcolumn0.xbuffer.vp) v(xrig.xdut.xcolumn0.xread.sense) v(xrig.xdut.xcolumn0.xshift.cascode) v(xrig.xdut.xcolumn1.gate) v(xrig.xdut.xcolumn1.vls) v(xrig.xdut.xcolumn1.xbuffer.vn) v(xrig.xdut.xcolumn1.xbuffer.vp) v(xrig.xdut.xcolumn1.xread.sense) v(xrig.xdut.xcolumn1.xshift.cascode) v(xrig.xdut.xcolumn2.gate) v(xrig.xdut.xcolumn2.vls) v(xrig.xdut.xcolumn2.xbuffer.vn) v(xrig.xdut.xcolumn2.xbuffer.vp) v(xrig.xdut.xcolumn2.xread.sense) v(xrig.xdut.xcolumn2.xshift.cascode) v(xrig.xdut.xcolumn3.gate) v(xrig.xdut.xcolumn3.vls) v(xrig.xdut.xcolumn3.xbuffer.vn) v(xrig.xdut.xcolumn3.xbuffer.vp) v(xrig.xdut.xcolumn3.xread.sense) v(xrig.xdut.xcolumn3.xshift.cascode) v(xrig.xdut.xcolumn4.gate) v(xrig.xdut.xcolumn4.vls) v(xrig.xdut.xcolumn4.xbuffer.vn) v(xrig.xdut.xcolumn4.xbuffer.vp) v(xrig.xdut.xcolumn4.xread.sense) v(xrig.xdut.xcolumn4.xshift.cascode) v(xrig.xdut.xcolumn5.gate) v(xrig.xdut.xcolumn5.vls) v(xrig.xdut.xcolumn5.xbuffer.vn) v(xrig.xdut.xcolumn5.xbuffer.vp) v(xrig.xdut.xcolumn5.xread.sense) v(xrig.xdut.xcolumn5.xshift.cascode) v(xrig.xdut.xcolumn6.gate) v(xrig.xdut.xcolumn6.vls) v(xrig.xdut.xcolumn6.xbuffer.vn) v(xrig.xdut.xcolumn6.xbuffer.vp) v(xrig.xdut.xcolumn6.xread.sense) v(xrig.xdut.xcolumn6.xshift.cascode) v(xrig.xdut.xcolumn7.gate) v(xrig.xdut.xcolumn7.vls) v(xrig.xdut.xcolumn7.xbuffer.vn) v(xrig.xdut.xcolumn7.xbuffer.vp) v(xrig.xdut.xcolumn7.xread.sense) v(xrig.xdut.xcolumn7.xshift.cascode) v(xrig.xdut.xfooter.fgate) v(xrig.xdut.xcolumn0.xread.reference) v(xrig.xdut.xcolumn1.xread.reference)
tran 20p 101n
let half = v(vdd)[0] / 2
meas tran t_strobe when v(xrig.strobe) = $&half rise=1

* latch input at the strobe, positive on the side each bit must read
meas tran sense_intact find v(xrig.xdut.xcolumn0.xread.sense) at=$&t_strobe
meas tran reference_intact find v(xrig.xdut.xcolumn0.xread.reference) at=$&t_strobe
meas tran sense_blown find v(xrig.xdut.xcolumn1.xread.sense) at=$&t_strobe
meas tran reference_blown find v(xrig.xdut.xcolumn1.xread.reference) at=$&t_strobe
let margin_intact_mv = 1000 * (reference_intact - sense_intact)
let margin_blown_mv = 1000 * (sense_blown - reference_blown)

* a bit is wrong if its latch was not at the opposite value at strobe or reads wrong at capture
let errors = 0
meas tran q_start find v(q0) at=$&t_strobe
meas tran q_capture find v(q0) at=100n
let errors = errors + (((q_start lt half) + (q_capture gt half)) gt 0)

meas tran q_start find v(q1) at=$&t_strobe
meas tran q_capture find v(q1) at=100n
let errors = errors + (((q_start gt half) + (q_capture lt half)) gt 0)

meas tran q_start find v(q2) at=$&t_strobe
meas tran q_capture find v(q2) at=100n
let errors = errors + (((q_start lt half) + (q_capture gt half)) gt 0)

meas tran q_start find v(q3) at=$&t_strobe
meas tran q_capture find v(q3) at=100n
let errors = errors + (((q_start lt half) + (q_capture gt half)) gt 0)

meas tran q_start find v(q4) at=$&t_strobe
meas tran q_capture find v(q4) at=100n
let errors = errors + (((q_start gt half) + (q_capture lt half)) gt 0)

meas tran q_start find v(q5) at=$&t_strobe
meas tran q_capture find v(q5) at=100n
let errors = errors + (((q_start gt half) + (q_capture lt half)) gt 0)

meas tran q_start find v(q6) at=$&t_strobe
meas tran q_capture find v(q6) at=100n
let errors = errors + (((q_start lt half) + (q_capture gt half)) gt 0)

meas tran q_start find v(q7) at=$&t_strobe
meas tran q_capture find v(q7) at=100n
let errors = errors + (((q_start gt half) + (q_capture lt half)) gt 0)

* thick-oxide stress
let vgs_hv_max = 0
let step = vecmax(abs(v(xrig.xdut.xfooter.fgate)))
let vgs_hv_max = (vgs_hv_max + step + abs(vgs_hv_max - step)) / 2
let step = vecmax(abs(v(vpp) - v(xrig.xdut.xcolumn0.gate)))
let vgs_hv_max = (vgs_hv_max + step + abs(vgs_hv_max - step)) / 2
let step = vecmax(abs(v(vpp) - v(xrig.xdut.xcolumn0.xbuffer.vp)))
let vgs_hv_max = (vgs_hv_max + step + abs(vgs_hv_max - step)) / 2
let step = vecmax(abs(v(xrig.xdut.xcolumn0.xbuffer.vn) - v(xrig.xdut.vl)))
let vgs_hv_max = (vgs_hv_max + step + abs(vgs_hv_max - step)) / 2
let step = vecmax(abs(v(vpp) - v(xrig.xdut.xcolumn0.vls)))
let vgs_hv_max = (vgs_hv_max + step + abs(vgs_hv_max - step)) / 2
let step = vecmax(abs(v(xrig.xdut.xcolumn0.vls) - v(xrig.xdut.vl)))
let vgs_hv_max = (vgs_hv_max + step + abs(vgs_hv_max - step)) / 2
let step = vecmax(abs(v(vdd) - v(xrig.xdut.xcolumn0.xshift.cascode)))
let vgs_hv_max = (vgs_hv_max + step + abs(vgs_hv_max - step)) / 2
let step = vecmax(abs(v(xrig.rden) - v(xrig.xdut.xcolumn0.xread.sense)))
let vgs_hv_max = (vgs_hv_max + step + abs(vgs_hv_max - step)) / 2
let step = vecmax(abs(v(vpp) - v(xrig.xdut.xcolumn1.gate)))
let vgs_hv_max = (vgs_hv_max + step + abs(vgs_hv_max - step)) / 2
let step = vecmax(abs(v(vpp) - v(xrig.xdut.xcolumn1.xbuffer.vp)))
let vgs_hv_max = (vgs_hv_max + step + abs(vgs_hv_max - step)) / 2
let step = vecmax(abs(v(xrig.xdut.xcolumn1.xbuffer.vn) - v(xrig.xdut.vl)))
let vgs_hv_max = (vgs_hv_max + step + abs(vgs_hv_max - step)) / 2
let step = vecmax(abs(v(vpp) - v(xrig.xdut.xcolumn1.vls)))
let vgs_hv_max = (vgs_hv_max + step + abs(vgs_hv_max - step)) / 2
let step = vecmax(abs(v(xrig.xdut.xcolumn1.vls) - v(xrig.xdut.vl)))
let vgs_hv_max = (vgs_hv_max + step + abs(vgs_hv_max - step)) / 2
let step = vecmax(abs(v(vdd) - v(xrig.xdut.xcolumn1.xshift.cascode)))
let vgs_hv_max = (vgs_hv_max + step + abs(vgs_hv_max - step)) / 2
let step = vecmax(abs(v(xrig.rden) - v(xrig.xdut.xcolumn1.xread.sense)))
let vgs_hv_max = (vgs_hv_max + step + abs(vgs_hv_max - step)) / 2
let step = vecmax(abs(v(vpp) - v(xrig.xdut.xcolumn2.gate)))
let vgs_hv_max = (vgs_hv_max + step + abs(vgs_hv_max - step)) / 2
let step = vecmax(abs(v(vpp) - v(xrig.xdut.xcolumn2.xbuffer.vp)))
let vgs_hv_max = (vgs_hv_max + step + abs(vgs_hv_max - step)) / 2
let step = vecmax(abs(v(xrig.xdut.xcolumn2.xbuffer.vn) - v(xrig.xdut.vl)))
let vgs_hv_max = (vgs_hv_max + step + abs(vgs_hv_max - step)) / 2
let step = vecmax(abs(v(vpp) - v(xrig.xdut.xcolumn2.vls)))
let vgs_hv_max = (vgs_hv_max + step + abs(vgs_hv_max - step)) / 2
let step = vecmax(abs(v(xrig.xdut.xcolumn2.vls) - v(xrig.xdut.vl)))
let vgs_hv_max = (vgs_hv_max + step + abs(vgs_hv_max - step)) / 2
let step = vecmax(abs(v(vdd) - v(xrig.xdut.xcolumn2.xshift.cascode)))
let vgs_hv_max = (vgs_hv_max + step + abs(vgs_hv_max - step)) / 2
let step = vecmax(abs(v(xrig.rden) - v(xrig.xdut.xcolumn2.xread.sense)))
let vgs_hv_max = (vgs_hv_max + step + abs(vgs_hv_max - step)) / 2
let step = vecmax(abs(v(vpp) - v(xrig.xdut.xcolumn3.gate)))
let vgs_hv_max = (vgs_hv_max + step + abs(vgs_hv_max - step)) / 2
let step = vecmax(abs(v(vpp) - v(xrig.xdut.xcolumn3.xbuffer.vp)))
let vgs_hv_max = (vgs_hv_max + step + abs(vgs_hv_max - step)) / 2
let step = vecmax(abs(v(xrig.xdut.xcolumn3.xbuffer.vn) - v(xrig.xdut.vl)))
let vgs_hv_max = (vgs_hv_max + step + abs(vgs_hv_max - step)) / 2
let step = vecmax(abs(v(vpp) - v(xrig.xdut.xcolumn3.vls)))
let vgs_hv_max = (vgs_hv_max + step + abs(vgs_hv_max - step)) / 2
let step = vecmax(abs(v(xrig.xdut.xcolumn3.vls) - v(xrig.xdut.vl)))
let vgs_hv_max = (vgs_hv_max + step + abs(vgs_hv_max - step)) / 2
let step = vecmax(abs(v(vdd) - v(xrig.xdut.xcolumn3.xshift.cascode)))
let vgs_hv_max = (vgs_hv_max + step + abs(vgs_hv_max - step)) / 2
let step = vecmax(abs(v(xrig.rden) - v(xrig.xdut.xcolumn3.xread.sense)))
let vgs_hv_max = (vgs_hv_max + step + abs(vgs_hv_max - step)) / 2
let step = vecmax(abs(v(vpp) - v(xrig.xdut.xcolumn4.gate)))
let vgs_hv_max = (vgs_hv_max + step + abs(vgs_hv_max - step)) / 2
let step = vecmax(abs(v(vpp) - v(xrig.xdut.xcolumn4.xbuffer.vp)))
let vgs_hv_max = (vgs_hv_max + step + abs(vgs_hv_max - step)) / 2
let step = vecmax(abs(v(xrig.xdut.xcolumn4.xbuffer.vn) - v(xrig.xdut.vl)))
let vgs_hv_max = (vgs_hv_max + step + abs(vgs_hv_max - step)) / 2
let step = vecmax(abs(v(vpp) - v(xrig.xdut.xcolumn4.vls)))
let vgs_hv_max = (vgs_hv_max + step + abs(vgs_hv_max - step)) / 2
let step = vecmax(abs(v(xrig.xdut.xcolumn4.vls) - v(xrig.xdut.vl)))
let vgs_hv_max = (vgs_hv_max + step + abs(vgs_hv_max - step)) / 2
let step = vecmax(abs(v(vdd) - v(xrig.xdut.xcolumn4.xshift.cascode)))
let vgs_hv_max = (vgs_hv_max + step + abs(vgs_hv_max - step)) / 2
let step = vecmax(abs(v(xrig.rden) - v(xrig.xdut.xcolumn4.xread.sense)))
let vgs_hv_max = (vgs_hv_max + step + abs(vgs_hv_max - step)) / 2
let step = vecmax(abs(v(vpp) - v(xrig.xdut.xcolumn5.gate)))
let vgs_hv_max = (vgs_hv_max + step + abs(vgs_hv_max - step)) / 2
let step = vecmax(abs(v(vpp) - v(xrig.xdut.xcolumn5.xbuffer.vp)))
let vgs_hv_max = (vgs_hv_max + step + abs(vgs_hv_max - step)) / 2
let step = vecmax(abs(v(xrig.xdut.xcolumn5.xbuffer.vn) - v(xrig.xdut.vl)))
let vgs_hv_max = (vgs_hv_max + step + abs(vgs_hv_max - step)) / 2
let step = vecmax(abs(v(vpp) - v(xrig.xdut.xcolumn5.vls)))
let vgs_hv_max = (vgs_hv_max + step + abs(vgs_hv_max - step)) / 2
let step = vecmax(abs(v(xrig.xdut.xcolumn5.vls) - v(xrig.xdut.vl)))
let vgs_hv_max = (vgs_hv_max + step + abs(vgs_hv_max - step)) / 2
let step = vecmax(abs(v(vdd) - v(xrig.xdut.xcolumn5.xshift.cascode)))
let vgs_hv_max = (vgs_hv_max + step + abs(vgs_hv_max - step)) / 2
let step = vecmax(abs(v(xrig.rden) - v(xrig.xdut.xcolumn5.xread.sense)))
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
let vds_hv_max = 0
let step = vecmax(abs(v(fb)))
let vds_hv_max = (vds_hv_max + step + abs(vds_hv_max - step)) / 2
let step = vecmax(abs(v(vpp) - v(fz0)))
let vds_hv_max = (vds_hv_max + step + abs(vds_hv_max - step)) / 2
let step = vecmax(abs(v(vpp) - v(xrig.xdut.xcolumn0.gate)))
let vds_hv_max = (vds_hv_max + step + abs(vds_hv_max - step)) / 2
let step = vecmax(abs(v(xrig.xdut.xcolumn0.gate) - v(xrig.xdut.vl)))
let vds_hv_max = (vds_hv_max + step + abs(vds_hv_max - step)) / 2
let step = vecmax(abs(v(xrig.xdut.xcolumn0.vls) - v(xrig.xdut.xcolumn0.xshift.cascode)))
let vds_hv_max = (vds_hv_max + step + abs(vds_hv_max - step)) / 2
let step = vecmax(abs(v(fz0) - v(xrig.xdut.xcolumn0.xread.sense)))
let vds_hv_max = (vds_hv_max + step + abs(vds_hv_max - step)) / 2
let step = vecmax(abs(v(vpp) - v(fz1)))
let vds_hv_max = (vds_hv_max + step + abs(vds_hv_max - step)) / 2
let step = vecmax(abs(v(vpp) - v(xrig.xdut.xcolumn1.gate)))
let vds_hv_max = (vds_hv_max + step + abs(vds_hv_max - step)) / 2
let step = vecmax(abs(v(xrig.xdut.xcolumn1.gate) - v(xrig.xdut.vl)))
let vds_hv_max = (vds_hv_max + step + abs(vds_hv_max - step)) / 2
let step = vecmax(abs(v(xrig.xdut.xcolumn1.vls) - v(xrig.xdut.xcolumn1.xshift.cascode)))
let vds_hv_max = (vds_hv_max + step + abs(vds_hv_max - step)) / 2
let step = vecmax(abs(v(fz1) - v(xrig.xdut.xcolumn1.xread.sense)))
let vds_hv_max = (vds_hv_max + step + abs(vds_hv_max - step)) / 2
let step = vecmax(abs(v(vpp) - v(fz2)))
let vds_hv_max = (vds_hv_max + step + abs(vds_hv_max - step)) / 2
let step = vecmax(abs(v(vpp) - v(xrig.xdut.xcolumn2.gate)))
let vds_hv_max = (vds_hv_max + step + abs(vds_hv_max - step)) / 2
let step = vecmax(abs(v(xrig.xdut.xcolumn2.gate) - v(xrig.xdut.vl)))
let vds_hv_max = (vds_hv_max + step + abs(vds_hv_max - step)) / 2
let step = vecmax(abs(v(xrig.xdut.xcolumn2.vls) - v(xrig.xdut.xcolumn2.xshift.cascode)))
let vds_hv_max = (vds_hv_max + step + abs(vds_hv_max - step)) / 2
let step = vecmax(abs(v(fz2) - v(xrig.xdut.xcolumn2.xread.sense)))
let vds_hv_max = (vds_hv_max + step + abs(vds_hv_max - step)) / 2
let step = vecmax(abs(v(vpp) - v(fz3)))
let vds_hv_max = (vds_hv_max + step + abs(vds_hv_max - step)) / 2
let step = vecmax(abs(v(vpp) - v(xrig.xdut.xcolumn3.gate)))
let vds_hv_max = (vds_hv_max + step + abs(vds_hv_max - step)) / 2
let step = vecmax(abs(v(xrig.xdut.xcolumn3.gate) - v(xrig.xdut.vl)))
let vds_hv_max = (vds_hv_max + step + abs(vds_hv_max - step)) / 2
let step = vecmax(abs(v(xrig.xdut.xcolumn3.vls) - v(xrig.xdut.xcolumn3.xshift.cascode)))
let vds_hv_max = (vds_hv_max + step + abs(vds_hv_max - step)) / 2
let step = vecmax(abs(v(fz3) - v(xrig.xdut.xcolumn3.xread.sense)))
let vds_hv_max = (vds_hv_max + step + abs(vds_hv_max - step)) / 2
let step = vecmax(abs(v(vpp) - v(fz4)))
let vds_hv_max = (vds_hv_max + step + abs(vds_hv_max - step)) / 2
let step = vecmax(abs(v(vpp) - v(xrig.xdut.xcolumn4.gate)))
let vds_hv_max = (vds_hv_max + step + abs(vds_hv_max - step)) / 2
let step = vecmax(abs(v(xrig.xdut.xcolumn4.gate) - v(xrig.xdut.vl)))
let vds_hv_max = (vds_hv_max + step + abs(vds_hv_max - step)) / 2
let step = vecmax(abs(v(xrig.xdut.xcolumn4.vls) - v(xrig.xdut.xcolumn4.xshift.cascode)))
let vds_hv_max = (vds_hv_max + step + abs(vds_hv_max - step)) / 2
let step = vecmax(abs(v(fz4) - v(xrig.xdut.xcolumn4.xread.sense)))
let vds_hv_max = (vds_hv_max + step + abs(vds_hv_max - step)) / 2
let step = vecmax(abs(v(vpp) - v(fz5)))
let vds_hv_max = (vds_hv_max + step + abs(vds_hv_max - step)) / 2
let step = vecmax(abs(v(vpp) - v(xrig.xdut.xcolumn5.gate)))
let vds_hv_max = (vds_hv_max + step + abs(vds_hv_max - step)) / 2
let step = vecmax(abs(v(xrig.xdut.xcolumn5.gate) - v(xrig.xdut.vl)))
let vds_hv_max = (vds_hv_max + step + abs(vds_hv_max - step)) / 2
let step = vecmax(abs(v(xrig.xdut.xcolumn5.vls) - v(xrig.xdut.xcolumn5.xshift.cascode)))
let vds_hv_max = (vds_hv_max + step + abs(vds_hv_max - step)) / 2
let step = vecmax(abs(v(fz5) - v(xrig.xdut.xcolumn5.xread.sense)))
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

echo "errors = $&errors"
echo "margin_intact_mv = $&margin_intact_mv"
echo "margin_blown_mv = $&margin_blown_mv"
echo "vgs_hv_max = $&vgs_hv_max"
echo "vds_hv_max = $&vds_hv_max"
.endc
.end
