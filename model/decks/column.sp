model fit: one column's switch into a fuse and the footer, and the load that it puts on VL
.include @HEADER@
.include @NETLIST@
.include @KIT@

vsrc vpp 0 {vpp}
vsupply vdd 0 {vdd}

* VL held at the drive below VPP; the ammeter reads the column's current into VL
vdrive vpp vl_src 4.5
vmeter vl vl_src 0

* vbn_ls as bias_gen makes it: I0 = VREF / R1 into a W 2 um, L 2 um diode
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
fvbn 0 vbn_ls vi0 1
xdiode vbn_ls vbn_ls 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

vcol col_en 0 0
xshift vpp 0 vdd vbn_ls col_en vls level_shift
xbuffer vpp vl vls gate dt_buffer
xswitch vpp gate fz fuse_switch
rfuse fz fb 300

* footer on, PGND at ground
vfen fen 0 {vdd}
xfooter fb 0 vdd fen 0 footer

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
* nodes between off devices let the default gmin steps land on false operating points, which moved the
* drive by up to 2 mV between VPP points, so more steps are taken
option gminsteps=20
save vpp vl fz fb vmeter#branch

* column idle and programming at the nominal drive
dc vsrc 5.5 9.0 0.5
wrdata column_idle.txt v(vpp) v(vl) v(fz) v(fb) vmeter#branch
alter vcol dc = @VDD@
dc vsrc 5.5 9.0 0.5
wrdata column_on.txt v(vpp) v(vl) v(fz) v(fb) vmeter#branch

* switch law: drives and fuse resistances
foreach drive 4.0 4.5 5.0
  alter vdrive dc = $drive
  foreach ohm 200 300 1000
    alter rfuse $ohm
    dc vsrc 5.5 9.0 0.5
    wrdata switch_{$drive}_{$ohm}.txt v(vpp) v(vl) v(fz) v(fb)
  end
end
echo "deck done"
.endc
.end
