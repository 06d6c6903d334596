* snapfuse: bias, floating rail, footer and eight fuse columns

.include spice/column.spice
.include spice/footer_enable.spice
.include spice/enable_gate.spice

.subckt snapfuse VPP VDD VSS PGND VREF VREFN pd rden strobe margin0 margin1
+ col_en0 col_en1 col_en2 col_en3 col_en4 col_en5 col_en6 col_en7
+ FB FZ0 FZ1 FZ2 FZ3 FZ4 FZ5 FZ6 FZ7
+ q0 q1 q2 q3 q4 q5 q6 q7 ready

* enables, VDD domain
* en waits for a valid VDD, so a VDD return wakes the macro as a pd release does
xpower_on VDD VSS pd en awake_late power_on
* the footer opens after the switches have turned off, so a brownout mid-pulse leaves FB near VSS
xfooter_enable awake_late rden VSS VDD fen footer_enable
* read mode, one-hot: 01 blown margin, 10 intact margin, 00 and 11 normal
xmargin_blown margin1 margin0 VSS VSS VDD VDD mblown sky130_fd_sc_hd__and2b_1
xmargin_intact margin0 margin1 VSS VSS VDD VDD mintact sky130_fd_sc_hd__and2b_1
* ready: the drive measured against a copy of I0, made from vr, in a string of its own
xready VPP VSS VDD en vbp vbn_ls VL ready vr VREFN ready_det

xbias VPP VSS VDD VREF VREFN en va vb vbp vbn_ls vr vrs bias_gen
* bias loop probe point
rbias_link vr vrs sky130_fd_pr__res_generic_m1 w=1 l=1
xrail VPP VSS VDD en va vb vbp VL ao sg rail_reg
* rail loop probe point, between the amplifier's drains and the sink gate node
rrail_link ao sg sky130_fd_pr__res_generic_m1 w=1 l=1
xfooter FB VSS VDD fen PGND footer
xclamp VL VSS en vl_clamp

xcolumn0 VPP VDD VSS VL vbn_ls col_en0 ready rden strobe mblown mintact FZ0 FB q0 column
xcolumn1 VPP VDD VSS VL vbn_ls col_en1 ready rden strobe mblown mintact FZ1 FB q1 column
xcolumn2 VPP VDD VSS VL vbn_ls col_en2 ready rden strobe mblown mintact FZ2 FB q2 column
xcolumn3 VPP VDD VSS VL vbn_ls col_en3 ready rden strobe mblown mintact FZ3 FB q3 column
xcolumn4 VPP VDD VSS VL vbn_ls col_en4 ready rden strobe mblown mintact FZ4 FB q4 column
xcolumn5 VPP VDD VSS VL vbn_ls col_en5 ready rden strobe mblown mintact FZ5 FB q5 column
xcolumn6 VPP VDD VSS VL vbn_ls col_en6 ready rden strobe mblown mintact FZ6 FB q6 column
xcolumn7 VPP VDD VSS VL vbn_ls col_en7 ready rden strobe mblown mintact FZ7 FB q7 column

* wire loads along the row, estimated
* VPP-referenced lines run between VPP shields, so a fast VPP ramp finds no
* ground capacitance to charge through the string
cvl VL VPP 400f
cfb FB VSS 1p
cva va VPP 200f
cvb vb VPP 200f
cvbp vbp VPP 300f
cvbn vbn_ls VSS 500f
cen en VSS 100f
cfen fen VSS 50f
.ends snapfuse
