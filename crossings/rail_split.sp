rail_split: rail_ratio's deck with the divider tap, to split the ratio's error into amplifier offset and divider
.include build/xschem/dt_buffer.spice
.include build/xschem/fuse_switch.spice

vsrc vpp 0 {vpp}
vsupply vdd 0 {vdd}

* VA 2.25 V below VPP through the string's own fifteen units
vva vpp va_src 2.25
xra1 va_src ra1 0 sky130_fd_pr__res_high_po w=1 l=45
xra2 ra1 ra2 0 sky130_fd_pr__res_high_po w=1 l=45
xra3 ra2 ra3 0 sky130_fd_pr__res_high_po w=1 l=45
xra4 ra3 ra4 0 sky130_fd_pr__res_high_po w=1 l=45
xra5 ra4 ra5 0 sky130_fd_pr__res_high_po w=1 l=45
xra6 ra5 ra6 0 sky130_fd_pr__res_high_po w=1 l=45
xra7 ra6 ra7 0 sky130_fd_pr__res_high_po w=1 l=45
xra8 ra7 ra8 0 sky130_fd_pr__res_high_po w=1 l=45
xra9 ra8 ra9 0 sky130_fd_pr__res_high_po w=1 l=45
xra10 ra9 ra10 0 sky130_fd_pr__res_high_po w=1 l=45
xra11 ra10 ra11 0 sky130_fd_pr__res_high_po w=1 l=45
xra12 ra11 ra12 0 sky130_fd_pr__res_high_po w=1 l=45
xra13 ra12 ra13 0 sky130_fd_pr__res_high_po w=1 l=45
xra14 ra13 ra14 0 sky130_fd_pr__res_high_po w=1 l=45
xra15 ra14 va 0 sky130_fd_pr__res_high_po w=1 l=45

* I0 = VREF / R1 as bias_gen sets it, so that VB keeps its 23 units at every corner
vref r1_top 0 1.2
xr1_1 r1_top r1_1 0 sky130_fd_pr__res_high_po w=1 l=45
xr1_2 r1_1 r1_2 0 sky130_fd_pr__res_high_po w=1 l=45
xr1_3 r1_2 r1_3 0 sky130_fd_pr__res_high_po w=1 l=45
xr1_4 r1_3 r1_4 0 sky130_fd_pr__res_high_po w=1 l=45
xr1_5 r1_4 r1_5 0 sky130_fd_pr__res_high_po w=1 l=45
xr1_6 r1_5 r1_6 0 sky130_fd_pr__res_high_po w=1 l=45
xr1_7 r1_6 r1_7 0 sky130_fd_pr__res_high_po w=1 l=45
xr1_8 r1_7 r1_bottom 0 sky130_fd_pr__res_high_po w=1 l=45
vi0 r1_bottom 0 0

* bias_gen's mirror: vbp diode and the string to VB, both at I0
xmref vbp vbp vpp vpp sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
fvbp vbp 0 vi0 1
xrb1 vpp rb1 0 sky130_fd_pr__res_high_po w=1 l=45
xrb2 rb1 rb2 0 sky130_fd_pr__res_high_po w=1 l=45
xrb3 rb2 rb3 0 sky130_fd_pr__res_high_po w=1 l=45
xrb4 rb3 rb4 0 sky130_fd_pr__res_high_po w=1 l=45
xrb5 rb4 rb5 0 sky130_fd_pr__res_high_po w=1 l=45
xrb6 rb5 rb6 0 sky130_fd_pr__res_high_po w=1 l=45
xrb7 rb6 rb7 0 sky130_fd_pr__res_high_po w=1 l=45
xrb8 rb7 rb8 0 sky130_fd_pr__res_high_po w=1 l=45
xrb9 rb8 rb9 0 sky130_fd_pr__res_high_po w=1 l=45
xrb10 rb9 rb10 0 sky130_fd_pr__res_high_po w=1 l=45
xrb11 rb10 rb11 0 sky130_fd_pr__res_high_po w=1 l=45
xrb12 rb11 rb12 0 sky130_fd_pr__res_high_po w=1 l=45
xrb13 rb12 rb13 0 sky130_fd_pr__res_high_po w=1 l=45
xrb14 rb13 rb14 0 sky130_fd_pr__res_high_po w=1 l=45
xrb15 rb14 rb15 0 sky130_fd_pr__res_high_po w=1 l=45
xrb16 rb15 rb16 0 sky130_fd_pr__res_high_po w=1 l=45
xrb17 rb16 rb17 0 sky130_fd_pr__res_high_po w=1 l=45
xrb18 rb17 rb18 0 sky130_fd_pr__res_high_po w=1 l=45
xrb19 rb18 rb19 0 sky130_fd_pr__res_high_po w=1 l=45
xrb20 rb19 rb20 0 sky130_fd_pr__res_high_po w=1 l=45
xrb21 rb20 rb21 0 sky130_fd_pr__res_high_po w=1 l=45
xrb22 rb21 rb22 0 sky130_fd_pr__res_high_po w=1 l=45
xrb23 rb22 vb 0 sky130_fd_pr__res_high_po w=1 l=45
fvb vb 0 vi0 1

* enable from the core
xen vdd 0 0 vdd vdd en sky130_fd_sc_hd__buf_2

xdut vpp 0 vdd en va vb vbp vl ao sg rail_reg
* loop probe link, as one level up
rlink ao sg sky130_fd_pr__res_generic_m1 w=1 l=1

* rail loads: eight idle dead-time buffers and one switch gate
xdt0 vpp vl vpp gate0 dt_buffer
xdt1 vpp vl vpp gate1 dt_buffer
xdt2 vpp vl vpp gate2 dt_buffer
xdt3 vpp vl vpp gate3 dt_buffer
xdt4 vpp vl vpp gate4 dt_buffer
xdt5 vpp vl vpp gate5 dt_buffer
xdt6 vpp vl vpp gate6 dt_buffer
xdt7 vpp vl vpp gate7 dt_buffer
xswitch vpp gate0 fz fuse_switch
rfuse fz 0 200

.control
set num_threads=1
save vpp va vl vb xdut.vc
dc vsrc 5.5 9.0 0.25
let vdrv = v(vpp) - v(vl)
let ratio = vdrv / (v(vpp) - v(va))
let err = 50 * abs(ratio - 2)
let err_pct = vecmax(err)
let ratio_min = vecmin(ratio)
let ratio_max = vecmax(ratio)
let vdrv_min = vecmin(vdrv)
let vdrv_max = vecmax(vdrv)
let vb_drop = vecmax(v(vpp) - v(vb))
print ratio
echo "err_pct = $&err_pct"
echo "ratio_min = $&ratio_min"
echo "ratio_max = $&ratio_max"
echo "vdrv_min = $&vdrv_min"
echo "vdrv_max = $&vdrv_max"
echo "vb_drop = $&vb_drop"

* the amplifier's offset and the divider's own ratio, each as its share of the drive at VPP 7.0 V
let middle = 6
let offset_mv = 1000 * (v(xdut.vc)[middle] - v(va)[middle])
let divider = vdrv[middle] / (v(vpp)[middle] - v(xdut.vc)[middle])
let drive_offset_mv = -2 * offset_mv
let drive_divider_mv = 1000 * (divider - 2) * (v(vpp)[middle] - v(xdut.vc)[middle])
let drive_mv = 1000 * (vdrv[middle] - 4.5)
let vpp_at = v(vpp)[middle]
echo "vpp_at = $&vpp_at"
echo "offset_mv = $&offset_mv"
echo "divider = $&divider"
echo "drive_offset_mv = $&drive_offset_mv"
echo "drive_divider_mv = $&drive_divider_mv"
echo "drive_mv = $&drive_mv"
.endc
.end
