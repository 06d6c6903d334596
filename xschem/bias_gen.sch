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
C {ipin.sym} 0 -680 0 0 {name=p4 lab=VREF}
C {ipin.sym} 0 -640 0 0 {name=p5 lab=en}
C {opin.sym} 0 -600 0 0 {name=p6 lab=VA}
C {opin.sym} 0 -560 0 0 {name=p7 lab=VB}
C {opin.sym} 0 -520 0 0 {name=p8 lab=vbp}
C {opin.sym} 0 -480 0 0 {name=p9 lab=vbn_ls}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 -800 0 0 {name=MENP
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
model=pfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} 420 -830 0 1 {name=l1 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 380 -800 0 0 {name=l2 sig_type=std_logic lab=en}
C {lab_pin.sym} 420 -770 0 1 {name=l3 sig_type=std_logic lab=enb}
C {lab_pin.sym} 420 -800 0 1 {name=l4 sig_type=std_logic lab=VREF}
T {small inverter, high level VREF} 490 -770 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 -620 0 0 {name=MENN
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
C {lab_pin.sym} 420 -650 0 1 {name=l5 sig_type=std_logic lab=enb}
C {lab_pin.sym} 380 -620 0 0 {name=l6 sig_type=std_logic lab=en}
C {lab_pin.sym} 420 -590 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 -620 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {small inverter} 490 -590 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 -440 0 0 {name=MTAIL
L=2
W=4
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
C {lab_pin.sym} 420 -470 0 1 {name=l9 sig_type=std_logic lab=VPP}
C {lab_pin.sym} 380 -440 0 0 {name=l10 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 420 -410 0 1 {name=l11 sig_type=std_logic lab=tail}
C {lab_pin.sym} 420 -440 0 1 {name=l12 sig_type=std_logic lab=VPP}
T {half of the reference, 5 uA; bin with low impact ionisation} 490 -410 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 -260 0 0 {name=MINA
L=4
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
C {lab_pin.sym} 420 -290 0 1 {name=l13 sig_type=std_logic lab=tail}
C {lab_pin.sym} 380 -260 0 0 {name=l14 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 420 -230 0 1 {name=l15 sig_type=std_logic lab=om}
C {lab_pin.sym} 420 -260 0 1 {name=l16 sig_type=std_logic lab=VPP}
T {large area for 2 mV offset} 490 -230 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 -80 0 0 {name=MINB
L=4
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
C {lab_pin.sym} 420 -110 0 1 {name=l17 sig_type=std_logic lab=tail}
C {lab_pin.sym} 380 -80 0 0 {name=l18 sig_type=std_logic lab=vrs}
C {lab_pin.sym} 420 -50 0 1 {name=l19 sig_type=std_logic lab=go}
C {lab_pin.sym} 420 -80 0 1 {name=l20 sig_type=std_logic lab=VPP}
T {large area for 2 mV offset} 490 -50 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 100 0 0 {name=MLCA
L=2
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
C {lab_pin.sym} 420 70 0 1 {name=l21 sig_type=std_logic lab=om}
C {lab_pin.sym} 380 100 0 0 {name=l22 sig_type=std_logic lab=om}
C {lab_pin.sym} 420 130 0 1 {name=l23 sig_type=std_logic lab=om1}
C {lab_pin.sym} 420 100 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {cascode diode, equal vds in the mirror} 490 130 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 280 0 0 {name=MLDA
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
C {lab_pin.sym} 420 250 0 1 {name=l25 sig_type=std_logic lab=om1}
C {lab_pin.sym} 380 280 0 0 {name=l26 sig_type=std_logic lab=om1}
C {lab_pin.sym} 420 310 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 280 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {long mirror, low offset} 490 310 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 460 0 0 {name=MLCB
L=2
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
C {lab_pin.sym} 420 430 0 1 {name=l29 sig_type=std_logic lab=go}
C {lab_pin.sym} 380 460 0 0 {name=l30 sig_type=std_logic lab=om}
C {lab_pin.sym} 420 490 0 1 {name=l31 sig_type=std_logic lab=ob}
C {lab_pin.sym} 420 460 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {cascode, output near the diode side} 490 490 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 640 0 0 {name=MLDB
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
C {lab_pin.sym} 420 610 0 1 {name=l33 sig_type=std_logic lab=ob}
C {lab_pin.sym} 380 640 0 0 {name=l34 sig_type=std_logic lab=om1}
C {lab_pin.sym} 420 670 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 640 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {long mirror, low offset} 490 670 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 820 0 0 {name=CC
model=cap_mim_m3_1
W=20
L=20
MF=1
spiceprefix=X}
C {lab_pin.sym} 400 790 0 1 {name=l37 sig_type=std_logic lab=go}
C {lab_pin.sym} 400 850 0 1 {name=l38 sig_type=std_logic lab=VSS}
T {dominant pole of the bias loop} 440 830 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 740 -800 0 0 {name=MOFF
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
C {lab_pin.sym} 760 -830 0 1 {name=l39 sig_type=std_logic lab=go}
C {lab_pin.sym} 720 -800 0 0 {name=l40 sig_type=std_logic lab=enb}
C {lab_pin.sym} 760 -770 0 1 {name=l41 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 760 -800 0 1 {name=l42 sig_type=std_logic lab=VSS}
T {holds cascode gates low asleep} 830 -770 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_generic_m1.sym} 740 -620 0 0 {name=RLB
W=1
L=1
model=res_generic_m1
mult=1}
C {lab_pin.sym} 740 -650 0 1 {name=l43 sig_type=std_logic lab=vr}
C {lab_pin.sym} 740 -590 0 1 {name=l44 sig_type=std_logic lab=vrs}
T {met1 link, loop probe point} 780 -610 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 740 -440 0 0 {name=M1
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
C {lab_pin.sym} 760 -470 0 1 {name=l45 sig_type=std_logic lab=x}
C {lab_pin.sym} 720 -440 0 0 {name=l46 sig_type=std_logic lab=go}
C {lab_pin.sym} 760 -410 0 1 {name=l47 sig_type=std_logic lab=vr}
C {lab_pin.sym} 760 -440 0 1 {name=l48 sig_type=std_logic lab=VSS}
T {wide, low vgs for headroom at 5.5 V} 830 -410 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 740 -260 0 0 {name=M2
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
C {lab_pin.sym} 760 -290 0 1 {name=l49 sig_type=std_logic lab=VB}
C {lab_pin.sym} 720 -260 0 0 {name=l50 sig_type=std_logic lab=g2}
C {lab_pin.sym} 760 -230 0 1 {name=l51 sig_type=std_logic lab=x}
C {lab_pin.sym} 760 -260 0 1 {name=l52 sig_type=std_logic lab=VSS}
T {stacked, keeps vds under 2.5 V} 830 -230 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 740 -80 0 0 {name=R1_1
W=1
L=45
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 740 -110 0 1 {name=l53 sig_type=std_logic lab=vr}
C {lab_pin.sym} 740 -50 0 1 {name=l54 sig_type=std_logic lab=r1_1}
C {lab_pin.sym} 720 -80 0 0 {name=l55 sig_type=std_logic lab=VSS}
T {eight units, 120 k} 780 -70 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 740 100 0 0 {name=R1_2
W=1
L=45
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 740 70 0 1 {name=l56 sig_type=std_logic lab=r1_1}
C {lab_pin.sym} 740 130 0 1 {name=l57 sig_type=std_logic lab=r1_2}
C {lab_pin.sym} 720 100 0 0 {name=l58 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 740 280 0 0 {name=R1_3
W=1
L=45
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 740 250 0 1 {name=l59 sig_type=std_logic lab=r1_2}
C {lab_pin.sym} 740 310 0 1 {name=l60 sig_type=std_logic lab=r1_3}
C {lab_pin.sym} 720 280 0 0 {name=l61 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 740 460 0 0 {name=R1_4
W=1
L=45
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 740 430 0 1 {name=l62 sig_type=std_logic lab=r1_3}
C {lab_pin.sym} 740 490 0 1 {name=l63 sig_type=std_logic lab=r1_4}
C {lab_pin.sym} 720 460 0 0 {name=l64 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 740 640 0 0 {name=R1_5
W=1
L=45
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 740 610 0 1 {name=l65 sig_type=std_logic lab=r1_4}
C {lab_pin.sym} 740 670 0 1 {name=l66 sig_type=std_logic lab=r1_5}
C {lab_pin.sym} 720 640 0 0 {name=l67 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 740 820 0 0 {name=R1_6
W=1
L=45
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 740 790 0 1 {name=l68 sig_type=std_logic lab=r1_5}
C {lab_pin.sym} 740 850 0 1 {name=l69 sig_type=std_logic lab=r1_6}
C {lab_pin.sym} 720 820 0 0 {name=l70 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1080 -800 0 0 {name=R1_7
W=1
L=45
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1080 -830 0 1 {name=l71 sig_type=std_logic lab=r1_6}
C {lab_pin.sym} 1080 -770 0 1 {name=l72 sig_type=std_logic lab=r1_7}
C {lab_pin.sym} 1060 -800 0 0 {name=l73 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1080 -620 0 0 {name=R1_8
W=1
L=45
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1080 -650 0 1 {name=l74 sig_type=std_logic lab=r1_7}
C {lab_pin.sym} 1080 -590 0 1 {name=l75 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 -620 0 0 {name=l76 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1080 -440 0 0 {name=RA_1
W=1
L=45
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1080 -470 0 1 {name=l77 sig_type=std_logic lab=VPP}
C {lab_pin.sym} 1080 -410 0 1 {name=l78 sig_type=std_logic lab=ra_1}
C {lab_pin.sym} 1060 -440 0 0 {name=l79 sig_type=std_logic lab=VSS}
T {fifteen units to VA} 1120 -430 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1080 -260 0 0 {name=RA_2
W=1
L=45
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1080 -290 0 1 {name=l80 sig_type=std_logic lab=ra_1}
C {lab_pin.sym} 1080 -230 0 1 {name=l81 sig_type=std_logic lab=ra_2}
C {lab_pin.sym} 1060 -260 0 0 {name=l82 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1080 -80 0 0 {name=RA_3
W=1
L=45
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1080 -110 0 1 {name=l83 sig_type=std_logic lab=ra_2}
C {lab_pin.sym} 1080 -50 0 1 {name=l84 sig_type=std_logic lab=ra_3}
C {lab_pin.sym} 1060 -80 0 0 {name=l85 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1080 100 0 0 {name=RA_4
W=1
L=45
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1080 70 0 1 {name=l86 sig_type=std_logic lab=ra_3}
C {lab_pin.sym} 1080 130 0 1 {name=l87 sig_type=std_logic lab=ra_4}
C {lab_pin.sym} 1060 100 0 0 {name=l88 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1080 280 0 0 {name=RA_5
W=1
L=45
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1080 250 0 1 {name=l89 sig_type=std_logic lab=ra_4}
C {lab_pin.sym} 1080 310 0 1 {name=l90 sig_type=std_logic lab=ra_5}
C {lab_pin.sym} 1060 280 0 0 {name=l91 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1080 460 0 0 {name=RA_6
W=1
L=45
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1080 430 0 1 {name=l92 sig_type=std_logic lab=ra_5}
C {lab_pin.sym} 1080 490 0 1 {name=l93 sig_type=std_logic lab=ra_6}
C {lab_pin.sym} 1060 460 0 0 {name=l94 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1080 640 0 0 {name=RA_7
W=1
L=45
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1080 610 0 1 {name=l95 sig_type=std_logic lab=ra_6}
C {lab_pin.sym} 1080 670 0 1 {name=l96 sig_type=std_logic lab=ra_7}
C {lab_pin.sym} 1060 640 0 0 {name=l97 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1080 820 0 0 {name=RA_8
W=1
L=45
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1080 790 0 1 {name=l98 sig_type=std_logic lab=ra_7}
C {lab_pin.sym} 1080 850 0 1 {name=l99 sig_type=std_logic lab=ra_8}
C {lab_pin.sym} 1060 820 0 0 {name=l100 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1420 -800 0 0 {name=RA_9
W=1
L=45
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1420 -830 0 1 {name=l101 sig_type=std_logic lab=ra_8}
C {lab_pin.sym} 1420 -770 0 1 {name=l102 sig_type=std_logic lab=ra_9}
C {lab_pin.sym} 1400 -800 0 0 {name=l103 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1420 -620 0 0 {name=RA_10
W=1
L=45
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1420 -650 0 1 {name=l104 sig_type=std_logic lab=ra_9}
C {lab_pin.sym} 1420 -590 0 1 {name=l105 sig_type=std_logic lab=ra_10}
C {lab_pin.sym} 1400 -620 0 0 {name=l106 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1420 -440 0 0 {name=RA_11
W=1
L=45
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1420 -470 0 1 {name=l107 sig_type=std_logic lab=ra_10}
C {lab_pin.sym} 1420 -410 0 1 {name=l108 sig_type=std_logic lab=ra_11}
C {lab_pin.sym} 1400 -440 0 0 {name=l109 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1420 -260 0 0 {name=RA_12
W=1
L=45
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1420 -290 0 1 {name=l110 sig_type=std_logic lab=ra_11}
C {lab_pin.sym} 1420 -230 0 1 {name=l111 sig_type=std_logic lab=ra_12}
C {lab_pin.sym} 1400 -260 0 0 {name=l112 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1420 -80 0 0 {name=RA_13
W=1
L=45
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1420 -110 0 1 {name=l113 sig_type=std_logic lab=ra_12}
C {lab_pin.sym} 1420 -50 0 1 {name=l114 sig_type=std_logic lab=ra_13}
C {lab_pin.sym} 1400 -80 0 0 {name=l115 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1420 100 0 0 {name=RA_14
W=1
L=45
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1420 70 0 1 {name=l116 sig_type=std_logic lab=ra_13}
C {lab_pin.sym} 1420 130 0 1 {name=l117 sig_type=std_logic lab=ra_14}
C {lab_pin.sym} 1400 100 0 0 {name=l118 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1420 280 0 0 {name=RA_15
W=1
L=45
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1420 250 0 1 {name=l119 sig_type=std_logic lab=ra_14}
C {lab_pin.sym} 1420 310 0 1 {name=l120 sig_type=std_logic lab=VA}
C {lab_pin.sym} 1400 280 0 0 {name=l121 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1420 460 0 0 {name=RB_1
W=1
L=45
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1420 430 0 1 {name=l122 sig_type=std_logic lab=VA}
C {lab_pin.sym} 1420 490 0 1 {name=l123 sig_type=std_logic lab=rb_1}
C {lab_pin.sym} 1400 460 0 0 {name=l124 sig_type=std_logic lab=VSS}
T {eight units to VB} 1460 470 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1420 640 0 0 {name=RB_2
W=1
L=45
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1420 610 0 1 {name=l125 sig_type=std_logic lab=rb_1}
C {lab_pin.sym} 1420 670 0 1 {name=l126 sig_type=std_logic lab=rb_2}
C {lab_pin.sym} 1400 640 0 0 {name=l127 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1420 820 0 0 {name=RB_3
W=1
L=45
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1420 790 0 1 {name=l128 sig_type=std_logic lab=rb_2}
C {lab_pin.sym} 1420 850 0 1 {name=l129 sig_type=std_logic lab=rb_3}
C {lab_pin.sym} 1400 820 0 0 {name=l130 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1760 -800 0 0 {name=RB_4
W=1
L=45
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1760 -830 0 1 {name=l131 sig_type=std_logic lab=rb_3}
C {lab_pin.sym} 1760 -770 0 1 {name=l132 sig_type=std_logic lab=rb_4}
C {lab_pin.sym} 1740 -800 0 0 {name=l133 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1760 -620 0 0 {name=RB_5
W=1
L=45
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1760 -650 0 1 {name=l134 sig_type=std_logic lab=rb_4}
C {lab_pin.sym} 1760 -590 0 1 {name=l135 sig_type=std_logic lab=rb_5}
C {lab_pin.sym} 1740 -620 0 0 {name=l136 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1760 -440 0 0 {name=RB_6
W=1
L=45
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1760 -470 0 1 {name=l137 sig_type=std_logic lab=rb_5}
C {lab_pin.sym} 1760 -410 0 1 {name=l138 sig_type=std_logic lab=rb_6}
C {lab_pin.sym} 1740 -440 0 0 {name=l139 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1760 -260 0 0 {name=RB_7
W=1
L=45
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1760 -290 0 1 {name=l140 sig_type=std_logic lab=rb_6}
C {lab_pin.sym} 1760 -230 0 1 {name=l141 sig_type=std_logic lab=rb_7}
C {lab_pin.sym} 1740 -260 0 0 {name=l142 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1760 -80 0 0 {name=RB_8
W=1
L=45
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1760 -110 0 1 {name=l143 sig_type=std_logic lab=rb_7}
C {lab_pin.sym} 1760 -50 0 1 {name=l144 sig_type=std_logic lab=VB}
C {lab_pin.sym} 1740 -80 0 0 {name=l145 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1760 100 0 0 {name=CSS
model=cap_mim_m3_1
W=20
L=20
MF=2
spiceprefix=X}
C {lab_pin.sym} 1760 70 0 1 {name=l146 sig_type=std_logic lab=VPP}
C {lab_pin.sym} 1760 130 0 1 {name=l147 sig_type=std_logic lab=VA}
T {soft start of VA with RA} 1800 110 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1760 280 0 0 {name=RDT_1
W=1
L=45
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1760 250 0 1 {name=l148 sig_type=std_logic lab=VPP}
C {lab_pin.sym} 1760 310 0 1 {name=l149 sig_type=std_logic lab=rdt_1}
C {lab_pin.sym} 1740 280 0 0 {name=l150 sig_type=std_logic lab=VSS}
T {15 of 60 units, 10 uA at 9 V} 1800 290 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1760 460 0 0 {name=RDT_2
W=1
L=45
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1760 430 0 1 {name=l151 sig_type=std_logic lab=rdt_1}
C {lab_pin.sym} 1760 490 0 1 {name=l152 sig_type=std_logic lab=rdt_2}
C {lab_pin.sym} 1740 460 0 0 {name=l153 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1760 640 0 0 {name=RDT_3
W=1
L=45
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1760 610 0 1 {name=l154 sig_type=std_logic lab=rdt_2}
C {lab_pin.sym} 1760 670 0 1 {name=l155 sig_type=std_logic lab=rdt_3}
C {lab_pin.sym} 1740 640 0 0 {name=l156 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1760 820 0 0 {name=RDT_4
W=1
L=45
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1760 790 0 1 {name=l157 sig_type=std_logic lab=rdt_3}
C {lab_pin.sym} 1760 850 0 1 {name=l158 sig_type=std_logic lab=rdt_4}
C {lab_pin.sym} 1740 820 0 0 {name=l159 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2100 -800 0 0 {name=RDT_5
W=1
L=45
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 2100 -830 0 1 {name=l160 sig_type=std_logic lab=rdt_4}
C {lab_pin.sym} 2100 -770 0 1 {name=l161 sig_type=std_logic lab=rdt_5}
C {lab_pin.sym} 2080 -800 0 0 {name=l162 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2100 -620 0 0 {name=RDT_6
W=1
L=45
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 2100 -650 0 1 {name=l163 sig_type=std_logic lab=rdt_5}
C {lab_pin.sym} 2100 -590 0 1 {name=l164 sig_type=std_logic lab=rdt_6}
C {lab_pin.sym} 2080 -620 0 0 {name=l165 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2100 -440 0 0 {name=RDT_7
W=1
L=45
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 2100 -470 0 1 {name=l166 sig_type=std_logic lab=rdt_6}
C {lab_pin.sym} 2100 -410 0 1 {name=l167 sig_type=std_logic lab=rdt_7}
C {lab_pin.sym} 2080 -440 0 0 {name=l168 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2100 -260 0 0 {name=RDT_8
W=1
L=45
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 2100 -290 0 1 {name=l169 sig_type=std_logic lab=rdt_7}
C {lab_pin.sym} 2100 -230 0 1 {name=l170 sig_type=std_logic lab=rdt_8}
C {lab_pin.sym} 2080 -260 0 0 {name=l171 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2100 -80 0 0 {name=RDT_9
W=1
L=45
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 2100 -110 0 1 {name=l172 sig_type=std_logic lab=rdt_8}
C {lab_pin.sym} 2100 -50 0 1 {name=l173 sig_type=std_logic lab=rdt_9}
C {lab_pin.sym} 2080 -80 0 0 {name=l174 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2100 100 0 0 {name=RDT_10
W=1
L=45
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 2100 70 0 1 {name=l175 sig_type=std_logic lab=rdt_9}
C {lab_pin.sym} 2100 130 0 1 {name=l176 sig_type=std_logic lab=rdt_10}
C {lab_pin.sym} 2080 100 0 0 {name=l177 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2100 280 0 0 {name=RDT_11
W=1
L=45
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 2100 250 0 1 {name=l178 sig_type=std_logic lab=rdt_10}
C {lab_pin.sym} 2100 310 0 1 {name=l179 sig_type=std_logic lab=rdt_11}
C {lab_pin.sym} 2080 280 0 0 {name=l180 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2100 460 0 0 {name=RDT_12
W=1
L=45
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 2100 430 0 1 {name=l181 sig_type=std_logic lab=rdt_11}
C {lab_pin.sym} 2100 490 0 1 {name=l182 sig_type=std_logic lab=rdt_12}
C {lab_pin.sym} 2080 460 0 0 {name=l183 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2100 640 0 0 {name=RDT_13
W=1
L=45
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 2100 610 0 1 {name=l184 sig_type=std_logic lab=rdt_12}
C {lab_pin.sym} 2100 670 0 1 {name=l185 sig_type=std_logic lab=rdt_13}
C {lab_pin.sym} 2080 640 0 0 {name=l186 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2100 820 0 0 {name=RDT_14
W=1
L=45
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 2100 790 0 1 {name=l187 sig_type=std_logic lab=rdt_13}
C {lab_pin.sym} 2100 850 0 1 {name=l188 sig_type=std_logic lab=rdt_14}
C {lab_pin.sym} 2080 820 0 0 {name=l189 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2440 -800 0 0 {name=RDT_15
W=1
L=45
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 2440 -830 0 1 {name=l190 sig_type=std_logic lab=rdt_14}
C {lab_pin.sym} 2440 -770 0 1 {name=l191 sig_type=std_logic lab=g3}
C {lab_pin.sym} 2420 -800 0 0 {name=l192 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2440 -620 0 0 {name=RDM_1
W=1
L=45
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 2440 -650 0 1 {name=l193 sig_type=std_logic lab=g3}
C {lab_pin.sym} 2440 -590 0 1 {name=l194 sig_type=std_logic lab=rdm_1}
C {lab_pin.sym} 2420 -620 0 0 {name=l195 sig_type=std_logic lab=VSS}
T {12 of 60 units, tap near 0.75 VPP} 2480 -610 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 2440 -440 0 0 {name=RDM_2
W=1
L=45
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 2440 -470 0 1 {name=l196 sig_type=std_logic lab=rdm_1}
C {lab_pin.sym} 2440 -410 0 1 {name=l197 sig_type=std_logic lab=rdm_2}
C {lab_pin.sym} 2420 -440 0 0 {name=l198 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2440 -260 0 0 {name=RDM_3
W=1
L=45
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 2440 -290 0 1 {name=l199 sig_type=std_logic lab=rdm_2}
C {lab_pin.sym} 2440 -230 0 1 {name=l200 sig_type=std_logic lab=rdm_3}
C {lab_pin.sym} 2420 -260 0 0 {name=l201 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2440 -80 0 0 {name=RDM_4
W=1
L=45
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 2440 -110 0 1 {name=l202 sig_type=std_logic lab=rdm_3}
C {lab_pin.sym} 2440 -50 0 1 {name=l203 sig_type=std_logic lab=rdm_4}
C {lab_pin.sym} 2420 -80 0 0 {name=l204 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2440 100 0 0 {name=RDM_5
W=1
L=45
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 2440 70 0 1 {name=l205 sig_type=std_logic lab=rdm_4}
C {lab_pin.sym} 2440 130 0 1 {name=l206 sig_type=std_logic lab=rdm_5}
C {lab_pin.sym} 2420 100 0 0 {name=l207 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2440 280 0 0 {name=RDM_6
W=1
L=45
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 2440 250 0 1 {name=l208 sig_type=std_logic lab=rdm_5}
C {lab_pin.sym} 2440 310 0 1 {name=l209 sig_type=std_logic lab=rdm_6}
C {lab_pin.sym} 2420 280 0 0 {name=l210 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2440 460 0 0 {name=RDM_7
W=1
L=45
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 2440 430 0 1 {name=l211 sig_type=std_logic lab=rdm_6}
C {lab_pin.sym} 2440 490 0 1 {name=l212 sig_type=std_logic lab=rdm_7}
C {lab_pin.sym} 2420 460 0 0 {name=l213 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2440 640 0 0 {name=RDM_8
W=1
L=45
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 2440 610 0 1 {name=l214 sig_type=std_logic lab=rdm_7}
C {lab_pin.sym} 2440 670 0 1 {name=l215 sig_type=std_logic lab=rdm_8}
C {lab_pin.sym} 2420 640 0 0 {name=l216 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2440 820 0 0 {name=RDM_9
W=1
L=45
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 2440 790 0 1 {name=l217 sig_type=std_logic lab=rdm_8}
C {lab_pin.sym} 2440 850 0 1 {name=l218 sig_type=std_logic lab=rdm_9}
C {lab_pin.sym} 2420 820 0 0 {name=l219 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2780 -800 0 0 {name=RDM_10
W=1
L=45
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 2780 -830 0 1 {name=l220 sig_type=std_logic lab=rdm_9}
C {lab_pin.sym} 2780 -770 0 1 {name=l221 sig_type=std_logic lab=rdm_10}
C {lab_pin.sym} 2760 -800 0 0 {name=l222 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2780 -620 0 0 {name=RDM_11
W=1
L=45
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 2780 -650 0 1 {name=l223 sig_type=std_logic lab=rdm_10}
C {lab_pin.sym} 2780 -590 0 1 {name=l224 sig_type=std_logic lab=rdm_11}
C {lab_pin.sym} 2760 -620 0 0 {name=l225 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2780 -440 0 0 {name=RDM_12
W=1
L=45
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 2780 -470 0 1 {name=l226 sig_type=std_logic lab=rdm_11}
C {lab_pin.sym} 2780 -410 0 1 {name=l227 sig_type=std_logic lab=g2}
C {lab_pin.sym} 2760 -440 0 0 {name=l228 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2780 -260 0 0 {name=RDB_1
W=1
L=45
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 2780 -290 0 1 {name=l229 sig_type=std_logic lab=g2}
C {lab_pin.sym} 2780 -230 0 1 {name=l230 sig_type=std_logic lab=rdb_1}
C {lab_pin.sym} 2760 -260 0 0 {name=l231 sig_type=std_logic lab=VSS}
T {33 of 60 units} 2820 -250 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 2780 -80 0 0 {name=RDB_2
W=1
L=45
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 2780 -110 0 1 {name=l232 sig_type=std_logic lab=rdb_1}
C {lab_pin.sym} 2780 -50 0 1 {name=l233 sig_type=std_logic lab=rdb_2}
C {lab_pin.sym} 2760 -80 0 0 {name=l234 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2780 100 0 0 {name=RDB_3
W=1
L=45
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 2780 70 0 1 {name=l235 sig_type=std_logic lab=rdb_2}
C {lab_pin.sym} 2780 130 0 1 {name=l236 sig_type=std_logic lab=rdb_3}
C {lab_pin.sym} 2760 100 0 0 {name=l237 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2780 280 0 0 {name=RDB_4
W=1
L=45
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 2780 250 0 1 {name=l238 sig_type=std_logic lab=rdb_3}
C {lab_pin.sym} 2780 310 0 1 {name=l239 sig_type=std_logic lab=rdb_4}
C {lab_pin.sym} 2760 280 0 0 {name=l240 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2780 460 0 0 {name=RDB_5
W=1
L=45
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 2780 430 0 1 {name=l241 sig_type=std_logic lab=rdb_4}
C {lab_pin.sym} 2780 490 0 1 {name=l242 sig_type=std_logic lab=rdb_5}
C {lab_pin.sym} 2760 460 0 0 {name=l243 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2780 640 0 0 {name=RDB_6
W=1
L=45
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 2780 610 0 1 {name=l244 sig_type=std_logic lab=rdb_5}
C {lab_pin.sym} 2780 670 0 1 {name=l245 sig_type=std_logic lab=rdb_6}
C {lab_pin.sym} 2760 640 0 0 {name=l246 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2780 820 0 0 {name=RDB_7
W=1
L=45
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 2780 790 0 1 {name=l247 sig_type=std_logic lab=rdb_6}
C {lab_pin.sym} 2780 850 0 1 {name=l248 sig_type=std_logic lab=rdb_7}
C {lab_pin.sym} 2760 820 0 0 {name=l249 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 3120 -800 0 0 {name=RDB_8
W=1
L=45
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 3120 -830 0 1 {name=l250 sig_type=std_logic lab=rdb_7}
C {lab_pin.sym} 3120 -770 0 1 {name=l251 sig_type=std_logic lab=rdb_8}
C {lab_pin.sym} 3100 -800 0 0 {name=l252 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 3120 -620 0 0 {name=RDB_9
W=1
L=45
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 3120 -650 0 1 {name=l253 sig_type=std_logic lab=rdb_8}
C {lab_pin.sym} 3120 -590 0 1 {name=l254 sig_type=std_logic lab=rdb_9}
C {lab_pin.sym} 3100 -620 0 0 {name=l255 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 3120 -440 0 0 {name=RDB_10
W=1
L=45
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 3120 -470 0 1 {name=l256 sig_type=std_logic lab=rdb_9}
C {lab_pin.sym} 3120 -410 0 1 {name=l257 sig_type=std_logic lab=rdb_10}
C {lab_pin.sym} 3100 -440 0 0 {name=l258 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 3120 -260 0 0 {name=RDB_11
W=1
L=45
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 3120 -290 0 1 {name=l259 sig_type=std_logic lab=rdb_10}
C {lab_pin.sym} 3120 -230 0 1 {name=l260 sig_type=std_logic lab=rdb_11}
C {lab_pin.sym} 3100 -260 0 0 {name=l261 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 3120 -80 0 0 {name=RDB_12
W=1
L=45
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 3120 -110 0 1 {name=l262 sig_type=std_logic lab=rdb_11}
C {lab_pin.sym} 3120 -50 0 1 {name=l263 sig_type=std_logic lab=rdb_12}
C {lab_pin.sym} 3100 -80 0 0 {name=l264 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 3120 100 0 0 {name=RDB_13
W=1
L=45
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 3120 70 0 1 {name=l265 sig_type=std_logic lab=rdb_12}
C {lab_pin.sym} 3120 130 0 1 {name=l266 sig_type=std_logic lab=rdb_13}
C {lab_pin.sym} 3100 100 0 0 {name=l267 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 3120 280 0 0 {name=RDB_14
W=1
L=45
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 3120 250 0 1 {name=l268 sig_type=std_logic lab=rdb_13}
C {lab_pin.sym} 3120 310 0 1 {name=l269 sig_type=std_logic lab=rdb_14}
C {lab_pin.sym} 3100 280 0 0 {name=l270 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 3120 460 0 0 {name=RDB_15
W=1
L=45
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 3120 430 0 1 {name=l271 sig_type=std_logic lab=rdb_14}
C {lab_pin.sym} 3120 490 0 1 {name=l272 sig_type=std_logic lab=rdb_15}
C {lab_pin.sym} 3100 460 0 0 {name=l273 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 3120 640 0 0 {name=RDB_16
W=1
L=45
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 3120 610 0 1 {name=l274 sig_type=std_logic lab=rdb_15}
C {lab_pin.sym} 3120 670 0 1 {name=l275 sig_type=std_logic lab=rdb_16}
C {lab_pin.sym} 3100 640 0 0 {name=l276 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 3120 820 0 0 {name=RDB_17
W=1
L=45
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 3120 790 0 1 {name=l277 sig_type=std_logic lab=rdb_16}
C {lab_pin.sym} 3120 850 0 1 {name=l278 sig_type=std_logic lab=rdb_17}
C {lab_pin.sym} 3100 820 0 0 {name=l279 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 3460 -800 0 0 {name=RDB_18
W=1
L=45
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 3460 -830 0 1 {name=l280 sig_type=std_logic lab=rdb_17}
C {lab_pin.sym} 3460 -770 0 1 {name=l281 sig_type=std_logic lab=rdb_18}
C {lab_pin.sym} 3440 -800 0 0 {name=l282 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 3460 -620 0 0 {name=RDB_19
W=1
L=45
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 3460 -650 0 1 {name=l283 sig_type=std_logic lab=rdb_18}
C {lab_pin.sym} 3460 -590 0 1 {name=l284 sig_type=std_logic lab=rdb_19}
C {lab_pin.sym} 3440 -620 0 0 {name=l285 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 3460 -440 0 0 {name=RDB_20
W=1
L=45
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 3460 -470 0 1 {name=l286 sig_type=std_logic lab=rdb_19}
C {lab_pin.sym} 3460 -410 0 1 {name=l287 sig_type=std_logic lab=rdb_20}
C {lab_pin.sym} 3440 -440 0 0 {name=l288 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 3460 -260 0 0 {name=RDB_21
W=1
L=45
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 3460 -290 0 1 {name=l289 sig_type=std_logic lab=rdb_20}
C {lab_pin.sym} 3460 -230 0 1 {name=l290 sig_type=std_logic lab=rdb_21}
C {lab_pin.sym} 3440 -260 0 0 {name=l291 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 3460 -80 0 0 {name=RDB_22
W=1
L=45
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 3460 -110 0 1 {name=l292 sig_type=std_logic lab=rdb_21}
C {lab_pin.sym} 3460 -50 0 1 {name=l293 sig_type=std_logic lab=rdb_22}
C {lab_pin.sym} 3440 -80 0 0 {name=l294 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 3460 100 0 0 {name=RDB_23
W=1
L=45
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 3460 70 0 1 {name=l295 sig_type=std_logic lab=rdb_22}
C {lab_pin.sym} 3460 130 0 1 {name=l296 sig_type=std_logic lab=rdb_23}
C {lab_pin.sym} 3440 100 0 0 {name=l297 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 3460 280 0 0 {name=RDB_24
W=1
L=45
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 3460 250 0 1 {name=l298 sig_type=std_logic lab=rdb_23}
C {lab_pin.sym} 3460 310 0 1 {name=l299 sig_type=std_logic lab=rdb_24}
C {lab_pin.sym} 3440 280 0 0 {name=l300 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 3460 460 0 0 {name=RDB_25
W=1
L=45
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 3460 430 0 1 {name=l301 sig_type=std_logic lab=rdb_24}
C {lab_pin.sym} 3460 490 0 1 {name=l302 sig_type=std_logic lab=rdb_25}
C {lab_pin.sym} 3440 460 0 0 {name=l303 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 3460 640 0 0 {name=RDB_26
W=1
L=45
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 3460 610 0 1 {name=l304 sig_type=std_logic lab=rdb_25}
C {lab_pin.sym} 3460 670 0 1 {name=l305 sig_type=std_logic lab=rdb_26}
C {lab_pin.sym} 3440 640 0 0 {name=l306 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 3460 820 0 0 {name=RDB_27
W=1
L=45
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 3460 790 0 1 {name=l307 sig_type=std_logic lab=rdb_26}
C {lab_pin.sym} 3460 850 0 1 {name=l308 sig_type=std_logic lab=rdb_27}
C {lab_pin.sym} 3440 820 0 0 {name=l309 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 3800 -800 0 0 {name=RDB_28
W=1
L=45
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 3800 -830 0 1 {name=l310 sig_type=std_logic lab=rdb_27}
C {lab_pin.sym} 3800 -770 0 1 {name=l311 sig_type=std_logic lab=rdb_28}
C {lab_pin.sym} 3780 -800 0 0 {name=l312 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 3800 -620 0 0 {name=RDB_29
W=1
L=45
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 3800 -650 0 1 {name=l313 sig_type=std_logic lab=rdb_28}
C {lab_pin.sym} 3800 -590 0 1 {name=l314 sig_type=std_logic lab=rdb_29}
C {lab_pin.sym} 3780 -620 0 0 {name=l315 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 3800 -440 0 0 {name=RDB_30
W=1
L=45
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 3800 -470 0 1 {name=l316 sig_type=std_logic lab=rdb_29}
C {lab_pin.sym} 3800 -410 0 1 {name=l317 sig_type=std_logic lab=rdb_30}
C {lab_pin.sym} 3780 -440 0 0 {name=l318 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 3800 -260 0 0 {name=RDB_31
W=1
L=45
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 3800 -290 0 1 {name=l319 sig_type=std_logic lab=rdb_30}
C {lab_pin.sym} 3800 -230 0 1 {name=l320 sig_type=std_logic lab=rdb_31}
C {lab_pin.sym} 3780 -260 0 0 {name=l321 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 3800 -80 0 0 {name=RDB_32
W=1
L=45
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 3800 -110 0 1 {name=l322 sig_type=std_logic lab=rdb_31}
C {lab_pin.sym} 3800 -50 0 1 {name=l323 sig_type=std_logic lab=rdb_32}
C {lab_pin.sym} 3780 -80 0 0 {name=l324 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 3800 100 0 0 {name=RDB_33
W=1
L=45
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 3800 70 0 1 {name=l325 sig_type=std_logic lab=rdb_32}
C {lab_pin.sym} 3800 130 0 1 {name=l326 sig_type=std_logic lab=dcut}
C {lab_pin.sym} 3780 100 0 0 {name=l327 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3800 280 0 0 {name=MSD
L=0.5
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
C {lab_pin.sym} 3820 250 0 1 {name=l328 sig_type=std_logic lab=dcut}
C {lab_pin.sym} 3780 280 0 0 {name=l329 sig_type=std_logic lab=en}
C {lab_pin.sym} 3820 310 0 1 {name=l330 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3820 280 0 1 {name=l331 sig_type=std_logic lab=VSS}
T {divider cut} 3890 310 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3800 460 0 0 {name=MREF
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
C {lab_pin.sym} 3820 430 0 1 {name=l332 sig_type=std_logic lab=VPP}
C {lab_pin.sym} 3780 460 0 0 {name=l333 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 3820 490 0 1 {name=l334 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 3820 460 0 1 {name=l335 sig_type=std_logic lab=VPP}
T {reference diode, 10 uA} 3890 490 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3800 640 0 0 {name=M3R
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
C {lab_pin.sym} 3820 610 0 1 {name=l336 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 3780 640 0 0 {name=l337 sig_type=std_logic lab=g3}
C {lab_pin.sym} 3820 670 0 1 {name=l338 sig_type=std_logic lab=xr3}
C {lab_pin.sym} 3820 640 0 1 {name=l339 sig_type=std_logic lab=VSS}
T {third stack, vds under 2.5 V} 3890 670 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3800 820 0 0 {name=M2R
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
C {lab_pin.sym} 3820 790 0 1 {name=l340 sig_type=std_logic lab=xr3}
C {lab_pin.sym} 3780 820 0 0 {name=l341 sig_type=std_logic lab=g2}
C {lab_pin.sym} 3820 850 0 1 {name=l342 sig_type=std_logic lab=xr}
C {lab_pin.sym} 3820 820 0 1 {name=l343 sig_type=std_logic lab=VSS}
T {same as M2} 3890 850 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4140 -800 0 0 {name=M1R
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
C {lab_pin.sym} 4160 -830 0 1 {name=l344 sig_type=std_logic lab=xr}
C {lab_pin.sym} 4120 -800 0 0 {name=l345 sig_type=std_logic lab=go}
C {lab_pin.sym} 4160 -770 0 1 {name=l346 sig_type=std_logic lab=vrr}
C {lab_pin.sym} 4160 -800 0 1 {name=l347 sig_type=std_logic lab=VSS}
T {same as M1} 4230 -770 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 4140 -620 0 0 {name=R1R_1
W=1
L=45
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 4140 -650 0 1 {name=l348 sig_type=std_logic lab=vrr}
C {lab_pin.sym} 4140 -590 0 1 {name=l349 sig_type=std_logic lab=r1r_1}
C {lab_pin.sym} 4120 -620 0 0 {name=l350 sig_type=std_logic lab=VSS}
T {same as R1} 4180 -610 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 4140 -440 0 0 {name=R1R_2
W=1
L=45
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 4140 -470 0 1 {name=l351 sig_type=std_logic lab=r1r_1}
C {lab_pin.sym} 4140 -410 0 1 {name=l352 sig_type=std_logic lab=r1r_2}
C {lab_pin.sym} 4120 -440 0 0 {name=l353 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 4140 -260 0 0 {name=R1R_3
W=1
L=45
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 4140 -290 0 1 {name=l354 sig_type=std_logic lab=r1r_2}
C {lab_pin.sym} 4140 -230 0 1 {name=l355 sig_type=std_logic lab=r1r_3}
C {lab_pin.sym} 4120 -260 0 0 {name=l356 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 4140 -80 0 0 {name=R1R_4
W=1
L=45
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 4140 -110 0 1 {name=l357 sig_type=std_logic lab=r1r_3}
C {lab_pin.sym} 4140 -50 0 1 {name=l358 sig_type=std_logic lab=r1r_4}
C {lab_pin.sym} 4120 -80 0 0 {name=l359 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 4140 100 0 0 {name=R1R_5
W=1
L=45
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 4140 70 0 1 {name=l360 sig_type=std_logic lab=r1r_4}
C {lab_pin.sym} 4140 130 0 1 {name=l361 sig_type=std_logic lab=r1r_5}
C {lab_pin.sym} 4120 100 0 0 {name=l362 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 4140 280 0 0 {name=R1R_6
W=1
L=45
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 4140 250 0 1 {name=l363 sig_type=std_logic lab=r1r_5}
C {lab_pin.sym} 4140 310 0 1 {name=l364 sig_type=std_logic lab=r1r_6}
C {lab_pin.sym} 4120 280 0 0 {name=l365 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 4140 460 0 0 {name=R1R_7
W=1
L=45
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 4140 430 0 1 {name=l366 sig_type=std_logic lab=r1r_6}
C {lab_pin.sym} 4140 490 0 1 {name=l367 sig_type=std_logic lab=r1r_7}
C {lab_pin.sym} 4120 460 0 0 {name=l368 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 4140 640 0 0 {name=R1R_8
W=1
L=45
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 4140 610 0 1 {name=l369 sig_type=std_logic lab=r1r_7}
C {lab_pin.sym} 4140 670 0 1 {name=l370 sig_type=std_logic lab=rcut}
C {lab_pin.sym} 4120 640 0 0 {name=l371 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4140 820 0 0 {name=MSR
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
C {lab_pin.sym} 4160 790 0 1 {name=l372 sig_type=std_logic lab=rcut}
C {lab_pin.sym} 4120 820 0 0 {name=l373 sig_type=std_logic lab=en}
C {lab_pin.sym} 4160 850 0 1 {name=l374 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4160 820 0 1 {name=l375 sig_type=std_logic lab=VSS}
T {wide cut, 0.3 percent of R1} 4230 850 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4480 -800 0 0 {name=MCOPY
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
C {lab_pin.sym} 4500 -830 0 1 {name=l376 sig_type=std_logic lab=VPP}
C {lab_pin.sym} 4460 -800 0 0 {name=l377 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 4500 -770 0 1 {name=l378 sig_type=std_logic lab=vbn_ls}
C {lab_pin.sym} 4500 -800 0 1 {name=l379 sig_type=std_logic lab=VPP}
T {copy of the reference, 10 uA} 4570 -770 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4480 -620 0 0 {name=MLS
L=2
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
C {lab_pin.sym} 4500 -650 0 1 {name=l380 sig_type=std_logic lab=vbn_ls}
C {lab_pin.sym} 4460 -620 0 0 {name=l381 sig_type=std_logic lab=vbn_ls}
C {lab_pin.sym} 4500 -590 0 1 {name=l382 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4500 -620 0 1 {name=l383 sig_type=std_logic lab=VSS}
T {unit the level shifter mirrors} 4570 -590 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4480 -440 0 0 {name=MSUP
L=20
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
C {lab_pin.sym} 4500 -470 0 1 {name=l384 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4460 -440 0 0 {name=l385 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4500 -410 0 1 {name=l386 sig_type=std_logic lab=sdet}
C {lab_pin.sym} 4500 -440 0 1 {name=l387 sig_type=std_logic lab=VDD}
T {weak pull-up, tens of nA} 4570 -410 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4480 -260 0 0 {name=MSDET
L=1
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
C {lab_pin.sym} 4500 -290 0 1 {name=l388 sig_type=std_logic lab=sdet}
C {lab_pin.sym} 4460 -260 0 0 {name=l389 sig_type=std_logic lab=vr}
C {lab_pin.sym} 4500 -230 0 1 {name=l390 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4500 -260 0 1 {name=l391 sig_type=std_logic lab=VSS}
T {trips near half of I0} 4570 -230 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4480 -80 0 0 {name=MSU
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
C {lab_pin.sym} 4500 -110 0 1 {name=l392 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 4460 -80 0 0 {name=l393 sig_type=std_logic lab=sdet}
C {lab_pin.sym} 4500 -50 0 1 {name=l394 sig_type=std_logic lab=scut}
C {lab_pin.sym} 4500 -80 0 1 {name=l395 sig_type=std_logic lab=VSS}
T {kick current into the reference} 4570 -50 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4480 100 0 0 {name=MSUS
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
C {lab_pin.sym} 4500 70 0 1 {name=l396 sig_type=std_logic lab=scut}
C {lab_pin.sym} 4460 100 0 0 {name=l397 sig_type=std_logic lab=en}
C {lab_pin.sym} 4500 130 0 1 {name=l398 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4500 100 0 1 {name=l399 sig_type=std_logic lab=VSS}
T {start-up cut} 4570 130 0 0 0.15 0.15 {}
