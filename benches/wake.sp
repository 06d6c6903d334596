wake: drive after power-down release from a long sleep

* VPP ramps while asleep, so VL floats up to VPP; pd released at 80 us
vsupply vpp_src 0 pwl(0 0 2u 0 22u {vpp})
rvpp vpp_src vpp_r 1
lvpp vpp_r VPP 3n
vdd VDD 0 pwl(0 0 1u {vdd})
vref vref_src 0 pwl(0 0 1u 1.2)
rref vref_src VREF 1k
vpd pd_src 0 pwl(0 0 1u {vdd} 80u {vdd} 80.001u 0 85u 0)
xpdbuf pd_src 0 0 VDD VDD pd sky130_fd_sc_hd__buf_2
xawake pd 0 0 VDD VDD en sky130_fd_sc_hd__inv_2

xbias VPP 0 VDD VREF en va vb vbp vbn_ls bias_gen
xrail VPP 0 VDD en va vb vbp VL rail_reg

* stand-in for the eight columns and the row wiring: buffer pull-down gates and sources on VL,
* level shifter mirror gates on vbn_ls, wire on the bias lines
cvl VL 0 400f
cbuffers VL VPP 160f
cls vbn_ls 0 1.2p
cva va 0 200f
cvb vb 0 200f
cvbp vbp 0 300f

.control
tran 10n 100u uic

* drive 5 us after release (a pwl corner puts a time point there) and at the end
let vdrv = v(VPP) - v(VL)
let final = vdrv[length(time) - 1]
let after5 = vecmax(vdrv * (abs(time - 85u) lt 1n))
let settle_err_pct = 100 * abs(after5 - final) / final
let vdrv_peak = vecmax(vdrv * (time gt 80u))
let vdrv_final = final

* worst vgs and vds over the thick-oxide devices of both blocks
let vgs_env = 0 * time
let vds_env = 0 * time
let vgs_env = (vgs_env + abs(v(en) - v(VDD)) + abs(vgs_env - abs(v(en) - v(VDD)))) / 2
let vds_env = (vds_env + abs(v(xbias.enb) - v(VDD)) + abs(vds_env - abs(v(xbias.enb) - v(VDD)))) / 2
let vgs_env = (vgs_env + abs(v(en) - 0) + abs(vgs_env - abs(v(en) - 0))) / 2
let vds_env = (vds_env + abs(v(xbias.enb) - 0) + abs(vds_env - abs(v(xbias.enb) - 0))) / 2
let vgs_env = (vgs_env + abs(v(vbp) - v(VPP)) + abs(vgs_env - abs(v(vbp) - v(VPP)))) / 2
let vds_env = (vds_env + abs(v(xbias.tail) - v(VPP)) + abs(vds_env - abs(v(xbias.tail) - v(VPP)))) / 2
let vgs_env = (vgs_env + abs(v(VREF) - v(xbias.tail)) + abs(vgs_env - abs(v(VREF) - v(xbias.tail)))) / 2
let vds_env = (vds_env + abs(v(xbias.om) - v(xbias.tail)) + abs(vds_env - abs(v(xbias.om) - v(xbias.tail)))) / 2
let vgs_env = (vgs_env + abs(v(xbias.vrs) - v(xbias.tail)) + abs(vgs_env - abs(v(xbias.vrs) - v(xbias.tail)))) / 2
let vds_env = (vds_env + abs(v(xbias.go) - v(xbias.tail)) + abs(vds_env - abs(v(xbias.go) - v(xbias.tail)))) / 2
let vgs_env = (vgs_env + abs(v(xbias.om) - v(xbias.om1)) + abs(vgs_env - abs(v(xbias.om) - v(xbias.om1)))) / 2
let vds_env = (vds_env + abs(v(xbias.om) - v(xbias.om1)) + abs(vds_env - abs(v(xbias.om) - v(xbias.om1)))) / 2
let vgs_env = (vgs_env + abs(v(xbias.om1) - 0) + abs(vgs_env - abs(v(xbias.om1) - 0))) / 2
let vds_env = (vds_env + abs(v(xbias.om1) - 0) + abs(vds_env - abs(v(xbias.om1) - 0))) / 2
let vgs_env = (vgs_env + abs(v(xbias.om) - v(xbias.ob)) + abs(vgs_env - abs(v(xbias.om) - v(xbias.ob)))) / 2
let vds_env = (vds_env + abs(v(xbias.go) - v(xbias.ob)) + abs(vds_env - abs(v(xbias.go) - v(xbias.ob)))) / 2
let vgs_env = (vgs_env + abs(v(xbias.om1) - 0) + abs(vgs_env - abs(v(xbias.om1) - 0))) / 2
let vds_env = (vds_env + abs(v(xbias.ob) - 0) + abs(vds_env - abs(v(xbias.ob) - 0))) / 2
let vgs_env = (vgs_env + abs(v(xbias.enb) - 0) + abs(vgs_env - abs(v(xbias.enb) - 0))) / 2
let vds_env = (vds_env + abs(v(xbias.go) - 0) + abs(vds_env - abs(v(xbias.go) - 0))) / 2
let vgs_env = (vgs_env + abs(v(xbias.go) - v(xbias.vr)) + abs(vgs_env - abs(v(xbias.go) - v(xbias.vr)))) / 2
let vds_env = (vds_env + abs(v(xbias.x) - v(xbias.vr)) + abs(vds_env - abs(v(xbias.x) - v(xbias.vr)))) / 2
let vgs_env = (vgs_env + abs(v(xbias.g2) - v(xbias.x)) + abs(vgs_env - abs(v(xbias.g2) - v(xbias.x)))) / 2
let vds_env = (vds_env + abs(v(vb) - v(xbias.x)) + abs(vds_env - abs(v(vb) - v(xbias.x)))) / 2
let vgs_env = (vgs_env + abs(v(en) - 0) + abs(vgs_env - abs(v(en) - 0))) / 2
let vds_env = (vds_env + abs(v(xbias.dcut) - 0) + abs(vds_env - abs(v(xbias.dcut) - 0))) / 2
let vgs_env = (vgs_env + abs(v(vbp) - v(VPP)) + abs(vgs_env - abs(v(vbp) - v(VPP)))) / 2
let vds_env = (vds_env + abs(v(vbp) - v(VPP)) + abs(vds_env - abs(v(vbp) - v(VPP)))) / 2
let vgs_env = (vgs_env + abs(v(xbias.g3) - v(xbias.xr3)) + abs(vgs_env - abs(v(xbias.g3) - v(xbias.xr3)))) / 2
let vds_env = (vds_env + abs(v(vbp) - v(xbias.xr3)) + abs(vds_env - abs(v(vbp) - v(xbias.xr3)))) / 2
let vgs_env = (vgs_env + abs(v(xbias.g2) - v(xbias.xr)) + abs(vgs_env - abs(v(xbias.g2) - v(xbias.xr)))) / 2
let vds_env = (vds_env + abs(v(xbias.xr3) - v(xbias.xr)) + abs(vds_env - abs(v(xbias.xr3) - v(xbias.xr)))) / 2
let vgs_env = (vgs_env + abs(v(xbias.go) - v(xbias.vrr)) + abs(vgs_env - abs(v(xbias.go) - v(xbias.vrr)))) / 2
let vds_env = (vds_env + abs(v(xbias.xr) - v(xbias.vrr)) + abs(vds_env - abs(v(xbias.xr) - v(xbias.vrr)))) / 2
let vgs_env = (vgs_env + abs(v(en) - 0) + abs(vgs_env - abs(v(en) - 0))) / 2
let vds_env = (vds_env + abs(v(xbias.rcut) - 0) + abs(vds_env - abs(v(xbias.rcut) - 0))) / 2
let vgs_env = (vgs_env + abs(v(vbp) - v(VPP)) + abs(vgs_env - abs(v(vbp) - v(VPP)))) / 2
let vds_env = (vds_env + abs(v(vbn_ls) - v(VPP)) + abs(vds_env - abs(v(vbn_ls) - v(VPP)))) / 2
let vgs_env = (vgs_env + abs(v(vbn_ls) - 0) + abs(vgs_env - abs(v(vbn_ls) - 0))) / 2
let vds_env = (vds_env + abs(v(vbn_ls) - 0) + abs(vds_env - abs(v(vbn_ls) - 0))) / 2
let vgs_env = (vgs_env + abs(0 - v(VDD)) + abs(vgs_env - abs(0 - v(VDD)))) / 2
let vds_env = (vds_env + abs(v(xbias.sdet) - v(VDD)) + abs(vds_env - abs(v(xbias.sdet) - v(VDD)))) / 2
let vgs_env = (vgs_env + abs(v(xbias.vr) - 0) + abs(vgs_env - abs(v(xbias.vr) - 0))) / 2
let vds_env = (vds_env + abs(v(xbias.sdet) - 0) + abs(vds_env - abs(v(xbias.sdet) - 0))) / 2
let vgs_env = (vgs_env + abs(v(xbias.sdet) - v(xbias.scut)) + abs(vgs_env - abs(v(xbias.sdet) - v(xbias.scut)))) / 2
let vds_env = (vds_env + abs(v(vbp) - v(xbias.scut)) + abs(vds_env - abs(v(vbp) - v(xbias.scut)))) / 2
let vgs_env = (vgs_env + abs(v(en) - 0) + abs(vgs_env - abs(v(en) - 0))) / 2
let vds_env = (vds_env + abs(v(xbias.scut) - 0) + abs(vds_env - abs(v(xbias.scut) - 0))) / 2
let vgs_env = (vgs_env + abs(v(vbp) - v(VPP)) + abs(vgs_env - abs(v(vbp) - v(VPP)))) / 2
let vds_env = (vds_env + abs(v(xrail.tail) - v(VPP)) + abs(vds_env - abs(v(xrail.tail) - v(VPP)))) / 2
let vgs_env = (vgs_env + abs(v(va) - v(xrail.tail)) + abs(vgs_env - abs(v(va) - v(xrail.tail)))) / 2
let vds_env = (vds_env + abs(v(xrail.ca) - v(xrail.tail)) + abs(vds_env - abs(v(xrail.ca) - v(xrail.tail)))) / 2
let vgs_env = (vgs_env + abs(v(xrail.vcs) - v(xrail.tail)) + abs(vgs_env - abs(v(xrail.vcs) - v(xrail.tail)))) / 2
let vds_env = (vds_env + abs(v(xrail.cc) - v(xrail.tail)) + abs(vds_env - abs(v(xrail.cc) - v(xrail.tail)))) / 2
let vgs_env = (vgs_env + abs(v(vb) - v(xrail.ca)) + abs(vgs_env - abs(v(vb) - v(xrail.ca)))) / 2
let vds_env = (vds_env + abs(v(xrail.sg) - v(xrail.ca)) + abs(vds_env - abs(v(xrail.sg) - v(xrail.ca)))) / 2
let vgs_env = (vgs_env + abs(v(vb) - v(xrail.cc)) + abs(vgs_env - abs(v(vb) - v(xrail.cc)))) / 2
let vds_env = (vds_env + abs(v(xrail.rm) - v(xrail.cc)) + abs(vds_env - abs(v(xrail.rm) - v(xrail.cc)))) / 2
let vgs_env = (vgs_env + abs(v(xrail.rm) - 0) + abs(vgs_env - abs(v(xrail.rm) - 0))) / 2
let vds_env = (vds_env + abs(v(xrail.rm) - 0) + abs(vds_env - abs(v(xrail.rm) - 0))) / 2
let vgs_env = (vgs_env + abs(v(xrail.rm) - 0) + abs(vgs_env - abs(v(xrail.rm) - 0))) / 2
let vds_env = (vds_env + abs(v(xrail.sg) - 0) + abs(vds_env - abs(v(xrail.sg) - 0))) / 2
let vgs_env = (vgs_env + abs(v(xrail.sg) - v(xrail.ssrc)) + abs(vgs_env - abs(v(xrail.sg) - v(xrail.ssrc)))) / 2
let vds_env = (vds_env + abs(v(VL) - v(xrail.ssrc)) + abs(vds_env - abs(v(VL) - v(xrail.ssrc)))) / 2
let vgs_env = (vgs_env + abs(v(en) - 0) + abs(vgs_env - abs(v(en) - 0))) / 2
let vds_env = (vds_env + abs(v(xrail.ssrc) - 0) + abs(vds_env - abs(v(xrail.ssrc) - 0))) / 2
let vgs_env = (vgs_env + abs(v(xrail.sg) - v(xrail.k1)) + abs(vgs_env - abs(v(xrail.sg) - v(xrail.k1)))) / 2
let vds_env = (vds_env + abs(v(xrail.sg) - v(xrail.k1)) + abs(vds_env - abs(v(xrail.sg) - v(xrail.k1)))) / 2
let vgs_env = (vgs_env + abs(v(xrail.k1) - v(xrail.k2)) + abs(vgs_env - abs(v(xrail.k1) - v(xrail.k2)))) / 2
let vds_env = (vds_env + abs(v(xrail.k1) - v(xrail.k2)) + abs(vds_env - abs(v(xrail.k1) - v(xrail.k2)))) / 2
let vgs_env = (vgs_env + abs(v(xrail.k2) - v(xrail.k3)) + abs(vgs_env - abs(v(xrail.k2) - v(xrail.k3)))) / 2
let vds_env = (vds_env + abs(v(xrail.k2) - v(xrail.k3)) + abs(vds_env - abs(v(xrail.k2) - v(xrail.k3)))) / 2
let vgs_env = (vgs_env + abs(v(xrail.k3) - 0) + abs(vgs_env - abs(v(xrail.k3) - 0))) / 2
let vds_env = (vds_env + abs(v(xrail.k3) - 0) + abs(vds_env - abs(v(xrail.k3) - 0))) / 2
let vgs_env = (vgs_env + abs(v(xrail.hold) - 0) + abs(vgs_env - abs(v(xrail.hold) - 0))) / 2
let vds_env = (vds_env + abs(v(xrail.sg) - 0) + abs(vds_env - abs(v(xrail.sg) - 0))) / 2
let vgs_env = (vgs_env + abs(0 - v(VDD)) + abs(vgs_env - abs(0 - v(VDD)))) / 2
let vds_env = (vds_env + abs(v(xrail.hold) - v(VDD)) + abs(vds_env - abs(v(xrail.hold) - v(VDD)))) / 2
let vgs_env = (vgs_env + abs(v(xrail.bd) - 0) + abs(vgs_env - abs(v(xrail.bd) - 0))) / 2
let vds_env = (vds_env + abs(v(xrail.hold) - 0) + abs(vds_env - abs(v(xrail.hold) - 0))) / 2
let vgs_env = (vgs_env + abs(v(xrail.bd) - 0) + abs(vgs_env - abs(v(xrail.bd) - 0))) / 2
let vds_env = (vds_env + abs(v(xrail.bd) - 0) + abs(vds_env - abs(v(xrail.bd) - 0))) / 2
let vgs_env = (vgs_env + abs(v(vbp) - v(VPP)) + abs(vgs_env - abs(v(vbp) - v(VPP)))) / 2
let vds_env = (vds_env + abs(v(xrail.bd) - v(VPP)) + abs(vds_env - abs(v(xrail.bd) - v(VPP)))) / 2
let vgs_env = (vgs_env + abs(v(vbp) - v(VPP)) + abs(vgs_env - abs(v(vbp) - v(VPP)))) / 2
let vds_env = (vds_env + abs(v(VL) - v(VPP)) + abs(vds_env - abs(v(VL) - v(VPP)))) / 2
let vgs_hv_max = vecmax(vgs_env)
let vds_hv_max = vecmax(vds_env)

echo "settle_err_pct = $&settle_err_pct"
echo "vdrv_peak = $&vdrv_peak"
echo "vdrv_final = $&vdrv_final"
echo "vgs_hv_max = $&vgs_hv_max"
echo "vds_hv_max = $&vds_hv_max"
.endc
.end
