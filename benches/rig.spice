* test rig around the macro: pad, reference, logic drivers and output loads

.include spice/snapfuse.spice

.subckt rig vpp_src vdd vss pd_in rden_in strobe_in
+ c0 c1 c2 c3 c4 c5 c6 c7
+ VPP FB FZ0 FZ1 FZ2 FZ3 FZ4 FZ5 FZ6 FZ7
+ q0 q1 q2 q3 q4 q5 q6 q7 m0_in m1_in ready

* program pad: bond wire and pad resistance
lpad vpp_src pad 3n
rpad pad VPP 1

* reference from the SoC
vref vref_src vss 1.2
rref vref_src VREF 1k

* logic drivers
xpd pd_in vss vss vdd vdd pd sky130_fd_sc_hd__buf_2
xrden rden_in vss vss vdd vdd rden sky130_fd_sc_hd__buf_2
xstrobe strobe_in vss vss vdd vdd strobe sky130_fd_sc_hd__buf_2
xc0 c0 vss vss vdd vdd col_en0 sky130_fd_sc_hd__buf_2
xc1 c1 vss vss vdd vdd col_en1 sky130_fd_sc_hd__buf_2
xc2 c2 vss vss vdd vdd col_en2 sky130_fd_sc_hd__buf_2
xc3 c3 vss vss vdd vdd col_en3 sky130_fd_sc_hd__buf_2
xc4 c4 vss vss vdd vdd col_en4 sky130_fd_sc_hd__buf_2
xc5 c5 vss vss vdd vdd col_en5 sky130_fd_sc_hd__buf_2
xc6 c6 vss vss vdd vdd col_en6 sky130_fd_sc_hd__buf_2
xc7 c7 vss vss vdd vdd col_en7 sky130_fd_sc_hd__buf_2
xm0 m0_in vss vss vdd vdd margin0 sky130_fd_sc_hd__buf_2
xm1 m1_in vss vss vdd vdd margin1 sky130_fd_sc_hd__buf_2

* ground grid: the core ground and the program current's own return, 1 ohm each from a grid they share;
* the shared grid is 0 ohm (ngspice makes it 1e-12 ohm) unless a bench alters it
rgrid_shared vss gnd_shared 0
rgrid gnd_shared gnd_core 1
rgrid_program gnd_shared gnd_program 1
* the reference's return, at the board ground where VREF's source sits, ahead of the shared grid
rgrid_reference vss gnd_reference 1

xdut VPP vdd gnd_core gnd_program VREF gnd_reference pd rden strobe margin0 margin1
+ col_en0 col_en1 col_en2 col_en3 col_en4 col_en5 col_en6 col_en7
+ FB FZ0 FZ1 FZ2 FZ3 FZ4 FZ5 FZ6 FZ7
+ q0 q1 q2 q3 q4 q5 q6 q7 ready snapfuse

* output loads: the sequencer's input stage
xq0 q0 vss vss vdd vdd qin0 sky130_fd_sc_hd__buf_1
xq1 q1 vss vss vdd vdd qin1 sky130_fd_sc_hd__buf_1
xq2 q2 vss vss vdd vdd qin2 sky130_fd_sc_hd__buf_1
xq3 q3 vss vss vdd vdd qin3 sky130_fd_sc_hd__buf_1
xq4 q4 vss vss vdd vdd qin4 sky130_fd_sc_hd__buf_1
xq5 q5 vss vss vdd vdd qin5 sky130_fd_sc_hd__buf_1
xq6 q6 vss vss vdd vdd qin6 sky130_fd_sc_hd__buf_1
xq7 q7 vss vss vdd vdd qin7 sky130_fd_sc_hd__buf_1
xready ready vss vss vdd vdd readyin sky130_fd_sc_hd__buf_1
.ends rig
