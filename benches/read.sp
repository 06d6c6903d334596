read the pattern 10110010 from eight preset fuses
.include benches/rig.spice

vsrc vpp_src 0 {vpp}
vsupply vdd 0 {vdd}

* asleep, rden then strobe one 50 MHz clock later
vpd_in pd_in 0 {vdd}
vrden_in rden_in 0 pwl(0 0 20n 0 20.2n {vdd} 120n {vdd} 120.2n 0)
vstrobe_in strobe_in 0 pwl(0 0 40n 0 40.2n {vdd} 120n {vdd} 120.2n 0)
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

* fuses, q7 first: blown to exactly 5 kohm, intact at 300 ohm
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
save v(fb) v(fz0) v(fz1) v(fz2) v(fz3) v(fz4) v(fz5) v(fz6) v(fz7) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(vdd) v(vpp) v(xrig.rden) v(xrig.strobe) v(xrig.xdut.vl) v(xrig.xdut.xcolumn0.gate) v(xrig.xdut.xcolumn0.vls) v(xrig.xdut.xcolumn0.xbuffer.vn) v(xrig.xdut.xcolumn0.xbuffer.vp) v(xrig.xdut.xcolumn0.xread.sense) v(xrig.xdut.xcolumn0.xshift.cascode) v(xrig.xdut.xcolumn1.gate) v(xrig.xdut.xcolumn1.vls) v(xrig.xdut.xcolumn1.xbuffer.vn) v(xrig.xdut.xcolumn1.xbuffer.vp) v(xrig.xdut.xcolumn1.xread.sense) v(xrig.xdut.xcolumn1.xshift.cascode) v(xrig.xdut.xcolumn2.gate) v(xrig.xdut.xcolumn2.vls) v(xrig.xdut.xcolumn2.xbuffer.vn) v(xrig.xdut.xcolumn2.xbuffer.vp) v(xrig.xdut.xcolumn2.xread.sense) v(xrig.xdut.xcolumn2.xshift.cascode) v(xrig.xdut.xcolumn3.gate) v(xrig.xdut.xcolumn3.vls) v(xrig.xdut.xcolumn3.xbuffer.vn) v(xrig.xdut.xcolumn3.xbuffer.vp) v(xrig.xdut.xcolumn3.xread.sense) v(xrig.xdut.xcolumn3.xshift.cascode) v(xrig.xdut.xcolumn4.gate) v(xrig.xdut.xcolumn4.vls) v(xrig.xdut.xcolumn4.xbuffer.vn) v(xrig.xdut.xcolumn4.xbuffer.vp) v(xrig.xdut.xcolumn4.xread.sense) v(xrig.xdut.xcolumn4.xshift.cascode) v(xrig.xdut.xcolumn5.gate) v(xrig.xdut.xcolumn5.vls) v(xrig.xdut.xcolumn5.xbuffer.vn) v(xrig.xdut.xcolumn5.xbuffer.vp) v(xrig.xdut.xcolumn5.xread.sense) v(xrig.xdut.xcolumn5.xshift.cascode) v(xrig.xdut.xcolumn6.gate) v(xrig.xdut.xcolumn6.vls) v(xrig.xdut.xcolumn6.xbuffer.vn) v(xrig.xdut.xcolumn6.xbuffer.vp) v(xrig.xdut.xcolumn6.xread.sense) v(xrig.xdut.xcolumn6.xshift.cascode) v(xrig.xdut.xcolumn7.gate) v(xrig.xdut.xcolumn7.vls) v(xrig.xdut.xcolumn7.xbuffer.vn) v(xrig.xdut.xcolumn7.xbuffer.vp) v(xrig.xdut.xcolumn7.xread.sense) v(xrig.xdut.xcolumn7.xshift.cascode) v(xrig.xdut.xfooter.fgate)
let errors = 0
let t_read_ns = 0
let vgs_hv_max = 0
let vds_hv_max = 0
let runs = 0

* vpp present, then absent
foreach supply present absent
  if runs > 0
    alter vsrc dc = 0
  end
  tran 20p 130n
  let half = v(vdd)[0] / 2
  meas tran t_strobe when v(xrig.strobe) = $&half rise=1
  let t_last = t_strobe

  * bit 0: wrong at strobe, right at capture, and last wrong when
  meas tran q_start find v(q0) at=$&t_strobe
  let errors = errors + (q_start lt half)
  meas tran q_capture find v(q0) at=100n
  let errors = errors + (q_capture gt half)
  let late = vecmax(time * (time gt t_strobe) * (time lt 100n) * (v(q0) gt half))
  let t_last = (t_last + late + abs(t_last - late)) / 2

  * bit 1: wrong at strobe, right at capture, and last wrong when
  meas tran q_start find v(q1) at=$&t_strobe
  let errors = errors + (q_start gt half)
  meas tran q_capture find v(q1) at=100n
  let errors = errors + (q_capture lt half)
  let late = vecmax(time * (time gt t_strobe) * (time lt 100n) * (v(q1) lt half))
  let t_last = (t_last + late + abs(t_last - late)) / 2

  * bit 2: wrong at strobe, right at capture, and last wrong when
  meas tran q_start find v(q2) at=$&t_strobe
  let errors = errors + (q_start lt half)
  meas tran q_capture find v(q2) at=100n
  let errors = errors + (q_capture gt half)
  let late = vecmax(time * (time gt t_strobe) * (time lt 100n) * (v(q2) gt half))
  let t_last = (t_last + late + abs(t_last - late)) / 2

  * bit 3: wrong at strobe, right at capture, and last wrong when
  meas tran q_start find v(q3) at=$&t_strobe
  let errors = errors + (q_start lt half)
  meas tran q_capture find v(q3) at=100n
  let errors = errors + (q_capture gt half)
  let late = vecmax(time * (time gt t_strobe) * (time lt 100n) * (v(q3) gt half))
  let t_last = (t_last + late + abs(t_last - late)) / 2

  * bit 4: wrong at strobe, right at capture, and last wrong when
  meas tran q_start find v(q4) at=$&t_strobe
  let errors = errors + (q_start gt half)
  meas tran q_capture find v(q4) at=100n
  let errors = errors + (q_capture lt half)
  let late = vecmax(time * (time gt t_strobe) * (time lt 100n) * (v(q4) lt half))
  let t_last = (t_last + late + abs(t_last - late)) / 2

  * bit 5: wrong at strobe, right at capture, and last wrong when
  meas tran q_start find v(q5) at=$&t_strobe
  let errors = errors + (q_start gt half)
  meas tran q_capture find v(q5) at=100n
  let errors = errors + (q_capture lt half)
  let late = vecmax(time * (time gt t_strobe) * (time lt 100n) * (v(q5) lt half))
  let t_last = (t_last + late + abs(t_last - late)) / 2

  * bit 6: wrong at strobe, right at capture, and last wrong when
  meas tran q_start find v(q6) at=$&t_strobe
  let errors = errors + (q_start lt half)
  meas tran q_capture find v(q6) at=100n
  let errors = errors + (q_capture gt half)
  let late = vecmax(time * (time gt t_strobe) * (time lt 100n) * (v(q6) gt half))
  let t_last = (t_last + late + abs(t_last - late)) / 2

  * bit 7: wrong at strobe, right at capture, and last wrong when
  meas tran q_start find v(q7) at=$&t_strobe
  let errors = errors + (q_start gt half)
  meas tran q_capture find v(q7) at=100n
  let errors = errors + (q_capture lt half)
  let late = vecmax(time * (time gt t_strobe) * (time lt 100n) * (v(q7) lt half))
  let t_last = (t_last + late + abs(t_last - late)) / 2

  let t_read_run = (t_last - t_strobe) * 1e9
  let t_read_ns = (t_read_ns + t_read_run + abs(t_read_ns - t_read_run)) / 2

  let vgs_run = 0
  let step = vecmax(abs(v(xrig.xdut.xfooter.fgate)))
  let vgs_run = (vgs_run + step + abs(vgs_run - step)) / 2
  let step = vecmax(abs(v(vpp) - v(xrig.xdut.xcolumn0.gate)))
  let vgs_run = (vgs_run + step + abs(vgs_run - step)) / 2
  let step = vecmax(abs(v(vpp) - v(xrig.xdut.xcolumn0.xbuffer.vp)))
  let vgs_run = (vgs_run + step + abs(vgs_run - step)) / 2
  let step = vecmax(abs(v(xrig.xdut.xcolumn0.xbuffer.vn) - v(xrig.xdut.vl)))
  let vgs_run = (vgs_run + step + abs(vgs_run - step)) / 2
  let step = vecmax(abs(v(vpp) - v(xrig.xdut.xcolumn0.vls)))
  let vgs_run = (vgs_run + step + abs(vgs_run - step)) / 2
  let step = vecmax(abs(v(xrig.xdut.xcolumn0.vls) - v(xrig.xdut.vl)))
  let vgs_run = (vgs_run + step + abs(vgs_run - step)) / 2
  let step = vecmax(abs(v(vdd) - v(xrig.xdut.xcolumn0.xshift.cascode)))
  let vgs_run = (vgs_run + step + abs(vgs_run - step)) / 2
  let step = vecmax(abs(v(xrig.rden) - v(xrig.xdut.xcolumn0.xread.sense)))
  let vgs_run = (vgs_run + step + abs(vgs_run - step)) / 2
  let step = vecmax(abs(v(vpp) - v(xrig.xdut.xcolumn1.gate)))
  let vgs_run = (vgs_run + step + abs(vgs_run - step)) / 2
  let step = vecmax(abs(v(vpp) - v(xrig.xdut.xcolumn1.xbuffer.vp)))
  let vgs_run = (vgs_run + step + abs(vgs_run - step)) / 2
  let step = vecmax(abs(v(xrig.xdut.xcolumn1.xbuffer.vn) - v(xrig.xdut.vl)))
  let vgs_run = (vgs_run + step + abs(vgs_run - step)) / 2
  let step = vecmax(abs(v(vpp) - v(xrig.xdut.xcolumn1.vls)))
  let vgs_run = (vgs_run + step + abs(vgs_run - step)) / 2
  let step = vecmax(abs(v(xrig.xdut.xcolumn1.vls) - v(xrig.xdut.vl)))
  let vgs_run = (vgs_run + step + abs(vgs_run - step)) / 2
  let step = vecmax(abs(v(vdd) - v(xrig.xdut.xcolumn1.xshift.cascode)))
  let vgs_run = (vgs_run + step + abs(vgs_run - step)) / 2
  let step = vecmax(abs(v(xrig.rden) - v(xrig.xdut.xcolumn1.xread.sense)))
  let vgs_run = (vgs_run + step + abs(vgs_run - step)) / 2
  let step = vecmax(abs(v(vpp) - v(xrig.xdut.xcolumn2.gate)))
  let vgs_run = (vgs_run + step + abs(vgs_run - step)) / 2
  let step = vecmax(abs(v(vpp) - v(xrig.xdut.xcolumn2.xbuffer.vp)))
  let vgs_run = (vgs_run + step + abs(vgs_run - step)) / 2
  let step = vecmax(abs(v(xrig.xdut.xcolumn2.xbuffer.vn) - v(xrig.xdut.vl)))
  let vgs_run = (vgs_run + step + abs(vgs_run - step)) / 2
  let step = vecmax(abs(v(vpp) - v(xrig.xdut.xcolumn2.vls)))
  let vgs_run = (vgs_run + step + abs(vgs_run - step)) / 2
  let step = vecmax(abs(v(xrig.xdut.xcolumn2.vls) - v(xrig.xdut.vl)))
  let vgs_run = (vgs_run + step + abs(vgs_run - step)) / 2
  let step = vecmax(abs(v(vdd) - v(xrig.xdut.xcolumn2.xshift.cascode)))
  let vgs_run = (vgs_run + step + abs(vgs_run - step)) / 2
  let step = vecmax(abs(v(xrig.rden) - v(xrig.xdut.xcolumn2.xread.sense)))
  let vgs_run = (vgs_run + step + abs(vgs_run - step)) / 2
  let step = vecmax(abs(v(vpp) - v(xrig.xdut.xcolumn3.gate)))
  let vgs_run = (vgs_run + step + abs(vgs_run - step)) / 2
  let step = vecmax(abs(v(vpp) - v(xrig.xdut.xcolumn3.xbuffer.vp)))
  let vgs_run = (vgs_run + step + abs(vgs_run - step)) / 2
  let step = vecmax(abs(v(xrig.xdut.xcolumn3.xbuffer.vn) - v(xrig.xdut.vl)))
  let vgs_run = (vgs_run + step + abs(vgs_run - step)) / 2
  let step = vecmax(abs(v(vpp) - v(xrig.xdut.xcolumn3.vls)))
  let vgs_run = (vgs_run + step + abs(vgs_run - step)) / 2
  let step = vecmax(abs(v(xrig.xdut.xcolumn3.vls) - v(xrig.xdut.vl)))
  let vgs_run = (vgs_run + step + abs(vgs_run - step)) / 2
  let step = vecmax(abs(v(vdd) - v(xrig.xdut.xcolumn3.xshift.cascode)))
  let vgs_run = (vgs_run + step + abs(vgs_run - step)) / 2
  let step = vecmax(abs(v(xrig.rden) - v(xrig.xdut.xcolumn3.xread.sense)))
  let vgs_run = (vgs_run + step + abs(vgs_run - step)) / 2
  let step = vecmax(abs(v(vpp) - v(xrig.xdut.xcolumn4.gate)))
  let vgs_run = (vgs_run + step + abs(vgs_run - step)) / 2
  let step = vecmax(abs(v(vpp) - v(xrig.xdut.xcolumn4.xbuffer.vp)))
  let vgs_run = (vgs_run + step + abs(vgs_run - step)) / 2
  let step = vecmax(abs(v(xrig.xdut.xcolumn4.xbuffer.vn) - v(xrig.xdut.vl)))
  let vgs_run = (vgs_run + step + abs(vgs_run - step)) / 2
  let step = vecmax(abs(v(vpp) - v(xrig.xdut.xcolumn4.vls)))
  let vgs_run = (vgs_run + step + abs(vgs_run - step)) / 2
  let step = vecmax(abs(v(xrig.xdut.xcolumn4.vls) - v(xrig.xdut.vl)))
  let vgs_run = (vgs_run + step + abs(vgs_run - step)) / 2
  let step = vecmax(abs(v(vdd) - v(xrig.xdut.xcolumn4.xshift.cascode)))
  let vgs_run = (vgs_run + step + abs(vgs_run - step)) / 2
  let step = vecmax(abs(v(xrig.rden) - v(xrig.xdut.xcolumn4.xread.sense)))
  let vgs_run = (vgs_run + step + abs(vgs_run - step)) / 2
  let step = vecmax(abs(v(vpp) - v(xrig.xdut.xcolumn5.gate)))
  let vgs_run = (vgs_run + step + abs(vgs_run - step)) / 2
  let step = vecmax(abs(v(vpp) - v(xrig.xdut.xcolumn5.xbuffer.vp)))
  let vgs_run = (vgs_run + step + abs(vgs_run - step)) / 2
  let step = vecmax(abs(v(xrig.xdut.xcolumn5.xbuffer.vn) - v(xrig.xdut.vl)))
  let vgs_run = (vgs_run + step + abs(vgs_run - step)) / 2
  let step = vecmax(abs(v(vpp) - v(xrig.xdut.xcolumn5.vls)))
  let vgs_run = (vgs_run + step + abs(vgs_run - step)) / 2
  let step = vecmax(abs(v(xrig.xdut.xcolumn5.vls) - v(xrig.xdut.vl)))
  let vgs_run = (vgs_run + step + abs(vgs_run - step)) / 2
  let step = vecmax(abs(v(vdd) - v(xrig.xdut.xcolumn5.xshift.cascode)))
  let vgs_run = (vgs_run + step + abs(vgs_run - step)) / 2
  let step = vecmax(abs(v(xrig.rden) - v(xrig.xdut.xcolumn5.xread.sense)))
  let vgs_run = (vgs_run + step + abs(vgs_run - step)) / 2
  let step = vecmax(abs(v(vpp) - v(xrig.xdut.xcolumn6.gate)))
  let vgs_run = (vgs_run + step + abs(vgs_run - step)) / 2
  let step = vecmax(abs(v(vpp) - v(xrig.xdut.xcolumn6.xbuffer.vp)))
  let vgs_run = (vgs_run + step + abs(vgs_run - step)) / 2
  let step = vecmax(abs(v(xrig.xdut.xcolumn6.xbuffer.vn) - v(xrig.xdut.vl)))
  let vgs_run = (vgs_run + step + abs(vgs_run - step)) / 2
  let step = vecmax(abs(v(vpp) - v(xrig.xdut.xcolumn6.vls)))
  let vgs_run = (vgs_run + step + abs(vgs_run - step)) / 2
  let step = vecmax(abs(v(xrig.xdut.xcolumn6.vls) - v(xrig.xdut.vl)))
  let vgs_run = (vgs_run + step + abs(vgs_run - step)) / 2
  let step = vecmax(abs(v(vdd) - v(xrig.xdut.xcolumn6.xshift.cascode)))
  let vgs_run = (vgs_run + step + abs(vgs_run - step)) / 2
  let step = vecmax(abs(v(xrig.rden) - v(xrig.xdut.xcolumn6.xread.sense)))
  let vgs_run = (vgs_run + step + abs(vgs_run - step)) / 2
  let step = vecmax(abs(v(vpp) - v(xrig.xdut.xcolumn7.gate)))
  let vgs_run = (vgs_run + step + abs(vgs_run - step)) / 2
  let step = vecmax(abs(v(vpp) - v(xrig.xdut.xcolumn7.xbuffer.vp)))
  let vgs_run = (vgs_run + step + abs(vgs_run - step)) / 2
  let step = vecmax(abs(v(xrig.xdut.xcolumn7.xbuffer.vn) - v(xrig.xdut.vl)))
  let vgs_run = (vgs_run + step + abs(vgs_run - step)) / 2
  let step = vecmax(abs(v(vpp) - v(xrig.xdut.xcolumn7.vls)))
  let vgs_run = (vgs_run + step + abs(vgs_run - step)) / 2
  let step = vecmax(abs(v(xrig.xdut.xcolumn7.vls) - v(xrig.xdut.vl)))
  let vgs_run = (vgs_run + step + abs(vgs_run - step)) / 2
  let step = vecmax(abs(v(vdd) - v(xrig.xdut.xcolumn7.xshift.cascode)))
  let vgs_run = (vgs_run + step + abs(vgs_run - step)) / 2
  let step = vecmax(abs(v(xrig.rden) - v(xrig.xdut.xcolumn7.xread.sense)))
  let vgs_run = (vgs_run + step + abs(vgs_run - step)) / 2
  let vgs_hv_max = (vgs_hv_max + vgs_run + abs(vgs_hv_max - vgs_run)) / 2
  let vds_run = 0
  let step = vecmax(abs(v(fb)))
  let vds_run = (vds_run + step + abs(vds_run - step)) / 2
  let step = vecmax(abs(v(vpp) - v(fz0)))
  let vds_run = (vds_run + step + abs(vds_run - step)) / 2
  let step = vecmax(abs(v(vpp) - v(xrig.xdut.xcolumn0.gate)))
  let vds_run = (vds_run + step + abs(vds_run - step)) / 2
  let step = vecmax(abs(v(xrig.xdut.xcolumn0.gate) - v(xrig.xdut.vl)))
  let vds_run = (vds_run + step + abs(vds_run - step)) / 2
  let step = vecmax(abs(v(xrig.xdut.xcolumn0.vls) - v(xrig.xdut.xcolumn0.xshift.cascode)))
  let vds_run = (vds_run + step + abs(vds_run - step)) / 2
  let step = vecmax(abs(v(fz0) - v(xrig.xdut.xcolumn0.xread.sense)))
  let vds_run = (vds_run + step + abs(vds_run - step)) / 2
  let step = vecmax(abs(v(vpp) - v(fz1)))
  let vds_run = (vds_run + step + abs(vds_run - step)) / 2
  let step = vecmax(abs(v(vpp) - v(xrig.xdut.xcolumn1.gate)))
  let vds_run = (vds_run + step + abs(vds_run - step)) / 2
  let step = vecmax(abs(v(xrig.xdut.xcolumn1.gate) - v(xrig.xdut.vl)))
  let vds_run = (vds_run + step + abs(vds_run - step)) / 2
  let step = vecmax(abs(v(xrig.xdut.xcolumn1.vls) - v(xrig.xdut.xcolumn1.xshift.cascode)))
  let vds_run = (vds_run + step + abs(vds_run - step)) / 2
  let step = vecmax(abs(v(fz1) - v(xrig.xdut.xcolumn1.xread.sense)))
  let vds_run = (vds_run + step + abs(vds_run - step)) / 2
  let step = vecmax(abs(v(vpp) - v(fz2)))
  let vds_run = (vds_run + step + abs(vds_run - step)) / 2
  let step = vecmax(abs(v(vpp) - v(xrig.xdut.xcolumn2.gate)))
  let vds_run = (vds_run + step + abs(vds_run - step)) / 2
  let step = vecmax(abs(v(xrig.xdut.xcolumn2.gate) - v(xrig.xdut.vl)))
  let vds_run = (vds_run + step + abs(vds_run - step)) / 2
  let step = vecmax(abs(v(xrig.xdut.xcolumn2.vls) - v(xrig.xdut.xcolumn2.xshift.cascode)))
  let vds_run = (vds_run + step + abs(vds_run - step)) / 2
  let step = vecmax(abs(v(fz2) - v(xrig.xdut.xcolumn2.xread.sense)))
  let vds_run = (vds_run + step + abs(vds_run - step)) / 2
  let step = vecmax(abs(v(vpp) - v(fz3)))
  let vds_run = (vds_run + step + abs(vds_run - step)) / 2
  let step = vecmax(abs(v(vpp) - v(xrig.xdut.xcolumn3.gate)))
  let vds_run = (vds_run + step + abs(vds_run - step)) / 2
  let step = vecmax(abs(v(xrig.xdut.xcolumn3.gate) - v(xrig.xdut.vl)))
  let vds_run = (vds_run + step + abs(vds_run - step)) / 2
  let step = vecmax(abs(v(xrig.xdut.xcolumn3.vls) - v(xrig.xdut.xcolumn3.xshift.cascode)))
  let vds_run = (vds_run + step + abs(vds_run - step)) / 2
  let step = vecmax(abs(v(fz3) - v(xrig.xdut.xcolumn3.xread.sense)))
  let vds_run = (vds_run + step + abs(vds_run - step)) / 2
  let step = vecmax(abs(v(vpp) - v(fz4)))
  let vds_run = (vds_run + step + abs(vds_run - step)) / 2
  let step = vecmax(abs(v(vpp) - v(xrig.xdut.xcolumn4.gate)))
  let vds_run = (vds_run + step + abs(vds_run - step)) / 2
  let step = vecmax(abs(v(xrig.xdut.xcolumn4.gate) - v(xrig.xdut.vl)))
  let vds_run = (vds_run + step + abs(vds_run - step)) / 2
  let step = vecmax(abs(v(xrig.xdut.xcolumn4.vls) - v(xrig.xdut.xcolumn4.xshift.cascode)))
  let vds_run = (vds_run + step + abs(vds_run - step)) / 2
  let step = vecmax(abs(v(fz4) - v(xrig.xdut.xcolumn4.xread.sense)))
  let vds_run = (vds_run + step + abs(vds_run - step)) / 2
  let step = vecmax(abs(v(vpp) - v(fz5)))
  let vds_run = (vds_run + step + abs(vds_run - step)) / 2
  let step = vecmax(abs(v(vpp) - v(xrig.xdut.xcolumn5.gate)))
  let vds_run = (vds_run + step + abs(vds_run - step)) / 2
  let step = vecmax(abs(v(xrig.xdut.xcolumn5.gate) - v(xrig.xdut.vl)))
  let vds_run = (vds_run + step + abs(vds_run - step)) / 2
  let step = vecmax(abs(v(xrig.xdut.xcolumn5.vls) - v(xrig.xdut.xcolumn5.xshift.cascode)))
  let vds_run = (vds_run + step + abs(vds_run - step)) / 2
  let step = vecmax(abs(v(fz5) - v(xrig.xdut.xcolumn5.xread.sense)))
  let vds_run = (vds_run + step + abs(vds_run - step)) / 2
  let step = vecmax(abs(v(vpp) - v(fz6)))
  let vds_run = (vds_run + step + abs(vds_run - step)) / 2
  let step = vecmax(abs(v(vpp) - v(xrig.xdut.xcolumn6.gate)))
  let vds_run = (vds_run + step + abs(vds_run - step)) / 2
  let step = vecmax(abs(v(xrig.xdut.xcolumn6.gate) - v(xrig.xdut.vl)))
  let vds_run = (vds_run + step + abs(vds_run - step)) / 2
  let step = vecmax(abs(v(xrig.xdut.xcolumn6.vls) - v(xrig.xdut.xcolumn6.xshift.cascode)))
  let vds_run = (vds_run + step + abs(vds_run - step)) / 2
  let step = vecmax(abs(v(fz6) - v(xrig.xdut.xcolumn6.xread.sense)))
  let vds_run = (vds_run + step + abs(vds_run - step)) / 2
  let step = vecmax(abs(v(vpp) - v(fz7)))
  let vds_run = (vds_run + step + abs(vds_run - step)) / 2
  let step = vecmax(abs(v(vpp) - v(xrig.xdut.xcolumn7.gate)))
  let vds_run = (vds_run + step + abs(vds_run - step)) / 2
  let step = vecmax(abs(v(xrig.xdut.xcolumn7.gate) - v(xrig.xdut.vl)))
  let vds_run = (vds_run + step + abs(vds_run - step)) / 2
  let step = vecmax(abs(v(xrig.xdut.xcolumn7.vls) - v(xrig.xdut.xcolumn7.xshift.cascode)))
  let vds_run = (vds_run + step + abs(vds_run - step)) / 2
  let step = vecmax(abs(v(fz7) - v(xrig.xdut.xcolumn7.xread.sense)))
  let vds_run = (vds_run + step + abs(vds_run - step)) / 2
  let vds_hv_max = (vds_hv_max + vds_run + abs(vds_hv_max - vds_run)) / 2
  let runs = runs + 1
end

echo "errors = $&errors"
echo "t_read_ns = $&t_read_ns"
echo "vgs_hv_max = $&vgs_hv_max"
echo "vds_hv_max = $&vds_hv_max"
echo "read_runs = $&runs"
.endc
.end
