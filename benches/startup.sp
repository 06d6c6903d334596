startup: bias start-up from the zero state, at power-down release and in a slow VPP ramp

* release case: supplies up while asleep, pd released at 10 us
vsupply_r vpp_src_r 0 pwl(0 0 1u 0 3u {vpp})
rvpp_r vpp_src_r vpp_l_r 1
lvpp_r vpp_l_r VPP_r 3n
vdd_r VDD_r 0 pwl(0 0 0.5u 0 1.5u {vdd})
vref_r vref_src_r 0 pwl(0 0 0.5u 0 1.5u 1.2)
rref_r vref_src_r VREF_r 1k
vpd_r pd_src_r 0 pwl(0 0 0.5u 0 1.5u {vdd} 10u {vdd} 10.001u 0)
xpdbuf_r pd_src_r 0 0 VDD_r VDD_r pd_r sky130_fd_sc_hd__buf_2
xawake_r pd_r 0 0 VDD_r VDD_r en_r sky130_fd_sc_hd__inv_2
xbias_r VPP_r 0 VDD_r VREF_r en_r va_r vb_r vbp_r vbn_r bias_gen
xrail_r VPP_r 0 VDD_r en_r va_r vb_r vbp_r VL_r rail_reg

* ramp case: awake, VPP ramps over 100 us
vsupply_m vpp_src_m 0 pwl(0 0 1u 0 101u {vpp})
rvpp_m vpp_src_m vpp_l_m 1
lvpp_m vpp_l_m VPP_m 3n
vdd_m VDD_m 0 pwl(0 0 0.5u 0 1.5u {vdd})
vref_m vref_src_m 0 pwl(0 0 0.5u 0 1.5u 1.2)
rref_m vref_src_m VREF_m 1k
vpd_m pd_src_m 0 pwl(0 0 1u 0)
xpdbuf_m pd_src_m 0 0 VDD_m VDD_m pd_m sky130_fd_sc_hd__buf_2
xawake_m pd_m 0 0 VDD_m VDD_m en_m sky130_fd_sc_hd__inv_2
xbias_m VPP_m 0 VDD_m VREF_m en_m va_m vb_m vbp_m vbn_m bias_gen
xrail_m VPP_m 0 VDD_m en_m va_m vb_m vbp_m VL_m rail_reg

* stand-in for the eight columns and the row wiring: buffer pull-down gates and sources on VL,
* level shifter mirror gates on vbn_ls, wire on the bias lines
cvl_r VL_r 0 400f
cbuffers_r VL_r VPP_r 160f
cls_r vbn_r 0 1.2p
cva_r va_r 0 200f
cvb_r vb_r 0 200f
cvbp_r vbp_r 0 300f
cvl_m VL_m 0 400f
cbuffers_m VL_m VPP_m 160f
cls_m vbn_m 0 1.2p
cva_m va_m 0 200f
cvb_m vb_m 0 200f
cvbp_m vbp_m 0 300f

.control
tran 10n 111u uic

* I0 within 1 % of final, from the release and from the end of the ramp
let final_r = xbias_r.vr[length(time) - 1]
let final_m = xbias_m.vr[length(time) - 1]
let off_r = abs(v(xbias_r.vr) - final_r) / final_r
let late_r = vecmax(time * (off_r gt 0.01))
let off_m = abs(v(xbias_m.vr) - final_m) / final_m
let late_m = vecmax(time * (off_m gt 0.01))
let t_release_us = 1e6 * (late_r - 10u)
let t_ramp_us = 1e6 * (late_m - 101u)
* a case that never reaches VREF on R1 counts as not started
if abs(final_r - 1.2) > 0.06
  let t_release_us = 1000
end
if abs(final_m - 1.2) > 0.06
  let t_ramp_us = 1000
end

* settled before the end of the ramp counts as zero
if t_ramp_us < 0
  let t_ramp_us = 0
end
let t_bias_us = t_release_us
if t_ramp_us > t_bias_us
  let t_bias_us = t_ramp_us
end

* worst vgs and vds over the thick-oxide devices of both blocks
let vgs_env = 0 * time
let vds_env = 0 * time
let vgs_env = (vgs_env + abs(v(en_r) - v(VDD_r)) + abs(vgs_env - abs(v(en_r) - v(VDD_r)))) / 2
let vds_env = (vds_env + abs(v(xbias_r.enb) - v(VDD_r)) + abs(vds_env - abs(v(xbias_r.enb) - v(VDD_r)))) / 2
let vgs_env = (vgs_env + abs(v(en_r) - 0) + abs(vgs_env - abs(v(en_r) - 0))) / 2
let vds_env = (vds_env + abs(v(xbias_r.enb) - 0) + abs(vds_env - abs(v(xbias_r.enb) - 0))) / 2
let vgs_env = (vgs_env + abs(v(vbp_r) - v(VPP_r)) + abs(vgs_env - abs(v(vbp_r) - v(VPP_r)))) / 2
let vds_env = (vds_env + abs(v(xbias_r.tail) - v(VPP_r)) + abs(vds_env - abs(v(xbias_r.tail) - v(VPP_r)))) / 2
let vgs_env = (vgs_env + abs(v(VREF_r) - v(xbias_r.tail)) + abs(vgs_env - abs(v(VREF_r) - v(xbias_r.tail)))) / 2
let vds_env = (vds_env + abs(v(xbias_r.om) - v(xbias_r.tail)) + abs(vds_env - abs(v(xbias_r.om) - v(xbias_r.tail)))) / 2
let vgs_env = (vgs_env + abs(v(xbias_r.vrs) - v(xbias_r.tail)) + abs(vgs_env - abs(v(xbias_r.vrs) - v(xbias_r.tail)))) / 2
let vds_env = (vds_env + abs(v(xbias_r.go) - v(xbias_r.tail)) + abs(vds_env - abs(v(xbias_r.go) - v(xbias_r.tail)))) / 2
let vgs_env = (vgs_env + abs(v(xbias_r.om) - v(xbias_r.om1)) + abs(vgs_env - abs(v(xbias_r.om) - v(xbias_r.om1)))) / 2
let vds_env = (vds_env + abs(v(xbias_r.om) - v(xbias_r.om1)) + abs(vds_env - abs(v(xbias_r.om) - v(xbias_r.om1)))) / 2
let vgs_env = (vgs_env + abs(v(xbias_r.om1) - 0) + abs(vgs_env - abs(v(xbias_r.om1) - 0))) / 2
let vds_env = (vds_env + abs(v(xbias_r.om1) - 0) + abs(vds_env - abs(v(xbias_r.om1) - 0))) / 2
let vgs_env = (vgs_env + abs(v(xbias_r.om) - v(xbias_r.ob)) + abs(vgs_env - abs(v(xbias_r.om) - v(xbias_r.ob)))) / 2
let vds_env = (vds_env + abs(v(xbias_r.go) - v(xbias_r.ob)) + abs(vds_env - abs(v(xbias_r.go) - v(xbias_r.ob)))) / 2
let vgs_env = (vgs_env + abs(v(xbias_r.om1) - 0) + abs(vgs_env - abs(v(xbias_r.om1) - 0))) / 2
let vds_env = (vds_env + abs(v(xbias_r.ob) - 0) + abs(vds_env - abs(v(xbias_r.ob) - 0))) / 2
let vgs_env = (vgs_env + abs(v(xbias_r.enb) - 0) + abs(vgs_env - abs(v(xbias_r.enb) - 0))) / 2
let vds_env = (vds_env + abs(v(xbias_r.go) - 0) + abs(vds_env - abs(v(xbias_r.go) - 0))) / 2
let vgs_env = (vgs_env + abs(v(xbias_r.go) - v(xbias_r.vr)) + abs(vgs_env - abs(v(xbias_r.go) - v(xbias_r.vr)))) / 2
let vds_env = (vds_env + abs(v(xbias_r.x) - v(xbias_r.vr)) + abs(vds_env - abs(v(xbias_r.x) - v(xbias_r.vr)))) / 2
let vgs_env = (vgs_env + abs(v(xbias_r.g2) - v(xbias_r.x)) + abs(vgs_env - abs(v(xbias_r.g2) - v(xbias_r.x)))) / 2
let vds_env = (vds_env + abs(v(vb_r) - v(xbias_r.x)) + abs(vds_env - abs(v(vb_r) - v(xbias_r.x)))) / 2
let vgs_env = (vgs_env + abs(v(en_r) - 0) + abs(vgs_env - abs(v(en_r) - 0))) / 2
let vds_env = (vds_env + abs(v(xbias_r.dcut) - 0) + abs(vds_env - abs(v(xbias_r.dcut) - 0))) / 2
let vgs_env = (vgs_env + abs(v(vbp_r) - v(VPP_r)) + abs(vgs_env - abs(v(vbp_r) - v(VPP_r)))) / 2
let vds_env = (vds_env + abs(v(vbp_r) - v(VPP_r)) + abs(vds_env - abs(v(vbp_r) - v(VPP_r)))) / 2
let vgs_env = (vgs_env + abs(v(xbias_r.g3) - v(xbias_r.xr3)) + abs(vgs_env - abs(v(xbias_r.g3) - v(xbias_r.xr3)))) / 2
let vds_env = (vds_env + abs(v(vbp_r) - v(xbias_r.xr3)) + abs(vds_env - abs(v(vbp_r) - v(xbias_r.xr3)))) / 2
let vgs_env = (vgs_env + abs(v(xbias_r.g2) - v(xbias_r.xr)) + abs(vgs_env - abs(v(xbias_r.g2) - v(xbias_r.xr)))) / 2
let vds_env = (vds_env + abs(v(xbias_r.xr3) - v(xbias_r.xr)) + abs(vds_env - abs(v(xbias_r.xr3) - v(xbias_r.xr)))) / 2
let vgs_env = (vgs_env + abs(v(xbias_r.go) - v(xbias_r.vrr)) + abs(vgs_env - abs(v(xbias_r.go) - v(xbias_r.vrr)))) / 2
let vds_env = (vds_env + abs(v(xbias_r.xr) - v(xbias_r.vrr)) + abs(vds_env - abs(v(xbias_r.xr) - v(xbias_r.vrr)))) / 2
let vgs_env = (vgs_env + abs(v(en_r) - 0) + abs(vgs_env - abs(v(en_r) - 0))) / 2
let vds_env = (vds_env + abs(v(xbias_r.rcut) - 0) + abs(vds_env - abs(v(xbias_r.rcut) - 0))) / 2
let vgs_env = (vgs_env + abs(v(vbp_r) - v(VPP_r)) + abs(vgs_env - abs(v(vbp_r) - v(VPP_r)))) / 2
let vds_env = (vds_env + abs(v(vbn_r) - v(VPP_r)) + abs(vds_env - abs(v(vbn_r) - v(VPP_r)))) / 2
let vgs_env = (vgs_env + abs(v(vbn_r) - 0) + abs(vgs_env - abs(v(vbn_r) - 0))) / 2
let vds_env = (vds_env + abs(v(vbn_r) - 0) + abs(vds_env - abs(v(vbn_r) - 0))) / 2
let vgs_env = (vgs_env + abs(0 - v(VDD_r)) + abs(vgs_env - abs(0 - v(VDD_r)))) / 2
let vds_env = (vds_env + abs(v(xbias_r.sdet) - v(VDD_r)) + abs(vds_env - abs(v(xbias_r.sdet) - v(VDD_r)))) / 2
let vgs_env = (vgs_env + abs(v(xbias_r.vr) - 0) + abs(vgs_env - abs(v(xbias_r.vr) - 0))) / 2
let vds_env = (vds_env + abs(v(xbias_r.sdet) - 0) + abs(vds_env - abs(v(xbias_r.sdet) - 0))) / 2
let vgs_env = (vgs_env + abs(v(xbias_r.sdet) - v(xbias_r.scut)) + abs(vgs_env - abs(v(xbias_r.sdet) - v(xbias_r.scut)))) / 2
let vds_env = (vds_env + abs(v(vbp_r) - v(xbias_r.scut)) + abs(vds_env - abs(v(vbp_r) - v(xbias_r.scut)))) / 2
let vgs_env = (vgs_env + abs(v(en_r) - 0) + abs(vgs_env - abs(v(en_r) - 0))) / 2
let vds_env = (vds_env + abs(v(xbias_r.scut) - 0) + abs(vds_env - abs(v(xbias_r.scut) - 0))) / 2
let vgs_env = (vgs_env + abs(v(vbp_r) - v(VPP_r)) + abs(vgs_env - abs(v(vbp_r) - v(VPP_r)))) / 2
let vds_env = (vds_env + abs(v(xrail_r.tail) - v(VPP_r)) + abs(vds_env - abs(v(xrail_r.tail) - v(VPP_r)))) / 2
let vgs_env = (vgs_env + abs(v(va_r) - v(xrail_r.tail)) + abs(vgs_env - abs(v(va_r) - v(xrail_r.tail)))) / 2
let vds_env = (vds_env + abs(v(xrail_r.ca) - v(xrail_r.tail)) + abs(vds_env - abs(v(xrail_r.ca) - v(xrail_r.tail)))) / 2
let vgs_env = (vgs_env + abs(v(xrail_r.vcs) - v(xrail_r.tail)) + abs(vgs_env - abs(v(xrail_r.vcs) - v(xrail_r.tail)))) / 2
let vds_env = (vds_env + abs(v(xrail_r.cc) - v(xrail_r.tail)) + abs(vds_env - abs(v(xrail_r.cc) - v(xrail_r.tail)))) / 2
let vgs_env = (vgs_env + abs(v(vb_r) - v(xrail_r.ca)) + abs(vgs_env - abs(v(vb_r) - v(xrail_r.ca)))) / 2
let vds_env = (vds_env + abs(v(xrail_r.sg) - v(xrail_r.ca)) + abs(vds_env - abs(v(xrail_r.sg) - v(xrail_r.ca)))) / 2
let vgs_env = (vgs_env + abs(v(vb_r) - v(xrail_r.cc)) + abs(vgs_env - abs(v(vb_r) - v(xrail_r.cc)))) / 2
let vds_env = (vds_env + abs(v(xrail_r.rm) - v(xrail_r.cc)) + abs(vds_env - abs(v(xrail_r.rm) - v(xrail_r.cc)))) / 2
let vgs_env = (vgs_env + abs(v(xrail_r.rm) - 0) + abs(vgs_env - abs(v(xrail_r.rm) - 0))) / 2
let vds_env = (vds_env + abs(v(xrail_r.rm) - 0) + abs(vds_env - abs(v(xrail_r.rm) - 0))) / 2
let vgs_env = (vgs_env + abs(v(xrail_r.rm) - 0) + abs(vgs_env - abs(v(xrail_r.rm) - 0))) / 2
let vds_env = (vds_env + abs(v(xrail_r.sg) - 0) + abs(vds_env - abs(v(xrail_r.sg) - 0))) / 2
let vgs_env = (vgs_env + abs(v(xrail_r.sg) - v(xrail_r.ssrc)) + abs(vgs_env - abs(v(xrail_r.sg) - v(xrail_r.ssrc)))) / 2
let vds_env = (vds_env + abs(v(VL_r) - v(xrail_r.ssrc)) + abs(vds_env - abs(v(VL_r) - v(xrail_r.ssrc)))) / 2
let vgs_env = (vgs_env + abs(v(en_r) - 0) + abs(vgs_env - abs(v(en_r) - 0))) / 2
let vds_env = (vds_env + abs(v(xrail_r.ssrc) - 0) + abs(vds_env - abs(v(xrail_r.ssrc) - 0))) / 2
let vgs_env = (vgs_env + abs(v(xrail_r.sg) - v(xrail_r.k1)) + abs(vgs_env - abs(v(xrail_r.sg) - v(xrail_r.k1)))) / 2
let vds_env = (vds_env + abs(v(xrail_r.sg) - v(xrail_r.k1)) + abs(vds_env - abs(v(xrail_r.sg) - v(xrail_r.k1)))) / 2
let vgs_env = (vgs_env + abs(v(xrail_r.k1) - v(xrail_r.k2)) + abs(vgs_env - abs(v(xrail_r.k1) - v(xrail_r.k2)))) / 2
let vds_env = (vds_env + abs(v(xrail_r.k1) - v(xrail_r.k2)) + abs(vds_env - abs(v(xrail_r.k1) - v(xrail_r.k2)))) / 2
let vgs_env = (vgs_env + abs(v(xrail_r.k2) - v(xrail_r.k3)) + abs(vgs_env - abs(v(xrail_r.k2) - v(xrail_r.k3)))) / 2
let vds_env = (vds_env + abs(v(xrail_r.k2) - v(xrail_r.k3)) + abs(vds_env - abs(v(xrail_r.k2) - v(xrail_r.k3)))) / 2
let vgs_env = (vgs_env + abs(v(xrail_r.k3) - 0) + abs(vgs_env - abs(v(xrail_r.k3) - 0))) / 2
let vds_env = (vds_env + abs(v(xrail_r.k3) - 0) + abs(vds_env - abs(v(xrail_r.k3) - 0))) / 2
let vgs_env = (vgs_env + abs(v(xrail_r.hold) - 0) + abs(vgs_env - abs(v(xrail_r.hold) - 0))) / 2
let vds_env = (vds_env + abs(v(xrail_r.sg) - 0) + abs(vds_env - abs(v(xrail_r.sg) - 0))) / 2
let vgs_env = (vgs_env + abs(0 - v(VDD_r)) + abs(vgs_env - abs(0 - v(VDD_r)))) / 2
let vds_env = (vds_env + abs(v(xrail_r.hold) - v(VDD_r)) + abs(vds_env - abs(v(xrail_r.hold) - v(VDD_r)))) / 2
let vgs_env = (vgs_env + abs(v(xrail_r.bd) - 0) + abs(vgs_env - abs(v(xrail_r.bd) - 0))) / 2
let vds_env = (vds_env + abs(v(xrail_r.hold) - 0) + abs(vds_env - abs(v(xrail_r.hold) - 0))) / 2
let vgs_env = (vgs_env + abs(v(xrail_r.bd) - 0) + abs(vgs_env - abs(v(xrail_r.bd) - 0))) / 2
let vds_env = (vds_env + abs(v(xrail_r.bd) - 0) + abs(vds_env - abs(v(xrail_r.bd) - 0))) / 2
let vgs_env = (vgs_env + abs(v(vbp_r) - v(VPP_r)) + abs(vgs_env - abs(v(vbp_r) - v(VPP_r)))) / 2
let vds_env = (vds_env + abs(v(xrail_r.bd) - v(VPP_r)) + abs(vds_env - abs(v(xrail_r.bd) - v(VPP_r)))) / 2
let vgs_env = (vgs_env + abs(v(vbp_r) - v(VPP_r)) + abs(vgs_env - abs(v(vbp_r) - v(VPP_r)))) / 2
let vds_env = (vds_env + abs(v(VL_r) - v(VPP_r)) + abs(vds_env - abs(v(VL_r) - v(VPP_r)))) / 2
let vgs_env = (vgs_env + abs(v(en_m) - v(VDD_m)) + abs(vgs_env - abs(v(en_m) - v(VDD_m)))) / 2
let vds_env = (vds_env + abs(v(xbias_m.enb) - v(VDD_m)) + abs(vds_env - abs(v(xbias_m.enb) - v(VDD_m)))) / 2
let vgs_env = (vgs_env + abs(v(en_m) - 0) + abs(vgs_env - abs(v(en_m) - 0))) / 2
let vds_env = (vds_env + abs(v(xbias_m.enb) - 0) + abs(vds_env - abs(v(xbias_m.enb) - 0))) / 2
let vgs_env = (vgs_env + abs(v(vbp_m) - v(VPP_m)) + abs(vgs_env - abs(v(vbp_m) - v(VPP_m)))) / 2
let vds_env = (vds_env + abs(v(xbias_m.tail) - v(VPP_m)) + abs(vds_env - abs(v(xbias_m.tail) - v(VPP_m)))) / 2
let vgs_env = (vgs_env + abs(v(VREF_m) - v(xbias_m.tail)) + abs(vgs_env - abs(v(VREF_m) - v(xbias_m.tail)))) / 2
let vds_env = (vds_env + abs(v(xbias_m.om) - v(xbias_m.tail)) + abs(vds_env - abs(v(xbias_m.om) - v(xbias_m.tail)))) / 2
let vgs_env = (vgs_env + abs(v(xbias_m.vrs) - v(xbias_m.tail)) + abs(vgs_env - abs(v(xbias_m.vrs) - v(xbias_m.tail)))) / 2
let vds_env = (vds_env + abs(v(xbias_m.go) - v(xbias_m.tail)) + abs(vds_env - abs(v(xbias_m.go) - v(xbias_m.tail)))) / 2
let vgs_env = (vgs_env + abs(v(xbias_m.om) - v(xbias_m.om1)) + abs(vgs_env - abs(v(xbias_m.om) - v(xbias_m.om1)))) / 2
let vds_env = (vds_env + abs(v(xbias_m.om) - v(xbias_m.om1)) + abs(vds_env - abs(v(xbias_m.om) - v(xbias_m.om1)))) / 2
let vgs_env = (vgs_env + abs(v(xbias_m.om1) - 0) + abs(vgs_env - abs(v(xbias_m.om1) - 0))) / 2
let vds_env = (vds_env + abs(v(xbias_m.om1) - 0) + abs(vds_env - abs(v(xbias_m.om1) - 0))) / 2
let vgs_env = (vgs_env + abs(v(xbias_m.om) - v(xbias_m.ob)) + abs(vgs_env - abs(v(xbias_m.om) - v(xbias_m.ob)))) / 2
let vds_env = (vds_env + abs(v(xbias_m.go) - v(xbias_m.ob)) + abs(vds_env - abs(v(xbias_m.go) - v(xbias_m.ob)))) / 2
let vgs_env = (vgs_env + abs(v(xbias_m.om1) - 0) + abs(vgs_env - abs(v(xbias_m.om1) - 0))) / 2
let vds_env = (vds_env + abs(v(xbias_m.ob) - 0) + abs(vds_env - abs(v(xbias_m.ob) - 0))) / 2
let vgs_env = (vgs_env + abs(v(xbias_m.enb) - 0) + abs(vgs_env - abs(v(xbias_m.enb) - 0))) / 2
let vds_env = (vds_env + abs(v(xbias_m.go) - 0) + abs(vds_env - abs(v(xbias_m.go) - 0))) / 2
let vgs_env = (vgs_env + abs(v(xbias_m.go) - v(xbias_m.vr)) + abs(vgs_env - abs(v(xbias_m.go) - v(xbias_m.vr)))) / 2
let vds_env = (vds_env + abs(v(xbias_m.x) - v(xbias_m.vr)) + abs(vds_env - abs(v(xbias_m.x) - v(xbias_m.vr)))) / 2
let vgs_env = (vgs_env + abs(v(xbias_m.g2) - v(xbias_m.x)) + abs(vgs_env - abs(v(xbias_m.g2) - v(xbias_m.x)))) / 2
let vds_env = (vds_env + abs(v(vb_m) - v(xbias_m.x)) + abs(vds_env - abs(v(vb_m) - v(xbias_m.x)))) / 2
let vgs_env = (vgs_env + abs(v(en_m) - 0) + abs(vgs_env - abs(v(en_m) - 0))) / 2
let vds_env = (vds_env + abs(v(xbias_m.dcut) - 0) + abs(vds_env - abs(v(xbias_m.dcut) - 0))) / 2
let vgs_env = (vgs_env + abs(v(vbp_m) - v(VPP_m)) + abs(vgs_env - abs(v(vbp_m) - v(VPP_m)))) / 2
let vds_env = (vds_env + abs(v(vbp_m) - v(VPP_m)) + abs(vds_env - abs(v(vbp_m) - v(VPP_m)))) / 2
let vgs_env = (vgs_env + abs(v(xbias_m.g3) - v(xbias_m.xr3)) + abs(vgs_env - abs(v(xbias_m.g3) - v(xbias_m.xr3)))) / 2
let vds_env = (vds_env + abs(v(vbp_m) - v(xbias_m.xr3)) + abs(vds_env - abs(v(vbp_m) - v(xbias_m.xr3)))) / 2
let vgs_env = (vgs_env + abs(v(xbias_m.g2) - v(xbias_m.xr)) + abs(vgs_env - abs(v(xbias_m.g2) - v(xbias_m.xr)))) / 2
let vds_env = (vds_env + abs(v(xbias_m.xr3) - v(xbias_m.xr)) + abs(vds_env - abs(v(xbias_m.xr3) - v(xbias_m.xr)))) / 2
let vgs_env = (vgs_env + abs(v(xbias_m.go) - v(xbias_m.vrr)) + abs(vgs_env - abs(v(xbias_m.go) - v(xbias_m.vrr)))) / 2
let vds_env = (vds_env + abs(v(xbias_m.xr) - v(xbias_m.vrr)) + abs(vds_env - abs(v(xbias_m.xr) - v(xbias_m.vrr)))) / 2
let vgs_env = (vgs_env + abs(v(en_m) - 0) + abs(vgs_env - abs(v(en_m) - 0))) / 2
let vds_env = (vds_env + abs(v(xbias_m.rcut) - 0) + abs(vds_env - abs(v(xbias_m.rcut) - 0))) / 2
let vgs_env = (vgs_env + abs(v(vbp_m) - v(VPP_m)) + abs(vgs_env - abs(v(vbp_m) - v(VPP_m)))) / 2
let vds_env = (vds_env + abs(v(vbn_m) - v(VPP_m)) + abs(vds_env - abs(v(vbn_m) - v(VPP_m)))) / 2
let vgs_env = (vgs_env + abs(v(vbn_m) - 0) + abs(vgs_env - abs(v(vbn_m) - 0))) / 2
let vds_env = (vds_env + abs(v(vbn_m) - 0) + abs(vds_env - abs(v(vbn_m) - 0))) / 2
let vgs_env = (vgs_env + abs(0 - v(VDD_m)) + abs(vgs_env - abs(0 - v(VDD_m)))) / 2
let vds_env = (vds_env + abs(v(xbias_m.sdet) - v(VDD_m)) + abs(vds_env - abs(v(xbias_m.sdet) - v(VDD_m)))) / 2
let vgs_env = (vgs_env + abs(v(xbias_m.vr) - 0) + abs(vgs_env - abs(v(xbias_m.vr) - 0))) / 2
let vds_env = (vds_env + abs(v(xbias_m.sdet) - 0) + abs(vds_env - abs(v(xbias_m.sdet) - 0))) / 2
let vgs_env = (vgs_env + abs(v(xbias_m.sdet) - v(xbias_m.scut)) + abs(vgs_env - abs(v(xbias_m.sdet) - v(xbias_m.scut)))) / 2
let vds_env = (vds_env + abs(v(vbp_m) - v(xbias_m.scut)) + abs(vds_env - abs(v(vbp_m) - v(xbias_m.scut)))) / 2
let vgs_env = (vgs_env + abs(v(en_m) - 0) + abs(vgs_env - abs(v(en_m) - 0))) / 2
let vds_env = (vds_env + abs(v(xbias_m.scut) - 0) + abs(vds_env - abs(v(xbias_m.scut) - 0))) / 2
let vgs_env = (vgs_env + abs(v(vbp_m) - v(VPP_m)) + abs(vgs_env - abs(v(vbp_m) - v(VPP_m)))) / 2
let vds_env = (vds_env + abs(v(xrail_m.tail) - v(VPP_m)) + abs(vds_env - abs(v(xrail_m.tail) - v(VPP_m)))) / 2
let vgs_env = (vgs_env + abs(v(va_m) - v(xrail_m.tail)) + abs(vgs_env - abs(v(va_m) - v(xrail_m.tail)))) / 2
let vds_env = (vds_env + abs(v(xrail_m.ca) - v(xrail_m.tail)) + abs(vds_env - abs(v(xrail_m.ca) - v(xrail_m.tail)))) / 2
let vgs_env = (vgs_env + abs(v(xrail_m.vcs) - v(xrail_m.tail)) + abs(vgs_env - abs(v(xrail_m.vcs) - v(xrail_m.tail)))) / 2
let vds_env = (vds_env + abs(v(xrail_m.cc) - v(xrail_m.tail)) + abs(vds_env - abs(v(xrail_m.cc) - v(xrail_m.tail)))) / 2
let vgs_env = (vgs_env + abs(v(vb_m) - v(xrail_m.ca)) + abs(vgs_env - abs(v(vb_m) - v(xrail_m.ca)))) / 2
let vds_env = (vds_env + abs(v(xrail_m.sg) - v(xrail_m.ca)) + abs(vds_env - abs(v(xrail_m.sg) - v(xrail_m.ca)))) / 2
let vgs_env = (vgs_env + abs(v(vb_m) - v(xrail_m.cc)) + abs(vgs_env - abs(v(vb_m) - v(xrail_m.cc)))) / 2
let vds_env = (vds_env + abs(v(xrail_m.rm) - v(xrail_m.cc)) + abs(vds_env - abs(v(xrail_m.rm) - v(xrail_m.cc)))) / 2
let vgs_env = (vgs_env + abs(v(xrail_m.rm) - 0) + abs(vgs_env - abs(v(xrail_m.rm) - 0))) / 2
let vds_env = (vds_env + abs(v(xrail_m.rm) - 0) + abs(vds_env - abs(v(xrail_m.rm) - 0))) / 2
let vgs_env = (vgs_env + abs(v(xrail_m.rm) - 0) + abs(vgs_env - abs(v(xrail_m.rm) - 0))) / 2
let vds_env = (vds_env + abs(v(xrail_m.sg) - 0) + abs(vds_env - abs(v(xrail_m.sg) - 0))) / 2
let vgs_env = (vgs_env + abs(v(xrail_m.sg) - v(xrail_m.ssrc)) + abs(vgs_env - abs(v(xrail_m.sg) - v(xrail_m.ssrc)))) / 2
let vds_env = (vds_env + abs(v(VL_m) - v(xrail_m.ssrc)) + abs(vds_env - abs(v(VL_m) - v(xrail_m.ssrc)))) / 2
let vgs_env = (vgs_env + abs(v(en_m) - 0) + abs(vgs_env - abs(v(en_m) - 0))) / 2
let vds_env = (vds_env + abs(v(xrail_m.ssrc) - 0) + abs(vds_env - abs(v(xrail_m.ssrc) - 0))) / 2
let vgs_env = (vgs_env + abs(v(xrail_m.sg) - v(xrail_m.k1)) + abs(vgs_env - abs(v(xrail_m.sg) - v(xrail_m.k1)))) / 2
let vds_env = (vds_env + abs(v(xrail_m.sg) - v(xrail_m.k1)) + abs(vds_env - abs(v(xrail_m.sg) - v(xrail_m.k1)))) / 2
let vgs_env = (vgs_env + abs(v(xrail_m.k1) - v(xrail_m.k2)) + abs(vgs_env - abs(v(xrail_m.k1) - v(xrail_m.k2)))) / 2
let vds_env = (vds_env + abs(v(xrail_m.k1) - v(xrail_m.k2)) + abs(vds_env - abs(v(xrail_m.k1) - v(xrail_m.k2)))) / 2
let vgs_env = (vgs_env + abs(v(xrail_m.k2) - v(xrail_m.k3)) + abs(vgs_env - abs(v(xrail_m.k2) - v(xrail_m.k3)))) / 2
let vds_env = (vds_env + abs(v(xrail_m.k2) - v(xrail_m.k3)) + abs(vds_env - abs(v(xrail_m.k2) - v(xrail_m.k3)))) / 2
let vgs_env = (vgs_env + abs(v(xrail_m.k3) - 0) + abs(vgs_env - abs(v(xrail_m.k3) - 0))) / 2
let vds_env = (vds_env + abs(v(xrail_m.k3) - 0) + abs(vds_env - abs(v(xrail_m.k3) - 0))) / 2
let vgs_env = (vgs_env + abs(v(xrail_m.hold) - 0) + abs(vgs_env - abs(v(xrail_m.hold) - 0))) / 2
let vds_env = (vds_env + abs(v(xrail_m.sg) - 0) + abs(vds_env - abs(v(xrail_m.sg) - 0))) / 2
let vgs_env = (vgs_env + abs(0 - v(VDD_m)) + abs(vgs_env - abs(0 - v(VDD_m)))) / 2
let vds_env = (vds_env + abs(v(xrail_m.hold) - v(VDD_m)) + abs(vds_env - abs(v(xrail_m.hold) - v(VDD_m)))) / 2
let vgs_env = (vgs_env + abs(v(xrail_m.bd) - 0) + abs(vgs_env - abs(v(xrail_m.bd) - 0))) / 2
let vds_env = (vds_env + abs(v(xrail_m.hold) - 0) + abs(vds_env - abs(v(xrail_m.hold) - 0))) / 2
let vgs_env = (vgs_env + abs(v(xrail_m.bd) - 0) + abs(vgs_env - abs(v(xrail_m.bd) - 0))) / 2
let vds_env = (vds_env + abs(v(xrail_m.bd) - 0) + abs(vds_env - abs(v(xrail_m.bd) - 0))) / 2
let vgs_env = (vgs_env + abs(v(vbp_m) - v(VPP_m)) + abs(vgs_env - abs(v(vbp_m) - v(VPP_m)))) / 2
let vds_env = (vds_env + abs(v(xrail_m.bd) - v(VPP_m)) + abs(vds_env - abs(v(xrail_m.bd) - v(VPP_m)))) / 2
let vgs_env = (vgs_env + abs(v(vbp_m) - v(VPP_m)) + abs(vgs_env - abs(v(vbp_m) - v(VPP_m)))) / 2
let vds_env = (vds_env + abs(v(VL_m) - v(VPP_m)) + abs(vds_env - abs(v(VL_m) - v(VPP_m)))) / 2
let vgs_hv_max = vecmax(vgs_env)
let vds_hv_max = vecmax(vds_env)

echo "t_release_us = $&t_release_us"
echo "t_ramp_us = $&t_ramp_us"
echo "t_bias_us = $&t_bias_us"
echo "vr_release_v = $&final_r"
echo "vr_ramp_v = $&final_m"
echo "vgs_hv_max = $&vgs_hv_max"
echo "vds_hv_max = $&vds_hv_max"
.endc
.end
