v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -600 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -570 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -400 -540 0 0 {name=p3 lab=FZ}
C {devices/ipin.sym} -400 -510 0 0 {name=p4 lab=rden}
C {devices/ipin.sym} -400 -480 0 0 {name=p5 lab=strobe}
C {devices/opin.sym} -400 -450 0 0 {name=p6 lab=q}
C {devices/iopin.sym} -400 -420 0 0 {name=p7 lab=FB}
C {devices/ipin.sym} -400 -390 0 0 {name=p8 lab=mblown}
C {devices/ipin.sym} -400 -360 0 0 {name=p9 lab=mintact}
T {reference and latch input capacitors return to the fuse return FB, so a ground bounce is common to both sides} -360 -420 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1P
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
C {devices/lab_pin.sym} 20 -30 0 1 {name=l7 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 0 0 0 {name=l8 sig_type=std_logic lab=rden}
C {devices/lab_pin.sym} 20 30 0 1 {name=l9 sig_type=std_logic lab=rden_bar}
C {devices/lab_pin.sym} 20 0 0 1 {name=l10 sig_type=std_logic lab=VDD}
T {pulls the clears on at once when rden falls} 90 10 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=M1N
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
C {devices/lab_pin.sym} 20 70 0 1 {name=l11 sig_type=std_logic lab=rden_pull}
C {devices/lab_pin.sym} -20 100 0 0 {name=l12 sig_type=std_logic lab=rden}
C {devices/lab_pin.sym} 20 130 0 1 {name=l13 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 100 0 1 {name=l14 sig_type=std_logic lab=VSS}
T {pulls the clears off through rd} 90 110 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=M2P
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
C {devices/lab_pin.sym} 20 270 0 1 {name=l15 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 300 0 0 {name=l16 sig_type=std_logic lab=strobe}
C {devices/lab_pin.sym} 20 330 0 1 {name=l17 sig_type=std_logic lab=strobe_bar}
C {devices/lab_pin.sym} 20 300 0 1 {name=l18 sig_type=std_logic lab=VDD}
T {tail gate} 90 310 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=M2N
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
C {devices/lab_pin.sym} 20 370 0 1 {name=l19 sig_type=std_logic lab=strobe_bar}
C {devices/lab_pin.sym} -20 400 0 0 {name=l20 sig_type=std_logic lab=strobe}
C {devices/lab_pin.sym} 20 430 0 1 {name=l21 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 400 0 1 {name=l22 sig_type=std_logic lab=VSS}
T {tail gate} 90 410 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 0 0 0 {name=M3
W=8
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l23 sig_type=std_logic lab=bias_source}
C {devices/lab_pin.sym} 280 0 0 0 {name=l24 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 320 30 0 1 {name=l25 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 320 0 0 1 {name=l26 sig_type=std_logic lab=VDD}
T {diode, 18 ua, low vt for less vdd pull} 390 10 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 300 150 0 0 {name=R1
W=1
L=84
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 300 120 0 1 {name=l27 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 300 180 0 1 {name=l28 sig_type=std_logic lab=bias_bottom}
C {devices/lab_pin.sym} 280 150 0 0 {name=l29 sig_type=std_logic lab=VSS}
T {28 kohm, with rs3 about 25 ua, blown fuse node under 0.3 v at ff} 330 160 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 300 0 0 {name=M4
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
C {devices/lab_pin.sym} 320 270 0 1 {name=l30 sig_type=std_logic lab=bias_bottom}
C {devices/lab_pin.sym} 280 300 0 0 {name=l31 sig_type=std_logic lab=rden}
C {devices/lab_pin.sym} 320 330 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 300 0 1 {name=l33 sig_type=std_logic lab=VSS}
T {enable, 1 mv drop against r1} 390 310 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 0 0 0 {name=M5
W=0.5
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
C {devices/lab_pin.sym} 520 -30 0 1 {name=l34 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 480 0 0 0 {name=l35 sig_type=std_logic lab=rden}
C {devices/lab_pin.sym} 520 30 0 1 {name=l36 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 520 0 0 1 {name=l37 sig_type=std_logic lab=VDD}
T {holds pull-ups off, minimum} 590 10 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 0 0 0 {name=M6
W=8
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 720 -30 0 1 {name=l38 sig_type=std_logic lab=sense_source}
C {devices/lab_pin.sym} 680 0 0 0 {name=l39 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 720 30 0 1 {name=l40 sig_type=std_logic lab=sense}
C {devices/lab_pin.sym} 720 0 0 1 {name=l41 sig_type=std_logic lab=VDD}
T {matched pull-ups} 790 10 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 0 0 0 {name=M7
W=8
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l42 sig_type=std_logic lab=reference_source}
C {devices/lab_pin.sym} 880 0 0 0 {name=l43 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 920 30 0 1 {name=l44 sig_type=std_logic lab=reference}
C {devices/lab_pin.sym} 920 0 0 1 {name=l45 sig_type=std_logic lab=VDD}
T {matches m6} 990 10 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 700 200 0 0 {name=M8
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
C {devices/lab_pin.sym} 720 170 0 1 {name=l46 sig_type=std_logic lab=FZ}
C {devices/lab_pin.sym} 680 200 0 0 {name=l47 sig_type=std_logic lab=rden}
C {devices/lab_pin.sym} 720 230 0 1 {name=l48 sig_type=std_logic lab=sense}
C {devices/lab_pin.sym} 720 200 0 1 {name=l49 sig_type=std_logic lab=VSS}
T {isolation, holds off 9 v with rden low} 790 210 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 200 0 0 {name=M9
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
C {devices/lab_pin.sym} 920 170 0 1 {name=l50 sig_type=std_logic lab=tap_normal}
C {devices/lab_pin.sym} 880 200 0 0 {name=l51 sig_type=std_logic lab=select_normal}
C {devices/lab_pin.sym} 920 230 0 1 {name=l52 sig_type=std_logic lab=reference}
C {devices/lab_pin.sym} 920 200 0 1 {name=l53 sig_type=std_logic lab=VSS}
T {matches m8, normal tap} 990 210 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 3000 300 0 0 {name=R2_1
W=4
L=3
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 3000 270 0 1 {name=l400 sig_type=std_logic lab=string1}
C {devices/lab_pin.sym} 3000 330 0 1 {name=l401 sig_type=std_logic lab=FB}
C {devices/lab_pin.sym} 2980 300 0 0 {name=l402 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 3200 300 0 0 {name=R2_2
W=4
L=3
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 3200 270 0 1 {name=l410 sig_type=std_logic lab=string2}
C {devices/lab_pin.sym} 3200 330 0 1 {name=l411 sig_type=std_logic lab=string1}
C {devices/lab_pin.sym} 3180 300 0 0 {name=l412 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 3400 300 0 0 {name=R2_3
W=4
L=3
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 3400 270 0 1 {name=l420 sig_type=std_logic lab=string3}
C {devices/lab_pin.sym} 3400 330 0 1 {name=l421 sig_type=std_logic lab=string2}
C {devices/lab_pin.sym} 3380 300 0 0 {name=l422 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 3600 300 0 0 {name=R2_4
W=4
L=3
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 3600 270 0 1 {name=l430 sig_type=std_logic lab=string4}
C {devices/lab_pin.sym} 3600 330 0 1 {name=l431 sig_type=std_logic lab=string3}
C {devices/lab_pin.sym} 3580 300 0 0 {name=l432 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 3800 300 0 0 {name=R2_5
W=4
L=3
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 3800 270 0 1 {name=l440 sig_type=std_logic lab=tap_intact}
C {devices/lab_pin.sym} 3800 330 0 1 {name=l441 sig_type=std_logic lab=string4}
C {devices/lab_pin.sym} 3780 300 0 0 {name=l442 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 4000 300 0 0 {name=R2_6
W=4
L=3
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 4000 270 0 1 {name=l450 sig_type=std_logic lab=string6}
C {devices/lab_pin.sym} 4000 330 0 1 {name=l451 sig_type=std_logic lab=tap_intact}
C {devices/lab_pin.sym} 3980 300 0 0 {name=l452 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 4200 300 0 0 {name=R2_7
W=4
L=3
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 4200 270 0 1 {name=l460 sig_type=std_logic lab=string7}
C {devices/lab_pin.sym} 4200 330 0 1 {name=l461 sig_type=std_logic lab=string6}
C {devices/lab_pin.sym} 4180 300 0 0 {name=l462 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 4400 300 0 0 {name=R2_8
W=4
L=3
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 4400 270 0 1 {name=l470 sig_type=std_logic lab=tap_normal}
C {devices/lab_pin.sym} 4400 330 0 1 {name=l471 sig_type=std_logic lab=string7}
C {devices/lab_pin.sym} 4380 300 0 0 {name=l472 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 4600 300 0 0 {name=R2_9
W=4
L=3
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 4600 270 0 1 {name=l480 sig_type=std_logic lab=string9}
C {devices/lab_pin.sym} 4600 330 0 1 {name=l481 sig_type=std_logic lab=tap_normal}
C {devices/lab_pin.sym} 4580 300 0 0 {name=l482 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 4800 300 0 0 {name=R2_10
W=4
L=3
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 4800 270 0 1 {name=l490 sig_type=std_logic lab=tap_blown}
C {devices/lab_pin.sym} 4800 330 0 1 {name=l491 sig_type=std_logic lab=string9}
C {devices/lab_pin.sym} 4780 300 0 0 {name=l492 sig_type=std_logic lab=VSS}
T {reference string of ten equal units from fb, shared by the taps at 5 (intact margin), 8 (normal, about 2.8 kohm) and 10 units (blown margin), so the trip ratios are fixed} 3000 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 500 0 0 {name=C1 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1100 470 0 1 {name=l57 sig_type=std_logic lab=tap_normal}
C {devices/lab_pin.sym} 1100 530 0 1 {name=l58 sig_type=std_logic lab=FB}
T {0.25 pf, stands for the fuse pin, evens kickback} 1130 510 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 600 0 0 {name=C2 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 570 0 1 {name=l59 sig_type=std_logic lab=sense}
C {devices/lab_pin.sym} 700 630 0 1 {name=l60 sig_type=std_logic lab=FB}
T {0.1 pf, takes the kickback} 730 610 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 600 0 0 {name=C3 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 570 0 1 {name=l61 sig_type=std_logic lab=reference}
C {devices/lab_pin.sym} 900 630 0 1 {name=l62 sig_type=std_logic lab=FB}
T {0.1 pf, matches c2} 930 610 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 400 0 0 {name=M10
W=8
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
C {devices/lab_pin.sym} 720 370 0 1 {name=l63 sig_type=std_logic lab=sense}
C {devices/lab_pin.sym} 680 400 0 0 {name=l64 sig_type=std_logic lab=rden_bar}
C {devices/lab_pin.sym} 720 430 0 1 {name=l65 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 720 400 0 1 {name=l66 sig_type=std_logic lab=VSS}
T {clears sense between reads, wide so that fb falling at wake drags sense little} 790 410 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 400 0 0 {name=M11
W=8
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
C {devices/lab_pin.sym} 920 370 0 1 {name=l67 sig_type=std_logic lab=reference}
C {devices/lab_pin.sym} 880 400 0 0 {name=l68 sig_type=std_logic lab=rden_bar}
C {devices/lab_pin.sym} 920 430 0 1 {name=l69 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 920 400 0 1 {name=l70 sig_type=std_logic lab=VSS}
T {matches m10} 990 410 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 0 0 0 {name=M12
W=8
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
C {devices/lab_pin.sym} 1420 -30 0 1 {name=l71 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l72 sig_type=std_logic lab=tail_gate}
C {devices/lab_pin.sym} 1420 30 0 1 {name=l73 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1420 0 0 1 {name=l74 sig_type=std_logic lab=VDD}
T {tail, gate slowed by rt and ct} 1490 10 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 100 0 0 {name=M13
W=8
L=1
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
C {devices/lab_pin.sym} 1320 70 0 1 {name=l75 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1280 100 0 0 {name=l76 sig_type=std_logic lab=sense}
C {devices/lab_pin.sym} 1320 130 0 1 {name=l77 sig_type=std_logic lab=left}
C {devices/lab_pin.sym} 1320 100 0 1 {name=l78 sig_type=std_logic lab=VDD}
T {input pair, 8 um2 for offset} 1390 110 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 100 0 0 {name=M14
W=8
L=1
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
C {devices/lab_pin.sym} 1520 70 0 1 {name=l79 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1480 100 0 0 {name=l80 sig_type=std_logic lab=reference}
C {devices/lab_pin.sym} 1520 130 0 1 {name=l81 sig_type=std_logic lab=right}
C {devices/lab_pin.sym} 1520 100 0 1 {name=l82 sig_type=std_logic lab=VDD}
T {matches m13} 1590 110 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 200 0 0 {name=M15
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
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1320 170 0 1 {name=l83 sig_type=std_logic lab=left}
C {devices/lab_pin.sym} 1280 200 0 0 {name=l84 sig_type=std_logic lab=set}
C {devices/lab_pin.sym} 1320 230 0 1 {name=l85 sig_type=std_logic lab=clear}
C {devices/lab_pin.sym} 1320 200 0 1 {name=l86 sig_type=std_logic lab=VDD}
T {cross-coupled, long for offset} 1390 210 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 200 0 0 {name=M16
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
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1520 170 0 1 {name=l87 sig_type=std_logic lab=right}
C {devices/lab_pin.sym} 1480 200 0 0 {name=l88 sig_type=std_logic lab=clear}
C {devices/lab_pin.sym} 1520 230 0 1 {name=l89 sig_type=std_logic lab=set}
C {devices/lab_pin.sym} 1520 200 0 1 {name=l90 sig_type=std_logic lab=VDD}
T {cross-coupled, long for offset} 1590 210 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 300 0 0 {name=M17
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
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1320 270 0 1 {name=l91 sig_type=std_logic lab=clear}
C {devices/lab_pin.sym} 1280 300 0 0 {name=l92 sig_type=std_logic lab=set}
C {devices/lab_pin.sym} 1320 330 0 1 {name=l93 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1320 300 0 1 {name=l94 sig_type=std_logic lab=VSS}
T {regenerates, long for offset} 1390 310 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 300 0 0 {name=M18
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
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1520 270 0 1 {name=l95 sig_type=std_logic lab=set}
C {devices/lab_pin.sym} 1480 300 0 0 {name=l96 sig_type=std_logic lab=clear}
C {devices/lab_pin.sym} 1520 330 0 1 {name=l97 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1520 300 0 1 {name=l98 sig_type=std_logic lab=VSS}
T {regenerates, long for offset} 1590 310 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 0 0 0 {name=M19
W=8
L=1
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
C {devices/lab_pin.sym} 1720 -30 0 1 {name=l99 sig_type=std_logic lab=left}
C {devices/lab_pin.sym} 1680 0 0 0 {name=l100 sig_type=std_logic lab=reset}
C {devices/lab_pin.sym} 1720 30 0 1 {name=l101 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1720 0 0 1 {name=l102 sig_type=std_logic lab=VSS}
T {reset, large so that its mismatch at release stays small} 1790 10 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 100 0 0 {name=M20
W=8
L=1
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
C {devices/lab_pin.sym} 1720 70 0 1 {name=l103 sig_type=std_logic lab=right}
C {devices/lab_pin.sym} 1680 100 0 0 {name=l104 sig_type=std_logic lab=reset}
C {devices/lab_pin.sym} 1720 130 0 1 {name=l105 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1720 100 0 1 {name=l106 sig_type=std_logic lab=VSS}
T {reset, large so that its mismatch at release stays small} 1790 110 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 200 0 0 {name=M21
W=8
L=1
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
C {devices/lab_pin.sym} 1720 170 0 1 {name=l107 sig_type=std_logic lab=clear}
C {devices/lab_pin.sym} 1680 200 0 0 {name=l108 sig_type=std_logic lab=reset}
C {devices/lab_pin.sym} 1720 230 0 1 {name=l109 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1720 200 0 1 {name=l110 sig_type=std_logic lab=VSS}
T {reset, large so that its mismatch at release stays small} 1790 210 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 300 0 0 {name=M22
W=8
L=1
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
C {devices/lab_pin.sym} 1720 270 0 1 {name=l111 sig_type=std_logic lab=set}
C {devices/lab_pin.sym} 1680 300 0 0 {name=l112 sig_type=std_logic lab=reset}
C {devices/lab_pin.sym} 1720 330 0 1 {name=l113 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1720 300 0 1 {name=l114 sig_type=std_logic lab=VSS}
T {reset, large so that its mismatch at release stays small} 1790 310 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 0 0 0 {name=M23A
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
C {devices/lab_pin.sym} 2020 -30 0 1 {name=l115 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l116 sig_type=std_logic lab=clear}
C {devices/lab_pin.sym} 2020 30 0 1 {name=l117 sig_type=std_logic lab=held_mid}
C {devices/lab_pin.sym} 2020 0 0 1 {name=l118 sig_type=std_logic lab=VDD}
T {series pair, 4x the nfets} 2090 10 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 100 0 0 {name=M23B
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
C {devices/lab_pin.sym} 2020 70 0 1 {name=l119 sig_type=std_logic lab=held_mid}
C {devices/lab_pin.sym} 1980 100 0 0 {name=l120 sig_type=std_logic lab=held_bar}
C {devices/lab_pin.sym} 2020 130 0 1 {name=l121 sig_type=std_logic lab=held}
C {devices/lab_pin.sym} 2020 100 0 1 {name=l122 sig_type=std_logic lab=VDD}
T {series pair, 4x the nfets} 2090 110 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 200 0 0 {name=M23C
W=0.5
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
C {devices/lab_pin.sym} 2020 170 0 1 {name=l123 sig_type=std_logic lab=held}
C {devices/lab_pin.sym} 1980 200 0 0 {name=l124 sig_type=std_logic lab=clear}
C {devices/lab_pin.sym} 2020 230 0 1 {name=l125 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2020 200 0 1 {name=l126 sig_type=std_logic lab=VSS}
T {minimum} 2090 210 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 200 0 0 {name=M23D
W=0.5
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
C {devices/lab_pin.sym} 2220 170 0 1 {name=l127 sig_type=std_logic lab=held}
C {devices/lab_pin.sym} 2180 200 0 0 {name=l128 sig_type=std_logic lab=held_bar}
C {devices/lab_pin.sym} 2220 230 0 1 {name=l129 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2220 200 0 1 {name=l130 sig_type=std_logic lab=VSS}
T {minimum} 2290 210 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 400 0 0 {name=M24A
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
C {devices/lab_pin.sym} 2020 370 0 1 {name=l131 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1980 400 0 0 {name=l132 sig_type=std_logic lab=set}
C {devices/lab_pin.sym} 2020 430 0 1 {name=l133 sig_type=std_logic lab=held_bar_mid}
C {devices/lab_pin.sym} 2020 400 0 1 {name=l134 sig_type=std_logic lab=VDD}
T {series pair, 4x the nfets} 2090 410 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 500 0 0 {name=M24B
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
C {devices/lab_pin.sym} 2020 470 0 1 {name=l135 sig_type=std_logic lab=held_bar_mid}
C {devices/lab_pin.sym} 1980 500 0 0 {name=l136 sig_type=std_logic lab=held}
C {devices/lab_pin.sym} 2020 530 0 1 {name=l137 sig_type=std_logic lab=held_bar}
C {devices/lab_pin.sym} 2020 500 0 1 {name=l138 sig_type=std_logic lab=VDD}
T {series pair, 4x the nfets} 2090 510 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 600 0 0 {name=M24C
W=0.5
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
C {devices/lab_pin.sym} 2020 570 0 1 {name=l139 sig_type=std_logic lab=held_bar}
C {devices/lab_pin.sym} 1980 600 0 0 {name=l140 sig_type=std_logic lab=set}
C {devices/lab_pin.sym} 2020 630 0 1 {name=l141 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2020 600 0 1 {name=l142 sig_type=std_logic lab=VSS}
T {minimum} 2090 610 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 600 0 0 {name=M24D
W=0.5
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
C {devices/lab_pin.sym} 2220 570 0 1 {name=l143 sig_type=std_logic lab=held_bar}
C {devices/lab_pin.sym} 2180 600 0 0 {name=l144 sig_type=std_logic lab=held}
C {devices/lab_pin.sym} 2220 630 0 1 {name=l145 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2220 600 0 1 {name=l146 sig_type=std_logic lab=VSS}
T {minimum} 2290 610 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 0 0 0 {name=M25P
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
C {devices/lab_pin.sym} 2420 -30 0 1 {name=l147 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2380 0 0 0 {name=l148 sig_type=std_logic lab=held_bar}
C {devices/lab_pin.sym} 2420 30 0 1 {name=l149 sig_type=std_logic lab=q_drive}
C {devices/lab_pin.sym} 2420 0 0 1 {name=l150 sig_type=std_logic lab=VDD}
T {drives q through rq} 2490 10 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 100 0 0 {name=M25N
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
C {devices/lab_pin.sym} 2420 70 0 1 {name=l151 sig_type=std_logic lab=q_drive}
C {devices/lab_pin.sym} 2380 100 0 0 {name=l152 sig_type=std_logic lab=held_bar}
C {devices/lab_pin.sym} 2420 130 0 1 {name=l153 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2420 100 0 1 {name=l154 sig_type=std_logic lab=VSS}
T {drives q through rq} 2490 110 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2700 0 0 0 {name=M26
W=60
L=0.5
nf=6
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 2720 -30 0 1 {name=l155 sig_type=std_logic lab=sense}
C {devices/lab_pin.sym} 2680 0 0 0 {name=l156 sig_type=std_logic lab=sense}
C {devices/lab_pin.sym} 2720 30 0 1 {name=l157 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2720 0 0 1 {name=l158 sig_type=std_logic lab=VSS}
T {open fuse clamp, wide for 0.4 to 0.6 v at 20 ua, 0.2 ua at 0.15 v} 2790 10 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2700 100 0 0 {name=M27
W=60
L=0.5
nf=6
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 2720 70 0 1 {name=l159 sig_type=std_logic lab=reference}
C {devices/lab_pin.sym} 2680 100 0 0 {name=l160 sig_type=std_logic lab=reference}
C {devices/lab_pin.sym} 2720 130 0 1 {name=l161 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2720 100 0 1 {name=l162 sig_type=std_logic lab=VSS}
T {matches m26, evens load and leakage} 2790 110 0 0 0.15 0.15 {}
T {strobe edges are slowed before the latch: the tail turns on before the resets let go, and the resets take hold before the tail turns off, so the inner nodes are held while the tail switches} 0 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 900 0 0 {name=MRP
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
C {devices/lab_pin.sym} 20 870 0 1 {name=l201 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 900 0 0 {name=l202 sig_type=std_logic lab=strobe}
C {devices/lab_pin.sym} 20 930 0 1 {name=l203 sig_type=std_logic lab=reset_fast}
C {devices/lab_pin.sym} 20 900 0 1 {name=l204 sig_type=std_logic lab=VDD}
T {reset drive} 90 910 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1000 0 0 {name=MRN
W=0.5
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
C {devices/lab_pin.sym} 20 970 0 1 {name=l205 sig_type=std_logic lab=reset_fast}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l206 sig_type=std_logic lab=strobe}
C {devices/lab_pin.sym} 20 1030 0 1 {name=l207 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 1000 0 1 {name=l208 sig_type=std_logic lab=VSS}
T {reset drive} 90 1010 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 300 900 0 0 {name=RT
W=1
L=30
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 300 870 0 1 {name=l209 sig_type=std_logic lab=strobe_bar}
C {devices/lab_pin.sym} 300 930 0 1 {name=l210 sig_type=std_logic lab=tail_gate}
C {devices/lab_pin.sym} 280 900 0 0 {name=l211 sig_type=std_logic lab=VSS}
T {10 kohm, with ct about 1 ns} 330 910 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 1050 0 0 {name=CT model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 1020 0 1 {name=l212 sig_type=std_logic lab=tail_gate}
C {devices/lab_pin.sym} 300 1080 0 1 {name=l213 sig_type=std_logic lab=VDD}
T {50 ff} 330 1060 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 600 900 0 0 {name=RR
W=1
L=15
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 600 870 0 1 {name=l214 sig_type=std_logic lab=reset_fast}
C {devices/lab_pin.sym} 600 930 0 1 {name=l215 sig_type=std_logic lab=reset}
C {devices/lab_pin.sym} 580 900 0 0 {name=l216 sig_type=std_logic lab=VSS}
T {5 kohm, with cr and the reset gates about 1.5 ns} 630 910 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 1050 0 0 {name=CR model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 1020 0 1 {name=l217 sig_type=std_logic lab=reset}
C {devices/lab_pin.sym} 600 1080 0 1 {name=l218 sig_type=std_logic lab=VSS}
T {50 ff} 630 1060 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 900 0 0 {name=ME1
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
C {devices/lab_pin.sym} 920 870 0 1 {name=l219 sig_type=std_logic lab=clear}
C {devices/lab_pin.sym} 880 900 0 0 {name=l220 sig_type=std_logic lab=reset}
C {devices/lab_pin.sym} 920 930 0 1 {name=l221 sig_type=std_logic lab=set}
C {devices/lab_pin.sym} 920 900 0 1 {name=l222 sig_type=std_logic lab=VSS}
T {evens the outputs as they reset} 990 910 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1050 0 0 {name=ME2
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
C {devices/lab_pin.sym} 920 1020 0 1 {name=l223 sig_type=std_logic lab=left}
C {devices/lab_pin.sym} 880 1050 0 0 {name=l224 sig_type=std_logic lab=reset}
C {devices/lab_pin.sym} 920 1080 0 1 {name=l225 sig_type=std_logic lab=right}
C {devices/lab_pin.sym} 920 1050 0 1 {name=l226 sig_type=std_logic lab=VSS}
T {evens the inner nodes as they reset} 990 1060 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 900 0 0 {name=CH1 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 870 0 1 {name=l227 sig_type=std_logic lab=held}
C {devices/lab_pin.sym} 1300 930 0 1 {name=l228 sig_type=std_logic lab=VSS}
T {0.1 pf, takes the kick of held_bar} 1330 910 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 1050 0 0 {name=CH2 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 1020 0 1 {name=l229 sig_type=std_logic lab=held_bar}
C {devices/lab_pin.sym} 1300 1080 0 1 {name=l230 sig_type=std_logic lab=VSS}
T {0.1 pf, matches ch1} 1330 1060 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1600 900 0 0 {name=RQ
W=1
L=60
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1600 870 0 1 {name=l231 sig_type=std_logic lab=q_drive}
C {devices/lab_pin.sym} 1600 930 0 1 {name=l232 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 1580 900 0 0 {name=l233 sig_type=std_logic lab=VSS}
T {20 kohm, with cq slows the q edge} 1630 910 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 1050 0 0 {name=CQ model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 1020 0 1 {name=l234 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 1600 1080 0 1 {name=l235 sig_type=std_logic lab=VSS}
T {50 ff} 1630 1060 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} -200 1100 0 0 {name=RD
W=1
L=100
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -200 1070 0 1 {name=l302 sig_type=std_logic lab=rden_pull}
C {devices/lab_pin.sym} -200 1130 0 1 {name=l303 sig_type=std_logic lab=rden_bar}
C {devices/lab_pin.sym} -220 1100 0 0 {name=l304 sig_type=std_logic lab=VSS}
T {33 kohm, with cc about 4 ns, so the clears let go once fb has fallen from its sleeping level. an rc holds that delay over the corners, where a weak device took over 20 ns at ss_hot} -170 1110 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -200 1300 0 0 {name=CC model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -200 1270 0 1 {name=l300 sig_type=std_logic lab=rden_bar}
C {devices/lab_pin.sym} -200 1330 0 1 {name=l301 sig_type=std_logic lab=VSS}
T {0.1 pf} -170 1310 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 1500 0 0 {name=M9B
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
C {devices/lab_pin.sym} 920 1470 0 1 {name=l500 sig_type=std_logic lab=tap_blown}
C {devices/lab_pin.sym} 880 1500 0 0 {name=l501 sig_type=std_logic lab=select_blown}
C {devices/lab_pin.sym} 920 1530 0 1 {name=l502 sig_type=std_logic lab=reference}
C {devices/lab_pin.sym} 920 1500 0 1 {name=l503 sig_type=std_logic lab=VSS}
T {matches m8, blown margin tap} 990 1510 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 1500 0 0 {name=C1B model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1100 1470 0 1 {name=l504 sig_type=std_logic lab=tap_blown}
C {devices/lab_pin.sym} 1100 1530 0 1 {name=l505 sig_type=std_logic lab=FB}
T {matches c1} 1130 1510 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 1700 0 0 {name=M9I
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
C {devices/lab_pin.sym} 920 1670 0 1 {name=l510 sig_type=std_logic lab=tap_intact}
C {devices/lab_pin.sym} 880 1700 0 0 {name=l511 sig_type=std_logic lab=select_intact}
C {devices/lab_pin.sym} 920 1730 0 1 {name=l512 sig_type=std_logic lab=reference}
C {devices/lab_pin.sym} 920 1700 0 1 {name=l513 sig_type=std_logic lab=VSS}
T {matches m8, intact margin tap} 990 1710 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 1700 0 0 {name=C1I model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1100 1670 0 1 {name=l514 sig_type=std_logic lab=tap_intact}
C {devices/lab_pin.sym} 1100 1730 0 1 {name=l515 sig_type=std_logic lab=FB}
T {matches c1} 1130 1710 0 0 0.15 0.15 {}
C {sky130_stdcells/nor2_1.sym} 900 1900 0 0 {name=xmode VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 840 1880 0 0 {name=l600 sig_type=std_logic lab=mblown}
C {devices/lab_pin.sym} 840 1920 0 0 {name=l601 sig_type=std_logic lab=mintact}
C {devices/lab_pin.sym} 960 1900 0 1 {name=l602 sig_type=std_logic lab=mode_normal}
T {normal read when neither margin is asked} 1000 1910 0 0 0.15 0.15 {}
C {sky130_stdcells/and2_1.sym} 900 2000 0 0 {name=xselect_normal VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 840 1980 0 0 {name=l610 sig_type=std_logic lab=rden}
C {devices/lab_pin.sym} 840 2020 0 0 {name=l611 sig_type=std_logic lab=mode_normal}
C {devices/lab_pin.sym} 960 2000 0 1 {name=l612 sig_type=std_logic lab=select_normal}
T {selects the normal tap} 1000 2010 0 0 0.15 0.15 {}
C {sky130_stdcells/and2_1.sym} 900 2100 0 0 {name=xselect_blown VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 840 2080 0 0 {name=l620 sig_type=std_logic lab=rden}
C {devices/lab_pin.sym} 840 2120 0 0 {name=l621 sig_type=std_logic lab=mblown}
C {devices/lab_pin.sym} 960 2100 0 1 {name=l622 sig_type=std_logic lab=select_blown}
T {selects the blown margin tap} 1000 2110 0 0 0.15 0.15 {}
C {sky130_stdcells/and2_1.sym} 900 2200 0 0 {name=xselect_intact VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 840 2180 0 0 {name=l630 sig_type=std_logic lab=rden}
C {devices/lab_pin.sym} 840 2220 0 0 {name=l631 sig_type=std_logic lab=mintact}
C {devices/lab_pin.sym} 960 2200 0 1 {name=l632 sig_type=std_logic lab=select_intact}
T {selects the intact margin tap} 1000 2210 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 300 -300 0 0 {name=RS3
W=1
L=24
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 300 -330 0 1 {name=l700 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 300 -270 0 1 {name=l710 sig_type=std_logic lab=bias_source}
C {devices/lab_pin.sym} 280 -300 0 0 {name=l720 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 700 -300 0 0 {name=RS6
W=1
L=24
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 700 -330 0 1 {name=l701 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 700 -270 0 1 {name=l711 sig_type=std_logic lab=sense_source}
C {devices/lab_pin.sym} 680 -300 0 0 {name=l721 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 900 -300 0 0 {name=RS7
W=1
L=24
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 900 -330 0 1 {name=l702 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 900 -270 0 1 {name=l712 sig_type=std_logic lab=reference_source}
C {devices/lab_pin.sym} 880 -300 0 0 {name=l722 sig_type=std_logic lab=VSS}
T {8 kohm in each source of the read mirror, about 0.2 v, so the pull-ups match through the resistors more than through their thresholds} 300 -380 0 0 0.15 0.15 {}
