v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -80 -10 80 -10 80 140 -80 140 -80 -10 {}
B 5 97.5 7.5 102.5 12.5 {name=VPP dir=inout}
B 5 97.5 27.5 102.5 32.5 {name=VSS dir=inout}
B 5 97.5 47.5 102.5 52.5 {name=VDD dir=inout}
B 5 -102.5 7.5 -97.5 12.5 {name=en dir=in}
B 5 -102.5 27.5 -97.5 32.5 {name=vbp dir=in}
B 5 -102.5 47.5 -97.5 52.5 {name=vbn_ls dir=in}
B 5 -102.5 67.5 -97.5 72.5 {name=VL dir=in}
B 5 97.5 67.5 102.5 72.5 {name=ready dir=out}
B 5 -102.5 87.5 -97.5 92.5 {name=vr dir=in}
B 5 97.5 87.5 102.5 92.5 {name=VREFN dir=inout}
L 4 -100 10 -80 10 {}
T {en} -75 4 0 0 0.2 0.2 {}
L 4 -100 30 -80 30 {}
T {vbp} -75 24 0 0 0.2 0.2 {}
L 4 -100 50 -80 50 {}
T {vbn_ls} -75 44 0 0 0.2 0.2 {}
L 4 -100 70 -80 70 {}
T {VL} -75 64 0 0 0.2 0.2 {}
L 4 100 10 80 10 {}
T {VPP} 75 4 0 1 0.2 0.2 {}
L 4 100 30 80 30 {}
T {VSS} 75 24 0 1 0.2 0.2 {}
L 4 100 50 80 50 {}
T {VDD} 75 44 0 1 0.2 0.2 {}
L 4 100 70 80 70 {}
T {ready} 75 64 0 1 0.2 0.2 {}
L 4 -100 90 -80 90 {}
T {vr} -75 84 0 0 0.2 0.2 {}
L 4 100 90 80 90 {}
T {VREFN} 75 84 0 1 0.2 0.2 {}
T {@symname} -75 -35 0 0 0.25 0.25 {}
T {@name} -75 -55 0 0 0.25 0.25 {}
