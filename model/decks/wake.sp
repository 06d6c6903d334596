model fit: wake of bias_gen and rail_reg after pd falls
.include @HEADER@
.include @NETLIST@
.include @KIT@

vsrc vpp_src 0 {vpp}
lpad vpp_src pad 3n
rpad pad vpp 1
vsupply vdd 0 {vdd}
vref vref_src 0 1.2
rref vref_src vref 1k

* pd falls at 1 us through the macro's own inverter
vpd pd 0 pwl(0 {vdd} 1u {vdd} 1.0002u 0)
xawake pd 0 0 vdd vdd en sky130_fd_sc_hd__inv_2

xbias vpp 0 vdd vref 0 en va vb vbp vbn_ls vr vrs bias_gen
rbias_link vr vrs sky130_fd_pr__res_generic_m1 w=1 l=1
xrail vpp 0 vdd en va vb vbp vl ao sg rail_reg
rrail_link ao sg sky130_fd_pr__res_generic_m1 w=1 l=1
xclamp vl 0 en vl_clamp

* idle columns: buffers and switches on VL, level shifter mirrors on vbn_ls
xbuffer0 vpp vl vpp gate0 dt_buffer
xswitch0 vpp gate0 fz0 fuse_switch
rfuse0 fz0 0 200
xbuffer1 vpp vl vpp gate1 dt_buffer
xswitch1 vpp gate1 fz1 fuse_switch
rfuse1 fz1 0 200
xbuffer2 vpp vl vpp gate2 dt_buffer
xswitch2 vpp gate2 fz2 fuse_switch
rfuse2 fz2 0 200
xbuffer3 vpp vl vpp gate3 dt_buffer
xswitch3 vpp gate3 fz3 fuse_switch
rfuse3 fz3 0 200
xbuffer4 vpp vl vpp gate4 dt_buffer
xswitch4 vpp gate4 fz4 fuse_switch
rfuse4 fz4 0 200
xbuffer5 vpp vl vpp gate5 dt_buffer
xswitch5 vpp gate5 fz5 fuse_switch
rfuse5 fz5 0 200
xbuffer6 vpp vl vpp gate6 dt_buffer
xswitch6 vpp gate6 fz6 fuse_switch
rfuse6 fz6 0 200
xbuffer7 vpp vl vpp gate7 dt_buffer
xswitch7 vpp gate7 fz7 fuse_switch
rfuse7 fz7 0 200
xload_ls 0 vbn_ls 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=160 l=2 ad=46.4 as=46.4 pd=324.64 ps=324.64

* the row's wire loads, estimated as in the macro
cvl vl vpp 400f
cva va vpp 200f
cvb vb vpp 200f
cvbp vbp vpp 300f
cvbn vbn_ls 0 500f
cen en 0 100f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
save vpp vl
tran 10n 16u 0 20n
wrdata wake.txt v(vpp) v(vl)
echo "deck done"
.endc
.end
