v {xschem version=3.4.5 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -60 -10 60 -10 60 160 -60 160 -60 -10 {}
B 5 -82.5 7.5 -77.5 12.5 {name=VPP dir=inout}
L 4 -80 10 -60 10 {}
T {VPP} -55 4 0 0 0.15 0.15 {}
B 5 -82.5 27.5 -77.5 32.5 {name=VSS dir=inout}
L 4 -80 30 -60 30 {}
T {VSS} -55 24 0 0 0.15 0.15 {}
B 5 -82.5 47.5 -77.5 52.5 {name=VDD dir=inout}
L 4 -80 50 -60 50 {}
T {VDD} -55 44 0 0 0.15 0.15 {}
B 5 -82.5 67.5 -77.5 72.5 {name=VREF dir=in}
L 4 -80 70 -60 70 {}
T {VREF} -55 64 0 0 0.15 0.15 {}
B 5 -82.5 87.5 -77.5 92.5 {name=VREFN dir=inout}
L 4 -80 90 -60 90 {}
T {VREFN} -55 84 0 0 0.15 0.15 {}
B 5 -82.5 107.5 -77.5 112.5 {name=en dir=in}
L 4 -80 110 -60 110 {}
T {en} -55 104 0 0 0.15 0.15 {}
B 5 77.5 7.5 82.5 12.5 {name=VA dir=out}
L 4 80 10 60 10 {}
T {VA} 55 4 0 1 0.15 0.15 {}
B 5 77.5 27.5 82.5 32.5 {name=VB dir=out}
L 4 80 30 60 30 {}
T {VB} 55 24 0 1 0.15 0.15 {}
B 5 77.5 47.5 82.5 52.5 {name=vbp dir=out}
L 4 80 50 60 50 {}
T {vbp} 55 44 0 1 0.15 0.15 {}
B 5 77.5 67.5 82.5 72.5 {name=vbn_ls dir=out}
L 4 80 70 60 70 {}
T {vbn_ls} 55 64 0 1 0.15 0.15 {}
B 5 -82.5 127.5 -77.5 132.5 {name=vr dir=inout}
L 4 -80 130 -60 130 {}
T {vr} -55 124 0 0 0.15 0.15 {}
B 5 -82.5 147.5 -77.5 152.5 {name=vrs dir=in}
L 4 -80 150 -60 150 {}
T {vrs} -55 144 0 0 0.15 0.15 {}
T {@symname} -40 -30 0 0 0.2 0.2 {}
T {@name} -40 -50 0 0 0.2 0.2 {}
