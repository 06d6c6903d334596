bias_split: bias_offset's deck, with VPP - VA split into the forced node's error and the string ratio

* program pad, ground grid and supplies
vsrc vpp_src 0 {vpp}
lpad vpp_src pad 3n
rpad pad vpp 1
rgrid vss 0 1
vsupply vdd 0 {vdd}

* reference from the SoC
vref vref_src 0 1.2
rref vref_src vref 1k

* enable from the core domain
xen vdd 0 0 vdd vdd en sky130_fd_sc_hd__buf_2

* VREFN at the ground of the reference's source
xdut vpp vss vdd vref 0 en va vb vbp vbn_ls vr vrs bias_gen
rlink vr vrs sky130_fd_pr__res_generic_m1 w=1 l=1

* rail_reg inputs: pair gate on VA, cascode gates on VB, tail, bleed and detector gates on vbp
xload_va vpp va vpp vpp sky130_fd_pr__pfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xload_vb1 vpp vb vpp vpp sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xload_vb2 vpp vb vpp vpp sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xload_tail vpp vbp vpp vpp sky130_fd_pr__pfet_g5v0d10v5 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xload_bleed vpp vbp vpp vpp sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xload_detector vpp vbp vpp vpp sky130_fd_pr__pfet_g5v0d10v5 w=0.75 l=4 ad=0.2175 as=0.2175 pd=2.08 ps=2.08

* level_shift mirror gates on vbn_ls, one for each column
xload_ls0 vss vbn_ls vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xload_ls1 vss vbn_ls vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xload_ls2 vss vbn_ls vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xload_ls3 vss vbn_ls vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xload_ls4 vss vbn_ls vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xload_ls5 vss vbn_ls vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xload_ls6 vss vbn_ls vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xload_ls7 vss vbn_ls vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58

.control
set num_threads=1
save vpp va vr
dc vsrc 5.5 9.0 0.25
let drop = v(vpp) - v(va)
let error = 100 * abs(drop - 2.25) / 2.25
let err_pct = vecmax(error)
let last = length(drop) - 1
let drop_5v5 = drop[0]
let drop_9v0 = drop[last]
let vr_5v5 = v(vr)[0]
let vr_9v0 = v(vr)[last]
echo "err_pct = $&err_pct"
echo "drop_5v5 = $&drop_5v5"
echo "drop_9v0 = $&drop_9v0"
echo "vr_5v5 = $&vr_5v5"
echo "vr_9v0 = $&vr_9v0"

* each as its share of the drive (twice VPP - VA) at VPP 7.0 V
let middle = 6
let vpp_at = v(vpp)[middle]
let drive_forced_mv = 2000 * 15 / 8 * (v(vr)[middle] - 1.2)
let drive_string_mv = 2000 * (drop[middle] - 15 / 8 * v(vr)[middle])
let drive_mv = 2000 * (drop[middle] - 2.25)
echo "vpp_at = $&vpp_at"
echo "drive_forced_mv = $&drive_forced_mv"
echo "drive_string_mv = $&drive_string_mv"
echo "drive_mv = $&drive_mv"
.endc
.end
