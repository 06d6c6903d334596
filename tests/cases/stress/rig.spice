* small rig for the stress list tests
.include blocks.spice

.subckt rig VPP VDD VSS GATE EN Q
xswitch VPP GATE fz switch
xisolate VSS fz EN sense isolate
xlatch VDD VSS sense Q latch
cfz fz VSS 10f
.ends rig
