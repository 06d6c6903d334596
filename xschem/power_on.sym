v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -80 -10 80 -10 80 100 -80 100 -80 -10 {}
B 5 97.5 7.5 102.5 12.5 {name=VDD dir=inout}
B 5 97.5 27.5 102.5 32.5 {name=VSS dir=inout}
B 5 -102.5 7.5 -97.5 12.5 {name=pd dir=in}
B 5 97.5 47.5 102.5 52.5 {name=en dir=out}
B 5 97.5 67.5 102.5 72.5 {name=awake_late dir=out}
L 4 -100 10 -80 10 {}
T {pd} -75 4 0 0 0.2 0.2 {}
L 4 100 10 80 10 {}
T {VDD} 75 4 0 1 0.2 0.2 {}
L 4 100 30 80 30 {}
T {VSS} 75 24 0 1 0.2 0.2 {}
L 4 100 50 80 50 {}
T {en} 75 44 0 1 0.2 0.2 {}
L 4 100 70 80 70 {}
T {awake_late} 75 64 0 1 0.2 0.2 {}
T {@symname} -75 -35 0 0 0.25 0.25 {}
T {@name} -75 -55 0 0 0.25 0.25 {}
