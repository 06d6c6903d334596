read_margin: worst intact and blown fuses read once, at the corner's VDD with VPP present
.include benches/rig.spice

vsrc vpp_src 0 {vpp}
vsupply vdd 0 {vdd}

* asleep, rden then strobe one 50 MHz clock later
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
+ vpp fb fz0 fz1 fz2 fz3 fz4 fz5 fz6 fz7 q0 q1 q2 q3 q4 q5 q6 q7 0 0 ready rig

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

* device stress is left to the read bench, which runs this read at every corner, so that the 30
* samples here carry no stress lists
.control
set num_threads=1
save vdd xrig.strobe q0 q1 q2 q3 q4 q5 q6 q7
+ xrig.xdut.xcolumn0.xread.sense xrig.xdut.xcolumn0.xread.reference
+ xrig.xdut.xcolumn1.xread.sense xrig.xdut.xcolumn1.xread.reference
* steps up to 100 ps; the latch inputs at the strobe and its decision are all that is read
tran 20p 101n 0 100p
let half = v(vdd)[0] / 2
meas tran t_strobe when v(xrig.strobe) = $&half rise=1

* latch input at the strobe, positive towards the side that each bit must read
meas tran sense_intact find v(xrig.xdut.xcolumn0.xread.sense) at=$&t_strobe
meas tran reference_intact find v(xrig.xdut.xcolumn0.xread.reference) at=$&t_strobe
meas tran sense_blown find v(xrig.xdut.xcolumn1.xread.sense) at=$&t_strobe
meas tran reference_blown find v(xrig.xdut.xcolumn1.xread.reference) at=$&t_strobe
let margin_intact_mv = 1000 * (reference_intact - sense_intact)
let margin_blown_mv = 1000 * (sense_blown - reference_blown)

* bits 0 to 7 of the pattern 10110010; a bit is wrong if its latch was not opposite at the
* strobe or reads wrong at capture, three clocks later
compose pattern values 0 1 0 0 1 1 0 1
let errors = 0
foreach bit 0 1 2 3 4 5 6 7
  let want = pattern[$bit]
  meas tran q_start_$bit find v(q$bit) at=$&t_strobe
  meas tran q_capture_$bit find v(q$bit) at=100n
  let errors = errors + ((((q_start_{$bit} gt half) eq want) + ((q_capture_{$bit} gt half) ne want)) gt 0)
end

echo "errors = $&errors"
echo "margin_intact_mv = $&margin_intact_mv"
echo "margin_blown_mv = $&margin_blown_mv"
.endc
.end
