v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 -800 0 0 {name=p1 lab=VPP}
C {iopin.sym} 0 -760 0 0 {name=p2 lab=VSS}
C {iopin.sym} 0 -720 0 0 {name=p3 lab=VDD}
C {ipin.sym} 0 -680 0 0 {name=p4 lab=en}
C {ipin.sym} 0 -640 0 0 {name=p5 lab=VA}
C {ipin.sym} 0 -600 0 0 {name=p6 lab=VB}
C {ipin.sym} 0 -560 0 0 {name=p7 lab=vbp}
C {iopin.sym} 0 -520 0 0 {name=p8 lab=VL}
C {opin.sym} 0 -480 0 0 {name=p9 lab=ao}
C {ipin.sym} 0 -440 0 0 {name=p10 lab=sg}
T {ao and sg are joined by a met1 link above the block, the rail loop probe point} 40 -460 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 -800 0 0 {name=MTAIL
L=2
W=16
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 420 -830 0 1 {name=l1 sig_type=std_logic lab=VPP}
C {lab_pin.sym} 380 -800 0 0 {name=l2 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 420 -770 0 1 {name=l3 sig_type=std_logic lab=tail}
C {lab_pin.sym} 420 -800 0 1 {name=l4 sig_type=std_logic lab=VPP}
T {twice the reference, 20 uA} 490 -770 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 -620 0 0 {name=MINA
L=2
W=20
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 420 -650 0 1 {name=l5 sig_type=std_logic lab=tail}
C {lab_pin.sym} 380 -620 0 0 {name=l6 sig_type=std_logic lab=VA}
C {lab_pin.sym} 420 -590 0 1 {name=l7 sig_type=std_logic lab=ca}
C {lab_pin.sym} 420 -620 0 1 {name=l8 sig_type=std_logic lab=VPP}
T {wide pair, low vgs for tail headroom} 490 -590 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 -440 0 0 {name=MINC
L=2
W=20
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 420 -470 0 1 {name=l9 sig_type=std_logic lab=tail}
C {lab_pin.sym} 380 -440 0 0 {name=l10 sig_type=std_logic lab=vc}
C {lab_pin.sym} 420 -410 0 1 {name=l11 sig_type=std_logic lab=cc}
C {lab_pin.sym} 420 -440 0 1 {name=l12 sig_type=std_logic lab=VPP}
T {wide pair, low vgs for tail headroom} 490 -410 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 -260 0 0 {name=MCA
L=2
W=10
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 420 -290 0 1 {name=l13 sig_type=std_logic lab=ca}
C {lab_pin.sym} 380 -260 0 0 {name=l14 sig_type=std_logic lab=VB}
C {lab_pin.sym} 420 -230 0 1 {name=l15 sig_type=std_logic lab=ao}
C {lab_pin.sym} 420 -260 0 1 {name=l16 sig_type=std_logic lab=VPP}
T {cascode, gate at VB; L 2 bin, low impact ionisation} 490 -230 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 -80 0 0 {name=MCC
L=2
W=10
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 420 -110 0 1 {name=l17 sig_type=std_logic lab=cc}
C {lab_pin.sym} 380 -80 0 0 {name=l18 sig_type=std_logic lab=VB}
C {lab_pin.sym} 420 -50 0 1 {name=l19 sig_type=std_logic lab=rm}
C {lab_pin.sym} 420 -80 0 1 {name=l20 sig_type=std_logic lab=VPP}
T {cascode, gate at VB; L 2 bin, low impact ionisation} 490 -50 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 100 0 0 {name=MLDA
L=4
W=4
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 420 70 0 1 {name=l21 sig_type=std_logic lab=rm}
C {lab_pin.sym} 380 100 0 0 {name=l22 sig_type=std_logic lab=rm}
C {lab_pin.sym} 420 130 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 100 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {long mirror, low offset} 490 130 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 280 0 0 {name=MLDB
L=4
W=4
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 420 250 0 1 {name=l25 sig_type=std_logic lab=ao}
C {lab_pin.sym} 380 280 0 0 {name=l26 sig_type=std_logic lab=rm}
C {lab_pin.sym} 420 310 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 280 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {long mirror, low offset} 490 310 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 640 0 0 {name=MSINK
L=1
W=20
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 420 610 0 1 {name=l31 sig_type=std_logic lab=VL}
C {lab_pin.sym} 380 640 0 0 {name=l32 sig_type=std_logic lab=sg}
C {lab_pin.sym} 420 670 0 1 {name=l33 sig_type=std_logic lab=ssrc}
C {lab_pin.sym} 420 640 0 1 {name=l34 sig_type=std_logic lab=VSS}
T {sinks 20 to 100 uA} 490 670 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 820 0 0 {name=MSER
L=0.5
W=20
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 420 790 0 1 {name=l35 sig_type=std_logic lab=ssrc}
C {lab_pin.sym} 380 820 0 0 {name=l36 sig_type=std_logic lab=en}
C {lab_pin.sym} 420 850 0 1 {name=l37 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 820 0 1 {name=l38 sig_type=std_logic lab=VSS}
T {cuts the sink without VDD} 490 850 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 740 -800 0 0 {name=RZ_1
W=1
L=45
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 740 -830 0 1 {name=l39 sig_type=std_logic lab=sg}
C {lab_pin.sym} 740 -770 0 1 {name=l40 sig_type=std_logic lab=rz_1}
C {lab_pin.sym} 720 -800 0 0 {name=l41 sig_type=std_logic lab=VSS}
T {miller zero, two units; more lowers the margin at ss_cold} 780 -790 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 740 -620 0 0 {name=RZ_2
W=1
L=45
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 740 -650 0 1 {name=l42 sig_type=std_logic lab=rz_1}
C {lab_pin.sym} 740 -590 0 1 {name=l43 sig_type=std_logic lab=zm}
C {lab_pin.sym} 720 -620 0 0 {name=l44 sig_type=std_logic lab=VSS}
T {unit 2 of 2} 780 -610 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 740 -440 0 0 {name=CMA
model=cap_mim_m3_1
W=30
L=30
MF=3
spiceprefix=X}
C {lab_pin.sym} 740 -470 0 1 {name=l45 sig_type=std_logic lab=cmid}
C {lab_pin.sym} 740 -410 0 1 {name=l46 sig_type=std_logic lab=VL}
T {miller capacitor, upper half of a series pair; each half takes half of VL - zm, under 5 V asleep} 780 -430 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2440 -800 0 0 {name=CMB
model=cap_mim_m3_1
W=30
L=30
MF=3
spiceprefix=X}
C {lab_pin.sym} 2440 -830 0 1 {name=l179 sig_type=std_logic lab=cmid}
C {lab_pin.sym} 2440 -770 0 1 {name=l180 sig_type=std_logic lab=zm}
T {lower half, top plates on the midpoint} 2480 -790 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2440 -620 0 0 {name=MDA1
L=20
W=0.42
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 2460 -650 0 1 {name=l181 sig_type=std_logic lab=VL}
C {lab_pin.sym} 2420 -620 0 0 {name=l182 sig_type=std_logic lab=cd1}
C {lab_pin.sym} 2460 -590 0 1 {name=l183 sig_type=std_logic lab=cd1}
C {lab_pin.sym} 2460 -620 0 1 {name=l184 sig_type=std_logic lab=VL}
T {midpoint divider, own well at source; 1.5 V each asleep at 9 V, 0.16 uA ff_hot} 2530 -590 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2440 -440 0 0 {name=MDA2
L=20
W=0.42
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 2460 -470 0 1 {name=l185 sig_type=std_logic lab=cd1}
C {lab_pin.sym} 2420 -440 0 0 {name=l186 sig_type=std_logic lab=cd2}
C {lab_pin.sym} 2460 -410 0 1 {name=l187 sig_type=std_logic lab=cd2}
C {lab_pin.sym} 2460 -440 0 1 {name=l188 sig_type=std_logic lab=cd1}
T {matched stack} 2530 -410 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2440 -260 0 0 {name=MDA3
L=20
W=0.42
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 2460 -290 0 1 {name=l189 sig_type=std_logic lab=cd2}
C {lab_pin.sym} 2420 -260 0 0 {name=l190 sig_type=std_logic lab=cmid}
C {lab_pin.sym} 2460 -230 0 1 {name=l191 sig_type=std_logic lab=cmid}
C {lab_pin.sym} 2460 -260 0 1 {name=l192 sig_type=std_logic lab=cd2}
T {matched stack} 2530 -230 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2440 -80 0 0 {name=MDB1
L=20
W=0.42
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 2460 -110 0 1 {name=l193 sig_type=std_logic lab=cmid}
C {lab_pin.sym} 2420 -80 0 0 {name=l194 sig_type=std_logic lab=cd3}
C {lab_pin.sym} 2460 -50 0 1 {name=l195 sig_type=std_logic lab=cd3}
C {lab_pin.sym} 2460 -80 0 1 {name=l196 sig_type=std_logic lab=cmid}
T {matched stack} 2530 -50 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2440 100 0 0 {name=MDB2
L=20
W=0.42
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 2460 70 0 1 {name=l197 sig_type=std_logic lab=cd3}
C {lab_pin.sym} 2420 100 0 0 {name=l198 sig_type=std_logic lab=cd4}
C {lab_pin.sym} 2460 130 0 1 {name=l199 sig_type=std_logic lab=cd4}
C {lab_pin.sym} 2460 100 0 1 {name=l200 sig_type=std_logic lab=cd3}
T {matched stack} 2530 130 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2440 280 0 0 {name=MDB3
L=20
W=0.42
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 2460 250 0 1 {name=l201 sig_type=std_logic lab=cd4}
C {lab_pin.sym} 2420 280 0 0 {name=l202 sig_type=std_logic lab=zm}
C {lab_pin.sym} 2460 310 0 1 {name=l203 sig_type=std_logic lab=zm}
C {lab_pin.sym} 2460 280 0 1 {name=l204 sig_type=std_logic lab=cd4}
T {matched stack} 2530 310 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 740 -260 0 0 {name=MCL1
L=0.5
W=10
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 760 -290 0 1 {name=l47 sig_type=std_logic lab=sg}
C {lab_pin.sym} 720 -260 0 0 {name=l48 sig_type=std_logic lab=sg}
C {lab_pin.sym} 760 -230 0 1 {name=l49 sig_type=std_logic lab=k1}
C {lab_pin.sym} 760 -260 0 1 {name=l50 sig_type=std_logic lab=VSS}
T {clamp, 4 vgs under 5 V} 830 -230 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 740 -80 0 0 {name=MCL2
L=0.5
W=10
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 760 -110 0 1 {name=l51 sig_type=std_logic lab=k1}
C {lab_pin.sym} 720 -80 0 0 {name=l52 sig_type=std_logic lab=k1}
C {lab_pin.sym} 760 -50 0 1 {name=l53 sig_type=std_logic lab=k2}
C {lab_pin.sym} 760 -80 0 1 {name=l54 sig_type=std_logic lab=VSS}
T {clamp} 830 -50 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 740 100 0 0 {name=MCL3
L=0.5
W=10
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 760 70 0 1 {name=l55 sig_type=std_logic lab=k2}
C {lab_pin.sym} 720 100 0 0 {name=l56 sig_type=std_logic lab=k2}
C {lab_pin.sym} 760 130 0 1 {name=l57 sig_type=std_logic lab=k3}
C {lab_pin.sym} 760 100 0 1 {name=l58 sig_type=std_logic lab=VSS}
T {clamp} 830 130 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 740 280 0 0 {name=MCL4
L=0.5
W=10
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 760 250 0 1 {name=l59 sig_type=std_logic lab=k3}
C {lab_pin.sym} 720 280 0 0 {name=l60 sig_type=std_logic lab=k3}
C {lab_pin.sym} 760 310 0 1 {name=l61 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 760 280 0 1 {name=l62 sig_type=std_logic lab=VSS}
T {clamp} 830 310 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 740 460 0 0 {name=MPD
L=0.5
W=1
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 760 430 0 1 {name=l63 sig_type=std_logic lab=sg}
C {lab_pin.sym} 720 460 0 0 {name=l64 sig_type=std_logic lab=hold}
C {lab_pin.sym} 760 490 0 1 {name=l65 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 760 460 0 1 {name=l66 sig_type=std_logic lab=VSS}
T {pull-down, weak against the ota} 830 490 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 740 640 0 0 {name=MHU
L=10
W=0.5
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 760 610 0 1 {name=l67 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 720 640 0 0 {name=l68 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 760 670 0 1 {name=l69 sig_type=std_logic lab=hold}
C {lab_pin.sym} 760 640 0 1 {name=l70 sig_type=std_logic lab=VDD}
T {weak pull-up, tens of nA} 830 670 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 740 820 0 0 {name=MHD
L=1
W=2
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 760 790 0 1 {name=l71 sig_type=std_logic lab=hold}
C {lab_pin.sym} 720 820 0 0 {name=l72 sig_type=std_logic lab=bd}
C {lab_pin.sym} 760 850 0 1 {name=l73 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 760 820 0 1 {name=l74 sig_type=std_logic lab=VSS}
T {releases once the bias is up} 830 850 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1080 -800 0 0 {name=MBD
L=2
W=1
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 1100 -830 0 1 {name=l75 sig_type=std_logic lab=bd}
C {lab_pin.sym} 1060 -800 0 0 {name=l76 sig_type=std_logic lab=bd}
C {lab_pin.sym} 1100 -770 0 1 {name=l77 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1100 -800 0 1 {name=l78 sig_type=std_logic lab=VSS}
T {bias detector diode} 1170 -770 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1080 -620 0 0 {name=MBP
L=4
W=0.75
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 1100 -650 0 1 {name=l79 sig_type=std_logic lab=VPP}
C {lab_pin.sym} 1060 -620 0 0 {name=l80 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1100 -590 0 1 {name=l81 sig_type=std_logic lab=bd}
C {lab_pin.sym} 1100 -620 0 1 {name=l82 sig_type=std_logic lab=VPP}
T {about 1/20 of the reference} 1170 -590 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1080 -440 0 0 {name=R5_1
W=1
L=45
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1080 -470 0 1 {name=l83 sig_type=std_logic lab=VPP}
C {lab_pin.sym} 1080 -410 0 1 {name=l84 sig_type=std_logic lab=r5_1}
C {lab_pin.sym} 1060 -440 0 0 {name=l85 sig_type=std_logic lab=VSS}
T {fifteen units, VPP to VC} 1120 -430 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1080 -260 0 0 {name=R5_2
W=1
L=45
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1080 -290 0 1 {name=l86 sig_type=std_logic lab=r5_1}
C {lab_pin.sym} 1080 -230 0 1 {name=l87 sig_type=std_logic lab=r5_2}
C {lab_pin.sym} 1060 -260 0 0 {name=l88 sig_type=std_logic lab=VSS}
T {unit 2 of 15} 1120 -250 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1080 -80 0 0 {name=R5_3
W=1
L=45
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1080 -110 0 1 {name=l89 sig_type=std_logic lab=r5_2}
C {lab_pin.sym} 1080 -50 0 1 {name=l90 sig_type=std_logic lab=r5_3}
C {lab_pin.sym} 1060 -80 0 0 {name=l91 sig_type=std_logic lab=VSS}
T {unit 3 of 15} 1120 -70 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1080 100 0 0 {name=R5_4
W=1
L=45
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1080 70 0 1 {name=l92 sig_type=std_logic lab=r5_3}
C {lab_pin.sym} 1080 130 0 1 {name=l93 sig_type=std_logic lab=r5_4}
C {lab_pin.sym} 1060 100 0 0 {name=l94 sig_type=std_logic lab=VSS}
T {unit 4 of 15} 1120 110 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1080 280 0 0 {name=R5_5
W=1
L=45
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1080 250 0 1 {name=l95 sig_type=std_logic lab=r5_4}
C {lab_pin.sym} 1080 310 0 1 {name=l96 sig_type=std_logic lab=r5_5}
C {lab_pin.sym} 1060 280 0 0 {name=l97 sig_type=std_logic lab=VSS}
T {unit 5 of 15} 1120 290 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1080 460 0 0 {name=R5_6
W=1
L=45
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1080 430 0 1 {name=l98 sig_type=std_logic lab=r5_5}
C {lab_pin.sym} 1080 490 0 1 {name=l99 sig_type=std_logic lab=r5_6}
C {lab_pin.sym} 1060 460 0 0 {name=l100 sig_type=std_logic lab=VSS}
T {unit 6 of 15} 1120 470 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1080 640 0 0 {name=R5_7
W=1
L=45
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1080 610 0 1 {name=l101 sig_type=std_logic lab=r5_6}
C {lab_pin.sym} 1080 670 0 1 {name=l102 sig_type=std_logic lab=r5_7}
C {lab_pin.sym} 1060 640 0 0 {name=l103 sig_type=std_logic lab=VSS}
T {unit 7 of 15} 1120 650 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1080 820 0 0 {name=R5_8
W=1
L=45
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1080 790 0 1 {name=l104 sig_type=std_logic lab=r5_7}
C {lab_pin.sym} 1080 850 0 1 {name=l105 sig_type=std_logic lab=r5_8}
C {lab_pin.sym} 1060 820 0 0 {name=l106 sig_type=std_logic lab=VSS}
T {unit 8 of 15} 1120 830 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1420 -800 0 0 {name=R5_9
W=1
L=45
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1420 -830 0 1 {name=l107 sig_type=std_logic lab=r5_8}
C {lab_pin.sym} 1420 -770 0 1 {name=l108 sig_type=std_logic lab=r5_9}
C {lab_pin.sym} 1400 -800 0 0 {name=l109 sig_type=std_logic lab=VSS}
T {unit 9 of 15} 1460 -790 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1420 -620 0 0 {name=R5_10
W=1
L=45
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1420 -650 0 1 {name=l110 sig_type=std_logic lab=r5_9}
C {lab_pin.sym} 1420 -590 0 1 {name=l111 sig_type=std_logic lab=r5_10}
C {lab_pin.sym} 1400 -620 0 0 {name=l112 sig_type=std_logic lab=VSS}
T {unit 10 of 15} 1460 -610 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1420 -440 0 0 {name=R5_11
W=1
L=45
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1420 -470 0 1 {name=l113 sig_type=std_logic lab=r5_10}
C {lab_pin.sym} 1420 -410 0 1 {name=l114 sig_type=std_logic lab=r5_11}
C {lab_pin.sym} 1400 -440 0 0 {name=l115 sig_type=std_logic lab=VSS}
T {unit 11 of 15} 1460 -430 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1420 -260 0 0 {name=R5_12
W=1
L=45
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1420 -290 0 1 {name=l116 sig_type=std_logic lab=r5_11}
C {lab_pin.sym} 1420 -230 0 1 {name=l117 sig_type=std_logic lab=r5_12}
C {lab_pin.sym} 1400 -260 0 0 {name=l118 sig_type=std_logic lab=VSS}
T {unit 12 of 15} 1460 -250 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1420 -80 0 0 {name=R5_13
W=1
L=45
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1420 -110 0 1 {name=l119 sig_type=std_logic lab=r5_12}
C {lab_pin.sym} 1420 -50 0 1 {name=l120 sig_type=std_logic lab=r5_13}
C {lab_pin.sym} 1400 -80 0 0 {name=l121 sig_type=std_logic lab=VSS}
T {unit 13 of 15} 1460 -70 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1420 100 0 0 {name=R5_14
W=1
L=45
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1420 70 0 1 {name=l122 sig_type=std_logic lab=r5_13}
C {lab_pin.sym} 1420 130 0 1 {name=l123 sig_type=std_logic lab=r5_14}
C {lab_pin.sym} 1400 100 0 0 {name=l124 sig_type=std_logic lab=VSS}
T {unit 14 of 15} 1460 110 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1420 280 0 0 {name=R5_15
W=1
L=45
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1420 250 0 1 {name=l125 sig_type=std_logic lab=r5_14}
C {lab_pin.sym} 1420 310 0 1 {name=l126 sig_type=std_logic lab=vc}
C {lab_pin.sym} 1400 280 0 0 {name=l127 sig_type=std_logic lab=VSS}
T {unit 15 of 15} 1460 290 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1420 460 0 0 {name=R4_1
W=1
L=45
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1420 430 0 1 {name=l128 sig_type=std_logic lab=vc}
C {lab_pin.sym} 1420 490 0 1 {name=l129 sig_type=std_logic lab=r4_1}
C {lab_pin.sym} 1400 460 0 0 {name=l130 sig_type=std_logic lab=VSS}
T {fifteen units, VC to VL} 1460 470 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1420 640 0 0 {name=R4_2
W=1
L=45
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1420 610 0 1 {name=l131 sig_type=std_logic lab=r4_1}
C {lab_pin.sym} 1420 670 0 1 {name=l132 sig_type=std_logic lab=r4_2}
C {lab_pin.sym} 1400 640 0 0 {name=l133 sig_type=std_logic lab=VSS}
T {unit 2 of 15} 1460 650 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1420 820 0 0 {name=R4_3
W=1
L=45
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1420 790 0 1 {name=l134 sig_type=std_logic lab=r4_2}
C {lab_pin.sym} 1420 850 0 1 {name=l135 sig_type=std_logic lab=r4_3}
C {lab_pin.sym} 1400 820 0 0 {name=l136 sig_type=std_logic lab=VSS}
T {unit 3 of 15} 1460 830 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1760 -800 0 0 {name=R4_4
W=1
L=45
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1760 -830 0 1 {name=l137 sig_type=std_logic lab=r4_3}
C {lab_pin.sym} 1760 -770 0 1 {name=l138 sig_type=std_logic lab=r4_4}
C {lab_pin.sym} 1740 -800 0 0 {name=l139 sig_type=std_logic lab=VSS}
T {unit 4 of 15} 1800 -790 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1760 -620 0 0 {name=R4_5
W=1
L=45
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1760 -650 0 1 {name=l140 sig_type=std_logic lab=r4_4}
C {lab_pin.sym} 1760 -590 0 1 {name=l141 sig_type=std_logic lab=r4_5}
C {lab_pin.sym} 1740 -620 0 0 {name=l142 sig_type=std_logic lab=VSS}
T {unit 5 of 15} 1800 -610 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1760 -440 0 0 {name=R4_6
W=1
L=45
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1760 -470 0 1 {name=l143 sig_type=std_logic lab=r4_5}
C {lab_pin.sym} 1760 -410 0 1 {name=l144 sig_type=std_logic lab=r4_6}
C {lab_pin.sym} 1740 -440 0 0 {name=l145 sig_type=std_logic lab=VSS}
T {unit 6 of 15} 1800 -430 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1760 -260 0 0 {name=R4_7
W=1
L=45
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1760 -290 0 1 {name=l146 sig_type=std_logic lab=r4_6}
C {lab_pin.sym} 1760 -230 0 1 {name=l147 sig_type=std_logic lab=r4_7}
C {lab_pin.sym} 1740 -260 0 0 {name=l148 sig_type=std_logic lab=VSS}
T {unit 7 of 15} 1800 -250 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1760 -80 0 0 {name=R4_8
W=1
L=45
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1760 -110 0 1 {name=l149 sig_type=std_logic lab=r4_7}
C {lab_pin.sym} 1760 -50 0 1 {name=l150 sig_type=std_logic lab=r4_8}
C {lab_pin.sym} 1740 -80 0 0 {name=l151 sig_type=std_logic lab=VSS}
T {unit 8 of 15} 1800 -70 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1760 100 0 0 {name=R4_9
W=1
L=45
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1760 70 0 1 {name=l152 sig_type=std_logic lab=r4_8}
C {lab_pin.sym} 1760 130 0 1 {name=l153 sig_type=std_logic lab=r4_9}
C {lab_pin.sym} 1740 100 0 0 {name=l154 sig_type=std_logic lab=VSS}
T {unit 9 of 15} 1800 110 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1760 280 0 0 {name=R4_10
W=1
L=45
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1760 250 0 1 {name=l155 sig_type=std_logic lab=r4_9}
C {lab_pin.sym} 1760 310 0 1 {name=l156 sig_type=std_logic lab=r4_10}
C {lab_pin.sym} 1740 280 0 0 {name=l157 sig_type=std_logic lab=VSS}
T {unit 10 of 15} 1800 290 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1760 460 0 0 {name=R4_11
W=1
L=45
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1760 430 0 1 {name=l158 sig_type=std_logic lab=r4_10}
C {lab_pin.sym} 1760 490 0 1 {name=l159 sig_type=std_logic lab=r4_11}
C {lab_pin.sym} 1740 460 0 0 {name=l160 sig_type=std_logic lab=VSS}
T {unit 11 of 15} 1800 470 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1760 640 0 0 {name=R4_12
W=1
L=45
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1760 610 0 1 {name=l161 sig_type=std_logic lab=r4_11}
C {lab_pin.sym} 1760 670 0 1 {name=l162 sig_type=std_logic lab=r4_12}
C {lab_pin.sym} 1740 640 0 0 {name=l163 sig_type=std_logic lab=VSS}
T {unit 12 of 15} 1800 650 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1760 820 0 0 {name=R4_13
W=1
L=45
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1760 790 0 1 {name=l164 sig_type=std_logic lab=r4_12}
C {lab_pin.sym} 1760 850 0 1 {name=l165 sig_type=std_logic lab=r4_13}
C {lab_pin.sym} 1740 820 0 0 {name=l166 sig_type=std_logic lab=VSS}
T {unit 13 of 15} 1800 830 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 2100 -800 0 0 {name=R4_14
W=1
L=45
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 2100 -830 0 1 {name=l167 sig_type=std_logic lab=r4_13}
C {lab_pin.sym} 2100 -770 0 1 {name=l168 sig_type=std_logic lab=r4_14}
C {lab_pin.sym} 2080 -800 0 0 {name=l169 sig_type=std_logic lab=VSS}
T {unit 14 of 15} 2140 -790 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 2100 -620 0 0 {name=R4_15
W=1
L=45
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 2100 -650 0 1 {name=l170 sig_type=std_logic lab=r4_14}
C {lab_pin.sym} 2100 -590 0 1 {name=l171 sig_type=std_logic lab=VL}
C {lab_pin.sym} 2080 -620 0 0 {name=l172 sig_type=std_logic lab=VSS}
T {unit 15 of 15} 2140 -610 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 -440 0 0 {name=CO
model=cap_mim_m3_1
W=30
L=30
MF=11
spiceprefix=X}
C {lab_pin.sym} 2100 -470 0 1 {name=l173 sig_type=std_logic lab=VPP}
C {lab_pin.sym} 2100 -410 0 1 {name=l174 sig_type=std_logic lab=VL}
T {20 pF rail capacitor} 2140 -430 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2100 -260 0 0 {name=MBLEED
L=2
W=8
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 2120 -290 0 1 {name=l175 sig_type=std_logic lab=VPP}
C {lab_pin.sym} 2080 -260 0 0 {name=l176 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2120 -230 0 1 {name=l177 sig_type=std_logic lab=VL}
C {lab_pin.sym} 2120 -260 0 1 {name=l178 sig_type=std_logic lab=VPP}
T {10 uA bleed keeps the sink on} 2190 -230 0 0 0.15 0.15 {}
