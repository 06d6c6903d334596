wake: drive after power-down release from a long sleep, whole macro
.include benches/rig.spice

* VPP ramps while asleep, so VL floats up to VPP; pd released at 80 us
vsrc vpp_src 0 pwl(0 0 2u 0 22u {vpp})
vsupply vdd 0 pwl(0 0 1u {vdd})
vpd pd_in 0 pwl(0 0 1u {vdd} 80u {vdd} 80.001u 0 85u 0)
vrden rden_in 0 0
vstrobe strobe_in 0 0
vc0 c0 0 0
vc1 c1 0 0
vc2 c2 0 0
vc3 c3 0 0
vc4 c4 0 0
vc5 c5 0 0
vc6 c6 0 0
vc7 c7 0 0

xrig vpp_src vdd 0 pd_in rden_in strobe_in c0 c1 c2 c3 c4 c5 c6 c7
+ vpp fb fz0 fz1 fz2 fz3 fz4 fz5 fz6 fz7 q0 q1 q2 q3 q4 q5 q6 q7 rig

* intact fuses
.model fuse_intact efuse r_intact=200
nf0 fz0 fb fuse_intact
nf1 fz1 fb fuse_intact
nf2 fz2 fb fuse_intact
nf3 fz3 fb fuse_intact
nf4 fz4 fb fuse_intact
nf5 fz5 fb fuse_intact
nf6 fz6 fb fuse_intact
nf7 fz7 fb fuse_intact

.control
set num_threads=1
save vpp xrig.xdut.vl fb fz0 vdd xrig.rden xrig.vref xrig.xdut.en xrig.xdut.va xrig.xdut.vb
+ xrig.xdut.vbn_ls xrig.xdut.vbp xrig.xdut.xbias.dcut xrig.xdut.xbias.enb xrig.xdut.xbias.g2
+ xrig.xdut.xbias.g3 xrig.xdut.xbias.go xrig.xdut.xbias.ob xrig.xdut.xbias.om xrig.xdut.xbias.om1
+ xrig.xdut.xbias.rcut xrig.xdut.xbias.scut xrig.xdut.xbias.sdet xrig.xdut.xbias.tail xrig.xdut.vr
+ xrig.xdut.xbias.vrr xrig.xdut.vrs xrig.xdut.xbias.x xrig.xdut.xbias.xr xrig.xdut.xbias.xr3
+ xrig.xdut.xcolumn0.gate xrig.xdut.xcolumn0.vls xrig.xdut.xcolumn0.xbuffer.nand
+ xrig.xdut.xcolumn0.xbuffer.nor xrig.xdut.xcolumn0.xbuffer.pull_down_late
+ xrig.xdut.xcolumn0.xbuffer.pull_up_late xrig.xdut.xcolumn0.xbuffer.request xrig.xdut.xcolumn0.xbuffer.vn
+ xrig.xdut.xcolumn0.xbuffer.vn_bar xrig.xdut.xcolumn0.xbuffer.vn_rc xrig.xdut.xcolumn0.xbuffer.vn_slow_bar
+ xrig.xdut.xcolumn0.xbuffer.vp xrig.xdut.xcolumn0.xbuffer.vp_bar xrig.xdut.xcolumn0.xbuffer.vp_rc
+ xrig.xdut.xcolumn0.xbuffer.vp_slow_bar xrig.xdut.xcolumn0.xread.reference
+ xrig.xdut.xcolumn0.xread.reference_top xrig.xdut.xcolumn0.xread.sense xrig.xdut.xcolumn0.xshift.cascode
+ xrig.xdut.xcolumn0.xshift.mirror xrig.xdut.xfooter.fgate xrig.xdut.xrail.bd xrig.xdut.xrail.ca
+ xrig.xdut.xrail.cc xrig.xdut.xrail.hold xrig.xdut.xrail.k1 xrig.xdut.xrail.k2 xrig.xdut.xrail.k3
+ xrig.xdut.xrail.rm xrig.xdut.sg xrig.xdut.xrail.ssrc xrig.xdut.xrail.tail xrig.xdut.xrail.vc
tran 10n 100u uic

* drive 5 us after release (a pwl corner puts a time point there) and at the end
let vdrv = v(vpp) - v(xrig.xdut.vl)
let final = vdrv[length(time) - 1]
let after5 = vecmax(vdrv * (abs(time - 85u) lt 1n))
let settle_err_pct = 100 * abs(after5 - final) / final
let vdrv_peak = vecmax(vdrv * (time gt 80u))
let vdrv_final = final

* worst vgs and vds over the thick-oxide devices; the eight columns are driven alike,
* so column 0 stands for all of them
let vgs_hv_max = 0
let step = vecmax(abs(v(xrig.vref) - v(xrig.xdut.en)))
let vgs_hv_max = (vgs_hv_max + step + abs(vgs_hv_max - step)) / 2
let step = vecmax(abs(v(xrig.xdut.en)))
let vgs_hv_max = (vgs_hv_max + step + abs(vgs_hv_max - step)) / 2
let step = vecmax(abs(v(vpp) - v(xrig.xdut.vbp)))
let vgs_hv_max = (vgs_hv_max + step + abs(vgs_hv_max - step)) / 2
let step = vecmax(abs(v(xrig.vref) - v(xrig.xdut.xbias.tail)))
let vgs_hv_max = (vgs_hv_max + step + abs(vgs_hv_max - step)) / 2
let step = vecmax(abs(v(xrig.xdut.xbias.tail) - v(xrig.xdut.vrs)))
let vgs_hv_max = (vgs_hv_max + step + abs(vgs_hv_max - step)) / 2
let step = vecmax(abs(v(xrig.xdut.xbias.om) - v(xrig.xdut.xbias.om1)))
let vgs_hv_max = (vgs_hv_max + step + abs(vgs_hv_max - step)) / 2
let step = vecmax(abs(v(xrig.xdut.xbias.om1)))
let vgs_hv_max = (vgs_hv_max + step + abs(vgs_hv_max - step)) / 2
let step = vecmax(abs(v(xrig.xdut.xbias.ob) - v(xrig.xdut.xbias.om)))
let vgs_hv_max = (vgs_hv_max + step + abs(vgs_hv_max - step)) / 2
let step = vecmax(abs(v(xrig.xdut.xbias.enb)))
let vgs_hv_max = (vgs_hv_max + step + abs(vgs_hv_max - step)) / 2
let step = vecmax(abs(v(xrig.xdut.xbias.go) - v(xrig.xdut.vr)))
let vgs_hv_max = (vgs_hv_max + step + abs(vgs_hv_max - step)) / 2
let step = vecmax(abs(v(xrig.xdut.xbias.g2) - v(xrig.xdut.xbias.x)))
let vgs_hv_max = (vgs_hv_max + step + abs(vgs_hv_max - step)) / 2
let step = vecmax(abs(v(xrig.xdut.xbias.g3) - v(xrig.xdut.xbias.xr3)))
let vgs_hv_max = (vgs_hv_max + step + abs(vgs_hv_max - step)) / 2
let step = vecmax(abs(v(xrig.xdut.xbias.g2) - v(xrig.xdut.xbias.xr)))
let vgs_hv_max = (vgs_hv_max + step + abs(vgs_hv_max - step)) / 2
let step = vecmax(abs(v(xrig.xdut.xbias.go) - v(xrig.xdut.xbias.vrr)))
let vgs_hv_max = (vgs_hv_max + step + abs(vgs_hv_max - step)) / 2
let step = vecmax(abs(v(xrig.xdut.vbn_ls)))
let vgs_hv_max = (vgs_hv_max + step + abs(vgs_hv_max - step)) / 2
let step = vecmax(abs(v(vdd)))
let vgs_hv_max = (vgs_hv_max + step + abs(vgs_hv_max - step)) / 2
let step = vecmax(abs(v(xrig.xdut.vr)))
let vgs_hv_max = (vgs_hv_max + step + abs(vgs_hv_max - step)) / 2
let step = vecmax(abs(v(xrig.xdut.xbias.scut) - v(xrig.xdut.xbias.sdet)))
let vgs_hv_max = (vgs_hv_max + step + abs(vgs_hv_max - step)) / 2
let step = vecmax(abs(v(xrig.xdut.va) - v(xrig.xdut.xrail.tail)))
let vgs_hv_max = (vgs_hv_max + step + abs(vgs_hv_max - step)) / 2
let step = vecmax(abs(v(xrig.xdut.xrail.tail) - v(xrig.xdut.xrail.vc)))
let vgs_hv_max = (vgs_hv_max + step + abs(vgs_hv_max - step)) / 2
let step = vecmax(abs(v(xrig.xdut.vb) - v(xrig.xdut.xrail.ca)))
let vgs_hv_max = (vgs_hv_max + step + abs(vgs_hv_max - step)) / 2
let step = vecmax(abs(v(xrig.xdut.vb) - v(xrig.xdut.xrail.cc)))
let vgs_hv_max = (vgs_hv_max + step + abs(vgs_hv_max - step)) / 2
let step = vecmax(abs(v(xrig.xdut.xrail.rm)))
let vgs_hv_max = (vgs_hv_max + step + abs(vgs_hv_max - step)) / 2
let step = vecmax(abs(v(xrig.xdut.sg) - v(xrig.xdut.xrail.ssrc)))
let vgs_hv_max = (vgs_hv_max + step + abs(vgs_hv_max - step)) / 2
let step = vecmax(abs(v(xrig.xdut.xrail.k1) - v(xrig.xdut.sg)))
let vgs_hv_max = (vgs_hv_max + step + abs(vgs_hv_max - step)) / 2
let step = vecmax(abs(v(xrig.xdut.xrail.k1) - v(xrig.xdut.xrail.k2)))
let vgs_hv_max = (vgs_hv_max + step + abs(vgs_hv_max - step)) / 2
let step = vecmax(abs(v(xrig.xdut.xrail.k2) - v(xrig.xdut.xrail.k3)))
let vgs_hv_max = (vgs_hv_max + step + abs(vgs_hv_max - step)) / 2
let step = vecmax(abs(v(xrig.xdut.xrail.k3)))
let vgs_hv_max = (vgs_hv_max + step + abs(vgs_hv_max - step)) / 2
let step = vecmax(abs(v(xrig.xdut.xrail.hold)))
let vgs_hv_max = (vgs_hv_max + step + abs(vgs_hv_max - step)) / 2
let step = vecmax(abs(v(xrig.xdut.xrail.bd)))
let vgs_hv_max = (vgs_hv_max + step + abs(vgs_hv_max - step)) / 2
let step = vecmax(abs(v(xrig.xdut.xfooter.fgate)))
let vgs_hv_max = (vgs_hv_max + step + abs(vgs_hv_max - step)) / 2
let step = vecmax(abs(v(vdd) - v(xrig.xdut.xcolumn0.xshift.cascode)))
let vgs_hv_max = (vgs_hv_max + step + abs(vgs_hv_max - step)) / 2
let step = vecmax(abs(v(vpp) - v(xrig.xdut.xcolumn0.vls)))
let vgs_hv_max = (vgs_hv_max + step + abs(vgs_hv_max - step)) / 2
let step = vecmax(abs(v(xrig.xdut.vl) - v(xrig.xdut.xcolumn0.vls)))
let vgs_hv_max = (vgs_hv_max + step + abs(vgs_hv_max - step)) / 2
let step = vecmax(abs(v(vpp) - v(xrig.xdut.xcolumn0.xbuffer.request)))
let vgs_hv_max = (vgs_hv_max + step + abs(vgs_hv_max - step)) / 2
let step = vecmax(abs(v(xrig.xdut.xcolumn0.xbuffer.nor) - v(xrig.xdut.xcolumn0.xbuffer.pull_down_late)))
let vgs_hv_max = (vgs_hv_max + step + abs(vgs_hv_max - step)) / 2
let step = vecmax(abs(v(xrig.xdut.vl) - v(xrig.xdut.xcolumn0.xbuffer.request)))
let vgs_hv_max = (vgs_hv_max + step + abs(vgs_hv_max - step)) / 2
let step = vecmax(abs(v(xrig.xdut.vl) - v(xrig.xdut.xcolumn0.xbuffer.pull_down_late)))
let vgs_hv_max = (vgs_hv_max + step + abs(vgs_hv_max - step)) / 2
let step = vecmax(abs(v(vpp) - v(xrig.xdut.xcolumn0.xbuffer.vp_bar)))
let vgs_hv_max = (vgs_hv_max + step + abs(vgs_hv_max - step)) / 2
let step = vecmax(abs(v(xrig.xdut.vl) - v(xrig.xdut.xcolumn0.xbuffer.vp_bar)))
let vgs_hv_max = (vgs_hv_max + step + abs(vgs_hv_max - step)) / 2
let step = vecmax(abs(v(vpp) - v(xrig.xdut.xcolumn0.xbuffer.pull_up_late)))
let vgs_hv_max = (vgs_hv_max + step + abs(vgs_hv_max - step)) / 2
let step = vecmax(abs(v(xrig.xdut.xcolumn0.xbuffer.nand) - v(xrig.xdut.xcolumn0.xbuffer.request)))
let vgs_hv_max = (vgs_hv_max + step + abs(vgs_hv_max - step)) / 2
let step = vecmax(abs(v(xrig.xdut.vl) - v(xrig.xdut.xcolumn0.xbuffer.pull_up_late)))
let vgs_hv_max = (vgs_hv_max + step + abs(vgs_hv_max - step)) / 2
let step = vecmax(abs(v(vpp) - v(xrig.xdut.xcolumn0.xbuffer.vn_bar)))
let vgs_hv_max = (vgs_hv_max + step + abs(vgs_hv_max - step)) / 2
let step = vecmax(abs(v(xrig.xdut.vl) - v(xrig.xdut.xcolumn0.xbuffer.vn_bar)))
let vgs_hv_max = (vgs_hv_max + step + abs(vgs_hv_max - step)) / 2
let step = vecmax(abs(v(vpp) - v(xrig.xdut.xcolumn0.xbuffer.vp)))
let vgs_hv_max = (vgs_hv_max + step + abs(vgs_hv_max - step)) / 2
let step = vecmax(abs(v(xrig.xdut.vl) - v(xrig.xdut.xcolumn0.xbuffer.vp)))
let vgs_hv_max = (vgs_hv_max + step + abs(vgs_hv_max - step)) / 2
let step = vecmax(abs(v(vpp) - v(xrig.xdut.xcolumn0.xbuffer.vp_rc)))
let vgs_hv_max = (vgs_hv_max + step + abs(vgs_hv_max - step)) / 2
let step = vecmax(abs(v(xrig.xdut.vl) - v(xrig.xdut.xcolumn0.xbuffer.vp_rc)))
let vgs_hv_max = (vgs_hv_max + step + abs(vgs_hv_max - step)) / 2
let step = vecmax(abs(v(vpp) - v(xrig.xdut.xcolumn0.xbuffer.vn)))
let vgs_hv_max = (vgs_hv_max + step + abs(vgs_hv_max - step)) / 2
let step = vecmax(abs(v(xrig.xdut.vl) - v(xrig.xdut.xcolumn0.xbuffer.vn)))
let vgs_hv_max = (vgs_hv_max + step + abs(vgs_hv_max - step)) / 2
let step = vecmax(abs(v(vpp) - v(xrig.xdut.xcolumn0.xbuffer.vn_rc)))
let vgs_hv_max = (vgs_hv_max + step + abs(vgs_hv_max - step)) / 2
let step = vecmax(abs(v(xrig.xdut.vl) - v(xrig.xdut.xcolumn0.xbuffer.vn_rc)))
let vgs_hv_max = (vgs_hv_max + step + abs(vgs_hv_max - step)) / 2
let step = vecmax(abs(v(vpp) - v(xrig.xdut.xcolumn0.gate)))
let vgs_hv_max = (vgs_hv_max + step + abs(vgs_hv_max - step)) / 2
let step = vecmax(abs(v(xrig.rden) - v(xrig.xdut.xcolumn0.xread.sense)))
let vgs_hv_max = (vgs_hv_max + step + abs(vgs_hv_max - step)) / 2
let step = vecmax(abs(v(xrig.rden) - v(xrig.xdut.xcolumn0.xread.reference)))
let vgs_hv_max = (vgs_hv_max + step + abs(vgs_hv_max - step)) / 2
let vds_hv_max = 0
let step = vecmax(abs(v(xrig.vref) - v(xrig.xdut.xbias.enb)))
let vds_hv_max = (vds_hv_max + step + abs(vds_hv_max - step)) / 2
let step = vecmax(abs(v(xrig.xdut.xbias.enb)))
let vds_hv_max = (vds_hv_max + step + abs(vds_hv_max - step)) / 2
let step = vecmax(abs(v(vpp) - v(xrig.xdut.xbias.tail)))
let vds_hv_max = (vds_hv_max + step + abs(vds_hv_max - step)) / 2
let step = vecmax(abs(v(xrig.xdut.xbias.om) - v(xrig.xdut.xbias.tail)))
let vds_hv_max = (vds_hv_max + step + abs(vds_hv_max - step)) / 2
let step = vecmax(abs(v(xrig.xdut.xbias.go) - v(xrig.xdut.xbias.tail)))
let vds_hv_max = (vds_hv_max + step + abs(vds_hv_max - step)) / 2
let step = vecmax(abs(v(xrig.xdut.xbias.om) - v(xrig.xdut.xbias.om1)))
let vds_hv_max = (vds_hv_max + step + abs(vds_hv_max - step)) / 2
let step = vecmax(abs(v(xrig.xdut.xbias.om1)))
let vds_hv_max = (vds_hv_max + step + abs(vds_hv_max - step)) / 2
let step = vecmax(abs(v(xrig.xdut.xbias.go) - v(xrig.xdut.xbias.ob)))
let vds_hv_max = (vds_hv_max + step + abs(vds_hv_max - step)) / 2
let step = vecmax(abs(v(xrig.xdut.xbias.ob)))
let vds_hv_max = (vds_hv_max + step + abs(vds_hv_max - step)) / 2
let step = vecmax(abs(v(xrig.xdut.xbias.go)))
let vds_hv_max = (vds_hv_max + step + abs(vds_hv_max - step)) / 2
let step = vecmax(abs(v(xrig.xdut.vr) - v(xrig.xdut.xbias.x)))
let vds_hv_max = (vds_hv_max + step + abs(vds_hv_max - step)) / 2
let step = vecmax(abs(v(xrig.xdut.vb) - v(xrig.xdut.xbias.x)))
let vds_hv_max = (vds_hv_max + step + abs(vds_hv_max - step)) / 2
let step = vecmax(abs(v(xrig.xdut.xbias.dcut)))
let vds_hv_max = (vds_hv_max + step + abs(vds_hv_max - step)) / 2
let step = vecmax(abs(v(vpp) - v(xrig.xdut.vbp)))
let vds_hv_max = (vds_hv_max + step + abs(vds_hv_max - step)) / 2
let step = vecmax(abs(v(xrig.xdut.vbp) - v(xrig.xdut.xbias.xr3)))
let vds_hv_max = (vds_hv_max + step + abs(vds_hv_max - step)) / 2
let step = vecmax(abs(v(xrig.xdut.xbias.xr) - v(xrig.xdut.xbias.xr3)))
let vds_hv_max = (vds_hv_max + step + abs(vds_hv_max - step)) / 2
let step = vecmax(abs(v(xrig.xdut.xbias.vrr) - v(xrig.xdut.xbias.xr)))
let vds_hv_max = (vds_hv_max + step + abs(vds_hv_max - step)) / 2
let step = vecmax(abs(v(xrig.xdut.xbias.rcut)))
let vds_hv_max = (vds_hv_max + step + abs(vds_hv_max - step)) / 2
let step = vecmax(abs(v(vpp) - v(xrig.xdut.vbn_ls)))
let vds_hv_max = (vds_hv_max + step + abs(vds_hv_max - step)) / 2
let step = vecmax(abs(v(xrig.xdut.vbn_ls)))
let vds_hv_max = (vds_hv_max + step + abs(vds_hv_max - step)) / 2
let step = vecmax(abs(v(vdd) - v(xrig.xdut.xbias.sdet)))
let vds_hv_max = (vds_hv_max + step + abs(vds_hv_max - step)) / 2
let step = vecmax(abs(v(xrig.xdut.xbias.sdet)))
let vds_hv_max = (vds_hv_max + step + abs(vds_hv_max - step)) / 2
let step = vecmax(abs(v(xrig.xdut.vbp) - v(xrig.xdut.xbias.scut)))
let vds_hv_max = (vds_hv_max + step + abs(vds_hv_max - step)) / 2
let step = vecmax(abs(v(xrig.xdut.xbias.scut)))
let vds_hv_max = (vds_hv_max + step + abs(vds_hv_max - step)) / 2
let step = vecmax(abs(v(vpp) - v(xrig.xdut.xrail.tail)))
let vds_hv_max = (vds_hv_max + step + abs(vds_hv_max - step)) / 2
let step = vecmax(abs(v(xrig.xdut.xrail.ca) - v(xrig.xdut.xrail.tail)))
let vds_hv_max = (vds_hv_max + step + abs(vds_hv_max - step)) / 2
let step = vecmax(abs(v(xrig.xdut.xrail.cc) - v(xrig.xdut.xrail.tail)))
let vds_hv_max = (vds_hv_max + step + abs(vds_hv_max - step)) / 2
let step = vecmax(abs(v(xrig.xdut.xrail.ca) - v(xrig.xdut.sg)))
let vds_hv_max = (vds_hv_max + step + abs(vds_hv_max - step)) / 2
let step = vecmax(abs(v(xrig.xdut.xrail.cc) - v(xrig.xdut.xrail.rm)))
let vds_hv_max = (vds_hv_max + step + abs(vds_hv_max - step)) / 2
let step = vecmax(abs(v(xrig.xdut.xrail.rm)))
let vds_hv_max = (vds_hv_max + step + abs(vds_hv_max - step)) / 2
let step = vecmax(abs(v(xrig.xdut.sg)))
let vds_hv_max = (vds_hv_max + step + abs(vds_hv_max - step)) / 2
let step = vecmax(abs(v(xrig.xdut.vl) - v(xrig.xdut.xrail.ssrc)))
let vds_hv_max = (vds_hv_max + step + abs(vds_hv_max - step)) / 2
let step = vecmax(abs(v(xrig.xdut.xrail.ssrc)))
let vds_hv_max = (vds_hv_max + step + abs(vds_hv_max - step)) / 2
let step = vecmax(abs(v(xrig.xdut.xrail.k1) - v(xrig.xdut.sg)))
let vds_hv_max = (vds_hv_max + step + abs(vds_hv_max - step)) / 2
let step = vecmax(abs(v(xrig.xdut.xrail.k1) - v(xrig.xdut.xrail.k2)))
let vds_hv_max = (vds_hv_max + step + abs(vds_hv_max - step)) / 2
let step = vecmax(abs(v(xrig.xdut.xrail.k2) - v(xrig.xdut.xrail.k3)))
let vds_hv_max = (vds_hv_max + step + abs(vds_hv_max - step)) / 2
let step = vecmax(abs(v(xrig.xdut.xrail.k3)))
let vds_hv_max = (vds_hv_max + step + abs(vds_hv_max - step)) / 2
let step = vecmax(abs(v(vdd) - v(xrig.xdut.xrail.hold)))
let vds_hv_max = (vds_hv_max + step + abs(vds_hv_max - step)) / 2
let step = vecmax(abs(v(xrig.xdut.xrail.hold)))
let vds_hv_max = (vds_hv_max + step + abs(vds_hv_max - step)) / 2
let step = vecmax(abs(v(xrig.xdut.xrail.bd)))
let vds_hv_max = (vds_hv_max + step + abs(vds_hv_max - step)) / 2
let step = vecmax(abs(v(vpp) - v(xrig.xdut.xrail.bd)))
let vds_hv_max = (vds_hv_max + step + abs(vds_hv_max - step)) / 2
let step = vecmax(abs(v(vpp) - v(xrig.xdut.vl)))
let vds_hv_max = (vds_hv_max + step + abs(vds_hv_max - step)) / 2
let step = vecmax(abs(v(fb)))
let vds_hv_max = (vds_hv_max + step + abs(vds_hv_max - step)) / 2
let step = vecmax(abs(v(xrig.xdut.xcolumn0.xshift.mirror)))
let vds_hv_max = (vds_hv_max + step + abs(vds_hv_max - step)) / 2
let step = vecmax(abs(v(xrig.xdut.xcolumn0.vls) - v(xrig.xdut.xcolumn0.xshift.cascode)))
let vds_hv_max = (vds_hv_max + step + abs(vds_hv_max - step)) / 2
let step = vecmax(abs(v(vpp) - v(xrig.xdut.xcolumn0.xbuffer.request)))
let vds_hv_max = (vds_hv_max + step + abs(vds_hv_max - step)) / 2
let step = vecmax(abs(v(xrig.xdut.vl) - v(xrig.xdut.xcolumn0.xbuffer.request)))
let vds_hv_max = (vds_hv_max + step + abs(vds_hv_max - step)) / 2
let step = vecmax(abs(v(vpp) - v(xrig.xdut.xcolumn0.xbuffer.nor)))
let vds_hv_max = (vds_hv_max + step + abs(vds_hv_max - step)) / 2
let step = vecmax(abs(v(xrig.xdut.xcolumn0.xbuffer.nor) - v(xrig.xdut.xcolumn0.xbuffer.vp_bar)))
let vds_hv_max = (vds_hv_max + step + abs(vds_hv_max - step)) / 2
let step = vecmax(abs(v(xrig.xdut.vl) - v(xrig.xdut.xcolumn0.xbuffer.vp_bar)))
let vds_hv_max = (vds_hv_max + step + abs(vds_hv_max - step)) / 2
let step = vecmax(abs(v(vpp) - v(xrig.xdut.xcolumn0.xbuffer.vp)))
let vds_hv_max = (vds_hv_max + step + abs(vds_hv_max - step)) / 2
let step = vecmax(abs(v(xrig.xdut.vl) - v(xrig.xdut.xcolumn0.xbuffer.vp)))
let vds_hv_max = (vds_hv_max + step + abs(vds_hv_max - step)) / 2
let step = vecmax(abs(v(vpp) - v(xrig.xdut.xcolumn0.xbuffer.vn_bar)))
let vds_hv_max = (vds_hv_max + step + abs(vds_hv_max - step)) / 2
let step = vecmax(abs(v(xrig.xdut.xcolumn0.xbuffer.nand) - v(xrig.xdut.xcolumn0.xbuffer.vn_bar)))
let vds_hv_max = (vds_hv_max + step + abs(vds_hv_max - step)) / 2
let step = vecmax(abs(v(xrig.xdut.vl) - v(xrig.xdut.xcolumn0.xbuffer.nand)))
let vds_hv_max = (vds_hv_max + step + abs(vds_hv_max - step)) / 2
let step = vecmax(abs(v(vpp) - v(xrig.xdut.xcolumn0.xbuffer.vn)))
let vds_hv_max = (vds_hv_max + step + abs(vds_hv_max - step)) / 2
let step = vecmax(abs(v(xrig.xdut.vl) - v(xrig.xdut.xcolumn0.xbuffer.vn)))
let vds_hv_max = (vds_hv_max + step + abs(vds_hv_max - step)) / 2
let step = vecmax(abs(v(vpp) - v(xrig.xdut.xcolumn0.xbuffer.vp_slow_bar)))
let vds_hv_max = (vds_hv_max + step + abs(vds_hv_max - step)) / 2
let step = vecmax(abs(v(xrig.xdut.vl) - v(xrig.xdut.xcolumn0.xbuffer.vp_slow_bar)))
let vds_hv_max = (vds_hv_max + step + abs(vds_hv_max - step)) / 2
let step = vecmax(abs(v(vpp) - v(xrig.xdut.xcolumn0.xbuffer.pull_up_late)))
let vds_hv_max = (vds_hv_max + step + abs(vds_hv_max - step)) / 2
let step = vecmax(abs(v(xrig.xdut.vl) - v(xrig.xdut.xcolumn0.xbuffer.pull_up_late)))
let vds_hv_max = (vds_hv_max + step + abs(vds_hv_max - step)) / 2
let step = vecmax(abs(v(vpp) - v(xrig.xdut.xcolumn0.xbuffer.vn_slow_bar)))
let vds_hv_max = (vds_hv_max + step + abs(vds_hv_max - step)) / 2
let step = vecmax(abs(v(xrig.xdut.vl) - v(xrig.xdut.xcolumn0.xbuffer.vn_slow_bar)))
let vds_hv_max = (vds_hv_max + step + abs(vds_hv_max - step)) / 2
let step = vecmax(abs(v(vpp) - v(xrig.xdut.xcolumn0.xbuffer.pull_down_late)))
let vds_hv_max = (vds_hv_max + step + abs(vds_hv_max - step)) / 2
let step = vecmax(abs(v(xrig.xdut.vl) - v(xrig.xdut.xcolumn0.xbuffer.pull_down_late)))
let vds_hv_max = (vds_hv_max + step + abs(vds_hv_max - step)) / 2
let step = vecmax(abs(v(vpp) - v(xrig.xdut.xcolumn0.gate)))
let vds_hv_max = (vds_hv_max + step + abs(vds_hv_max - step)) / 2
let step = vecmax(abs(v(xrig.xdut.vl) - v(xrig.xdut.xcolumn0.gate)))
let vds_hv_max = (vds_hv_max + step + abs(vds_hv_max - step)) / 2
let step = vecmax(abs(v(fz0) - v(vpp)))
let vds_hv_max = (vds_hv_max + step + abs(vds_hv_max - step)) / 2
let step = vecmax(abs(v(fz0) - v(xrig.xdut.xcolumn0.xread.sense)))
let vds_hv_max = (vds_hv_max + step + abs(vds_hv_max - step)) / 2
let step = vecmax(abs(v(xrig.xdut.xcolumn0.xread.reference) - v(xrig.xdut.xcolumn0.xread.reference_top)))
let vds_hv_max = (vds_hv_max + step + abs(vds_hv_max - step)) / 2

echo "settle_err_pct = $&settle_err_pct"
echo "vdrv_peak = $&vdrv_peak"
echo "vdrv_final = $&vdrv_final"
echo "vgs_hv_max = $&vgs_hv_max"
echo "vds_hv_max = $&vds_hv_max"
.endc
.end
