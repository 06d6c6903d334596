read_margin: read path of the macro reading 300 ohm intact and 5 kohm blown fuses in the normal, blown margin and intact margin modes
* KLU factors the whole macro 1.3 to 2 times faster than the default sparse solver in a run alone (design notes, bench run time)
.option klu
.include benches/rig.spice

vsrc vpp 0 {vpp}
vsupply vdd 0 {vdd}

* three reads one after another, each with its mode set 20 ns before rden, its strobe rden_to_strobe after rden,
* q captured three 50 MHz clocks after the strobe, and rden and strobe low again one clock later
.param read_period = {rden_to_strobe + 100n}
.param r0 = 20n
.param r1 = {r0 + read_period}
.param r2 = {r1 + read_period}
.param t_end = {r2 + rden_to_strobe + 72n}
vrden_in rden_in 0 pwl(0 0 {r0} 0 {r0 + 0.2n} {vdd} {r0 + rden_to_strobe + 70n} {vdd} {r0 + rden_to_strobe + 70.2n} 0
+ {r1} 0 {r1 + 0.2n} {vdd} {r1 + rden_to_strobe + 70n} {vdd} {r1 + rden_to_strobe + 70.2n} 0
+ {r2} 0 {r2 + 0.2n} {vdd})
vstrobe_in strobe_in 0 pwl(0 0 {r0 + rden_to_strobe} 0 {r0 + rden_to_strobe + 0.2n} {vdd} {r0 + rden_to_strobe + 70n} {vdd}
+ {r0 + rden_to_strobe + 70.2n} 0 {r1 + rden_to_strobe} 0 {r1 + rden_to_strobe + 0.2n} {vdd} {r1 + rden_to_strobe + 70n} {vdd}
+ {r1 + rden_to_strobe + 70.2n} 0 {r2 + rden_to_strobe} 0 {r2 + rden_to_strobe + 0.2n} {vdd})
* margin 00 normal, 01 blown margin, 10 intact margin
vm0_in m0_in 0 pwl(0 0 {r1 - 20n} 0 {r1 - 19.8n} {vdd} {r2 - 20n} {vdd} {r2 - 19.8n} 0)
vm1_in m1_in 0 pwl(0 0 {r2 - 20n} 0 {r2 - 19.8n} {vdd})

* the rig's drivers and ground grid
xrden rden_in 0 0 vdd vdd rden sky130_fd_sc_hd__buf_2
xstrobe strobe_in 0 0 vdd vdd strobe sky130_fd_sc_hd__buf_2
xm0 m0_in 0 0 vdd vdd margin0 sky130_fd_sc_hd__buf_2
xm1 m1_in 0 0 vdd vdd margin1 sky130_fd_sc_hd__buf_2
rgrid 0 gnd_core 1
rgrid_program 0 gnd_program 1

* the macro's read path, asleep: footer enable, mode decode, footer and the FB wire load
xfooter_enable gnd_core rden gnd_core vdd fen footer_enable
xmargin_blown margin1 margin0 gnd_core gnd_core vdd vdd mblown sky130_fd_sc_hd__and2b_1
xmargin_intact margin0 margin1 gnd_core gnd_core vdd vdd mintact sky130_fd_sc_hd__and2b_1
xfooter fb gnd_core vdd fen gnd_program footer
cfb fb gnd_core 1p
cfen fen gnd_core 50f

* eight read columns, each with its switch held off and the fuse pin's wire load
xswitch0 vpp vpp fz0 fuse_switch
xread0 vdd gnd_core fz0 rden strobe q0 fb mblown mintact read_col
cfz0 fz0 gnd_core 150f
xswitch1 vpp vpp fz1 fuse_switch
xread1 vdd gnd_core fz1 rden strobe q1 fb mblown mintact read_col
cfz1 fz1 gnd_core 150f
xswitch2 vpp vpp fz2 fuse_switch
xread2 vdd gnd_core fz2 rden strobe q2 fb mblown mintact read_col
cfz2 fz2 gnd_core 150f
xswitch3 vpp vpp fz3 fuse_switch
xread3 vdd gnd_core fz3 rden strobe q3 fb mblown mintact read_col
cfz3 fz3 gnd_core 150f
xswitch4 vpp vpp fz4 fuse_switch
xread4 vdd gnd_core fz4 rden strobe q4 fb mblown mintact read_col
cfz4 fz4 gnd_core 150f
xswitch5 vpp vpp fz5 fuse_switch
xread5 vdd gnd_core fz5 rden strobe q5 fb mblown mintact read_col
cfz5 fz5 gnd_core 150f
xswitch6 vpp vpp fz6 fuse_switch
xread6 vdd gnd_core fz6 rden strobe q6 fb mblown mintact read_col
cfz6 fz6 gnd_core 150f
xswitch7 vpp vpp fz7 fuse_switch
xread7 vdd gnd_core fz7 rden strobe q7 fb mblown mintact read_col
cfz7 fz7 gnd_core 150f

* the sequencer's input stage on q
xq0 q0 0 0 vdd vdd qin0 sky130_fd_sc_hd__buf_1
xq1 q1 0 0 vdd vdd qin1 sky130_fd_sc_hd__buf_1
xq2 q2 0 0 vdd vdd qin2 sky130_fd_sc_hd__buf_1
xq3 q3 0 0 vdd vdd qin3 sky130_fd_sc_hd__buf_1
xq4 q4 0 0 vdd vdd qin4 sky130_fd_sc_hd__buf_1
xq5 q5 0 0 vdd vdd qin5 sky130_fd_sc_hd__buf_1
xq6 q6 0 0 vdd vdd qin6 sky130_fd_sc_hd__buf_1
xq7 q7 0 0 vdd vdd qin7 sky130_fd_sc_hd__buf_1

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

* each latch starts at the opposite of its bit, so every q must move in the first read
.ic v(xread0.held)={vdd} v(xread1.held)=0 v(xread2.held)={vdd} v(xread3.held)={vdd} v(xread4.held)=0 v(xread5.held)=0 v(xread6.held)={vdd} v(xread7.held)=0

* steps up to 100 ps; the latch inputs up to each strobe and the decisions are all that is read
.tran 100p {t_end} 0 500p

.control
set num_threads=1
save vdd rden strobe q0 q1 q2 q3 q4 q5 q6 q7
+ xread0.sense xread0.reference xread1.sense xread1.reference xread2.sense xread2.reference
+ xread3.sense xread3.reference xread4.sense xread4.reference xread5.sense xread5.reference
+ xread6.sense xread6.reference xread7.sense xread7.reference
run
let half = v(vdd)[0] / 2

* bits 0 to 7 of the pattern 10110010; each column's latch input, positive towards the side its bit must read
compose pattern values 0 1 0 0 1 1 0 1
foreach bit 0 1 2 3 4 5 6 7
  let side = 2 * pattern[$bit] - 1
  let input_$bit = side * (v(xread{$bit}.sense) - v(xread{$bit}.reference))
end

* lowest input over the intact bits and over the blown bits, along the whole run
let input_intact = input_0
let input_blown = input_1
foreach bit 2 3 6
  let input_intact = input_intact * (input_intact le input_$bit) + input_$bit * (input_intact gt input_$bit)
end
foreach bit 4 5 7
  let input_blown = input_blown * (input_blown le input_$bit) + input_$bit * (input_blown gt input_$bit)
end

* one read for each mode: the inputs at its strobe, and a bit wrong if its input was on the wrong side at the
* strobe or its q reads wrong at capture, three clocks later; in the first read also if its latch was not
* opposite at the strobe
let errors = 0
let read = 0
foreach mode normal blown intact
  let read = read + 1
  meas tran t_rden_$mode when v(rden) = $&half rise=$&read
  meas tran t_strobe_$mode when v(strobe) = $&half rise=$&read
  let t_strobe_now = t_strobe_{$mode}
  let t_capture = t_strobe_now + 60n
  meas tran read_intact_$mode find input_intact at=$&t_strobe_now
  meas tran read_blown_$mode find input_blown at=$&t_strobe_now
  let errors_$mode = 0
  foreach bit 0 1 2 3 4 5 6 7
    let want = pattern[$bit]
    meas tran input_at_strobe find input_$bit at=$&t_strobe_now
    meas tran q_start find v(q$bit) at=$&t_strobe_now
    meas tran q_capture find v(q$bit) at=$&t_capture
    let wrong = (input_at_strobe le 0) + ((q_capture gt half) ne want)
    if read eq 1
      let wrong = wrong + ((q_start gt half) eq want)
    end
    let errors_$mode = errors_$mode + (wrong gt 0)
  end
  let errors = errors + errors_{$mode}
end

* settling of the normal read from sleep: the last time before its strobe at which either side crosses the 20 mV
* goal, counted from rden; outside that window the lower input is held high, so a read still short of the goal at
* its strobe gives the whole gap
let input_low = input_intact * (input_intact le input_blown) + input_blown * (input_intact gt input_blown)
let window = (time gt t_rden_normal) * (time lt t_strobe_normal)
let input_window = input_low * window + (1 - window)
meas tran t_settled when input_window = 0.02 cross=last
let t_settle_ns = 1e9 * (t_settled - t_rden_normal)

let margin_intact_mv = 1000 * read_intact_normal
let margin_blown_mv = 1000 * read_blown_normal
let margin_blown_mode_mv = 1000 * read_blown_blown
let margin_intact_mode_mv = 1000 * read_intact_intact
let errors_margin_blown = errors_blown
let errors_margin_intact = errors_intact
echo "errors = $&errors"
echo "errors_normal = $&errors_normal"
echo "errors_margin_blown = $&errors_margin_blown"
echo "errors_margin_intact = $&errors_margin_intact"
echo "margin_intact_mv = $&margin_intact_mv"
echo "margin_blown_mv = $&margin_blown_mv"
echo "margin_blown_mode_mv = $&margin_blown_mode_mv"
echo "margin_intact_mode_mv = $&margin_intact_mode_mv"
echo "t_settle_ns = $&t_settle_ns"
.endc
.end
