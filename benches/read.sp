read the pattern 10110010 from eight preset fuses
* KLU factors the whole macro 1.3 to 2 times faster than the default sparse solver in a run alone (design notes, bench run time)
.option klu
.include benches/rig.spice

vsrc vpp_src 0 {vpp}
vsupply vdd 0 {vdd}

* asleep, rden then strobe rden_to_strobe later, both low again four 50 MHz clocks after the strobe
.param t_strobe_in = {20n + rden_to_strobe}
.csparam t_strobe_in = {t_strobe_in}
vpd_in pd_in 0 {vdd}
vrden_in rden_in 0 pwl(0 0 20n 0 20.2n {vdd} {t_strobe_in + 80n} {vdd} {t_strobe_in + 80.2n} 0)
vstrobe_in strobe_in 0 pwl(0 0 {t_strobe_in} 0 {t_strobe_in + 0.2n} {vdd} {t_strobe_in + 80n} {vdd} {t_strobe_in + 80.2n} 0)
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

* fuses, q7 first: blown to exactly 5 kohm and intact at 300 ohm. The last run alters the blown
* ones to 1 Mohm.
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
set num_threads=1
set wr_singlescale
set wr_vecnames
save vdd xrig.strobe q0 q1 q2 q3 q4 q5 q6 q7 fz1 fz4 fz5 fz7 i(vsrc)
save xrig.rden fz0
save xrig.xdut.xcolumn0.xread.sense xrig.xdut.xcolumn0.xread.reference
save xrig.xdut.xcolumn1.xread.sense xrig.xdut.xcolumn1.xread.reference
.include build/stress/read_save.ctl

* bits 0 to 7 of the pattern 10110010
compose pattern values 0 1 0 0 1 1 0 1
let errors = 0
let t_read_ns = 0
let i_vpp_absent_ua = 0
let run = 0
let margin_intact_mv = 0
let margin_blown_mv = 0
let t_stop = t_strobe_in + 90n
let t_capture = t_strobe_in + 60n

* VPP present, then absent, then absent with the blown fuses at 1 Mohm
foreach case present absent open
  if run eq 1
    alter vsrc dc = 0
  end
  if run eq 2
    altermod fuse_blown r_blown=1meg
  end
  tran 20p $&t_stop
  wrdata read_{$case}.txt xrig.rden xrig.strobe q0 q1 q2 q3 q4 q5 q6 q7 fz0 fz7
  let half = v(vdd)[0] / 2
  meas tran t_strobe when v(xrig.strobe) = $&half rise=1

  * each latch starts opposite to its bit: wrong at strobe, right at capture, last wrong when
  let wrong_bits = 0
  let t_last = t_strobe
  foreach bit 0 1 2 3 4 5 6 7
    let want = pattern[$bit]
    meas tran q_start_$bit find v(q$bit) at=$&t_strobe
    meas tran q_capture_$bit find v(q$bit) at=$&t_capture
    let wrong_bits = wrong_bits + ((q_start_{$bit} gt half) eq want) + ((q_capture_{$bit} gt half) ne want)
    let wrong = want * (v(q$bit) lt half) + (1 - want) * (v(q$bit) gt half)
    let late = vecmax(time * (time gt t_strobe) * (time lt t_capture) * wrong)
    if late > t_last
      let t_last = late
    end
  end
  let t_read_run = (t_last - t_strobe) * 1e9

  * latch inputs at the strobe with VPP present, positive towards the side that each bit must read
  if run eq 0
    meas tran sense_intact find v(xrig.xdut.xcolumn0.xread.sense) at=$&t_strobe
    meas tran reference_intact find v(xrig.xdut.xcolumn0.xread.reference) at=$&t_strobe
    meas tran sense_blown find v(xrig.xdut.xcolumn1.xread.sense) at=$&t_strobe
    meas tran reference_blown find v(xrig.xdut.xcolumn1.xread.reference) at=$&t_strobe
    let margin_intact_mv = 1000 * (reference_intact - sense_intact)
    let margin_blown_mv = 1000 * (sense_blown - reference_blown)
  end

  * VPP pin current once the read has settled, with VPP at 0 V and 5 kohm fuses, against which
  * the open run is taken
  let t_quiet = t_strobe + 20n
  meas tran i_vpp_$case avg i(vsrc) from=$&t_quiet to=$&t_capture
  if run eq 1
    let i_vpp_absent_ua = 1e6 * i_vpp_absent
  end

  if run eq 2
    let open_errors = wrong_bits
    let t_read_open_ns = t_read_run

    * highest fuse node of a blown bit from rden on, and the current that the switch drains
    * then pass into their wells at VPP
    let fz_open_max = 0
    foreach bit 1 4 5 7
      let fz_now = vecmax(v(fz$bit) * (time ge 20n))
      if fz_now > fz_open_max
        let fz_open_max = fz_now
      end
    end
    let i_well_open_ua = 1e6 * i_vpp_open - i_vpp_absent_ua
  else
    let errors = errors + wrong_bits
    if t_read_run > t_read_ns
      let t_read_ns = t_read_run
    end
  end
  .include build/stress/read_max.ctl
  let run = run + 1
end

echo "errors = $&errors"
echo "t_read_ns = $&t_read_ns"
echo "margin_intact_mv = $&margin_intact_mv"
echo "margin_blown_mv = $&margin_blown_mv"
echo "open_errors = $&open_errors"
echo "t_read_open_ns = $&t_read_open_ns"
echo "fz_open_max = $&fz_open_max"
echo "i_vpp_absent_ua = $&i_vpp_absent_ua"
echo "i_well_open_ua = $&i_well_open_ua"

* device stress, every run
.include build/stress/report.ctl
.endc
.end
