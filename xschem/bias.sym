v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -70 -70 70 -70 {}
L 4 70 -70 70 70 {}
L 4 70 70 -70 70 {}
L 4 -70 70 -70 -70 {}
L 7 -90 -50 -70 -50 {}
L 7 -90 -10 -70 -10 {}
L 7 -90 30 -70 30 {}
L 7 70 -50 90 -50 {}
L 7 70 -10 90 -10 {}
L 7 70 30 90 30 {}
B 5 -92.5 -52.5 -87.5 -47.5 {name=en dir=in}
B 5 -92.5 -12.5 -87.5 -7.5 {name=vdd dir=inout}
B 5 -92.5 27.5 -87.5 32.5 {name=gnd dir=inout}
B 5 87.5 -52.5 92.5 -47.5 {name=ivga dir=out}
B 5 87.5 -12.5 92.5 -7.5 {name=ibuf dir=out}
B 5 87.5 27.5 92.5 32.5 {name=vcas dir=out}
T {@symname} 0 -90 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 80 0 0 0.2 0.2 {hcenter=true}
T {en} -65 -55 0 0 0.15 0.15 {}
T {vdd} -65 -15 0 0 0.15 0.15 {}
T {gnd} -65 25 0 0 0.15 0.15 {}
T {ivga} 65 -55 0 1 0.15 0.15 {}
T {ibuf} 65 -15 0 1 0.15 0.15 {}
T {vcas} 65 25 0 1 0.15 0.15 {}
