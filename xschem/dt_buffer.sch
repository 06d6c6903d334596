v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -600 0 0 {name=p1 lab=VPP}
C {devices/iopin.sym} -400 -570 0 0 {name=p2 lab=VL}
C {devices/ipin.sym} -400 -540 0 0 {name=p3 lab=VLS}
C {devices/opin.sym} -400 -510 0 0 {name=p4 lab=GATE}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 0 0 0 {name=M1P
W=2
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l5 sig_type=std_logic lab=VPP}
C {devices/lab_pin.sym} -20 0 0 0 {name=l6 sig_type=std_logic lab=VLS}
C {devices/lab_pin.sym} 20 30 0 1 {name=l7 sig_type=std_logic lab=request}
C {devices/lab_pin.sym} 20 0 0 1 {name=l8 sig_type=std_logic lab=VPP}
T {2x the nfet for mobility} 90 10 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 100 0 0 {name=M1N
W=1
L=1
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
C {devices/lab_pin.sym} 20 70 0 1 {name=l9 sig_type=std_logic lab=request}
C {devices/lab_pin.sym} -20 100 0 0 {name=l10 sig_type=std_logic lab=VLS}
C {devices/lab_pin.sym} 20 130 0 1 {name=l11 sig_type=std_logic lab=VL}
C {devices/lab_pin.sym} 20 100 0 1 {name=l12 sig_type=std_logic lab=VL}
T {long, vls low sits only 0.5 v above vl} 90 110 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 0 0 0 {name=M2
W=4
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l13 sig_type=std_logic lab=VPP}
C {devices/lab_pin.sym} 280 0 0 0 {name=l14 sig_type=std_logic lab=request}
C {devices/lab_pin.sym} 320 30 0 1 {name=l15 sig_type=std_logic lab=nor}
C {devices/lab_pin.sym} 320 0 0 1 {name=l16 sig_type=std_logic lab=VPP}
T {series pair, 2x} 390 10 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 100 0 0 {name=M3
W=4
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 320 70 0 1 {name=l17 sig_type=std_logic lab=nor}
C {devices/lab_pin.sym} 280 100 0 0 {name=l18 sig_type=std_logic lab=pull_down_late}
C {devices/lab_pin.sym} 320 130 0 1 {name=l19 sig_type=std_logic lab=vp_bar}
C {devices/lab_pin.sym} 320 100 0 1 {name=l20 sig_type=std_logic lab=VPP}
T {series pair, 2x} 390 110 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 200 0 0 {name=M4
W=1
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
C {devices/lab_pin.sym} 320 170 0 1 {name=l21 sig_type=std_logic lab=vp_bar}
C {devices/lab_pin.sym} 280 200 0 0 {name=l22 sig_type=std_logic lab=request}
C {devices/lab_pin.sym} 320 230 0 1 {name=l23 sig_type=std_logic lab=VL}
C {devices/lab_pin.sym} 320 200 0 1 {name=l24 sig_type=std_logic lab=VL}
T {minimum, parallel pair} 390 210 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 500 200 0 0 {name=M5
W=1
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
C {devices/lab_pin.sym} 520 170 0 1 {name=l25 sig_type=std_logic lab=vp_bar}
C {devices/lab_pin.sym} 480 200 0 0 {name=l26 sig_type=std_logic lab=pull_down_late}
C {devices/lab_pin.sym} 520 230 0 1 {name=l27 sig_type=std_logic lab=VL}
C {devices/lab_pin.sym} 520 200 0 1 {name=l28 sig_type=std_logic lab=VL}
T {minimum, parallel pair} 590 210 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 700 0 0 0 {name=M6P
W=2
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 720 -30 0 1 {name=l29 sig_type=std_logic lab=VPP}
C {devices/lab_pin.sym} 680 0 0 0 {name=l30 sig_type=std_logic lab=vp_bar}
C {devices/lab_pin.sym} 720 30 0 1 {name=l31 sig_type=std_logic lab=vp}
C {devices/lab_pin.sym} 720 0 0 1 {name=l32 sig_type=std_logic lab=VPP}
T {2x the nfet for mobility} 790 10 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 700 100 0 0 {name=M6N
W=1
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
C {devices/lab_pin.sym} 720 70 0 1 {name=l33 sig_type=std_logic lab=vp}
C {devices/lab_pin.sym} 680 100 0 0 {name=l34 sig_type=std_logic lab=vp_bar}
C {devices/lab_pin.sym} 720 130 0 1 {name=l35 sig_type=std_logic lab=VL}
C {devices/lab_pin.sym} 720 100 0 1 {name=l36 sig_type=std_logic lab=VL}
T {drives the 4 um pull-up} 790 110 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 400 0 0 {name=M7
W=2
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 320 370 0 1 {name=l37 sig_type=std_logic lab=VPP}
C {devices/lab_pin.sym} 280 400 0 0 {name=l38 sig_type=std_logic lab=request}
C {devices/lab_pin.sym} 320 430 0 1 {name=l39 sig_type=std_logic lab=vn_bar}
C {devices/lab_pin.sym} 320 400 0 1 {name=l40 sig_type=std_logic lab=VPP}
T {parallel pair} 390 410 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 500 400 0 0 {name=M8
W=2
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 520 370 0 1 {name=l41 sig_type=std_logic lab=VPP}
C {devices/lab_pin.sym} 480 400 0 0 {name=l42 sig_type=std_logic lab=pull_up_late}
C {devices/lab_pin.sym} 520 430 0 1 {name=l43 sig_type=std_logic lab=vn_bar}
C {devices/lab_pin.sym} 520 400 0 1 {name=l44 sig_type=std_logic lab=VPP}
T {parallel pair} 590 410 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 500 0 0 {name=M9
W=2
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
C {devices/lab_pin.sym} 320 470 0 1 {name=l45 sig_type=std_logic lab=vn_bar}
C {devices/lab_pin.sym} 280 500 0 0 {name=l46 sig_type=std_logic lab=request}
C {devices/lab_pin.sym} 320 530 0 1 {name=l47 sig_type=std_logic lab=nand}
C {devices/lab_pin.sym} 320 500 0 1 {name=l48 sig_type=std_logic lab=VL}
T {series pair, 2x} 390 510 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 600 0 0 {name=M10
W=2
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
C {devices/lab_pin.sym} 320 570 0 1 {name=l49 sig_type=std_logic lab=nand}
C {devices/lab_pin.sym} 280 600 0 0 {name=l50 sig_type=std_logic lab=pull_up_late}
C {devices/lab_pin.sym} 320 630 0 1 {name=l51 sig_type=std_logic lab=VL}
C {devices/lab_pin.sym} 320 600 0 1 {name=l52 sig_type=std_logic lab=VL}
T {series pair, 2x} 390 610 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 700 400 0 0 {name=M11P
W=2
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 720 370 0 1 {name=l53 sig_type=std_logic lab=VPP}
C {devices/lab_pin.sym} 680 400 0 0 {name=l54 sig_type=std_logic lab=vn_bar}
C {devices/lab_pin.sym} 720 430 0 1 {name=l55 sig_type=std_logic lab=vn}
C {devices/lab_pin.sym} 720 400 0 1 {name=l56 sig_type=std_logic lab=VPP}
T {drives the 2 um pull-down} 790 410 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 700 500 0 0 {name=M11N
W=1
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
C {devices/lab_pin.sym} 720 470 0 1 {name=l57 sig_type=std_logic lab=vn}
C {devices/lab_pin.sym} 680 500 0 0 {name=l58 sig_type=std_logic lab=vn_bar}
C {devices/lab_pin.sym} 720 530 0 1 {name=l59 sig_type=std_logic lab=VL}
C {devices/lab_pin.sym} 720 500 0 1 {name=l60 sig_type=std_logic lab=VL}
T {small, logic load only} 790 510 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 800 0 0 {name=M12P
W=2
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 20 770 0 1 {name=l61 sig_type=std_logic lab=VPP}
C {devices/lab_pin.sym} -20 800 0 0 {name=l62 sig_type=std_logic lab=vp}
C {devices/lab_pin.sym} 20 830 0 1 {name=l63 sig_type=std_logic lab=vp_slow_bar}
C {devices/lab_pin.sym} 20 800 0 1 {name=l64 sig_type=std_logic lab=VPP}
T {drives r1} 90 810 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 900 0 0 {name=M12N
W=1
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
C {devices/lab_pin.sym} 20 870 0 1 {name=l65 sig_type=std_logic lab=vp_slow_bar}
C {devices/lab_pin.sym} -20 900 0 0 {name=l66 sig_type=std_logic lab=vp}
C {devices/lab_pin.sym} 20 930 0 1 {name=l67 sig_type=std_logic lab=VL}
C {devices/lab_pin.sym} 20 900 0 1 {name=l68 sig_type=std_logic lab=VL}
T {drives r1} 90 910 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 200 800 0 0 {name=R1
W=1
L=90
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 200 770 0 1 {name=l69 sig_type=std_logic lab=vp_slow_bar}
C {devices/lab_pin.sym} 200 830 0 1 {name=l70 sig_type=std_logic lab=vp_rc}
C {devices/lab_pin.sym} 180 800 0 0 {name=l71 sig_type=std_logic lab=VPP}
T {30 kohm, with c1 sets 8 ns dead time} 230 810 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 800 0 0 {name=C1 model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 770 0 1 {name=l72 sig_type=std_logic lab=vp_rc}
C {devices/lab_pin.sym} 300 830 0 1 {name=l73 sig_type=std_logic lab=VL}
T {0.3 pf} 330 810 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 800 0 0 {name=M13P
W=2
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 420 770 0 1 {name=l74 sig_type=std_logic lab=VPP}
C {devices/lab_pin.sym} 380 800 0 0 {name=l75 sig_type=std_logic lab=vp_rc}
C {devices/lab_pin.sym} 420 830 0 1 {name=l76 sig_type=std_logic lab=pull_up_late}
C {devices/lab_pin.sym} 420 800 0 1 {name=l77 sig_type=std_logic lab=VPP}
T {squares the rc edge} 490 810 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 900 0 0 {name=M13N
W=1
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
C {devices/lab_pin.sym} 420 870 0 1 {name=l78 sig_type=std_logic lab=pull_up_late}
C {devices/lab_pin.sym} 380 900 0 0 {name=l79 sig_type=std_logic lab=vp_rc}
C {devices/lab_pin.sym} 420 930 0 1 {name=l80 sig_type=std_logic lab=VL}
C {devices/lab_pin.sym} 420 900 0 1 {name=l81 sig_type=std_logic lab=VL}
T {squares the rc edge} 490 910 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 1100 0 0 {name=M14P
W=2
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 20 1070 0 1 {name=l82 sig_type=std_logic lab=VPP}
C {devices/lab_pin.sym} -20 1100 0 0 {name=l83 sig_type=std_logic lab=vn}
C {devices/lab_pin.sym} 20 1130 0 1 {name=l84 sig_type=std_logic lab=vn_slow_bar}
C {devices/lab_pin.sym} 20 1100 0 1 {name=l85 sig_type=std_logic lab=VPP}
T {drives r2} 90 1110 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 1200 0 0 {name=M14N
W=1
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
C {devices/lab_pin.sym} 20 1170 0 1 {name=l86 sig_type=std_logic lab=vn_slow_bar}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l87 sig_type=std_logic lab=vn}
C {devices/lab_pin.sym} 20 1230 0 1 {name=l88 sig_type=std_logic lab=VL}
C {devices/lab_pin.sym} 20 1200 0 1 {name=l89 sig_type=std_logic lab=VL}
T {drives r2} 90 1210 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 200 1100 0 0 {name=R2
W=1
L=90
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 200 1070 0 1 {name=l90 sig_type=std_logic lab=vn_slow_bar}
C {devices/lab_pin.sym} 200 1130 0 1 {name=l91 sig_type=std_logic lab=vn_rc}
C {devices/lab_pin.sym} 180 1100 0 0 {name=l92 sig_type=std_logic lab=VPP}
T {30 kohm, with c2 sets 8 ns dead time} 230 1110 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 1100 0 0 {name=C2 model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 1070 0 1 {name=l93 sig_type=std_logic lab=vn_rc}
C {devices/lab_pin.sym} 300 1130 0 1 {name=l94 sig_type=std_logic lab=VL}
T {0.3 pf} 330 1110 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 1100 0 0 {name=M15P
W=2
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 420 1070 0 1 {name=l95 sig_type=std_logic lab=VPP}
C {devices/lab_pin.sym} 380 1100 0 0 {name=l96 sig_type=std_logic lab=vn_rc}
C {devices/lab_pin.sym} 420 1130 0 1 {name=l97 sig_type=std_logic lab=pull_down_late}
C {devices/lab_pin.sym} 420 1100 0 1 {name=l98 sig_type=std_logic lab=VPP}
T {squares the rc edge} 490 1110 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 1200 0 0 {name=M15N
W=1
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
C {devices/lab_pin.sym} 420 1170 0 1 {name=l99 sig_type=std_logic lab=pull_down_late}
C {devices/lab_pin.sym} 380 1200 0 0 {name=l100 sig_type=std_logic lab=vn_rc}
C {devices/lab_pin.sym} 420 1230 0 1 {name=l101 sig_type=std_logic lab=VL}
C {devices/lab_pin.sym} 420 1200 0 1 {name=l102 sig_type=std_logic lab=VL}
T {squares the rc edge} 490 1210 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 0 0 0 {name=M16
W=4
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 1020 -30 0 1 {name=l103 sig_type=std_logic lab=VPP}
C {devices/lab_pin.sym} 980 0 0 0 {name=l104 sig_type=std_logic lab=vp}
C {devices/lab_pin.sym} 1020 30 0 1 {name=l105 sig_type=std_logic lab=GATE}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l106 sig_type=std_logic lab=VPP}
T {turns the switch off in tens of ns} 1090 10 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 200 0 0 {name=M17
W=2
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
C {devices/lab_pin.sym} 1020 170 0 1 {name=l107 sig_type=std_logic lab=GATE}
C {devices/lab_pin.sym} 980 200 0 0 {name=l108 sig_type=std_logic lab=vn}
C {devices/lab_pin.sym} 1020 230 0 1 {name=l109 sig_type=std_logic lab=VL}
C {devices/lab_pin.sym} 1020 200 0 1 {name=l110 sig_type=std_logic lab=VL}
T {1 pc of switch gate in a few ns at ss_hot} 1090 210 0 0 0.15 0.15 {}
