read_trip: fuse resistance at which a read column's sense equals its reference, rden high, in each read mode
* KLU factors the whole macro 1.3 to 2 times faster than the default sparse solver in a run alone (design notes, bench run time)
.option klu
.include spice/footer_enable.spice

vsrc vpp 0 {vpp}
vsupply vdd 0 {vdd}

* asleep read: rden and the footer enable through the rig's drivers, strobe low
vrden_in rden_in 0 {vdd}
vstrobe_in strobe_in 0 0
* read mode, decoded one-hot as in the macro
vmblown mblown 0 0
vmintact mintact 0 0
xrden rden_in gnd_core gnd_core vdd vdd rden sky130_fd_sc_hd__buf_2
xstrobe strobe_in gnd_core gnd_core vdd vdd strobe sky130_fd_sc_hd__buf_2
xfen gnd_core rden gnd_core vdd fen footer_enable

* ground grid as in the rig
rgrid 0 gnd_core 1
rgrid_program 0 gnd_program 1

* one column's read path with its switch off, the shared footer and the swept fuse
xswitch vpp vpp fz fuse_switch
xread vdd gnd_core fz rden strobe q fb mblown mintact read_col
xfooter fb gnd_core vdd fen gnd_program footer
rfuse fz fb 1k
xload q gnd_core gnd_core vdd vdd q_in sky130_fd_sc_hd__buf_1

.control
set num_threads=1
save xread.sense xread.reference
let vmode = @vsupply[dc]

* normal, blown margin and intact margin taps, each swept around its trip
dc rfuse 1000 5000 25
let difference = v(xread.sense) - v(xread.reference)
meas dc trip_ohm when difference=0 cross=1
set trip_normal = "$&trip_ohm"
alter vmblown dc = $&vmode
dc rfuse 2000 6000 25
let difference = v(xread.sense) - v(xread.reference)
meas dc trip_blown_ohm when difference=0 cross=1
set trip_blown = "$&trip_blown_ohm"
alter vmblown dc = 0
alter vmintact dc = $&vmode
dc rfuse 500 4000 25
let difference = v(xread.sense) - v(xread.reference)
meas dc trip_intact_ohm when difference=0 cross=1

let ratio_blown = $trip_blown / $trip_normal
let ratio_intact = trip_intact_ohm / $trip_normal
echo "ratio_blown = $&ratio_blown"
echo "ratio_intact = $&ratio_intact"
.endc
.end
