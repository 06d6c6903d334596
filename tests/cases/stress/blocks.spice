* leaf blocks of a small rig for the stress list tests
.subckt switch VPP GATE FZ
XM1 FZ GATE VPP VPP sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=10 nf=2 ad='int((nf+1)/2) * W/nf * 0.29'
+ as='int((nf+2)/2) * W/nf * 0.29' m=1
XR1 GATE VPP VPP sky130_fd_pr__res_high_po W=1 L=900 mult=1 m=1
.ends

.subckt isolate VSS FZ EN SENSE
XM1 FZ EN SENSE VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=10 nf=1
.ends

.subckt latch VDD VSS SENSE Q
XM1 Q SENSE VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1
XM2 Q SENSE VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1
XC1 SENSE hold sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 m=1
XC2 hold VSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 m=1
.ends
