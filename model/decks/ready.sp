model fit: ready_det, the drive at which ready sets and clears and its filter times, over VPP
.include @HEADER@
.include @NETLIST@
.include @KIT@

vsrc vpp 0 {vpp}
vsupply vdd 0 {vdd}
vref vref_src 0 1.2
rref vref_src vref 1k

* awake from the start, en through a kit buffer
xen vdd 0 0 vdd vdd en sky130_fd_sc_hd__buf_2
xbias vpp 0 vdd vref 0 en va vb vbp vbn_ls vr vrs bias_gen
rbias_link vr vrs sky130_fd_pr__res_generic_m1 w=1 l=1

* rail_reg and level_shift gates on the bias lines
xload_va vpp va vpp vpp sky130_fd_pr__pfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xload_vb1 vpp vb vpp vpp sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xload_vb2 vpp vb vpp vpp sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xload_tail vpp vbp vpp vpp sky130_fd_pr__pfet_g5v0d10v5 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xload_bleed vpp vbp vpp vpp sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xload_ls 0 vbn_ls 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=160 l=2 ad=46.4 as=46.4 pd=324.64 ps=324.64

* VL held below VPP by the drive's slow trapezoids
vdrive vpp vl pwl(@DRIVE@)
xdut vpp 0 vdd en vbp vbn_ls vl ready vr 0 ready_det

* the row's wire loads, estimated as in the macro, and the eight column gates and the rig's buffer on ready
cvbp vbp vpp 300f
cvbn vbn_ls 0 500f
cen en 0 100f
cready ready 0 20f
xready ready 0 0 vdd vdd ready_in sky130_fd_sc_hd__buf_1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
* gear: with the trapezoidal rule at this 20 ns step the output rang from step to step after an edge, crossed
* mid-supply three times on one ramp at ss_hot, 9 V, and set 26 mV late; gear at 20 ns meets both methods at 2 ns
* within 1 mV (design notes)
option method=gear
save vpp vl ready
foreach supply @VPPS@
  alter vsrc dc = $supply
  tran 10n @STOP@ 0 20n
  wrdata ready_{$supply}.txt v(vpp) v(vl) v(ready)
end
echo "deck done"
.endc
.end
