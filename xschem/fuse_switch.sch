v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -600 0 0 {name=p1 lab=VPP}
C {devices/ipin.sym} -400 -570 0 0 {name=p2 lab=GATE}
C {devices/iopin.sym} -400 -540 0 0 {name=p3 lab=FZ}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 0 0 0 {name=M1
W=110
L=0.5
nf=10
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l4 sig_type=std_logic lab=VPP}
C {devices/lab_pin.sym} -20 0 0 0 {name=l5 sig_type=std_logic lab=GATE}
C {devices/lab_pin.sym} 20 30 0 1 {name=l6 sig_type=std_logic lab=FZ}
C {devices/lab_pin.sym} 20 0 0 1 {name=l7 sig_type=std_logic lab=VPP}
T {14 ma into 300 ohm at ss_hot, vpp 5.5 v, drive 4.365 v} 90 10 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 400 0 0 0 {name=R1
W=1
L=900
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 400 -30 0 1 {name=l8 sig_type=std_logic lab=VPP}
C {devices/lab_pin.sym} 400 30 0 1 {name=l9 sig_type=std_logic lab=GATE}
C {devices/lab_pin.sym} 380 0 0 0 {name=l10 sig_type=std_logic lab=VPP}
T {keeper, 300 kohm holds gate at vpp asleep} 430 10 0 0 0.15 0.15 {}
