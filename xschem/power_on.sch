v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -600 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -570 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 -540 0 0 {name=p3 lab=pd}
C {devices/opin.sym} -400 -510 0 0 {name=p4 lab=en}
C {devices/opin.sym} -400 -480 0 0 {name=p5 lab=awake_late}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 0 0 0 {name=MDET
W=3
L=4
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
C {devices/lab_pin.sym} 20 30 0 1 {name=l1 sig_type=std_logic lab=det}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {on once VDD passes a thick-oxide pmos threshold, as the sink-gate hold's pull-up is; W 3 um so that slow, cold devices into the low-corner resistor still lift det well below 1.62 V} 70 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 400 0 0 0 {name=RDET
W=1
L=1800
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 400 30 0 1 {name=l5 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 400 -30 0 1 {name=l6 sig_type=std_logic lab=det}
C {devices/lab_pin.sym} 380 0 0 0 {name=l7 sig_type=std_logic lab=VSS}
T {600 kohm: det passes VDD/2 0.28 to 0.38 V above that threshold} 470 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MN1
W=0.65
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
C {devices/lab_pin.sym} 820 -30 0 1 {name=l8 sig_type=std_logic lab=detb}
C {devices/lab_pin.sym} 780 0 0 0 {name=l9 sig_type=std_logic lab=det}
C {devices/lab_pin.sym} 820 30 0 1 {name=l10 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 0 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MP1
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l12 sig_type=std_logic lab=detb}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l13 sig_type=std_logic lab=det}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l14 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l15 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=MRESET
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
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=l16 sig_type=std_logic lab=delay}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l17 sig_type=std_logic lab=detb}
C {devices/lab_pin.sym} 1620 30 0 1 {name=l18 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1620 0 0 1 {name=l19 sig_type=std_logic lab=VSS}
T {empties the delay at once when VDD sags} 1670 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 2000 0 0 0 {name=RDELAY
W=0.5
L=1600
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2000 30 0 1 {name=l20 sig_type=std_logic lab=delay}
C {devices/lab_pin.sym} 2000 -30 0 1 {name=l21 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l22 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 200 0 0 {name=CDELAY
model=cap_mim_m3_1
W=30
L=30
MF=1
spiceprefix=X}
C {devices/lab_pin.sym} 0 170 0 1 {name=l23 sig_type=std_logic lab=delay}
C {devices/lab_pin.sym} 0 230 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {en waits about 1 us after VDD is valid, while the hold discharges the sink gate} 70 240 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=MN2
W=0.65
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
C {devices/lab_pin.sym} 420 170 0 1 {name=l25 sig_type=std_logic lab=delayb}
C {devices/lab_pin.sym} 380 200 0 0 {name=l26 sig_type=std_logic lab=delay}
C {devices/lab_pin.sym} 420 230 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 200 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 200 0 0 {name=MP2
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 820 230 0 1 {name=l29 sig_type=std_logic lab=delayb}
C {devices/lab_pin.sym} 780 200 0 0 {name=l30 sig_type=std_logic lab=delay}
C {devices/lab_pin.sym} 820 170 0 1 {name=l31 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 820 200 0 1 {name=l32 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 200 0 0 {name=MNA3
W=0.65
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
C {devices/lab_pin.sym} 1220 170 0 1 {name=l33 sig_type=std_logic lab=awake}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l34 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 1220 230 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 200 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1600 200 0 0 {name=MNB3
W=0.65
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
C {devices/lab_pin.sym} 1620 170 0 1 {name=l37 sig_type=std_logic lab=awake}
C {devices/lab_pin.sym} 1580 200 0 0 {name=l38 sig_type=std_logic lab=delayb}
C {devices/lab_pin.sym} 1620 230 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1620 200 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2000 200 0 0 {name=MPA3
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2020 230 0 1 {name=l41 sig_type=std_logic lab=n3}
C {devices/lab_pin.sym} 1980 200 0 0 {name=l42 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 2020 170 0 1 {name=l43 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2020 200 0 1 {name=l44 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=MPB3
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 20 430 0 1 {name=l45 sig_type=std_logic lab=awake}
C {devices/lab_pin.sym} -20 400 0 0 {name=l46 sig_type=std_logic lab=delayb}
C {devices/lab_pin.sym} 20 370 0 1 {name=l47 sig_type=std_logic lab=n3}
C {devices/lab_pin.sym} 20 400 0 1 {name=l48 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 400 0 0 {name=MN4
W=0.65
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
C {devices/lab_pin.sym} 420 370 0 1 {name=l49 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 380 400 0 0 {name=l50 sig_type=std_logic lab=awake}
C {devices/lab_pin.sym} 420 430 0 1 {name=l51 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 400 0 1 {name=l52 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 400 0 0 {name=MP4
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 820 430 0 1 {name=l53 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 780 400 0 0 {name=l54 sig_type=std_logic lab=awake}
C {devices/lab_pin.sym} 820 370 0 1 {name=l55 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 820 400 0 1 {name=l56 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 400 0 0 {name=MN5
W=2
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
C {devices/lab_pin.sym} 1220 370 0 1 {name=l57 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l58 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 1220 430 0 1 {name=l59 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 400 0 1 {name=l60 sig_type=std_logic lab=VSS}
T {drives the enables of the whole macro} 1270 440 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 400 0 0 {name=MP5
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
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1620 430 0 1 {name=l61 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1580 400 0 0 {name=l62 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 1620 370 0 1 {name=l63 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1620 400 0 1 {name=l64 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2000 400 0 0 {name=MLATEUP
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2020 430 0 1 {name=l65 sig_type=std_logic lab=late}
C {devices/lab_pin.sym} 1980 400 0 0 {name=l66 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 2020 370 0 1 {name=l67 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2020 400 0 1 {name=l68 sig_type=std_logic lab=VDD}
T {the footer enable rises with en} 2070 440 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 0 600 0 0 {name=RLATE
W=0.5
L=1000
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 630 0 1 {name=l69 sig_type=std_logic lab=lated}
C {devices/lab_pin.sym} 0 570 0 1 {name=l70 sig_type=std_logic lab=late}
C {devices/lab_pin.sym} -20 600 0 0 {name=l71 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 600 0 0 {name=MLATEDOWN
W=1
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
C {devices/lab_pin.sym} 420 570 0 1 {name=l72 sig_type=std_logic lab=lated}
C {devices/lab_pin.sym} 380 600 0 0 {name=l73 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 420 630 0 1 {name=l74 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 600 0 1 {name=l75 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 600 0 0 {name=CLATE
model=cap_mim_m3_1
W=15
L=15
MF=1
spiceprefix=X}
C {devices/lab_pin.sym} 800 570 0 1 {name=l76 sig_type=std_logic lab=late}
C {devices/lab_pin.sym} 800 630 0 1 {name=l77 sig_type=std_logic lab=VSS}
T {and falls about 0.2 us after it, so that the switches are off before the footer opens} 870 640 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 600 0 0 {name=MN6
W=0.65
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
C {devices/lab_pin.sym} 1220 570 0 1 {name=l78 sig_type=std_logic lab=lateb}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l79 sig_type=std_logic lab=late}
C {devices/lab_pin.sym} 1220 630 0 1 {name=l80 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 600 0 1 {name=l81 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1600 600 0 0 {name=MP6
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1620 630 0 1 {name=l82 sig_type=std_logic lab=lateb}
C {devices/lab_pin.sym} 1580 600 0 0 {name=l83 sig_type=std_logic lab=late}
C {devices/lab_pin.sym} 1620 570 0 1 {name=l84 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1620 600 0 1 {name=l85 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2000 600 0 0 {name=MN7
W=0.65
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
C {devices/lab_pin.sym} 2020 570 0 1 {name=l86 sig_type=std_logic lab=awake_late}
C {devices/lab_pin.sym} 1980 600 0 0 {name=l87 sig_type=std_logic lab=lateb}
C {devices/lab_pin.sym} 2020 630 0 1 {name=l88 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2020 600 0 1 {name=l89 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=MP7
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 20 830 0 1 {name=l90 sig_type=std_logic lab=awake_late}
C {devices/lab_pin.sym} -20 800 0 0 {name=l91 sig_type=std_logic lab=lateb}
C {devices/lab_pin.sym} 20 770 0 1 {name=l92 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 800 0 1 {name=l93 sig_type=std_logic lab=VDD}
