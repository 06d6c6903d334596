v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -600 0 0 {name=p1 lab=VL}
C {devices/iopin.sym} -400 -570 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 -540 0 0 {name=p3 lab=en}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 0 0 0 {name=MCLAMP
W=200
L=1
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
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=VL}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=vg}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {on with VL as its source below VSS, 300 uA or more at -0.3 V hot} 90 10 0 0 0.15 0.15 {}
T {L 1 um, since at 0.5 um DIBL lets 17 uA through at VL 4.5 V and 1 uA asleep at ff_hot} 90 30 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 0 0 0 {name=MREF1
W=200
L=1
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
C {devices/lab_pin.sym} 420 -30 0 1 {name=l5 sig_type=std_logic lab=vg}
C {devices/lab_pin.sym} 380 0 0 0 {name=l6 sig_type=std_logic lab=vg}
C {devices/lab_pin.sym} 420 30 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 0 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {replica, two clamp copies, so the clamp idles at half the feed} 490 10 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 200 0 0 {name=MREF2
W=200
L=1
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
C {devices/lab_pin.sym} 420 170 0 1 {name=l9 sig_type=std_logic lab=vg}
C {devices/lab_pin.sym} 380 200 0 0 {name=l10 sig_type=std_logic lab=vg}
C {devices/lab_pin.sym} 420 230 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 200 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {replica} 490 210 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 800 0 0 0 {name=RFEED
W=1
L=1200
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 800 -30 0 1 {name=l13 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 800 30 0 1 {name=l14 sig_type=std_logic lab=vg}
C {devices/lab_pin.sym} 780 0 0 0 {name=l15 sig_type=std_logic lab=VSS}
T {400 kohm, 2 to 5 uA from en, none asleep or without VDD} 830 10 0 0 0.15 0.15 {}
