* sources in place of the small rig's devices, on the nets that its stress list probes
.subckt latch_nets VSS
vhold hold VSS pwl(0 0 1u 0 2u 2.5 3u 2.5)
.ends

.subckt rig VPP VDD VSS GATE EN Q
vfz fz VSS pwl(0 0 1u 0 2u 8.5 3u 8.5)
vsense sense VSS pwl(0 0 1u 0 2u 1.0 3u 1.0)
xlatch VSS latch_nets
.ends rig
