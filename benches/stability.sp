stability: rail and bias loop gain through Tian probes

* supplies and reference
vsupply vpp_src 0 {vpp}
rvpp vpp_src vpp_r 1
lvpp vpp_r VPP 3n
vdd VDD 0 {vdd}
vref vref_src 0 1.2
rref vref_src VREF 1k

* awake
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

* one switch on: its 300 k keeper pulls VL up through the buffer pull-down, and its gate
* capacitance hangs on VL; stand-in values, open in the idle state
rkeeper VPP VL 1e12
cgate VL VPP 1f

* probes across the met1 links; the links are opened below, so each loop closes through its probe
vrail_probe xrail.vcs xrail.vc dc 0 ac 0
irail_probe 0 xrail.vc dc 0 ac 0
vbias_probe xbias.vrs xbias.vr dc 0 ac 0
ibias_probe 0 xbias.vr dc 0 ac 0

.control
save xrail.vcs vrail_probe#branch xbias.vrs vbias_probe#branch
set wr_singlescale
set wr_vecnames
alter r.xrail.rlb resistance = 1e15
alter r.xbias.rlb resistance = 1e15

* bias loop
alter vbias_probe acmag = 1
ac dec 20 10 1g
wrdata bias_v.txt v(xbias.vrs) i(vbias_probe)
alter vbias_probe acmag = 0
alter ibias_probe acmag = 1
ac dec 20 10 1g
wrdata bias_i.txt v(xbias.vrs) i(vbias_probe)
alter ibias_probe acmag = 0

* rail loop, no switch on
alter vrail_probe acmag = 1
ac dec 20 10 1g
wrdata rail_idle_v.txt v(xrail.vcs) i(vrail_probe)
alter vrail_probe acmag = 0
alter irail_probe acmag = 1
ac dec 20 10 1g
wrdata rail_idle_i.txt v(xrail.vcs) i(vrail_probe)
alter irail_probe acmag = 0

* rail loop, VL light: no wire or buffer load
alter cvl capacitance = 1f
alter cbuffers capacitance = 1f
alter vrail_probe acmag = 1
ac dec 20 10 1g
wrdata rail_light_v.txt v(xrail.vcs) i(vrail_probe)
alter vrail_probe acmag = 0
alter irail_probe acmag = 1
ac dec 20 10 1g
wrdata rail_light_i.txt v(xrail.vcs) i(vrail_probe)
alter irail_probe acmag = 0
alter cvl capacitance = 400f
alter cbuffers capacitance = 160f

* rail loop, one switch on
alter rkeeper resistance = 300k
alter cgate capacitance = 220f
alter vrail_probe acmag = 1
ac dec 20 10 1g
wrdata rail_switch_v.txt v(xrail.vcs) i(vrail_probe)
alter vrail_probe acmag = 0
alter irail_probe acmag = 1
ac dec 20 10 1g
wrdata rail_switch_i.txt v(xrail.vcs) i(vrail_probe)
alter irail_probe acmag = 0

* rail loop, VL heavy: switch on and twice the wire
alter cvl capacitance = 800f
alter vrail_probe acmag = 1
ac dec 20 10 1g
wrdata rail_heavy_v.txt v(xrail.vcs) i(vrail_probe)
alter vrail_probe acmag = 0
alter irail_probe acmag = 1
ac dec 20 10 1g
wrdata rail_heavy_i.txt v(xrail.vcs) i(vrail_probe)
.endc
.end
