model fit: read_col, the fuse resistance at which it trips in each read mode and its strobe to q delay
.include @HEADER@
.include @NETLIST@
.include @KIT@

vsrc vpp 0 {vpp}
vsupply vdd 0 {vdd}

* rden then strobe one 50 MHz clock later, through the drivers of the bench rig
vrden_in rden_in 0 pwl(0 0 20n 0 20.2n {vdd})
vstrobe_in strobe_in 0 pwl(0 0 40n 0 40.2n {vdd})
xrden rden_in 0 0 vdd vdd rden sky130_fd_sc_hd__buf_2
xstrobe strobe_in 0 0 vdd vdd strobe sky130_fd_sc_hd__buf_2
* the footer is on while awake or reading, as in the macro; the reads are made asleep
vawake awake 0 0
xfen awake rden 0 0 vdd vdd fen sky130_fd_sc_hd__or2_2
xfooter fb 0 vdd fen 0 footer
cfb fb 0 1p

* an intact and a blown fuse, and the one whose resistance is swept; the switches are off
xintact vdd 0 fz_intact rden strobe q_intact fb 0 0 read_col
xswitch_intact vpp vpp fz_intact fuse_switch
rintact fz_intact fb 300
cfz_intact fz_intact 0 150f
xblown vdd 0 fz_blown rden strobe q_blown fb 0 0 read_col
xswitch_blown vpp vpp fz_blown fuse_switch
rblown fz_blown fb 5k
cfz_blown fz_blown 0 150f
* the swept column's read mode, one-hot as the macro decodes it
vmblown mblown 0 0
vmintact mintact 0 0
xswept vdd 0 fz_swept rden strobe q_swept fb mblown mintact read_col
xswitch_swept vpp vpp fz_swept fuse_switch
rswept fz_swept fb 2.6k
cfz_swept fz_swept 0 150f

* the sequencer's input stage on q
xq_intact q_intact 0 0 vdd vdd qin_intact sky130_fd_sc_hd__buf_1
xq_blown q_blown 0 0 vdd vdd qin_blown sky130_fd_sc_hd__buf_1
xq_swept q_swept 0 0 vdd vdd qin_swept sky130_fd_sc_hd__buf_1

* each latch starts at the opposite of its bit, so both must move
.ic v(xintact.held)={vdd} v(xblown.held)=0
.nodeset v(xswept.held)=0 v(xswept.held_bar)={vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
* nodes between off devices let the default gmin steps land on false operating points, which moved the
* drive by up to 2 mV between VPP points, so more steps are taken
option gminsteps=20
save vdd strobe q_intact q_blown xswept.sense xswept.reference

* trip in the normal, blown margin and intact margin modes: rden high, strobe low, fuse resistance swept
alter vrden_in dc = @VDD@
alter vstrobe_in dc = 0
dc rswept 500 10000 100
wrdata read_trip_normal.txt v(xswept.sense) v(xswept.reference)
alter vmblown dc = @VDD@
dc rswept 500 10000 100
wrdata read_trip_blown.txt v(xswept.sense) v(xswept.reference)
alter vmblown dc = 0
alter vmintact dc = @VDD@
dc rswept 500 10000 100
wrdata read_trip_intact.txt v(xswept.sense) v(xswept.reference)
alter vmintact dc = 0

* delay from the strobe to q, last crossing of half VDD
tran 20p 100n
wrdata read_wave.txt v(strobe) v(q_intact) v(q_blown)
echo "deck done"
.endc
.end
