drive: VPP - VL over VPP 5.5 to 9.0 V

* supplies and reference
vsupply vpp_src 0 {vpp}
rvpp vpp_src vpp_r 1
lvpp vpp_r VPP 3n
vdd VDD 0 {vdd}
vref vref_src 0 1.2
rref vref_src VREF 1k

* power-down low, through kit buffer and the row's enable inverter
vpd pd_src 0 pwl(0 0 1u 0)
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

* unit resistor for the current read-out, not part of the macro
xunit unit_top 0 0 sky130_fd_pr__res_high_po w=1 l=45
vunit unit_top 0 1

.control
save VPP VL va xbias.vr vunit#branch
op
let runit = -1 / vunit#branch
dc vsupply 5.5 9.0 0.25
let vdrv = v(VPP) - v(VL)
let vdrv_min = vecmin(vdrv)
let vdrv_max = vecmax(vdrv)
let last = length(vdrv) - 1
let i_top_ua = 1e6 * (v(VPP)[last] - v(va)[last]) / (15 * op1.runit)
let i_bot_ua = 1e6 * v(xbias.vr)[last] / (8 * op1.runit)
print vdrv
echo "vdrv_min = $&vdrv_min"
echo "vdrv_max = $&vdrv_max"
echo "i_top_ua = $&i_top_ua"
echo "i_bot_ua = $&i_bot_ua"
.endc
.end
