read_trip: fuse resistance at which a read column's sense equals its reference, rden high
vsrc vpp 0 {vpp}
vsupply vdd 0 {vdd}

* asleep read: rden and the footer enable through the rig's drivers, strobe low
vrden_in rden_in 0 {vdd}
vstrobe_in strobe_in 0 0
xrden rden_in gnd_core gnd_core vdd vdd rden sky130_fd_sc_hd__buf_2
xstrobe strobe_in gnd_core gnd_core vdd vdd strobe sky130_fd_sc_hd__buf_2
xfen gnd_core rden gnd_core gnd_core vdd vdd fen sky130_fd_sc_hd__or2_2

* ground grid as in the rig
rgrid 0 gnd_core 1
rgrid_program 0 gnd_program 1

* one column's read path with its switch off, the shared footer and the swept fuse
xswitch vpp vpp fz fuse_switch
xread vdd gnd_core fz rden strobe q fb read_col
xfooter fb gnd_core vdd fen gnd_program footer
rfuse fz fb 1k
xload q gnd_core gnd_core vdd vdd q_in sky130_fd_sc_hd__buf_1

.control
set num_threads=1
save xread.sense xread.reference
dc rfuse 100 8000 20
let difference = v(xread.sense) - v(xread.reference)
meas dc trip_ohm when difference=0 cross=1
.endc
.end
