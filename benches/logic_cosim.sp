sequencer through d_cosim: one fuse bit programmed, a tied pattern read back

.param vdd=1.8
vvdd VDD 0 {vdd}
vvss VSS 0 0

* sequencer, clock and bridges
* the sequencer's own delay stands for a flop's clock to output; xspice would take 1 ns
.model seq_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/snapfuse_seq.vvp"] delay=300p
.model clock_50m d_osc cntl_array=[-1 1] freq_array=[50Meg 50Meg] duty_cycle=0.5 init_phase=0
+ rise_delay=10p fall_delay=10p
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f
+ t_rise=200p t_fall=200p

aclock 0 clk_bit clock_50m
aseq [ clk_bit rst_n_bit prog_bit read_bit
+ wdata_bit7 wdata_bit6 wdata_bit5 wdata_bit4 wdata_bit3 wdata_bit2 wdata_bit1 wdata_bit0
+ q_bit7 q_bit6 q_bit5 q_bit4 q_bit3 q_bit2 q_bit1 q_bit0 ]
+ [ busy_bit rdata_bit7 rdata_bit6 rdata_bit5 rdata_bit4 rdata_bit3 rdata_bit2 rdata_bit1 rdata_bit0
+ refused_bit pd_bit col_en_bit7 col_en_bit6 col_en_bit5 col_en_bit4 col_en_bit3 col_en_bit2 col_en_bit1
+ col_en_bit0 rden_bit strobe_bit ] seq_model

* requests from the soc, edges between clock rises
vrst_n rst_n 0 pwl(0 0 105n 0 105.2n {vdd})
vprog prog 0 pwl(0 0 205n 0 205.2n {vdd} 225n {vdd} 225.2n 0)
vread read 0 pwl(0 0 17405n 0 17405.2n {vdd} 17425n {vdd} 17425.2n 0)
vone one 0 {vdd}
vzero zero 0 0
arequest [ rst_n prog read one zero ] [ rst_n_bit prog_bit read_bit one_bit zero_bit ] to_logic
awdata [ zero zero zero zero zero one zero zero ]
+ [ wdata_bit7 wdata_bit6 wdata_bit5 wdata_bit4 wdata_bit3 wdata_bit2 wdata_bit1 wdata_bit0 ] to_logic

* outputs toward the macro through kit buffers
adrive [ pd_bit col_en_bit7 col_en_bit6 col_en_bit5 col_en_bit4 col_en_bit3 col_en_bit2 col_en_bit1
+ col_en_bit0 rden_bit strobe_bit ]
+ [ pd_in col_en_in7 col_en_in6 col_en_in5 col_en_in4 col_en_in3 col_en_in2 col_en_in1
+ col_en_in0 rden_in strobe_in ] to_analog
xpd pd_in VSS VSS VDD VDD pd sky130_fd_sc_hd__buf_2
xcol_en7 col_en_in7 VSS VSS VDD VDD col_en7 sky130_fd_sc_hd__buf_2
xcol_en6 col_en_in6 VSS VSS VDD VDD col_en6 sky130_fd_sc_hd__buf_2
xcol_en5 col_en_in5 VSS VSS VDD VDD col_en5 sky130_fd_sc_hd__buf_2
xcol_en4 col_en_in4 VSS VSS VDD VDD col_en4 sky130_fd_sc_hd__buf_2
xcol_en3 col_en_in3 VSS VSS VDD VDD col_en3 sky130_fd_sc_hd__buf_2
xcol_en2 col_en_in2 VSS VSS VDD VDD col_en2 sky130_fd_sc_hd__buf_2
xcol_en1 col_en_in1 VSS VSS VDD VDD col_en1 sky130_fd_sc_hd__buf_2
xcol_en0 col_en_in0 VSS VSS VDD VDD col_en0 sky130_fd_sc_hd__buf_2
xrden rden_in VSS VSS VDD VDD rden sky130_fd_sc_hd__buf_2
xstrobe strobe_in VSS VSS VDD VDD strobe sky130_fd_sc_hd__buf_2

* macro inputs, estimated: one gate for pd and each col_en, eight columns on rden and strobe
cpd pd VSS 10f
ccol_en7 col_en7 VSS 10f
ccol_en6 col_en6 VSS 10f
ccol_en5 col_en5 VSS 10f
ccol_en4 col_en4 VSS 10f
ccol_en3 col_en3 VSS 10f
ccol_en2 col_en2 VSS 10f
ccol_en1 col_en1 VSS 10f
ccol_en0 col_en0 VSS 10f
crden rden VSS 80f
cstrobe strobe VSS 80f

* q tied to 10110010 through buffers, loaded by the capture flops
xq7 VDD VSS VSS VDD VDD q7 sky130_fd_sc_hd__buf_2
xq6 VSS VSS VSS VDD VDD q6 sky130_fd_sc_hd__buf_2
xq5 VDD VSS VSS VDD VDD q5 sky130_fd_sc_hd__buf_2
xq4 VDD VSS VSS VDD VDD q4 sky130_fd_sc_hd__buf_2
xq3 VSS VSS VSS VDD VDD q3 sky130_fd_sc_hd__buf_2
xq2 VSS VSS VSS VDD VDD q2 sky130_fd_sc_hd__buf_2
xq1 VDD VSS VSS VDD VDD q1 sky130_fd_sc_hd__buf_2
xq0 VSS VSS VSS VDD VDD q0 sky130_fd_sc_hd__buf_2
cq7 q7 VSS 2f
cq6 q6 VSS 2f
cq5 q5 VSS 2f
cq4 q4 VSS 2f
cq3 q3 VSS 2f
cq2 q2 VSS 2f
cq1 q1 VSS 2f
cq0 q0 VSS 2f
aq [ q7 q6 q5 q4 q3 q2 q1 q0 ] [ q_bit7 q_bit6 q_bit5 q_bit4 q_bit3 q_bit2 q_bit1 q_bit0 ] to_logic

* rdata seen from the soc
ardata [ rdata_bit7 rdata_bit6 rdata_bit5 rdata_bit4 rdata_bit3 rdata_bit2 rdata_bit1 rdata_bit0 ]
+ [ rdata7 rdata6 rdata5 rdata4 rdata3 rdata2 rdata1 rdata0 ] to_analog

.control
save VDD pd col_en7 col_en6 col_en5 col_en4 col_en3 col_en2 col_en1 col_en0 rden strobe
+ rdata7 rdata6 rdata5 rdata4 rdata3 rdata2 rdata1 rdata0
tran 2n 17.6u

let last = length(time) - 1
let half = v(VDD)[last] / 2
let errors = (v(rdata7)[last] lt half) + (v(rdata6)[last] gt half) + (v(rdata5)[last] lt half)
+ + (v(rdata4)[last] lt half) + (v(rdata3)[last] gt half) + (v(rdata2)[last] gt half)
+ + (v(rdata1)[last] lt half) + (v(rdata0)[last] gt half)
echo "errors = $&errors"

* wake, pulse and gap from the buffered levels
let pulse = v(col_en2) gt half
let awake = v(pd) lt half
let started = integ(pulse) gt 0
let wake_us = integ(awake * (1 - started))[last] * 1e6
let pulse_us = integ(pulse)[last] * 1e6
let gap_us = integ(awake)[last] * 1e6 - wake_us - pulse_us
let others = v(col_en7) + v(col_en6) + v(col_en5) + v(col_en4) + v(col_en3) + v(col_en1) + v(col_en0)
let others_high = vecmax(others) gt half
echo "wake_us = $&wake_us"
echo "pulse_us = $&pulse_us"
echo "gap_us = $&gap_us"
echo "others_high = $&others_high"
.endc
.end
