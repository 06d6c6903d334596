* one fuse column: level shift, dead-time buffer, high-side switch, read path

.subckt column VPP VDD VSS VL vbn_ls col_en ready rden strobe mblown mintact FZ FB q
* no switch conducts before the rail is ready: col_en reaches the level shifter through ready
xgate col_en ready VSS VDD col_on enable_gate
xshift VPP VSS VDD vbn_ls col_on vls level_shift
xbuffer VPP VL vls gate dt_buffer
xswitch VPP gate FZ fuse_switch
xread VDD VSS FZ rden strobe q FB mblown mintact read_col

* wire loads, estimated
cvls vls VSS 30f
cgate gate VSS 50f
cfz FZ VSS 150f
.ends column
