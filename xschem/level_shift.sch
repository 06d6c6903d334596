v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -600 0 0 {name=p1 lab=VPP}
C {devices/iopin.sym} -400 -570 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -400 -540 0 0 {name=p3 lab=VDD}
C {devices/ipin.sym} -400 -510 0 0 {name=p4 lab=vbn_ls}
C {devices/ipin.sym} -400 -480 0 0 {name=p5 lab=col_en}
C {devices/opin.sym} -400 -450 0 0 {name=p6 lab=VLS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 200 0 0 {name=M1
W=20
L=2
nf=10
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 1 {name=l7 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} -20 200 0 0 {name=l8 sig_type=std_logic lab=vbn_ls}
C {devices/lab_pin.sym} 20 230 0 1 {name=l9 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 200 0 1 {name=l10 sig_type=std_logic lab=VSS}
T {10 copies of the 2/2 bias device, 100 ua} 90 210 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=M2
W=4
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 20 70 0 1 {name=l11 sig_type=std_logic lab=cascode}
C {devices/lab_pin.sym} -20 100 0 0 {name=l12 sig_type=std_logic lab=col_en}
C {devices/lab_pin.sym} 20 130 0 1 {name=l13 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 20 100 0 1 {name=l14 sig_type=std_logic lab=VSS}
T {gates the mirror, few mv at 100 ua} 90 110 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 0 0 0 {name=M3
W=10
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l15 sig_type=std_logic lab=VLS}
C {devices/lab_pin.sym} -20 0 0 0 {name=l16 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 30 0 1 {name=l17 sig_type=std_logic lab=cascode}
C {devices/lab_pin.sym} 20 0 0 1 {name=l18 sig_type=std_logic lab=VSS}
T {cascode takes the vpp swing off the mirror} 90 10 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 300 -400 0 0 {name=R1
W=1
L=45
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 300 -430 0 1 {name=l19 sig_type=std_logic lab=VPP}
C {devices/lab_pin.sym} 300 -370 0 1 {name=l20 sig_type=std_logic lab=r1}
C {devices/lab_pin.sym} 280 -400 0 0 {name=l21 sig_type=std_logic lab=VPP}
T {one unit, matches r1 of the bias} 330 -390 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 300 -300 0 0 {name=R2
W=1
L=45
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 300 -330 0 1 {name=l22 sig_type=std_logic lab=r1}
C {devices/lab_pin.sym} 300 -270 0 1 {name=l23 sig_type=std_logic lab=r2}
C {devices/lab_pin.sym} 280 -300 0 0 {name=l24 sig_type=std_logic lab=VPP}
T {one unit} 330 -290 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 300 -200 0 0 {name=R3
W=1
L=45
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 300 -230 0 1 {name=l25 sig_type=std_logic lab=r2}
C {devices/lab_pin.sym} 300 -170 0 1 {name=l26 sig_type=std_logic lab=VLS}
C {devices/lab_pin.sym} 280 -200 0 0 {name=l27 sig_type=std_logic lab=VPP}
T {one unit, parallel to r4 + r5} 330 -190 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 500 -300 0 0 {name=R4
W=1
L=45
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 500 -330 0 1 {name=l28 sig_type=std_logic lab=r2}
C {devices/lab_pin.sym} 500 -270 0 1 {name=l29 sig_type=std_logic lab=r3}
C {devices/lab_pin.sym} 480 -300 0 0 {name=l30 sig_type=std_logic lab=VPP}
T {one unit} 530 -290 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 500 -200 0 0 {name=R5
W=1
L=45
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 500 -230 0 1 {name=l31 sig_type=std_logic lab=r3}
C {devices/lab_pin.sym} 500 -170 0 1 {name=l32 sig_type=std_logic lab=VLS}
C {devices/lab_pin.sym} 480 -200 0 0 {name=l33 sig_type=std_logic lab=VPP}
T {one unit} 530 -190 0 0 0.15 0.15 {}
