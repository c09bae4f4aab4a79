v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -50 60 -50 {}
L 4 60 -50 60 70 {}
L 4 60 70 -60 70 {}
L 4 -60 70 -60 -50 {}
L 7 -80 -30 -60 -30 {}
L 7 60 -30 80 -30 {}
L 7 -80 10 -60 10 {}
L 7 -80 30 -60 30 {}
L 7 -80 50 -60 50 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=a dir=inout}
B 5 77.5 -32.5 82.5 -27.5 {name=b dir=inout}
B 5 -82.5 7.5 -77.5 12.5 {name=vtune dir=in}
B 5 -82.5 27.5 -77.5 32.5 {name=en dir=in}
B 5 -82.5 47.5 -77.5 52.5 {name=gnd dir=inout}
T {@symname} 0 -70 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 80 0 0 0.2 0.2 {hcenter=true}
T {a} -55 -35 0 0 0.15 0.15 {}
T {b} 55 -35 0 1 0.15 0.15 {}
T {vtune} -55 5 0 0 0.15 0.15 {}
T {en} -55 25 0 0 0.15 0.15 {}
T {gnd} -55 45 0 0 0.15 0.15 {}
