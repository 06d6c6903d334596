model fit: rail_reg alone, (VPP - VL) / (VPP - VA) over VPP and temperature, and its load regulation
.include @HEADER@
.include @NETLIST@
.include @KIT@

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

* I0 = VREF / R1, mirrored into vbp and the 23 units to VB, as bias_gen makes them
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

xen vdd 0 0 vdd vdd en sky130_fd_sc_hd__buf_2
xdut vpp 0 vdd en va vb vbp vl ao sg rail_reg
rlink ao sg sky130_fd_pr__res_generic_m1 w=1 l=1

* the macro's idle loads on VL: eight buffers and switches, and the clamp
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
xclamp vl 0 en vl_clamp

* extra load current into VL
iload vpp vl dc 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
* nodes between off devices let the default gmin steps land on false operating points, which moved the
* drive by up to 2 mV between VPP points, so more steps are taken
option gminsteps=20
save vpp va vl
foreach celsius -40 27 125
  option temp=$celsius
  dc vsrc 5.5 9.0 0.5
  wrdata rail_{$celsius}.txt v(vpp) v(va) v(vl)
end
option temp=@TEMP@
dc vsrc 5.5 9.0 0.5
wrdata rail_corner.txt v(vpp) v(va) v(vl)
alter iload dc = @ILOAD@
dc vsrc 5.5 9.0 0.5
wrdata rail_load.txt v(vpp) v(va) v(vl)
echo "deck done"
.endc
.end
