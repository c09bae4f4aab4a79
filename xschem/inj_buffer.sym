v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -60 {}
L 7 -80 -40 -60 -40 {}
L 7 60 -40 80 -40 {}
L 7 -80 -20 -60 -20 {}
L 7 -80 0 -60 0 {}
L 7 -80 20 -60 20 {}
L 7 -80 40 -60 40 {}
L 7 60 0 80 0 {}
L 7 60 20 80 20 {}
L 7 60 40 80 40 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=in dir=in}
B 5 77.5 -42.5 82.5 -37.5 {name=out dir=out}
B 5 -82.5 -22.5 -77.5 -17.5 {name=ibias dir=inout}
B 5 -82.5 -2.5 -77.5 2.5 {name=vcas dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=en dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=vdd dir=inout}
B 5 -82.5 37.5 -77.5 42.5 {name=gnd dir=inout}
B 5 77.5 17.5 82.5 22.5 {name=emit_dc dir=inout}
B 5 77.5 37.5 82.5 42.5 {name=emit_return dir=inout}
T {in} -55 -45 0 0 0.15 0.15 {}
T {out} 55 -45 0 1 0.15 0.15 {}
T {ibias} -55 -25 0 0 0.15 0.15 {}
T {vcas} -55 -5 0 0 0.15 0.15 {}
T {en} 55 -5 0 1 0.15 0.15 {}
T {vdd} -55 15 0 0 0.15 0.15 {}
T {gnd} -55 35 0 0 0.15 0.15 {}
T {@symname} 0 -80 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 70 0 0 0.2 0.2 {hcenter=true}
T {emit_dc} 55 15 0 1 0.15 0.15 {}
T {emit_return} 55 35 0 1 0.15 0.15 {}
