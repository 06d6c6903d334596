snapfuse whole row: wake, program 10110010 one fuse at a time, read back through the sequencer
* KLU factors the whole macro 1.3 to 2 times faster than the default sparse solver in a run alone (design notes, bench run time)
.option klu
.include benches/rig.spice

vsrc vpp_src 0 {vpp}
vsupply vdd 0 {vdd}

* sequencer, clock and bridges
* the sequencer's own delay stands for a flop's clock to output; xspice would take 1 ns
.model seq_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/snapfuse_seq.vvp"] delay=300p
.model clock_50m d_osc cntl_array=[-1 1] freq_array=[50Meg 50Meg] duty_cycle=0.5 init_phase=0
+ rise_delay=10p fall_delay=10p
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f
+ t_rise=200p t_fall=200p

aclock 0 clk_bit clock_50m
aseq [ clk_bit rst_n_bit prog_bit read_bit zero_bit
+ wdata_bit7 wdata_bit6 wdata_bit5 wdata_bit4 wdata_bit3 wdata_bit2 wdata_bit1 wdata_bit0
+ ready_bit q_bit7 q_bit6 q_bit5 q_bit4 q_bit3 q_bit2 q_bit1 q_bit0 ]
+ [ busy_bit rdata_bit7 rdata_bit6 rdata_bit5 rdata_bit4 rdata_bit3 rdata_bit2 rdata_bit1 rdata_bit0
+ failed_bit7 failed_bit6 failed_bit5 failed_bit4 failed_bit3 failed_bit2 failed_bit1 failed_bit0
+ marginal_bit7 marginal_bit6 marginal_bit5 marginal_bit4 marginal_bit3 marginal_bit2 marginal_bit1
+ marginal_bit0 supply_error_bit
+ refused_bit pd_bit col_en_bit7 col_en_bit6 col_en_bit5 col_en_bit4 col_en_bit3 col_en_bit2 col_en_bit1
+ col_en_bit0 margin_bit1 margin_bit0 rden_bit strobe_bit ] seq_model

* requests from the soc, edges between clock rises; the macro sleeps 3 us before the request.
* Sequencer timing (Icarus run of the sequencer alone, ready before 6 us): boot read 120 to 240 ns,
* wake 3.02 to 9.02 us, four pulses and gaps to 53.02 us, verify read 53.02 to 53.14 us, and the read
* from 53.18 to 53.30 us
vrst_n rst_n 0 pwl(0 0 105n 0 105.2n {vdd})
vprog prog 0 pwl(0 0 3005n 0 3005.2n {vdd} 3025n {vdd} 3025.2n 0)
vread read 0 pwl(0 0 53165n 0 53165.2n {vdd} 53185n {vdd} 53185.2n 0)
vone one 0 {vdd}
vzero zero 0 0
arequest [ rst_n prog read one zero ] [ rst_n_bit prog_bit read_bit one_bit zero_bit ] to_logic
awdata [ one zero one one zero zero one zero ]
+ [ wdata_bit7 wdata_bit6 wdata_bit5 wdata_bit4 wdata_bit3 wdata_bit2 wdata_bit1 wdata_bit0 ] to_logic

* sequencer outputs into the rig's kit buffers
adrive [ pd_bit col_en_bit7 col_en_bit6 col_en_bit5 col_en_bit4 col_en_bit3 col_en_bit2 col_en_bit1
+ col_en_bit0 margin_bit1 margin_bit0 rden_bit strobe_bit ]
+ [ pd_in c7 c6 c5 c4 c3 c2 c1 c0 m1_in m0_in rden_in strobe_in ] to_analog

* breakpoints every 25 ps through the read after reset, the verify read and the read: Icarus cannot step
* back, and a step that ngspice rejects after the sequencer has seen a clock edge makes the cosimulation
* report a time reversal. ngspice cuts the step after a breakpoint to a tenth of the distance to the next,
* so the breakpoints are evenly spaced
vcomb_boot comb_boot 0 pulse(0 1 100n 25p 25p 25p 100p 1600)
rcomb_boot comb_boot 0 1k
vcomb comb 0 pwl(0 0 25p 1 50p 0) td=53.0u r=0
rcomb comb 0 1k

xrig vpp_src vdd 0 pd_in rden_in strobe_in c0 c1 c2 c3 c4 c5 c6 c7
+ vpp fb fz0 fz1 fz2 fz3 fz4 fz5 fz6 fz7 q0 q1 q2 q3 q4 q5 q6 q7 m0_in m1_in ready rig

aready [ ready ] [ ready_bit ] to_logic

aq [ q7 q6 q5 q4 q3 q2 q1 q0 ] [ q_bit7 q_bit6 q_bit5 q_bit4 q_bit3 q_bit2 q_bit1 q_bit0 ] to_logic
ardata [ rdata_bit7 rdata_bit6 rdata_bit5 rdata_bit4 rdata_bit3 rdata_bit2 rdata_bit1 rdata_bit0 ]
+ [ rdata7 rdata6 rdata5 rdata4 rdata3 rdata2 rdata1 rdata0 ] to_analog
afailed [ failed_bit7 failed_bit6 failed_bit5 failed_bit4 failed_bit3 failed_bit2 failed_bit1 failed_bit0 ]
+ [ failed7 failed6 failed5 failed4 failed3 failed2 failed1 failed0 ] to_analog

* fuses, intact at the worst resistance, each with a current probe
.model fuse efuse r_intact=300
vs0 fz0 f0 0
vs1 fz1 f1 0
vs2 fz2 f2 0
vs3 fz3 f3 0
vs4 fz4 f4 0
vs5 fz5 f5 0
vs6 fz6 f6 0
vs7 fz7 f7 0
nf0 f0 fb fuse
nf1 f1 fb fuse
nf2 f2 fb fuse
nf3 f3 fb fuse
nf4 f4 fb fuse
nf5 f5 fb fuse
nf6 f6 fb fuse
nf7 f7 fb fuse

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vdd vpp fb fz0 fz1 fz2 fz3 fz4 fz5 fz6 fz7 q0 q1 q2 q3 q4 q5 q6 q7 xrig.pd
+ xrig.xdut.vl xrig.xdut.xcolumn0.gate xrig.xdut.xcolumn1.gate xrig.xdut.xcolumn2.gate
+ xrig.xdut.xcolumn3.gate xrig.xdut.xcolumn4.gate xrig.xdut.xcolumn5.gate xrig.xdut.xcolumn6.gate
+ xrig.xdut.xcolumn7.gate xrig.col_en7 xrig.col_en5 xrig.col_en4 xrig.col_en1
+ i(vs0) i(vs1) i(vs2) i(vs3) i(vs4) i(vs5) i(vs6) i(vs7) i(vsrc)
+ rdata7 rdata6 rdata5 rdata4 rdata3 rdata2 rdata1 rdata0
+ failed7 failed6 failed5 failed4 failed3 failed2 failed1 failed0
.include build/stress/row_save.ctl
tran 2n 53.32u
wrdata row_waves.txt xrig.xdut.vl xrig.xdut.xcolumn7.gate fz7 q7 vpp
wrdata row_words.txt rdata7 rdata6 rdata5 rdata4 rdata3 rdata2 rdata1 rdata0
+ failed7 failed6 failed5 failed4 failed3 failed2 failed1 failed0

let last = length(time) - 1
let half = v(vdd)[last] / 2

* captured rdata against bits 0 to 7 of the pattern 10110010
compose pattern values 0 1 0 0 1 1 0 1
let errors = 0
foreach bit 0 1 2 3 4 5 6 7
  let errors = errors + ((v(rdata$bit)[last] gt half) ne pattern[$bit])
end
echo "errors = $&errors"

* programmed fuses: resistance just before each pulse ends
let rfuse = 1e9
foreach bit 7 5 4 1
  meas tran t_end_$bit when xrig.col_en$bit=$&half fall=1
  let t_before = t_end_$bit - 50n
  let across_$bit = v(fz$bit) - v(fb)
  meas tran v_end_$bit find across_$bit at=$&t_before
  meas tran i_end_$bit find i(vs$bit) at=$&t_before
  let r_now = v_end_$bit / i_end_$bit
  if r_now < rfuse
    let rfuse = r_now
  end
end
let r_blown_min_kohm = rfuse / 1e3
echo "r_blown_min_kohm = $&r_blown_min_kohm"

* unselected fuses: all the energy they took over the run
let e_worst = 0
foreach bit 6 3 2 0
  let p_$bit = (v(fz$bit) - v(fb)) * i(vs$bit)
  let e_$bit = integ(p_$bit)
  let e_now = vecmax(e_$bit)
  if e_now > e_worst
    let e_worst = e_now
  end
end
let e_unselected_nj = e_worst * 1e9
echo "e_unselected_nj = $&e_unselected_nj"

* device stress
.include build/stress/row_max.ctl
.include build/stress/report.ctl
.endc
.end
