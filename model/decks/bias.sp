model fit: bias_gen alone, VPP - VA over VPP and temperature
.include @HEADER@
.include @NETLIST@
.include @KIT@

* pad, ground grid and supplies as in the bias_offset bench
vsrc vpp_src 0 {vpp}
lpad vpp_src pad 3n
rpad pad vpp 1
rgrid vss 0 1
vsupply vdd 0 {vdd}
vref vref_src 0 1.2
rref vref_src vref 1k
xen vdd 0 0 vdd vdd en sky130_fd_sc_hd__buf_2

* VREFN at the ground of the reference's source
xdut vpp vss vdd vref 0 en va vb vbp vbn_ls vr vrs bias_gen
rlink vr vrs sky130_fd_pr__res_generic_m1 w=1 l=1

* rail_reg and level_shift gates
xload_va vpp va vpp vpp sky130_fd_pr__pfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xload_vb1 vpp vb vpp vpp sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xload_vb2 vpp vb vpp vpp sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xload_tail vpp vbp vpp vpp sky130_fd_pr__pfet_g5v0d10v5 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xload_bleed vpp vbp vpp vpp sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xload_detector vpp vbp vpp vpp sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=4 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
xload_ls vss vbn_ls vss vss sky130_fd_pr__nfet_g5v0d10v5 w=160 l=2 ad=46.4 as=46.4 pd=324.64 ps=324.64

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
* nodes between off devices let the default gmin steps land on false operating points, which moved the
* drive by up to 2 mV between VPP points, so more steps are taken
option gminsteps=20
save vpp va
foreach celsius -40 27 125
  option temp=$celsius
  dc vsrc 5.5 9.0 0.25
  wrdata bias_{$celsius}.txt v(vpp) v(va)
end
echo "deck done"
.endc
.end
