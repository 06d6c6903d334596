v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -600 0 0 {name=p1 lab=FB}
C {devices/iopin.sym} -400 -570 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -400 -540 0 0 {name=p3 lab=VDD}
C {devices/ipin.sym} -400 -510 0 0 {name=p4 lab=fen}
C {devices/iopin.sym} -400 -480 0 0 {name=p5 lab=PGND}
T {program current returns through its own ground pin} -360 -480 0 0 0.15 0.15 {}
C {sky130_stdcells/buf_8.sym} -200 0 0 0 {name=x1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -240 0 0 0 {name=l5 sig_type=std_logic lab=fen}
C {devices/lab_pin.sym} -160 0 0 1 {name=l6 sig_type=std_logic lab=fgate}
T {drives 1.9 pf of gate in a few ns} -240 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 100 0 0 0 {name=M1
W=940
L=0.5
nf=94
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 120 -30 0 1 {name=l7 sig_type=std_logic lab=FB}
C {devices/lab_pin.sym} 80 0 0 0 {name=l8 sig_type=std_logic lab=fgate}
C {devices/lab_pin.sym} 120 30 0 1 {name=l9 sig_type=std_logic lab=PGND}
C {devices/lab_pin.sym} 120 0 0 1 {name=l10 sig_type=std_logic lab=VSS}
T {0.1 v at 14 ma with gate at 1.62 v, ss_hot} 190 10 0 0 0.15 0.15 {}
