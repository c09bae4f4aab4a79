v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -70 60 -70 {}
L 4 60 -70 60 90 {}
L 4 60 90 -60 90 {}
L 4 -60 90 -60 -70 {}
L 7 -80 -50 -60 -50 {}
L 7 60 -50 80 -50 {}
L 7 -80 -30 -60 -30 {}
L 7 -80 -10 -60 -10 {}
L 7 -80 10 -60 10 {}
L 7 -80 30 -60 30 {}
L 7 -80 50 -60 50 {}
L 7 -80 70 -60 70 {}
L 7 60 50 80 50 {}
L 7 60 70 80 70 {}
B 5 -82.5 -52.5 -77.5 -47.5 {name=in dir=in}
B 5 77.5 -52.5 82.5 -47.5 {name=out dir=out}
B 5 -82.5 -32.5 -77.5 -27.5 {name=vgain dir=in}
B 5 -82.5 -12.5 -77.5 -7.5 {name=en dir=in}
B 5 -82.5 7.5 -77.5 12.5 {name=ibias dir=inout}
B 5 -82.5 27.5 -77.5 32.5 {name=vcas dir=in}
B 5 -82.5 47.5 -77.5 52.5 {name=vdd dir=inout}
B 5 -82.5 67.5 -77.5 72.5 {name=gnd dir=inout}
B 5 77.5 47.5 82.5 52.5 {name=emit_dc dir=inout}
B 5 77.5 67.5 82.5 72.5 {name=emit_return dir=inout}
T {in} -55 -55 0 0 0.15 0.15 {}
T {out} 55 -55 0 1 0.15 0.15 {}
T {vgain} -55 -35 0 0 0.15 0.15 {}
T {en} -55 -15 0 0 0.15 0.15 {}
T {ibias} -55 5 0 0 0.15 0.15 {}
T {vcas} -55 25 0 0 0.15 0.15 {}
T {vdd} -55 45 0 0 0.15 0.15 {}
T {gnd} -55 65 0 0 0.15 0.15 {}
T {@symname} 0 -90 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 100 0 0 0.2 0.2 {hcenter=true}
T {emit_dc} 55 45 0 1 0.15 0.15 {}
T {emit_return} 55 65 0 1 0.15 0.15 {}
