* one fuse column: level shift, dead-time buffer, high-side switch, read path

.subckt column VPP VDD VSS VL vbn_ls col_en rden strobe FZ FB q
xshift VPP VSS VDD vbn_ls col_en vls level_shift
xbuffer VPP VL vls gate dt_buffer
xswitch VPP gate FZ fuse_switch
xread VDD VSS FZ rden strobe q FB read_col

* wire loads, estimated
cvls vls VSS 30f
cgate gate VSS 50f
cfz FZ VSS 150f
.ends column
